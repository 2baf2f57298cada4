from .area import area_mm2
from .linear import bandwidth_and_peaking
from .sequence import cold_start, relock


def model_figures(corner, package, netlist_paths, coil_mm2):
    """The model bench's figures at one corner, in the units that it prints."""
    bandwidth, peaking, _ = bandwidth_and_peaking(corner)
    cold, _ = cold_start(corner, package)
    longest, _ = relock(corner, package)
    area, _ = area_mm2(netlist_paths, coil_mm2)
    return {
        "cold_start_us": cold * 1e6,
        "relock_us": longest * 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "area_mm2": area,
    }
