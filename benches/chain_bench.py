"""Tank periods in every period of CLK_FB2 through lulsa_top's whole divide chain, driven like the tank at
both ends of the bank's tuning range and at 4 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_block  # noqa: E402
import divider_bench  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

# the bank spans about 3.48 to 4.54 GHz over the sign-off corners
FREQUENCIES_GHZ = (3.4, 4.0, 4.6)
LEVEL_GHZ = 4.0
RATIO = 64
COUNTED_PERIODS = 2
# a tspc stage can make a stray edge from its start-up state until its input's first real rising edge, so
# CLK_FB2's edges are real only 4 + 8 + 16 + 32 tank cycles after the scl stages' start
FLUSH_CYCLES = 64
# the last counted edge of CLK_FB2 can fall at the very end of the counted periods
MARGIN_CYCLES = 8
# CLK_FB2 edges pass from below 30% to above 70% of the supply
HYSTERESIS_SHARE = 0.2
EDGE_SHARES = (0.2, 0.8)

VECTORS = ["v(vp)", "v(vn)", "v(div4)", "v(clk_fb2)", "i(vdd_c)", "i(vdd_t)"]


def bench_circuit(frequency, amplitude, common, ohms):
    """The chain on the tank nodes, fed from the bias block, with cml2cmos and the tspc stages on supply sources
    of their own."""
    chain = "\n".join(divider_bench.chain_lines(level="vdd_c", tspc="vdd_t"))
    circuit = f"""
vsupply vdd 0 {{vdd}}
vdd_c vdd vdd_c 0
vdd_t vdd vdd_t 0

{divider_bench.drive_lines(frequency, amplitude, common, ohms, "vp", "vn")}

{chain}

{divider_bench.kick_lines("div2p", "div4p")}
"""
    return divider_bench.with_bias(circuit)


def run_span(frequency):
    """Time step, start of the counted window and stop time of a run at frequency."""
    period = 1.0 / frequency
    settle = divider_bench.SETTLE_SECONDS + FLUSH_CYCLES * period
    cycles = (COUNTED_PERIODS + 1) * RATIO + MARGIN_CYCLES
    return divider_bench.run_span(frequency, settle, cycles)


def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be one-dimensional")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold NaN or inf")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not in order")
    return edges


def period_counts(tank_edges, output_edges, start, stop):
    """Tank periods in each whole output period inside [start, stop], to the nearest whole period of the tank's
    median period there."""
    tank = edge_array(tank_edges, "tank")
    output = edge_array(output_edges, "output")
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    inside = tank[(tank >= start) & (tank <= stop)]
    if inside.size < 2:
        raise ValueError(f"only {inside.size} tank edges in the window")
    period = float(np.median(np.diff(inside)))
    if inside[0] - start > period or stop - inside[-1] > period:
        raise ValueError("the tank edges do not cover the window")
    edges = output[(output >= start) & (output <= stop)]
    return [int(round(length / period)) for length in np.diff(edges)]


def count_errors(counts, ratio=RATIO, required=COUNTED_PERIODS):
    """Periods that do not hold exactly ratio tank periods, and one more for each whole period short of
    required."""
    wrong = sum(1 for count in counts if count != ratio)
    return wrong + max(0, required - len(counts))


def period_ratio(tank_edges, output_edges, start, stop):
    """Mean output period over mean tank period in [start, stop]; None with fewer than two output edges."""
    tank = edge_array(tank_edges, "tank")
    output = edge_array(output_edges, "output")
    tank = tank[(tank >= start) & (tank <= stop)]
    output = output[(output >= start) & (output <= stop)]
    if tank.size < 2:
        raise ValueError(f"only {tank.size} tank edges in the window")
    if output.size < 2:
        return None
    return float((output[-1] - output[0]) / (output.size - 1) / ((tank[-1] - tank[0]) / (tank.size - 1)))


def edge_times(time, signal, start, stop, shares=EDGE_SHARES):
    """Median rise and fall times of signal between the given shares of its swing in [start, stop], with its
    lowest and highest values."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    swing = measure.swing_pp(time, signal, start, stop)
    inside = (time >= start) & (time <= stop)
    low = float(signal[inside].min())
    if swing <= 0:
        raise ValueError("the signal does not move in the window")
    lower, upper = (low + share * swing for share in shares)

    def durations(first_level, second_level, edge):
        firsts = measure.crossings(time, signal, first_level, edge)
        seconds = measure.crossings(time, signal, second_level, edge)
        seconds = seconds[(seconds >= start) & (seconds <= stop)]
        spans = []
        for second in seconds:
            earlier = firsts[firsts < second]
            if earlier.size and earlier[-1] >= start:
                spans.append(second - earlier[-1])
        if not spans:
            raise ValueError(f"no whole {edge} edge in the window")
        return float(np.median(spans))

    return durations(lower, upper, "rise"), durations(upper, lower, "fall"), low, low + swing


def point(session, frequency, amplitude, supply):
    """Counts, ratio, cml2cmos output edges and supply currents of one run."""
    step, start, stop = run_span(frequency)
    data = session.transient(frequency, amplitude, step, stop)
    time = data["scale"]
    stop = min(stop, time[-1])
    tank_edges = measure.crossings(time, data["v(vp)"] - data["v(vn)"], 0.0, "rise")
    output_edges = divider_bench.clean_edges(time, data["v(clk_fb2)"] - supply / 2, HYSTERESIS_SHARE * supply)
    counts = period_counts(tank_edges, output_edges, start, stop)
    return {
        "counts": counts,
        "ratio": period_ratio(tank_edges, output_edges, start, stop),
        "level": edge_times(time, data["v(div4)"], start, stop),
        "currents": {block: measure.average_power(time, data[f"i(vdd_{block})"], 1.0, start, stop)
                     for block in ("c", "t")},
    }


def main():
    includes = bias_block.includes()
    amplitude, common, tank_hz = divider_bench.tank_drive(includes)
    ohms = divider_bench.source_ohms()
    supply = spice.vdd()
    print(f"tank_ghz = {tank_hz / 1e9:.4f}")
    print(f"tank_amplitude_mv = {amplitude * 1e3:.1f}")
    print(f"tank_common_mode_v = {common:.4f}")
    print(f"source_ohms = {ohms:.1f}")

    errors = 0
    with divider_bench.Session(common, ohms, includes=includes, circuit=bench_circuit, vectors=VECTORS,
                               name="chain") as session:
        for ghz in FREQUENCIES_GHZ:
            result = point(session, ghz * 1e9, amplitude, supply)
            errors += count_errors(result["counts"])
            label = f"{ghz * 1e3:.0f}mhz"
            if result["ratio"] is None:
                print(f"CLK_FB2 has fewer than two edges at {ghz} GHz", file=sys.stderr)
            else:
                print(f"ratio_{label} = {result['ratio']:.2f}")
            print(f"counts at {ghz} GHz: {result['counts']}", file=sys.stderr)
            if ghz == LEVEL_GHZ:
                rise, fall, low, high = result["level"]
                currents = result["currents"]

    print(f"count_errors = {errors}")
    print(f"level_low_v = {low:.3f}")
    print(f"level_high_v = {high:.3f}")
    print(f"level_rise_ps = {rise * 1e12:.1f}")
    print(f"level_fall_ps = {fall * 1e12:.1f}")
    print(f"cml2cmos_current_ma = {currents['c'] * 1e3:.4f}")
    print(f"tspc_current_ma = {currents['t'] * 1e3:.4f}")
    print(f"bench_cpu_s = {spice.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, divider_bench.DriveError, ValueError, OSError) as error:
        print(f"chain bench failed: {error}", file=sys.stderr)
        sys.exit(2)
