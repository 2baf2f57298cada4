import math

from .area import area_mm2
from .response import GAIN_CASES, bandwidth_and_peaking, linear_worst
from .sequence import cold_start, relock


def model_figures(corner, package, netlist_paths, coil_mm2):
    """The model bench's figures at one corner, in the units that it prints."""
    bandwidth, peaking, table = bandwidth_and_peaking(corner)
    linear_bandwidth, linear_peaking = linear_worst(table)
    cold, trace = cold_start(corner, package)
    longest, _ = relock(corner, package)
    area, _ = area_mm2(netlist_paths, coil_mm2)
    figures = {
        "cold_start_us": cold * 1e6,
        "relock_us": longest * 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "linear_bandwidth_mhz": linear_bandwidth / 1e6,
        "linear_peaking_db": linear_peaking,
        "area_mm2": area,
    }
    figures.update(handover_figures(trace["handovers"]))
    for row in table:
        figures[f"{row['case']}_bandwidth_mhz"] = row["bandwidth_hz"] / 1e6
        figures[f"{row['case']}_peaking_db"] = row["peaking_db"]
        if row["case"] not in GAIN_CASES:
            figures[f"{row['case']}_kv_mhz_per_v"] = row["kv_hz_per_v"] / 1e6
    return figures


def handover_figures(handovers):
    """The handover that leaves the tank furthest from the target once VCTRL has settled onto C1, over the helper's
    starts; an offset of inf when the helper never handed over."""
    if not handovers:
        return {"handover_offset_mhz": math.inf, "handover_error_mhz": math.inf}
    worst = max(handovers, key=lambda handover: abs(handover["offset_hz"]))
    offsets = [handover["offset_hz"] for handover in handovers]
    return {
        "handover_vctrl_v": worst["vctrl_v"],
        "handover_c1_v": worst["c1_v"],
        "handover_gap_mv": (worst["c1_v"] - worst["vctrl_v"]) * 1e3,
        "handover_offset_mhz": worst["offset_hz"] / 1e6,
        "handover_error_mhz": abs(worst["offset_hz"]) / 1e6,
        "handover_least_mhz": min(offsets) / 1e6,
        "handover_most_mhz": max(offsets) / 1e6,
    }
