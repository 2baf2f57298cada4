import math
from pathlib import Path

import numpy as np
import pytest

import phase_noise as bench
from model import jitter

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 4e9


# raw files and device spectra

def test_a_raw_file_is_read_by_vector():
    vectors = bench.read_raw(CASES / "noise_good.txt")
    assert vectors["frequency"] == pytest.approx([4e3, 4e9], rel=1e-6, abs=0)
    assert vectors["onoise_r.xcoil.rloss"] == pytest.approx([2e-12, 6e-12], rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["noise_no_values.txt", "noise_truncated.txt", "noise_nan.txt", "absent.txt"])
def test_a_broken_raw_file_fails(name):
    with pytest.raises(bench.MeasurementError):
        bench.read_raw(CASES / name)


def test_device_spectra_split_total_and_flicker():
    devices = bench.device_spectra(bench.read_raw(CASES / "noise_good.txt"))
    assert set(devices) == {"xvco.xntail", "xcoil.rloss"}
    assert devices["xvco.xntail"]["total"] == pytest.approx([25e-22, 1.69e-22], rel=1e-6, abs=0)
    assert devices["xvco.xntail"]["flicker"] == pytest.approx([16e-22, 0.25e-22], rel=1e-6, abs=0)
    assert devices["xcoil.rloss"]["flicker"] == pytest.approx([0.0, 0.0], rel=1e-6, abs=0)


def test_a_plot_without_devices_fails():
    with pytest.raises(bench.MeasurementError):
        bench.device_spectra({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})


def test_noise_current_signs_follow_the_tank_through_the_tail_only():
    devices = {"xvco.xntail": None, "xbias.xn1": None, "xvco.xncore_p": None, "xcoil.rloss": None}
    signs = bench.tail_signs([1.2, 0.6, 0.9], [0.6, 1.2, 0.9], devices)
    assert signs["xvco.xntail"] == pytest.approx([1, -1, 1], rel=1e-6, abs=0)
    assert signs["xbias.xn1"] == pytest.approx([1, -1, 1], rel=1e-6, abs=0)
    assert signs["xvco.xncore_p"] == pytest.approx([1, 1, 1], rel=1e-6, abs=0)
    assert signs["xcoil.rloss"] == pytest.approx([1, 1, 1], rel=1e-6, abs=0)


def test_hold_gain_is_read_from_the_print(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("vm(hp,hn) = 7.7432247885e-01\n")
    assert bench.hold_gain(path) == pytest.approx(0.77432247885, rel=1e-6, abs=0)
    path.write_text("vm(hp,hn) = garbled\n")
    with pytest.raises(bench.MeasurementError):
        bench.hold_gain(path)
    with pytest.raises(bench.MeasurementError):
        bench.hold_gain(tmp_path / "absent.txt")


# kicks on an ideal LC tank

CAPACITANCE = 1e-12
AMPLITUDE = 1.0


def ideal_tank(times, charges, step=PERIOD / 200):
    """VP-VN of a lossless tank, v = A sin(theta), kicked at times by charges from VN to VP.

    Returns the trace and the exact phase shift and the phase of every kick.
    """
    omega = 2 * math.pi / PERIOD
    stop = times[-1] + 9 * PERIOD
    time = np.arange(0.0, stop, step)
    amplitude, offset = AMPLITUDE, 0.0
    trace = np.empty_like(time)
    edges = np.concatenate([[0.0], times, [stop + step]])
    shifts, phases = [], []
    for index in range(len(edges) - 1):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        trace[inside] = amplitude * np.sin(omega * time[inside] + offset)
        if index < len(times):
            theta = omega * times[index] + offset
            value = amplitude * math.sin(theta) + charges[index] / CAPACITANCE
            slope = amplitude * math.cos(theta)
            new_theta = math.atan2(value, slope)
            shift = (new_theta - theta + math.pi) % (2 * math.pi) - math.pi
            shifts.append(shift)
            phases.append(theta % (2 * math.pi))
            amplitude, offset = math.hypot(value, slope), offset + shift
    return time, trace, np.array(shifts), np.array(phases)


def test_kicks_on_an_ideal_tank_give_dq_over_qmax_at_the_rising_crossing():
    times = bench.kick_times(12e-9)
    charges = np.array([20e-15] * bench.KICK_COUNT + [40e-15])
    time, trace, exact, phases = ideal_tank(times, charges)
    shifts, measured_phases, period, _ = bench.kick_shifts(time, trace, times)
    assert period == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert shifts == pytest.approx(exact, abs=0.002 * 0.02)
    wrapped = (measured_phases - phases + math.pi) % (2 * math.pi) - math.pi
    assert np.max(np.abs(wrapped)) < 0.01
    near_rise = np.argmin(np.minimum(phases, 2 * math.pi - phases))
    expected = jitter.ideal_tank_shift(charges[near_rise], phases[near_rise], CAPACITANCE, AMPLITUDE)
    assert shifts[near_rise] == pytest.approx(expected, rel=0.05, abs=0)
    assert shifts[near_rise] > 0


def test_a_negative_kick_delays_the_tank():
    times = bench.kick_times(12e-9)
    charges = -np.array([20e-15] * bench.KICK_COUNT + [40e-15])
    time, trace, exact, _ = ideal_tank(times, charges)
    shifts, *_ = bench.kick_shifts(time, trace, times)
    assert np.sign(shifts[np.argmax(np.abs(exact))]) == np.sign(exact[np.argmax(np.abs(exact))]) == -1


def test_kicks_in_a_trace_that_stops_early_fail():
    times = bench.kick_times(12e-9)
    charges = np.array([20e-15] * (bench.KICK_COUNT + 1))
    time, trace, _, _ = ideal_tank(times, charges)
    keep = time < times[-1] + PERIOD
    with pytest.raises(bench.MeasurementError):
        bench.kick_shifts(time[keep], trace[keep], times)


def test_bias_points_follow_the_cycle_from_a_rising_crossing():
    time = np.arange(0.0, 20 * PERIOD, PERIOD / 400)
    vp = 0.9 + 0.6 * np.sin(2 * math.pi * time / PERIOD)
    vn = 0.9 - 0.6 * np.sin(2 * math.pi * time / PERIOD)
    vp_points, vn_points = bench.bias_points(time, vp, vn, 15 * PERIOD, PERIOD, count=4)
    assert vp_points - vn_points == pytest.approx([0.0, 1.2, 0.0, -1.2], abs=0.01)


# pushing by the bias current

def stepped_runs(immediate, slow, tau, current=2e-6, step_at=12e-9):
    """Rising crossings of a held run at 4 GHz and of one whose frequency moves after step_at by
    current (immediate + slow (1 - exp(-t / tau)))."""
    held = np.arange(PERIOD, 30e-9, PERIOD)
    elapsed = np.clip(held - step_at, 0.0, None)
    phase = 2 * math.pi * current * (immediate * elapsed + slow * (elapsed - tau * (1 - np.exp(-elapsed / tau))))
    return held, held - phase / (2 * math.pi) * PERIOD


def test_pushing_fit_returns_its_parts():
    held, stepped = stepped_runs(-2.2e12, -3.1e12, 8e-9)
    result = bench.fit_pushing(held, stepped, 12e-9, 2e-6)
    assert result["immediate_hz_per_a"] == pytest.approx(-2.2e12, rel=0.03, abs=0)
    assert result["slow_hz_per_a"] == pytest.approx(-3.1e12, rel=0.03, abs=0)
    assert result["time_constant_s"] == pytest.approx(8e-9, rel=0.1, abs=0)


def test_pushing_runs_that_part_before_the_step_fail():
    held, stepped = stepped_runs(-2.2e12, -3.1e12, 8e-9)
    stepped = stepped + 0.01 * PERIOD
    with pytest.raises(bench.MeasurementError):
        bench.fit_pushing(held, stepped, 12e-9, 2e-6)


def test_pushing_runs_of_unequal_length_fail():
    held, stepped = stepped_runs(-2.2e12, 0.0, 8e-9)
    with pytest.raises(bench.MeasurementError):
        bench.fit_pushing(held, stepped[:-10], 12e-9, 2e-6)
