"""Logic bench: Verilator lint and Yosys synthesis of lulsa_ctrl, then the Icarus testbenches.

The closed-loop testbench runs each case in its own vvp process around the real-number loop model, with the
oscillator's tuning table written here from tests/cases. Figures: failures (failed checks, lint and synthesis
complaints, inferred latches, and latencies that differ from the loop model's), unknown_outputs (from the
reset test) and cases.
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from model.package import MissingConstant, constant, read_package  # noqa: E402
from model.sequence import HANDSHAKE_CYCLES, HOLD_CYCLES, SEARCH_ISSUE_CYCLES, SEARCH_START_CYCLES  # noqa: E402

# package first, then every module of the design
RTL = ("rtl/lulsa_pkg.sv", "rtl/ref_monitor.sv", "rtl/fb_counter.sv", "rtl/lock_detect.sv", "rtl/band_search.sv",
       "rtl/sequencer.sv", "rtl/regs.sv", "rtl/lulsa_ctrl.sv")
TOP = "lulsa_ctrl"
TESTBENCH = ("tb/vco_model.sv", "tb/lulsa_tb.sv")
RESET_TESTBENCH = ("tb/lulsa_reset_tb.sv",)
TOOLS = ("iverilog", "vvp", "verilator", "yosys")

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = tuple(range(8))
COLUMNS = ("band", "vctrl_v", "frequency_ghz")

# oscillators that no band tunes to 4 GHz: far above it, and band 0's floor 1.3, 1.6, 1.9 and 2.7 counts of
# the short window above it
NO_BAND_SHIFT_HZ = 700e6
EDGE_BAND_LOWEST_HZ = 4.04e9
EDGE_TABLES = {"no_band_edge": EDGE_BAND_LOWEST_HZ, "no_band_edge_4050": 4.050e9, "no_band_edge_4060": 4.060e9,
               "no_band_edge_4085": 4.085e9}

# flat bands 44 MHz apart with band 3 at 4.001 GHz and band 4 at 4.045 GHz, and band 2 at exactly 4.000 GHz
RESOLUTION_BAND3_HZ = 4.001e9
RESOLUTION_STEP_HZ = 44e6
RESOLUTION_EXACT_BAND = 2
TARGET_HZ = 4.0e9

CASES = (
    ("nominal", "tt"),
    ("corner_tt", "tt"),
    ("corner_ss_hot", "ss_hot"),
    ("corner_ff_cold", "ff_cold"),
    ("no_band", "no_band"),
    ("no_band_edge", "no_band_edge"),
    ("no_band_edge_4050", "no_band_edge_4050"),
    ("no_band_edge_4060", "no_band_edge_4060"),
    ("no_band_edge_4085", "no_band_edge_4085"),
    ("stopped_feedback", "tt"),
    ("reset_every_state", "tt"),
    ("dropouts", "tt"),
    ("return_20mhz", "tt"),
    ("return_60mhz", "tt"),
    ("return_125mhz", "tt"),
    ("two_returns_125mhz", "tt"),
    ("two_returns_20mhz", "tt"),
    ("error_in_lock", "tt"),
    ("missing_edges", "tt"),
    ("short_dropouts", "tt"),
    ("feedback_stops_in_hold", "tt"),
    ("return_phases", "tt"),
    ("phase_sweep", "tt"),
    ("stutter_locked", "tt"),
    ("stutter_search", "tt"),
    ("stutter_locked_feedback_stopped", "tt"),
    ("stutter_search_feedback_stopped", "tt"),
    ("restart_in_relock", "tt"),
    ("count_resolution", "resolution"),
)
WORKERS = 2

CASE_LINE = re.compile(r"^case (\S+) (pass|miss) checks=(\d+) failed=(\d+)")
LATENCY_LINE = re.compile(r"^latency (\S+) (\w+) (\d+) (\S+) (\S+)$")
LATENCIES = ("first_window", "count_return", "issue", "search_issue", "hold")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")
CELLS_LINE = re.compile(r"^\s+(\d+)\s+cells$")


class BenchError(RuntimeError):
    pass


def read_band_table(path):
    """{band: [(vctrl_v, frequency_hz), ...]} rising in VCTRL, from a CSV with '#' comment lines."""
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise ValueError(f"{path}: no {', '.join(COLUMNS)} columns")
    table = {}
    for row in rows:
        try:
            band = int(row["band"])
            vctrl = float(row["vctrl_v"])
            frequency = float(row["frequency_ghz"]) * 1e9
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
        if band not in BANDS or not math.isfinite(vctrl) or not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"{path}: bad row {row}")
        table.setdefault(band, []).append((vctrl, frequency))
    if sorted(table) != list(BANDS):
        raise ValueError(f"{path}: bands {sorted(table)}, all of {BANDS[0]} to {BANDS[-1]} needed")
    for band, points in table.items():
        points.sort()
        voltages = [vctrl for vctrl, _ in points]
        if len(points) < 2 or len(set(voltages)) != len(voltages):
            raise ValueError(f"{path}: band {band} needs two or more distinct VCTRL points")
    return table


def read_vsearch(path):
    """VSEARCH in volts from a band table's '# vsearch_v = ' line; exactly one is needed."""
    found = re.findall(r"^# vsearch_v = (\S+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} vsearch_v lines, one needed")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: unreadable vsearch_v {found[0]}") from None
    if not 0.4 <= value <= 1.3:
        raise ValueError(f"{path}: vsearch_v {value} outside the control range")
    return value


def shifted(table, offset_hz):
    return {band: [(vctrl, frequency + offset_hz) for vctrl, frequency in points] for band, points in table.items()}


def edge_table(table, lowest_hz=EDGE_BAND_LOWEST_HZ):
    """The table moved up until its lowest frequency of band 0 is lowest_hz."""
    return shifted(table, lowest_hz - min(frequency for _, frequency in table[BANDS[0]]))


def resolution_table(voltages=(0.4, 1.1, 1.3)):
    table = {band: [(vctrl, RESOLUTION_BAND3_HZ + (band - 3) * RESOLUTION_STEP_HZ) for vctrl in voltages]
             for band in BANDS}
    table[RESOLUTION_EXACT_BAND] = [(vctrl, TARGET_HZ) for vctrl in voltages]
    return table


def write_table(table, path):
    with open(path, "w") as stream:
        for band in BANDS:
            for vctrl, frequency in table[band]:
                stream.write(f"{band} {vctrl:.6g} {frequency:.9e}\n")


def parse_case(text):
    """(name, passed, checks, failed) from the last case line of a vvp run."""
    found = [CASE_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if not found:
        raise BenchError("no case line in the simulation's output")
    match = found[-1]
    return match.group(1), match.group(2) == "pass", int(match.group(3)), int(match.group(4))


def parse_latencies(text):
    """{name: (count, least, most)} in CLK_REF2 cycles from a vvp run's latency lines, one for each name."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("latency "):
            continue
        match = LATENCY_LINE.match(line.strip())
        if not match or match.group(2) not in LATENCIES or match.group(2) in found:
            raise BenchError(f"unreadable latency line: {line.strip()}")
        count = int(match.group(3))
        try:
            least, most = float(match.group(4)), float(match.group(5))
        except ValueError:
            raise BenchError(f"unreadable latency line: {line.strip()}") from None
        if count and not (0 <= least <= most and math.isfinite(most)):
            raise BenchError(f"latency line out of order: {line.strip()}")
        found[match.group(2)] = (count, least, most)
    missing = [name for name in LATENCIES if name not in found]
    if missing:
        raise BenchError(f"no latency line for {', '.join(missing)}")
    return found


def merge_latencies(runs):
    """{name: (least, most)} over every run that timed it; a name that no run timed is an error."""
    merged = {}
    for name in LATENCIES:
        timed = [(least, most) for run in runs for count, least, most in [run[name]] if count]
        if not timed:
            raise BenchError(f"no case timed the {name} latency")
        merged[name] = (min(least for least, _ in timed), max(most for _, most in timed))
    return merged


def model_latencies(package_path=ROOT / "rtl/lulsa_pkg.sv"):
    """The loop model's figures, in CLK_REF2 cycles, against which the testbench's latencies are compared."""
    package = read_package(package_path)
    return {"first_window": constant(package, "PRESET_CYCLES") + SEARCH_START_CYCLES,
            "handshake": HANDSHAKE_CYCLES,
            "bit_gap": HANDSHAKE_CYCLES + constant(package, "BIT_WAIT_CYCLES") + SEARCH_ISSUE_CYCLES,
            "hold": HOLD_CYCLES}


def measured_latencies(merged):
    """The testbench's figures for the model's, from the latest case of each part. The model steps whole cycles,
    so a part measured in half cycles is rounded up. A window's count returns by the same handshake in every
    state, so its latest case, taken over every window, counts in the search as well."""
    count_return = math.ceil(merged["count_return"][1] - 1e-9)
    return {"first_window": math.ceil(merged["first_window"][1] - 1e-9),
            "handshake": count_return + math.ceil(merged["issue"][1] - 1e-9),
            "bit_gap": count_return + math.ceil(merged["search_issue"][1] - 1e-9),
            "hold": math.ceil(merged["hold"][1] - 1e-9)}


def latency_mismatches(measured, model):
    """Lines naming each figure on which the testbench and the loop model differ."""
    return [f"{name}: the testbench's {measured[name]} cycles, the loop model's {cycles}"
            for name, cycles in model.items() if measured[name] != cycles]


def parse_unknown(text):
    found = [UNKNOWN_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError("the reset test printed no unknown_outputs line")
    return int(found[0].group(1))


def tool_complaints(text, prefixes):
    return [line for line in text.splitlines() if line.lstrip().startswith(prefixes)]


def run(command, work, log_name):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / log_name).write_text(text)
    return result.returncode, text


def lint(work, sources=RTL, top=TOP):
    code, text = run(["verilator", "--lint-only", "-Wall", *sources, "--top-module", top], work, "lint.log")
    complaints = tool_complaints(text, ("%Warning", "%Error"))
    if code != 0 and not complaints:
        complaints = [f"verilator exited with {code}"]
    return complaints


def synthesis(work, sources=RTL, top=TOP):
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {top}; hierarchy -check -top {top}; "
              f"proc; flatten; synth -top {top}; check -assert; stat")
    code, text = run(["yosys", "-p", script], work, "synthesis.log")
    complaints = tool_complaints(text, ("Warning:", "ERROR:"))
    complaints += [line for line in text.splitlines() if "Latch inferred" in line or "$dlatch" in line
                   or "$_DLATCH" in line]
    if code != 0 and not complaints:
        complaints = [f"yosys exited with {code}"]
    cells = [int(match.group(1)) for match in map(CELLS_LINE.match, text.splitlines()) if match]
    if code == 0 and not cells:
        raise BenchError("yosys printed no cell count")
    return complaints, cells[-1] if cells else 0


def tables(work):
    """{name: (path of the testbench's table, VSEARCH)}; the made-up tables take VSEARCH at tt."""
    sources = {corner: ROOT / f"tests/cases/band_table_{corner}.csv" for corner in CORNERS}
    corners = {corner: read_band_table(path) for corner, path in sources.items()}
    levels = {corner: read_vsearch(path) for corner, path in sources.items()}
    built = dict(corners)
    built["no_band"] = shifted(corners["tt"], NO_BAND_SHIFT_HZ)
    for name, lowest_hz in EDGE_TABLES.items():
        built[name] = edge_table(corners["tt"], lowest_hz)
    built["resolution"] = resolution_table()
    paths = {}
    for name, table in built.items():
        paths[name] = (work / f"table_{name}.txt", levels.get(name, levels["tt"]))
        write_table(table, paths[name][0])
    return paths


def simulate_case(work, image, name, table, vsearch):
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}", f"+table={table}", f"+vsearch={vsearch:.4f}"],
                            cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"case_{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"case {name}: vvp exited with {result.returncode}")
    found = parse_case(text)
    if found[0] != name:
        raise BenchError(f"case {name}: the simulation reported case {found[0]}")
    return found, parse_latencies(text)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    work.mkdir(parents=True, exist_ok=True)

    lint_complaints = lint(work)
    synthesis_complaints, cells = synthesis(work)
    for line in lint_complaints + synthesis_complaints:
        print(f"complaint: {line.strip()}")

    image = work / "lulsa_tb.vvp"
    reset_image = work / "lulsa_reset_tb.vvp"
    for target, top, sources in ((image, "lulsa_tb", TESTBENCH), (reset_image, "lulsa_reset_tb", RESET_TESTBENCH)):
        code, text = run(["iverilog", "-g2012", "-o", str(target), "-s", top, *RTL, *sources], work,
                         f"compile_{top}.log")
        if code != 0:
            raise BenchError(f"iverilog failed on {top}: {text.strip()[:400]}")

    code, text = run(["vvp", "-n", str(reset_image)], work, "reset.log")
    if code != 0:
        raise BenchError(f"the reset test exited with {code}")
    unknown = parse_unknown(text)

    paths = tables(work)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda case: simulate_case(work, image, case[0], *paths[case[1]]), CASES))
    results = [result for result, _ in runs]
    latencies = merge_latencies([latency for _, latency in runs])
    model = model_latencies()
    measured = measured_latencies(latencies)
    mismatches = latency_mismatches(measured, model)
    for line in mismatches:
        print(f"complaint: {line}")

    failed_checks = len(mismatches)
    for name, passed, checks, failed in results:
        failed_checks += failed
        print(f"case {name}: {'pass' if passed else 'miss'} ({checks} checks, {failed} failed)")

    for name in LATENCIES:
        least, most = latencies[name]
        print(f"{name}_least_cycles = {least:g}")
        print(f"{name}_latest_cycles = {most:g}")
    for name, cycles in model.items():
        print(f"{name}_testbench_cycles = {measured[name]}")
        print(f"{name}_model_cycles = {cycles}")
    print(f"latency_mismatches = {len(mismatches)}")
    print(f"lint_complaints = {len(lint_complaints)}")
    print(f"synthesis_complaints = {len(synthesis_complaints)}")
    print(f"synthesis_cells = {cells}")
    print(f"failures = {failed_checks + len(lint_complaints) + len(synthesis_complaints)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {len(results)}")
    print(f"cpu_s = {spice.children_cpu_s():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MissingConstant, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
