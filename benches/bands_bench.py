"""Every band of vco_lc at the two ends of the control range: floor, ceiling and the overlap of adjacent bands,
the vco bench's table cut to what the bank's order needs."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco_bench  # noqa: E402

EDGES = (vco_bench.VCTRL_LOW, vco_bench.VCTRL_HIGH)
WORKERS = vco_bench.WORKERS


def main():
    loads = vco_bench.tank_loads(vco_bench.LOAD_SET)
    includes = vco_bench.load_includes(vco_bench.LOAD_SET)

    # one process for each worker, holding its share of the bands
    shares = [vco_bench.BANDS[index::WORKERS] for index in range(WORKERS)]
    jobs = [[(band, vctrl) for band in share for vctrl in EDGES] for share in shares]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [run for share_runs in pool.map(
            lambda index: vco_bench.simulate_runs(f"bands{index}", jobs[index], loads, includes), range(WORKERS))
            for run in share_runs]
    table = vco_bench.tuning_table(runs)

    figures = {
        "floor_ghz": vco_bench.floor_hz(table, EDGES) / 1e9,
        "ceiling_ghz": vco_bench.ceiling_hz(table, EDGES) / 1e9,
        "overlap_pct": vco_bench.overlap_pct(table, EDGES),
        "bench_cpu_s": spice.children_cpu_s(),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise vco_bench.MeasurementError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, vco_bench.MeasurementError, ValueError, OSError, KeyError) as error:
        print(f"bands bench failed: {error}", file=sys.stderr)
        sys.exit(1)
