from pathlib import Path

import numpy as np
import pytest

import measure
import spice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
TANK = 4e9


def uneven_grid(stop, count, seed=7):
    grid = np.sort(np.random.default_rng(seed).uniform(0.0, stop, count))
    return np.concatenate(([0.0], grid[(grid > 0) & (grid < stop)], [stop]))


def tank(time, delay, frequency=TANK):
    """Sine whose rising zero crossings fall at delay + k / frequency."""
    return np.sin(2 * np.pi * frequency * (time - delay))


def square(rises, falls, edge=5 * PS):
    """Piecewise linear +-1 wave that crosses zero upward at rises and downward at falls."""
    points = []
    for instant, sign in sorted([(t, 1.0) for t in rises] + [(t, -1.0) for t in falls]):
        points += [(instant - edge / 2, -sign), (instant + edge / 2, sign)]
    time, value = np.array(points).T
    return time, value


# crossings

def test_crossings_of_delayed_sine_on_uneven_grid():
    time = uneven_grid(2 * NS, 4000)
    signal = tank(time, 37 * PS)
    rises = measure.crossings(time, signal)
    expected = 37 * PS + np.arange(8) / TANK
    assert rises.size == expected.size
    assert np.max(np.abs(rises - expected)) < 0.1 * PS


def test_crossings_tell_rise_from_fall():
    time = uneven_grid(2 * NS, 4000)
    signal = tank(time, 37 * PS)
    falls = measure.crossings(time, signal, edge="fall")
    expected = 37 * PS + 0.5 / TANK + np.arange(8) / TANK
    assert falls.size == expected.size
    assert np.max(np.abs(falls - expected)) < 0.1 * PS
    both = measure.crossings(time, signal, edge="both")
    assert both.size == 16
    assert np.all(np.diff(both) > 0)


def test_crossings_at_level():
    time = uneven_grid(2 * NS, 4000)
    signal = 0.9 + 0.5 * tank(time, 37 * PS)
    rises = measure.crossings(time, signal, level=0.9)
    assert np.max(np.abs(rises - (37 * PS + np.arange(8) / TANK))) < 0.1 * PS
    assert measure.crossings(time, signal).size == 0


def test_crossing_on_a_sample_is_counted_once():
    rises = measure.crossings([0.0, 1.0, 2.0, 3.0], [-1.0, 0.0, 1.0, 2.0])
    assert rises.tolist() == [1.0]
    assert measure.crossings([0.0, 1.0, 2.0], [2.0, 0.0, -2.0], edge="fall").tolist() == [1.0]


@pytest.mark.parametrize("time, signal, edge", [
    ([], [], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 1.0], [-1.0, 0.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [-1.0, 0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, 1.0], "rise"),
    ([0.0, np.inf, 2.0], [-1.0, 0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0], "rising"),
    ([[0.0, 1.0]], [[-1.0, 1.0]], "rise"),
    ([0.0], [1.0], "rise"),
])
def test_crossings_refuse_bad_input(time, signal, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, edge=edge)


# phase_errors

@pytest.mark.parametrize("delay", [7 * PS, -7 * PS])
def test_phase_errors_sign(delay):
    time = uneven_grid(3 * NS, 6000)
    instants = np.arange(1, 11) / TANK
    errors = measure.phase_errors(instants, time, tank(time, delay))
    assert np.max(np.abs(errors - delay)) < 0.1 * PS


def test_phase_errors_pick_nearest_crossing():
    time = uneven_grid(3 * NS, 6000)
    instants = np.arange(1, 11) / TANK
    late = measure.phase_errors(instants, time, tank(time, 100 * PS))
    early = measure.phase_errors(instants, time, tank(time, 150 * PS))
    assert np.max(np.abs(late - 100 * PS)) < 0.1 * PS
    assert np.max(np.abs(early + 100 * PS)) < 0.1 * PS


@pytest.mark.parametrize("instants", [
    [0.05 * NS],
    [2.95 * NS],
    [],
    [1 * NS, np.nan],
])
def test_phase_errors_refuse_instants_without_a_bracket(instants):
    time = uneven_grid(3 * NS, 6000)
    with pytest.raises(ValueError):
        measure.phase_errors(instants, time, tank(time, 100 * PS))


def test_phase_errors_refuse_a_flat_signal():
    time = np.linspace(0, 3 * NS, 100)
    with pytest.raises(ValueError):
        measure.phase_errors([1 * NS], time, np.ones_like(time))
    with pytest.raises(ValueError):
        measure.phase_errors([1 * NS], time, np.ones(99))


# largest_magnitude

@pytest.mark.parametrize("values, expected", [
    ([5.0, 1.0, -2.0], 5.0),
    ([-2.0, 1.0, 5.0], 5.0),
    ([-5.0, 1.0, 2.0], 5.0),
    ([2.0, 1.0, -5.0], 5.0),
    ([3 * PS, -7 * PS], 7 * PS),
])
def test_largest_magnitude(values, expected):
    assert measure.largest_magnitude(values) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf]])
def test_largest_magnitude_refuses_bad_input(values):
    with pytest.raises(ValueError):
        measure.largest_magnitude(values)


# bisect_zero

def held_difference(aperture):
    """Held value of a tank whose rising crossing is delay after the gate edge, sampled aperture after the edge."""
    return lambda delay: float(np.sin(2 * np.pi * TANK * (aperture - delay)))


@pytest.mark.parametrize("aperture", [13 * PS, -21 * PS])
def test_bisect_zero_finds_sampling_instant(aperture):
    root = measure.bisect_zero(held_difference(aperture), -60 * PS, 60 * PS, 0.05 * PS)
    assert abs(root - aperture) < 0.05 * PS


def test_bisect_zero_either_slope():
    root = measure.bisect_zero(lambda x: x - 0.3, 0.0, 1.0, 1e-6)
    assert abs(root - 0.3) < 1e-6
    root = measure.bisect_zero(lambda x: 0.3 - x, 0.0, 1.0, 1e-6)
    assert abs(root - 0.3) < 1e-6


def test_bisect_zero_refuses_unbracketed_root():
    with pytest.raises(ValueError):
        measure.bisect_zero(held_difference(13 * PS), 20 * PS, 60 * PS, 0.05 * PS)


@pytest.mark.parametrize("function, low, high, tolerance", [
    (lambda x: np.nan, 0.0, 1.0, 1e-3),
    (lambda x: x - 0.5 if x < 0.7 else np.nan, 0.0, 1.0, 1e-3),
    (lambda x: x - 0.5, 1.0, 0.0, 1e-3),
    (lambda x: x - 0.5, 0.0, 1.0, 0.0),
    (lambda x: x - 0.5, 0.0, np.nan, 1e-3),
])
def test_bisect_zero_refuses_bad_input(function, low, high, tolerance):
    with pytest.raises(ValueError):
        measure.bisect_zero(function, low, high, tolerance)


# false_position_zero

@pytest.mark.parametrize("aperture", [13 * PS, -21 * PS])
def test_false_position_finds_sampling_instant_in_fewer_runs(aperture):
    calls = []

    def counted(delay):
        calls.append(delay)
        return held_difference(aperture)(delay)

    root = measure.false_position_zero(counted, -50 * PS, 30 * PS, 0.5 * PS)
    assert abs(root - aperture) < 0.05 * PS
    # bisection takes 10 runs over this bracket
    assert len(calls) <= 6


def test_false_position_either_slope_and_a_bent_function():
    assert measure.false_position_zero(lambda x: x - 0.3, 0.0, 1.0, 1e-6) == pytest.approx(0.3, abs=1e-6)
    assert measure.false_position_zero(lambda x: 0.3 - x, 0.0, 1.0, 1e-6) == pytest.approx(0.3, abs=1e-6)
    # nearly flat on one side, where plain false position keeps one end for many steps
    assert measure.false_position_zero(lambda x: x ** 5 - 0.3 ** 5, 0.0, 1.0, 1e-6) == pytest.approx(0.3, abs=1e-6)


def test_false_position_refuses_unbracketed_root():
    with pytest.raises(ValueError):
        measure.false_position_zero(held_difference(13 * PS), 20 * PS, 60 * PS, 0.05 * PS)


@pytest.mark.parametrize("function, low, high, tolerance", [
    (lambda x: np.nan, 0.0, 1.0, 1e-3),
    (lambda x: x - 0.5 if x < 0.45 else np.nan, 0.0, 1.0, 1e-3),
    (lambda x: x - 0.5, 1.0, 0.0, 1e-3),
    (lambda x: x - 0.5, 0.0, 1.0, 0.0),
    (lambda x: x - 0.5, 0.0, np.nan, 1e-3),
])
def test_false_position_refuses_bad_input(function, low, high, tolerance):
    with pytest.raises(ValueError):
        measure.false_position_zero(function, low, high, tolerance)


# average_power

def pulse_train(amplitude, width, period, count, edge=10 * PS):
    """Trapezoid current pulses on an uneven grid; each pulse holds amplitude * (width + edge) of charge."""
    corners = []
    for index in range(count):
        begin = index * period + 0.5 * NS
        corners += [begin, begin + edge, begin + edge + width, begin + 2 * edge + width]
    corners = np.array(corners)
    time = np.union1d(uneven_grid(count * period, 20 * count), corners)
    level = np.zeros(len(corners))
    level[1::4] = amplitude
    level[2::4] = amplitude
    return time, np.interp(time, corners, level)


def test_average_power_of_pulse_train():
    period = 4 * NS
    time, current = pulse_train(3e-3, 1 * NS, period, 6)
    power = measure.average_power(time, current, 1.8, 2 * period, 5 * period)
    assert power == pytest.approx(1.8 * 3e-3 * (1 * NS + 10 * PS) / period, rel=1e-9, abs=0)


def test_average_power_interpolates_window_edges():
    time, current = pulse_train(3e-3, 1 * NS, 4 * NS, 2)
    inside = measure.average_power(time, current, 1.8, 0.7 * NS, 1.3 * NS)
    assert inside == pytest.approx(1.8 * 3e-3, rel=1e-9, abs=0)
    shifted = measure.average_power(time, current, 1.8, 1.0 * NS, 5.0 * NS)
    assert shifted == pytest.approx(1.8 * 3e-3 * 1.01 / 4, rel=1e-9, abs=0)


def test_average_power_with_supply_trace_and_sign():
    time, current = pulse_train(3e-3, 1 * NS, 4 * NS, 3)
    volts = np.full_like(time, 1.71)
    power = measure.average_power(time, current, volts, 0, 12 * NS)
    assert power == pytest.approx(1.71 * 3e-3 * 3.03 / 12, rel=1e-9, abs=0)
    reported = -current
    assert measure.average_power(time, -reported, 1.71, 0, 12 * NS) > 0


@pytest.mark.parametrize("start, stop", [(-1 * NS, 4 * NS), (0, 13 * NS), (4 * NS, 4 * NS), (5 * NS, 4 * NS),
                                         (np.nan, 4 * NS)])
def test_average_power_refuses_window_outside_record(start, stop):
    time, current = pulse_train(3e-3, 1 * NS, 4 * NS, 3)
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.8, start, stop)


def test_average_power_refuses_garbled_traces():
    time, current = pulse_train(3e-3, 1 * NS, 4 * NS, 3)
    with pytest.raises(ValueError):
        measure.average_power(time, current[:-1], 1.8, 0, 4 * NS)
    with pytest.raises(ValueError):
        measure.average_power(time, current, np.full(time.size - 1, 1.8), 0, 4 * NS)
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.average_power(time, broken, 1.8, 0, 4 * NS)


# swing_pp

def test_swing_pp_of_tank_side():
    time = uneven_grid(2 * NS, 8000)
    signal = 0.9 + 0.5 * tank(time, 0.0)
    assert measure.swing_pp(time, signal, 0.5 * NS, 1.5 * NS) == pytest.approx(1.0, abs=1e-3)


def test_swing_pp_interpolates_window_edges():
    assert measure.swing_pp([0.0, 1 * NS], [0.0, 1.0], 0.25 * NS, 0.75 * NS) == pytest.approx(0.5, rel=1e-6, abs=0)


def test_swing_pp_refuses_window_outside_record():
    with pytest.raises(ValueError):
        measure.swing_pp([0.0, 1 * NS], [0.0, 1.0], 0.25 * NS, 1.5 * NS)


# duty_error_pct

@pytest.mark.parametrize("high, expected", [(0.40, 10.0), (0.70, 20.0), (0.50, 0.0)])
def test_duty_error_of_square(high, expected):
    period = 1 * NS
    rises = np.arange(12) * period + 0.2 * NS
    time, signal = square(rises, rises + high * period)
    error = measure.duty_error_pct(time, signal, 0.5 * NS, 11.5 * NS)
    assert error == pytest.approx(expected, abs=0.01)


def test_duty_error_refuses_less_than_a_cycle():
    rises = np.arange(12) * NS + 0.2 * NS
    time, signal = square(rises, rises + 0.4 * NS)
    with pytest.raises(ValueError):
        measure.duty_error_pct(time, signal, 1.0 * NS, 2.1 * NS)
    with pytest.raises(ValueError):
        measure.duty_error_pct(time, signal, 1.0 * NS, 20 * NS)


# periodic_jitter_pp

def test_periodic_jitter_of_sawtooth():
    period = 1 * NS
    # mirrored halves keep the least-squares slope at exactly one period
    ramp = np.tile([-2.0, -1.0, 0.0, 1.0, 2.0], 20)
    deviation = np.concatenate((ramp, ramp[::-1])) * PS
    rises = np.arange(deviation.size) * period + 0.3 * NS + deviation
    time, signal = square(rises, rises + 0.5 * period)
    jitter = measure.periodic_jitter_pp(time, signal, time[0], time[-1])
    assert jitter == pytest.approx(4 * PS, abs=0.01 * PS)


def test_periodic_jitter_ignores_frequency_offset():
    period = 1.003 * NS
    rises = np.arange(100) * period + 0.3 * NS
    time, signal = square(rises, rises + 0.5 * period)
    assert measure.periodic_jitter_pp(time, signal, time[0], time[-1]) < 0.01 * PS


def test_periodic_jitter_needs_four_edges():
    rises = np.arange(3) * NS + 0.3 * NS
    time, signal = square(rises, rises + 0.5 * NS)
    with pytest.raises(ValueError):
        measure.periodic_jitter_pp(time, signal, time[0], time[-1])


# settled_window

def test_settled_window():
    assert measure.settled_window(np.arange(1, 11), 3).tolist() == [8, 9, 10]


@pytest.mark.parametrize("count", [11, 0, -1, 2.5])
def test_settled_window_refuses_bad_count(count):
    with pytest.raises(ValueError):
        measure.settled_window(np.arange(1, 11), count)


# spice.read_columns

def test_read_columns_of_wrdata_table():
    table = spice.read_columns(CASES / "measure_good.dat", ["v(a)", "v(b)"])
    assert table["scale"][3] == pytest.approx(1.2e-12, rel=1e-6, abs=0)
    assert table["v(a)"][3] == pytest.approx(2.16e-3, rel=1e-6, abs=0)
    assert table["v(b)"][3] == pytest.approx(1.457222764343e-06, rel=1e-6, abs=0)
    assert len(table["scale"]) == 7


@pytest.mark.parametrize("name, vectors", [
    ("measure_garbled.dat", ["v(a)", "v(b)"]),
    ("measure_truncated.dat", ["v(a)", "v(b)"]),
    ("measure_header_only.dat", ["v(a)", "v(b)"]),
    ("measure_one_column.dat", ["v(a)", "v(b)"]),
    ("measure_good.dat", ["v(a)", "v(b)", "v(c)"]),
    ("measure_missing.dat", ["v(a)", "v(b)"]),
])
def test_read_columns_refuses_garbled_table(name, vectors):
    with pytest.raises((spice.SimulationError, ValueError, OSError)):
        spice.read_columns(CASES / name, vectors)


def test_read_columns_refuses_nan():
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_columns(CASES / "measure_nan.dat", ["v(a)", "v(b)"])


def test_read_columns_of_interleaved_table():
    try:
        table = spice.read_columns(CASES / "measure_interleaved.dat", ["v(a)", "v(b)"])
    except spice.SimulationError:
        return
    assert table["v(b)"][3] == pytest.approx(1.457222764343e-06, rel=1e-6, abs=0)


def test_read_columns_keeps_the_later_row_of_a_repeated_time():
    table = spice.read_columns(CASES / "measure_repeated_time.dat", ["v(a)", "v(b)"])
    assert np.all(np.diff(table["scale"]) > 0)
    assert table["scale"][2] == pytest.approx(6e-13, rel=1e-6, abs=0)
    assert table["v(a)"][2] == pytest.approx(1.08e-3, rel=1e-6, abs=0)
