"""Sub-sampling detector and pump with the oscillator's gain at the corner that signoff sets: reference spur,
static phase error, linear range and the sign of the correction."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402
import vco_bench  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
BANDS = model_bench.BANDS

# starting slope for the first guess of the lock voltage; Kv itself comes from the runs around it
KV_GUESS = -550e6
LOCK_TRIES = 3

# an 8 ps step limit gives the static error within 0.01 ps of a 4 ps limit in under half the time; a 12 ps
# limit moves it by 0.25 ps. the finer limit is the fallback for a collapsed step.
MAX_STEPS = (8e-12, 4e-12)

# characteristic, tank crossing after the clock's falling crossing. the early and late charges are read
# either side of the lock point, not of the instant, because under mismatch the pump's zero can lie more
# than 10 ps from the instant, and a tank between the two is rightly pushed away from the instant.
SWEEP_PS = tuple(np.arange(-67.5, 40, 15))
EARLY_LATE_PS = 10.0
LINEAR_TOLERANCE = 0.2
LINEAR_NEAR_PS = 3.0

# steady runs. the sampler's coupling capacitors carry part of each sample over to the next cycle, so a held
# phase keeps drifting for tens of cycles (each cycle's change is 0.74 to 0.96 of the one before) and the
# stepped sweep reads the instant and the zero off their settled places. the steady run holds a phase before
# the instant and one after the pump's zero and extrapolates the settling of each.
STEADY_MARGIN_PS = 4.0
EARLY_CYCLES = 5
LATE_CYCLES = 6
SPUR_CYCLES = 2
RATIO_GRID = np.linspace(0.3, 0.98, 69)


class MeasurementError(RuntimeError):
    pass


# oscillator

def search_band(frequency_at):
    """The band that the binary search ends on: the highest whose frequency at VSEARCH is not above the target
    by more than a count, or the lowest band when none is. frequency_at(band) runs the band."""
    limit = TARGET_HZ * (1 + model_bench.SEARCH_RESOLUTION)
    low, high = BANDS[0], BANDS[-1]
    while low < high:
        middle = (low + high + 1) // 2
        if frequency_at(middle) <= limit:
            low = middle
        else:
            high = middle - 1
    return low


def lock_oscillator():
    """Band, lock voltage, Kv, amplitude and common mode of the tank where the searched band meets 4 GHz."""
    vsearch = model_bench.measure_vsearch()
    loads = vco_bench.tank_loads("blocks")
    includes = vco_bench.load_includes("blocks")
    runs = {}

    def frequency_at(band):
        if band not in runs:
            runs[band] = model_bench.tuning_runs(band, [round(vsearch, 4)], loads, includes)
        return runs[band][0]["frequency"]

    band = search_band(frequency_at)
    table = list(runs.get(band) or model_bench.tuning_runs(band, [round(vsearch, 4)], loads, includes))
    estimate = table[0]["vctrl"] + (TARGET_HZ - table[0]["frequency"]) / KV_GUESS
    for _ in range(LOCK_TRIES):
        points = model_bench.kv_points(estimate, [run["vctrl"] for run in table])
        pair = model_bench.tuning_runs(band, points, loads, includes)
        table = sorted(table + pair, key=lambda run: run["vctrl"])
        kv = (pair[1]["frequency"] - pair[0]["frequency"]) / (pair[1]["vctrl"] - pair[0]["vctrl"])
        try:
            lock = model_bench.lock_point(table)
        except model_bench.MeasurementError:
            estimate = points[0] + (TARGET_HZ - pair[0]["frequency"]) / kv
            continue
        if points[0] <= lock["vctrl"] <= points[1]:
            return {"band": band, "vsearch": vsearch, "kv": kv, **lock}
        estimate = lock["vctrl"]
    raise MeasurementError(f"band {band} has no lock point inside a Kv pair after {LOCK_TRIES} tries")


# waveform arithmetic

def falling_zero(phase, values, near):
    """Phase where values fall through zero, the crossing nearest near, from a cubic through the two points
    around it and their neighbours."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 2:
        raise MeasurementError("phase and values must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise MeasurementError("phase or values hold NaN or inf")
    if np.any(np.diff(phase) <= 0):
        raise MeasurementError("phase is not rising")
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasurementError("values never fall through zero")
    index = int(falls[np.argmin(np.abs(phase[falls] - near))])
    left, right = phase[index], phase[index + 1]
    linear = left - values[index] * (right - left) / (values[index + 1] - values[index])
    around = slice(max(index - 1, 0), min(index + 3, phase.size))
    count = phase[around].size
    if count < 3:
        return float(linear)
    width = right - left
    curve = np.polyfit((phase[around] - linear) / width, values[around], count - 1)
    roots = [linear + root.real * width for root in np.roots(curve) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if left <= root <= right]
    return float(min(inside, key=lambda root: abs(root - linear))) if inside else float(linear)


def local_slope(phase, values, at):
    """Slope at at of a quadratic through the three points nearest it."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.size < 3:
        raise MeasurementError("a slope needs three points")
    nearest = np.sort(np.argsort(np.abs(phase - at))[:3])
    curve = np.polyfit(phase[nearest] - at, values[nearest], 2)
    return float(curve[1])


def settled_value(values, ratios=RATIO_GRID):
    """Final value of a sequence that settles geometrically, v[n] = final + step * r**n, by least squares over a
    grid of r, and that r. A sequence that has already settled to within rounding returns its mean and 0."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4:
        raise MeasurementError("the settling fit needs at least four cycles")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the settling sequence holds NaN or inf")
    steps = np.diff(values)
    if np.max(np.abs(steps)) <= 1e-9 * max(np.max(np.abs(values)), 1e-30):
        return float(np.mean(values)), 0.0
    count = np.arange(values.size, dtype=float)
    best = None
    for ratio in ratios:
        basis = np.column_stack([np.ones_like(count), ratio ** count])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(ratio))
    error, final, ratio = best
    if ratio >= ratios[-1]:
        raise MeasurementError(f"the sequence settles no faster than r = {ratios[-1]:.2f} a cycle")
    return final, ratio


def pump_null(held, charge):
    """The pump's charge per volt of held difference and the held difference at which its charge is zero."""
    held = np.asarray(held, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if held.ndim != 1 or held.shape != charge.shape or held.size < 2:
        raise MeasurementError("the pump's null needs two or more cycles of held difference and charge")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(charge))):
        raise MeasurementError("held difference or charge holds NaN or inf")
    if np.ptp(held) <= 0:
        raise MeasurementError("the held difference does not change")
    gain, offset = np.polyfit(held, charge, 1)
    if gain == 0:
        raise MeasurementError("the pump's charge does not follow the held difference")
    return float(gain), float(-offset / gain)


def linear_limits(phase, charge, zero, slope, tolerance=LINEAR_TOLERANCE, near=LINEAR_NEAR_PS * 1e-12):
    """Offsets from zero, below and above, where charge / (slope * offset) leaves 1 +- tolerance, interpolated
    between points. Points within near of zero are skipped, since the ratio is 0/0 there."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if slope == 0 or not math.isfinite(slope):
        raise MeasurementError("the characteristic's slope is zero or not finite")
    limits = []
    for direction in (-1, 1):
        offsets = direction * (phase - zero)
        keep = offsets >= near
        order = np.argsort(offsets[keep])
        offsets, values = offsets[keep][order], charge[keep][order]
        deviations = np.abs(values / (slope * direction * offsets) - 1)
        offsets, deviations = np.concatenate([[0.0], offsets]), np.concatenate([[0.0], deviations])
        outside = np.nonzero(deviations > tolerance)[0]
        if outside.size == 0:
            raise MeasurementError(f"the characteristic stays linear to the end of the sweep on the "
                                   f"{'early' if direction < 0 else 'late'} side")
        last = outside[0]
        share = (tolerance - deviations[last - 1]) / (deviations[last] - deviations[last - 1])
        limits.append(direction * (offsets[last - 1] + share * (offsets[last] - offsets[last - 1])))
    return tuple(limits)


def correcting_charges(kv, early, late):
    """Charges for a tank early and late, each signed so that one that pulls the tank back prints positive.

    A tank that is early must slow down, so its charge must move VCTRL against Kv's sign, and a late one
    the other way.
    """
    if kv == 0 or not math.isfinite(kv):
        raise MeasurementError("Kv is zero or not finite")
    sign = math.copysign(1.0, kv)
    return -sign * early, sign * late


def tone_amplitude(time, signal, frequency, start, cycles, harmonics=80):
    """Peak amplitude of signal's component at frequency over whole cycles from start.

    A mean, a slope and a curvature are fitted beside the tone and its harmonics, by least squares weighted
    with the trapezoidal rule on the simulator's own grid. The harmonics are needed as well, because the
    tank's ripple would otherwise leak into the tone through the slope and the curvature.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("trace holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, not {cycles!r}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window [{start}, {stop}] lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    steps = np.diff(grid)
    weights = np.concatenate((steps, [0.0])) / 2 + np.concatenate(([0.0], steps)) / 2
    span = (grid - start) * frequency
    angle = 2 * np.pi * span
    columns = [np.ones_like(span), span, span ** 2]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(columns)
    weighted = basis * weights[:, None]
    coefficients = np.linalg.solve(basis.T @ weighted, weighted.T @ values)
    return float(math.hypot(coefficients[3], coefficients[4]))


def fm_sideband_dbc(kv, amplitude, modulation_hz=REFERENCE_HZ):
    """Sideband of narrow-band FM, Kv * amplitude / (2 * modulation_hz), in dB against the carrier."""
    if not (math.isfinite(kv) and math.isfinite(amplitude)) or modulation_hz <= 0:
        raise MeasurementError("Kv, amplitude and modulation frequency must be finite numbers")
    if kv == 0 or amplitude <= 0:
        raise MeasurementError("a zero Kv or tone gives no sideband to judge")
    return 20 * math.log10(abs(kv) * amplitude / (2 * modulation_hz))


# detector runs

def load_lines():
    """VCTRL's load besides the filter and the pump: the disabled helper pump as in lock.

    The oscillator's varactors are left out. They can only lower VCTRL's 125 MHz ripple, and a copy of
    vco_lc driven by the tank source took 1.1 to 3.6 s of CPU a reference cycle on top of the rest.
    """
    return [
        "* helper pump, disabled as in lock",
        "xhelper 0 vdd 0 vdd 0 ibias_cp vctrl vdd 0 cp_helper",
    ]


def run_cycles(name, delays, tank, vctrl):
    """Phase error against the clock's fall, charge and held difference for each cycle after the settle cycles,
    and the run's vectors. The cycles are also written to NAME_cycles.csv in the run's folder."""
    result, clock_offset, cycles = detector.sweep_run(name, np.asarray(delays), tank, vctrl, MAX_STEPS, load_lines())
    errors, charges, helds, _ = detector.cycle_figures(result, spice.vdd(), clock_offset, cycles, 0.0)
    table = np.column_stack([errors * 1e12, charges * 1e15, helds * 1e3])
    np.savetxt(spice.work_folder() / f"{name}_cycles.csv", table, fmt="%.6f", delimiter=",",
               header="phase_ps,charge_fc,held_mv", comments="")
    return errors, charges, helds, result, clock_offset


def characteristic(tank, vctrl):
    """The stepped sweep: phase error, charge and held difference, in order of phase."""
    errors, charges, helds, _, _ = run_cycles("characteristic", np.array(SWEEP_PS) * 1e-12, tank, vctrl)
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("the sweep's phase errors are not rising")
    return errors, charges, helds


def steady(tank, vctrl, early, late):
    """(phase, settled held difference) at a phase before the instant and at one after the pump's zero, the
    pump's charge per volt and null from every cycle of the run, each part's settling ratio, and each part's
    (phase, placement error) for the spur run."""
    delays = [early] * EARLY_CYCLES + [late] * LATE_CYCLES
    errors, charges, helds, _, _ = run_cycles("steady", delays, tank, vctrl)
    gain, null = pump_null(helds, charges)
    # the first cycle after the step carries a faster part of the settling as well
    before = slice(0, EARLY_CYCLES)
    after = slice(EARLY_CYCLES + 1, EARLY_CYCLES + LATE_CYCLES)
    points, ratios = [], []
    for part in (before, after):
        final, ratio = settled_value(helds[part])
        points.append((float(np.mean(errors[part])), final))
        ratios.append(ratio)
    # the calibration deck places the tank a little off in this one, so the spur run is placed from here
    misplaced = [(point[0], point[0] - delay) for point, delay in zip(points, (early, late))]
    return points, gain, null, ratios, misplaced


def steady_crossings(points, null):
    """Instant and pump zero on the line through the two settled points: where the held difference is zero
    and where it equals the pump's null."""
    (early, early_held), (late, late_held) = points
    if not late > early:
        raise MeasurementError("the steady run's second phase is not after its first")
    slope = (late_held - early_held) / (late - early)
    if slope >= 0:
        raise MeasurementError("the settled held difference does not fall with the phase error")
    instant = early - early_held / slope
    return instant, instant + null / slope, slope


def spur_run(tank, vctrl, zero, misplaced):
    """VCTRL's 125 MHz amplitude with the tank held at the pump's zero, over the last SPUR_CYCLES cycles, and
    the pump's charge and phase error in the last cycle. misplaced holds (phase, placement error) pairs of
    earlier runs of the same deck."""
    phases, errors = zip(*misplaced)
    delay = zero - float(np.interp(zero, phases, errors))
    errors, charges, _, result, clock_offset = run_cycles("spur", [delay] * SPUR_CYCLES, tank, vctrl)
    first_fall = detector.REFERENCE_DELAY + (detector.SETTLE_CYCLES + 0.5) * REFERENCE_PERIOD + clock_offset
    start = first_fall - REFERENCE_PERIOD / 4
    ripple = tone_amplitude(result["scale"], result["v(vctrl)"], REFERENCE_HZ, start, SPUR_CYCLES)
    return ripple, float(charges[-1]), float(errors[-1])


class Stages:
    """ngspice CPU seconds of each stage."""

    def __init__(self):
        self.seconds = {}
        self.last = spice.children_cpu_s()

    def close(self, name):
        now = spice.children_cpu_s()
        self.seconds[name] = now - self.last
        self.last = now


def main():
    stages = Stages()
    oscillator = lock_oscillator()
    tank = (round(oscillator["amplitude"], 4), round(oscillator["common"], 4))
    vctrl = oscillator["vctrl"]
    stages.close("oscillator")

    # stepped sweep
    phase, charge, held = characteristic(tank, vctrl)
    sweep_instant = falling_zero(phase, held, 0.0)
    sweep_zero = falling_zero(phase, charge, sweep_instant)
    stages.close("characteristic")

    # instant and zero as the loop holds them
    margin = STEADY_MARGIN_PS * 1e-12
    early_phase = min(sweep_instant, sweep_zero) - margin
    late_phase = max(sweep_instant, sweep_zero) + margin
    points, gain, null, ratios, misplaced = steady(tank, vctrl, early_phase, late_phase)
    instant, zero, held_slope = steady_crossings(points, null)
    stages.close("steady")

    figures = {
        "band": oscillator["band"],
        "vsearch_v": oscillator["vsearch"],
        "vctrl_lock_v": vctrl,
        "kv_mhz_per_v": oscillator["kv"] / 1e6,
        "amplitude_v": tank[0],
        "common_mode_v": tank[1],
        "sample_skew_ps": instant * 1e12,
        "pump_zero_ps": (zero - instant) * 1e12,
        "static_error_ps": abs(zero - instant) * 1e12,
        "pump_null_mv": null * 1e3,
        "pump_gain_fc_per_v": gain * 1e15,
        "settled_held_slope_mv_per_ps": held_slope * 1e3 / 1e12,
        "early_settling_ratio": ratios[0],
        "late_settling_ratio": ratios[1],
        "sweep_skew_ps": sweep_instant * 1e12,
        "sweep_zero_ps": (sweep_zero - sweep_instant) * 1e12,
    }

    # the mismatch row judges static_error_ps alone, so a sample stops here, before the spur run and the
    # linear range
    if not spice.is_sample():
        ripple, spur_charge, spur_phase = spur_run(tank, vctrl, zero, misplaced)
        stages.close("spur")

        # linear range and the sign of the correction
        slope = local_slope(phase, charge, sweep_zero)
        low, high = linear_limits(phase, charge, sweep_zero, slope)
        early_charge = float(np.interp(sweep_zero - EARLY_LATE_PS * 1e-12, phase, charge))
        late_charge = float(np.interp(sweep_zero + EARLY_LATE_PS * 1e-12, phase, charge))
        early, late = correcting_charges(oscillator["kv"], early_charge, late_charge)
        figures.update({
            "slope_fc_per_ps": slope * 1e15 / 1e12,
            "linear_low_ps": low * 1e12,
            "linear_high_ps": high * 1e12,
            "linear_range_ps": (high - low) * 1e12,
            "charge_early_fc": early * 1e15,
            "charge_late_fc": late * 1e15,
            "spur_phase_ps": (spur_phase - instant) * 1e12,
            "spur_charge_fc": spur_charge * 1e15,
            "vctrl_125mhz_uv": ripple * 1e6,
            "spur_dbc": fm_sideband_dbc(oscillator["kv"], ripple),
        })

    figures.update({f"{name}_cpu_s": seconds for name, seconds in stages.seconds.items()})
    figures["cpu_s"] = spice.children_cpu_s()
    for name, value in figures.items():
        print(f"{name} = {model_bench.finite(name, value):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, model_bench.MeasurementError, ValueError, OSError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
