"""Input range over which div2_scl_a, loaded by the rest of the divide chain and driven like the tank, divides by
exactly two, and the least drive that divides at 4 GHz."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_block  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco_bench  # noqa: E402

START_GHZ = 4.0
LOWEST_GHZ = 0.1
LOW_STEPS = 8
HIGH_FACTOR = 1.3
HIGH_STEPS = 10
# both edges lie over three times beyond their limits (0.2 against 3.0 GHz, 15.7 against 4.5 GHz), so 10% of the
# edge is fine enough and saves two runs at each edge. the least drive has no row.
RESOLUTION_SHARE = 0.1
AMPLITUDE_RESOLUTION = 0.02

TANK_BAND = 4
TANK_VCTRL = 0.85
COIL_HENRY = 1.6e-9
# the kicks end at 0.6 ns, and at full drive the first output edges already lie in the divided pattern, so
# a floor of 2 ns is enough for the frequency scans and halves the runs near the high edge. near the least
# drive the divider takes longer to fall into step (137 mV at ss_hot divides after 10 ns, not after 2 ns),
# and the supply currents are still 1% off at 2 ns, so the run at 4 GHz and the drive search keep 10 ns.
SETTLE_SECONDS = 2e-9
DRIVE_SETTLE_SECONDS = 10e-9
SETTLE_CYCLES = 8
# a failure at the low edge can be one missing edge after about 60 input cycles (143.9 MHz at tt), so the
# low scan counts 64. above 4 GHz and at low drive the divider fails from the start, and 32 cycles gave the
# same verdict as 64 at every point of the runs at tt, ss_hot, ff_cold and the five samples.
COUNTED_CYCLES = 64
SHORT_COUNTED_CYCLES = 32
STEPS_PER_CYCLE = 50

TOLERANCE = 0.05
HYSTERESIS = 0.05


class DriveError(RuntimeError):
    pass


# blocks taken from their schematic files, set from the command line
INCLUDES = []


def schematic_includes(cells, netlist_text, folder=spice.ROOT / "circuits"):
    """Paths, relative to the project, of the schematic files of cells, none of which may already be defined in
    the netlist that signoff wrote (a drawn block must come from there, never from its schematic)."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}
    paths = []
    for cell in cells:
        if cell.lower() in defined:
            raise DriveError(f"{cell} is in the netlist from signoff and cannot also come from its schematic")
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise DriveError(f"no schematic file {path}")
        text = path.read_text()
        if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
            raise DriveError(f"{path} does not define {cell}")
        paths.append(path.relative_to(spice.ROOT))
    return paths


def source_ohms():
    """Each side of the tank seen from a load at 4 GHz: half the coil's parallel loss resistance."""
    value = os.environ.get("SIGNOFF_COIL_Q")
    if value is None:
        raise DriveError("SIGNOFF_COIL_Q is not set; run this bench through signoff")
    quality = float(value)
    if not math.isfinite(quality) or quality <= 0:
        raise DriveError(f"coil_q is {value!r}")
    return quality * 2 * math.pi * START_GHZ * 1e9 * COIL_HENRY / 2


def tank_drive(includes):
    """Differential peak amplitude, common mode and frequency of vco_lc on coil_pi with its loads."""
    circuit = vco_bench.bench_circuit(TANK_BAND, TANK_VCTRL, vco_bench.tank_loads("blocks"))
    stop = vco_bench.SETTLE_SECONDS + vco_bench.MEASURE_SECONDS
    step = vco_bench.STEP_SECONDS
    data = spice.run("tank", circuit, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ["v(vp)", "v(vn)"],
                     options="method=trap", includes=includes)
    time = data["scale"]
    start = vco_bench.SETTLE_SECONDS
    difference = data["v(vp)"] - data["v(vn)"]
    common = 0.5 * (data["v(vp)"] + data["v(vn)"])
    amplitude = measure.swing_pp(time, difference, start, stop) / 2
    # time average of the common mode, through the power routine at 1 V
    level = measure.average_power(time, common, 1.0, start, stop)
    frequency = vco_bench.frequency(time, difference, start, stop)
    if amplitude < 0.05:
        raise DriveError(f"the tank swings only {amplitude * 1e3:.1f} mV")
    return amplitude, level, frequency


def bench_circuit(frequency, amplitude, common, ohms):
    """div2_scl_a -> div2_scl_b -> cml2cmos -> two div2_tspc, each block on its own supply source, the scl stages
    fed from the bias block."""
    circuit = f"""
vsupply vdd 0 {{vdd}}
vdd_a vdd vdd_a 0
vdd_b vdd vdd_b 0
vdd_c vdd vdd_c 0
vdd_t vdd vdd_t 0

{drive_lines(frequency, amplitude, common, ohms, "ckp", "ckn")}

xdiv_a ckp ckn qp qn ibias_diva vdd_a 0 div2_scl_a
xdiv_b qp qn q2p q2n ibias_divb vdd_b 0 div2_scl_b
xcml q2p q2n cmos vdd_c 0 cml2cmos
xtspc1 cmos t1 vdd_t 0 div2_tspc
xtspc2 t1 t2 vdd_t 0 div2_tspc

{kick_lines("qp", "q2p")}
"""
    return with_bias(circuit)


def with_bias(circuit):
    """circuit with the bias block, held enabled, ahead of it."""
    # bias first, as in lulsa_top: the kit draws mismatch in the order in which the deck expands, so the blocks
    # keep lulsa_top's order and a seed draws the same devices from one commit to the next
    return "* bias, held enabled as in operation\n" + bias_block.lines(circuit, "vdd") + "\n" + circuit


def drive_lines(frequency, amplitude, common, ohms, positive, negative):
    """The tank's two sides as sine sources, vclkp and vclkn, each through the tank's source resistance."""
    return f"""vclkp srcp 0 {clock_source(frequency, amplitude / 2, common)}
vclkn srcn 0 {clock_source(frequency, -amplitude / 2, common)}
rsrcp srcp {positive} {ohms:.6g}
rsrcn srcn {negative} {ohms:.6g}"""


def kick_lines(first, second):
    """Current kicks into one output of each scl stage."""
    return f"""* start-up kicks: both scl stages are exactly symmetric and would sit at their balance point without them
ikick_a {first} 0 pwl(0 0 0.1n 50u 0.5n 50u 0.6n 0)
ikick_b {second} 0 pwl(0 0 0.1n 50u 0.5n 50u 0.6n 0)"""


def chain_lines(scl_a="vdd", scl_b="vdd", level="vdd", tspc="vdd"):
    """lulsa_top's divide chain from the tank nodes vp and vn to clk_fb2, with the pfd's feedback input on fb125 and
    lulsa_top's wire loads. The arguments name each block's supply node."""
    return [
        f"xdiva vp vn div2p div2n ibias_diva {scl_a} 0 div2_scl_a",
        f"xdivb div2p div2n div4p div4n ibias_divb {scl_b} 0 div2_scl_b",
        f"xlevel div4p div4n div4 {level} 0 cml2cmos",
        f"xdiv8 div4 div8 {tspc} 0 div2_tspc",
        f"xdiv16 div8 div16 {tspc} 0 div2_tspc",
        f"xdiv32 div16 fb125 {tspc} 0 div2_tspc",
        f"xfb2 fb125 clk_fb2 {tspc} 0 div2_tspc",
        "* the pfd's feedback input, with its reference input and enable held low",
        "xpfd 0 fb125 up upb dn dnb 0 vdd 0 pfd",
        "cw_vp vp 0 15f", "cw_vn vn 0 15f",
        "cw_div2p div2p 0 4f", "cw_div2n div2n 0 4f", "cw_div4p div4p 0 3f", "cw_div4n div4n 0 3f",
        "cw_div4 div4 0 3f", "cw_div8 div8 0 2f", "cw_div16 div16 0 2f", "cw_fb125 fb125 0 4f",
    ]


def clock_source(frequency, peak, common):
    return f"sin({common:.6g} {peak:.6g} {frequency:.6g} 0 0 0)"


def clock_alter(source, frequency, peak, common):
    return f"alter @{source}[sin] = [ {common:.6g} {peak:.6g} {frequency:.6g} 0 0 0 ]"


VECTORS = ["v(ckp)", "v(ckn)", "v(qp)", "v(qn)", "i(vdd_a)", "i(vdd_b)", "i(vdd_c)", "i(vdd_t)"]


def run_span(frequency, floor=SETTLE_SECONDS, cycles=COUNTED_CYCLES):
    """Time step, start of the counted window and stop time of a run at frequency, settling for at least
    floor seconds and then counting cycles input cycles."""
    period = 1.0 / frequency
    settle = max(floor, SETTLE_CYCLES * period)
    return period / STEPS_PER_CYCLE, settle, settle + cycles * period


class Session:
    """A deck held in one ngspice process; each point alters the clock sources and runs again.

    Reading sky130's models takes about 0.8 s of CPU, and the deck is the same at every point. The mismatch of
    a sample is drawn once, when the deck is read, exactly as in a process of its own. circuit makes the deck
    from a frequency, amplitude, common mode and source resistance, with the clock sources of drive_lines.
    """

    def __init__(self, common, ohms, folder=None, includes=(), circuit=bench_circuit, vectors=VECTORS,
                 name="divider"):
        self.common = common
        self.vectors = list(vectors)
        self.name = name
        self.folder = Path(folder or spice.work_folder())
        self.folder.mkdir(parents=True, exist_ok=True)
        header, netlist = spice.corner_files()
        lines = [f"{name} session", f".include {header}", f".include {netlist}"]
        lines += [f".include {spice.ROOT / path}" for path in includes]
        lines += [circuit(START_GHZ * 1e9, 0.0, common, ohms).strip(), spice.options_line("method=trap"),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", ".endc",
                  ".end", ""]
        deck = self.folder / f"{name}_session.sp"
        deck.write_text("\n".join(lines))
        self.log = open(self.folder / f"{name}_session.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command(spice.save_line(self.vectors))

    def command(self, *lines):
        """Send lines and read ngspice's answer up to an echoed marker; an error line raises."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {marker}")))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spice.SimulationError(f"ngspice stopped; see {self.log.name}") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise spice.SimulationError(f"ngspice stopped before {marker}; see {self.log.name}")
            self.log.write(line)
            if line.strip() == marker:
                break
            answer.append(line)
        errors = [line.strip() for line in answer if spice.is_error(line)]
        if errors:
            self.log.flush()
            raise spice.SimulationError(f"ngspice failed ({errors[0]}); see {self.log.name}")
        return answer

    def run(self, frequency, amplitude, floor=SETTLE_SECONDS, cycles=COUNTED_CYCLES):
        """Vectors of one run at this clock frequency and differential peak amplitude."""
        step, _, stop = run_span(frequency, floor, cycles)
        return self.transient(frequency, amplitude, step, stop)

    def transient(self, frequency, amplitude, step, stop):
        """Vectors of one transient to stop at this time step, clock frequency and differential peak amplitude."""
        label = f"{self.name}_{frequency / 1e6:.1f}mhz_{amplitude * 1e3:.1f}mv"
        data = self.folder / f"{label}.dat"
        data.unlink(missing_ok=True)
        self.command(clock_alter("vclkp", frequency, amplitude / 2, self.common),
                     clock_alter("vclkn", frequency, -amplitude / 2, self.common),
                     f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                     f"wrdata {data.name} " + " ".join(self.vectors),
                     "destroy all")
        if not data.is_file():
            raise spice.SimulationError(f"ngspice wrote no {data.name}; see {self.log.name}")
        return spice.read_columns(data, self.vectors)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *details):
        if details[0] is not None and self.process.poll() is None:
            self.process.kill()
        self.close()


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


def point(session, frequency, amplitude, floor=SETTLE_SECONDS, cycles=COUNTED_CYCLES):
    """Whether div2_scl_a divides exactly at this input frequency and differential peak amplitude, and the
    supply currents in amperes."""
    data = session.run(frequency, amplitude, floor, cycles)
    _, start, stop = run_span(frequency, floor, cycles)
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


def range_edge(passes, start, trials, resolution_share):
    """Last frequency from start along trials (moving away from it) for which passes() holds, refined by
    bisection to resolution_share of the frequency.

    passes(start) must hold. Every trial passing is an error: the scan did not reach the edge.
    """
    good = start
    for trial in trials:
        if not passes(trial):
            bad = trial
            break
        good = trial
    else:
        raise ValueError(f"still divides at {good:.4g} GHz, the last of {len(trials)} steps; no edge found")
    return narrow(passes, good, bad, lambda good, bad: abs(bad - good) > resolution_share * min(good, bad))


def low_trials(start=START_GHZ, lowest=LOWEST_GHZ, steps=LOW_STEPS):
    ratio = (lowest / start) ** (1.0 / steps)
    return [start * ratio ** index for index in range(1, steps)] + [lowest]


def high_trials(start=START_GHZ, factor=HIGH_FACTOR, steps=HIGH_STEPS):
    return [start * factor ** index for index in range(1, steps + 1)]


def least_amplitude(passes, largest, resolution):
    """Least amplitude in (0, largest] for which passes() holds, by bisection; passes(largest) must hold
    and zero amplitude is taken to fail without a run."""
    return narrow(passes, largest, 0.0, lambda good, bad: good - bad > resolution)


def narrow(passes, good, bad, wide):
    """Bisect between a passing and a failing value while wide(good, bad) holds; the last passing value."""
    while wide(good, bad):
        middle = 0.5 * (good + bad)
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", nargs="+", default=[], metavar="CELL",
                        help="blocks that the configuration does not list, taken from circuits/CELL.spice")
    options = parser.parse_args(arguments)
    if options.schematic:
        netlist = spice.corner_files()[1]
        INCLUDES[:] = schematic_includes(options.schematic, netlist.read_text())
    # the configurations do not list bias for this bench
    INCLUDES.extend(bias_block.includes())

    amplitude, common, tank_hz = tank_drive(INCLUDES)
    ohms = source_ohms()
    print(f"tank_ghz = {tank_hz / 1e9:.4f}")
    print(f"tank_amplitude_mv = {amplitude * 1e3:.1f}")
    print(f"tank_common_mode_v = {common:.4f}")
    print(f"source_ohms = {ohms:.1f}")

    with Session(common, ohms, includes=INCLUDES) as session:
        results = {}

        def run(ghz, volts, floor=SETTLE_SECONDS, cycles=COUNTED_CYCLES):
            key = (round(ghz, 9), round(volts, 9), floor, cycles)
            if key not in results:
                results[key] = point(session, ghz * 1e9, volts, floor, cycles)
            return results[key]

        ok, currents = run(START_GHZ, amplitude, DRIVE_SETTLE_SECONDS)
        if not ok:
            print(f"div2_scl_a does not divide by two at {START_GHZ} GHz, so it has no range", file=sys.stderr)
            return 1

        # the mismatch row judges high_ghz alone, so a sample leaves out the low edge and the least drive
        high = range_edge(lambda ghz: run(ghz, amplitude, SETTLE_SECONDS, SHORT_COUNTED_CYCLES)[0], START_GHZ,
                          high_trials(), RESOLUTION_SHARE)
        if not spice.is_sample():
            low = range_edge(lambda ghz: run(ghz, amplitude)[0], START_GHZ, low_trials(), RESOLUTION_SHARE)
            least = least_amplitude(
                lambda volts: run(START_GHZ, volts, DRIVE_SETTLE_SECONDS, SHORT_COUNTED_CYCLES)[0], amplitude,
                AMPLITUDE_RESOLUTION)

    if not spice.is_sample():
        print(f"low_ghz = {low:.4f}")
    print(f"high_ghz = {high:.4f}")
    if not spice.is_sample():
        print(f"min_amplitude_mv = {least * 1e3:.1f}")
    print(f"divider_current_ma = {currents['a'] * 1e3:.4f}")
    print(f"div2_scl_b_current_ma = {currents['b'] * 1e3:.4f}")
    print(f"cml2cmos_current_ma = {currents['c'] * 1e3:.4f}")
    print(f"tspc_pair_current_ma = {currents['t'] * 1e3:.4f}")
    print(f"bench_cpu_s = {spice.children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, DriveError, ValueError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(2)
