"""Every band of vco_lc at the two ends of the control range: floor, ceiling and the overlap of adjacent bands,
the vco bench's table cut to what the bank's order needs."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice  # noqa: E402
import vco_bench  # noqa: E402

EDGES = (vco_bench.VCTRL_LOW, vco_bench.VCTRL_HIGH)


def main():
    loads = vco_bench.tank_loads(vco_bench.LOAD_SET)
    includes = vco_bench.load_includes(vco_bench.LOAD_SET)

    table = vco_bench.tuning_table(vco_bench.table_runs("bands", EDGES, loads, includes))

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
