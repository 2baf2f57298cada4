import math
import types

import numpy as np
import pytest

import loop_bench
import measure

PS = 1e-12
CARRIER = 4e9
SPUR = 125e6


def modulated_crossings(peak_s, cycles=20, drift=0.0, spur_hz=SPUR, phase=0.3):
    """Rising crossings of a 4 GHz carrier whose timing carries a sinusoid of peak_s at spur_hz."""
    ideal = np.arange(int(cycles * CARRIER / SPUR)) / CARRIER + 3e-9
    return ideal + peak_s * np.sin(2 * np.pi * spur_hz * ideal + phase) + drift * (ideal - 3e-9) ** 2


def expected_dbc(peak_s):
    return 20 * math.log10(2 * math.pi * CARRIER * peak_s / 2)


# spur

def test_spur_of_known_pattern():
    assert loop_bench.spur_dbc(modulated_crossings(0.6 * PS)) == pytest.approx(expected_dbc(0.6 * PS), abs=0.05)
    assert expected_dbc(0.6 * PS) == pytest.approx(-42.45, abs=0.01)


def test_spur_doubles_with_the_pattern():
    small = loop_bench.spur_dbc(modulated_crossings(0.5 * PS))
    large = loop_bench.spur_dbc(modulated_crossings(1.0 * PS))
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_ignores_slow_drift_and_other_tones():
    drifting = modulated_crossings(0.6 * PS, drift=2e3)
    assert loop_bench.spur_dbc(drifting) == pytest.approx(expected_dbc(0.6 * PS), abs=0.1)
    harmonic = modulated_crossings(0.6 * PS, spur_hz=2 * SPUR)
    assert loop_bench.spur_dbc(harmonic) < expected_dbc(0.6 * PS) - 40


def test_spur_from_a_sampled_tank():
    step = 5 * PS
    time = np.arange(0, 170e-9, step)
    peak = 0.7 * PS
    signal = np.sin(2 * np.pi * CARRIER * (time - peak * np.sin(2 * np.pi * SPUR * time)))
    rising = measure.crossings(time, signal)
    rising = rising[rising >= 10e-9][:640]
    assert loop_bench.spur_dbc(rising) == pytest.approx(expected_dbc(peak), abs=0.1)


@pytest.mark.parametrize("crossings", [[], [1e-9] * 40, np.full(100, np.nan), np.arange(10) / CARRIER,
                                       np.arange(100)[::-1] / CARRIER])
def test_spur_refuses_missing_or_garbled_crossings(crossings):
    with pytest.raises(ValueError):
        loop_bench.spur_dbc(crossings)


# model agreement

def decaying_response(step, cycles=30):
    edges = np.arange(cycles)
    return -step * np.exp(-edges / 6.0) * np.cos(edges / 5.0)


def test_model_error_of_a_response_against_itself():
    response = decaying_response(2 * PS)
    assert loop_bench.model_error_pct(response, response, 2 * PS) == 0


def test_model_error_of_twice_the_response():
    response = decaying_response(2 * PS)
    assert loop_bench.model_error_pct(response, 2 * response, 2 * PS) == pytest.approx(100, rel=1e-6, abs=0)
    assert loop_bench.model_error_pct(2 * response, response, -2 * PS) == pytest.approx(100, rel=1e-6, abs=0)


def test_model_error_takes_the_largest_difference_in_either_order():
    response = decaying_response(2 * PS)
    early, late = response.copy(), response.copy()
    early[2] += 0.4 * PS
    late[2] += 0.1 * PS
    late[20] -= 0.3 * PS
    assert loop_bench.model_error_pct(early, late, 2 * PS) == pytest.approx(15, rel=1e-6, abs=0)
    assert loop_bench.model_error_pct(late, early, 2 * PS) == pytest.approx(15, rel=1e-6, abs=0)


@pytest.mark.parametrize("model, measured, step", [
    (None, [1.0], 1.0), ([], [], 1.0), ([1.0, 2.0], [1.0], 1.0), ([np.nan], [1.0], 1.0), ([1.0], [1.0], 0.0)])
def test_model_error_refuses_missing_input(model, measured, step):
    with pytest.raises(ValueError):
        loop_bench.model_error_pct(model, measured, step)


# reference

def pwl_points(line):
    body = line.split("pwl(", 1)[1].rstrip(")").replace("\n+", " ")
    values = np.array(body.split(), dtype=float)
    return values[0::2], values[1::2]


def test_reference_step_delays_every_later_cycle():
    period = loop_bench.REFERENCE_PERIOD
    times, levels = pwl_points(loop_bench.reference_source(1.8, 1e-9, 60e-9, 1e-9 + 3 * period, 2 * PS))
    rises = times[1:][(levels[1:] > 0.9) & (levels[:-1] < 0.9)] - loop_bench.REFERENCE_EDGE
    expected = 1e-9 + np.arange(rises.size) * period + np.where(np.arange(rises.size) >= 3, 2 * PS, 0)
    assert rises == pytest.approx(expected, abs=1e-16)
    assert np.all(np.diff(times) > 0)


def test_reference_without_step_is_periodic():
    times, levels = pwl_points(loop_bench.reference_source(1.71, 1.1e-9, 40e-9))
    rises = times[1:][(levels[1:] > 0.8) & (levels[:-1] < 0.8)]
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, loop_bench.REFERENCE_PERIOD), abs=1e-16)
    assert levels.max() == pytest.approx(1.71, rel=1e-6, abs=0)


# count of the divide chain and the tank

PERIOD = loop_bench.REFERENCE_PERIOD


def locked_edges(cycles=12, error=3 * PS, divider_phase=2.1e-9):
    """Sampling instants, tank crossings and FB125 edges of a loop in lock, the tank error s after each instant."""
    instants = 50e-9 + np.arange(cycles + 1) * PERIOD
    tank = 50e-9 - 2 * PERIOD + error + np.arange((cycles + 4) * 32) / CARRIER
    divider = 50e-9 - PERIOD + divider_phase + np.arange(cycles + 3) * PERIOD
    return instants, tank, divider, instants[-1] + PERIOD


def test_count_of_a_clean_lock_is_zero():
    assert loop_bench.count_errors(*locked_edges()) == 0
    assert loop_bench.count_errors(*locked_edges(error=-124 * PS, divider_phase=-1 * PS)) == 0


def test_count_holds_when_the_error_changes_sign_at_the_instant():
    instants, tank, divider, stop = locked_edges(error=0.5 * PS)
    tank[np.arange(tank.size) % 64 < 32] -= 1 * PS
    assert loop_bench.count_errors(instants, tank, divider, stop) == 0


def test_count_finds_a_slipped_tank_cycle():
    instants, tank, divider, stop = locked_edges()
    # one tank period lost in the middle of the run: one cycle holds 31 crossings
    late = np.delete(tank, 200)
    assert loop_bench.count_errors(instants, late, divider, stop) == 1
    extra = np.sort(np.append(tank, tank[200] + 0.5 / CARRIER))
    assert loop_bench.count_errors(instants, extra, divider, stop) == 1


def test_count_finds_a_missing_and_a_doubled_divider_edge():
    instants, tank, divider, stop = locked_edges()
    assert loop_bench.count_errors(instants, tank, np.delete(divider, 5), stop) == 1
    doubled = np.sort(np.append(divider, divider[5] + 3e-9))
    assert loop_bench.count_errors(instants, tank, doubled, stop) == 1
    assert loop_bench.count_errors(instants, np.delete(tank, 200), np.delete(divider, 9), stop) == 2


@pytest.mark.parametrize("change", ["nan", "reversed", "short", "period", "stop"])
def test_count_refuses_garbled_edges(change):
    instants, tank, divider, stop = locked_edges()
    if change == "nan":
        tank[10] = np.nan
    elif change == "reversed":
        divider = divider[::-1]
    elif change == "short":
        instants = instants[:1]
    elif change == "period":
        instants = instants[::3]
    else:
        stop = instants[-1]
    with pytest.raises(ValueError):
        loop_bench.count_errors(instants, tank, divider, stop)


# correction after the step

def step_response(step=-10 * PS, cycles=10):
    return step * np.exp(-np.arange(cycles) / 4.0)


DRIFT = 0.796 + np.arange(1, 5)[::-1] * 0.1e-3


def test_correction_of_a_late_reference_raises_vctrl_for_a_negative_kv():
    # a reference 10 ps later leaves the tank 10 ps early, which a higher VCTRL slows for Kv < 0
    after = 0.796 + np.array([0, 0.2, 0.5, 0.7, 0.8]) * 1e-3
    flat = np.full(4, 0.796)
    assert loop_bench.correction_sign(step_response(), flat, after, -580e6) == 1
    assert loop_bench.correction_sign(step_response(), flat, after[::-1].copy(), -580e6) == -1
    assert loop_bench.correction_sign(step_response(), flat, after, 580e6) == -1
    assert loop_bench.correction_sign(-step_response(), flat, after, 580e6) == 1


def test_correction_is_taken_against_the_drift_before_the_step():
    # VCTRL falling 0.1 mV a cycle before the step: falling faster after it is the wrong way, and slowing
    # the fall to 0.05 mV a cycle is a rise against the line
    along = 0.796 - np.arange(4) * 0.12e-3
    assert loop_bench.correction_sign(step_response(), DRIFT, along, -580e6) == -1
    slower = 0.796 - np.arange(4) * 0.05e-3
    assert loop_bench.correction_sign(step_response(), DRIFT, slower, -580e6) == 1
    assert loop_bench.correction_sign(-step_response(), DRIFT, slower, -580e6) == -1


@pytest.mark.parametrize("response, before, after, kv", [
    (step_response()[:3], DRIFT, np.ones(5), -580e6),
    (step_response(), DRIFT, np.ones(2), -580e6),
    (step_response(), DRIFT[:2], np.ones(5), -580e6),
    (np.zeros(10), DRIFT, np.ones(5), -580e6),
    (step_response(), DRIFT, np.ones(5), 0.0),
    (step_response(), DRIFT, [1, 2, np.nan, 4, 5], -580e6),
])
def test_correction_refuses_garbled_input(response, before, after, kv):
    with pytest.raises(ValueError):
        loop_bench.correction_sign(response, before, after, kv)


# first Jacobian of the preset search

def filter_corner(r=10e3, c1=30e-12, c2=0.8e-12, vctrl_c=1.4e-12):
    return types.SimpleNamespace(r_ohm=r, c1_f=c1, c2_f=c2, vctrl_capacitance_f=vctrl_c)


def shared_lift(corner, lift, start, stop, step=1 * PS):
    """C1 and VCTRL's own capacitance through R, VCTRL started lift above C1, and a varactor gate fed through
    GATE_OHMS with GATE_COUPLING_F to the tank and half the capacitance at VCTRL to VCTRL: the mean gap (C1 less
    VCTRL) and the gate's mean from start to stop, and C1's rise by the window's middle."""
    vctrl_c = corner.c2_f + corner.vctrl_capacitance_f
    varactor_c = 0.5 * corner.vctrl_capacitance_f
    c1, vctrl, gate, gaps, gates, rise = 0.0, lift, 0.0, [], [], None
    for time in np.arange(0, stop, step):
        current = (vctrl - c1) / corner.r_ohm
        c1 += current * step / corner.c1_f
        moved = -current * step / vctrl_c
        vctrl += moved
        gate += (varactor_c * moved - gate / loop_bench.GATE_OHMS * step) / (loop_bench.GATE_COUPLING_F + varactor_c)
        if time >= start:
            gaps.append(c1 - vctrl)
            gates.append(gate)
        if rise is None and time >= 0.5 * (start + stop):
            rise = c1
    return float(np.mean(gaps)), float(np.mean(gates)), rise


def test_jacobian_of_a_known_filter():
    corner = filter_corner()
    jacobian = loop_bench.preset_jacobian(corner, -580e6, 39e-9, 47e-9)
    gap, gate, _ = shared_lift(corner, 10e-3, 39e-9, 47e-9)
    # the gap alone is -0.1235 of the lift, and the gates, pulled down as VCTRL falls, add a fifth of that
    assert gap / 10e-3 == pytest.approx(-0.1235, rel=2e-3, abs=0)
    assert gate < 0
    assert jacobian[1, 1] * 10e-3 == pytest.approx(gap + 0.8 * gate, rel=5e-3, abs=0)
    assert jacobian[0, 0] == -580e6
    assert jacobian[1, 0] == 0


def test_jacobian_lift_share_is_what_c1_keeps():
    corner = filter_corner()
    jacobian = loop_bench.preset_jacobian(corner, -580e6, 39e-9, 47e-9)
    _, _, rise = shared_lift(corner, 10e-3, 39e-9, 47e-9)
    # C1 keeps a fifteenth of the lift, less the part still in the gap
    assert jacobian[0, 1] / -580e6 * 10e-3 == pytest.approx(rise, rel=0.02, abs=0)
    assert 0.05 < jacobian[0, 1] / -580e6 < 0.07


def test_jacobian_follows_r_and_the_capacitance_at_vctrl():
    base = loop_bench.preset_jacobian(filter_corner(), -580e6, 39e-9, 47e-9)
    slower = loop_bench.preset_jacobian(filter_corner(r=20e3), -580e6, 39e-9, 47e-9)
    swapped = loop_bench.preset_jacobian(filter_corner(c1=1.4e-12, vctrl_c=30e-12), -580e6, 39e-9, 47e-9)
    gap, gate, _ = shared_lift(filter_corner(r=20e3), 10e-3, 39e-9, 47e-9)
    assert slower[1, 1] * 10e-3 == pytest.approx(gap + 0.8 * gate, rel=5e-3, abs=0)
    assert slower[1, 1] < 2 * base[1, 1]
    assert swapped[0, 1] / -580e6 > 0.5


@pytest.mark.parametrize("corner, kv, start, stop", [
    (filter_corner(r=-10e3), -580e6, 39e-9, 47e-9),
    (filter_corner(c1=0.0), -580e6, 39e-9, 47e-9),
    (filter_corner(vctrl_c=math.nan), -580e6, 39e-9, 47e-9),
    (filter_corner(), 0.0, 39e-9, 47e-9),
    (filter_corner(), math.nan, 39e-9, 47e-9),
    (filter_corner(), -580e6, 47e-9, 39e-9),
])
def test_jacobian_refuses_garbled_input(corner, kv, start, stop):
    with pytest.raises(ValueError):
        loop_bench.preset_jacobian(corner, kv, start, stop)


# settled baseline before the step

def test_baseline_spread_reads_the_last_cycles_alone():
    errors = np.array([9.0, 6.0, 4.0, 3.0, 2.2, 2.0, 2.1, 2.4, 2.3, 2.5]) * PS
    assert loop_bench.baseline_spread(errors) == pytest.approx(0.5 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_spread(errors[::-1][:5]) == pytest.approx(0.5 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_spread(errors, cycles=6) == pytest.approx(0.5 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_spread(errors, cycles=8) == pytest.approx(2.0 * PS, rel=1e-9, abs=0)


def test_baseline_within_a_tenth_of_the_step_passes():
    assert loop_bench.check_baseline(0.9 * PS, 10 * PS) == pytest.approx(1.0 * PS, rel=1e-9, abs=0)
    assert loop_bench.check_baseline(0.9 * PS, -10 * PS) == pytest.approx(1.0 * PS, rel=1e-9, abs=0)
    assert loop_bench.check_baseline(0.0, 10 * PS) == pytest.approx(1.0 * PS, rel=1e-9, abs=0)


def test_baseline_still_moving_fails():
    with pytest.raises(loop_bench.BaselineError, match="has not settled"):
        loop_bench.check_baseline(1.1 * PS, 10 * PS)
    with pytest.raises(loop_bench.BaselineError):
        loop_bench.check_baseline(0.6 * PS, 5 * PS)


def test_baseline_rate_of_a_steady_ramp():
    errors = 2 * PS + 0.21 * PS * np.arange(10)
    assert loop_bench.baseline_rate(errors) == pytest.approx(0.21 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_rate(errors[::-1]) == pytest.approx(-0.21 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_spread(errors) == pytest.approx(0.84 * PS, rel=1e-9, abs=0)


def test_baseline_rate_reads_the_last_cycles_alone():
    errors = np.array([9.0, 6.0, 4.0, 3.0, 2.2, 2.0, 2.2, 2.4, 2.6, 2.8]) * PS
    assert loop_bench.baseline_rate(errors) == pytest.approx(0.2 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_rate(errors[::-1][:5]) == pytest.approx(-0.2 * PS, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loop_bench.baseline_rate(errors[:4])


@pytest.mark.parametrize("errors, cycles", [
    (np.array([1.0, 2.0, np.nan, 1.0, 2.0]) * PS, 5),
    (np.array([1.0, 2.0, 1.0, 2.0]) * PS, 5),
    (np.array([1.0, 2.0, 1.0, 2.0, 1.0]) * PS, 1),
    (np.ones((5, 2)) * PS, 5),
])
def test_baseline_spread_refuses_garbled_input(errors, cycles):
    with pytest.raises(ValueError):
        loop_bench.baseline_spread(errors, cycles)


@pytest.mark.parametrize("spread, step", [(math.nan, 10 * PS), (-0.1 * PS, 10 * PS), (0.5 * PS, 0.0),
                                          (0.5 * PS, math.inf)])
def test_baseline_check_refuses_garbled_input(spread, step):
    with pytest.raises(ValueError):
        loop_bench.check_baseline(spread, step)


# the step's response against its twin run

def test_twin_cancels_a_known_drift():
    edges = np.arange(40)
    drift = 3 * PS - 0.25 * PS * edges + 0.001 * PS * edges ** 2
    known = decaying_response(10 * PS, cycles=30)
    twin = drift.copy()
    stepped = drift.copy()
    stepped[10:] += known
    response = loop_bench.twin_response(stepped, twin, 10)
    assert np.max(np.abs(response - known)) < 1e-9 * PS
    assert loop_bench.model_error_pct(known, response, 10 * PS) < 1e-6
    # the same record taken against its level before the step carries the drift
    plain = stepped[10:] - np.mean(stepped[5:10])
    assert loop_bench.model_error_pct(known, plain, 10 * PS) > 50


def test_twin_response_takes_the_step_run_less_the_twin():
    twin = np.zeros(12)
    stepped = np.zeros(12)
    stepped[4:] = -PS * np.arange(1, 9)
    assert np.array_equal(loop_bench.twin_response(stepped, twin, 4), -PS * np.arange(1, 9))
    assert np.array_equal(loop_bench.twin_response(twin, stepped, 4), PS * np.arange(1, 9))


@pytest.mark.parametrize("stepped, twin, before", [
    (np.zeros(12), np.zeros(11), 4),
    (np.zeros(12), np.zeros(12), 0),
    (np.zeros(12), np.zeros(12), 12),
    (np.zeros(12), np.zeros(12), 4.0),
    (np.append(np.zeros(11), np.nan), np.zeros(12), 4),
    (np.zeros((2, 6)), np.zeros((2, 6)), 2),
    (np.append(0.02 * PS, np.zeros(11)), np.zeros(12), 4),
])
def test_twin_response_refuses_garbled_or_parted_runs(stepped, twin, before):
    with pytest.raises(ValueError):
        loop_bench.twin_response(stepped, twin, before)


def test_comparison_runs_until_the_model_stays_settled():
    edges = np.arange(200)
    # within 5% of a 10 ps step from edge 31 on: exp(-30 / 10) = 0.0498
    response = -10 * PS * np.exp(-edges / 10.0)
    assert loop_bench.comparison_edges(response, 10 * PS) == 30
    assert loop_bench.comparison_edges(-response, -10 * PS) == 30
    assert loop_bench.comparison_edges(response, 10 * PS, share=0.1) == 24


def test_comparison_reaches_past_the_top_of_the_overshoot():
    response = np.zeros(100)
    response[:3] = [-10 * PS, -5 * PS, -1 * PS]
    response[3:9] = [0.2 * PS, 0.3 * PS, 0.45 * PS, 0.4 * PS, 0.3 * PS, 0.1 * PS]
    assert loop_bench.comparison_edges(response, 10 * PS) == 6
    assert loop_bench.comparison_edges(-response, 10 * PS) == 6
    response[5] = 0.6 * PS
    assert loop_bench.comparison_edges(response, 10 * PS) == 6


@pytest.mark.parametrize("response, step", [
    (-10 * PS * np.exp(-np.arange(50) / 20.0), 10 * PS),
    (np.zeros(50), 10 * PS),
    (np.array([-10 * PS, 0.0, 0.0]), 10 * PS),
    (np.append(-10 * PS * np.exp(-np.arange(49) / 5.0), np.nan), 10 * PS),
    (-10 * PS * np.exp(-np.arange(50) / 5.0), 0.0),
])
def test_comparison_refuses_a_model_that_has_not_settled_or_garbled_input(response, step):
    with pytest.raises(ValueError):
        loop_bench.comparison_edges(response, step)


def test_offset_of_known_crossings():
    crossings = np.arange(321) / 4.0001e9
    assert loop_bench.offset_hz(crossings) == pytest.approx(0.1e6, rel=1e-6, abs=0)
    assert loop_bench.offset_hz(np.arange(321) / 3.9998e9) == pytest.approx(-0.2e6, rel=1e-6, abs=0)
    for garbled in (crossings[:1], crossings[::-1], np.append(crossings, np.nan)):
        with pytest.raises(ValueError):
            loop_bench.offset_hz(garbled)


# settled offset of the preset runs

def test_settled_offset_of_a_geometric_approach():
    limit, first, ratio = 1.5e6, -4e6, 0.6
    values = [limit + first * ratio ** k for k in range(5)]
    assert loop_bench.settled_offset(values) == pytest.approx(limit, rel=1e-9, abs=0)
    falling = [-limit - first * ratio ** k for k in range(5)]
    assert loop_bench.settled_offset(falling) == pytest.approx(-limit, rel=1e-9, abs=0)
    assert loop_bench.settled_offset([2e6] * 4) == pytest.approx(2e6, rel=1e-9, abs=0)


def test_settled_offset_holds_the_noise_of_each_cycle():
    # the cycles of a preset run at ff_cold, MHz: the last three alone extrapolated to +0.188 MHz
    values = np.array([-0.499, -0.201, -0.140, -0.107, -0.048]) * 1e6
    assert loop_bench.settled_offset(values) == pytest.approx(-0.068e6, rel=0, abs=0.01e6)
    # the same cycles in the other order move away, and are carried on at the largest ratio at most
    assert -0.499e6 - 0.451e6 * 0.8 / 0.2 < loop_bench.settled_offset(values[::-1]) < -0.499e6


def test_settled_offset_keeps_its_ratio_below_the_largest():
    # a sequence that grows is fitted with the largest ratio, so it is not sent far off
    values = np.array([0.0, 1.0, 3.0, 6.0]) * 1e6
    settled = loop_bench.settled_offset(values)
    assert 6e6 < settled < 6e6 + 3e6 * 0.8 / 0.2 + 1


@pytest.mark.parametrize("values, ratio", [([1e6, 2e6, 3e6], 0.8), ([1e6, np.nan, 2e6, 3e6], 0.8),
                                           ([[1e6, 2e6, 3e6, 4e6]], 0.8), ([1e6, 2e6, 3e6, 4e6], 1.0)])
def test_settled_offset_refuses_garbled_input(values, ratio):
    with pytest.raises(ValueError):
        loop_bench.settled_offset(values, ratio)


# offsets of the preset runs

def start_record(frequency=4.0005e9, gap=2e-3, gates=(1e-3, 3e-3), stop=47e-9, step=5 * PS, delay=1e-9):
    time = np.arange(0, stop + step / 2, step)
    tank = 0.6 * np.sin(2 * np.pi * frequency * time)
    c1 = np.full_like(time, 0.9)
    clock = 0.9 + 0.9 * np.tanh(20 * np.sin(2 * np.pi * 125e6 * (time - delay)))
    return {"scale": time, "v(xtop.vp)": 0.9 + tank, "v(xtop.vn)": 0.9 - tank, "v(xtop.vctrl)": c1 - gap,
            loop_bench.PROBES["vc_v"]: c1, "v(xtop.xvco.vg_p)": np.full_like(time, gates[0]),
            "v(xtop.xvco.vg_n)": np.full_like(time, gates[1]), "v(xtop.clk)": clock}


def test_offsets_add_the_gap_and_a_share_of_the_gates():
    offsets = loop_bench.cycle_offsets(start_record(), -580e6)
    # 0.5 MHz fast, VCTRL 2 mV under C1 and the gates 2 mV above VSS on average
    expected = 0.5e6 - 580e6 * (2e-3 + 0.8 * 2e-3)
    assert offsets == pytest.approx([expected] * 3, rel=0, abs=2e3)


def test_offsets_follow_the_signs_of_the_gap_and_the_gates():
    offsets = loop_bench.cycle_offsets(start_record(frequency=3.9995e9, gap=-1e-3, gates=(-2e-3, 0.0)), -580e6)
    expected = -0.5e6 + 580e6 * (1e-3 + 0.8 * 1e-3)
    assert offsets == pytest.approx([expected] * 3, rel=0, abs=2e3)
    assert loop_bench.cycle_offsets(start_record(gates=(0.0, 0.0)), -580e6, gate_share=0.8) == pytest.approx(
        [0.5e6 - 580e6 * 2e-3] * 3, rel=0, abs=2e3)


def test_offsets_refuse_a_stopped_tank_or_a_missing_gate():
    record = start_record()
    record["v(xtop.vp)"] = record["v(xtop.vn)"].copy()
    with pytest.raises(loop_bench.spice.SimulationError):
        loop_bench.cycle_offsets(record, -580e6)
    record = start_record()
    del record["v(xtop.xvco.vg_n)"]
    with pytest.raises(KeyError):
        loop_bench.cycle_offsets(record, -580e6)


# preset search on a stand-in for the whole deck

def linear_deck(kv_true=-600e6, lift_share=0.075, decay=0.17, draw=0.05, gate=2e-3, lock=0.80):
    """A deck whose settled offset and gap at the handover are linear in preset and lift."""
    calls = []

    def run_top(name, stop, vectors, band, reference_delay, handover, vctrl, c1, common):
        preset, lift = c1, vctrl - c1
        offset = kv_true * (preset - lock) + kv_true * lift_share * (lift - draw)
        gap = decay * (draw - lift)
        calls.append((preset, lift))
        record = start_record(frequency=4e9 + offset - (-580e6) * (gap + 0.8 * gate), gap=gap, gates=(gate, gate),
                              stop=stop, delay=reference_delay)
        return record

    return run_top, calls


def preset_corner():
    corner = filter_corner(r=11.8e3, c1=33.6e-12, c2=0.91e-12, vctrl_c=1.25e-12)
    corner.extra = {"kv_hz_per_v": -580e6, "lock_vctrl_v": 0.81, "band": 6, "common_mode_v": 0.81,
                    "sample_skew_s": -20 * PS, "detector_zero_s": 2.5 * PS}
    return corner


def test_preset_search_lands_the_effective_gap(monkeypatch):
    run_top, calls = linear_deck()
    monkeypatch.setattr(loop_bench, "run_top", run_top)
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    locked = loop_bench.locked_preset(preset_corner())
    assert locked["runs"] <= 3
    assert abs(locked["offset"]) < loop_bench.LOCKED_TOLERANCE_HZ
    # VCTRL is left above C1 by the gates' share, 1.6 mV, so that its return cancels theirs
    assert locked["gap"] + 0.8 * locked["gate"] == pytest.approx(0, abs=loop_bench.GAP_TOLERANCE)
    assert locked["gap"] == pytest.approx(-1.6e-3, abs=0.5e-3)
    assert calls[0] == (0.81, 0.0)
    assert 1e-9 <= locked["delay"] < 1e-9 + 250 * PS


def test_preset_search_gives_up_on_a_deck_it_cannot_move(monkeypatch):
    run_top, _ = linear_deck(kv_true=0.0, lift_share=0.0, decay=1e-9)
    monkeypatch.setattr(loop_bench, "run_top", run_top)
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    with pytest.raises(loop_bench.spice.SimulationError, match="left the control range"):
        loop_bench.locked_preset(preset_corner())


@pytest.mark.parametrize("start_delay", [1e-9, 1.17e-9])
def test_lock_delay_puts_the_first_error_on_the_aim(monkeypatch, start_delay):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    skew, aim = -14 * PS, 2.5 * PS
    record = start_record(frequency=4e9, stop=60e-9, delay=start_delay)
    placed = loop_bench.lock_delay(record, skew, aim, start_delay)
    assert 1e-9 <= placed < 1e-9 + 250 * PS
    instants, errors = loop_bench.errors_at_edges(start_record(frequency=4e9, stop=60e-9, delay=placed), skew,
                                                  "xtop.")
    handover = loop_bench.HANDOVER + placed - loop_bench.REFERENCE_DELAY
    assert errors[instants > handover][0] == pytest.approx(aim, rel=0, abs=0.05 * PS)


def test_baseline_level_is_the_mean_of_the_last_cycles():
    errors = np.array([9.0, 6.0, 4.0, 3.0, 2.2, 2.0, 2.1, 2.4, 2.3, 2.5]) * PS
    assert loop_bench.baseline_level(errors) == pytest.approx(2.26 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_level(errors[::-1][:5]) == pytest.approx(2.26 * PS, rel=1e-9, abs=0)
    assert loop_bench.baseline_level(errors, cycles=10) == pytest.approx(3.55 * PS, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        loop_bench.baseline_level(errors[:4])
    with pytest.raises(ValueError):
        loop_bench.baseline_level(np.append(errors, np.nan))
