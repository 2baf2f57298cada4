import copy
import math
from dataclasses import dataclass

import numpy as np

from .blocks import Detector, Tuning, check_corner

# longest piece of a helper pulse over which its current is held at the value for the piece's start
HELPER_STEP_S = 0.25e-9


@dataclass
class LoopState:
    """The loop at a reference sampling instant (the reference's falling edge)."""

    time_s: float
    vctrl_v: float
    c1_v: float
    band: int
    # tank cycles since reset; the divide-by-32 chain's edges fall on whole multiples of the ratio
    cycles: float = 0.0
    pfd_up: bool = False
    pfd_down: bool = False
    feedback_edge: int = -1
    # the sampler's memory: the charge that it adds to the characteristic's, and the characteristic's charge
    # at the last sample (None before the first)
    memory_c: float = 0.0
    static_c: float | None = None
    # FLL_EN rises just after a reference edge, so the PFD misses every edge up to this time
    helper_enable_s: float = -math.inf

    def copy(self):
        return copy.copy(self)


class Loop:
    """The loop's blocks at one corner, stepped one reference cycle at a time."""

    def __init__(self, corner):
        check_corner(corner)
        self.corner = corner
        self.tuning = Tuning(corner)
        self.detector = Detector(corner)
        self.r = corner.r_ohm
        self.c1 = corner.c1_f
        self.c2 = corner.c2_f + corner.vctrl_capacitance_f
        self.c_total = self.c1 + self.c2
        self.tau_pole = self.r * self.c1 * self.c2 / self.c_total
        self.reference_period = 1.0 / corner.reference_hz
        self.pulse = corner.pulse_width_s
        self.tank_hz = corner.ratio * corner.reference_hz
        self.tank_period = 1.0 / self.tank_hz
        self.ratio = corner.ratio
        self.memory_decay = corner.memory_decay
        self.memory_share = corner.memory_share
        curve = corner.helper_curve
        self.helper_curve = (curve["vctrl_v"], curve["up_a"], curve["down_a"]) if curve else None

    # filter and tank

    def frequency(self, state):
        return self.tuning.frequency(state.band, state.vctrl_v)

    def phase_error(self, state):
        """Time from the sampling instant to the tank's nearest rising crossing, + when the tank is late."""
        fraction = state.cycles - math.floor(state.cycles + 0.5)
        return -fraction * self.tank_period

    def set_phase_error(self, state, error):
        fraction = -self.detector.wrap(error) * self.tank_hz
        state.cycles = math.floor(state.cycles + 0.5) + fraction

    def drive(self, state, current, duration):
        """Constant current into VCTRL for duration: the filter solved exactly, the tank's cycles added.

        The charge sum m moves at I / (C1 + C2); the difference d = VCTRL - V(C1) settles to I R C1 / (C1 + C2)
        with the pole's time constant R C1 C2 / (C1 + C2).
        """
        if duration <= 0:
            return
        m0 = (self.c1 * state.c1_v + self.c2 * state.vctrl_v) / self.c_total
        d0 = state.vctrl_v - state.c1_v
        d_final = current * self.r * self.c1 / self.c_total
        decay = math.exp(-duration / self.tau_pole)

        m_mean = m0 + current * duration / (2 * self.c_total)
        d_mean = d_final + (d0 - d_final) * self.tau_pole * (1 - decay) / duration
        vctrl_mean = m_mean + d_mean * self.c1 / self.c_total
        state.cycles += duration * self.tuning.frequency(state.band, vctrl_mean)

        m1 = m0 + current * duration / self.c_total
        d1 = d_final + (d0 - d_final) * decay
        state.vctrl_v = m1 + d1 * self.c1 / self.c_total
        state.c1_v = m1 - d1 * self.c2 / self.c_total
        state.time_s += duration

    def preset(self, state, duration):
        """PRESET pulls VCTRL and C1's node to VSEARCH with the preset's time constant."""
        tau = self.corner.preset_tau_s
        target = self.corner.vsearch_v
        decay = math.exp(-duration / tau)
        mean_share = tau * (1 - decay) / duration
        vctrl_mean = target + (state.vctrl_v - target) * mean_share
        state.cycles += duration * self.tuning.frequency(state.band, vctrl_mean)
        state.vctrl_v = target + (state.vctrl_v - target) * decay
        state.c1_v = target + (state.c1_v - target) * decay
        state.time_s += duration

    # helper loop

    def feedback_edges(self, state, stop):
        """Times of FB125's rising edges not yet taken that fall before stop, from the tank's present frequency."""
        frequency = self.frequency(state)
        delay = self.corner.divider_delay_s
        if delay is None:
            raise ValueError(f"corner {self.corner.name} has no divider delay, so it serves the lock alone")
        edges = []
        index = state.feedback_edge + 1
        while True:
            time = state.time_s + (index * self.ratio - state.cycles) / frequency + delay
            if time >= stop:
                break
            edges.append((max(time, state.time_s), index))
            index += 1
        return edges

    def helper_current(self, vctrl, raising):
        """The helper pump's current at VCTRL, DN's (raising) or UP's, as a magnitude."""
        if not self.helper_curve:
            return self.corner.helper_current_a
        voltages, up, down = self.helper_curve
        return float(np.interp(vctrl, voltages, down if raising else up))

    def pfd_intervals(self, state, duration, reference_edge):
        """Tri-state PFD from the reference's rising edge and FB125's: [(start, stop, direction)], +1 while DN
        alone is on and raises VCTRL, -1 while UP alone is on."""
        events = [(time, "feedback", index) for time, index in self.feedback_edges(state, state.time_s + duration)]
        events.append((state.time_s + reference_edge, "reference", None))
        events.sort(key=lambda event: event[0])

        intervals = []
        last = state.time_s
        for time, kind, index in events:
            level = int(state.pfd_down) - int(state.pfd_up)
            if time > last and level:
                intervals.append((last - state.time_s, time - state.time_s, level))
            last = max(last, time)
            if kind == "feedback":
                state.feedback_edge = index
            if time <= state.helper_enable_s:
                continue
            if kind == "reference":
                state.pfd_up = True
            else:
                state.pfd_down = True
            if state.pfd_up and state.pfd_down:
                state.pfd_up = state.pfd_down = False
        level = int(state.pfd_down) - int(state.pfd_up)
        if level and last < state.time_s + duration:
            intervals.append((last - state.time_s, duration, level))
        return intervals

    def skip_feedback(self, state, duration):
        if self.corner.divider_delay_s is not None:
            edges = self.feedback_edges(state, state.time_s + duration)
            if edges:
                state.feedback_edge = edges[-1][1]
        state.pfd_up = state.pfd_down = False

    # sampler

    def sample(self, state, error):
        """The pump's charge for this sample, memory included. The sampler runs on every reference edge,
        whether the pump is on or not, so every step takes a sample."""
        static = self.detector(error)
        if state.static_c is not None:
            state.memory_c = self.memory_decay * state.memory_c + self.memory_share * (state.static_c - static)
        state.static_c = static
        return static + state.memory_c

    # one reference cycle

    def step(self, state, sub_sampling=False, helper=False, preset=False, duration=None):
        """From one sampling instant to the next; returns (phase error, charge) at the first of them."""
        duration = self.reference_period if duration is None else duration
        error = self.phase_error(state)
        held = self.sample(state, error)
        if preset:
            self.skip_feedback(state, duration)
            self.preset(state, duration)
            return error, 0.0

        pieces = []
        helper_pieces = []
        charge = 0.0
        if sub_sampling:
            charge = held
            pieces.append((0.0, min(self.pulse, duration), charge / self.pulse))
        if helper:
            helper_pieces = self.pfd_intervals(state, duration, duration - self.reference_period / 2)
        else:
            self.skip_feedback(state, duration)

        edges = [edge for start, stop, _ in pieces + helper_pieces for edge in (start, stop)]
        bounds = sorted({0.0, duration, *edges})
        leakage = -self.corner.hold_leakage_a
        for start, stop in zip(bounds[:-1], bounds[1:]):
            current = leakage + sum(level for a, b, level in pieces if a <= start and stop <= b)
            direction = sum(sign for a, b, sign in helper_pieces if a <= start and stop <= b)
            if not direction:
                self.drive(state, current, stop - start)
                continue
            # the helper's current follows VCTRL, which a pulse moves by some 60 mV a ns
            parts = math.ceil((stop - start) / HELPER_STEP_S) if self.helper_curve else 1
            for _ in range(parts):
                pump = direction * self.helper_current(state.vctrl_v, direction > 0)
                self.drive(state, current + pump, (stop - start) / parts)
        return error, charge

    def free_run(self, state, duration):
        """No reference edge: both pumps idle, VCTRL held on C1, the sampler's coupling recovering."""
        state.memory_c *= self.memory_decay ** (duration / self.reference_period)
        self.skip_feedback(state, duration)
        self.drive(state, -self.corner.hold_leakage_a, duration)


TRACE = ("time_s", "phase_error_s", "vctrl_v", "frequency_hz", "charge_c", "band", "mode")


def empty_trace():
    return {name: [] for name in TRACE}


def mode_name(sub_sampling, helper, preset):
    if preset:
        return "preset"
    if sub_sampling and helper:
        return "both"
    return "ss" if sub_sampling else "fll" if helper else "idle"


def simulate(corner_or_loop, state, cycles, sub_sampling=False, helper=False, preset=False, trace=None):
    """Run cycles reference cycles with the paths given; returns the trace, with state moved on in place."""
    loop = corner_or_loop if isinstance(corner_or_loop, Loop) else Loop(corner_or_loop)
    trace = empty_trace() if trace is None else trace
    mode = mode_name(sub_sampling, helper, preset)
    for _ in range(cycles):
        time_s, vctrl_v, band = state.time_s, state.vctrl_v, state.band
        frequency_hz = loop.frequency(state)
        error, charge = loop.step(state, sub_sampling, helper, preset)
        for name, value in zip(TRACE, (time_s, error, vctrl_v, frequency_hz, charge, band, mode)):
            trace[name].append(value)
    return trace


def as_arrays(trace):
    return {name: np.asarray(values) for name, values in trace.items()}
