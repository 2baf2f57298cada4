"""Tuning table of vco_lc on its coil and tank loads: band edges, overlap, room for the band search, Kv, swing and current."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

BANDS = tuple(range(8))
VCTRL_LOW = 0.4
VSEARCH = 1.1
VCTRL_HIGH = 1.3
VCTRL_POINTS = (VCTRL_LOW, VSEARCH, VCTRL_HIGH)
TARGET_HZ = 4.0e9
KV_SPAN = 0.05

SETTLE_SECONDS = 20e-9
MEASURE_SECONDS = 8e-9
MIN_CYCLES = 20
STEP_SECONDS = 4e-12
TANK_COMMON_SHARE = 0.52
BIAS_AMPS = 25e-6
WORKERS = 2

# "estimated" until the load blocks exist and simulate, then "blocks"
LOAD_SET = "blocks"


class MeasurementError(RuntimeError):
    pass


def tank_loads(kind):
    """Everything hung on the tank besides vco_lc and coil_pi."""
    if kind == "estimated":
        return """
cload_p vp 0 40f
cload_n vn 0 40f
"""
    if kind == "blocks":
        return f"""
ibias_diva vdd ibias_diva {BIAS_AMPS}
ibias_divb vdd ibias_divb {BIAS_AMPS}
ibias_buf vdd ibias_buf {BIAS_AMPS}
xdiv_a vp vn qa_p qa_n ibias_diva vdd 0 div2_scl_a
xdiv_b qa_p qa_n qb_p qb_n ibias_divb vdd 0 div2_scl_b
cqb_p qb_p 0 10f
cqb_n qb_n 0 10f
xbuf vp vn out_p out_n ibias_buf vdd 0 cml_buffer
cout_p out_p 0 100f
cout_n out_n 0 100f
* sampler held in track, so its switches load the tank
vclk clk 0 {{vdd}}
vclkb clkb 0 0
xsspd vp vn clk clkb hp hn vdd 0 sspd
"""
    raise ValueError(f"unknown load set {kind!r}")


def bench_circuit(band, vctrl, loads):
    common = TANK_COMMON_SHARE * spice.vdd()
    bits = "\n".join(f"vb{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))
    return f"""
vsupply vdd 0 {{vdd}}
vdd_vco vdd vdd_vco 0
ibias_vco vdd ibias_vco {BIAS_AMPS}
ven en 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
{bits}
xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd_vco 0 vco_lc
xcoil vp vn 0 coil_pi
{loads}
* a 20 mV tank imbalance at the operating point starts the oscillation; more would push a large
* dc current through the coil
.ic v(vp)={common + 0.01:.4f} v(vn)={common - 0.01:.4f}
"""


def frequency(time, vdiff, start, stop):
    """Mean frequency from the rising zero crossings of vdiff inside [start, stop]."""
    edges = measure.crossings(time, vdiff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CYCLES + 1:
        raise MeasurementError(f"{edges.size} rising crossings in the window, {MIN_CYCLES + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def simulate(band, vctrl, loads, includes=()):
    stop = SETTLE_SECONDS + MEASURE_SECONDS
    name = f"vco_b{band}_v{vctrl * 1000:.0f}"
    analysis = f"tran {STEP_SECONDS:.6g} {stop:.6g} 0 {STEP_SECONDS:.6g}"
    vectors = ["v(vp)", "v(vn)", "i(vdd_vco)"]
    data = spice.run(name, bench_circuit(band, vctrl, loads), analysis, vectors,
                     options="method=trap", includes=includes)
    time = data["scale"]
    vdiff = data["v(vp)"] - data["v(vn)"]
    supply = spice.vdd()
    power = measure.average_power(time, data["i(vdd_vco)"], supply, SETTLE_SECONDS, stop)
    return {
        "band": band,
        "vctrl": vctrl,
        "frequency": frequency(time, vdiff, SETTLE_SECONDS, stop),
        "amplitude": measure.swing_pp(time, vdiff, SETTLE_SECONDS, stop) / 2,
        "current": power / supply,
    }


def tuning_table(runs):
    """{band: {vctrl: frequency}} from simulate() results."""
    table = {}
    for run in runs:
        table.setdefault(run["band"], {})[run["vctrl"]] = run["frequency"]
    return table


def check_table(table):
    if not isinstance(table, dict) or sorted(table) != list(BANDS):
        raise ValueError(f"tuning table must hold bands {BANDS[0]} to {BANDS[-1]}")
    for band, points in table.items():
        for vctrl in (VCTRL_LOW, VSEARCH, VCTRL_HIGH):
            if vctrl not in points:
                raise ValueError(f"band {band} has no point at {vctrl} V")
        for vctrl, value in points.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f"band {band} at {vctrl} V holds {value!r}, not a frequency")


def floor_hz(table):
    check_table(table)
    return min(table[BANDS[0]].values())


def ceiling_hz(table):
    check_table(table)
    return max(table[BANDS[-1]].values())


def overlap_pct(table):
    """Least overlap of adjacent bands as a share of the narrower band; negative for a gap."""
    check_table(table)
    shares = []
    for lower, upper in zip(BANDS[:-1], BANDS[1:]):
        low_points = table[lower].values()
        high_points = table[upper].values()
        widths = (max(low_points) - min(low_points), max(high_points) - min(high_points))
        if min(widths) <= 0:
            raise ValueError(f"band {lower} or {upper} does not tune")
        shares.append(100.0 * (max(low_points) - min(high_points)) / min(widths))
    return min(shares)


def room_below_hz(table):
    """Least tuning from VSEARCH down to the top of the VCTRL range."""
    check_table(table)
    return min(table[band][VSEARCH] - table[band][VCTRL_HIGH] for band in BANDS)


def room_above_hz(table):
    """Least tuning from VSEARCH up to the bottom of the VCTRL range beyond one band step."""
    check_table(table)
    rooms = []
    for band, upper in zip(BANDS[:-1], BANDS[1:]):
        step = table[upper][VSEARCH] - table[band][VSEARCH]
        rooms.append(table[band][VCTRL_LOW] - table[band][VSEARCH] - step)
    return min(rooms)


def search_band(table, target=TARGET_HZ):
    """Band the search settles in: the highest one not above the target at VSEARCH, else the lowest."""
    check_table(table)
    below = [band for band in BANDS if table[band][VSEARCH] <= target]
    return max(below) if below else BANDS[0]


def vctrl_at(points, target=TARGET_HZ):
    """VCTRL at which one band's curve {vctrl: frequency} passes target, linear between points."""
    voltages = sorted(points)
    for left, right in zip(voltages[:-1], voltages[1:]):
        low, high = sorted((points[left], points[right]))
        if low <= target <= high and points[left] != points[right]:
            return left + (target - points[left]) * (right - left) / (points[right] - points[left])
    raise ValueError(f"the band does not reach {target / 1e9:.3f} GHz between {voltages[0]} and {voltages[-1]} V")


def kv_points(center):
    low = max(VCTRL_LOW, center - KV_SPAN)
    high = min(VCTRL_HIGH, center + KV_SPAN)
    return round(low, 4), round(high, 4)


def slope_mhz_per_v(low_run, high_run):
    span = high_run["vctrl"] - low_run["vctrl"]
    if span <= 0:
        raise ValueError("kv points are not in increasing VCTRL order")
    return (high_run["frequency"] - low_run["frequency"]) / span / 1e6


def write_csv(path, runs):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "amplitude_v", "current_ma"])
        for run in sorted(runs, key=lambda item: (item["band"], item["vctrl"])):
            writer.writerow([run["band"], f"{run['vctrl']:.4g}", f"{run['frequency'] / 1e9:.6f}",
                             f"{run['amplitude']:.4f}", f"{run['current'] * 1e3:.4f}"])


def load_includes(kind):
    """Load blocks that signoff's netlist for this bench does not hold."""
    if kind != "blocks":
        return []
    netlist = spice.corner_files()[1].read_text().lower()
    cells = ("div2_scl_a", "div2_scl_b", "cml_buffer", "sspd")
    return [f"circuits/{cell}.spice" for cell in cells if f".subckt {cell} " not in netlist]


def run_all(jobs, loads, includes):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: simulate(*job, loads, includes), jobs))


def main():
    loads = tank_loads(LOAD_SET)
    includes = load_includes(LOAD_SET)
    runs = run_all([(band, vctrl) for band in BANDS for vctrl in VCTRL_POINTS], loads, includes)
    table = tuning_table(runs)
    write_csv(spice.work_folder() / "tuning.csv", runs)

    figures = {
        "floor_ghz": floor_hz(table) / 1e9,
        "ceiling_ghz": ceiling_hz(table) / 1e9,
        "overlap_pct": overlap_pct(table),
        "room_below_mhz": room_below_hz(table) / 1e6,
        "room_above_mhz": room_above_hz(table) / 1e6,
    }

    # kv from two extra runs either side of 4 GHz in the band the search picks
    band = search_band(table)
    low, high = kv_points(vctrl_at(table[band]))
    low_run, high_run = run_all([(band, low), (band, high)], loads, includes)
    figures["kv_mhz_per_v"] = slope_mhz_per_v(low_run, high_run)

    figures["amplitude_v"] = min(run["amplitude"] for run in runs)
    figures["vco_current_ma"] = max(run["current"] for run in runs) * 1e3
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
