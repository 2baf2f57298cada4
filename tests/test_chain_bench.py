import re

import numpy as np
import pytest

import chain_bench as bench

TANK_PERIOD = 250e-12
DELAY = 0.7e-9
START = 2e-9


def tank_edges(stop=80e-9):
    return np.arange(0.1e-9, stop, TANK_PERIOD)


def output_edges(ratio, count=4, delay=DELAY):
    first = START + delay
    return first + ratio * TANK_PERIOD * np.arange(count)


def window(edges):
    return START, edges[-1] + 2e-9


# counts

def test_division_by_64_holds_every_period():
    outputs = output_edges(64)
    counts = bench.period_counts(tank_edges(), outputs, *window(outputs))
    assert counts == [64, 64, 64]
    assert bench.count_errors(counts) == 0
    assert bench.period_ratio(tank_edges(), outputs, *window(outputs)) == pytest.approx(64, abs=1e-9)


@pytest.mark.parametrize("ratio", [48, 96, 32, 128])
def test_other_divisions_fail_every_period(ratio):
    outputs = output_edges(ratio, count=3)
    counts = bench.period_counts(tank_edges(120e-9), outputs, *window(outputs))
    assert counts == [ratio, ratio]
    assert bench.count_errors(counts) == 2
    assert bench.period_ratio(tank_edges(120e-9), outputs, *window(outputs)) == pytest.approx(ratio, abs=1e-9)


def test_missing_output_edge_fails():
    outputs = np.delete(output_edges(64, count=5), 2)
    counts = bench.period_counts(tank_edges(), outputs, *window(outputs))
    assert counts == [64, 128, 64]
    assert bench.count_errors(counts) == 1


def test_drift_of_the_output_across_a_tank_edge_still_counts_64():
    outputs = output_edges(64, delay=1e-9 - 5e-12) + np.array([0.0, 10e-12, 20e-12, 30e-12])
    assert bench.period_counts(tank_edges(), outputs, *window(outputs)) == [64, 64, 64]


def test_output_more_than_half_a_tank_period_late_fails():
    outputs = output_edges(64)
    outputs[2:] += 0.6 * TANK_PERIOD
    assert bench.count_errors(bench.period_counts(tank_edges(), outputs, *window(outputs))) == 1


def test_edges_before_the_window_are_not_counted():
    outputs = np.concatenate(([START - 3e-9], output_edges(64, count=3)))
    assert bench.period_counts(tank_edges(), outputs, *window(outputs)) == [64, 64]


def test_stopped_output_fails():
    counts = bench.period_counts(tank_edges(), np.array([]), START, 50e-9)
    assert counts == []
    assert bench.count_errors(counts) == bench.COUNTED_PERIODS
    assert bench.period_ratio(tank_edges(), np.array([]), START, 50e-9) is None


def test_too_few_periods_fail():
    outputs = output_edges(64, count=2)
    counts = bench.period_counts(tank_edges(), outputs, *window(outputs))
    assert counts == [64]
    assert bench.count_errors(counts) == 1


def test_garbled_edges_raise():
    outputs = output_edges(64)
    with pytest.raises(ValueError):
        bench.period_counts(np.array([]), outputs, *window(outputs))
    with pytest.raises(ValueError):
        bench.period_counts(np.append(tank_edges(), np.nan), outputs, *window(outputs))
    with pytest.raises(ValueError):
        bench.period_counts(tank_edges(), outputs[::-1], *window(outputs))
    with pytest.raises(ValueError):
        bench.period_counts(tank_edges(), outputs, 40e-9, 20e-9)
    # tank edges that stop short of the window
    with pytest.raises(ValueError):
        bench.period_counts(tank_edges(30e-9), outputs, *window(outputs))
    with pytest.raises(ValueError):
        bench.period_ratio(np.array([1e-9]), outputs, *window(outputs))


# cml2cmos output edges

def trapezoid(time, period, rise, fall, low, high):
    phase = np.mod(time, period)
    half = period / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < half, 1.0,
                             np.where(phase < half + fall, 1.0 - (phase - half) / fall, 0.0)))
    return low + (high - low) * wave


@pytest.mark.parametrize("rise, fall", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_edge_times_of_a_known_trapezoid(rise, fall):
    time = np.arange(0.0, 20e-9, 1e-12)
    signal = trapezoid(time, 1e-9, rise, fall, 0.1, 1.5)
    measured_rise, measured_fall, low, high = bench.edge_times(time, signal, 2e-9, 18e-9)
    assert measured_rise == pytest.approx(0.6 * rise, rel=0.02, abs=0)
    assert measured_fall == pytest.approx(0.6 * fall, rel=0.02, abs=0)
    assert (low, high) == pytest.approx((0.1, 1.5), abs=1e-9)


def test_edge_times_of_a_flat_signal_raise():
    time = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        bench.edge_times(time, np.full_like(time, 0.9), 2e-9, 18e-9)
    signal = trapezoid(time, 1e-9, 100e-12, 60e-12, 0.1, 1.5)
    signal[5000] = np.nan
    with pytest.raises(ValueError):
        bench.edge_times(time, signal, 2e-9, 18e-9)


# deck

def test_run_covers_three_periods_after_the_stages_have_started():
    step, start, stop = bench.run_span(4e9)
    assert step == pytest.approx(250e-12 / 50)
    assert start >= 2e-9 + (4 + 8 + 16 + 32) * 250e-12
    assert stop - start >= 3 * 64 * 250e-12


def test_deck_holds_the_whole_chain_on_bias():
    deck = bench.bench_circuit(4e9, 1.3, 0.93, 221.0)
    lines = [line for line in deck.splitlines() if line and not line.startswith("*")]
    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert instances[0] == "xbias"
    assert [name for name in instances if not name.startswith("xcopy")][1:] == [
        "xdiva", "xdivb", "xlevel", "xdiv8", "xdiv16", "xdiv32", "xfb2", "xpfd"]
    assert "xfb2 fb125 clk_fb2 vdd_t 0 div2_tspc" in lines
    assert "xpfd 0 fb125 up upb dn dnb 0 vdd 0 pfd" in lines
    assert "rsrcp srcp vp 221" in lines and "rsrcn srcn vn 221" in lines
    assert not re.search(r"^i\S* \S+ ibias", deck, re.M)
