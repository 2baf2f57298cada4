import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
REPORT_SCRIPT = ROOT / "flow/report.tcl"
WORK = ROOT / "build/flow"
STAGE = Path("sky130hd/lulsa_ctrl/base")
THREADS = 2

CORNERS = ("slow", "fast")
CLOCKS = ("CLK_REF2", "CLK_FB2")
CROSSING_GROUP = "path delay"
NOT_LOGIC = ("Fill cell", "Tap cell")

SECTION_LINE = re.compile(r"^section (\w+)(?: (\w+))?$")
SLACK_HEADER = re.compile(r"^Group\s+Slack$")
SLACK_ROW = re.compile(r"^(\S(?:.*\S)?)\s+(-?\d+\.\d+)$")
CELLS_HEADER = re.compile(r"^Cell type report:\s+Count\s+Area$")
CELLS_ROW = re.compile(r"^\s+(\S(?:.*\S)?)\s+(\d+)\s+(\d+\.\d+)$")
DIE_ROW = re.compile(r"^die (\d+\.\d+) (\d+\.\d+)$")
DRC_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


class FlowError(RuntimeError):
    pass


def tool_message(line):
    return line.startswith(("[INFO ", "[WARNING "))


def split_sections(text):
    """{(name, corner or None): [lines]} between the report's 'section' markers, which must end with 'section end'."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION_LINE.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in sections:
                raise FlowError(f"report: section {' '.join(filter(None, key))} twice")
            sections[key] = []
            current = key
        elif current is not None:
            sections[current].append(line)
    if ("end", None) not in sections:
        raise FlowError("report: no 'section end', so it was cut short")
    return sections


def section(sections, name, corner=None):
    try:
        return sections[(name, corner)]
    except KeyError:
        raise FlowError(f"report: no section {name}{' ' + corner if corner else ''}") from None


def parse_slack_table(lines, where):
    """{group: slack_ns} from one 'report_checks -format slack_only' table."""
    slacks = {}
    header = False
    for line in lines:
        if not line.strip() or tool_message(line) or set(line.strip()) == {"-"}:
            continue
        if SLACK_HEADER.match(line):
            header = True
            continue
        match = SLACK_ROW.match(line)
        if not header or not match or match.group(1) in slacks:
            raise FlowError(f"report: {where}: unreadable line {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    missing = [clock for clock in CLOCKS if clock not in slacks]
    if missing:
        raise FlowError(f"report: {where}: no slack for {', '.join(missing)}")
    return slacks


def parse_cells(lines):
    """(cells, area_um2) of every cell but fill and tap cells, from report_cell_usage."""
    rows = {}
    header = False
    for line in lines:
        if not line.strip() or tool_message(line):
            continue
        if CELLS_HEADER.match(line):
            header = True
            continue
        match = CELLS_ROW.match(line)
        if not header or not match or match.group(1) in rows:
            raise FlowError(f"report: cells: unreadable line {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
    for name in ("Total", *NOT_LOGIC):
        if name not in rows:
            raise FlowError(f"report: cells: no {name} row")
    count = rows["Total"][0] - sum(rows[name][0] for name in NOT_LOGIC)
    area = rows["Total"][1] - sum(rows[name][1] for name in NOT_LOGIC)
    return count, area


def parse_die(lines):
    rows = [line for line in lines if line.strip() and not tool_message(line)]
    match = DIE_ROW.match(rows[0]) if len(rows) == 1 else None
    if not match:
        raise FlowError(f"report: die: expected one 'die WIDTH HEIGHT' line, found {rows}")
    return float(match.group(1)) * float(match.group(2))


def parse_report(text, corners=CORNERS):
    """Figures of the routed design from the output of report.tcl."""
    sections = split_sections(text)
    figures = {}
    for corner in corners:
        setup = parse_slack_table(section(sections, "setup", corner), f"setup {corner}")
        if CROSSING_GROUP not in setup:
            raise FlowError(f"report: setup {corner}: no slack for the crossings ({CROSSING_GROUP})")
        hold = parse_slack_table(section(sections, "hold", corner), f"hold {corner}")
        figures[f"setup_slack_{corner}_ns"] = min(setup.values())
        figures[f"hold_slack_{corner}_ns"] = min(hold.values())
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in corners)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in corners)
    figures["cells"], figures["cell_area_um2"] = parse_cells(section(sections, "cells"))
    figures["die_area_um2"] = parse_die(section(sections, "die"))
    return figures


def last_count(text, marker, pattern, what):
    counts = []
    for line in text.splitlines():
        if marker in line:
            match = pattern.match(line)
            if not match:
                raise FlowError(f"route log: unreadable {what} line {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"route log: no {what} count")
    return counts[-1]


def parse_route_log(text):
    """(drc, antenna) violations left after detailed routing, the last count of each in the route step's log."""
    drc = last_count(text, "DRT-0199", DRC_LINE, "DRC violations")
    antenna = last_count(text, "ANT-0002", ANTENNA_LINE, "antenna violations")
    return drc, antenna


def make(targets, log_path, work):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    environment = dict(os.environ, FLOW_HOME=flow_home, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               *targets]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log_path).read_text().splitlines(keepends=True)[-15:])
        raise FlowError(f"{' '.join(targets)} exited with {result.returncode}, see {log_path}:\n{tail}")
    return Path(log_path).read_text()


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    make(["route"], WORK / "flow.log", WORK)
    drc, antenna = parse_route_log((WORK / "logs" / STAGE / "5_2_route.log").read_text())
    figures = parse_report(make(["run", f"RUN_SCRIPT={REPORT_SCRIPT}"], WORK / "report.log", WORK))

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.3f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
