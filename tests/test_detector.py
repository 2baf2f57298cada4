import numpy as np
import pytest

import detector

PS = 1e-12
NS = 1e-9
TANK = 4e9


def grid(stop, step):
    return np.arange(0.0, stop + step / 2, step)


def clock(time, supply, falls, rises, edge=30 * PS):
    """Trapezoid between 0 and supply, high before each fall and low before each rise."""
    points = [(0.0, supply)]
    for fall, rise in zip(falls, rises):
        points += [(fall - edge / 2, supply), (fall + edge / 2, 0.0), (rise - edge / 2, 0.0), (rise + edge / 2, supply)]
    points.append((time[-1], supply))
    instants, values = np.array(points).T
    return np.interp(time, instants, values)


# tank source placement

def test_tank_start_places_a_rising_crossing_at_the_instant():
    crossing = 21.0123 * NS
    start = detector.tank_start(crossing)
    assert 0 <= start < 1 / TANK
    time = grid(30 * NS, 0.5 * PS)
    wave = np.where(time >= start, np.sin(2 * np.pi * TANK * (time - start)), 0.0)
    rises = detector.measure.crossings(time, wave, 0.0, "rise")
    assert detector.nearest(rises, crossing) == pytest.approx(crossing, abs=0.05 * PS)


def test_tank_start_wraps_by_whole_periods():
    assert detector.tank_start(1 / TANK + 40 * PS) == pytest.approx(40 * PS, abs=1e-18)
    assert detector.tank_start(-40 * PS) == pytest.approx(1 / TANK - 40 * PS, abs=1e-18)


# crossing choice

def test_nearest_picks_the_closest_on_either_side():
    assert detector.nearest([1.0, 2.0, 4.0], 2.9) == 2.0
    assert detector.nearest([1.0, 2.0, 4.0], 3.1) == 4.0


def test_nearest_of_nothing_raises():
    with pytest.raises(ValueError):
        detector.nearest([], 1.0)


# windowed averages and charge

def test_window_integral_of_a_known_pulse():
    time = grid(10 * NS, 10 * PS)
    current = np.where((time >= 2 * NS) & (time < 6 * NS), 1e-6, 0.0)
    assert detector.window_integral(time, current, 1 * NS, 9 * NS) == pytest.approx(4e-15, rel=0.01, abs=0)
    assert detector.window_integral(time, -current, 1 * NS, 9 * NS) == pytest.approx(-4e-15, rel=0.01, abs=0)


def test_window_mean_interpolates_partial_windows():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 1.0, 2.0])
    assert detector.window_mean(time, ramp, 0.5, 1.5) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert detector.window_mean(time, ramp, 0.0, 0.5) == pytest.approx(0.25, rel=1e-6, abs=0)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (-1.0, 1.0), (0.5, 3.0)])
def test_window_outside_or_reversed_raises(start, stop):
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        detector.window_integral(time, time, start, stop)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_window_garbled_input_raises(time, values):
    with pytest.raises(ValueError):
        detector.window_integral(time, values, 0.0, 0.5)


# pulse width

def test_high_time_of_a_four_ns_pulse():
    time = grid(20 * NS, 5 * PS)
    supply = 1.8
    wave = supply - clock(time, supply, [5 * NS, 13 * NS], [9 * NS, 17 * NS])
    assert detector.high_time(time, wave, supply / 2, 1 * NS) == pytest.approx(4 * NS, abs=1 * PS)
    assert detector.high_time(time, wave, supply / 2, 10 * NS) == pytest.approx(4 * NS, abs=1 * PS)


def test_high_time_measures_high_not_low():
    time = grid(20 * NS, 5 * PS)
    supply = 1.8
    wave = supply - clock(time, supply, [5 * NS, 13 * NS], [8 * NS, 16 * NS])
    assert detector.high_time(time, wave, supply / 2, 1 * NS) == pytest.approx(3 * NS, abs=1 * PS)


def test_high_time_without_a_complete_pulse_raises():
    time = grid(10 * NS, 5 * PS)
    wave = np.where(time > 6 * NS, 1.8, 0.0)
    with pytest.raises(ValueError):
        detector.high_time(time, wave, 0.9, 1 * NS)
    with pytest.raises(ValueError):
        detector.high_time(time, np.zeros_like(time), 0.9, 1 * NS)


# sampling clock and tank delay

def measured_cycle_fall():
    return detector.REFERENCE_DELAY + (detector.SETTLE_CYCLES + 0.5) * detector.REFERENCE_PERIOD


def test_measured_fall_takes_the_falling_edge_of_the_measured_cycle():
    supply = 1.8
    period = detector.REFERENCE_PERIOD
    lag = 200 * PS
    falls = [measured_cycle_fall() + lag + k * period for k in range(-2, 1)]
    rises = [fall + period / 2 for fall in falls]
    time = grid(falls[-1] + period, 2 * PS)
    wave = clock(time, supply, falls, rises)
    assert detector.measured_fall(time, wave, supply) == pytest.approx(falls[-1], abs=0.5 * PS)


def test_measured_fall_far_from_the_expected_edge_raises():
    supply = 1.8
    time = grid(40 * NS, 2 * PS)
    wave = clock(time, supply, [5 * NS], [7 * NS])
    with pytest.raises(ValueError):
        detector.measured_fall(time, wave, supply)


@pytest.mark.parametrize("delay", [-60 * PS, -10 * PS, 0.0, 10 * PS, 60 * PS])
def test_tank_delay_sign_and_size(delay):
    fall = 21 * NS
    time = grid(24 * NS, 1 * PS)
    differential = np.sin(2 * np.pi * TANK * (time - fall - delay))
    vp = 0.9 + differential / 2
    vn = 0.9 - differential / 2
    assert detector.tank_delay(time, vp, vn, fall) == pytest.approx(delay, abs=0.01 * PS)


def test_tank_delay_with_swapped_sides_is_half_a_period_off():
    fall = 21 * NS
    time = grid(24 * NS, 1 * PS)
    differential = np.sin(2 * np.pi * TANK * (time - fall - 10 * PS))
    delay = detector.tank_delay(time, 0.9 - differential / 2, 0.9 + differential / 2, fall)
    assert abs(delay - 10 * PS) > 100 * PS


def test_placement_outside_half_a_period_raises():
    with pytest.raises(ValueError):
        detector.placed_run(130.0)
    with pytest.raises(ValueError):
        detector.placed_run(float("nan"))


# stepped-phase sweep

def test_wrap_folds_into_half_periods():
    assert detector.wrap(130 * PS) == pytest.approx(-120 * PS, rel=1e-6, abs=0)
    assert detector.wrap(-130 * PS) == pytest.approx(120 * PS, rel=1e-6, abs=0)
    assert detector.wrap(40 * PS) == pytest.approx(40 * PS, rel=1e-6, abs=0)


def test_source_shifts_place_the_pin_crossing_and_unwrap():
    fall, lag = 21.0 * NS, 7 * PS
    delays = np.array([-120, -60, 0, 60, 120]) * PS
    shifts = detector.source_shifts(delays, fall, lag)
    assert np.all(np.abs(np.diff(shifts)) < 0.5 / TANK)
    # a source crossing at shift plus whole periods lands lag before the wanted pin crossing
    offsets = detector.wrap(shifts + lag - fall - delays)
    assert np.allclose(offsets, 0.0, atol=1e-18)


def test_source_shifts_refuse_garbled_delays():
    with pytest.raises(ValueError):
        detector.source_shifts([], 0.0, 0.0)
    with pytest.raises(ValueError):
        detector.source_shifts([0.0, np.nan], 0.0, 0.0)


def test_shift_points_start_on_a_crossing_and_move_while_tracking():
    shifts = np.array([30, 30, 40, 55]) * PS
    rise = 1.05 * NS
    points = detector.shift_points(shifts, rise)
    times = [time for time, _ in points]
    assert points[0] == (0.0, 0.0)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    # each cycle's shift holds from the end of its ramp to the start of the next one
    for cycle, shift in enumerate(shifts):
        held = rise + cycle * detector.REFERENCE_PERIOD + detector.SHIFT_START + detector.SHIFT_RAMP
        assert np.interp(held + 1 * NS, times, [value for _, value in points]) == pytest.approx(shift, rel=1e-6, abs=0)
        # the hold phase starts half a period after the rise, after the ramp has ended
        assert held < rise + cycle * detector.REFERENCE_PERIOD + detector.REFERENCE_PERIOD / 2
