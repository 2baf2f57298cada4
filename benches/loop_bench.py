"""The closed loop at one corner, run by signoff as the loop bench, and with --whole as make loop-whole's
transistor lock run."""

import csv
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import detector  # noqa: E402
import loop_settling  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from loop_settling import count_errors, errors_at_edges, placed_delay, reference_source  # noqa: E402,F401

TARGET_HZ = 4.0e9
TANK_COMMON_SHARE = 0.52
REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 8e-9
REFERENCE_EDGE = 125e-12
STEP = 5e-12
START_ERROR_AIM = 55e-12
REFERENCE_DELAY = 1e-9
HANDOVER_CYCLES = 5
HANDOVER = REFERENCE_DELAY + HANDOVER_CYCLES * REFERENCE_PERIOD
PRESET_STEPS = 4
PRESET_TOLERANCE_HZ = 0.5e6
# a run started in lock needs the oscillator five times nearer: 0.18 MHz left the phase drifting by 0.1 ps
# a cycle through the cycles before the step at tt
LOCKED_TOLERANCE_HZ = 0.1e6
LOCKED_STEPS = 8
SETTLED_CYCLES = 5
GAP_TOLERANCE = 0.5e-3

# whole lock run (--whole), in reference cycles from the handover. the pump pulls in from 55 ps in 30 to 90
# cycles and the step's tail decays with the filter zero (about 37 cycles), so the run is long enough for
# both before the last 20 cycles are read.
SETTLE_CYCLES = 90
RESPONSE_CYCLES = 60
HELD_CYCLES = 20
SPUR_CYCLES = 20

# transistor runs started in lock: cycles held in lock before the step, then the step's response for as many
# edges as the model needs to settle within a twentieth of the step past the top of its overshoot, which is
# found from the model at the corner before the runs and may not exceed RESPONSE_MOST_CYCLES. The lock figures
# are read over the twin's last IN_LOCK_CYCLES cycles.
IN_LOCK_CYCLES = 10
SETTLED_SHARE = 0.05
MODEL_HORIZON_CYCLES = 240
RESPONSE_MOST_CYCLES = 64
CORRECTION_CYCLES = 3
TREND_CYCLES = 4

# settled baseline: the error over the last cycles before the step must hold within a share of the step, and
# its fitted rate is printed. The model, started at the preset's tolerances (0.1 MHz, 0.5 mV), moves by up to
# 2.4 ps over the first five cycles after the handover and by under 0.7 ps over the next five. A slow node
# still recovering from the tank's start carries the error on through the step's response (at ss_hot about
# 0.2 ps a cycle over the cycles before the step and 3 ps over the response), so the response is taken
# against a twin run from the same start without the step, in which the same transient runs on. The two runs
# are the same deck up to the step and must agree there to within TWIN_TOLERANCE.
BASELINE_CYCLES = 5
BASELINE_SHARE = 0.1
TWIN_TOLERANCE = 0.01e-12

# phase step, inside the model's linear limits about the lock point at every corner (-16.7 ps at ss_hot)
PHASE_STEP = 10e-12

# At the default reltol the Newton iterations at VCTRL stop within about 1 mV, and the charge left over at
# each time point acts as a leak of tens of nA, which the loop reads as several ps of static error that
# moves with the solver's path. Every whole-deck run is therefore solved ten times tighter. The preset
# starts must take the same path as the lock run up to the handover, or the tank's phase there, from which
# the reference is placed, moves by 10 ps or more.
DECK_OPTIONS = "method=trap reltol=1e-4"

TOP_VECTORS = ["v(xtop.vp)", "v(xtop.vn)", "v(xtop.clk)", "v(xtop.vctrl)", "v(outp)", "v(outn)", "i(vsupply)"]

# the varactor gates are AC-coupled from the tank through 2.4 pF and held at VSS through 4.65 kohm (vco_lc), and
# the tank's start leaves them some mV off it with a time constant of 13 to 19 ns. Their bias moves the
# oscillator by 0.81 of what VCTRL does, the rest being VCTRL's body bias on the varactors (vco_lc at tt, 5 mV
# on either).
GATE_VECTORS = ["v(xtop.xvco.vg_p)", "v(xtop.xvco.vg_n)"]
GATE_SHARE = 0.8
GATE_OHMS = 4.65e3
GATE_COUPLING_F = 2.4e-12

# slow nodes recorded in the lock run, one mean a reference cycle, to find what drifts after the start
PROBES = {
    "vc_v": "v(xtop.xfilter.vc)",
    "varactor_gate_v": "v(xtop.xvco.vg_p)",
    "tail_v": "v(xtop.xvco.tail)",
    "tail_gate_v": "v(xtop.xvco.ntail_g)",
    "sampler_input_v": "v(xtop.xsspd.sp)",
    "sampler_bias_v": "v(xtop.xsspd.nb)",
    "vsearch_v": "v(xtop.vsearch)",
    "pump_dummy_v": "v(xtop.xgm.dum)",
}


class Stages:
    """CPU time of the bench's own process and of its ngspice runs, stage by stage."""

    def __init__(self):
        self.seconds = {}
        self.last = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def close(self, name):
        now = self.now()
        self.seconds[name] = self.seconds.get(name, 0.0) + now - self.last
        self.last = now

    def report(self):
        for name, seconds in self.seconds.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_total_s = {sum(self.seconds.values()):.1f}")


def top_circuit(band, reference_delay, handover, stop, vctrl=None, force_vctrl=False, preset=False,
                step_time=None, step_s=0.0, c1=None, common=None):
    """lulsa_top with its bench: 50 ohm reference, 100 fF output loads, control pins as the logic drives them.

    The tank starts at common, or at TANK_COMMON_SHARE of the supply when it is not given.
    """
    supply = spice.vdd()
    bits = [(band >> index) & 1 for index in range(3)]
    lines = [
        ".include " + str(spice.ROOT / "circuits/lulsa_top.spice"),
        "xtop ref outp outn clk_ref2 clk_fb2 en preset fll_en ss_en b0 b1 b2 vdd 0 lulsa_top",
        f"vsupply vdd 0 {supply}",
        "",
        "* reference from a 50 ohm source with 125 ps edges, and the pad",
        reference_source(supply, reference_delay, stop, step_time, step_s),
        "rsource source ref 50",
        "cpad ref 0 10f",
        "",
        "* outputs into 100 fF a side",
        "cloadp outp 0 100f",
        "cloadn outn 0 100f",
        "",
        "* control pins",
        f"ven en 0 {supply}",
        f"vpreset preset 0 {supply if preset else 0}",
        "vfll fll_en 0 0",
    ]
    if handover is None:
        lines.append("vss ss_en 0 0")
    else:
        lines.append(f"vss ss_en 0 pwl(0 0 {handover:.6e} 0 {handover + 50e-12:.6e} {supply})")
    lines += [f"vb{index} b{index} 0 {supply * bit}" for index, bit in enumerate(bits)]
    if force_vctrl:
        lines.append(f"vforce xtop.vctrl 0 {vctrl}")
    # a 20 mV tank imbalance starts the oscillator; a larger one drives the coil's dc current far past
    # the tail's and the first cycles swing beyond the rails. the scl dividers start from a small
    # imbalance too, since a noiseless simulation would leave them balanced.
    if common is None:
        common = TANK_COMMON_SHARE * supply
    initial = [f"v(xtop.vp)={common + 0.01:.4f}", f"v(xtop.vn)={common - 0.01:.4f}",
               "v(xtop.div2p)=1.45", "v(xtop.div2n)=1.25", "v(xtop.div4p)=1.7", "v(xtop.div4n)=1.5"]
    if vctrl is not None and not force_vctrl and not preset:
        initial.append(f"v(xtop.vctrl)={vctrl}")
    if c1 is not None:
        initial.append(f"v(xtop.xfilter.vc)={c1:.6f}")
    lines.append(".ic " + " ".join(initial))
    return "\n".join(lines)


def run_top(name, stop, vectors=TOP_VECTORS, **settings):
    circuit = top_circuit(stop=stop, **settings)
    analysis = f"tran {STEP} {stop:.6e} 0 {STEP}"
    return spice.run(name, circuit, analysis, vectors, options=DECK_OPTIONS)


def oscillator_frequency(result, start):
    time_axis = result["scale"]
    rising = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
    rising = rising[rising >= start]
    if len(rising) < 20:
        raise spice.SimulationError(f"the oscillator made {len(rising)} cycles after {start * 1e9:.0f} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def tank_level(result, start):
    """Differential peak amplitude and common mode of the tank from start to the end of the record."""
    time_axis = result["scale"]
    keep = time_axis >= start
    if np.count_nonzero(keep) < 100:
        raise spice.SimulationError(f"too few samples after {start * 1e9:.0f} ns to read the tank")
    differential = result["v(xtop.vp)"][keep] - result["v(xtop.vn)"][keep]
    common = 0.5 * (result["v(xtop.vp)"][keep] + result["v(xtop.vn)"][keep])
    return 0.5 * float(differential.max() - differential.min()), float(np.mean(common))


def preset_correction(band, vctrl, kv):
    """Whole-deck starts with the sub-sampling path off, until the oscillator will settle at 4.000 GHz.

    The tank's start draws charge from C2 and the varactors, and VCTRL returns to C1's level through R
    with a time constant near 20 ns, so at the handover it still lies some mV below C1 and the oscillator
    slows by Kv times that gap afterwards. The offset that counts is therefore the one read over the last
    reference cycle before the handover plus Kv times the gap there. The preset is corrected by the secant
    through the runs so far (the tuning slope for the first step).
    """
    tries = []
    preset = vctrl
    window = HANDOVER - REFERENCE_PERIOD / 4
    for attempt in range(PRESET_STEPS):
        start = run_top(f"start_{attempt}", HANDOVER + REFERENCE_PERIOD * 3 / 4,
                        vectors=TOP_VECTORS + [PROBES["vc_v"]], band=band, reference_delay=REFERENCE_DELAY,
                        handover=None, vctrl=preset)
        time_axis = start["scale"]
        gap = (detector.window_mean(time_axis, start[PROBES["vc_v"]], window, time_axis[-1])
               - detector.window_mean(time_axis, start["v(xtop.vctrl)"], window, time_axis[-1]))
        offset = oscillator_frequency(start, window) - TARGET_HZ + kv * gap
        tries.append((preset, offset))
        if abs(offset) < PRESET_TOLERANCE_HZ:
            return preset, offset, gap, start, len(tries)
        slope = kv
        if len(tries) > 1:
            (p0, o0), (p1, o1) = tries[-2:]
            if p1 != p0 and (o1 - o0) / (p1 - p0) * kv > 0:
                slope = (o1 - o0) / (p1 - p0)
        preset += -offset / slope
    raise spice.SimulationError(f"the preset leaves the oscillator {offset / 1e6:.2f} MHz off once settled")


def settled_offset(offsets, largest_ratio=0.8):
    """Where a sequence that approaches its limit geometrically ends: the limit of the least-squares fit of
    limit + amplitude * ratio ** k over every value, the ratio taken on a grid from 0 to largest_ratio.

    Each value is one reference cycle's frequency, which carries some tens of kHz of its own noise. An
    extrapolation from the last three alone (Aitken) multiplied that noise up to five times at ff_cold, and
    the preset search chased it.
    """
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise ValueError("the settled offset needs four finite values")
    if not 0 <= largest_ratio < 1:
        raise ValueError(f"the largest ratio {largest_ratio} is not within [0, 1)")
    steps = np.arange(values.size, dtype=float)
    best = None
    for ratio in np.linspace(0.0, largest_ratio, int(round(largest_ratio * 100)) + 1):
        basis = np.column_stack([np.ones_like(steps), ratio ** steps])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]))
    return best[1]


def cycle_offsets(result, kv, cycles=3, gate_share=GATE_SHARE):
    """Offset of the oscillator from 4.000 GHz over each of the last cycles reference cycles of a run, with what
    the gap from VCTRL to C1 and the varactor gates' bias will still move it by once they have settled."""
    time_axis = result["scale"]
    rising = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
    offsets = []
    for index in range(cycles, 0, -1):
        start, stop = time_axis[-1] - index * REFERENCE_PERIOD, time_axis[-1] - (index - 1) * REFERENCE_PERIOD
        inside = rising[(rising >= start) & (rising < stop)]
        if inside.size < 20:
            raise spice.SimulationError(f"the oscillator made {inside.size} cycles in a reference cycle")
        gap, gate = handover_levels(result, start, stop)
        offsets.append((inside.size - 1) / (inside[-1] - inside[0]) - TARGET_HZ + kv * (gap + gate_share * gate))
    return offsets


def preset_jacobian(corner, kv, start, stop):
    """Slopes of the settled offset and of the effective gap at the handover against the preset and the lift.

    The lift is charge on VCTRL's own capacitance (C2 with the varactors, pumps and wire), which shares it with
    C1 through R. The gap that it leaves decays with R and the two capacitances in series, and is read as a
    mean from start to stop. C1 keeps the share of the lift that has crossed by then, and the offset is the
    oscillator's at C1's level. As VCTRL falls, each varactor pulls its gate down through its own capacitance
    against the gate's feed resistor and coupling capacitor, which adds the gates' share to the effective gap.
    """
    vctrl_c = corner.c2_f + corner.vctrl_capacitance_f
    for name, value in (("R", corner.r_ohm), ("C1", corner.c1_f), ("VCTRL's capacitance", vctrl_c)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is {value}, not a positive value")
    if not (math.isfinite(kv) and kv != 0):
        raise ValueError(f"Kv {kv} is not a finite, nonzero gain")
    if not 0 <= start < stop:
        raise ValueError(f"the gap's window from {start} to {stop} s is empty")
    share = vctrl_c / (corner.c1_f + vctrl_c)
    tau = corner.r_ohm * corner.c1_f * share

    def mean_decay(constant):
        return constant / (stop - start) * (math.exp(-start / constant) - math.exp(-stop / constant))

    decay = mean_decay(tau)
    varactor_c = 0.5 * corner.vctrl_capacitance_f
    gate_tau = GATE_OHMS * (GATE_COUPLING_F + varactor_c)
    # VCTRL falls by the lift less C1's share of it
    gate = 0.0
    if gate_tau != tau:
        gate = -(1 - share) * GATE_OHMS * varactor_c / (tau - gate_tau) * (decay - mean_decay(gate_tau))
    return np.array([[kv, kv * share * (1 - decay)], [0.0, -decay + GATE_SHARE * gate]])


def handover_levels(result, start, stop):
    """C1 less VCTRL, and the varactor gates' mean bias, each as a mean from start to stop."""
    time_axis = result["scale"]
    gap = (detector.window_mean(time_axis, result[PROBES["vc_v"]], start, stop)
           - detector.window_mean(time_axis, result["v(xtop.vctrl)"], start, stop))
    gate = 0.5 * sum(detector.window_mean(time_axis, result[vector], start, stop) for vector in GATE_VECTORS)
    return gap, gate


def lock_delay(start, skew, aim, delay):
    """Reference delay, within one tank period after REFERENCE_DELAY, that puts the first error after the
    handover at aim, from a start run whose reference began at delay."""
    placed = placed_delay(*errors_at_edges(start, skew, "xtop."), HANDOVER, aim, delay)
    return REFERENCE_DELAY + float(np.mod(placed - REFERENCE_DELAY, 1 / TARGET_HZ))


def locked_preset(corner):
    """Whole-deck starts as in preset_correction, with VCTRL also started above C1 by the charge that the
    tank's start takes from it, so that the loop starts in lock and the oscillator holds its frequency
    after the handover.

    Without the lift VCTRL lies 7 to 8 mV under C1 at the handover, and its return, with a time constant
    near 20 ns, speeds the oscillator enough to move the phase by about 10 ps. The varactor gates are still
    returning to VSS at the handover, with a similar time constant, and alone would slow the oscillator by
    up to 1 MHz while it gains some ps. VCTRL is therefore left above C1 by the gates' share of their bias,
    so that the two returns cancel, and that effective gap is what the lift is found for. The oscillator can
    still be settling at the handover, so the offset is the limit of the last three reference cycles'
    offsets rather than the last one's. The preset and the lift are found together by Broyden's method on
    the settled offset and the effective gap at the handover, from the filter's and VCTRL's measured values.

    The tank starts at the common mode that the model bench measured. From 0.52 of the supply it moved by up
    to 75 mV as it settled, and the varactor gates and the sampler's coupling nodes carried that step for
    100 ns and more. From the second run on the reference is placed as for the lock, from the run before:
    the sampler's phase against the tank moves the oscillator by about 0.1 MHz and its settling as well.
    """
    extra = corner.extra
    kv = extra["kv_hz_per_v"]
    guess = np.array([extra["lock_vctrl_v"], 0.0])
    delay = REFERENCE_DELAY
    window = HANDOVER - REFERENCE_PERIOD / 4
    stop = HANDOVER + REFERENCE_PERIOD * 3 / 4
    jacobian = preset_jacobian(corner, kv, window, stop)
    for attempt in range(LOCKED_STEPS):
        preset, lift = guess
        start = run_top(f"start_{attempt}", stop, vectors=TOP_VECTORS + [PROBES["vc_v"]] + GATE_VECTORS,
                        band=extra["band"], reference_delay=delay, handover=None, vctrl=preset + lift,
                        c1=preset, common=extra["common_mode_v"])
        placed = lock_delay(start, extra["sample_skew_s"], extra["detector_zero_s"], delay)
        gap, gate = handover_levels(start, window, start["scale"][-1])
        effective = gap + GATE_SHARE * gate
        offset = settled_offset(cycle_offsets(start, kv, cycles=SETTLED_CYCLES))
        print(f"preset run {attempt}: preset {preset:.5f} V, lift {lift * 1e3:.2f} mV, offset {offset / 1e6:.3f} MHz, "
              f"gap {gap * 1e3:.3f} mV, gates {gate * 1e3:.3f} mV")
        if abs(offset) < LOCKED_TOLERANCE_HZ and abs(effective) < GAP_TOLERANCE:
            return {"preset": preset, "lift": lift, "offset": offset, "gap": gap, "gate": gate, "start": start,
                    "runs": attempt + 1, "delay": placed}
        delay = placed
        residual = np.array([offset, effective])
        if attempt:
            moved, change = guess - previous[0], residual - previous[1]
            jacobian += np.outer(change - jacobian @ moved, moved) / (moved @ moved)
        previous = (guess.copy(), residual)
        guess = guess - np.linalg.solve(jacobian, residual)
        if not (0 < guess[0] < spice.vdd() and abs(guess[1]) < spice.vdd() / 4):
            raise spice.SimulationError(f"the preset search left the control range (preset {guess[0]:.3f} V, lift "
                                        f"{guess[1]:.3f} V) with the oscillator {offset / 1e6:.2f} MHz off")
    raise spice.SimulationError(f"the preset leaves the oscillator {offset / 1e6:.2f} MHz off once settled and "
                                f"VCTRL {effective * 1e3:.2f} mV from where its return cancels the gates' at the "
                                f"handover")


def spur_dbc(crossings, spur_hz=REFERENCE_HZ):
    """Sideband of the spur_hz phase pattern of the rising crossings, in dBc, as 20 log10(beta / 2).

    The crossings are fitted with a quadratic in their count (period and slow drift) and a sine and cosine
    at spur_hz in time; beta is the peak of that sinusoid in radians of the fitted carrier.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 16:
        raise ValueError("the spur needs at least 16 rising crossings")
    if not np.all(np.isfinite(crossings)):
        raise ValueError("crossings hold NaN or inf")
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings are not rising in time")
    span = crossings[-1] - crossings[0]
    if span * spur_hz < 1:
        raise ValueError(f"the crossings span {span * 1e9:.2f} ns, less than one period of the spur")

    count = np.arange(crossings.size, dtype=float)
    centred = count - count.mean()
    angle = 2 * np.pi * spur_hz * (crossings - crossings[0])
    basis = np.column_stack([np.ones_like(centred), centred, centred ** 2, np.cos(angle), np.sin(angle)])
    offset = crossings - crossings[0]
    coefficients, *_ = np.linalg.lstsq(basis, offset, rcond=None)
    period = coefficients[1]
    beta = 2 * np.pi * math.hypot(coefficients[3], coefficients[4]) / period
    if beta <= 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def model_error_pct(predicted, measured, step_s):
    """Largest difference of two step responses, edge by edge, as a share of the step, in percent."""
    predicted = np.asarray(predicted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if predicted.ndim != 1 or measured.ndim != 1 or predicted.size == 0 or measured.size == 0:
        raise ValueError("both responses need at least one edge")
    if predicted.size != measured.size:
        raise ValueError(f"the model gives {predicted.size} edges, the transistors {measured.size}")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(measured))):
        raise ValueError("a response holds NaN or inf")
    if not math.isfinite(step_s) or step_s == 0:
        raise ValueError(f"step {step_s} is not a finite, nonzero number")
    return float(np.max(np.abs(predicted - measured)) / abs(step_s) * 100)


def lock_figures(result, skew, handover, step_time):
    """Phase error at each active sampling instant, and the figures of the loop bench, from the lock run.

    The phase error row is read over the last cycles of the run, after the step's response. Power, output,
    jitter and spur are read over the settled cycles just before the step.
    """
    instants, errors = active_errors(result, skew, handover)
    held = measure.settled_window(errors, HELD_CYCLES)
    time_axis = result["scale"]
    vctrl = result["v(xtop.vctrl)"]
    window = (step_time - HELD_CYCLES * REFERENCE_PERIOD, step_time)
    output = result["v(outp)"] - result["v(outn)"]

    before = errors[instants < step_time]
    settled = measure.settled_window(before, HELD_CYCLES)

    differential = result["v(xtop.vp)"] - result["v(xtop.vn)"]
    rising = measure.crossings(time_axis, differential)
    spur_window = rising[(rising >= step_time - SPUR_CYCLES * REFERENCE_PERIOD) & (rising < step_time)]

    # vctrl carries the varactors' ripple at twice the tank frequency, so it is read as a mean over the
    # reference cycle before each instant; a value sampled at the instant moves with the phase error
    levels = np.array([detector.window_mean(time_axis, vctrl, instant - REFERENCE_PERIOD, instant)
                       for instant in instants])
    figures = {
        "start_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_magnitude(held) * 1e12,
        "mean_error_ps": float(np.mean(held)) * 1e12,
        "settled_error_ps": float(np.mean(settled)) * 1e12,
        "settled_span_ps": float(np.ptp(settled)) * 1e12,
        "first_correction_mv": (np.interp(instants[1], time_axis, vctrl) - np.interp(instants[0], time_axis, vctrl)) * 1e3,
        "vctrl_handover_v": detector.window_mean(time_axis, vctrl, handover - REFERENCE_PERIOD, handover),
        "vctrl_settled_v": float(np.mean(levels[instants < step_time][-HELD_CYCLES:])),
        "vctrl_final_v": float(np.mean(levels[-HELD_CYCLES:])),
        "spur_dbc": spur_dbc(spur_window),
        "power_mw": measure.average_power(time_axis, -result["i(vsupply)"], spice.vdd(), *window) * 1e3,
        "output_swing_mv": measure.swing_pp(time_axis, output, *window) * 1e3,
        "duty_error_pct": measure.duty_error_pct(time_axis, output, *window),
        "periodic_jitter_ps": measure.periodic_jitter_pp(time_axis, output, *window) * 1e12,
    }
    after = instants >= step_time
    response = errors[after] - float(np.mean(settled))
    return figures, instants, errors, levels, response


def correction_sign(response, before, after, kv, cycles=CORRECTION_CYCLES):
    """+1 when the step turns the control voltage the way that corrects it, -1 otherwise.

    response is the phase error at each edge from the step on, less the settled error (positive when the
    tank is late). before holds VCTRL's mean over each of the last reference cycles before the step, after its
    mean over the cycle that ends at the first edge after the step and over each cycle after that. A late
    tank needs a higher frequency, so VCTRL must move by the sign of the error times the sign of Kv. The loop
    can still be correcting a slow drift of the oscillator when the step comes, so the move is taken against
    the line through before, carried on over the cycles after the step.
    """
    response = np.asarray(response, dtype=float)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if response.ndim != 1 or response.size <= cycles:
        raise ValueError(f"the response needs more than {cycles} edges")
    if before.ndim != 1 or before.size < 3 or after.ndim != 1 or after.size <= cycles:
        raise ValueError(f"the control needs 3 cycles before the step and more than {cycles} after it")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("the response or the control holds NaN or inf")
    if not math.isfinite(kv) or kv == 0:
        raise ValueError(f"Kv {kv} is not a finite, nonzero gain")
    if response[0] == 0:
        raise ValueError("the step left no error to correct")
    slope, level = np.polyfit(np.arange(-before.size, 0), before, 1)
    trend = level + slope * np.arange(cycles + 1)
    moved = (after[cycles] - trend[cycles]) - (after[0] - trend[0])
    wanted = math.copysign(1.0, response[0]) * math.copysign(1.0, kv)
    return 1 if moved * wanted > 0 else -1


def active_errors(result, skew, handover):
    """Sampling instants after the handover and the phase error at each."""
    instants, errors = errors_at_edges(result, skew, "xtop.")
    active = instants > handover
    return instants[active], errors[active]


def in_lock_figures(stepped, twin, skew, handover, step_time, edges, kv):
    """Figures of the transistor runs started in lock: the baseline before the step, the count over every active
    cycle of both runs, the lock figures over the twin's last cycles, the step's response and the correction's
    sign.

    The twin runs without the step, so its last IN_LOCK_CYCLES cycles are the most settled cycles in lock of
    either run. Its errors come back as well, for the comparison with the model.
    """
    instants, errors = active_errors(stepped, skew, handover)
    twin_instants, twin_errors = active_errors(twin, skew, handover)
    before = instants < step_time
    if np.count_nonzero(before) != IN_LOCK_CYCLES:
        raise ValueError(f"{np.count_nonzero(before)} active instants before the step, not {IN_LOCK_CYCLES}")
    compared = IN_LOCK_CYCLES + edges
    if min(errors.size, twin_errors.size) < compared:
        raise ValueError(f"the runs hold {errors.size} and {twin_errors.size} active edges, not {compared}")
    held = errors[before]
    time_axis = twin["scale"]
    window = (twin_instants[compared - 1] - IN_LOCK_CYCLES * REFERENCE_PERIOD, twin_instants[compared - 1])
    output = twin["v(outp)"] - twin["v(outn)"]
    rising = measure.crossings(time_axis, twin["v(xtop.vp)"] - twin["v(xtop.vn)"])
    lock_window = rising[(rising >= window[0]) & (rising < window[1])]

    # every active cycle whose windows end inside the record, in both runs
    miscounts = 0
    counted_cycles = 0
    for result, run_instants in ((stepped, instants), (twin, twin_instants)):
        run_axis = result["scale"]
        tank_rises = measure.crossings(run_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
        fb_rises = measure.crossings(run_axis, result["v(xtop.fb125)"], spice.vdd() / 2)
        counted = run_instants[run_instants + REFERENCE_PERIOD / 2 < run_axis[-1]]
        miscounts += count_errors(counted, tank_rises, fb_rises, run_axis[-1])
        counted_cycles += counted.size - 1

    spread, level, rate = baseline_spread(held), baseline_level(held), baseline_rate(held)
    plain = errors[~before] - level
    levels = np.array([detector.window_mean(stepped["scale"], stepped["v(xtop.vctrl)"], instant - REFERENCE_PERIOD,
                                            instant) for instant in instants])
    first = int(np.argmax(~before))
    trend = levels[first - TREND_CYCLES:first]
    control = levels[first:first + CORRECTION_CYCLES + 1]
    sign = correction_sign(plain, trend, control, kv)
    twin_held = twin_errors[:compared]
    figures = {
        "transistor_start_error_ps": errors[0] * 1e12,
        "transistor_error_ps": measure.largest_magnitude(twin_held) * 1e12,
        "transistor_mean_error_ps": float(np.mean(twin_held[-IN_LOCK_CYCLES:])) * 1e12,
        "transistor_span_ps": float(np.ptp(twin_held[-IN_LOCK_CYCLES:])) * 1e12,
        "baseline_cycles": BASELINE_CYCLES,
        "baseline_span_ps": spread * 1e12,
        "baseline_level_ps": level * 1e12,
        "baseline_rate_ps": rate * 1e12,
        "baseline_bound_ps": BASELINE_SHARE * abs(PHASE_STEP) * 1e12,
        "transistor_counted_cycles": counted_cycles,
        "count_errors": miscounts,
        "correction_sign": sign,
        "correction_vctrl_mv": (control[-1] - control[0]) * 1e3,
        "correction_error_falls": int(abs(plain[CORRECTION_CYCLES]) < abs(plain[0])),
        "transistor_vctrl_v": float(np.mean(levels[before])),
        "transistor_offset_khz": offset_hz(lock_window) / 1e3,
        "spur_dbc": spur_dbc(lock_window),
        "power_mw": measure.average_power(time_axis, -twin["i(vsupply)"], spice.vdd(), *window) * 1e3,
        "output_swing_mv": measure.swing_pp(time_axis, output, *window) * 1e3,
        "duty_error_pct": measure.duty_error_pct(time_axis, output, *window),
        "periodic_jitter_ps": measure.periodic_jitter_pp(time_axis, output, *window) * 1e12,
    }
    return figures, instants, errors, levels, plain, twin_errors


class BaselineError(RuntimeError):
    pass


def baseline(errors, cycles=BASELINE_CYCLES):
    """The last cycles errors before the step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or cycles < 2:
        raise ValueError(f"the baseline needs {cycles} errors before the step, and at least two")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the errors before the step hold NaN or inf")
    return errors[-cycles:]


def baseline_spread(errors, cycles=BASELINE_CYCLES):
    """Largest less least of the last cycles errors before the step."""
    return float(np.ptp(baseline(errors, cycles)))


def baseline_level(errors, cycles=BASELINE_CYCLES):
    """Mean of the last cycles errors before the step."""
    return float(np.mean(baseline(errors, cycles)))


def baseline_rate(errors, cycles=BASELINE_CYCLES):
    """Least-squares slope of the last cycles errors before the step, a reference cycle."""
    held = baseline(errors, cycles)
    return float(np.polyfit(np.arange(cycles, dtype=float), held, 1)[0])


def check_baseline(spread, step_s, share=BASELINE_SHARE):
    """The bound on the baseline's spread; BaselineError when the spread is past it."""
    if not (math.isfinite(spread) and spread >= 0):
        raise ValueError(f"the baseline's spread {spread} is not a finite, non-negative time")
    if not (math.isfinite(step_s) and step_s != 0):
        raise ValueError(f"step {step_s} is not a finite, nonzero number")
    bound = share * abs(step_s)
    if spread > bound:
        raise BaselineError(f"the error moves by {spread * 1e12:.2f} ps over the {BASELINE_CYCLES} cycles before "
                            f"the step, more than {bound * 1e12:.2f} ps: the baseline has not settled")
    return bound


def comparison_edges(predicted, step_s, share=SETTLED_SHARE):
    """Edges after the step over which the model is compared with the transistors: up to the edge from which the
    model's response stays within share of the step, and at least one past the top of its overshoot.

    predicted must run at least twice as long as that, so that staying within is seen.
    """
    predicted = np.asarray(predicted, dtype=float)
    if predicted.ndim != 1 or predicted.size < 4 or not np.all(np.isfinite(predicted)):
        raise ValueError("the model's response needs at least four finite edges")
    if not (math.isfinite(step_s) and step_s != 0):
        raise ValueError(f"step {step_s} is not a finite, nonzero number")
    if predicted[0] == 0:
        raise ValueError("the model's response starts at zero")
    outside = np.flatnonzero(np.abs(predicted) > share * abs(step_s))
    settled = int(outside[-1]) + 1 if outside.size else 0
    if 2 * settled > predicted.size:
        raise ValueError(f"the model's response is still beyond {share * 100:.0f}% of the step at edge {settled} "
                         f"of {predicted.size}")
    overshoot = -math.copysign(1.0, predicted[0]) * predicted
    peak = int(np.argmax(overshoot)) if overshoot.max() > 0 else 0
    return max(settled, peak + 1)


def twin_response(stepped, twin, before, tolerance=TWIN_TOLERANCE):
    """The step's response with the start's transient cancelled: the stepped run's errors less its twin's, edge
    by edge from the step on. The first before edges precede the step, where the two runs must agree."""
    stepped = np.asarray(stepped, dtype=float)
    twin = np.asarray(twin, dtype=float)
    if stepped.ndim != 1 or twin.ndim != 1 or stepped.shape != twin.shape:
        raise ValueError(f"the runs give {stepped.shape} and {twin.shape} edges, not one row each of one length")
    if not (isinstance(before, int) and 0 < before < stepped.size):
        raise ValueError(f"{before} edges before the step, out of {stepped.size}")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(twin))):
        raise ValueError("a run's errors hold NaN or inf")
    apart = float(np.max(np.abs(stepped[:before] - twin[:before])))
    if apart > tolerance:
        raise ValueError(f"the twin runs differ by {apart * 1e12:.4f} ps before the step, more than "
                         f"{tolerance * 1e12:.4f} ps")
    return stepped[before:] - twin[before:]


def offset_hz(crossings, carrier=TARGET_HZ):
    """The oscillator's mean frequency over its rising crossings, less the carrier."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 2 or not np.all(np.isfinite(crossings)):
        raise ValueError("the offset needs two finite crossings or more")
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings are not rising in time")
    return (crossings.size - 1) / (crossings[-1] - crossings[0]) - carrier


def cycle_means(result, starts):
    """Mean of each probe over each reference cycle that begins at one of starts."""
    time_axis = result["scale"]
    table = []
    for start in starts:
        row = [start, oscillator_cycle_hz(result, start)]
        for vector in ["v(xtop.vctrl)"] + list(PROBES.values()):
            row.append(detector.window_mean(time_axis, result[vector], start, start + REFERENCE_PERIOD))
        table.append(row)
    return table


def oscillator_cycle_hz(result, start):
    time_axis = result["scale"]
    rising = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
    rising = rising[(rising >= start) & (rising < start + REFERENCE_PERIOD)]
    if rising.size < 2:
        return float("nan")
    return (rising.size - 1) / (rising[-1] - rising[0])


def write_table(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def write_records(folder, corner, instants, errors, levels, step_time, response, predicted):
    """The lock run's errors, the step response beside the model's, the corner and its detector characteristic."""
    write_table(folder / "lock_errors.csv", ["time_s", "phase_error_s", "vctrl_v"],
                [[f"{t:.6e}", f"{e:.6e}", f"{v:.6f}"] for t, e, v in zip(instants, errors, levels)])
    write_table(folder / "step_response.csv", ["edge", "time_s", "response_s", "model_s"],
                [[index, f"{t:.6e}", f"{r:.6e}", f"{m:.6e}"] for index, (t, r, m) in
                 enumerate(zip(instants[instants >= step_time], response, predicted))])
    (folder / "corner.json").write_text(model.corner_json(corner, note="measured by the loop bench"))
    write_table(folder / "detector.csv", ["phase_error_s", "charge_c"],
                [[f"{p:.6e}", f"{q:.6e}"] for p, q in zip(corner.detector_phase_s, corner.detector_charge_c)])


def measure_blocks():
    """The corner's blocks, as the model bench measures them, with the figures the loop runs start from."""
    # blocks at the corner, one ngspice process at a time, since signoff runs two corners side by side
    model_bench.WORKERS = 1
    corner = model_bench.measure_corner(lock_only=True)
    extra = corner.extra
    band, vctrl, kv, skew = extra["band"], extra["lock_vctrl_v"], extra["kv_hz_per_v"], extra["sample_skew_s"]
    low, high = model.linear_limits_s(corner)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"sample_skew_ps = {skew * 1e12:.2f}")
    print(f"pulse_width_ns = {extra['pulse_width_s'] * 1e9:.3f}")
    print(f"pump_zero_ps = {extra['detector_zero_s'] * 1e12:.2f}")
    print(f"detector_slope_fc_per_ps = {extra['detector_slope_c_per_s'] * 1e3:.4f}")
    print(f"linear_low_ps = {low * 1e12:.2f}")
    print(f"linear_high_ps = {high * 1e12:.2f}")
    print(f"linear_range_ps = {(high - low) * 1e12:.2f}")
    print(f"step_ps = {PHASE_STEP * 1e12:.2f}")
    print(f"bench_amplitude_v = {corner.amplitude_v:.4f}")
    print(f"bench_common_v = {extra['common_mode_v']:.4f}")
    print(f"vctrl_capacitance_pf = {corner.vctrl_capacitance_f * 1e12:.4f}")
    print(f"memory_decay = {corner.memory_decay:.4f}")
    print(f"memory_share = {corner.memory_share:.4f}")
    return corner


def main():
    folder = spice.work_folder()
    stages = Stages()
    corner = measure_blocks()
    extra = corner.extra
    band, kv, skew = extra["band"], extra["kv_hz_per_v"], extra["sample_skew_s"]
    stages.close("corner")

    # settling run, behavioural oscillator and dividers, started 55 ps late
    settled, _, settling_instants, settling_errors, settling_handover = loop_settling.settling(corner, skew)
    print(f"start_error_ps = {settled.pop('start_error_ps'):.4f}")
    print(f"phase_error_ps = {settled.pop('phase_error_ps'):.4f}")
    for name, value in settled.items():
        print(f"settling_{name} = {value:.4f}" if isinstance(value, float) else f"settling_{name} = {value}")
    stages.close("settling")

    # preset, from whole-deck starts
    locked = locked_preset(corner)
    preset, lift, start = locked["preset"], locked["lift"], locked["start"]
    amplitude, common = tank_level(start, HANDOVER - 2 * REFERENCE_PERIOD)
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"vctrl_lift_mv = {lift * 1e3:.2f}")
    print(f"handover_offset_mhz = {locked['offset'] / 1e6:.3f}")
    print(f"handover_gap_mv = {locked['gap'] * 1e3:.2f}")
    print(f"handover_gate_mv = {locked['gate'] * 1e3:.2f}")
    print(f"preset_runs = {locked['runs']}")
    print(f"tank_amplitude_v = {amplitude:.4f}")
    print(f"tank_common_v = {common:.4f}")
    stages.close("preset")

    # edges of the step's response to compare, from the model at the corner
    predicted = model.step_response(corner, PHASE_STEP, MODEL_HORIZON_CYCLES, relative=True)
    edges = comparison_edges(predicted, PHASE_STEP)
    print(f"compared_edges = {edges}")
    if edges > RESPONSE_MOST_CYCLES:
        raise ValueError(f"the model settles after {edges} edges, more than the runs' {RESPONSE_MOST_CYCLES}")
    predicted = predicted[:edges]

    # whole deck started in lock, at the pump's zero, with the step and without it. the settling run's last
    # cycles still creep towards their final error by a few hundredths of a ps a cycle, so its mean there is
    # not used.
    delay = locked["delay"]
    handover = HANDOVER + delay - REFERENCE_DELAY
    step_time = handover + IN_LOCK_CYCLES * REFERENCE_PERIOD
    stop = step_time + (edges + 1) * REFERENCE_PERIOD
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(run_top, name, stop, vectors=TOP_VECTORS + ["v(xtop.fb125)", PROBES["vc_v"]],
                                  band=band, reference_delay=delay, handover=handover, vctrl=preset + lift,
                                  c1=preset, step_time=step_time, step_s=step_s, common=extra["common_mode_v"])
                for name, step_s in (("transistor", PHASE_STEP), ("twin", 0.0))}
        runs = {name: job.result() for name, job in jobs.items()}
    stages.close("transistor")

    figures, instants, errors, levels, plain, twin_errors = in_lock_figures(
        runs["transistor"], runs["twin"], skew, handover, step_time, edges, kv)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # model against transistors, edge by edge after the step, on the step run less its twin
    compared = IN_LOCK_CYCLES + edges
    response = twin_response(errors[:compared], twin_errors[:compared], IN_LOCK_CYCLES)
    held = errors[:IN_LOCK_CYCLES]
    drift = twin_errors[IN_LOCK_CYCLES:compared] - baseline_level(held)
    print(f"twin_drift_ps = {measure.largest_magnitude(drift) * 1e12:.4f}")
    print(f"model_error_plain_pct = {model_error_pct(predicted, plain[:edges], PHASE_STEP):.2f}")
    print(f"model_error_pct = {model_error_pct(predicted, response, PHASE_STEP):.2f}")
    stages.close("model")

    write_table(folder / "settling_errors.csv", ["time_s", "phase_error_s"],
                [[f"{t:.6e}", f"{e:.6e}"] for t, e in zip(settling_instants, settling_errors) if t > settling_handover])
    write_records(folder, corner, instants, errors, levels, step_time, response, predicted)
    write_table(folder / "twin_errors.csv", ["edge", "phase_error_s", "step_run_error_s"],
                [[index, f"{t:.6e}", f"{e:.6e}"] for index, (t, e) in
                 enumerate(zip(twin_errors[:compared], errors[:compared]))])
    stages.close("figures")
    stages.report()
    check_baseline(baseline_spread(held), PHASE_STEP)


def main_whole():
    folder = spice.work_folder()
    stages = Stages()

    corner = measure_blocks()
    extra = corner.extra
    band, vctrl, kv, skew = extra["band"], extra["lock_vctrl_v"], extra["kv_hz_per_v"], extra["sample_skew_s"]
    stages.close("corner")

    # preset, from whole-deck starts
    preset, offset, gap, start, runs = preset_correction(band, vctrl, kv)
    amplitude, common = tank_level(start, HANDOVER - 2 * REFERENCE_PERIOD)
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"handover_offset_mhz = {offset / 1e6:.3f}")
    print(f"handover_gap_mv = {gap * 1e3:.2f}")
    print(f"preset_runs = {runs}")
    print(f"tank_amplitude_v = {amplitude:.4f}")
    print(f"tank_common_v = {common:.4f}")
    stages.close("preset")

    # reference placed for a first active error about 55 ps late
    delay = placed_delay(*errors_at_edges(start, skew, "xtop."), HANDOVER, START_ERROR_AIM)
    handover = HANDOVER + delay - REFERENCE_DELAY
    step_time = handover + SETTLE_CYCLES * REFERENCE_PERIOD
    stop = step_time + RESPONSE_CYCLES * REFERENCE_PERIOD

    result = run_top("lock", stop, vectors=TOP_VECTORS + list(PROBES.values()), band=band,
                     reference_delay=delay, handover=handover, vctrl=preset, step_time=step_time, step_s=PHASE_STEP)
    stages.close("lock")

    figures, instants, errors, levels, response = lock_figures(result, skew, handover, step_time)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # model against transistors, edge by edge after the step, and over the pull-in from the start error
    predicted = model.step_response(corner, PHASE_STEP, response.size, relative=True)
    print(f"model_error_pct = {model_error_pct(predicted, response, PHASE_STEP):.2f}")
    pulled = errors[instants < step_time]
    pull_model = model.pull_in(corner, float(pulled[0]), pulled.size)
    print(f"pull_in_error_ps = {float(np.max(np.abs(pull_model - pulled))) * 1e12:.4f}")
    print(f"pull_in_model_error_pct = {model_error_pct(pull_model, pulled, float(pulled[0])):.2f}")
    stages.close("model")

    write_records(folder, corner, instants, errors, levels, step_time, response, predicted)
    write_table(folder / "pull_in.csv", ["edge", "time_s", "phase_error_s", "model_s"],
                [[index, f"{t:.6e}", f"{e:.6e}", f"{m:.6e}"] for index, (t, e, m) in
                 enumerate(zip(instants, pulled, pull_model))])
    starts = REFERENCE_DELAY + np.arange(int((stop - REFERENCE_DELAY) / REFERENCE_PERIOD) - 1) * REFERENCE_PERIOD
    write_table(folder / "lock_nodes.csv", ["start_s", "frequency_hz", "vctrl_v"] + list(PROBES),
                [[f"{value:.6e}" for value in row] for row in cycle_means(result, starts)])
    stages.close("figures")
    stages.report()


if __name__ == "__main__":
    try:
        main_whole() if "--whole" in sys.argv[1:] else main()
    except (spice.SimulationError, model_bench.MeasurementError, BaselineError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
