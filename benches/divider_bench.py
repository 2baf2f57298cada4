"""Input range over which div2_scl_a, loaded by the rest of the divide chain, divides by exactly two."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

START_GHZ = 4.0
STEP_GHZ = 0.25
LOWEST_GHZ = 1.0
HIGHEST_GHZ = 8.0
RESOLUTION_GHZ = 0.025

COMMON_MODE = 0.9
AMPLITUDE = 0.5
SOURCE_OHMS = 50
BIAS_AMPS = 25e-6
SETTLE_SECONDS = 10e-9
COUNTED_CYCLES = 64
STEPS_PER_CYCLE = 50

TOLERANCE = 0.05
HYSTERESIS = 0.05



def bench_circuit(frequency):
    """div2_scl_a -> div2_scl_b -> cml2cmos -> two div2_tspc, each block on its own supply source."""
    return f"""
vsupply vdd 0 {{vdd}}
vdd_a vdd vdd_a 0
vdd_b vdd vdd_b 0
vdd_c vdd vdd_c 0
vdd_t vdd vdd_t 0

vclkp srcp 0 sin({COMMON_MODE} {AMPLITUDE} {frequency:.6g} 0 0 0)
vclkn srcn 0 sin({COMMON_MODE} {-AMPLITUDE} {frequency:.6g} 0 0 0)
rsrcp srcp ckp {SOURCE_OHMS}
rsrcn srcn ckn {SOURCE_OHMS}

ibias_a vdd ibias_a {BIAS_AMPS}
ibias_b vdd ibias_b {BIAS_AMPS}

xdiv_a ckp ckn qp qn ibias_a vdd_a 0 div2_scl_a
xdiv_b qp qn q2p q2n ibias_b vdd_b 0 div2_scl_b
xcml q2p q2n cmos vdd_c 0 cml2cmos
xtspc1 cmos t1 vdd_t 0 div2_tspc
xtspc2 t1 t2 vdd_t 0 div2_tspc

* start-up kicks: both scl stages are exactly symmetric and would sit at their balance point without them
ikick_a qp 0 pwl(0 0 0.1n 50u 0.5n 50u 0.6n 0)
ikick_b q2p 0 pwl(0 0 0.1n 50u 0.5n 50u 0.6n 0)
"""


def simulate(frequency):
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE
    stop = SETTLE_SECONDS + COUNTED_CYCLES * period
    name = f"divider_{frequency / 1e6:.0f}mhz"
    analysis = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"
    vectors = ["v(ckp)", "v(ckn)", "v(qp)", "v(qn)", "i(vdd_a)", "i(vdd_b)", "i(vdd_c)", "i(vdd_t)"]
    data = spice.run(name, bench_circuit(frequency), analysis, vectors, options="method=trap")
    return data, SETTLE_SECONDS, stop


def clean_edges(time, signal, hysteresis=HYSTERESIS):
    """Rising zero crossings of signal, one for each swing from below -hysteresis to above +hysteresis."""
    lows = measure.crossings(time, signal, -hysteresis, "rise")
    highs = measure.crossings(time, signal, hysteresis, "rise")
    zeros = measure.crossings(time, signal, 0.0, "rise")
    edges = []
    previous = -np.inf
    for high in highs:
        left_low = lows[lows < high]
        if left_low.size == 0 or left_low[-1] <= previous:
            continue
        edges.append(zeros[(zeros >= left_low[-1]) & (zeros <= high)][0])
        previous = high
    return np.asarray(edges)


def divides_exactly(input_edges, output_edges, start, stop, ratio=2, tolerance=TOLERANCE):
    """True when, over [start, stop], every output period is ratio input periods within tolerance,
    no output edge is missing at either end, and exactly ratio input edges fall between output edges."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise ValueError("edge times hold NaN or inf")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    inputs = input_edges[(input_edges >= start) & (input_edges <= stop)]
    if inputs.size < 2 * ratio + 1:
        raise ValueError(f"only {inputs.size} input edges in the window")
    input_period = float(np.median(np.diff(inputs)))
    expected = ratio * input_period

    outputs = output_edges[(output_edges >= start) & (output_edges <= stop)]
    if outputs.size < 2:
        return False
    if np.any(np.abs(np.diff(outputs) - expected) > tolerance * expected):
        return False
    if outputs[0] - start > expected * (1 + tolerance) or stop - outputs[-1] > expected * (1 + tolerance):
        return False
    between = np.count_nonzero((inputs >= outputs[0]) & (inputs < outputs[-1]))
    return between == ratio * (outputs.size - 1)


def point(frequency):
    """Whether div2_scl_a divides exactly at this input frequency, and the supply currents in amperes."""
    data, start, stop = simulate(frequency)
    time = data["scale"]
    stop = min(stop, time[-1])
    clock = data["v(ckp)"] - data["v(ckn)"]
    output = data["v(qp)"] - data["v(qn)"]
    ok = divides_exactly(measure.crossings(time, clock, 0.0, "rise"), clean_edges(time, output), start, stop)
    currents = {}
    for block in ("a", "b", "c", "t"):
        # mean current, taken as the power drawn at 1 V
        currents[block] = measure.average_power(time, data[f"i(vdd_{block})"], 1.0, start, stop)
    return ok, currents


def range_edge(passes, start, limit, step, resolution):
    """Last frequency from start towards limit for which passes() holds, stepping then bisecting.

    passes(start) must hold. The answer is limit when every step up to it passes.
    """
    direction = 1.0 if limit > start else -1.0
    good = start
    while True:
        trial = good + direction * step
        if direction * (trial - limit) >= 0:
            trial = limit
        if not passes(trial):
            bad = trial
            break
        good = trial
        if trial == limit:
            return good
    while abs(bad - good) > resolution:
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def main():
    ok, currents = point(START_GHZ * 1e9)
    if not ok:
        print(f"div2_scl_a does not divide by two at {START_GHZ} GHz, so it has no range", file=sys.stderr)
        return 1

    def passes(ghz):
        return point(ghz * 1e9)[0]

    low = range_edge(passes, START_GHZ, LOWEST_GHZ, STEP_GHZ, RESOLUTION_GHZ)
    high = range_edge(passes, START_GHZ, HIGHEST_GHZ, STEP_GHZ, RESOLUTION_GHZ)
    print(f"low_ghz = {low:.4f}")
    print(f"high_ghz = {high:.4f}")
    print(f"divider_current_ma = {currents['a'] * 1e3:.4f}")
    print(f"div2_scl_b_current_ma = {currents['b'] * 1e3:.4f}")
    print(f"cml2cmos_current_ma = {currents['c'] * 1e3:.4f}")
    print(f"tspc_pair_current_ma = {currents['t'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(2)
