"""The sub-sampling loop released with a frequency error, on the whole transistor lulsa_top at one corner, beside
the loop model started from the same state; run by make handover, outside CI."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import detector  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import model.sequence  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
from loop_settling import count_errors, errors_at_edges  # noqa: E402

REFERENCE_PERIOD = loop_bench.REFERENCE_PERIOD

# both pumps are off for HOLD_CYCLES reference cycles while the tank's start settles (the varactor gates and
# VCTRL within some 20 ns, the sampler's coupling within about 50 ns), then SS_EN rises for RUN_CYCLES
HOLD_CYCLES = 64
RUN_CYCLES = 128
# two reference phases half a tank period apart
PHASES_S = (0.0, 125e-12)
# the tank 6.9 MHz fast, beyond what the sub-sampling loop pulls in at ss_hot (six slips in 128 cycles there)
FAST_OFFSET_HZ = 6.9e6

# the offset at the release is read over the hold's last OFFSET_CYCLES, and its drift against the same span
# DRIFT_CYCLES earlier
OFFSET_CYCLES = 8
DRIFT_CYCLES = 32
HELD_CYCLES = 20
LOCK_TOLERANCE_S = 10e-12
WORKERS = 4

VECTORS = ["v(xtop.vp)", "v(xtop.vn)", "v(xtop.clk)", "v(xtop.vctrl)", "v(xtop.fb125)", loop_bench.PROBES["vc_v"]]


def case_name(offset_hz):
    """slow_5p0 for a tank 5.0 MHz slow, fast_6p9 for one 6.9 MHz fast."""
    if not (math.isfinite(offset_hz) and offset_hz != 0):
        raise ValueError(f"offset {offset_hz} is not a finite, nonzero frequency")
    return f"{'fast' if offset_hz > 0 else 'slow'}_{abs(offset_hz) / 1e6:.1f}".replace(".", "p")


def worst_handover(handovers):
    """The handover whose settled offset lies furthest from the target."""
    if not handovers:
        raise ValueError("the model's cold start gave no handover")
    return max(handovers, key=lambda handover: abs(handover["offset_hz"]))


def held_error(errors, cycles=HELD_CYCLES):
    """Largest phase error over the last cycles edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles:
        raise ValueError(f"{errors.size} edges, fewer than the {cycles} read for the lock")
    return measure.largest_magnitude(errors[-cycles:])


def release_state(result, release):
    """The tank's offset from the target over the hold's last cycles, its drift since DRIFT_CYCLES earlier, and
    VCTRL and C1 over the last reference cycle before SS_EN rises."""
    time_axis = result["scale"]
    rising = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])

    def offset(end):
        inside = rising[(rising >= end - OFFSET_CYCLES * REFERENCE_PERIOD) & (rising < end)]
        return loop_bench.offset_hz(inside)

    last = offset(release)
    return {
        "offset_hz": last,
        "drift_hz": last - offset(release - DRIFT_CYCLES * REFERENCE_PERIOD),
        "vctrl_v": detector.window_mean(time_axis, result["v(xtop.vctrl)"], release - REFERENCE_PERIOD, release),
        "c1_v": detector.window_mean(time_axis, result[loop_bench.PROBES["vc_v"]], release - REFERENCE_PERIOD,
                                     release),
    }


def after_release(result, skew, release):
    """Sampling instants after SS_EN rises, the phase error at each, VCTRL and C1 over the reference cycle before
    each, and the reference cycles among them in which the tank does not rise exactly 32 times or FB125 not once."""
    time_axis = result["scale"]
    instants, errors = errors_at_edges(result, skew, "xtop.")
    active = instants > release
    instants, errors = instants[active], errors[active]
    if instants.size < RUN_CYCLES:
        raise spice.SimulationError(f"{instants.size} sampling instants after the release, not {RUN_CYCLES}")
    instants, errors = instants[:RUN_CYCLES], errors[:RUN_CYCLES]
    levels = {name: np.array([detector.window_mean(time_axis, result[vector], instant - REFERENCE_PERIOD, instant)
                              for instant in instants])
              for name, vector in (("vctrl_v", "v(xtop.vctrl)"), ("c1_v", loop_bench.PROBES["vc_v"]))}
    tank_rises = measure.crossings(time_axis, result["v(xtop.vp)"] - result["v(xtop.vn)"])
    divider_rises = measure.crossings(time_axis, result["v(xtop.fb125)"], spice.vdd() / 2)
    slipped = count_errors(instants, tank_rises, divider_rises, time_axis[-1])
    return instants, errors, levels, slipped


def model_release(corner, band, state, first_error, cycles):
    """The model released from the transistors' state: C1 where the model's tuning gives the tank's offset at the
    release, VCTRL as far from it as in the run, the same first phase error."""
    tuning = model.Loop(corner).tuning
    c1 = tuning.lock_voltage(band, corner.ratio * corner.reference_hz + state["offset_hz"])
    vctrl = c1 + state["vctrl_v"] - state["c1_v"]
    return model.sequence.release(corner, band, vctrl, c1, first_error, cycles), c1


def hold_state(band, level):
    """The state at the release of a run that holds both pumps off from a start with VCTRL and C1 at level, on the
    first reference phase."""
    release = loop_bench.REFERENCE_DELAY + HOLD_CYCLES * REFERENCE_PERIOD
    result = loop_bench.run_top("hold", release + REFERENCE_PERIOD / 4, vectors=VECTORS, band=band,
                                reference_delay=loop_bench.REFERENCE_DELAY, handover=None, vctrl=level, c1=level)
    return release_state(result, release)


def run_case(name, band, level, delay, skew):
    release = delay + HOLD_CYCLES * REFERENCE_PERIOD
    stop = release + (RUN_CYCLES + 1) * REFERENCE_PERIOD
    result = loop_bench.run_top(name, stop, vectors=VECTORS, band=band, reference_delay=delay, handover=release,
                                vctrl=level, c1=level)
    return release, release_state(result, release), after_release(result, skew, release)


def cases(corner, package, offsets_hz):
    """(name, aimed offset) of each case: the given offsets, or the handover that the model's cold start leaves
    furthest from the target and the tank 6.9 MHz fast."""
    if offsets_hz:
        return [(case_name(offset), offset) for offset in offsets_hz]
    cold, trace = model.cold_start(corner, package)
    worst = worst_handover(trace["handovers"])
    print(f"model_cold_start_us = {cold * 1e6:.3f}")
    print(f"model_handover_vctrl_v = {worst['vctrl_v']:.4f}")
    print(f"model_handover_c1_v = {worst['c1_v']:.4f}")
    print(f"model_handover_offset_mhz = {worst['offset_hz'] / 1e6:.3f}")
    return [("handover", worst["offset_hz"]), (case_name(FAST_OFFSET_HZ), FAST_OFFSET_HZ)]


def write_edges(path, instants, errors, levels, trace):
    loop_bench.write_table(path, ["edge", "time_s", "phase_error_s", "vctrl_v", "c1_v", "model_phase_error_s",
                                  "model_vctrl_v"],
                           [[index, f"{t:.6e}", f"{e:.6e}", f"{v:.6f}", f"{c:.6f}", f"{m:.6e}", f"{w:.6f}"]
                            for index, (t, e, v, c, m, w) in
                            enumerate(zip(instants, errors, levels["vctrl_v"], levels["c1_v"],
                                          trace["phase_error_s"], trace["vctrl_v"]))])


def main(offsets_hz):
    folder = spice.work_folder()
    stages = loop_bench.Stages()
    corner = model_bench.measure_corner()
    extra = corner.extra
    band, vctrl, kv, skew = extra["band"], extra["lock_vctrl_v"], extra["kv_hz_per_v"], extra["sample_skew_s"]
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"sample_skew_ps = {skew * 1e12:.2f}")
    package = model.read_package(model_bench.PACKAGE)
    chosen = cases(corner, package, offsets_hz)
    stages.close("corner")

    # C1's level for 4.000 GHz once VCTRL has settled onto it, from whole-deck starts, and the offset that is
    # left from there after the hold, from a run of the hold alone
    preset, offset, gap, _, runs = loop_bench.preset_correction(band, vctrl, kv)
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"preset_offset_mhz = {offset / 1e6:.3f}")
    print(f"preset_runs = {runs}")
    held = hold_state(band, preset)
    print(f"hold_offset_mhz = {held['offset_hz'] / 1e6:.3f}")
    print(f"hold_drift_khz = {held['drift_hz'] / 1e3:.1f}")
    stages.close("preset")

    runs = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for name, aim in chosen:
            for index, shift in enumerate(PHASES_S):
                level = preset + (aim - held["offset_hz"]) / kv
                runs[name, index] = pool.submit(run_case, f"{name}_{index}", band, level,
                                                loop_bench.REFERENCE_DELAY + shift, skew)
        runs = {key: job.result() for key, job in runs.items()}
    stages.close("transistor")

    disagreements = 0
    period = 1 / (corner.ratio * corner.reference_hz)
    print(f"{'case':>14} {'offset':>7} {'drift':>6} {'vctrl':>7} {'c1':>7} {'first':>7} {'slips':>5} {'model':>5} "
          f"{'held':>4} {'model':>5} {'last':>6} {'model':>6}")
    summary = {}
    for (name, index), (release, state, (instants, errors, levels, slipped)) in runs.items():
        trace, model_c1 = model_release(corner, band, state, float(errors[0]), errors.size)
        model_slips = model.sequence.slips(trace["phase_error_s"], period)
        last, model_last = held_error(errors), held_error(trace["phase_error_s"])
        held, model_held = last <= LOCK_TOLERANCE_S, model_last <= LOCK_TOLERANCE_S
        disagreements += int((slipped > 0) != (model_slips > 0) or held != model_held)
        label = f"{name}_{index}"
        figures = {
            "offset_mhz": state["offset_hz"] / 1e6,
            "drift_khz": state["drift_hz"] / 1e3,
            "vctrl_v": state["vctrl_v"],
            "c1_v": state["c1_v"],
            "model_c1_v": model_c1,
            "first_error_ps": errors[0] * 1e12,
            "slips": slipped,
            "model_slips": model_slips,
            "held_error_ps": last * 1e12,
            "model_held_error_ps": model_last * 1e12,
        }
        for key, value in figures.items():
            print(f"{label}_{key} = {value:.4f}" if isinstance(value, float) else f"{label}_{key} = {value}")
        print(f"{label:>14} {state['offset_hz'] / 1e6:7.3f} {state['drift_hz'] / 1e3:6.1f} {state['vctrl_v']:7.4f} "
              f"{state['c1_v']:7.4f} {errors[0] * 1e12:7.2f} {slipped:5d} {model_slips:5d} {int(held):4d} "
              f"{int(model_held):5d} {last * 1e12:6.2f} {model_last * 1e12:6.2f}")
        summary.setdefault(name, []).append((slipped, last))
        write_edges(folder / f"{label}_edges.csv", instants, errors, levels, trace)
    for name, rows in summary.items():
        print(f"{name}_slips = {sum(slips for slips, _ in rows)}")
        print(f"{name}_error_ps = {max(last for _, last in rows) * 1e12:.4f}")
    print(f"model_disagreements = {disagreements}")
    stages.close("figures")
    stages.report()


def arguments(argv):
    parser = argparse.ArgumentParser(description="the sub-sampling loop released with a frequency error")
    parser.add_argument("--offsets-mhz", type=float, nargs="+", default=[],
                        help="the tank's offsets at the release, in place of the model's handover and 6.9 MHz fast")
    return parser.parse_args(argv)


if __name__ == "__main__":
    options = arguments(sys.argv[1:])
    try:
        main([offset * 1e6 for offset in options.offsets_mhz])
    except (spice.SimulationError, model_bench.MeasurementError, ValueError) as error:
        print(f"handover bench failed: {error}", file=sys.stderr)
        sys.exit(1)
