import math
import numbers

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
HELD_CHECK_CYCLES = 8
RELEASE_IDLE_CYCLES = 32
# the helper's start against the reference, in steps of one tank cycle over the divide-by-32's period
HELPER_STARTS = 32

# CLK_REF2 is the reference divided by 2
CLOCK_DIVIDE = 2

# latencies of the logic, in CLK_REF2 cycles, that the package does not hold. Each is the latest case that the
# logic bench measures in the RTL, rounded up to a whole cycle, and the bench fails when they differ.
# a window's close to the next window's request in the same state
HANDSHAKE_CYCLES = 7
# the first returning reference edge to SS_EN's rise (6.5 cycles measured)
HOLD_CYCLES = 7
# PRESET's rise to the first search window's request, beyond PRESET_CYCLES
SEARCH_START_CYCLES = 3
# the end of a bit's wait to its window's request, beyond BIT_WAIT_CYCLES
SEARCH_ISSUE_CYCLES = 2


class Sequence:
    """The sequence's windows, waits and counts, in CLK_REF2 cycles, read from the package."""

    def __init__(self, package):
        self.startup = constant(package, "STARTUP_CYCLES")
        self.preset = constant(package, "PRESET_CYCLES")
        self.bit_wait = constant(package, "BIT_WAIT_CYCLES")
        self.window = constant(package, "WINDOW_CYCLES")
        self.band_bits = constant(package, "BAND_BITS")
        self.count_target = constant(package, "COUNT_TARGET")
        self.lock_tolerance = constant(package, "LOCK_TOLERANCE")
        self.fll_settle = constant(package, "FLL_SETTLE_CYCLES")
        self.fll_windows = constant(package, "FLL_WINDOWS_MAX")
        self.lock_windows = constant(package, "LOCK_WINDOWS")
        self.relock_error = constant(package, "RELOCK_ERROR")
        self.long_window = constant(package, "LONG_WINDOW_CYCLES")
        self.long_target = constant(package, "LONG_COUNT_TARGET")
        self.long_error = constant(package, "LONG_ERROR")
        self.error_windows = constant(package, "ERROR_WINDOWS")
        self.relock_wait = constant(package, "RELOCK_WAIT_CYCLES")

    def judge(self, count, long_window):
        """(near, far) for one valid window, as lock_detect reads it."""
        if long_window:
            error = abs(count - self.long_target)
            return error < self.long_error, error >= self.long_error
        error = abs(count - self.count_target)
        return error <= self.lock_tolerance, error >= self.relock_error


def check_whole(corner):
    """Refuse a corner measured for the lock alone, which has no divider delay."""
    if corner.divider_delay_s is None:
        raise ValueError(f"corner {corner.name} has no divider delay: it serves the lock, not the search or relock")


def check_bands(loop, sequence):
    bands = len(loop.tuning.bands)
    if bands != 1 << sequence.band_bits:
        raise ValueError(f"the tuning table holds {bands} bands, BAND_BITS = {sequence.band_bits} needs "
                         f"{1 << sequence.band_bits}")


def count(loop, start_cycles, stop_cycles):
    """Edges of CLK_FB2, both of them, between two instants: one for every FB125 rising edge."""
    return math.floor(stop_cycles / loop.ratio) - math.floor(start_cycles / loop.ratio)


def held_index(errors, tolerance=LOCK_TOLERANCE_S):
    """Index of the first error after which every one stays within tolerance, or None."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > tolerance)
    if outside.size == 0:
        return 0
    index = int(outside[-1]) + 1
    return index if index < len(errors) else None


class Sequencer:
    """The sequencer's states around the loop, one CLK_REF2 cycle (two reference cycles) at a time."""

    def __init__(self, loop, sequence, state, trace):
        self.loop = loop
        self.sequence = sequence
        self.state = state
        self.trace = trace
        self.top_band = (1 << sequence.band_bits) - 1

    def run(self, clock_cycles, **paths):
        simulate(self.loop, self.state, CLOCK_DIVIDE * clock_cycles, trace=self.trace, **paths)

    def window(self, clock_cycles, **paths):
        """A count over clock_cycles, returned once the handshake has brought it back."""
        start = self.state.cycles
        self.run(clock_cycles, **paths)
        result = count(self.loop, start, self.state.cycles)
        self.run(HANDSHAKE_CYCLES, **paths)
        return result

    def band_search(self):
        """One bit at a time from the top, PRESET high throughout; a band that ends at either end is counted
        once more, which the logic uses to judge whether the target lies outside every band."""
        sequence = self.sequence
        self.state.band = 1 << (sequence.band_bits - 1)
        self.run(sequence.preset + SEARCH_START_CYCLES, preset=True)
        for position in reversed(range(sequence.band_bits)):
            self.trace.setdefault("window_vctrl_v", []).append(self.state.vctrl_v)
            if self.window(sequence.window, preset=True) > sequence.count_target:
                self.state.band &= ~(1 << position)
            if position:
                self.state.band |= 1 << (position - 1)
                self.run(sequence.bit_wait + SEARCH_ISSUE_CYCLES, preset=True)
        if self.state.band in (0, self.top_band):
            self.run(sequence.bit_wait + SEARCH_ISSUE_CYCLES, preset=True)
            self.window(sequence.window, preset=True)
        return self.state.band

    def frequency_lock(self):
        """FLL windows until one is within tolerance, then the settling wait. After FLL_WINDOWS_MAX windows
        the neighbour in the direction of the error is preset and tried, then the other; False when all fail."""
        sequence = self.sequence
        base = self.state.band
        upward = None
        for trial in range(3):
            self.state.pfd_up = self.state.pfd_down = False
            self.state.helper_enable_s = self.state.time_s + self.loop.reference_period / 2
            for _ in range(sequence.fll_windows):
                result = self.window(sequence.window, helper=True)
                if abs(result - sequence.count_target) <= sequence.lock_tolerance:
                    self.run(sequence.fll_settle, helper=True)
                    return True
            slow = result < sequence.count_target
            if trial == 0:
                upward = slow
            choices = [base + 1, base - 1] if upward else [base - 1, base + 1]
            choices = [band for band in choices[trial:] if 0 <= band <= self.top_band]
            if not choices:
                return False
            self.state.band = choices[0]
            self.run(sequence.preset, preset=True)
        return False

    def track(self, first_wait, minimum_cycles):
        """SS_EN high: short windows until LOCK_WINDOWS in a row are within tolerance, then long windows in
        lock. ERROR_WINDOWS bad windows in a row, or FLL_WINDOWS_MAX short ones without lock, start the FLL
        again. Runs until the error has been held for HELD_S and minimum_cycles reference cycles have passed.

        Returns the index into the trace from which the error is held, or None within SETTLE_LIMIT_S.
        """
        sequence = self.sequence
        errors = self.trace["phase_error_s"]
        start = len(errors)
        held_cycles = math.ceil(HELD_S / self.loop.reference_period)
        limit = math.ceil(SETTLE_LIMIT_S / self.loop.reference_period)

        locked = False
        windows = good = bad = 0
        phase, remaining = ("wait", first_wait) if first_wait > 0 else ("open", 0)
        window_start = result = None
        clock = 0
        while len(errors) - start < limit:
            if phase == "open":
                window_start = self.state.cycles
                phase, remaining = "count", sequence.long_window if locked else sequence.window
            self.run(1, sub_sampling=True)
            clock += 1
            remaining -= 1

            if remaining == 0:
                if phase == "wait":
                    phase = "open"
                elif phase == "count":
                    result = count(self.loop, window_start, self.state.cycles)
                    phase, remaining = "handshake", HANDSHAKE_CYCLES
                else:
                    phase = "open"
                    near, far = sequence.judge(result, locked)
                    good, bad = (good + 1, 0) if near else (0, bad + 1) if far else (0, 0)
                    if not locked and good >= sequence.lock_windows:
                        locked, windows, good, bad = True, 0, 0, 0
                    elif bad >= sequence.error_windows or (not locked and windows == sequence.fll_windows - 1):
                        if not self.frequency_lock():
                            return None
                        locked, windows, good, bad = False, 0, 0, 0
                    elif not locked:
                        windows += 1

            run = len(errors) - start
            if run >= minimum_cycles and clock % HELD_CHECK_CYCLES == 0:
                index = held_index(errors[start:])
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


def helper_start(loop, state, shift):
    """state with the tank moved on by shift whole cycles, so that FB125 meets the reference at another phase
    when FLL_EN rises. The divider's state against the reference is not set by anything before the helper."""
    start = state.copy()
    start.cycles += shift
    loop.skip_feedback(start, 0.0)
    return start


def settled_offset(loop, state):
    """The tank's offset from the target once VCTRL has settled onto C1, the two sharing their charge."""
    level = (loop.c1 * state.c1_v + loop.c2 * state.vctrl_v) / loop.c_total
    return loop.tuning.frequency(state.band, level) - loop.tank_hz


def cold_start(corner, package):
    """Seconds from reset to a phase error held within 10 ps, the longest over the helper's start against the
    reference (HELPER_STARTS phases of FB125) and over the phase left at the handover.

    Returns (seconds, trace); seconds is inf when calibration fails or the error is never held. The trace is
    the longest case's, with the handover's state for each of the helper's starts under "handovers".
    """
    check_corner(corner)
    check_whole(corner)
    sequence = Sequence(package)
    loop = Loop(corner)
    check_bands(loop, sequence)
    trace = empty_trace()
    state = LoopState(time_s=0.0, vctrl_v=corner.vctrl_start_v, c1_v=corner.vctrl_start_v, band=0)
    sequencer = Sequencer(loop, sequence, state, trace)

    sequencer.run(sequence.startup)
    sequencer.band_search()

    # every start's handover is kept, and the sweep of the phase at the handover stops at the first that is
    # never held
    handovers = []
    settled = []
    for index in range(HELPER_STARTS):
        shift = index * loop.ratio // HELPER_STARTS
        helper = Sequencer(loop, sequence, helper_start(loop, state, shift), empty_trace())
        if not helper.frequency_lock():
            settled.append((None, None, helper.trace, empty_trace(), helper.state))
            break
        handover = helper.state
        handovers.append({"shift_cycles": shift, "time_s": handover.time_s, "band": handover.band,
                          "vctrl_v": handover.vctrl_v, "c1_v": handover.c1_v,
                          "offset_hz": settled_offset(loop, handover)})
        if settled and settled[-1][0] is None:
            continue
        for phase in handover_phases(loop.tank_period):
            case = Sequencer(loop, sequence, handover.copy(), empty_trace())
            loop.set_phase_error(case.state, phase)
            found = case.track(0, 0)
            seconds = None if found is None else case.trace["time_s"][found]
            settled.append((seconds, phase, helper.trace, case.trace, handover))
            if seconds is None:
                break

    seconds, phase, helper_trace, case_trace, handover = settled[longest([item[0] for item in settled])]
    for part in (helper_trace, case_trace):
        for name in part:
            trace.setdefault(name, [])
            trace[name] += part[name]
    trace = as_arrays(trace)
    trace["handover_s"] = handover.time_s
    trace["handover_phase_s"] = phase
    trace["handovers"] = handovers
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
    state = locked.copy()
    loop.free_run(state, dropout_s + delay)
    state.vctrl_v += drift_v
    state.c1_v += drift_v
    returned = state.time_s
    sequencer = Sequencer(loop, sequence, state, empty_trace())
    sequencer.run(HOLD_CYCLES)
    minimum = math.ceil(RELOCK_RUN_S / loop.reference_period) - CLOCK_DIVIDE * HOLD_CYCLES
    index = sequencer.track(sequence.relock_wait, minimum)
    trace = sequencer.trace
    if index is not None:
        index = held_index(trace["phase_error_s"])
    seconds = None if index is None else trace["time_s"][index] - returned
    return {"delay_s": delay, "error_at_return_s": trace["phase_error_s"][0],
            "relock_s": math.inf if seconds is None else seconds, "fll_again": "fll" in trace["mode"]}


def relock(corner, package, dropout_s=2e-6):
    """Longest time from the first returning reference edge to a phase error held within 10 ps, over the
    returning reference's phase; returns (seconds, one row for each phase)."""
    check_corner(corner)
    check_whole(corner)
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
    return table[longest([row["relock_s"] for row in table])]["relock_s"], table


def step_response(corner, step_s, cycles, relative=False):
    """Phase error at each of the next cycles reference edges after a reference phase step from lock.

    A positive step delays every reference edge from the step on, so the first error is about step_s below
    the lock point. With relative, the settled error before the step is taken off.
    """
    finite("step_s", step_s)
    cycles = whole_cycles(cycles)
    loop = Loop(corner)
    state = locked_state(loop)
    if loop.reference_period + step_s <= loop.pulse:
        raise ValueError("the step is larger than the reference period less the pulse")
    settled = loop.phase_error(state)
    loop.step(state, sub_sampling=True, duration=loop.reference_period + step_s)
    errors = np.asarray(simulate(loop, state, cycles, sub_sampling=True)["phase_error_s"])
    return errors - settled if relative else errors


def whole_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles <= 0:
        raise ValueError(f"cycles is {cycles!r}, not a positive whole number")
    return int(cycles)


def slips(errors, period):
    """Reference cycles in which the tank gains or loses a whole cycle: the phase error wraps, by more than half
    a period, from one edge to the next."""
    errors = np.asarray(errors, dtype=float)
    period = finite("period", period, positive=True)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("the slips need two finite phase errors or more")
    if np.any(np.abs(errors) > period / 2 * (1 + 1e-9)):
        raise ValueError(f"a phase error lies beyond half of the {period * 1e12:.1f} ps period")
    return int(np.count_nonzero(np.abs(np.diff(errors)) > period / 2))


def release(corner, band, vctrl_v, c1_v, error_s, cycles, idle_cycles=RELEASE_IDLE_CYCLES):
    """The trace of cycles reference cycles after SS_EN rises on a tank at band, with VCTRL at vctrl_v, C1 at
    c1_v and the phase error at error_s on the first edge. Both pumps are off for idle_cycles before, while the
    sampler runs, so its memory carries the tank's drift into the first samples."""
    for name, value in (("vctrl_v", vctrl_v), ("c1_v", c1_v), ("error_s", error_s)):
        finite(name, value)
    cycles = whole_cycles(cycles)
    loop = Loop(corner)
    if band not in loop.tuning.bands:
        raise ValueError(f"band {band} is not in the tuning table")

    def idle(start_error):
        state = LoopState(time_s=0.0, vctrl_v=vctrl_v, c1_v=c1_v, band=band)
        loop.set_phase_error(state, start_error)
        simulate(loop, state, idle_cycles)
        return state

    # the tank's phase takes the same path from any start while both pumps are off, so one correction of the
    # start lands on error_s; VCTRL and C1 are then set back to their levels at the release
    state = idle(error_s)
    state = idle(error_s + loop.detector.wrap(error_s - loop.phase_error(state)))
    state.time_s = 0.0
    state.vctrl_v, state.c1_v = vctrl_v, c1_v
    return as_arrays(simulate(loop, state, cycles, sub_sampling=True))


def pull_in(corner, start_error_s, cycles):
    """Phase error at each of cycles reference edges after the sub-sampling path starts at start_error_s from
    lock, with VCTRL at the lock voltage, as the loop bench's transistor run starts."""
    finite("start_error_s", start_error_s)
    cycles = whole_cycles(cycles)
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
