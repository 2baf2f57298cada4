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

# detector characteristic, phase error against the effective sampling instant
DENSE_PS = tuple(range(-10, 11))
COARSE_PS = (15, 30, 45, 60, 75, 90, 105)
SKEW_BRACKET_PS = (-50.0, 30.0)
SKEW_TOLERANCE_PS = 0.5
# a skew run ends this long after the clock's nominal fall, once the held window has closed
SKEW_RUN_AFTER_FALL = 4.5e-9

# loop filter fit
FILTER_BIAS_OHMS = 1e9
FILTER_START_HZ = 1e4
FILTER_STOP_HZ = 1e9

# helper pump, divide chain, preset
HELPER_SWEEP = (0.4, 1.3, 0.05)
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
    start, stop, step = HELPER_SWEEP
    result = spice.run(f"helper_{'up' if up else 'dn'}", helper_deck(up), f"dc vout {start} {stop} {step}",
                       ["i(vout)"])
    # i(vout) flows into the source's positive pin, so it is the current that the pump drives into OUT
    return result["scale"], result["i(vout)"]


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
        "xdiva vp vn div2p div2n ibias_diva vdd 0 div2_scl_a",
        "xdivb div2p div2n div4p div4n ibias_divb vdd 0 div2_scl_b",
        "xlevel div4p div4n div4 vdd 0 cml2cmos",
        "xdiv8 div4 div8 vdd 0 div2_tspc",
        "xdiv16 div8 div16 vdd 0 div2_tspc",
        "xdiv32 div16 fb125 vdd 0 div2_tspc",
        "xfb2 fb125 clk_fb2 vdd 0 div2_tspc",
        "* the pfd's feedback input, with its reference input and enable held low",
        "xpfd 0 fb125 up upb dn dnb 0 vdd 0 pfd",
        "cw_vp vp 0 15f", "cw_vn vn 0 15f",
        "cw_div2p div2p 0 4f", "cw_div2n div2n 0 4f", "cw_div4p div4p 0 3f", "cw_div4n div4n 0 3f",
        "cw_div4 div4 0 3f", "cw_div8 div8 0 2f", "cw_div16 div16 0 2f", "cw_fb125 fb125 0 4f",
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

    The first run holds the dense points around the lock point and the coarse ones above them, the second
    the rest, rising through half a period; memory of the previous cycles then stays alike across the
    dense points.
    """
    period_ps = 1e12 / TARGET_HZ
    top = max(coarse)
    middle = [value for value in coarse if value <= top / 2 + 1e-9]
    first = sorted(set(dense) | set(middle))
    rest = [value for value in coarse if value not in middle]
    second = rest + [period_ps / 2] + [period_ps - value for value in sorted(coarse, reverse=True)]
    return np.array(first) * 1e-12 + skew, np.array(second) * 1e-12 + skew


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
    halves = sweep_delays(skew)
    jobs = [pool.submit(detector.sweep, f"characteristic_{index}", delays, tank, vctrl, skew)
            for index, delays in enumerate(halves)]
    parts = [job.result() for job in jobs]
    phase = np.concatenate([part[0] for part in parts])
    charge = np.concatenate([part[1] for part in parts])
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) <= 0):
        raise MeasurementError("two points of the characteristic landed on the same phase")
    return phase, charge, parts[0][3]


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
    so it serves the step response and the linear limits but not the search or cold start. The divide chain's
    delay is not measured then.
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

        filter_job = pool.submit(measure_filter, lock["vctrl"])
        # the divide chain serves only the search and the helper loop, which a lock-only corner leaves out
        divider_job = None if lock_only else pool.submit(measure_divider_delay, tank)
        leakage_job = pool.submit(measure_leakage, lock["vctrl"])
        skew = pool.submit(measure_skew, tank).result()
        phase, charge, pulse_width = characteristic(pool, tank, lock["vctrl"], skew)
        r, c1, c2 = filter_job.result()
        up, down = (finite("helper current", np.interp(lock["vctrl"], *job.result())) for job in helper_jobs)
        preset_error, preset_tau = preset_job.result()
        divider_delay = None if lock_only else divider_job.result()
        leakage = leakage_job.result()

    curves = {b: ([float(run["vctrl"]) for run in runs[b]], [float(run["frequency"]) for run in runs[b]]) for b in kept}
    tuning = renumbered(curves, kept)
    slope, zero, linear_range = slope_and_range(phase, charge)
    upper = band + 1 if band < BANDS[-1] else band
    step = vsearch_hz[upper] - vsearch_hz[upper - 1]
    window_low, window_high, window_start, window_stop = kv_window(runs[band], vsearch, step)
    values = {
        "name": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "r_ohm": r, "c1_f": c1, "c2_f": c2,
        "tuning": tuning,
        "amplitude_v": lock["amplitude"],
        "detector_phase_s": phase,
        "detector_charge_c": charge,
        "helper_current_a": (abs(up) + abs(down)) / 2,
        "divider_delay_s": divider_delay,
        "vsearch_v": vsearch,
        "preset_tau_s": preset_tau,
        "pulse_width_s": pulse_width,
        "vctrl_start_v": 0.0,
        "hold_leakage_a": leakage,
        "extra": {
            "band": band,
            "lock_vctrl_v": lock["vctrl"],
            "kv_hz_per_v": kv,
            "kv_window_hz_per_v": (-window_high, -window_low),
            "lock_window_v": (window_start, window_stop),
            "amplitude_v": lock["amplitude"],
            "common_mode_v": lock["common"],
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
        },
    }
    return build_corner(values)


def measured_figures(corner):
    extra = corner.extra
    return {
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
    }


def loop_figures(corner):
    """The model's rows and the loop gain against the plan's, at the fitted gain."""
    package = model.read_package(PACKAGE)
    figures = model.model_figures(corner, package, [spice.corner_files()[1]], COIL_MM2)
    fitted = model.linear(corner)
    low, high = model.linear_limits_s(corner)
    figures.update({
        "fitted_bandwidth_mhz": fitted["bandwidth_hz"] / 1e6,
        "fitted_peaking_db": fitted["peaking_db"],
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
        "r_ohm": corner.r_ohm, "c1_f": corner.c1_f, "c2_f": corner.c2_f,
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
