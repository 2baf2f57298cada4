import math

import numpy as np

from .blocks import Detector, check_corner, finite
from .linear import lock_band
from .loop import Loop, LoopState, as_arrays, empty_trace, simulate
from .package import constant

LOCK_TOLERANCE_S = 10e-12
HELD_S = 2e-6
RELOCK_RUN_S = 5e-6
SETTLE_LIMIT_S = 40e-6
LOCKED_SETTLE_CYCLES = 256
# the sequencer passes HOLD on the first CLK_REF2 edge after the return and raises SS_EN on the next
HOLD_CLOCK_CYCLES = 1
# CLK_REF2 is the reference divided by 2
CLOCK_DIVIDE = 2


class Sequence:
    """The sequence's windows, waits and counts in reference cycles, read from the package."""

    def __init__(self, package):
        def cycles(name):
            return CLOCK_DIVIDE * constant(package, name)

        self.startup = cycles("STARTUP_CYCLES")
        self.preset = cycles("PRESET_CYCLES")
        self.bit_wait = cycles("BIT_WAIT_CYCLES")
        self.window = cycles("WINDOW_CYCLES")
        self.fll_settle = cycles("FLL_SETTLE_CYCLES")
        self.relock_wait = cycles("RELOCK_WAIT_CYCLES")
        self.band_bits = constant(package, "BAND_BITS")
        self.count_target = constant(package, "COUNT_TARGET")
        self.lock_tolerance = constant(package, "LOCK_TOLERANCE")
        self.fll_windows = constant(package, "FLL_WINDOWS_MAX")
        self.relock_error = constant(package, "RELOCK_ERROR")
        self.long_window = cycles("LONG_WINDOW_CYCLES")
        self.long_target = constant(package, "LONG_COUNT_TARGET")
        self.long_error = constant(package, "LONG_ERROR")
        self.error_windows = constant(package, "ERROR_WINDOWS")


def check_bands(loop, sequence):
    bands = len(loop.tuning.bands)
    if bands != 1 << sequence.band_bits:
        raise ValueError(f"the tuning table holds {bands} bands, BAND_BITS = {sequence.band_bits} needs "
                         f"{1 << sequence.band_bits}")


def count(loop, start_cycles, stop_cycles):
    """Edges of CLK_FB2, both of them, between two instants: one for every FB125 rising edge."""
    return math.floor(stop_cycles / loop.ratio) - math.floor(start_cycles / loop.ratio)


def counted_window(loop, state, cycles, trace, **paths):
    start = state.cycles
    simulate(loop, state, cycles, trace=trace, **paths)
    return count(loop, start, state.cycles)


def band_search(loop, state, sequence, trace):
    simulate(loop, state, sequence.preset, preset=True, trace=trace)
    band = 0
    for bit in reversed(range(sequence.band_bits)):
        state.band = band | (1 << bit)
        simulate(loop, state, sequence.bit_wait, preset=True, trace=trace)
        trace.setdefault("window_vctrl_v", []).append(state.vctrl_v)
        if counted_window(loop, state, sequence.window, trace, preset=True) <= sequence.count_target:
            band = state.band
    state.band = band
    return band


def frequency_lock(loop, state, sequence, trace):
    """FLL windows until one is within tolerance, then the settling wait; False when none is."""
    state.pfd_up = state.pfd_down = False
    for _ in range(sequence.fll_windows):
        error = counted_window(loop, state, sequence.window, trace, helper=True) - sequence.count_target
        if abs(error) <= sequence.lock_tolerance:
            simulate(loop, state, sequence.fll_settle, helper=True, trace=trace)
            return True
    return False


def calibrate(loop, state, sequence, trace):
    """Search, then the FLL on the chosen band and, failing that, on each neighbour; False on cal_fail."""
    band = band_search(loop, state, sequence, trace)
    bands = len(loop.tuning.bands)
    for trial in (band, band + 1, band - 1):
        if 0 <= trial < bands:
            state.band = trial
            if frequency_lock(loop, state, sequence, trace):
                return True
    return False


def held_index(errors, tolerance=LOCK_TOLERANCE_S):
    """Index of the first error after which every one stays within tolerance, or None."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > tolerance)
    if outside.size == 0:
        return 0
    index = int(outside[-1]) + 1
    return index if index < len(errors) else None


class LockWindow:
    """One of lock_detect's back-to-back count windows; flags the FLL after enough bad windows in a row."""

    def __init__(self, length, target, error, windows_in_row):
        self.length = length
        self.target = target
        self.error = error
        self.windows_in_row = windows_in_row
        self.start = None
        self.elapsed = 0
        self.bad = 0

    def open(self, state):
        if self.start is None:
            self.start = state.cycles
            self.elapsed = 0

    def close_if_done(self, loop, state):
        """True when this window's verdict sends the loop back to the FLL."""
        if self.start is None:
            return False
        self.elapsed += 1
        if self.elapsed < self.length:
            return False
        error = count(loop, self.start, state.cycles) - self.target
        self.start = None
        self.bad = self.bad + 1 if abs(error) >= self.error else 0
        if self.bad >= self.windows_in_row:
            self.bad = 0
            return True
        return False


def locked_run(loop, state, sequence, trace, first_window, minimum_cycles):
    """Sub-sampling path on, with lock_detect's short and long windows, either of which sends the loop back
    to the FLL. Runs until the error has been held for HELD_S and for minimum_cycles.

    Returns the index into the trace from which the error is held, or None within SETTLE_LIMIT_S.
    """
    start = len(trace["phase_error_s"])
    held_cycles = math.ceil(HELD_S / loop.reference_period)
    limit = math.ceil(SETTLE_LIMIT_S / loop.reference_period)
    windows = [LockWindow(sequence.window, sequence.count_target, sequence.relock_error, sequence.error_windows),
               LockWindow(sequence.long_window, sequence.long_target, sequence.long_error, sequence.error_windows)]
    wait = first_window
    run = 0
    while run < limit:
        if wait > 0:
            wait -= 1
        else:
            for window in windows:
                window.open(state)
        simulate(loop, state, 1, sub_sampling=True, trace=trace)
        run += 1

        if wait == 0 and any([window.close_if_done(loop, state) for window in windows]):
            for window in windows:
                window.start = None
            if not frequency_lock(loop, state, sequence, trace):
                return None
            run = len(trace["phase_error_s"]) - start

        if run >= minimum_cycles and run % 16 == 0:
            index = held_index(trace["phase_error_s"][start:])
            if index is not None and run - index >= held_cycles:
                return start + index
    return None


def handover_phases(period):
    """Phase errors over one tank period, with points either side of half a period, where the detector's
    characteristic crosses zero with the wrong slope and a noiseless loop would wait there."""
    uniform = [period * (k / 16 - 0.5) for k in range(1, 16)]
    near_half = [sign * (period / 2 - offset) for sign in (-1, 1) for offset in (0.25e-12, 1e-12, 4e-12)]
    return uniform + near_half


def longest(times):
    """Index of the longest time; None (never held) counts as the longest."""
    keys = [math.inf if time is None else time for time in times]
    return int(np.argmax(keys))


def cold_start(corner, package):
    """Seconds from reset to a phase error held within 10 ps, the longest over the phase left at the handover.

    Returns (seconds, trace); seconds is inf when calibration fails or the error is never held.
    """
    check_corner(corner)
    sequence = Sequence(package)
    loop = Loop(corner)
    check_bands(loop, sequence)
    trace = empty_trace()
    state = LoopState(time_s=0.0, vctrl_v=corner.vctrl_start_v, c1_v=corner.vctrl_start_v, band=0)

    simulate(loop, state, sequence.startup, trace=trace)
    if not calibrate(loop, state, sequence, trace):
        return math.inf, as_arrays(trace)

    settled = []
    for phase in handover_phases(loop.tank_period):
        case = state.copy()
        loop.set_phase_error(case, phase)
        case_trace = empty_trace()
        index = locked_run(loop, case, sequence, case_trace, 0, 0)
        seconds = None if index is None else case_trace["time_s"][index]
        settled.append((seconds, phase, case_trace))
        if seconds is None:
            break
    worst = longest([item[0] for item in settled])
    seconds, phase, case_trace = settled[worst]
    for name in case_trace:
        trace[name] += case_trace[name]
    trace = as_arrays(trace)
    trace["handover_s"] = state.time_s
    trace["handover_phase_s"] = phase
    return (math.inf if seconds is None else seconds), trace


def locked_state(loop, settle_cycles=LOCKED_SETTLE_CYCLES):
    """The loop settled in lock on the band the search chooses."""
    band = lock_band(loop.corner, loop.tuning)
    vctrl = loop.tuning.lock_voltage(band, loop.tank_hz)
    point, _ = loop.detector.lock_point()
    state = LoopState(time_s=0.0, vctrl_v=vctrl, c1_v=vctrl, band=band)
    loop.set_phase_error(state, point)
    simulate(loop, state, settle_cycles, sub_sampling=True)
    state.time_s = 0.0
    return state


def return_delays(period):
    """Delays of the returning reference over one tank period, with points either side of half a period."""
    uniform = [period * k / 16 for k in range(16) if k != 8]
    near_half = [period / 2 + sign * offset for sign in (-1, 1) for offset in (0.25e-12, 1e-12, 4e-12)]
    return uniform + near_half


def relock_case(loop, sequence, locked, dropout_s, delay, drift_v=0.0):
    """One return of the reference, delay after the old edge grid; drift_v moves VCTRL and C1 during the dropout."""
    hold = CLOCK_DIVIDE * HOLD_CLOCK_CYCLES
    minimum = math.ceil(RELOCK_RUN_S / loop.reference_period)
    state = locked.copy()
    loop.free_run(state, dropout_s + delay)
    state.vctrl_v += drift_v
    state.c1_v += drift_v
    returned = state.time_s
    trace = empty_trace()
    simulate(loop, state, hold, trace=trace)
    index = locked_run(loop, state, sequence, trace, sequence.relock_wait - hold, minimum - hold)
    if index is not None:
        index = held_index(trace["phase_error_s"])
    seconds = None if index is None else trace["time_s"][index] - returned
    return {"delay_s": delay, "error_at_return_s": trace["phase_error_s"][0],
            "relock_s": math.inf if seconds is None else seconds, "fll_again": "fll" in trace["mode"]}


def relock(corner, package, dropout_s=2e-6):
    """Longest time from the first returning reference edge to a phase error held within 10 ps, over the
    returning reference's phase; returns (seconds, one row for each phase)."""
    check_corner(corner)
    finite("dropout_s", dropout_s, positive=True)
    sequence = Sequence(package)
    loop = Loop(corner)
    check_bands(loop, sequence)
    locked = locked_state(loop)

    table = []
    for delay in return_delays(loop.tank_period):
        table.append(relock_case(loop, sequence, locked, dropout_s, delay))
        if math.isinf(table[-1]["relock_s"]):
            break
    worst = longest([row["relock_s"] for row in table])
    return table[worst]["relock_s"], table


def step_response(corner, step_s, cycles):
    """Phase error at each of the next cycles reference edges after a reference phase step from lock.

    A positive step delays every reference edge from the step on, so the first error is about step_s below
    the lock point.
    """
    finite("step_s", step_s)
    if not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"cycles is {cycles!r}")
    loop = Loop(corner)
    state = locked_state(loop)
    if loop.reference_period + step_s <= loop.pulse:
        raise ValueError("the step is larger than the reference period less the pulse")
    loop.step(state, sub_sampling=True, duration=loop.reference_period + step_s)
    trace = simulate(loop, state, cycles, sub_sampling=True)
    return np.asarray(trace["phase_error_s"])


def pull_in(corner, start_error_s, cycles):
    """Phase error at each of cycles reference edges after the sub-sampling path starts at start_error_s from
    lock, with VCTRL at the lock voltage, as the loop bench's transistor run starts."""
    finite("start_error_s", start_error_s)
    if not isinstance(cycles, int) or cycles <= 0:
        raise ValueError(f"cycles is {cycles!r}")
    loop = Loop(corner)
    state = locked_state(loop, settle_cycles=0)
    loop.set_phase_error(state, start_error_s)
    return np.asarray(simulate(loop, state, cycles, sub_sampling=True)["phase_error_s"])


def linear_limits_s(corner):
    check_corner(corner)
    return Detector(corner).linear_limits()


def linear_range_s(corner):
    """Span of phase error around the lock point over which the characteristic stays within 20% of its slope."""
    low, high = linear_limits_s(corner)
    return high - low
