import numpy as np
import pytest

import handover_bench as bench


@pytest.mark.parametrize("offset_hz, name", [(-5e6, "slow_5p0"), (6.9e6, "fast_6p9"), (-0.46e6, "slow_0p5")])
def test_case_names_carry_the_sign_and_size(offset_hz, name):
    assert bench.case_name(offset_hz) == name


@pytest.mark.parametrize("offset_hz", [0.0, float("nan"), float("inf")])
def test_case_name_refuses_no_offset(offset_hz):
    with pytest.raises(ValueError):
        bench.case_name(offset_hz)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_handover_is_the_furthest_either_way(order):
    handovers = [{"offset_hz": -3e6}, {"offset_hz": 6.9e6}, {"offset_hz": -5e6}][::order]
    assert bench.worst_handover(handovers)["offset_hz"] == 6.9e6
    assert bench.worst_handover([{"offset_hz": 1e6}, {"offset_hz": -2e6}][::order])["offset_hz"] == -2e6


def test_worst_handover_refuses_none():
    with pytest.raises(ValueError):
        bench.worst_handover([])


def test_held_error_reads_the_last_cycles_only():
    errors = np.concatenate([np.full(30, 100e-12), np.linspace(-4e-12, 3e-12, 20)])
    assert bench.held_error(errors) == pytest.approx(4e-12, rel=1e-12)
    assert bench.held_error(errors[::-1][:45]) == pytest.approx(100e-12, rel=1e-12)


@pytest.mark.parametrize("errors", [np.zeros(19), np.append(np.zeros(25), np.nan)])
def test_held_error_refuses_a_short_or_garbled_run(errors):
    with pytest.raises(ValueError):
        bench.held_error(errors)


# a whole-deck record: the reference falling every 8 ns from 5 ns, the tank offset_hz from 4.000 GHz with its
# rising crossing late_s after the clock's first fall, and FB125 rising 2 ns after each reference fall

STEP = 2e-12
SUPPLY = 1.8


def square(time, first_rise, edge=50e-12):
    """125 MHz, half high, with linear edges centred every 4 ns from first_rise."""
    centres = first_rise + 4e-9 * np.arange(int(time[-1] / 4e-9) + 2)
    points = np.sort(np.concatenate([centres - edge / 2, centres + edge / 2]))
    levels = np.where(np.isin(np.arange(points.size) % 4, (1, 2)), SUPPLY, 0.0)
    return np.interp(time, points, levels)


def record(offset_hz, late_s, cycles, c1_v=0.81, vctrl_v=0.8):
    time = np.arange(0.0, 5e-9 + (cycles + 0.5) * 8e-9, STEP)
    phase = 2 * np.pi * (4e9 + offset_hz) * (time - 1e-9 - late_s)
    clock = square(time, 1e-9)
    divider = square(time, 7e-9)
    return {"scale": time, "v(xtop.vp)": 0.6 + 0.3 * np.sin(phase), "v(xtop.vn)": 0.6 - 0.3 * np.sin(phase),
            "v(xtop.clk)": clock, "v(xtop.vctrl)": np.full_like(time, vctrl_v),
            "v(xtop.xfilter.vc)": np.full_like(time, c1_v), "v(xtop.fb125)": divider}


def test_release_state_reads_the_offset_and_the_levels(monkeypatch):
    monkeypatch.setattr(bench, "DRIFT_CYCLES", 8)
    result = record(2e6, 0.0, 20)
    state = bench.release_state(result, 1e-9 + 17 * 8e-9)
    assert state["offset_hz"] == pytest.approx(2e6, abs=2e3)
    assert state["drift_hz"] == pytest.approx(0.0, abs=2e3)
    assert state["vctrl_v"] == pytest.approx(0.8, abs=1e-12)
    assert state["c1_v"] == pytest.approx(0.81, abs=1e-12)


@pytest.mark.parametrize("offset_hz, slips", [(0.0, 0), (7e6, 1), (-7e6, 1)])
def test_after_release_counts_the_slips(monkeypatch, offset_hz, slips):
    # 7 MHz moves the crossing by 14 ps a cycle, so from 100 ps on the far side it passes 125 ps once in 24 cycles
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setattr(bench, "RUN_CYCLES", 24)
    late = -100e-12 if offset_hz < 0 else 100e-12
    result = record(offset_hz, late, 28)
    instants, errors, levels, slipped = bench.after_release(result, 0.0, 1e-9 + 8e-9)
    assert instants.size == 24
    assert instants[0] == pytest.approx(1e-9 + 8e-9 + 4e-9, abs=1e-12)
    # the 48th crossing after the one at 1 ns + late comes 12 ns later at 4.000 GHz
    assert errors[0] == pytest.approx(late + 48 / (4e9 + offset_hz) - 12e-9, abs=0.5e-12)
    assert slipped == slips
    assert levels["c1_v"] == pytest.approx(np.full(24, 0.81), abs=1e-12)


def test_after_release_refuses_a_short_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    monkeypatch.setattr(bench, "RUN_CYCLES", 24)
    with pytest.raises(bench.spice.SimulationError):
        bench.after_release(record(0.0, 0.0, 20), 0.0, 1e-9 + 8e-9)
