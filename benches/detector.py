"""Sub-sampling detector path at the corner that signoff sets: reference buffer, sampler, pulser and Gm pump."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE_PERIOD = 8e-9
REFERENCE_EDGE = 125e-12
REFERENCE_DELAY = 1e-9
TANK_HZ = 4.0e9
TANK_COMMON = 0.9
TANK_PEAK = 0.5
TANK_SOURCE_OHMS = 100
PUMP_OUT_VOLTS = 0.9
SETTLE_CYCLES = 2
STEP = 1e-12
MAX_STEPS = (2e-12, 1.5e-12)
PLACEMENT_TOLERANCE = 0.2e-12
PLACEMENT_RUNS = 6

# trap can abort with a too-small timestep at a reference edge (pump body and source nodes), so rshunt and a
# tight chgtol are set and a failed run is repeated once with a finer step limit
OPTIONS = "method=trap rshunt=1e12 chgtol=1e-16"

VECTORS = ["v(clk)", "v(vp)", "v(vn)", "v(hp)", "v(hn)", "v(pulse)", "i(vout)"]

_cache = {}
_runs = {}


def tank_start(crossing, frequency=TANK_HZ):
    """Delay of a zero-phase SIN source whose rising zero crossings include time crossing.

    The source starts at its rising crossing, so the coupling capacitors start from the common mode.
    """
    return float(np.mod(crossing, 1.0 / frequency))


def nearest(times, target):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no crossing to choose from")
    return float(times[np.argmin(np.abs(times - target))])


def window_mean(time, signal, start, stop):
    """Mean of signal over [start, stop] by the trapezoidal rule, with the window edges interpolated."""
    return window_integral(time, signal, start, stop) / (stop - start)


def window_integral(time, signal, start, stop):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("trace holds NaN or inf")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


def high_time(time, signal, level, after):
    """Width of the first high pulse of signal that starts after time after, measured at level."""
    rises = measure.crossings(time, signal, level, "rise")
    falls = measure.crossings(time, signal, level, "fall")
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"no rising edge after {after}")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"pulse rising at {rises[0]} never falls")
    return float(falls[0] - rises[0])


def measured_fall(time, clock, supply):
    """Falling VDD/2 crossing of the sampler clock in the measured reference cycle."""
    expected = REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD
    falls = measure.crossings(time, clock, supply / 2, "fall")
    fall = nearest(falls, expected)
    if abs(fall - expected) > REFERENCE_PERIOD / 4:
        raise ValueError(f"clock fall at {fall} is far from the expected {expected}")
    return fall


def tank_delay(time, vp, vn, fall):
    """Signed time from fall to the nearest rising zero crossing of VP-VN at the sampler pins."""
    return nearest(measure.crossings(time, vp - vn, 0.0, "rise"), fall) - fall


def bench(crossing, supply):
    return "\n".join([
        f"vdd vdd 0 {supply}",
        f"vsource source 0 pulse(0 {supply} {REFERENCE_DELAY} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6e} {REFERENCE_PERIOD})",
        "rsource source ref 50",
        "cpad ref 0 10f",
        "xbuffer ref clk clkb vdd 0 ref_buffer",
        "* pfd, divider clock and wire beyond the sampler and pulser",
        "cclk clk 0 20f",
        f"vtp tp 0 sin({TANK_COMMON} {TANK_PEAK} {TANK_HZ} {tank_start(crossing):.6e} 0 0)",
        f"vtn tn 0 sin({TANK_COMMON} {-TANK_PEAK} {TANK_HZ} {tank_start(crossing):.6e} 0 0)",
        f"rtp tp vp {TANK_SOURCE_OHMS}",
        f"rtn tn vn {TANK_SOURCE_OHMS}",
        "xsampler vp vn clk clkb hp hn vdd 0 sspd",
        "xpulser clk vdd pulse pulseb vdd 0 pulser",
        "ibias vdd ibias 25u",
        "xpump hp hn pulse pulseb ibias out vdd 0 gm_pump",
        "* the series resistor keeps the ideal source off the pump's capacitive output",
        "rout out hold 1k",
        f"vout hold 0 {PUMP_OUT_VOLTS}",
    ])


def simulate(name, crossing):
    supply = spice.vdd()
    stop = REFERENCE_DELAY + (SETTLE_CYCLES + 1.5) * REFERENCE_PERIOD
    for max_step in MAX_STEPS:
        try:
            result = spice.run(name, bench(crossing, supply), f"tran {STEP} {stop} 0 {max_step}", VECTORS,
                               options=OPTIONS)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == MAX_STEPS[-1]:
                raise
    time = result["scale"]
    fall = measured_fall(time, result["v(clk)"], supply)
    delay = tank_delay(time, result["v(vp)"], result["v(vn)"], fall)
    return result, fall, delay


def corner_key():
    return (os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))


def calibration():
    """One run with the tank placed by the clock's nominal timing; its clock edge and tank lag are reused."""
    key = corner_key()
    if key not in _cache:
        guess = REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD + 0.2e-9
        result, fall, delay = simulate("detector_calibration", guess)
        _cache[key] = {"result": result, "fall": fall, "lag": delay - (guess - fall)}
    return _cache[key]


def placed_run(delay_ps):
    """A run whose VP-VN rising crossing at the pins lies delay_ps after the clock's falling VDD/2 crossing."""
    target = float(delay_ps) * 1e-12
    if not math.isfinite(target) or abs(target) > 0.5 / TANK_HZ:
        raise ValueError(f"delay {delay_ps} ps is outside half a tank period")
    key = (corner_key(), round(target * 1e15))
    if key in _runs:
        return _runs[key]
    state = calibration()
    crossing = state["fall"] + target - state["lag"]
    # the sampler's kick steepens the pin crossing near the clock edge, so the steps use the secant slope
    slope = 1.0
    previous = None
    for run in range(PLACEMENT_RUNS):
        result, fall, delay = simulate(f"detector_{delay_ps:+.3f}ps_{run}", crossing)
        state["lag"] = delay - (crossing - fall)
        error = delay - target
        if abs(error) < PLACEMENT_TOLERANCE:
            _runs[key] = (result, fall)
            return result, fall
        if previous is not None and crossing != previous[0]:
            slope = float(np.clip((delay - previous[1]) / (crossing - previous[0]), 0.2, 5.0))
        previous = (crossing, delay)
        crossing -= error / slope
    raise spice.SimulationError(f"tank crossing missed {delay_ps} ps by {error * 1e12:.3f} ps after "
                                f"{PLACEMENT_RUNS} runs")


def held_difference(delay_ps):
    """HP-HN in volts over the hold phase, for a tank crossing delay_ps after the sampling clock's fall."""
    result, fall = placed_run(delay_ps)
    held = result["v(hp)"] - result["v(hn)"]
    return window_mean(result["scale"], held, fall + 0.5e-9, fall + 3.5e-9)


def pump_charge_fc(delay_ps):
    """Net charge in fC that the pump drives into its output over one reference cycle."""
    result, fall = placed_run(delay_ps)
    start = fall - REFERENCE_PERIOD / 4
    return 1e15 * window_integral(result["scale"], result["i(vout)"], start, start + REFERENCE_PERIOD)


def pulse_width_ns():
    state = calibration()
    result = state["result"]
    after = state["fall"] - REFERENCE_PERIOD / 4
    return 1e9 * high_time(result["scale"], result["v(pulse)"], spice.vdd() / 2, after)
