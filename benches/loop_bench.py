"""The whole transistor loop at one corner, run by signoff as the loop bench.

The blocks are measured first at the corner (band, lock voltage, sampling instant, pulse width), then the
whole lulsa_top deck is started from those preset codes and voltages with a phase error and left to lock.
"""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 4.0e9
TANK_COMMON_SHARE = 0.52
REFERENCE_PERIOD = 8e-9
REFERENCE_EDGE = 125e-12
VSEARCH_BAND_LIMIT_HZ = TARGET_HZ * (1 + 1 / 128)
STEP = 5e-12
START_ERROR_AIM = 55e-12
REFERENCE_DELAY = 1e-9
HANDOVER_CYCLES = 5
HANDOVER = REFERENCE_DELAY + HANDOVER_CYCLES * REFERENCE_PERIOD
SHORT_RUN = 24e-9
SETTLED = 8e-9
TUNE_STEPS = 4
TUNE_TOLERANCE_HZ = 2e6
PRESET_STEPS = 4
PRESET_TOLERANCE_HZ = 0.5e6
LOCK_CYCLES = 70
HELD_CYCLES = 20

TOP_VECTORS = ["v(xtop.vp)", "v(xtop.vn)", "v(xtop.clk)", "v(xtop.vctrl)", "v(outp)", "v(outn)", "i(vsupply)"]


def top_circuit(band, reference_delay, handover, vctrl=None, force_vctrl=False, preset=False):
    """lulsa_top with its bench: 50 ohm reference, 100 fF output loads, control pins as the logic drives them."""
    supply = spice.vdd()
    bits = [(band >> index) & 1 for index in range(3)]
    lines = [
        ".include " + str(spice.ROOT / "circuits/lulsa_top.spice"),
        "xtop ref outp outn clk_ref2 clk_fb2 en preset fll_en ss_en b0 b1 b2 vdd 0 lulsa_top",
        f"vsupply vdd 0 {supply}",
        "",
        "* reference from a 50 ohm source with 100 ps edges, and the pad",
        f"vsource source 0 pulse(0 {supply} {reference_delay:.6e} {REFERENCE_EDGE} {REFERENCE_EDGE} "
        f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.6e} {REFERENCE_PERIOD:.6e})",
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
    common = TANK_COMMON_SHARE * supply
    initial = [f"v(xtop.vp)={common + 0.01:.4f}", f"v(xtop.vn)={common - 0.01:.4f}",
               "v(xtop.div2p)=1.45", "v(xtop.div2n)=1.25", "v(xtop.div4p)=1.7", "v(xtop.div4n)=1.5"]
    if vctrl is not None and not force_vctrl and not preset:
        initial.append(f"v(xtop.vctrl)={vctrl}")
    lines.append(".ic " + " ".join(initial))
    return "\n".join(lines)


def run_top(name, stop, **settings):
    circuit = top_circuit(**settings)
    analysis = f"tran {STEP} {stop:.6e} 0 {STEP}"
    return spice.run(name, circuit, analysis, TOP_VECTORS, options="method=trap")


def oscillator_frequency(result, start):
    time_axis = result["scale"]
    rising = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
    rising = rising[rising >= start]
    if len(rising) < 20:
        raise spice.SimulationError(f"the oscillator made {len(rising)} cycles after {start * 1e9:.0f} ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def search_band():
    """The band search as the logic runs it: VCTRL preset at VSEARCH, one bit at a time from the top."""
    band = 0
    for bit in (4, 2, 1):
        trial = band | bit
        result = run_top(f"search_{trial}", SHORT_RUN, band=trial, reference_delay=REFERENCE_DELAY, handover=None,
                         preset=True)
        if oscillator_frequency(result, SETTLED) <= VSEARCH_BAND_LIMIT_HZ:
            band = trial
    return band


def lock_voltage(band):
    """VCTRL that puts the band at 4.000 GHz, and the slope there, by the secant method on forced control voltages."""
    points = []
    for vctrl in (1.0, 0.7):
        result = run_top(f"tune_{vctrl:.4f}", SHORT_RUN, band=band, reference_delay=REFERENCE_DELAY, handover=None,
                         vctrl=vctrl, force_vctrl=True)
        points.append((vctrl, oscillator_frequency(result, SETTLED)))
    for attempt in range(TUNE_STEPS):
        (v0, f0), (v1, f1) = points[-2:]
        if abs(f1 - TARGET_HZ) < TUNE_TOLERANCE_HZ:
            break
        vctrl = float(np.clip(v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0), 0.3, 1.4))
        result = run_top(f"tune_{vctrl:.4f}", SHORT_RUN, band=band, reference_delay=REFERENCE_DELAY, handover=None,
                         vctrl=vctrl, force_vctrl=True)
        points.append((vctrl, oscillator_frequency(result, SETTLED)))
    (v0, f0), (v1, f1) = points[-2:]
    if abs(f1 - TARGET_HZ) >= TUNE_TOLERANCE_HZ:
        raise spice.SimulationError(f"band {band} reaches {f1 / 1e9:.4f} GHz at best, not 4.000 GHz")
    return v1, (f1 - f0) / (v1 - v0)


def sampling_instants(result, skew):
    gate = result["v(xtop.clk)"]
    return measure.crossings(result["scale"], gate, spice.vdd() / 2, edge="fall") + skew


def errors_at_edges(result, skew):
    instants = sampling_instants(result, skew)
    time_axis = result["scale"]
    instants = instants[(instants > time_axis[0] + 1e-9) & (instants < time_axis[-1] - 1e-9)]
    differential = result["v(xtop.vp)"] - result["v(xtop.vn)"]
    return instants, measure.phase_errors(instants, time_axis, differential)


def lock_figures(result, skew, handover):
    """Phase error at each active sampling instant, and the figures of the loop bench, from the lock run."""
    instants, errors = errors_at_edges(result, skew)
    active = instants > handover
    instants, errors = instants[active], errors[active]
    held = measure.settled_window(errors, HELD_CYCLES)
    time_axis = result["scale"]
    vctrl = result["v(xtop.vctrl)"]
    window = (time_axis[-1] - HELD_CYCLES * REFERENCE_PERIOD, time_axis[-1])
    output = result["v(outp)"] - result["v(outn)"]
    figures = {
        "start_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_magnitude(held) * 1e12,
        "mean_error_ps": float(np.mean(held)) * 1e12,
        "first_correction_mv": (np.interp(instants[1], time_axis, vctrl) - np.interp(instants[0], time_axis, vctrl)) * 1e3,
        "vctrl_final_v": float(np.mean(np.interp(instants[-HELD_CYCLES:], time_axis, vctrl))),
        "power_mw": measure.average_power(time_axis, -result["i(vsupply)"], spice.vdd(), *window) * 1e3,
        "output_swing_mv": measure.swing_pp(time_axis, output, *window) * 1e3,
        "duty_error_pct": measure.duty_error_pct(time_axis, output, *window),
        "periodic_jitter_ps": measure.periodic_jitter_pp(time_axis, output, *window) * 1e12,
    }
    edges = [(instant, error, float(np.interp(instant, time_axis, vctrl))) for instant, error in zip(instants, errors)]
    return figures, edges


def main():
    folder = spice.work_folder()

    band = search_band()
    vctrl, kv = lock_voltage(band)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")

    skew = measure.bisect_zero(detector.held_difference, -50.0, 30.0, 0.5) * 1e-12
    print(f"sample_skew_ps = {skew * 1e12:.2f}")
    print(f"pulse_width_ns = {detector.pulse_width_ns():.3f}")

    # the tank's start draws charge from the filter and moves VCTRL away from its preset, so the preset is
    # corrected from runs of the same deck with the sub-sampling path still off, until the oscillator runs
    # at 4.000 GHz by the handover. the last of them places the reference for a first active error about
    # 55 ps late.
    preset = vctrl
    for attempt in range(PRESET_STEPS):
        start = run_top(f"start_{attempt}", HANDOVER + REFERENCE_PERIOD * 3 / 4, band=band,
                        reference_delay=REFERENCE_DELAY, handover=None, vctrl=preset)
        offset = oscillator_frequency(start, HANDOVER - 2 * REFERENCE_PERIOD) - TARGET_HZ
        if abs(offset) < PRESET_TOLERANCE_HZ:
            break
        preset += -offset / kv
    else:
        raise spice.SimulationError(f"the preset leaves the oscillator {offset / 1e6:.2f} MHz off at the handover")
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"handover_offset_mhz = {offset / 1e6:.3f}")

    instants, errors = errors_at_edges(start, skew)
    first = errors[np.argmin(np.abs(instants - (HANDOVER + REFERENCE_PERIOD / 2)))]
    shift = float(np.mod(first - START_ERROR_AIM, 1 / TARGET_HZ))
    delay, handover = REFERENCE_DELAY + shift, HANDOVER + shift

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = run_top("lock", handover + LOCK_CYCLES * REFERENCE_PERIOD, band=band, reference_delay=delay,
                     handover=handover, vctrl=preset)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures, edges = lock_figures(result, skew, handover)
    figures["lock_run_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    with open(folder / "lock_errors.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_s", "phase_error_s", "vctrl_v"])
        writer.writerows([f"{instant:.6e}", f"{error:.6e}", f"{level:.6f}"] for instant, error, level in edges)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
