"""Noise inputs of the jitter estimate: the oscillator's impulse sensitivity from charge kicks in one transient,
and the noise of the oscillator's devices and of the loop's blocks from .noise at their bias."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

import bias_block
import measure
import spice
import vco_bench
from model.jitter import device_group

TARGET_HZ = 4.0e9

# charge kicks, a triangle of current from VN to VP each
KICK_COUNT = 16
KICK_CHARGE = 20e-15
KICK_WIDTH = 4e-12
KICK_SPACING_CYCLES = 7
KICK_SETTLE = 12e-9
# cycles after a kick before its crossings count
RECOVERY_CYCLES = 1
STEPS_PER_CYCLE = 200

# bias points over one cycle for the oscillator's .noise
BIAS_POINTS = 16
# one point a decade from 4 kHz to the tank's 4 GHz, where the white noise is read
NOISE_SWEEP = "dec 1 4e3 4e9"

# extra bias current for the tail's gain into the tank and the pushing runs, 4% of the 200 ua
BIAS_STEP = 8e-6
PUSHING_STEP_AT = 12e-9
PUSHING_EDGE = 100e-12
PUSHING_FIT_DELAY = 0.5e-9
PUSHING_STOP = 30e-9
PUSHING_STEPS_PER_CYCLE = 70

# the loop's blocks, five points a decade
LOOP_SWEEP = "dec 5 1e3 1e12"


class MeasurementError(RuntimeError):
    pass


# raw files

def read_raw(path):
    """An ngspice ascii raw file with one real plot: {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path} is not an ascii raw file") from None
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points or points == 0:
        raise MeasurementError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    try:
        table = np.array([float(value.split(",")[0]) for value in numbers]).reshape(points, count)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def run_raw(name, circuit, steps, options="", includes=()):
    """One ngspice process that runs the control steps; each step writes its own raw file."""
    folder = spice.work_folder()
    deck = folder / f"{name}.sp"
    header, netlist = spice.corner_files()
    lines = [name, f".include {header}", f".include {netlist}"]
    lines += [f".include {spice.ROOT / path}" for path in includes]
    # ngspice runs .noise with its own sparse solver only
    lines += [circuit.strip(), spice.options_line(options, solver=""), ".control", "set num_threads=1",
              "set filetype=ascii", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *steps, "quit",
              ".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = spice.log_errors(text)
    if process.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {process.returncode}"
        raise spice.SimulationError(f"ngspice run {name} failed ({detail}); see {log}")
    return folder


def device_spectra(vectors):
    """Per device, total and flicker noise density squared (units^2/Hz) from a noise1 plot.

    A device's total is the vector whose name no other vector's name begins; the vectors that extend it are its
    mechanisms, and those named 1overf are its flicker.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]

    def extends(name, base):
        return name != base and name.startswith(base) and name[len(base)] in "._"

    devices = {}
    for name in names:
        if any(extends(name, other) for other in names):
            continue
        total = np.asarray(vectors[name], dtype=float) ** 2
        flicker = np.zeros_like(total)
        for other in names:
            if extends(other, name) and "1overf" in other:
                flicker = flicker + np.asarray(vectors[other], dtype=float) ** 2
        devices[device_name(name)] = {"total": total, "flicker": np.minimum(flicker, total)}
    if not devices:
        raise MeasurementError("the noise plot holds no device")
    return devices


def device_name(vector):
    """The instance path of a noise vector, for example xvco.xntail from onoise.m.xvco.xntail.msky130_..."""
    body = re.sub(r"^onoise[._]", "", vector)
    body = re.sub(r"^[a-z]\.", "", body)
    parts = body.split(".")
    if parts[-1].startswith("m") and "sky130" in parts[-1]:
        parts = parts[:-1]
    if parts and re.fullmatch(r"x\d+", parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


# the oscillator

def oscillator_circuit(band, vctrl, loads, kicks=""):
    """vco_lc on coil_pi with its tank loads, all fed by the bias block."""
    supply = spice.vdd()
    common = vco_bench.TANK_COMMON_SHARE * supply
    bits = "\n".join(f"vb{bit} b{bit} 0 {supply if band >> bit & 1 else 0}" for bit in range(3))
    circuit = f"""
vsupply vdd 0 {supply}
ven en 0 {supply}
vctrl vctrl 0 {vctrl:.6g}
{bits}
xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd 0 vco_lc
xcoil vp vn 0 coil_pi
{loads}
{kicks}
.ic v(vp)={common + 0.01:.4f} v(vn)={common - 0.01:.4f}
"""
    return circuit + bias_block.lines(circuit, "en") + "\n"


def kick_times(start, period=1 / TARGET_HZ, count=KICK_COUNT, spacing=KICK_SPACING_CYCLES):
    """Kick centres, each one spacing of cycles and a count-th of a cycle after the last, and a last kick of
    twice the charge a whole number of cycles after the first, for the linearity check."""
    times = [start + index * (spacing + 1 / count) * period for index in range(count)]
    times.append(start + count * (spacing + 1) * period)
    return np.array(times)


def kick_source(times, charges, width=KICK_WIDTH):
    peak = [2 * charge / width for charge in charges]
    points = ["0 0"]
    for time, current in zip(times, peak):
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {current:.6e}", f"{time + width / 2:.6e} 0"]
    return "ikick vn vp pwl(" + " ".join(points) + ")"


def kick_run(band, vctrl, name="isf"):
    """The kicked oscillator's VP-VN, with the kicks' times and charges."""
    period = 1 / TARGET_HZ
    times = kick_times(KICK_SETTLE)
    charges = [KICK_CHARGE] * KICK_COUNT + [2 * KICK_CHARGE]
    stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period
    step = period / STEPS_PER_CYCLE
    loads = vco_bench.tank_loads("blocks")
    includes = vco_bench.load_includes("blocks")
    circuit = oscillator_circuit(band, vctrl, loads, kick_source(times, charges))
    result = spice.run(name, circuit, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ["v(vp)", "v(vn)"],
                       options="method=trap", includes=includes)
    return result["scale"], result["v(vp)"], result["v(vn)"], times, np.array(charges)


def kick_shifts(time, differential, times, period_guess=1 / TARGET_HZ):
    """Phase shift (rad) of each kick, its phase in the cycle (rad after a rising crossing of the difference),
    the period and the amplitude's recovery factor a cycle.

    The crossings after a kick lie on a line with a slow drift of the period, plus a term that decays by a
    constant factor a cycle while the amplitude recovers (its AM-PM). The factor is one for the whole run,
    chosen for the least residual. The lines after and before a kick, without the decaying term and both
    taken at the rising crossing nearest the kick, differ by its time shift, and a later crossing is a negative
    phase shift.
    """
    rising = measure.crossings(time, differential, 0.0, "rise")
    falling = measure.crossings(time, differential, 0.0, "fall")
    times = np.asarray(times, dtype=float)
    starts = np.concatenate([[times[0] - (KICK_SPACING_CYCLES - 1) * period_guess],
                             times + RECOVERY_CYCLES * period_guess])
    stops = np.concatenate([times, [time[-1]]]) - period_guess / 2
    segments = [segment_crossings(rising, falling, start, stop, period_guess) for start, stop in zip(starts, stops)]

    factors = np.linspace(0.2, 0.9, 36)
    residuals = [sum(fit_segment(segment, factor if index else None)[1] for index, segment in enumerate(segments))
                 for factor in factors]
    factor = float(factors[int(np.argmin(residuals))])
    lines = [fit_segment(segment, factor if index else None)[0] for index, segment in enumerate(segments)]

    shifts, phases = [], []
    for index, kick in enumerate(times):
        before, after = lines[index], lines[index + 1]
        crossing = nearest_rise(before, kick)
        # both lines are read at the same crossing; a kick half a cycle from it must not pick the next one
        delay = nearest_rise(after, crossing) - crossing
        period = before["period"]
        shifts.append(-2 * math.pi * delay / period)
        phases.append(2 * math.pi * ((kick - crossing) / period % 1.0))
    periods = [line["period"] for line in lines]
    return np.array(shifts), np.array(phases), float(np.median(periods)), factor


def segment_crossings(rising, falling, start, stop, period_guess):
    """Rising and falling crossings inside [start, stop], counted in cycles from the first rising one."""
    rises = rising[(rising > start) & (rising < stop)]
    falls = falling[(falling > start) & (falling < stop)]
    if rises.size < 3 or falls.size < 3:
        raise MeasurementError(f"{rises.size} rising and {falls.size} falling crossings in "
                               f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns, three of each needed")
    origin = rises[0]
    counts = np.concatenate([np.round((rises - origin) / period_guess),
                             np.round((falls - origin) / period_guess - 0.5) + 0.5])
    kinds = np.concatenate([np.zeros(rises.size), np.ones(falls.size)])
    return counts, kinds, np.concatenate([rises, falls])


def fit_segment(segment, factor):
    """The segment's line (first rising crossing, period, drift) and its squared residual, by least squares;
    with a factor, a term that decays by it a cycle is fitted alongside."""
    counts, kinds, crossings = segment
    columns = [np.ones_like(counts), counts, counts ** 2, kinds]
    if factor is not None:
        columns.append(factor ** counts)
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, crossings, rcond=None)
    residual = float(np.sum((matrix @ solution - crossings) ** 2))
    return {"first": float(solution[0]), "period": float(solution[1]), "drift": float(solution[2])}, residual


def nearest_rise(line, time):
    """The line's rising crossing nearest time, with its drift and without the decaying term."""
    count = round((time - line["first"]) / line["period"])
    return line["first"] + count * line["period"] + line["drift"] * count ** 2


def bias_points(time, vp, vn, before, period, count=BIAS_POINTS):
    """VP and VN at count phases of the last whole cycle before time before, from its rising crossing."""
    rises = measure.crossings(time, vp - vn, 0.0, "rise")
    rises = rises[rises < before - period]
    if rises.size == 0:
        raise MeasurementError("no whole cycle before the first kick")
    instants = rises[-1] + period * np.arange(count) / count
    return np.interp(instants, time, vp), np.interp(instants, time, vn)


def noise_steps(points, output, source, stem):
    """Control lines for one .noise sweep at each of points, a list of alter lines a point.

    Each sweep leaves a spectrum plot and a summary plot, so the spectra are the odd plots.
    """
    steps = []
    for index, alters in enumerate(points):
        steps += list(alters)
        steps += [f"noise {output} {source} {NOISE_SWEEP} 1", f"setplot noise{2 * index + 1}",
                  f"write {stem}_{index}.raw"]
    return steps


def oscillator_noise(band, vctrl, vp_points, vn_points):
    """Each device's noise current into the tank, VN to VP, with the tank held at each bias point, and the
    tank current's change a unit of extra bias current at each point.

    Returns {device: {"white": A^2/Hz at each point, "flicker": A^2/Hz at each point and flicker frequency}},
    the flicker frequencies and the bias current's gain into the tank at each point. The dividers and the output
    buffer load the tank with gates only and are left out.
    """
    supply = spice.vdd()
    bits = "\n".join(f"vb{bit} b{bit} 0 {supply if band >> bit & 1 else 0}" for bit in range(3))
    circuit = f"""
vsupply vdd 0 {supply}
ven en 0 {supply}
vctrl vctrl 0 dc {vctrl:.6g} ac 1
{bits}
iextra vdd ibias_vco dc 0
xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd 0 vco_lc
xcoil vp vn 0 coil_pi
vclk clk 0 {supply}
vclkb clkb 0 0
xsspd vp vn clk clkb hp hn vdd 0 sspd
vsp vp 0 dc {vp_points[0]:.6g}
vsn vn 0 dc {vn_points[0]:.6g}
* half the difference of the two held currents, 1 V per A
hsense_p sense_p 0 vsp 0.5
hsense_n tank_current sense_p vsn -0.5
"""
    circuit += bias_block.lines(circuit, "en") + "\n"
    points = [(f"alter vsp dc = {p:.6g}", f"alter vsn dc = {n:.6g}") for p, n in zip(vp_points, vn_points)]
    includes = [path for path in vco_bench.load_includes("blocks") if "sspd" in path or "bias" in path]
    steps = []
    for line in noise_steps(points, "v(tank_current)", "vctrl", "oscillator"):
        steps.append(line)
        if line.startswith("write oscillator_"):
            point = line.split("_")[1].split(".")[0]
            steps += [f"dc iextra 0 {BIAS_STEP:g} {BIAS_STEP:g}", f"wrdata oscillator_bias_{point}.dat v(tank_current)"]
    folder = run_raw("oscillator_noise", circuit, steps, includes=includes)
    devices, frequencies = collect_points(folder, "oscillator", len(points))
    gains = []
    for index in range(len(points)):
        current = spice.read_columns(folder / f"oscillator_bias_{index}.dat", ["v(tank_current)"])["v(tank_current)"]
        if current.size != 2:
            raise MeasurementError(f"the bias step at point {index} gave {current.size} points")
        gains.append((current[1] - current[0]) / BIAS_STEP)
    return devices, frequencies, np.array(gains)


def pushing(band, vctrl):
    """The oscillator's frequency change a unit of extra bias current (Hz/A): at once, and after the slow part.

    Two transients share their start, and one steps the extra bias current at PUSHING_STEP_AT. The difference
    of their phases after the step is fitted to a frequency change that is part immediate and part reached
    with one time constant. The kicks' window misses this slow part, the varactor gate bias following the
    amplitude, which a slow change of the tail current sets off.
    """
    period = 1 / TARGET_HZ
    step = period / PUSHING_STEPS_PER_CYCLE
    loads = vco_bench.tank_loads("blocks")
    includes = vco_bench.load_includes("blocks")
    low, high = -BIAS_STEP, BIAS_STEP
    rises = []
    for name, after in (("pushing_held", low), ("pushing_stepped", high)):
        source = (f"iextra vdd ibias_vco pwl(0 {low:g} {PUSHING_STEP_AT:.6e} {low:g} "
                  f"{PUSHING_STEP_AT + PUSHING_EDGE:.6e} {after:g})")
        result = spice.run(name, oscillator_circuit(band, vctrl, loads, source),
                           f"tran {step:.6g} {PUSHING_STOP:.6g} 0 {step:.6g}", ["v(vp)", "v(vn)"],
                           options="method=trap", includes=includes)
        edges = measure.crossings(result["scale"], result["v(vp)"] - result["v(vn)"], 0.0, "rise")
        rises.append(edges[edges > PUSHING_STEP_AT / 2])
    return fit_pushing(*rises, PUSHING_STEP_AT + PUSHING_EDGE / 2, high - low)


def fit_pushing(held, stepped, step_at, current):
    """Immediate and slow pushing (Hz/A) and the slow part's time constant from two runs' rising crossings."""
    count = min(held.size, stepped.size)
    if count < 40 or abs(held.size - stepped.size) > 1:
        raise MeasurementError(f"{held.size} and {stepped.size} rising crossings in the pushing runs")
    held, stepped = held[:count], stepped[:count]
    period = float(np.median(np.diff(held)))
    before = held < step_at
    if np.max(np.abs(stepped[before] - held[before])) > 1e-3 * period:
        raise MeasurementError("the pushing runs part before the step")
    after = held > step_at + PUSHING_FIT_DELAY
    elapsed = held[after] - step_at
    if elapsed.size < 20:
        raise MeasurementError(f"{elapsed.size} crossings after the pushing step")
    phase = -2 * math.pi * (stepped[after] - held[after]) / period

    def fit(log_tau):
        tau = math.exp(log_tau)
        settled = tau * (1 - np.exp(-elapsed / tau))
        matrix = np.column_stack([np.ones_like(elapsed), 2 * math.pi * current * (elapsed - settled),
                                  2 * math.pi * current * settled])
        # columns scaled to unit length, since they differ by about 1e13
        norms = np.linalg.norm(matrix, axis=0)
        scaled, *_ = np.linalg.lstsq(matrix / norms, phase, rcond=None)
        solution = scaled / norms
        return float(np.sum((matrix @ solution - phase) ** 2)), solution

    grid = np.log(np.logspace(-10, -7, 61))
    start = int(np.argmin([fit(value)[0] for value in grid]))
    bounds = (grid[max(start - 1, 0)], grid[min(start + 1, grid.size - 1)])
    log_tau = minimize_scalar(lambda value: fit(value)[0], bounds=bounds, method="bounded",
                              options={"xatol": 1e-4}).x
    tau = math.exp(log_tau)
    _, (_, total, immediate) = fit(log_tau)
    return {"immediate_hz_per_a": float(immediate), "slow_hz_per_a": float(total - immediate),
            "time_constant_s": tau}


def collect_points(folder, stem, count):
    """{device: {"white": (count,), "flicker": (count, frequencies)}} and the flicker frequencies.

    The white noise is the total less the flicker at the sweep's last point, the tank frequency.
    """
    devices = {}
    frequencies = None
    for index in range(count):
        vectors = read_raw(folder / f"{stem}_{index}.raw")
        frequencies = vectors["frequency"]
        for name, spectrum in device_spectra(vectors).items():
            entry = devices.setdefault(name, {"white": np.zeros(count),
                                              "flicker": np.zeros((count, frequencies.size))})
            entry["white"][index] = max(float(spectrum["total"][-1] - spectrum["flicker"][-1]), 0.0)
            entry["flicker"][index] = spectrum["flicker"]
    return devices, frequencies


def tail_signs(vp_points, vn_points, devices):
    """The sign of each device's noise current into the tank at each bias point: that of VP-VN for the
    devices whose noise reaches the tank through the tail and the core pair, constant for the rest."""
    sign = np.where(np.asarray(vp_points) >= np.asarray(vn_points), 1.0, -1.0)
    return {name: sign if device_group(name) == "oscillator tail" else np.ones_like(sign) for name in devices}


# the loop's other sources


def reference_buffer_lines():
    """ref_buffer on the reference's 50 ohm source and pad, loaded by the sampler's gates and the pulser.

    CLKB, which inverts the reference, feeds the input back through 1 MH, so the operating point sits at the
    buffer's trip point and every stage is in its high-gain region; above a few hertz the loop is open. The
    reference reaches the input through 1 uF.
    """
    return [
        "vsource source 0 dc 0 ac 1",
        "rsource source source_r 50",
        "csource source_r ref 1u",
        "cpad ref 0 10f",
        "lservo clkb ref 1e6",
        "xbuffer ref clk clkb vdd 0 ref_buffer",
        "cclk clk 0 20f",
        "vtank_r tank_r 0 0.9",
        "xsampler_r tank_r tank_r clk clkb hold_rp hold_rn vdd 0 sspd",
        "xpulser_r clk vdd pulse_r pulseb_r vdd 0 pulser",
    ]


def loop_noise_circuit(supply, vctrl, common):
    hold = supply / 4
    circuit = "\n".join([
        f"vdd vdd 0 {supply}",
        f"vpon pon 0 {supply}",
        "vpoff poff 0 0",
        "* sampler tracking a tank held at its common mode, its hold nodes on the pump's gates. This pump stands",
        "* on the helper's output of the bias block, since the loop's pump takes the gm output below.",
        f"vtp tp 0 dc {common:.6g} ac 1",
        f"vtn tn 0 dc {common:.6g}",
        "xsampler tp tn pon poff hp hn vdd 0 sspd",
        "xpump_s hp hn poff pon ibias_cp out_s vdd 0 gm_pump",
        f"vout_s out_s 0 {vctrl:.6g}",
        "* pump with its pulse on and its inputs at the hold nodes' bias, its output current 1 V per A",
        f"vhp hp_p 0 dc {hold:.6g} ac 1",
        f"vhn hn_p 0 dc {hold:.6g}",
        "xpump hp_p hn_p pon poff ibias_gm out_p vdd 0 gm_pump",
        f"vout_p out_p 0 {vctrl:.6g}",
        "hpump pump_current 0 vout_p 1",
        "* loop filter with its preset open; the 1 gohm bias path is left out of its noise",
        "xfilter vctrl_f 0 vsearch vdd 0 loop_filter",
        "rbias vctrl_f filter_bias 1e9",
        f"vfilter_bias filter_bias 0 dc {vctrl:.6g} ac 1",
        "* reference buffer at its trip point",
        *reference_buffer_lines(),
    ])
    return "\n".join([circuit, bias_block.lines(circuit, "vdd")])


def loop_noise(vctrl, common):
    """Spectra of the sampler, the pump, the loop filter and the reference buffer, each at its bias."""
    supply = spice.vdd()
    steps = ["ac lin 1 4e9 4e9", "print vm(hp,hn) > hold_gain.txt"]
    runs = (("sampler", "v(hp,hn)", "vtp"), ("pump", "v(pump_current)", "vhp"),
            ("filter", "v(vctrl_f)", "vfilter_bias"), ("reference", "v(clk)", "vsource"))
    for index, (stem, output, source) in enumerate(runs):
        steps += [f"noise {output} {source} {LOOP_SWEEP} 1", f"setplot noise{2 * index + 1}", f"write {stem}.raw"]
    folder = run_raw("loop_noise", loop_noise_circuit(supply, vctrl, common), steps)
    gain = hold_gain(folder / "hold_gain.txt")

    spectra = {stem: read_raw(folder / f"{stem}.raw") for stem, _, _ in runs}
    frequency = spectra["sampler"]["frequency"]
    pump = device_spectra(spectra["pump"])
    pump_flicker = sum(entry["flicker"] for entry in pump.values())
    pump_total = spectra["pump"]["onoise_spectrum"] ** 2
    filter_devices = {name: entry for name, entry in device_spectra(spectra["filter"]).items()
                      if name.startswith("xfilter.")}
    if not filter_devices:
        raise MeasurementError("no loop filter device in the filter's noise")
    reference = spectra["reference"]
    return {
        "frequency_hz": frequency.tolist(),
        "sampler_v2": (spectra["sampler"]["onoise_spectrum"] ** 2).tolist(),
        "hold_gain": gain,
        "pump_white_a2": np.maximum(pump_total - pump_flicker, 0.0).tolist(),
        "pump_flicker_a2": np.minimum(pump_flicker, pump_total).tolist(),
        "filter_v2": sum(entry["total"] for entry in filter_devices.values()).tolist(),
        "reference_input_v2": (reference["inoise_spectrum"] ** 2).tolist(),
        "reference_gain": (reference["onoise_spectrum"] / reference["inoise_spectrum"]).tolist(),
    }


def hold_gain(path):
    """|HP-HN| / |VP-VN| at 4 GHz, from ngspice's print of one ac point."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(r"^vm\(hp,hn\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path} holds no hold gain")
    gain = float(match.group(1))
    if not 0 < gain < 2:
        raise MeasurementError(f"the hold gain is {gain}")
    return gain


# everything the estimate takes at one lock point

def measure_noise(band, vctrl, common):
    """The kicks' sensitivities, the oscillator's device noise over its cycle and the loop's spectra."""
    time, vp, vn, times, charges = kick_run(band, vctrl)
    shifts, phases, period, recovery = kick_shifts(time, vp - vn, times)
    sensitivity = shifts / charges
    vp_points, vn_points = bias_points(time, vp, vn, times[0], period)
    devices, flicker_hz, bias_gain = oscillator_noise(band, vctrl, vp_points, vn_points)
    signs = tail_signs(vp_points, vn_points, devices)
    regular = charges == charges[0]
    return {
        "carrier_hz": 1 / period,
        "isf": {
            "phases_rad": phases[regular].tolist(),
            "sensitivity_rad_per_c": sensitivity[regular].tolist(),
            "scaled_phase_rad": float(phases[~regular][0]),
            "scaled_sensitivity_rad_per_c": float(sensitivity[~regular][0]),
            "kick_charge_c": float(charges[0]),
            "recovery_factor": recovery,
        },
        "oscillator": {
            "bias_phases_rad": (2 * np.pi * np.arange(vp_points.size) / vp_points.size).tolist(),
            "differential_v": (vp_points - vn_points).tolist(),
            "bias_gain": bias_gain.tolist(),
            "pushing": pushing(band, vctrl),
            "flicker_hz": flicker_hz.tolist(),
            "devices": {name: {"white_a2": entry["white"].tolist(), "flicker_a2": entry["flicker"].tolist(),
                               "sign": signs[name].tolist()} for name, entry in devices.items()},
        },
        "loop": loop_noise(vctrl, common),
    }
