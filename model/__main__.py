import argparse
import sys
import time
from pathlib import Path

from . import (area_mm2, bandwidth_and_peaking, centred_gain, cold_start, discrete_figures, linear_limits_s, load_corner,
               read_package, relock)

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
    arguments = parser.parse_args()

    corner = load_corner(arguments.corner)
    package = read_package(arguments.package)

    (bandwidth, peaking, table), bandwidth_cpu = timed(bandwidth_and_peaking, corner)
    print(f"corner = {corner.name}")
    print(f"band = {table[1]['band']}")
    print(f"lock_voltage_v = {table[1]['lock_voltage_v']:.4f}")
    print(f"kv_mhz_per_v = {table[1]['kv_hz_per_v'] / 1e6:.1f}")
    print(f"k_ua_per_rad = {table[1]['k_a_per_rad'] * 1e6:.4f}")
    print(f"{'gain':>6} {'damping':>8} {'fn_mhz':>8} {'fc_mhz':>8} {'pm_deg':>7} {'bw_mhz':>8} {'peak_db':>8}")
    for row in table:
        print(f"{row['gain']:6.2f} {row['damping']:8.3f} {row['natural_hz'] / 1e6:8.3f} "
              f"{row['crossover_hz'] / 1e6:8.3f} {row['phase_margin_deg']:7.1f} {row['bandwidth_hz'] / 1e6:8.3f} "
              f"{row['peaking_db']:8.3f}")
    print("discrete-time loop, from its step response:")
    for row in table:
        figures = discrete_figures(corner, row["gain"])
        print(f"{row['gain']:6.2f} {'':8} {'':8} {'':8} {'':7} {figures['bandwidth_hz'] / 1e6:8.3f} "
              f"{figures['peaking_db']:8.3f}")
    print(f"centring_gain = {centred_gain(corner):.3f}")
    low, high = linear_limits_s(corner)
    print(f"linear_range_ps = {low * 1e12:.2f} to {high * 1e12:.2f}")

    (cold, trace), cold_cpu = timed(cold_start, corner, package)
    (longest, relock_table), relock_cpu = timed(relock, corner, package)
    (area, _), area_cpu = timed(area_mm2, arguments.netlists, arguments.coil_mm2)
    print(f"first_window_vctrl_v = {trace['window_vctrl_v'][0]:.4f}")
    print(f"handover_us = {trace['handover_s'] * 1e6:.3f}")
    print(f"cold_start_us = {cold * 1e6:.3f}")
    print(f"relock_us = {longest * 1e6:.3f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"area_mm2 = {area:.4f}", flush=True)
    print(f"cpu_s = bandwidth {bandwidth_cpu:.2f}, cold start {cold_cpu:.2f}, relock {relock_cpu:.2f}, "
          f"area {area_cpu:.2f}", file=sys.stderr)


if __name__ == "__main__":
    main()
