import argparse
import dataclasses
import sys
import time
from pathlib import Path

from .figures import handover_figures
from . import (area_mm2, bandwidth_and_peaking, centred_gain, cold_start, linear, linear_limits_s, linear_worst,
               load_corner, read_package, relock)

ROOT = Path(__file__).resolve().parent.parent
# a 1.6 nH differential coil of about 200 um across, until one is drawn
COIL_MM2 = 0.04


def timed(function, *arguments):
    start = time.process_time()
    result = function(*arguments)
    return result, time.process_time() - start


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="loop model figures at one corner")
    parser.add_argument("corner", help="corner file (JSON with the fields of model.corner.Corner)")
    parser.add_argument("--package", default=str(ROOT / "rtl" / "lulsa_pkg.sv"))
    parser.add_argument("--netlists", nargs="*", default=sorted(str(path) for path in (ROOT / "circuits").glob("*.spice")))
    parser.add_argument("--coil-mm2", type=float, default=COIL_MM2)
    parser.add_argument("--r-ohm", type=float, help="the filter's R in place of the corner's")
    parser.add_argument("--c1-f", type=float, help="the filter's C1 in place of the corner's")
    parser.add_argument("--c2-f", type=float, help="the filter's own C2 in place of the corner's")
    arguments = parser.parse_args()

    corner = load_corner(arguments.corner)
    changes = {name: value for name, value in (("r_ohm", arguments.r_ohm), ("c1_f", arguments.c1_f),
                                                ("c2_f", arguments.c2_f)) if value is not None}
    corner = dataclasses.replace(corner, **changes)
    package = read_package(arguments.package)

    (bandwidth, peaking, table), bandwidth_cpu = timed(bandwidth_and_peaking, corner)
    fitted = linear(corner)
    print(f"corner = {corner.name}")
    print(f"r_kohm = {corner.r_ohm / 1e3:.4g}, c1_pf = {corner.c1_f * 1e12:.4g}, c2_pf = {corner.c2_f * 1e12:.4g}, "
          f"vctrl_capacitance_pf = {corner.vctrl_capacitance_f * 1e12:.4g}")
    print(f"memory_decay = {corner.memory_decay:.4f}, memory_share = {corner.memory_share:.4f}")
    print(f"band = {fitted['band']}")
    print(f"lock_voltage_v = {fitted['lock_voltage_v']:.4f}")
    print(f"kv_mhz_per_v = {fitted['kv_hz_per_v'] / 1e6:.1f}")
    print(f"k_ua_per_rad = {fitted['k_a_per_rad'] * 1e6:.4f}")
    print(f"{'case':>11} {'gain':>5} {'vctrl_v':>7} {'kv_mhz_v':>8} {'k_ua_rad':>8} {'pm_deg':>6} "
          f"{'bw_mhz':>7} {'peak_db':>7} {'lin_bw':>7} {'lin_pk':>7}")
    for row in table:
        print(f"{row['case']:>11} {row['gain']:5.2f} {row['lock_voltage_v']:7.4f} {row['kv_hz_per_v'] / 1e6:8.1f} "
              f"{row['k_a_per_rad'] * 1e6:8.4f} {row['phase_margin_deg']:6.1f} {row['bandwidth_hz'] / 1e6:7.3f} "
              f"{row['peaking_db']:7.3f} {row['linear_bandwidth_hz'] / 1e6:7.3f} {row['linear_peaking_db']:7.3f}")
    linear_bandwidth, linear_peaking = linear_worst(table)
    print(f"centring_gain = {centred_gain(corner):.3f}")
    low, high = linear_limits_s(corner)
    print(f"linear_range_ps = {low * 1e12:.2f} to {high * 1e12:.2f}")

    (cold, trace), cold_cpu = timed(cold_start, corner, package)
    (longest, relock_table), relock_cpu = timed(relock, corner, package)
    (area, _), area_cpu = timed(area_mm2, arguments.netlists, arguments.coil_mm2)
    print(f"first_window_vctrl_v = {trace['window_vctrl_v'][0]:.4f}")
    print(f"handover_us = {trace['handover_s'] * 1e6:.3f}")
    for name, value in handover_figures(trace["handovers"]).items():
        print(f"{name} = {value:.4f}")
    print(f"cold_start_us = {cold * 1e6:.3f}")
    print(f"relock_us = {longest * 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"linear_bandwidth_mhz = {linear_bandwidth / 1e6:.3f}")
    print(f"linear_peaking_db = {linear_peaking:.3f}")
    print(f"area_mm2 = {area:.4f}", flush=True)
    print(f"cpu_s = bandwidth {bandwidth_cpu:.2f}, cold start {cold_cpu:.2f}, relock {relock_cpu:.2f}, "
          f"area {area_cpu:.2f}", file=sys.stderr)


if __name__ == "__main__":
    main()
