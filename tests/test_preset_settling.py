import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import preset_settling as bench  # noqa: E402

START = 20e-9
TARGET = 0.85


def exponential(tau, start_v, stop=600e-9, step=0.2e-9):
    time = np.arange(0.0, stop, step)
    voltage = np.where(time < START, start_v, TARGET + (start_v - TARGET) * np.exp(-(time - START) / tau))
    return time, voltage


def test_known_settling_from_below():
    time, voltage = exponential(30e-9, 0.0)
    expected = 30e-9 * np.log(TARGET / 5e-3)
    assert bench.settling_time(time, voltage, TARGET, 5e-3, START) == pytest.approx(expected, rel=0.01, abs=0)


def test_known_settling_from_above():
    time, voltage = exponential(30e-9, 1.71)
    expected = 30e-9 * np.log((1.71 - TARGET) / 1e-3)
    assert bench.settling_time(time, voltage, TARGET, 1e-3, START) == pytest.approx(expected, rel=0.01, abs=0)


def test_twice_the_time_constant_is_seen():
    slow = bench.settling_time(*exponential(60e-9, 0.0), TARGET, 5e-3, START)
    fast = bench.settling_time(*exponential(30e-9, 0.0), TARGET, 5e-3, START)
    assert slow / fast == pytest.approx(2.0, rel=0.02, abs=0)


def test_the_last_exit_counts_not_the_first_entry():
    time, voltage = exponential(30e-9, 0.0)
    # a ring back out of the band at 300 ns
    voltage = voltage + np.where((time > 300e-9) & (time < 310e-9), 8e-3, 0.0)
    assert bench.settling_time(time, voltage, TARGET, 5e-3, START) == pytest.approx(290e-9, abs=1e-9)


def test_never_settled_fails():
    time, voltage = exponential(300e-9, 0.0)
    with pytest.raises(bench.MeasurementError, match="end of the run"):
        bench.settling_time(time, voltage, TARGET, 5e-3, START)


def test_starting_inside_the_band_fails():
    time, voltage = exponential(30e-9, TARGET + 1e-3)
    with pytest.raises(bench.MeasurementError, match="starts within"):
        bench.settling_time(time, voltage, TARGET, 5e-3, START)


def test_settled_level_and_a_moving_one():
    time, voltage = exponential(30e-9, 0.0)
    assert bench.settled_level(time, voltage) == pytest.approx(TARGET, abs=1e-6)
    with pytest.raises(bench.MeasurementError, match="moves"):
        bench.settled_level(time, voltage + 1e-5 * time / 1e-9)
