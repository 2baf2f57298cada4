"""The loop model's inputs, measured on the transistor blocks at the corner that signoff sets, and its figures."""

import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import bias_block  # noqa: E402
import detector  # noqa: E402
import divider_bench  # noqa: E402
import loop_settling  # noqa: E402
import measure  # noqa: E402
import phase_noise  # noqa: E402
import spice  # noqa: E402
import vco_bench  # noqa: E402
import model  # noqa: E402
import model.jitter  # noqa: E402
from model.blocks import SEARCH_RESOLUTION  # noqa: E402
from model.corner import Corner  # noqa: E402

TARGET_HZ = 4.0e9
REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
RATIO = 32
BANDS = tuple(range(8))
TUNING_GRID = (0.4, 0.55, 0.7, 0.85, 1.0, 1.15, 1.3)
KV_SPAN = 0.025
WORKERS = 2

# oscillator runs: the frequency is within about 0.5 MHz of its final value 12 ns after the start
TUNING_SETTLE = 12e-9
TUNING_MEASURE = 4e-9
TUNING_STEP = 5e-12
TUNING_CYCLES = 12

# detector characteristic, phase error against the effective sampling instant, and the cycles held at one
# phase after a jump, for the sampler's memory
DENSE_PS = tuple(range(-10, 11))
COARSE_PS = (15, 30, 45, 60, 75, 90, 105)
HOLD_PS = 0
HOLD_CYCLES = 2
# the first cycle after a jump of more than this reads a pin crossing and charge that the tank source's 100 ohm
# and the sampler's kick move (by up to 1.6 ps at ff_cold), so it leaves the memory fit and the dense points
JUMP_PS = 2
SKEW_BRACKET_PS = (-50.0, 30.0)
SKEW_TOLERANCE_PS = 0.5
# a skew run ends this long after the clock's nominal fall, once the held window has closed
SKEW_RUN_AFTER_FALL = 4.5e-9

# capacitance on VCTRL: the oscillator's from a ramp of VCTRL with the tank running, about 2.5 uA a pF, and
# the pumps' from their admittance around 5 MHz
RAMP_SETTLE = 20e-9
RAMP_RATE = 2.5e6
RAMP_LEAD = 0.06
RAMP_FIT_SPAN = 0.02
# the ramp down ends this far below the lowest point's fit span, since its lead there serves nothing
RAMP_TAIL = 0.005
RAMP_AGREEMENT = 0.15
PUMP_AC_HZ = (4e6, 6e6)

# tank's source resistance for the settling run: a conductance across VP and VN, +g from the start and -g after
# the switch. the amplitude follows the switch within about 1 ns and then creeps by a few mV for some 20 ns with
# the tank's common mode, so each phase is read over its last cycles
PROBE_SIEMENS = 1e-4
PROBE_SWITCH = 24e-9
PROBE_STOP = 44e-9
PROBE_CYCLES = 16

# loop filter fit
FILTER_BIAS_OHMS = 1e9
FILTER_START_HZ = 1e4
FILTER_STOP_HZ = 1e9

# helper pump, divide chain, preset
# the helper pump's output from rail to rail in this step, since its first pulses can drive VCTRL to either
HELPER_STEP_V = 0.05
DIVIDER_STOP = 34e-9
DIVIDER_STEP = 5e-12
PRESET_RISE = 20e-9
PRESET_STEP = 2e-9
CLK_REF2_PERIOD = 2 * REFERENCE_PERIOD
PACKAGE = spice.ROOT / "rtl/lulsa_pkg.sv"

# a 1.6 nH differential coil of about 200 um across, until one is drawn
COIL_MM2 = 0.04

# the plan's loop gain: 1.5 uA/rad times 200 MHz/V
PLAN_K_KV = 1.5e-6 * 200e6


class MeasurementError(RuntimeError):
    pass


def finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    return value


def with_bias(lines):
    """A deck of lines and the bias block, held enabled, that feeds them."""
    circuit = "\n".join(lines)
    return "\n".join([circuit, bias_block.lines(circuit, "vdd")])


# search level

def measure_vsearch():
    supply = spice.vdd()
    circuit = with_bias([f"vdd vdd 0 {supply}"])
    result = spice.run("vsearch", circuit, f"dc vdd {supply} {supply} 0.1", ["v(vsearch)"])
    return finite("vsearch", result["v(vsearch)"][-1])


# oscillator

def tuning_voltages(vsearch):
    """The grid over 0.4 to 1.3 V with the inner point nearest VSEARCH moved onto it."""
    grid = list(TUNING_GRID)
    inner = range(1, len(grid) - 1)
    nearest = min(inner, key=lambda index: abs(grid[index] - vsearch))
    grid[nearest] = round(vsearch, 4)
    if sorted(grid) != grid or len(set(grid)) != len(grid):
        raise MeasurementError(f"VSEARCH {vsearch:.3f} V does not fit the tuning grid")
    return grid


def tank_figures(time, vp, vn, start, stop):
    differential = vp - vn
    edges = measure.crossings(time, differential, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < TUNING_CYCLES + 1:
        raise MeasurementError(f"{edges.size} rising crossings in the window, {TUNING_CYCLES + 1} needed")
    return {
        "frequency": (edges.size - 1) / (edges[-1] - edges[0]),
        "amplitude": measure.swing_pp(time, differential, start, stop) / 2,
        "common": detector.window_mean(time, (vp + vn) / 2, edges[0], edges[-1]),
    }


def tuning_runs(band, voltages, loads, includes):
    """One ngspice process that runs the band at each VCTRL in turn."""
    stop = TUNING_SETTLE + TUNING_MEASURE
    analysis = f"tran {TUNING_STEP:.6g} {stop:.6g} 0 {TUNING_STEP:.6g}"
    vectors = ["v(vp)", "v(vn)"]
    folder = spice.work_folder()
    name = f"tuning_b{band}_{len(voltages)}"
    files = [folder / f"{name}_{index}.dat" for index in range(len(voltages) - 1)]
    steps = vco_bench.vctrl_steps(voltages, analysis, files, vectors)
    last = spice.run(name, vco_bench.bench_circuit(band, voltages[0], loads), steps, vectors,
                     options="method=trap", includes=includes)
    results = [spice.read_columns(path, vectors) for path in files] + [last]
    runs = []
    for vctrl, result in zip(voltages, results):
        figures = tank_figures(result["scale"], result["v(vp)"], result["v(vn)"], TUNING_SETTLE, stop)
        runs.append({"band": band, "vctrl": vctrl, **figures})
    return runs


def kv_points(center, taken, span=KV_SPAN, clearance=0.002):
    """VCTRL either side of center for Kv, each moved outward off any point already in the table."""
    points = []
    for sign in (-1, 1):
        vctrl = round(center + sign * span, 4)
        while any(abs(vctrl - other) < clearance for other in taken):
            vctrl = round(vctrl + sign * 2 * clearance, 4)
        points.append(vctrl)
    return points


def search_band(vsearch_hz):
    """The band the search ends on: the highest one not above the target by more than a count at VSEARCH."""
    limit = TARGET_HZ * (1 + SEARCH_RESOLUTION)
    below = [band for band in BANDS if vsearch_hz[band] <= limit]
    return max(below) if below else BANDS[0]


def kept_bands(vsearch_hz):
    """The one band whose whole curve the lock model needs: the one the search ends on."""
    return [search_band(vsearch_hz)]


def renumbered(curves, kept):
    """The kept bands' curves, numbered from 0 as the model's tuning table must be."""
    return {band - kept[0]: curves[band] for band in kept}


def lock_point(runs, target=TARGET_HZ):
    """VCTRL, amplitude and common mode where one band's runs pass the target, linear between runs."""
    runs = sorted(runs, key=lambda run: run["vctrl"])
    for left, right in zip(runs[:-1], runs[1:]):
        low, high = sorted((left["frequency"], right["frequency"]))
        if low <= target <= high and left["frequency"] != right["frequency"]:
            share = (target - left["frequency"]) / (right["frequency"] - left["frequency"])
            return {key: left[key] + share * (right[key] - left[key]) for key in ("vctrl", "amplitude", "common")}
    raise MeasurementError(f"band {runs[0]['band']} does not reach {target / 1e9:.3f} GHz between "
                           f"{runs[0]['vctrl']} and {runs[-1]['vctrl']} V")


def table_slope(runs, vctrl, span=KV_SPAN):
    """Slope in Hz/V of the runs' piecewise-linear curve, a centred difference over +-span."""
    voltages = [run["vctrl"] for run in runs]
    frequencies = [run["frequency"] for run in runs]
    low, high = max(vctrl - span, voltages[0]), min(vctrl + span, voltages[-1])
    return (np.interp(high, voltages, frequencies) - np.interp(low, voltages, frequencies)) / (high - low)


def amplitude_at(runs, voltages):
    """The tank's amplitude at each of voltages, linear between the runs."""
    runs = sorted(runs, key=lambda run: run["vctrl"])
    table = ([run["vctrl"] for run in runs], [run["amplitude"] for run in runs])
    for vctrl in voltages:
        if not table[0][0] <= vctrl <= table[0][-1]:
            raise MeasurementError(f"no tank amplitude at {vctrl:.3f} V, outside the runs")
    return {vctrl: float(np.interp(vctrl, *table)) for vctrl in voltages}


def kv_window(runs, vsearch, step_hz, count_hz=TARGET_HZ / 128):
    """Least and greatest Kv magnitude (Hz/V) over the lock voltages that the search can leave at this corner.

    After the search the target lies from one count below to one band step and a count above the band's
    frequency at VSEARCH, so the lock voltage lies between the VCTRL of those two frequencies.
    """
    runs = sorted(runs, key=lambda run: run["vctrl"])
    voltages = np.array([run["vctrl"] for run in runs])
    frequencies = np.array([run["frequency"] for run in runs])
    if np.any(np.diff(frequencies) >= 0):
        raise MeasurementError("the band's frequency does not fall with VCTRL")
    at_vsearch = np.interp(vsearch, voltages, frequencies)
    ends = [float(np.interp(frequency, frequencies[::-1], voltages[::-1]))
            for frequency in (at_vsearch + step_hz + count_hz, at_vsearch - count_hz)]
    inside = [v for v in voltages if ends[0] < v < ends[1]]
    slopes = np.abs([table_slope(runs, v) for v in [ends[0], *inside, ends[1]]])
    return float(np.min(slopes)), float(np.max(slopes)), ends[0], ends[1]


# the tank's source resistance

def probe_lines(siemens=PROBE_SIEMENS, switch=PROBE_SWITCH):
    return "\n".join([
        "* a conductance across the tank, +g and then -g",
        f"vprobe probe 0 pwl(0 {siemens:g} {switch:.6e} {siemens:g} {switch + 50e-12:.6e} {-siemens:g})",
        "bprobe vp vn i=v(probe)*(v(vp)-v(vn))",
    ])


def source_ohms(time, differential, siemens=PROBE_SIEMENS, switch=PROBE_SWITCH, stop=PROBE_STOP,
                cycles=PROBE_CYCLES):
    """The tank's source resistance a side, as the behavioural oscillator takes it, from the differential
    amplitude with +siemens across the tank up to switch and -siemens up to stop: a source behind r a side gives
    A = E / (1 +- 2 r g), so r = (A2 - A1) / (2 g (A1 + A2))."""
    amplitudes = []
    try:
        edges = measure.crossings(time, differential, 0.0, "rise")
        if np.asarray(time)[-1] < stop * (1 - 1e-9):
            raise ValueError(f"the record ends before {stop * 1e9:.3f} ns")
        for end in (switch, stop):
            before = edges[edges <= end]
            if before.size < cycles + 1:
                raise ValueError(f"{before.size} rising crossings before {end * 1e9:.3f} ns, {cycles + 1} needed")
            begin = before[-cycles - 1]
            frequency = cycles / (before[-1] - begin)
            amplitudes.append(abs(loop_settling.fundamental(time, differential, frequency, begin, cycles)))
    except ValueError as error:
        raise MeasurementError(f"the tank's probe run: {error}") from None
    first, second = amplitudes
    ohms = (second - first) / (2 * siemens * (first + second))
    if not ohms > 0:
        raise MeasurementError(f"the tank's amplitude went from {first:.4f} to {second:.4f} V as the conductance "
                               f"across it fell")
    return float(ohms)


def measure_source_ohms(band, vctrl, loads, includes):
    """The tank's source resistance a side at the band and VCTRL, with its loads."""
    circuit = vco_bench.bench_circuit(band, vctrl, loads + probe_lines())
    result = spice.run("tank_source", circuit, f"tran {TUNING_STEP:.6g} {PROBE_STOP:.6e} 0 {TUNING_STEP:.6g}",
                       ["v(vp)", "v(vn)"], options="method=trap", includes=includes)
    return source_ohms(result["scale"], result["v(vp)"] - result["v(vn)"])


# capacitance on VCTRL besides the filter

def ramp_ends(voltages):
    return min(voltages) - RAMP_LEAD, max(voltages) + RAMP_LEAD


def ramp_stop(voltages):
    """End of the ramp's run: on the way down, once VCTRL is RAMP_TAIL below the lowest point's fit span."""
    low, high = ramp_ends(voltages)
    return RAMP_SETTLE + (2 * high - low - (min(voltages) - RAMP_FIT_SPAN - RAMP_TAIL)) / RAMP_RATE


def ramp_circuit(band, voltages, loads):
    """The oscillator's deck with VCTRL held below the points while the tank starts, then ramped up past them and
    back; returns the deck and its stop time."""
    low, high = ramp_ends(voltages)
    ramp = (high - low) / RAMP_RATE
    source = (f"vctrl vctrl 0 pwl(0 {low:.4f} {RAMP_SETTLE:.6e} {low:.4f} {RAMP_SETTLE + ramp:.6e} {high:.4f} "
              f"{RAMP_SETTLE + 2 * ramp:.6e} {low:.4f})")
    circuit, count = re.subn(r"^vctrl vctrl 0 .*$", source, vco_bench.bench_circuit(band, low, loads), flags=re.M)
    if count != 1:
        raise MeasurementError(f"the oscillator's deck holds {count} VCTRL sources, not one")
    return circuit, ramp_stop(voltages)


def ramp_capacitance(time, vctrl, current, tank, voltages, settle=RAMP_SETTLE, span=RAMP_FIT_SPAN):
    """Capacitance at each of voltages from a ramp up and back down: the slope of the charge that has entered
    VCTRL against VCTRL within +-span, on each ramp, and the mean of the two, which cancels a steady leak and
    the lag of the varactor gates' bias. The charge and VCTRL are read at the tank's rising crossings, once a
    cycle at the same phase, so the tank's ripple on the charge drops out."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.ndim != 1 or any(trace.shape != time.shape for trace in (vctrl, current, tank)) or time.size < 100:
        raise MeasurementError("the ramp's record is too short or its vectors differ in length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(current)) and np.all(np.isfinite(tank))):
        raise MeasurementError("the ramp's record holds NaN or inf")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    crossings = measure.crossings(time, tank, 0.0, "rise")
    crossings = crossings[crossings > settle]
    if crossings.size < 100:
        raise MeasurementError(f"the tank crosses zero {crossings.size} times during the ramp: it is not running")
    charge = np.interp(crossings, time, charge)
    level = np.interp(crossings, time, vctrl)
    turn = time[int(np.argmax(vctrl))]
    ramps = {"up": crossings <= turn, "down": crossings >= turn}
    capacitance = {}
    for point in voltages:
        slopes = []
        for name, on_ramp in ramps.items():
            near = on_ramp & (np.abs(level - point) <= span)
            if np.count_nonzero(near) < 20 or np.ptp(level[near]) < 1.8 * span:
                raise MeasurementError(f"the {name} ramp does not cover {point:.3f} V +-{span * 1e3:.0f} mV")
            slopes.append(float(np.polyfit(level[near], charge[near], 1)[0]))
        if min(slopes) <= 0:
            raise MeasurementError(f"VCTRL's charge does not rise with its voltage at {point:.3f} V")
        if abs(slopes[0] - slopes[1]) > RAMP_AGREEMENT * np.mean(slopes):
            raise MeasurementError(f"the ramps up and down read {slopes[0] * 1e12:.3f} and {slopes[1] * 1e12:.3f} pF "
                                   f"at {point:.3f} V")
        capacitance[point] = float(np.mean(slopes))
    return capacitance


def measure_oscillator_capacitance(band, voltages, loads, includes):
    """The oscillator's capacitance at VCTRL, with the tank running on its loads, at each of voltages."""
    circuit, stop = ramp_circuit(band, voltages, loads)
    vectors = ["v(vctrl)", "i(vctrl)", "v(vp)", "v(vn)"]
    result = spice.run("vctrl_ramp", circuit, f"tran {TUNING_STEP:.6g} {stop:.6e} 0 {TUNING_STEP:.6g}", vectors,
                       options="method=trap", includes=includes)
    # i(vctrl) flows from the source's positive pin through it, so the current into VCTRL is its negative
    return ramp_capacitance(result["scale"], result["v(vctrl)"], -result["i(vctrl)"],
                            result["v(vp)"] - result["v(vn)"], voltages)


def pump_load_deck(vctrl):
    """Both pumps off on VCTRL, as the leakage deck holds them, with the wire of lulsa_top and without the filter,
    from a source with an AC part."""
    lines = leakage_deck(vctrl, spice.vdd() / 4).splitlines()
    kept = [line for line in lines if not line.startswith(("xfilter ", "vhold "))]
    if len(lines) - len(kept) != 2:
        raise MeasurementError("the leakage deck no longer holds one filter and one VCTRL source")
    return "\n".join(kept + ["cw_vctrl vctrl 0 20f", f"vhold vctrl 0 dc {vctrl:.4f} ac 1"])


def measure_pump_capacitance(voltages):
    """The pumps' and wire's capacitance at VCTRL at each of voltages, from their admittance near the loop band."""
    vectors = ["real(i(vhold))", "imag(i(vhold))"]
    analysis = f"ac lin 3 {PUMP_AC_HZ[0]:g} {PUMP_AC_HZ[1]:g}"
    folder = spice.work_folder()
    files = [folder / f"pump_load_{index}.dat" for index in range(len(voltages) - 1)]
    steps = []
    for index, vctrl in enumerate(voltages):
        if index:
            steps.append(f"alter vhold dc = {vctrl:.4f}")
        steps.append(analysis)
        if index < len(voltages) - 1:
            files[index].unlink(missing_ok=True)
            steps.append(f"wrdata {files[index].name} " + " ".join(vectors))
    last = spice.run("pump_load", pump_load_deck(voltages[0]), "\n".join(steps), vectors)
    results = [spice.read_columns(path, vectors) for path in files] + [last]
    return {vctrl: pump_capacitance(result["scale"], -result["real(i(vhold))"] - 1j * result["imag(i(vhold))"])
            for vctrl, result in zip(voltages, results)}


def pump_capacitance(frequency, admittance):
    """Mean of Im(Y) / omega; refuses a load that is not mostly capacitive."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size == 0 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise MeasurementError("the pumps' admittance is not usable")
    capacitance = admittance.imag / (2 * np.pi * frequency)
    if np.any(capacitance <= 0) or np.any(np.abs(admittance.real) > np.abs(admittance.imag)):
        raise MeasurementError("the pumps' load on VCTRL is not capacitive")
    return float(np.mean(capacitance))


# loop filter

def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c2 + 1 / (r + 1 / (s * c1))


def fit_filter(frequency, impedance):
    """R, C1 and C2 of R in series with C1, both across C2, from the filter's impedance, by least squares."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 4 or not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasurementError("the filter's impedance is not usable")
    admittance = 1 / impedance
    if not np.all(np.isfinite(admittance)):
        raise MeasurementError("the filter's impedance is not usable")
    omega = 2 * np.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1 / admittance[-1].real
    guess = np.log([r, max(total - c2, c2), c2])

    def residual(parameters):
        model = filter_admittance(frequency, *np.exp(parameters))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, guess, x_scale=1.0)
    r, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(residual(fit.x))) > 0.02:
        raise MeasurementError("the filter's impedance does not fit R, C1 and C2 within 2%")
    return float(r), float(c1), float(c2)


def measure_filter(vctrl):
    supply = spice.vdd()
    circuit = with_bias([
        f"vdd vdd 0 {supply}",
        "xfilter vctrl 0 vsearch vdd 0 loop_filter",
        "* a 1 gohm bias path, removed from the admittance before the fit",
        f"rbias vctrl bias {FILTER_BIAS_OHMS:g}",
        f"vbias bias 0 {vctrl:.4f}",
        "iac 0 vctrl dc 0 ac 1",
    ])
    result = spice.run("filter_ac", circuit, f"ac dec 10 {FILTER_START_HZ:g} {FILTER_STOP_HZ:g}",
                       ["real(v(vctrl))", "imag(v(vctrl))"])
    frequency = result["scale"]
    impedance = result["real(v(vctrl))"] + 1j * result["imag(v(vctrl))"]
    admittance = 1 / impedance - 1 / FILTER_BIAS_OHMS
    return fit_filter(frequency, 1 / admittance)


# helper pump

def helper_deck(up):
    supply = spice.vdd()
    high, low = (supply, 0) if up else (0, supply)
    return with_bias([
        f"vdd vdd 0 {supply}",
        f"vup up 0 {high}",
        f"vupb upb 0 {low}",
        f"vdn dn 0 {low}",
        f"vdnb dnb 0 {high}",
        f"ven en 0 {supply}",
        "xpump up upb dn dnb en ibias_cp out vdd 0 cp_helper",
        "vout out 0 0.9",
    ])


def helper_sweep(up):
    """OUT against the current that the pump drives into it, with UP (or DN) held on; UP lowers OUT, so it sinks."""
    result = spice.run(f"helper_{'up' if up else 'dn'}", helper_deck(up), f"dc vout 0 {spice.vdd()} {HELPER_STEP_V}",
                       ["i(vout)"])
    # i(vout) flows into the source's positive pin, so it is the current that the pump drives into OUT
    return result["scale"], result["i(vout)"]


def helper_curve(levels, up, down_levels, down):
    """The model's table of the helper's current magnitudes against OUT, from the UP and DN sweeps. A current that
    has turned at a rail, where the pump no longer drives OUT its way, is taken as none."""
    levels, up, down_levels, down = (np.asarray(values, dtype=float) for values in (levels, up, down_levels, down))
    if levels.ndim != 1 or levels.size < 2 or up.shape != levels.shape or not np.array_equal(levels, down_levels) \
            or down.shape != levels.shape:
        raise MeasurementError("the helper's UP and DN sweeps do not share one list of levels")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the helper's sweeps hold a value that is not finite or a level out of order")
    return {"vctrl_v": levels.tolist(), "up_a": np.clip(-up, 0, None).tolist(),
            "down_a": np.clip(down, 0, None).tolist()}


def leakage_deck(vctrl, hold):
    supply = spice.vdd()
    return with_bias([
        f"vdd vdd 0 {supply}",
        "* both pumps off: no pulse, helper disabled; the hold nodes at the sampler's bias",
        f"vhp hp 0 {hold:.4f}",
        f"vhn hn 0 {hold:.4f}",
        "vpulse pulse 0 0",
        f"vpulseb pulseb 0 {supply}",
        "xgm hp hn pulse pulseb ibias_gm vctrl vdd 0 gm_pump",
        "vup up 0 0",
        f"vupb upb 0 {supply}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {supply}",
        "xcp up upb dn dnb 0 ibias_cp vctrl vdd 0 cp_helper",
        "xfilter vctrl 0 vsearch vdd 0 loop_filter",
        f"vhold vctrl 0 {vctrl:.4f}",
    ])


def measure_leakage(vctrl):
    """Current that leaves VCTRL with both pumps off and the preset open (positive lowers VCTRL)."""
    hold = spice.vdd() / 4
    result = spice.run("leakage", leakage_deck(vctrl, hold), f"dc vhold {vctrl:.4f} {vctrl:.4f} 0.1", ["i(vhold)"])
    # i(vhold) is the current that the blocks push into VCTRL and the source takes away
    return -finite("leakage", result["i(vhold)"][-1])


# divide chain

def divider_circuit(tank):
    amplitude, common = tank
    supply = spice.vdd()
    return with_bias([
        f"vdd vdd 0 {supply}",
        f"vtp tp 0 sin({common:.6g} {amplitude / 2:.6g} {TARGET_HZ} 0 0 0)",
        f"vtn tn 0 sin({common:.6g} {-amplitude / 2:.6g} {TARGET_HZ} 0 0 0)",
        f"rtp tp vp {detector.TANK_SOURCE_OHMS}",
        f"rtn tn vn {detector.TANK_SOURCE_OHMS}",
        *divider_bench.chain_lines(),
        "* the scl stages start from an imbalance, since a noiseless simulation would leave them balanced",
        ".ic v(div2p)=1.45 v(div2n)=1.25 v(div4p)=1.7 v(div4n)=1.5",
    ])


def last_crossing(time, signal, level, edge_time, kinds):
    crossings = np.sort(np.concatenate([measure.crossings(time, signal, level, kind) for kind in kinds]))
    earlier = crossings[crossings < edge_time]
    if earlier.size == 0:
        raise MeasurementError(f"no input crossing before the edge at {edge_time * 1e9:.3f} ns")
    return float(earlier[-1])


def chain_delay(time, traces, supply):
    """Tank crossing to FB125's last rising edge, summed stage by stage back from FB125.

    Each stage's edge is taken from the last crossing of its input that can trigger it, so a stage delay must
    stay below the input's spacing of such crossings; a longer one is refused.
    """
    # input, its threshold, the input edges that trigger the stage, their spacing
    stages = [
        ("div16", supply / 2, ("rise",), 4e-9),
        ("div8", supply / 2, ("rise",), 2e-9),
        ("div4", supply / 2, ("rise",), 1e-9),
        ("div4d", 0.0, ("rise", "fall"), 0.5e-9),
        ("div2d", 0.0, ("rise", "fall"), 0.25e-9),
        ("vd", 0.0, ("rise", "fall"), 0.125e-9),
    ]
    rises = measure.crossings(time, traces["fb125"], supply / 2, "rise")
    if rises.size == 0:
        raise MeasurementError("FB125 never rose")
    edge = float(rises[-1])
    total = 0.0
    for name, level, kinds, spacing in stages:
        earlier = last_crossing(time, traces[name], level, edge, kinds)
        if edge - earlier >= 0.8 * spacing:
            raise MeasurementError(f"the stage after {name} takes {(edge - earlier) * 1e12:.0f} ps, too near "
                                   f"its input's {spacing * 1e12:.0f} ps")
        total += edge - earlier
        edge = earlier
    return total


def measure_divider_delay(tank):
    vectors = ["v(vp)", "v(vn)", "v(div2p)", "v(div2n)", "v(div4p)", "v(div4n)", "v(div4)", "v(div8)",
               "v(div16)", "v(fb125)"]
    result = spice.run("divider_delay", divider_circuit(tank), f"tran {DIVIDER_STEP} {DIVIDER_STOP} 0 {DIVIDER_STEP}",
                       vectors, options="method=trap")
    traces = {
        "vd": result["v(vp)"] - result["v(vn)"],
        "div2d": result["v(div2p)"] - result["v(div2n)"],
        "div4d": result["v(div4p)"] - result["v(div4n)"],
        "div4": result["v(div4)"],
        "div8": result["v(div8)"],
        "div16": result["v(div16)"],
        "fb125": result["v(fb125)"],
    }
    return chain_delay(result["scale"], traces, spice.vdd())


# preset

def package_constant(name, path=PACKAGE):
    match = re.search(rf"\b{name}\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not match:
        raise MeasurementError(f"{name} is not in {path}")
    return int(match.group(1))


def first_window():
    """PRESET's rise to the first search window's opening and closing, in seconds."""
    opening = (package_constant("PRESET_CYCLES") + model.sequence.SEARCH_START_CYCLES) * CLK_REF2_PERIOD
    return opening, opening + package_constant("WINDOW_CYCLES") * CLK_REF2_PERIOD


def settling_figures(time, vctrl, vsearch, rise, opening, closing):
    """VCTRL less VSEARCH at the window's opening, and the time constant of the settling over the window.

    The preset settles in two steps, VCTRL at once and C1 through the zero resistor, so the time constant is
    taken from the error's logarithmic slope across the window. An error already under a millivolt at the
    window's close gives the time to reach a millivolt over the logarithm of the start's share of it.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(vctrl, dtype=float) - np.asarray(vsearch, dtype=float)
    if time[-1] < rise + closing:
        raise MeasurementError("the preset run ends before the first window closes")
    start = abs(float(np.interp(rise, time, error)))
    at_opening = float(np.interp(rise + opening, time, error))
    at_closing = float(np.interp(rise + closing, time, error))
    if start < 1e-3:
        raise MeasurementError("VCTRL starts at VSEARCH")
    if abs(at_closing) >= 1e-3:
        if abs(at_opening) <= abs(at_closing) or at_opening * at_closing <= 0:
            raise MeasurementError("VCTRL does not approach VSEARCH over the first window")
        return at_opening, float((closing - opening) / math.log(at_opening / at_closing))
    after = (time >= rise) & (np.abs(error) < 1e-3)
    settled = time[np.argmax(after)]
    return at_opening, float((settled - rise) / math.log(start / 1e-3))


def measure_preset():
    supply = spice.vdd()
    opening, closing = first_window()
    circuit = with_bias([
        f"vdd vdd 0 {supply}",
        "xfilter vctrl preset vsearch vdd 0 loop_filter",
        f"vpreset preset 0 pwl(0 0 {PRESET_RISE:.6e} 0 {PRESET_RISE + 100e-12:.6e} {supply})",
        "cw_vctrl vctrl 0 20f",
        "* the filter starts discharged",
        ".ic v(vctrl)=0 v(xfilter.vc)=0",
    ])
    stop = PRESET_RISE + closing + PRESET_STEP
    result = spice.run("preset", circuit, f"tran {PRESET_STEP / 10:.6g} {stop:.6e} 0 {PRESET_STEP:.6g}",
                       ["v(vctrl)", "v(vsearch)"], options="method=trap")
    return settling_figures(result["scale"], result["v(vctrl)"], result["v(vsearch)"], PRESET_RISE, opening, closing)


# detector

def sweep_delays(skew, dense=DENSE_PS, coarse=COARSE_PS):
    """Tank delays after the clock's fall for the two sweep runs, together one VCO period of phase error.

    The first run holds the dense points around the lock point, rising to zero and then falling from the top,
    the coarse ones above them, and HOLD_CYCLES cycles at HOLD_PS after a jump back; the second the rest,
    rising through half a period. The jumps let the sampler's memory be told from the characteristic's shape.
    """
    period_ps = 1e12 / TARGET_HZ
    top = max(coarse)
    middle = [value for value in coarse if value <= top / 2 + 1e-9]
    rising = sorted(value for value in dense if value <= 0)
    falling = sorted((value for value in dense if value > 0), reverse=True)
    first = rising + falling + middle + [HOLD_PS] * HOLD_CYCLES
    rest = [value for value in coarse if value not in middle]
    second = rest + [period_ps / 2] + [period_ps - value for value in sorted(coarse, reverse=True)]
    return np.array(first) * 1e-12 + skew, np.array(second) * 1e-12 + skew


# sampler's memory. The hold capacitor shares charge with the 300 fF coupling capacitor at the start of each
# track, and the coupling recovers through 130 kohm over several cycles, so each cycle's charge is the
# characteristic's plus a carried part m: m[k] = decay m[k-1] + share (Q[k-1] - Q[k]), with Q the
# characteristic's charge. Over the dense points and the held ones the characteristic is taken as a polynomial
# of fifth order in the tank source's phase (a cubic left a bias of 0.015 in decay), and the cycles between them
# carry the memory on.

MEMORY_DECAY_GRID = np.linspace(0.30, 0.98, 69)
MEMORY_SHARE_GRID = np.linspace(0.0, 0.6, 61)
MEMORY_DECAY_MAX = 0.985
MEMORY_SHARE_MAX = 0.8
MEMORY_ORDER = 5


def carried_charge(charge, decay, share):
    """The carried part of each cycle's charge, from none at the first cycle, and the rate at which the first
    cycle's own carried part fades, both from the measured charges alone:
    m[k] (1 - share) = (decay - share) m[k-1] + share (q[k-1] - q[k])."""
    charge = np.asarray(charge, dtype=float)
    fade = (decay - share) / (1 - share)
    weight = share / (1 - share)
    carried = np.zeros(charge.size)
    for k in range(1, charge.size):
        carried[k] = fade * carried[k - 1] + weight * (charge[k - 1] - charge[k])
    return carried, fade


def memory_residual(errors_ps, charges_fc, near, decay, share):
    """Residual (fC) of the polynomial characteristic at the near cycles with the memory taken off, the
    polynomial's coefficients and the first cycle's carried charge (fC)."""
    carried, fade = carried_charge(charges_fc, decay, share)
    basis = np.column_stack([errors_ps ** power for power in range(MEMORY_ORDER + 1)]
                            + [fade ** np.arange(errors_ps.size)])
    coefficients, *_ = np.linalg.lstsq(basis[near], (charges_fc - carried)[near], rcond=None)
    return (charges_fc - carried - basis @ coefficients)[near], coefficients[:-1], coefficients[-1]


def fit_memory(errors, charges, near):
    """decay, share, the first cycle's carried charge (C), the characteristic's charge at zero phase error (C)
    and the fit's rms residual (C), from a run's cycles in the order that they ran; near marks the cycles on
    which the characteristic is a polynomial."""
    errors_ps = np.asarray(errors, dtype=float) * 1e12
    charges_fc = np.asarray(charges, dtype=float) * 1e15
    near = np.asarray(near, dtype=bool)
    if errors_ps.ndim != 1 or errors_ps.shape != charges_fc.shape or errors_ps.shape != near.shape:
        raise MeasurementError("the memory fit's phases, charges and marks differ in length")
    if np.count_nonzero(near) < 12:
        raise MeasurementError("the memory fit needs at least twelve cycles near the instant")
    if not (np.all(np.isfinite(errors_ps)) and np.all(np.isfinite(charges_fc))):
        raise MeasurementError("the memory fit's cycles hold NaN or inf")
    if np.ptp(charges_fc[near]) <= 0:
        raise MeasurementError("the charge does not change over the cycles near the instant")

    def cost(point):
        return float(np.sum(memory_residual(errors_ps, charges_fc, near, *point)[0] ** 2))

    start = min(((decay, share) for decay in MEMORY_DECAY_GRID for share in MEMORY_SHARE_GRID), key=cost)
    fit = least_squares(lambda point: memory_residual(errors_ps, charges_fc, near, *point)[0], start,
                        bounds=([0.0, 0.0], [MEMORY_DECAY_MAX, MEMORY_SHARE_MAX]))
    decay, share = (float(value) for value in fit.x)
    if decay >= MEMORY_DECAY_MAX - 1e-3 or share >= MEMORY_SHARE_MAX - 1e-3:
        raise MeasurementError(f"the memory fit ran to its bound (decay {decay:.3f}, share {share:.3f})")
    residual, polynomial, first = memory_residual(errors_ps, charges_fc, near, decay, share)
    return {"decay": decay, "share": share, "start_c": float(first) * 1e-15, "zero_c": float(polynomial[0]) * 1e-15,
            "residual_c": float(np.sqrt(np.mean(residual ** 2))) * 1e-15}


def static_charges(charges, decay, share, start_c):
    """The characteristic's charge of each cycle, the carried part taken off, with start_c carried at the first."""
    carried, fade = carried_charge(charges, decay, share)
    return np.asarray(charges, dtype=float) - carried - start_c * fade ** np.arange(len(carried))


def settled_start(first_charge, decay, share, zero_c, settle_cycles=detector.SETTLE_CYCLES):
    """The carried charge at a run's first measured cycle, after settle_cycles cycles at its phase.

    The run starts with the hold capacitor and coupling at rest, as a sample at zero phase error leaves them,
    so the first cycle carries share (zero_c - Q), which fades at decay a cycle.
    """
    carry = share * decay ** settle_cycles
    static = (first_charge - carry * zero_c) / (1 - carry)
    return first_charge - static


def measure_skew(tank):
    """The clock fall to the effective sampling instant, where the held HP-HN is zero, by false position.

    Each step is one run with the tank placed from the calibration run's lag; the pin crossing is read from
    the run itself, and the instant is interpolated between the last two steps that straddle zero.

    The calibration run is the step at its own pin delay, so when that delay lies inside the bracket it
    replaces the end on its side of the zero (HP-HN falls as the tank comes later) and is not run again.
    """
    state = detector.calibration(tank)
    steps = []

    def held_of(result, fall):
        return detector.window_mean(result["scale"], result["v(hp)"] - result["v(hn)"], fall + 0.5e-9, fall + 3.5e-9)

    calibrated = state["result"]
    calibration_delay = detector.tank_delay(calibrated["scale"], calibrated["v(vp)"], calibrated["v(vn)"], state["fall"])
    calibration_ps = calibration_delay * 1e12
    calibration_held = held_of(calibrated, state["fall"])

    def held(delay_ps):
        if delay_ps == calibration_ps:
            steps.append((calibration_delay, calibration_held))
            return calibration_held
        crossing = state["fall"] + delay_ps * 1e-12 - state["lag"]
        result, fall, delay = detector.simulate(f"skew_{delay_ps:+.3f}ps", crossing, tank,
                                                after_fall=SKEW_RUN_AFTER_FALL)
        value = held_of(result, fall)
        steps.append((delay, value))
        return value

    low, high = SKEW_BRACKET_PS
    if low < calibration_ps < high:
        low, high = (calibration_ps, high) if calibration_held > 0 else (low, calibration_ps)
    measure.false_position_zero(held, low, high, SKEW_TOLERANCE_PS)
    return straddled_zero(steps)


def straddled_zero(steps):
    """Where a line through the last two (x, y) steps of opposite sign crosses zero."""
    for index in range(len(steps) - 1, 0, -1):
        later = steps[index]
        for earlier in steps[index - 1::-1]:
            if earlier[1] * later[1] < 0:
                (x1, y1), (x2, y2) = earlier, later
                return float(x1 - y1 * (x2 - x1) / (y2 - y1))
            if earlier[1] == 0:
                return float(earlier[0])
    raise MeasurementError("the held difference never changed sign")


def characteristic(pool, tank, vctrl, skew):
    """The detector's characteristic with the sampler's memory taken off, its pulse width and the memory."""
    halves = sweep_delays(skew)
    jobs = [pool.submit(detector.sweep, f"characteristic_{index}", delays, tank, vctrl, skew)
            for index, delays in enumerate(halves)]
    parts = [job.result() for job in jobs]
    return memoryless(parts, halves[0] - skew) + (parts[0][3],)


def memoryless(parts, requested, held=HOLD_CYCLES):
    """Phase and static charge, in order of phase, and the memory, from the two sweep runs' (errors, charges)
    in the order that they ran and the first run's phases as the tank source set them. The memory is fitted
    on the first run's cycles near the instant; the held cycles at its end and a jump into the dense points
    leave the characteristic."""
    (first_errors, first_charges), (second_errors, second_charges) = (part[:2] for part in parts)
    requested = np.asarray(requested, dtype=float)
    if requested.shape != first_errors.shape or first_errors.size <= held:
        raise MeasurementError("the first run's cycles do not match the phases that it was given")
    jump = np.abs(np.diff(requested, prepend=requested[0])) > JUMP_PS * 1e-12
    dense = np.abs(requested) <= max(DENSE_PS) * 1e-12 * (1 + 1e-6)
    memory = fit_memory(requested, first_charges, dense & ~jump)
    decay, share = memory["decay"], memory["share"]
    start = settled_start(second_charges[0], decay, share, memory["zero_c"])
    kept = ~(dense & jump)
    kept[first_errors.size - held:] = False
    phase = np.concatenate([first_errors[kept], second_errors])
    charge = np.concatenate([static_charges(first_charges, decay, share, memory["start_c"])[kept],
                             static_charges(second_charges, decay, share, start)])
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) <= 0):
        raise MeasurementError("two points of the characteristic landed on the same phase")
    return phase, charge, memory


def slope_and_range(phase, charge, span=2e-12):
    """Charge slope at the lock point (C/s) from a fit over +-span, and the span of phase around the lock point
    over which the charge stays within 20% of that line."""
    phase = np.asarray(phase)
    charge = np.asarray(charge)
    falling = np.nonzero((charge[:-1] > 0) & (charge[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasurementError("the characteristic has no falling zero crossing")
    index = falling[np.argmin(np.abs(phase[falling]))]
    zero = phase[index] - charge[index] * (phase[index + 1] - phase[index]) / (charge[index + 1] - charge[index])
    near = np.abs(phase - zero) <= span + 1e-15
    if np.count_nonzero(near) < 3:
        raise MeasurementError("too few points near the lock point for the slope")
    slope = float(np.polyfit(phase[near] - zero, charge[near], 1)[0])
    line = slope * (phase - zero)
    good = np.abs(charge - line) <= 0.2 * np.abs(line) + 1e-18
    low = high = int(np.argmin(np.abs(phase - zero)))
    while low > 0 and good[low - 1]:
        low -= 1
    while high < phase.size - 1 and good[high + 1]:
        high += 1
    return slope, float(zero), float(phase[high] - phase[low])


# the corner

def build_corner(values):
    names = {item.name for item in fields(Corner)}
    return Corner(**{key: value for key, value in values.items() if key in names})


def measure_corner(lock_only=False):
    """Every figure the loop model takes, measured at this corner; the pool holds two ngspice runs at most.

    With lock_only, as the loop bench needs, only the band that the search ends on gets its whole tuning
    curve. The others are run at VSEARCH alone for the search, and the corner's tuning holds that band as band 0,
    so it serves the step response and the linear limits but not the search or cold start.
    """
    supply = spice.vdd()
    loads = vco_bench.tank_loads("blocks")
    includes = vco_bench.load_includes("blocks")

    with ThreadPoolExecutor(WORKERS) as pool:
        vsearch = measure_vsearch()
        voltages = tuning_voltages(vsearch)
        searched = voltages if not lock_only else [round(vsearch, 4)]
        tuning_jobs = {band: pool.submit(tuning_runs, band, searched, loads, includes) for band in BANDS}
        helper_jobs = [pool.submit(helper_sweep, up) for up in (True, False)]
        preset_job = pool.submit(measure_preset)
        runs = {band: job.result() for band, job in tuning_jobs.items()}

        vsearch_hz = {band: next(run["frequency"] for run in runs[band] if run["vctrl"] == round(vsearch, 4))
                      for band in BANDS}
        band = search_band(vsearch_hz)
        kept = kept_bands(vsearch_hz) if lock_only else list(BANDS)
        if lock_only:
            # a point's run does not depend on the runs before it in the same ngspice process, so the kept
            # curves match the model bench's with the VSEARCH point taken from the search's runs
            rest = [vctrl for vctrl in voltages if vctrl not in searched]
            curve_jobs = {b: pool.submit(tuning_runs, b, rest, loads, includes) for b in kept}
            runs = {b: sorted(runs[b] + job.result(), key=lambda run: run["vctrl"]) for b, job in curve_jobs.items()}
        estimate = lock_point(runs[band])
        kv_voltages = kv_points(estimate["vctrl"], voltages)
        runs[band] += pool.submit(tuning_runs, band, kv_voltages, loads, includes).result()
        runs[band].sort(key=lambda run: run["vctrl"])
        lock = lock_point(runs[band])
        near = [run for run in runs[band] if run["vctrl"] in kv_voltages]
        kv = (near[1]["frequency"] - near[0]["frequency"]) / (near[1]["vctrl"] - near[0]["vctrl"])
        tank = (round(lock["amplitude"], 4), round(lock["common"], 4))
        upper = band + 1 if band < BANDS[-1] else band
        step = vsearch_hz[upper] - vsearch_hz[upper - 1]
        window_low, window_high, window_start, window_stop = kv_window(runs[band], vsearch, step)
        # the lock window's ends serve the rows' spread, which a lock-only corner leaves out
        at_vctrl = [lock["vctrl"]] if lock_only else [lock["vctrl"], window_start, window_stop]

        filter_job = pool.submit(measure_filter, lock["vctrl"])
        divider_job = pool.submit(measure_divider_delay, tank)
        source_job = pool.submit(measure_source_ohms, band, lock["vctrl"], loads, includes)
        leakage_job = pool.submit(measure_leakage, lock["vctrl"])
        oscillator_job = pool.submit(measure_oscillator_capacitance, band, at_vctrl, loads, includes)
        pump_job = pool.submit(measure_pump_capacitance, at_vctrl)
        skew = pool.submit(measure_skew, tank).result()
        phase, charge, memory, pulse_width = characteristic(pool, tank, lock["vctrl"], skew)
        r, c1, c2 = filter_job.result()
        (levels, up_curve), (down_levels, down_curve) = (job.result() for job in helper_jobs)
        up = finite("helper current", np.interp(lock["vctrl"], levels, up_curve))
        down = finite("helper current", np.interp(lock["vctrl"], down_levels, down_curve))
        preset_error, preset_tau = preset_job.result()
        divider_delay = divider_job.result()
        tank_source = source_job.result()
        leakage = leakage_job.result()
        oscillator_capacitance = oscillator_job.result()
        pump_capacitance = pump_job.result()

    curves = {b: ([float(run["vctrl"]) for run in runs[b]], [float(run["frequency"]) for run in runs[b]]) for b in kept}
    tuning = renumbered(curves, kept)
    slope, zero, linear_range = slope_and_range(phase, charge)
    capacitance = {vctrl: oscillator_capacitance[vctrl] + pump_capacitance[vctrl] for vctrl in at_vctrl}
    amplitude = amplitude_at(runs[band], at_vctrl)
    window = [] if lock_only else [
        {"name": name, "vctrl_v": vctrl, "amplitude_v": amplitude[vctrl], "vctrl_capacitance_f": capacitance[vctrl]}
        for name, vctrl in (("window_low", window_start), ("window_high", window_stop))]
    values = {
        "name": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "r_ohm": r, "c1_f": c1, "c2_f": c2,
        "tuning": tuning,
        "amplitude_v": lock["amplitude"],
        "detector_phase_s": phase,
        "detector_charge_c": charge,
        "helper_current_a": (abs(up) + abs(down)) / 2,
        "helper_curve": helper_curve(levels, up_curve, down_levels, down_curve),
        "divider_delay_s": divider_delay,
        "vsearch_v": vsearch,
        "preset_tau_s": preset_tau,
        "pulse_width_s": pulse_width,
        "vctrl_start_v": 0.0,
        "hold_leakage_a": leakage,
        "vctrl_capacitance_f": capacitance[lock["vctrl"]],
        "memory_decay": memory["decay"],
        "memory_share": memory["share"],
        "lock_window": window,
        "extra": {
            "band": band,
            "lock_vctrl_v": lock["vctrl"],
            "kv_hz_per_v": kv,
            "kv_window_hz_per_v": (-window_high, -window_low),
            "lock_window_v": (window_start, window_stop),
            "amplitude_v": lock["amplitude"],
            "common_mode_v": lock["common"],
            "tank_source_ohms": tank_source,
            "sample_skew_s": skew,
            "pulse_width_s": pulse_width,
            "preset_error_v": preset_error,
            "helper_up_a": up,
            "helper_down_a": down,
            "detector_slope_c_per_s": slope,
            "detector_zero_s": zero,
            "linear_range_s": linear_range,
            "vsearch_hz": vsearch_hz,
            "tuning_bands": kept,
            "supply_v": supply,
            "oscillator_capacitance_f": oscillator_capacitance[lock["vctrl"]],
            "pump_capacitance_f": pump_capacitance[lock["vctrl"]],
            "memory_residual_c": memory["residual_c"],
        },
    }
    return build_corner(values)


def measured_figures(corner):
    extra = corner.extra
    figures = {
        "band": extra["band"],
        "vsearch_v": corner.vsearch_v,
        "vctrl_lock_v": extra["lock_vctrl_v"],
        "kv_mhz_per_v": extra["kv_hz_per_v"] / 1e6,
        "kv_window_high_mhz_per_v": extra["kv_window_hz_per_v"][0] / 1e6,
        "kv_window_low_mhz_per_v": extra["kv_window_hz_per_v"][1] / 1e6,
        "lock_window_low_v": extra["lock_window_v"][0],
        "lock_window_high_v": extra["lock_window_v"][1],
        "amplitude_v": corner.amplitude_v,
        "common_mode_v": extra["common_mode_v"],
        "tank_source_ohms": extra["tank_source_ohms"],
        "sample_skew_ps": extra["sample_skew_s"] * 1e12,
        "pulse_width_ns": extra["pulse_width_s"] * 1e9,
        "slope_fc_per_ps": extra["detector_slope_c_per_s"] * 1e15 / 1e12,
        "detector_zero_ps": extra["detector_zero_s"] * 1e12,
        "linear_range_ps": extra["linear_range_s"] * 1e12,
        "r_kohm": corner.r_ohm / 1e3,
        "c1_pf": corner.c1_f * 1e12,
        "c2_pf": corner.c2_f * 1e12,
        "helper_ua": corner.helper_current_a * 1e6,
        "helper_up_ua": extra["helper_up_a"] * 1e6,
        "helper_down_ua": extra["helper_down_a"] * 1e6,
        "divider_delay_ns": corner.divider_delay_s * 1e9,
        "preset_error_mv": extra["preset_error_v"] * 1e3,
        "preset_tau_ns": corner.preset_tau_s * 1e9,
        "hold_leakage_na": corner.hold_leakage_a * 1e9,
        "vctrl_capacitance_pf": corner.vctrl_capacitance_f * 1e12,
        "oscillator_capacitance_pf": extra["oscillator_capacitance_f"] * 1e12,
        "pump_capacitance_pf": extra["pump_capacitance_f"] * 1e12,
        "memory_decay": corner.memory_decay,
        "memory_share": corner.memory_share,
        "memory_residual_fc": extra["memory_residual_c"] * 1e15,
    }
    for point in corner.lock_window:
        figures[f"{point['name']}_amplitude_v"] = point["amplitude_v"]
        figures[f"{point['name']}_capacitance_pf"] = point["vctrl_capacitance_f"] * 1e12
    return figures


def loop_figures(corner):
    """The model's rows, each case's figures and the linear loop's beside them, and the loop gain against the
    plan's, at the fitted gain."""
    package = model.read_package(PACKAGE)
    figures = model.model_figures(corner, package, [spice.corner_files()[1]], COIL_MM2)
    fitted = model.linear(corner)
    low, high = model.linear_limits_s(corner)
    figures.update({
        "phase_margin_deg": fitted["phase_margin_deg"],
        "k_ua_per_rad": fitted["k_a_per_rad"] * 1e6,
        "k_kv_of_plan": fitted["k_a_per_rad"] * abs(fitted["kv_hz_per_v"]) / PLAN_K_KV,
        "centred_gain": model.centred_gain(corner),
        "model_linear_low_ps": low * 1e12,
        "model_linear_high_ps": high * 1e12,
    })
    return figures


def jitter_inputs(corner):
    """The noise runs at the corner's lock point, with what the estimate takes from the corner."""
    extra = corner.extra
    inputs = phase_noise.measure_noise(extra["band"], extra["lock_vctrl_v"], extra["common_mode_v"])
    inputs.update({
        "carrier_hz": TARGET_HZ,
        "reference_hz": REFERENCE_HZ,
        "duty": corner.pulse_width_s * REFERENCE_HZ,
        "amplitude_v": corner.amplitude_v,
        "reference_slew_v_per_s": spice.vdd() / detector.REFERENCE_EDGE,
    })
    return inputs


def loop_parameters(corner):
    fitted = model.linear(corner)
    return {
        "k_a_per_rad": fitted["k_a_per_rad"],
        "kvco_rad_per_s_per_v": 2 * math.pi * abs(fitted["kv_hz_per_v"]),
        "r_ohm": corner.r_ohm, "c1_f": corner.c1_f, "c2_f": corner.c2_f + corner.vctrl_capacitance_f,
    }


def jitter_figures(result):
    """The estimate's figures: jitter in all and by source, the free-running phase noise at 1 MHz."""
    jitter = result["jitter_s"]
    figures = {"jitter_ps": jitter["total"] * 1e12}
    for source in model.jitter.SOURCES:
        figures[f"jitter_fs_{source.replace(' ', '_')}"] = jitter[source] * 1e15
    frequency = result["frequency_hz"]
    at = np.array([1e6])
    figures["free_running_dbc_1mhz"] = 10 * math.log10(model.jitter.spectrum_at(at, frequency,
                                                                                    result["free_running"])[0] / 2)
    figures["isf_departure_pct"] = 100 * result["isf_departure"]
    figures["tail_pushing_ratio"] = result["pushing_ratio"]
    return figures


def phase_noise_json(result, corner_name):
    data = {
        "_note": "estimate from the loop model and .noise spectra, written by benches/model_bench.py",
        "corner": corner_name,
        "frequency_hz": result["frequency_hz"].tolist(),
        "output": {name: density.tolist() for name, density in result["output"].items()},
        "free_running": result["free_running"].tolist(),
        "jitter_s": result["jitter_s"],
        "oscillator_device_jitter_s": dict(sorted(result["device_jitter_s"].items(), key=lambda item: -item[1])),
        "tail_pushing_ratio": result["pushing_ratio"],
    }
    return json.dumps(data, indent=1) + "\n"


def main():
    corner = measure_corner()
    figures = measured_figures(corner)
    figures["measure_cpu_s"] = spice.children_cpu_s()
    (spice.work_folder() / "corner.json").write_text(model.corner_json(corner, "measured by benches/model_bench.py"))
    for name, value in figures.items():
        print(f"{name} = {finite(name, value):.6g}", flush=True)
    # cold start and relock are inf when the model never holds lock, which fails their rows as it should
    for name, value in loop_figures(corner).items():
        print(f"{name} = {float(value):.6g}", flush=True)

    # jitter, an estimate: ngspice's devices are silent in transient
    started = spice.children_cpu_s(), time.process_time()
    inputs = jitter_inputs(corner)
    (spice.work_folder() / "jitter_inputs.json").write_text(json.dumps(inputs) + "\n")
    result = model.jitter.estimate(inputs, loop_parameters(corner))
    (spice.work_folder() / "phase_noise.json").write_text(phase_noise_json(result, corner.name))
    jitter = jitter_figures(result)
    jitter["jitter_cpu_s"] = spice.children_cpu_s() - started[0] + time.process_time() - started[1]
    for name, value in jitter.items():
        print(f"{name} = {finite(name, value):.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, phase_noise.MeasurementError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
