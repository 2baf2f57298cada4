"""Settling of VCTRL and C1 to VSEARCH after PRESET rises, on bias and loop_filter alone.

The filter starts at either end of its swing (discharged at 0 V, and at the supply after a helper run that
railed it), and each run reports when VCTRL and C1 last leave a band around VSEARCH's settled level.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias_block  # noqa: E402
import spice  # noqa: E402

PRESET_RISE = 20e-9
RUN_AFTER_RISE = 600e-9
STEP = 0.2e-9
BANDS_V = (5e-3, 1e-3)

# the varactors, the sampler's hold nodes and the wire load at VCTRL, about 1 pF, doubled
VCTRL_LOAD = "2p"

# the settled level must hold this closely over the last 50 ns of a run
SETTLED_SPAN = 50e-9
SETTLED_DRIFT_V = 0.5e-3


class MeasurementError(RuntimeError):
    pass


def settling_time(time, voltage, target, band, start):
    """Time after start from which voltage stays within band of target; an error if it never gets there or
    if it starts inside."""
    time = np.asarray(time, dtype=float)
    outside = np.abs(np.asarray(voltage, dtype=float) - target) > band
    after = time >= start
    if not np.any(after):
        raise MeasurementError("the run ends before PRESET rises")
    if not outside[after][0]:
        raise MeasurementError(f"the node starts within {band * 1e3:g} mV of the target")
    if outside[-1]:
        raise MeasurementError(f"the node is not within {band * 1e3:g} mV of the target at the end of the run")
    last = np.flatnonzero(outside & after)[-1]
    # interpolate the last crossing into the band
    t0, t1 = time[last], time[last + 1]
    e0 = abs(voltage[last] - target) - band
    e1 = abs(voltage[last + 1] - target) - band
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - start)


def settled_level(time, voltage, span=SETTLED_SPAN, drift=SETTLED_DRIFT_V):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    tail = voltage[time >= time[-1] - span]
    if tail.size < 2 or np.ptp(tail) > drift:
        raise MeasurementError(f"VSEARCH moves by more than {drift * 1e3:g} mV over the last {span * 1e9:g} ns")
    return float(tail[-1])


def preset_run(name, start_v):
    supply = spice.vdd()
    circuit = "\n".join([
        f"vdd vdd 0 {supply}",
        "xfilter vctrl preset vsearch vdd 0 loop_filter",
        f"vpreset preset 0 pwl(0 0 {PRESET_RISE:.6e} 0 {PRESET_RISE + 100e-12:.6e} {supply})",
        f"cl_vctrl vctrl 0 {VCTRL_LOAD}",
        f".ic v(vctrl)={start_v} v(xfilter.vc)={start_v}",
    ])
    circuit = "\n".join([circuit, bias_block.lines(circuit, "vdd")])
    stop = PRESET_RISE + RUN_AFTER_RISE
    return spice.run(name, circuit, f"tran {STEP / 10:.6g} {stop:.6e} 0 {STEP:.6g}",
                     ["v(vctrl)", "v(xfilter.vc)", "v(vsearch)"], options="method=trap")


def main():
    supply = spice.vdd()
    worst = 0.0
    for label, start in (("zero", 0.0), ("supply", supply)):
        data = preset_run(f"preset_{label}", start)
        vsearch = settled_level(data["scale"], data["v(vsearch)"])
        print(f"vsearch_from_{label}_v = {vsearch:.4f}")
        for node, vector in (("vctrl", "v(vctrl)"), ("c1", "v(xfilter.vc)")):
            for band in BANDS_V:
                settle = settling_time(data["scale"], data[vector], vsearch, band, PRESET_RISE)
                print(f"{node}_{band * 1e3:g}mv_from_{label}_ns = {settle * 1e9:.1f}")
                if band == BANDS_V[0]:
                    worst = max(worst, settle)
    print(f"worst_5mv_ns = {worst * 1e9:.1f}")
    print(f"bench_cpu_s = {spice.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, KeyError, ValueError) as error:
        print(f"preset settling bench failed: {error}", file=sys.stderr)
        sys.exit(2)
