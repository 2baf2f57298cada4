"""Tuning table of vco_lc on its coil and tank loads: band edges, overlap, room for the band search and the
temperature drift, Kv, pushing, swing and current, and the tank's start from EN with the bias block."""

import csv
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_block  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = tuple(range(8))
VCTRL_LOW = 0.4
VCTRL_HIGH = 1.3
LOCK_LOW = 0.45
LOCK_HIGH = 1.25
VCTRL_POINTS = (VCTRL_LOW, LOCK_LOW, 0.65, 0.85, 1.05, LOCK_HIGH, VCTRL_HIGH)
TARGET_HZ = 4.0e9
# one count of 128 in the search window
COUNT_RESOLUTION = 1 / 128
KV_SPAN = 0.05
PUSH_SPAN = 0.05
COLD = -40.0
HOT = 110.0
LOCK_REFINEMENTS = 2

# oscillator runs: at 12 ns the frequency reads within 2 MHz (tt) to 7 MHz (ss_hot at -40 C) of its value at
# 20 to 28 ns, and the window holds 22 cycles at 3.48 GHz, the lowest band's floor at ss_hot
RUN_SETTLE_SECONDS = 12e-9
RUN_MEASURE_SECONDS = 6.4e-9
MIN_CYCLES = 20
RUN_STEP_SECONDS = 5e-12
# the supply offsets start the tank away from its common mode, and at +50 mV its frequency still falls by about
# 0.4 MHz a ns after 12 ns, so the pushing runs settle for longer
PUSH_SETTLE_SECONDS = 20e-9
# the divider bench drives its divider from a tank run of this length
SETTLE_SECONDS = 20e-9
MEASURE_SECONDS = 8e-9
STEP_SECONDS = 4e-12
TANK_COMMON_SHARE = 0.52
WORKERS = 2

# start from EN: the bias block and the oscillator enabled together, as lulsa_top does
START_EN_SECONDS = 10e-9
START_STOP_SECONDS = 0.8e-6
# about 17 steps a cycle: the envelope comes from each window's mean square, which needs no sample at a peak
START_STEP_SECONDS = 15e-12
# the final amplitude is the envelope's mean over the run's last 100 ns; 2 ns windows, eight cycles each
START_FINAL_SECONDS = 100e-9
ENVELOPE_SECONDS = 2e-9
START_SHARE = 0.95
# the last 100 ns must not differ from the 100 ns before by more than this, or the run has not settled
START_SETTLED_SHARE = 0.01

# "estimated" until the load blocks exist and simulate, then "blocks"
LOAD_SET = "blocks"

# every simulation, from any thread, takes one of these
SIMULATOR_SLOTS = threading.Semaphore(WORKERS)

# runs made so far, by the deck's own values, so that no run is made twice
FINISHED = {}
FINISHED_LOCK = threading.Lock()

VECTORS = ["v(vp)", "v(vn)", "i(vdd_vco)"]


class MeasurementError(RuntimeError):
    pass


OSCILLATOR_SLOT = "* oscillator and coil"


def tank_loads(kind):
    """Everything hung on the tank besides vco_lc and coil_pi."""
    if kind == "estimated":
        return """
cload_p vp 0 40f
cload_n vn 0 40f
"""
    if kind == "blocks":
        return f"""
* sampler held in track, so its switches load the tank
vclk clk 0 {{vdd}}
vclkb clkb 0 0
xsspd vp vn clk clkb hp hn vdd 0 sspd
{OSCILLATOR_SLOT}
xbuf vp vn out_p out_n ibias_buf vdd 0 cml_buffer
cout_p out_p 0 100f
cout_n out_n 0 100f
xdiv_a vp vn qa_p qa_n ibias_diva vdd 0 div2_scl_a
xdiv_b qa_p qa_n qb_p qb_n ibias_divb vdd 0 div2_scl_b
cqb_p qb_p 0 10f
cqb_n qb_n 0 10f
"""
    raise ValueError(f"unknown load set {kind!r}")


def temperature_card(temp):
    # a .temp after signoff's header replaces the corner's temperature for this deck alone
    return "" if temp is None else f".temp {temp:g}"


def oscillator_lines(band, vctrl, loads):
    """vco_lc on coil_pi with its loads, fed from the bias block, all enabled from node en.

    The kit draws mismatch per instance in the order of the deck, so the blocks stand in lulsa_top's order
    (bias, sampler, oscillator, coil, buffer, dividers): the loads before OSCILLATOR_SLOT go ahead of vco_lc.
    """
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))
    ahead, slot, after = loads.partition(OSCILLATOR_SLOT)
    if not slot:
        ahead, after = "", loads
    circuit = f"""
vctrl vctrl 0 {vctrl:.6g}
{bits}
{ahead}
xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd_vco 0 vco_lc
xcoil vp vn 0 coil_pi
{after}
"""
    return "\n" + bias_block.lines(circuit, "en") + circuit


def bench_circuit(band, vctrl, loads, temp=None, supply_offset=0.0):
    supply = spice.vdd() + supply_offset
    common = TANK_COMMON_SHARE * supply
    return f"""
vsupply vdd 0 {{vdd+{supply_offset:g}}}
vdd_vco vdd vdd_vco 0
ven en 0 {{vdd}}
{oscillator_lines(band, vctrl, loads)}
* a 20 mV tank imbalance at the operating point starts the oscillation; more would push a large
* dc current through the coil
.ic v(vp)={common + 0.01:.4f} v(vn)={common - 0.01:.4f}
{temperature_card(temp)}
"""


def bias_circuit():
    return f"""
vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
{bias_block.lines("", "en")}
"""


def start_circuit(band, vctrl, loads):
    """bias and vco_lc enabled together from EN."""
    rise = START_EN_SECONDS + 1e-9
    return f"""
vsupply vdd 0 {{vdd}}
vdd_vco vdd vdd_vco 0
ven en 0 pwl(0 0 {START_EN_SECONDS:.6g} 0 {rise:.6g} {{vdd}})
{oscillator_lines(band, vctrl, loads)}
"""


def envelope(time, signal, window):
    """Peak amplitude of a sine of the same mean square as signal in each whole window from time zero, as
    (window starts, amplitudes)."""
    starts = np.arange(0.0, time[-1] - window + 1e-15, window)
    grid = np.concatenate([starts, [starts[-1] + window]]) if starts.size else starts
    if starts.size == 0:
        raise MeasurementError("the run is shorter than one envelope window")
    # the integral of signal squared, trapezoidal, read at the window edges
    squared = np.concatenate([[0.0], np.cumsum(0.5 * (signal[1:] ** 2 + signal[:-1] ** 2) * np.diff(time))])
    integral = np.interp(grid, time, squared)
    return starts, np.sqrt(2 * np.diff(integral) / window)


def start_time(time, vdiff):
    """Time from EN after which the tank's amplitude stays within START_SHARE of its final value."""
    starts, peaks = envelope(time, vdiff, ENVELOPE_SECONDS)
    last = starts >= time[-1] - START_FINAL_SECONDS
    before = (starts >= time[-1] - 2 * START_FINAL_SECONDS) & ~last
    final, earlier = peaks[last].mean(), peaks[before].mean()
    if not final > 0 or abs(final - earlier) > START_SETTLED_SHARE * final:
        raise MeasurementError(f"the tank's amplitude has not settled by {time[-1] * 1e9:.0f} ns "
                               f"({earlier:.4f} then {final:.4f} V)")
    low = np.flatnonzero(peaks < START_SHARE * final)
    if low.size == 0:
        raise MeasurementError("the tank is at its final amplitude in the first window")
    return starts[low[-1]] + ENVELOPE_SECONDS - START_EN_SECONDS


def simulate_start(band, vctrl, loads, includes):
    vectors = ["v(vp)", "v(vn)"]
    analysis = f"tran {START_STEP_SECONDS:.6g} {START_STOP_SECONDS:.6g} 0 {START_STEP_SECONDS:.6g}"
    with SIMULATOR_SLOTS:
        data = spice.run(f"start_b{band}", start_circuit(band, vctrl, loads), analysis, vectors,
                         options="method=trap", includes=includes)
    return start_time(data["scale"], data["v(vp)"] - data["v(vn)"])


def frequency(time, vdiff, start, stop):
    """Mean frequency from the rising zero crossings of vdiff inside [start, stop]."""
    edges = measure.crossings(time, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise MeasurementError(f"{edges.size} rising crossings in the window, {MIN_CYCLES + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_name(band, vctrl, temp=None, supply_offset=0.0):
    name = f"vco_b{band}_v{vctrl * 1000:.0f}"
    if temp is not None:
        name += f"_t{temp:g}"
    if supply_offset:
        name += f"_s{supply_offset * 1000:+.0f}"
    return name


def analysis(settle):
    return f"tran {RUN_STEP_SECONDS:.6g} {settle + RUN_MEASURE_SECONDS:.6g} 0 {RUN_STEP_SECONDS:.6g}"


def run_key(band, vctrl, temp, supply_offset, settle):
    """What sets a run's deck; a run without .temp is at the corner's temperature."""
    if temp is None:
        temp = float(os.environ["SIGNOFF_TEMP"])
    return band, f"{vctrl:.6g}", f"{temp:g}", f"{supply_offset:g}", f"{settle:g}"


def finished_run(band, vctrl, temp, supply_offset, settle):
    with FINISHED_LOCK:
        run = FINISHED.get(run_key(band, vctrl, temp, supply_offset, settle))
    return None if run is None else dict(run, vctrl=vctrl, temp=temp)


def record_run(run):
    key = run_key(run["band"], run["vctrl"], run["temp"], run["supply_offset"], run["settle"])
    with FINISHED_LOCK:
        FINISHED[key] = run


def simulate(band, vctrl, loads, includes=(), temp=None, supply_offset=0.0, settle=RUN_SETTLE_SECONDS):
    return simulate_runs(run_name(band, vctrl, temp, supply_offset), [(band, vctrl)], loads, includes, temp,
                         supply_offset, settle)[0]


def vctrl_steps(voltages, analysis, files, vectors):
    """Control lines that run analysis at each VCTRL in turn and write every run but the last to its file."""
    return run_steps([(0, vctrl) for vctrl in voltages], analysis, files, vectors)


def run_steps(jobs, analysis, files, vectors):
    """Control lines that run analysis for each (band, vctrl) in turn, altering the sources that differ from
    the run before, and write every run but the last to its file."""
    steps = []
    for index, (band, vctrl) in enumerate(jobs):
        if index:
            before, previous = jobs[index - 1]
            for bit in range(3):
                if (band ^ before) >> bit & 1:
                    steps.append(f"alter vb{bit} dc = {spice.vdd() if band >> bit & 1 else 0:.6g}")
            if f"{vctrl:.6g}" != f"{previous:.6g}":
                steps.append(f"alter vctrl dc = {vctrl:.6g}")
        steps.append(analysis)
        if index < len(jobs) - 1:
            files[index].unlink(missing_ok=True)
            steps.append(f"wrdata {files[index].name} " + " ".join(vectors))
    return "\n".join(steps)


def simulate_runs(name, jobs, loads, includes, temp=None, supply_offset=0.0, settle=RUN_SETTLE_SECONDS):
    """Runs of (band, vctrl) at one temperature and supply, in one ngspice process so that the kit's models are
    read once, as run_figures() results in the order of jobs. A run already made is not made again."""
    runs = {job: finished_run(*job, temp, supply_offset, settle) for job in jobs}
    missing = [job for job in dict.fromkeys(jobs) if runs[job] is None]
    if missing:
        folder = spice.work_folder()
        files = [folder / f"{run_name(*job, temp, supply_offset)}.dat" for job in missing[:-1]]
        steps = run_steps(missing, analysis(settle), files, VECTORS)
        with SIMULATOR_SLOTS:
            last = spice.run(name, bench_circuit(*missing[0], loads, temp, supply_offset), steps, VECTORS,
                             options="method=trap", includes=includes)
        results = [spice.read_columns(path, VECTORS) for path in files] + [last]
        for job, data in zip(missing, results):
            runs[job] = run_figures(*job, temp, supply_offset, data, settle)
            record_run(runs[job])
    return [runs[job] for job in jobs]


def table_runs(stem, voltages, loads, includes):
    """Every band at each of voltages, one ngspice process for each worker holding its share of the bands."""
    shares = [BANDS[index::WORKERS] for index in range(WORKERS)]
    jobs = [[(band, vctrl) for band in share for vctrl in voltages] for share in shares]
    with ThreadPoolExecutor(WORKERS) as pool:
        return [run for share_runs in pool.map(
            lambda index: simulate_runs(f"{stem}{index}", jobs[index], loads, includes), range(WORKERS))
            for run in share_runs]


def run_figures(band, vctrl, temp, supply_offset, data, settle=RUN_SETTLE_SECONDS):
    stop = settle + RUN_MEASURE_SECONDS
    time = data["scale"]
    vdiff = data["v(vp)"] - data["v(vn)"]
    supply = spice.vdd() + supply_offset
    power = measure.average_power(time, data["i(vdd_vco)"], supply, settle, stop)
    return {
        "band": band,
        "vctrl": vctrl,
        "temp": temp,
        "supply_offset": supply_offset,
        "settle": settle,
        "frequency": frequency(time, vdiff, settle, stop),
        "amplitude": measure.swing_pp(time, vdiff, settle, stop) / 2,
        "current": power / supply,
    }


def search_levels(includes):
    """VSEARCH from the bias block over -40 to 110 C in 1 K steps, as {temperature: volts}."""
    with SIMULATOR_SLOTS:
        data = spice.run("vsearch", bias_circuit(), f"dc temp {COLD:g} {HOT:g} 1", ["v(vsearch)"],
                         includes=includes)
    levels = dict(zip(np.round(data["scale"], 6), data["v(vsearch)"]))
    return check_levels(levels)


def check_levels(levels):
    if not levels or COLD not in levels or HOT not in levels:
        raise MeasurementError(f"VSEARCH sweep does not reach {COLD:g} and {HOT:g} C")
    for temp, level in levels.items():
        if not math.isfinite(level) or not 0.0 < level < 2.0:
            raise MeasurementError(f"VSEARCH at {temp} C is {level!r} V")
    return levels


def level_at(levels, temp):
    temps = sorted(levels)
    if not temps[0] <= temp <= temps[-1]:
        raise ValueError(f"{temp} C lies outside the VSEARCH sweep")
    return float(np.interp(temp, temps, [levels[t] for t in temps]))


def slope_mv_per_k(levels):
    return 1000 * (levels[HOT] - levels[COLD]) / (HOT - COLD)


def tuning_table(runs):
    """{band: {vctrl: frequency}} from simulate() results."""
    table = {}
    for run in runs:
        table.setdefault(run["band"], {})[run["vctrl"]] = run["frequency"]
    return table


def check_table(table, voltages=VCTRL_POINTS):
    if not isinstance(table, dict) or sorted(table) != list(BANDS):
        raise ValueError(f"tuning table must hold bands {BANDS[0]} to {BANDS[-1]}")
    for band, points in table.items():
        for vctrl in voltages:
            if vctrl not in points:
                raise ValueError(f"band {band} has no point at {vctrl} V")
        for vctrl, value in points.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"band {band} at {vctrl} V holds {value!r}, not a frequency")


def floor_hz(table, voltages=VCTRL_POINTS):
    check_table(table, voltages)
    return min(table[BANDS[0]].values())


def ceiling_hz(table, voltages=VCTRL_POINTS):
    check_table(table, voltages)
    return max(table[BANDS[-1]].values())


def overlap_pct(table, voltages=VCTRL_POINTS):
    """Least overlap of adjacent bands as a share of the narrower band; negative for a gap.

    A band that does not reach above the one below it, at its top or at its bottom, breaks the bank's order
    that the search relies on. Its pair counts the shortfall as a negative share.
    """
    check_table(table, voltages)
    shares = []
    for lower, upper in zip(BANDS[:-1], BANDS[1:]):
        low_points = table[lower].values()
        high_points = table[upper].values()
        widths = (max(low_points) - min(low_points), max(high_points) - min(high_points))
        if min(widths) <= 0:
            raise ValueError(f"band {lower} or {upper} does not tune")
        rise = min(max(high_points) - max(low_points), min(high_points) - min(low_points))
        if rise <= 0:
            shares.append(100.0 * rise / min(widths))
        else:
            shares.append(100.0 * (max(low_points) - min(high_points)) / min(widths))
    return min(shares)


def frequency_at(points, vctrl):
    """One band's frequency at vctrl, linear between the two nearest points of its curve."""
    voltages = sorted(points)
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise ValueError(f"{vctrl} V lies outside the band's points")
    return float(np.interp(vctrl, voltages, [points[v] for v in voltages]))


def room_below_hz(table, vsearch):
    """Least tuning from VSEARCH down to the top of the lock range."""
    check_table(table)
    return min(frequency_at(table[band], vsearch) - table[band][LOCK_HIGH] for band in BANDS)


def room_above_hz(table, vsearch):
    """Least tuning from VSEARCH up to the bottom of the lock range beyond one band step."""
    check_table(table)
    rooms = []
    for band, upper in zip(BANDS[:-1], BANDS[1:]):
        here = frequency_at(table[band], vsearch)
        step = frequency_at(table[upper], vsearch) - here
        rooms.append(table[band][LOCK_LOW] - here - step)
    return min(rooms)


def keeps_band(frequency_hz, target=TARGET_HZ):
    """The search keeps a bit unless the count exceeds the target's by one."""
    return frequency_hz <= target * (1 + COUNT_RESOLUTION)


def search(frequency_of, target=TARGET_HZ):
    """Band that the search ends on: one bit at a time from the top, each kept by keeps_band()."""
    band = 0
    for bit in (2, 1, 0):
        trial = band | 1 << bit
        if keeps_band(frequency_of(trial), target):
            band = trial
    return band


def search_band(table, vsearch, target=TARGET_HZ):
    check_table(table)
    return search(lambda band: frequency_at(table[band], vsearch), target)


def vctrl_at(points, target=TARGET_HZ):
    """VCTRL at which one band's curve {vctrl: frequency} passes target, linear between points."""
    voltages = sorted(points)
    for left, right in zip(voltages[:-1], voltages[1:]):
        low, high = sorted((points[left], points[right]))
        if low <= target <= high and points[left] != points[right]:
            return left + (target - points[left]) * (right - left) / (points[right] - points[left])
    raise ValueError(f"the band does not reach {target / 1e9:.3f} GHz between {voltages[0]} and {voltages[-1]} V")


def lock_estimate(points, target=TARGET_HZ):
    """Lock voltage from a band's points: interpolated where the points reach target, else extrapolated
    along the outermost pair, so that a band that cannot reach it gives a voltage outside the points."""
    voltages = sorted(points)
    if len(voltages) < 2:
        raise ValueError("a lock voltage needs at least two points")
    frequencies = [points[v] for v in voltages]
    if any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise ValueError("a band's point is not a frequency")
    if min(frequencies) <= target <= max(frequencies):
        return vctrl_at(points, target)
    if target > frequencies[0]:
        left, right = voltages[0], voltages[1]
    else:
        left, right = voltages[-2], voltages[-1]
    slope = (points[right] - points[left]) / (right - left)
    if slope >= 0:
        raise ValueError("the band does not tune downward at the end of its points")
    return left + (target - points[left]) / slope


def lock_room_v(lock_voltage):
    """Distance of a lock voltage inside the lock range; negative outside it."""
    return min(lock_voltage - LOCK_LOW, LOCK_HIGH - lock_voltage)


def find_lock(run_at, target=TARGET_HZ):
    """Lock voltage of one band from run_at(vctrl) -> frequency: three points over the lock range, then
    LOCK_REFINEMENTS runs at the interpolated voltage."""
    points = {}
    for vctrl in (LOCK_LOW, 0.5 * (LOCK_LOW + LOCK_HIGH), LOCK_HIGH):
        points[vctrl] = run_at(vctrl)
    for _ in range(LOCK_REFINEMENTS):
        estimate = lock_estimate(points, target)
        if not LOCK_LOW < estimate < LOCK_HIGH:
            break
        estimate = round(estimate, 4)
        if estimate in points:
            break
        points[estimate] = run_at(estimate)
    return lock_estimate(points, target), points


def kv_points(center):
    low = max(VCTRL_LOW, center - KV_SPAN)
    high = min(VCTRL_HIGH, center + KV_SPAN)
    return round(low, 4), round(high, 4)


def slope_mhz_per_v(low_run, high_run, key="vctrl"):
    span = high_run[key] - low_run[key]
    if span <= 0:
        raise ValueError(f"the two runs are not in increasing {key} order")
    return (high_run["frequency"] - low_run["frequency"]) / span / 1e6


def write_csv(path, runs):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "amplitude_v", "current_ma"])
        for run in sorted(runs, key=lambda item: (item["band"], item["vctrl"])):
            writer.writerow([run["band"], f"{run['vctrl']:.4g}", f"{run['frequency'] / 1e9:.6f}",
                             f"{run['amplitude']:.4f}", f"{run['current'] * 1e3:.4f}"])


def load_includes(kind):
    """Blocks that signoff's netlist for this bench does not hold."""
    netlist = spice.corner_files()[1].read_text().lower()
    cells = ["bias"]
    if kind == "blocks":
        cells += ["div2_scl_a", "div2_scl_b", "cml_buffer", "sspd"]
    return [f"circuits/{cell}.spice" for cell in cells if f".subckt {cell} " not in netlist]


def drift_case(calibration, operation, levels, loads, includes):
    """Band chosen by the search at one temperature extreme, and its lock voltage at the other."""
    vsearch = levels[calibration]
    band = search(lambda trial: simulate(trial, vsearch, loads, includes, calibration)["frequency"])
    lock, _ = find_lock(lambda vctrl: simulate(band, vctrl, loads, includes, operation)["frequency"])
    return band, lock


def main():
    loads = tank_loads(LOAD_SET)
    includes = load_includes(LOAD_SET)
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    levels = search_levels(includes)
    vsearch = level_at(levels, corner_temp)

    runs = table_runs("vco_table", VCTRL_POINTS, loads, includes)
    table = tuning_table(runs)
    write_csv(spice.work_folder() / "tuning.csv", runs)

    figures = {
        "floor_ghz": floor_hz(table) / 1e9,
        "ceiling_ghz": ceiling_hz(table) / 1e9,
        "overlap_pct": overlap_pct(table),
        "vsearch_v": vsearch,
        "vsearch_slope_mv_per_k": slope_mv_per_k(levels),
        "room_below_mhz": room_below_hz(table, vsearch) / 1e6,
        "room_above_mhz": room_above_hz(table, vsearch) / 1e6,
    }

    # kv and pushing at the lock point of the band the search picks at this corner
    # held inside the table, so that a bank out of order still gives its figures
    band = search_band(table, vsearch)
    lock = min(max(lock_estimate(table[band]), VCTRL_LOW), VCTRL_HIGH)
    low, high = kv_points(lock)

    # kv, pushing, the drift cases (calibrated at one extreme, run at the other) and the start from EN at the
    # searched band and VSEARCH
    with ThreadPoolExecutor(6) as pool:
        kv = pool.submit(simulate_runs, f"vco_b{band}_kv", [(band, low), (band, high)], loads, includes)
        pushed = [pool.submit(simulate, band, lock, loads, includes, None, offset, PUSH_SETTLE_SECONDS)
                  for offset in (-PUSH_SPAN, PUSH_SPAN)]
        cases = [pool.submit(drift_case, *pair, levels, loads, includes) for pair in ((COLD, HOT), (HOT, COLD))]
        start = pool.submit(simulate_start, band, vsearch, loads, includes)
        low_run, high_run = kv.result()
        weak_run, strong_run = (future.result() for future in pushed)
        (cold_band, cold_band_hot_lock), (hot_band, hot_band_cold_lock) = (case.result() for case in cases)
        start_ns = start.result() * 1e9

    figures["lock_band"] = band
    figures["lock_vctrl_v"] = lock
    figures["kv_mhz_per_v"] = slope_mhz_per_v(low_run, high_run)
    figures["pushing_mhz_per_v"] = slope_mhz_per_v(weak_run, strong_run, "supply_offset")
    figures["lock_amplitude_v"] = 0.5 * (low_run["amplitude"] + high_run["amplitude"])
    figures["amplitude_v"] = min(run["amplitude"] for run in runs)
    figures["vco_current_ma"] = max(run["current"] for run in runs) * 1e3
    figures["tank_start_ns"] = start_ns
    figures["cold_band"] = cold_band
    figures["cold_band_hot_lock_v"] = cold_band_hot_lock
    figures["hot_band"] = hot_band
    figures["hot_band_cold_lock_v"] = hot_band_cold_lock
    figures["drift_room_mv"] = 1000 * min(lock_room_v(cold_band_hot_lock), lock_room_v(hot_band_cold_lock))
    figures["bench_cpu_s"] = spice.children_cpu_s()

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError, OSError, KeyError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
