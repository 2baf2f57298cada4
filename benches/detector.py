"""Sub-sampling detector path at the corner that signoff sets: reference buffer, sampler, pulser and Gm pump."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias_block  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

REFERENCE_PERIOD = 8e-9
REFERENCE_EDGE = 125e-12
REFERENCE_DELAY = 1e-9
TANK_HZ = 4.0e9
TANK_COMMON = 0.9
TANK_AMPLITUDE = 1.0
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


def reference_lines(supply):
    """Supply, the reference through its 50 ohm source and pad, and ref_buffer with its clock load."""
    return [
        f"vdd vdd 0 {supply}",
        f"vsource source 0 pulse(0 {supply} {REFERENCE_DELAY} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6e} {REFERENCE_PERIOD})",
        "rsource source ref 50",
        "cpad ref 0 10f",
        "xbuffer ref clk clkb vdd 0 ref_buffer",
        "* pfd, divider clock and wire beyond the sampler and pulser",
        "cclk clk 0 20f",
    ]


def top_order(circuit):
    """The bias block that feeds circuit, placed ahead of it.

    The kit draws each device's mismatch in the order in which the deck expands, so every sampler deck keeps
    its blocks in lulsa_top's order (bias, ref_buffer, sspd, pulser, gm_pump, loop_filter, cp_helper) and a
    seed draws the same devices from one commit to the next.
    """
    return "\n".join([bias_block.lines(circuit, "vdd"), circuit])


def bench(crossing, supply, amplitude=TANK_AMPLITUDE, common=TANK_COMMON):
    """The sampler's bench; amplitude is the differential peak of VP-VN, common its mean."""
    peak = amplitude / 2
    circuit = "\n".join([
        *reference_lines(supply),
        f"vtp tp 0 sin({common:.6g} {peak:.6g} {TANK_HZ} {tank_start(crossing):.6e} 0 0)",
        f"vtn tn 0 sin({common:.6g} {-peak:.6g} {TANK_HZ} {tank_start(crossing):.6e} 0 0)",
        f"rtp tp vp {TANK_SOURCE_OHMS}",
        f"rtn tn vn {TANK_SOURCE_OHMS}",
        "xsampler vp vn clk clkb hp hn vdd 0 sspd",
        "xpulser clk vdd pulse pulseb vdd 0 pulser",
        "xpump hp hn pulse pulseb ibias_gm out vdd 0 gm_pump",
        "* the series resistor keeps the ideal source off the pump's capacitive output",
        "rout out hold 1k",
        f"vout hold 0 {PUMP_OUT_VOLTS}",
    ])
    return top_order(circuit)


def simulate(name, crossing, tank=(TANK_AMPLITUDE, TANK_COMMON), max_steps=MAX_STEPS, after_fall=None):
    """The sampler's run, a reference cycle past the clock's last fall, or after_fall past it when given."""
    supply = spice.vdd()
    if after_fall is None:
        stop = f"{REFERENCE_DELAY + (SETTLE_CYCLES + 1.5) * REFERENCE_PERIOD}"
    else:
        stop = f"{REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD + after_fall:.6e}"
    for max_step in max_steps:
        try:
            result = spice.run(name, bench(crossing, supply, *tank), f"tran {STEP} {stop} 0 {max_step}", VECTORS,
                               options=OPTIONS)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == max_steps[-1]:
                raise
    time = result["scale"]
    fall = measured_fall(time, result["v(clk)"], supply)
    delay = tank_delay(time, result["v(vp)"], result["v(vn)"], fall)
    return result, fall, delay


def corner_key(tank=(TANK_AMPLITUDE, TANK_COMMON)):
    return (os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), tuple(round(value, 6) for value in tank))


def tank_label(tank):
    if tuple(tank) == (TANK_AMPLITUDE, TANK_COMMON):
        return ""
    return f"_a{tank[0] * 1000:.0f}_c{tank[1] * 1000:.0f}"


def calibration(tank=(TANK_AMPLITUDE, TANK_COMMON), max_steps=MAX_STEPS):
    """One run with the tank placed by the clock's nominal timing; its clock edge and tank lag are reused."""
    key = corner_key(tank) if max_steps == MAX_STEPS else (corner_key(tank), max_steps)
    if key not in _cache:
        guess = REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD + 0.2e-9
        result, fall, delay = simulate("detector_calibration" + tank_label(tank), guess, tank, max_steps)
        _cache[key] = {"result": result, "fall": fall, "lag": delay - (guess - fall)}
    return _cache[key]


def placed_run(delay_ps, tank=(TANK_AMPLITUDE, TANK_COMMON)):
    """A run whose VP-VN rising crossing at the pins lies delay_ps after the clock's falling VDD/2 crossing."""
    target = float(delay_ps) * 1e-12
    if not math.isfinite(target) or abs(target) > 0.5 / TANK_HZ:
        raise ValueError(f"delay {delay_ps} ps is outside half a tank period")
    key = (corner_key(tank), round(target * 1e15))
    if key in _runs:
        return _runs[key]
    state = calibration(tank)
    crossing = state["fall"] + target - state["lag"]
    # the sampler's kick steepens the pin crossing near the clock edge, so the steps use the secant slope
    slope = 1.0
    previous = None
    for run in range(PLACEMENT_RUNS):
        result, fall, delay = simulate(f"detector_{delay_ps:+.3f}ps_{run}{tank_label(tank)}", crossing, tank)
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


def held_difference(delay_ps, tank=(TANK_AMPLITUDE, TANK_COMMON)):
    """HP-HN in volts over the hold phase, for a tank crossing delay_ps after the sampling clock's fall."""
    result, fall = placed_run(delay_ps, tank)
    held = result["v(hp)"] - result["v(hn)"]
    return window_mean(result["scale"], held, fall + 0.5e-9, fall + 3.5e-9)


def pump_charge_fc(delay_ps, tank=(TANK_AMPLITUDE, TANK_COMMON)):
    """Net charge in fC that the pump drives into its output over one reference cycle."""
    result, fall = placed_run(delay_ps, tank)
    start = fall - REFERENCE_PERIOD / 4
    return 1e15 * window_integral(result["scale"], result["i(vout)"], start, start + REFERENCE_PERIOD)


def pulse_width_ns(tank=(TANK_AMPLITUDE, TANK_COMMON)):
    state = calibration(tank)
    result = state["result"]
    after = state["fall"] - REFERENCE_PERIOD / 4
    return 1e9 * high_time(result["scale"], result["v(pulse)"], spice.vdd() / 2, after)


# detector characteristic: the tank's phase is stepped once a reference cycle, while the sampler tracks,
# so one run gives the pump's charge at many phase errors

SWEEP_VECTORS = ["v(clk)", "v(vp)", "v(vn)", "v(hp)", "v(hn)", "v(pulse)", "v(vctrl)", "i(vmeter)"]
SHIFT_START = 0.2e-9
SHIFT_RAMP = 0.5e-9


def wrap(delay, period=1.0 / TANK_HZ):
    """delay folded into [-period/2, period/2)."""
    return (np.asarray(delay, dtype=float) + period / 2) % period - period / 2


def source_shifts(delays, fall, lag):
    """Delay of the tank source for each cycle, unwrapped so that neighbouring cycles differ by under half a period.

    fall is the clock's falling crossing of any cycle and lag the pin crossing's delay behind the source's.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("delays must be a non-empty list of numbers")
    targets = wrap(fall + delays - lag)
    shifts = [float(targets[0])]
    for target in targets[1:]:
        shifts.append(shifts[-1] + float(wrap(target - shifts[-1])))
    return np.array(shifts)


def shift_points(shifts, clock_rise):
    """PWL points (time, shift) that hold shift k through cycle k and move between cycles while the sampler tracks.

    clock_rise is the clock's rising crossing in cycle 0. The tank starts at a rising zero crossing, so the
    operating point leaves no differential charge on the sampler's coupling capacitors; such a charge decays
    over about six reference cycles and shifts the held difference as a phase error would.
    """
    start = round(shifts[0] * TANK_HZ) / TANK_HZ
    points = [(0.0, start)]
    previous = start
    for cycle, shift in enumerate(shifts):
        begin = clock_rise + cycle * REFERENCE_PERIOD + SHIFT_START
        points += [(begin, previous), (begin + SHIFT_RAMP, shift)]
        previous = shift
    return points


def sweep_bench(points, supply, tank, vctrl, extra=()):
    """The sweep's deck, with extra lines after the bench's own; the bias block feeds the pump and whatever
    block the extra lines hang on its outputs."""
    amplitude, common = tank
    peak = amplitude / 2
    pwl = " ".join(f"{time:.6e} {shift * 1e12:.6f}" for time, shift in points)
    phase = f"2*pi*{TANK_HZ}*(time-1e-12*v(shift))"
    circuit = "\n".join([
        *reference_lines(supply),
        "* tank source delay in ps",
        f"vshift shift 0 pwl({pwl})",
        f"btp tp 0 v={common:.6g}+{peak:.6g}*sin({phase})",
        f"btn tn 0 v={common:.6g}-{peak:.6g}*sin({phase})",
        f"rtp tp vp {TANK_SOURCE_OHMS}",
        f"rtn tn vn {TANK_SOURCE_OHMS}",
        "cw_vp vp 0 15f",
        "cw_vn vn 0 15f",
        "xsampler vp vn clk clkb hp hn vdd 0 sspd",
        "xpulser clk vdd pulse pulseb vdd 0 pulser",
        "xpump hp hn pulse pulseb ibias_gm out vdd 0 gm_pump",
        "* ammeter between the pump and the filter",
        "vmeter out vctrl 0",
        "xfilter vctrl 0 vsearch vdd 0 loop_filter",
        "cw_vctrl vctrl 0 20f",
        f".ic v(vctrl)={vctrl:.4f} v(xfilter.vc)={vctrl:.4f}",
        *extra,
    ])
    return top_order(circuit)


def sweep(name, delays, tank, vctrl, skew):
    """Pump charge per reference cycle for tank crossings delays (seconds) after the clock's falling crossing.

    The first delay is held for SETTLE_CYCLES cycles before the measured ones. Returns the phase errors
    (pin crossing against the effective sampling instant, clock fall plus skew), the charges, the held
    differences and the pulse width of the first measured cycle.
    """
    result, clock_offset, cycles = sweep_run(name, delays, tank, vctrl)
    return cycle_figures(result, spice.vdd(), clock_offset, cycles, skew)


def sweep_run(name, delays, tank, vctrl, max_steps=MAX_STEPS, extra=(), vectors=SWEEP_VECTORS):
    """The sweep's deck, with extra lines after the bench's own, and its vectors, the clock's offset from its
    nominal timing and the number of cycles run."""
    supply = spice.vdd()
    state = calibration(tank, max_steps)
    clock_offset = state["fall"] - (REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD)
    delays = np.concatenate([[delays[0]] * SETTLE_CYCLES, delays])
    shifts = source_shifts(delays, state["fall"], state["lag"])
    points = shift_points(shifts, REFERENCE_DELAY + clock_offset)
    stop = REFERENCE_DELAY + (len(delays) + 0.35) * REFERENCE_PERIOD
    circuit = sweep_bench(points, supply, tank, vctrl, extra)
    for max_step in max_steps:
        try:
            result = spice.run(name, circuit, f"tran {STEP} {stop:.6e} 0 {max_step}", vectors, options=OPTIONS)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or max_step == max_steps[-1]:
                raise
    return result, clock_offset, len(delays)


def cycle_figures(result, supply, clock_offset, cycles, skew):
    time = result["scale"]
    falls = measure.crossings(time, result["v(clk)"], supply / 2, "fall")
    held = result["v(hp)"] - result["v(hn)"]
    errors, charges, helds = [], [], []
    for cycle in range(SETTLE_CYCLES, cycles):
        expected = REFERENCE_DELAY + (cycle + 0.5) * REFERENCE_PERIOD + clock_offset
        fall = nearest(falls, expected)
        if abs(fall - expected) > 0.1 * REFERENCE_PERIOD:
            raise ValueError(f"clock fall at {fall} is far from the expected {expected}")
        errors.append(float(wrap(tank_delay(time, result["v(vp)"], result["v(vn)"], fall) - skew)))
        start = fall - REFERENCE_PERIOD / 4
        charges.append(window_integral(time, result["i(vmeter)"], start, start + REFERENCE_PERIOD))
        helds.append(window_mean(time, held, fall + 0.5e-9, fall + 3.5e-9))
    first = REFERENCE_DELAY + (SETTLE_CYCLES + 0.25) * REFERENCE_PERIOD + clock_offset
    width = high_time(time, result["v(pulse)"], supply / 2, first)
    return np.array(errors), np.array(charges), np.array(helds), width
