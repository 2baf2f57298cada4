"""Lock figures of the behavioural sub-sampling loop, from the data and log that make behavioural leaves.

Exits non-zero when the loop has not locked.
"""

import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

VECTORS = ["v(vp)", "v(vn)", "v(clk)", "v(vctrl)"]
VDD = 1.8
SETTLED_CYCLES = 20
LOCK_LIMIT = 10e-12
VCTRL_BAND = 1e-3
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.MULTILINE)
DIVIDER_PERIODS = ("fb125_period", "clk_ref2_period", "clk_fb2_period")


def sampling_instants(time, clk, difference, vdd=VDD):
    """Falling VDD/2 crossings of the sampler gate that have a rising VP-VN crossing on both sides."""
    instants = measure.crossings(time, clk, vdd / 2, "fall")
    edges = measure.crossings(time, difference, 0.0, "rise")
    if edges.size < 2:
        raise ValueError("VP-VN has fewer than two rising crossings")
    instants = instants[(instants > edges[0]) & (instants < edges[-1])]
    if instants.size == 0:
        raise ValueError("no sampling instant inside the record")
    return instants


def settle_time(instants, values, band):
    """First instant after which every later value stays within band of zero; raises if the last one does not."""
    instants = np.asarray(instants, dtype=float)
    outside = np.nonzero(np.abs(np.asarray(values, dtype=float)) >= band)[0]
    if outside.size == 0:
        return float(instants[0])
    if outside[-1] == instants.size - 1:
        raise ValueError("the last value is outside the band")
    return float(instants[outside[-1] + 1])


def lock_figures(time, vp, vn, clk, vctrl, vdd=VDD, cycles=SETTLED_CYCLES):
    """Phase error and VCTRL figures in SI units, from the sampling instants of the whole record."""
    difference = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    instants = sampling_instants(time, clk, difference, vdd)
    if instants.size <= cycles:
        raise ValueError(f"{instants.size} sampling instants, more than {cycles} needed")
    errors = measure.phase_errors(instants, time, difference)
    held = np.interp(instants, time, vctrl)

    final_errors = measure.settled_window(errors, cycles)
    final_vctrl = float(np.mean(measure.settled_window(held, cycles)))
    figures = {
        "edges": (instants, errors, held),
        "start_error_ps": errors[0] * 1e12,
        "final_error_max_ps": measure.largest_magnitude(final_errors) * 1e12,
        "final_error_mean_ps": float(np.mean(final_errors)) * 1e12,
        "vctrl_start_v": float(held[0]),
        "vctrl_final_v": final_vctrl,
        "vctrl_final_pp_mv": float(np.ptp(measure.settled_window(held, cycles))) * 1e3,
        "lock_time_ns": settled_at(instants, errors, LOCK_LIMIT) * 1e9,
        "vctrl_settle_ns": settled_at(instants, held - final_vctrl, VCTRL_BAND) * 1e9,
        "sampling_instants": float(instants.size),
    }
    return figures


def settled_at(instants, values, band):
    try:
        return settle_time(instants, values, band)
    except ValueError:
        return float("inf")


def write_edges(path, instants, errors, held):
    """Per-instant record in the columns that benches/plot_lock.py reads."""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_s", "phase_error_s", "vctrl_v"])
        for row in zip(instants, errors, held):
            writer.writerow([f"{value:.9e}" for value in row])


def cpu_seconds(log_text):
    found = CPU_LINE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"expected one 'Total analysis time' line in the ngspice log, found {len(found)}")
    return float(found[0])


def measured(log_text, name):
    """One ngspice .meas result from the log, in its own units."""
    found = re.findall(rf"^{name}\s*=\s*([0-9.eE+-]+)", log_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one {name} result in the ngspice log, found {len(found)}")
    return float(found[0])


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: lock_figures.py LOCK_DAT NGSPICE_LOG")
    data, log = (Path(argument) for argument in arguments)
    log_text = log.read_text(errors="replace")
    if re.search(r"^error|fatal|timestep too small", log_text, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"ngspice reported an error; see {log}")
    table = spice.read_columns(data, VECTORS)
    figures = lock_figures(table["scale"], table["v(vp)"], table["v(vn)"], table["v(clk)"], table["v(vctrl)"])
    for name in DIVIDER_PERIODS:
        figures[f"{name}_ns"] = measured(log_text, name) * 1e9
    figures["cpu_s"] = cpu_seconds(log_text)
    write_edges(data.with_name("lock_errors.csv"), *figures.pop("edges"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    locked = figures["final_error_max_ps"] < LOCK_LIMIT * 1e12
    print(f"locked = {int(locked)}")
    return 0 if locked else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
