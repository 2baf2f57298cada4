from .area import area_mm2
from .response import GAIN_CASES, bandwidth_and_peaking, linear_worst
from .sequence import cold_start, relock


def model_figures(corner, package, netlist_paths, coil_mm2):
    """The model bench's figures at one corner, in the units that it prints."""
    bandwidth, peaking, table = bandwidth_and_peaking(corner)
    linear_bandwidth, linear_peaking = linear_worst(table)
    cold, _ = cold_start(corner, package)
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
    for row in table:
        figures[f"{row['case']}_bandwidth_mhz"] = row["bandwidth_hz"] / 1e6
        figures[f"{row['case']}_peaking_db"] = row["peaking_db"]
        if row["case"] not in GAIN_CASES:
            figures[f"{row['case']}_kv_mhz_per_v"] = row["kv_hz_per_v"] / 1e6
    return figures
