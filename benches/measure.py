"""Waveform measurements for the benches. Times are in seconds; every function takes numpy arrays and returns numbers."""

import math

import numpy as np

EDGES = ("rise", "fall", "both")


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if time.size == 0 or signal.size == 0:
        raise ValueError("empty trace")
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples, signal has {signal.size}")
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("trace holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, signal


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _window(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the record [{time[0]}, {time[-1]}]")
    return start, stop


def _windowed(time, values, start, stop):
    """Samples inside the window, with values interpolated at both window edges."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def crossings(time, signal, level=0.0, edge="rise"):
    """Times at which signal passes level, linearly interpolated between samples.

    A sample exactly at level counts as above it, so a crossing that lands on a sample is reported once.
    """
    time, signal = _trace(time, signal)
    level = _number(level, "level")
    if edge not in EDGES:
        raise ValueError(f"unknown edge {edge!r}; use one of {EDGES}")

    above = signal >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        selected = rising
    elif edge == "fall":
        selected = falling
    else:
        selected = rising | falling

    index = np.nonzero(selected)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(instants, time, signal):
    """Signed time from each instant to the nearest rising zero crossing of signal (VP-VN).

    Positive when that crossing comes after the instant, that is when the VCO is late.
    Every instant must have a rising crossing on both sides of it within the record.
    """
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants")
    if not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants hold NaN or inf")
    edges = crossings(time, signal, 0.0, "rise")
    if edges.size == 0:
        raise ValueError("signal has no rising zero crossing")

    after = np.searchsorted(edges, instants, side="left")
    missing = (after == 0) | (after == edges.size)
    if np.any(missing):
        first = instants[np.nonzero(missing)[0][0]]
        raise ValueError(f"instant {first} has no rising crossing on both sides within the record")
    late = edges[after] - instants
    early = edges[after - 1] - instants
    return np.where(late <= -early, late, early)


def largest_magnitude(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or inf")
    return float(np.max(np.abs(values)))


def _bracket(function, low, high, tolerance):
    """Checked bracket: (value function, low, high, tolerance, value at low, value at high)."""
    low = _number(low, "low")
    high = _number(high, "high")
    tolerance = _number(tolerance, "tolerance")
    if not low < high:
        raise ValueError(f"low {low} is not below high {high}")
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")

    def value(x):
        result = float(function(x))
        if not math.isfinite(result):
            raise ValueError(f"function returned {result} at {x}")
        return result

    value_low = value(low)
    value_high = value(high)
    if value_low != 0 and value_high != 0 and (value_low > 0) == (value_high > 0):
        raise ValueError(f"no sign change between {low} ({value_low}) and {high} ({value_high})")
    return value, low, high, tolerance, value_low, value_high


def bisect_zero(function, low, high, tolerance, max_steps=200):
    """x in [low, high] where the scalar function changes sign, to within tolerance."""
    value, low, high, tolerance, value_low, value_high = _bracket(function, low, high, tolerance)
    if value_low == 0:
        return low
    if value_high == 0:
        return high

    for _ in range(max_steps):
        if high - low < tolerance:
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
        value_middle = value(middle)
        if value_middle == 0:
            return middle
        if (value_middle > 0) == (value_low > 0):
            low, value_low = middle, value_middle
        else:
            high = middle
    raise ValueError(f"bisection did not reach {tolerance} in {max_steps} steps")


def false_position_zero(function, low, high, tolerance, max_steps=200):
    """x in [low, high] where the scalar function changes sign, to within tolerance, by false position.

    Each step tries the secant's zero of the bracket. When the same end moves twice running, the value kept at
    the other end is halved (the Illinois rule), so both ends close in and the bracket falls below tolerance
    in far fewer steps than bisection takes on a smooth function.
    """
    value, low, high, tolerance, value_low, value_high = _bracket(function, low, high, tolerance)
    if value_low == 0:
        return low
    if value_high == 0:
        return high

    moved = None
    for _ in range(max_steps):
        if high - low < tolerance:
            return high - value_high * (high - low) / (value_high - value_low)
        trial = high - value_high * (high - low) / (value_high - value_low)
        # a secant zero that lands on an end would stall the bracket
        margin = 0.25 * tolerance
        trial = min(max(trial, low + margin), high - margin)
        value_trial = value(trial)
        if value_trial == 0:
            return trial
        if (value_trial > 0) == (value_low > 0):
            low, value_low = trial, value_trial
            if moved == "low":
                value_high /= 2
            moved = "low"
        else:
            high, value_high = trial, value_trial
            if moved == "high":
                value_low /= 2
            moved = "high"
    raise ValueError(f"false position did not reach {tolerance} in {max_steps} steps")


def average_power(time, current, volts, start, stop):
    """Mean of volts*current over [start, stop], in watts, by the trapezoidal rule on the simulator's grid.

    current is the current drawn from the supply, positive when the supply delivers power. An ngspice
    voltage source reports i(vdd) negative while it delivers current, so pass -i(vdd).
    volts is the supply voltage, a number or a trace on the same grid.
    """
    time, current = _trace(time, current)
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full_like(current, float(volts))
    _, volts = _trace(time, volts)
    start, stop = _window(time, start, stop)
    grid, power = _windowed(time, volts * current, start, stop)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(energy / (stop - start))


def swing_pp(time, signal, start, stop):
    time, signal = _trace(time, signal)
    start, stop = _window(time, start, stop)
    _, values = _windowed(time, signal, start, stop)
    return float(values.max() - values.min())


def duty_error_pct(time, signal, start, stop):
    """|high share - 50| in percent from the zero crossings of a differential signal, over the whole cycles in the window."""
    time, signal = _trace(time, signal)
    start, stop = _window(time, start, stop)
    rises = crossings(time, signal, 0.0, "rise")
    falls = crossings(time, signal, 0.0, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError("window holds no whole cycle")

    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"cycle from {begin} holds {inside.size} falling crossings")
        high += inside[0] - begin
    share = high / (rises[-1] - rises[0])
    return float(abs(100.0 * share - 50.0))


def periodic_jitter_pp(time, signal, start, stop):
    """Peak-to-peak deviation of the rising zero crossings in the window from their least-squares straight line."""
    time, signal = _trace(time, signal)
    start, stop = _window(time, start, stop)
    rises = crossings(time, signal, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 4:
        raise ValueError(f"window holds {rises.size} rising edges, at least 4 are needed")

    # fit about the first edge to keep the residuals clear of rounding at tens of ns
    count = np.arange(rises.size, dtype=float)
    offset = rises - rises[0]
    slope, intercept = np.polyfit(count, offset, 1)
    residual = offset - (intercept + slope * count)
    return float(residual.max() - residual.min())


def settled_window(times, count):
    times = np.asarray(times)
    if times.ndim != 1:
        raise ValueError("times must be one-dimensional")
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, not {count!r}")
    count = int(count)
    if times.size < count:
        raise ValueError(f"only {times.size} entries, {count} needed")
    return times[-count:]
