import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402

REPORT = (ROOT / "tests/cases/flow_report.txt").read_text()
ROUTE_LOG = (ROOT / "tests/cases/flow_route.log").read_text()


def slack_table(rows):
    lines = ["Group                                   Slack", "-" * 45]
    lines += [f"{group:<40}{slack:.3f}" for group, slack in rows.items()]
    return "\n".join(lines) + "\n"


def report(setup_slow, setup_fast, hold_slow, hold_fast):
    text = ""
    for name, corner, slack in (("setup", "slow", setup_slow), ("hold", "slow", hold_slow),
                                ("setup", "fast", setup_fast), ("hold", "fast", hold_fast)):
        rows = {"asynchronous": 5.0, "CLK_FB2": slack, "CLK_REF2": 4.0}
        if name == "setup":
            rows["path delay"] = 6.0
        text += f"section {name} {corner}\n" + slack_table(rows) + "\n"
    cells = REPORT[REPORT.index("section cells"):]
    return text + cells


def without_section(text, name):
    start = text.index(f"section {name}")
    end = text.index("section ", start + 1)
    return text[:start] + text[end:]


# the committed report of a routed run

def test_known_report():
    figures = run_flow.parse_report(REPORT)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.263, rel=1e-6, abs=0)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.525, rel=1e-6, abs=0)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.295, rel=1e-6, abs=0)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.076, rel=1e-6, abs=0)
    assert figures["setup_slack_ns"] == pytest.approx(0.263, rel=1e-6, abs=0)
    assert figures["hold_slack_ns"] == pytest.approx(0.076, rel=1e-6, abs=0)
    # 7792 cells in all, less 5515 fill and 664 tap cells
    assert figures["cells"] == 1613
    assert figures["cell_area_um2"] == pytest.approx(48950.70 - 31833.03 - 830.80, rel=1e-6, abs=0)
    assert figures["die_area_um2"] == pytest.approx(224.6 * 224.6, rel=1e-6, abs=0)


def test_worst_group_of_a_corner():
    text = REPORT.replace("CLK_REF2                                7.774", "CLK_REF2                               -1.250")
    figures = run_flow.parse_report(text)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-1.25, rel=1e-6, abs=0)
    assert figures["setup_slack_ns"] == pytest.approx(-1.25, rel=1e-6, abs=0)
    assert figures["setup_slack_fast_ns"] == pytest.approx(5.525, rel=1e-6, abs=0)


@pytest.mark.parametrize("slow, fast", [(-0.5, 0.2), (0.2, -0.5)])
def test_worst_corner_in_both_orders(slow, fast):
    figures = run_flow.parse_report(report(slow, fast, fast + 1.0, slow + 1.0))
    assert figures["setup_slack_slow_ns"] == pytest.approx(slow, rel=1e-6, abs=0)
    assert figures["setup_slack_fast_ns"] == pytest.approx(fast, rel=1e-6, abs=0)
    assert figures["setup_slack_ns"] == pytest.approx(-0.5, rel=1e-6, abs=0)
    assert figures["hold_slack_slow_ns"] == pytest.approx(fast + 1.0, rel=1e-6, abs=0)
    assert figures["hold_slack_fast_ns"] == pytest.approx(slow + 1.0, rel=1e-6, abs=0)
    assert figures["hold_slack_ns"] == pytest.approx(0.5, rel=1e-6, abs=0)


# missing parts

@pytest.mark.parametrize("name", ["setup slow", "hold fast", "cells", "die"])
def test_missing_section_fails(name):
    with pytest.raises(run_flow.FlowError, match="no section"):
        run_flow.parse_report(without_section(REPORT, name))


def test_cut_report_fails():
    with pytest.raises(run_flow.FlowError, match="section end"):
        run_flow.parse_report(REPORT[:REPORT.index("section end")])


def test_no_paths_fails():
    start = REPORT.index("section hold fast\n") + len("section hold fast\n")
    end = REPORT.index("section cells")
    with pytest.raises(run_flow.FlowError, match="hold fast"):
        run_flow.parse_report(REPORT[:start] + "No paths found.\n\n" + REPORT[end:])


def test_missing_clock_fails():
    text = REPORT.replace("CLK_FB2                                 0.588\n", "")
    with pytest.raises(run_flow.FlowError, match="hold slow: no slack for CLK_FB2"):
        run_flow.parse_report(text)


def test_missing_crossings_fail():
    text = REPORT.replace("path delay                              7.514\n", "")
    with pytest.raises(run_flow.FlowError, match="crossings"):
        run_flow.parse_report(text)


def test_missing_fill_row_fails():
    text = "".join(line for line in REPORT.splitlines(keepends=True) if "Fill cell" not in line)
    with pytest.raises(run_flow.FlowError, match="no Fill cell row"):
        run_flow.parse_report(text)


def test_repeated_section_fails():
    with pytest.raises(run_flow.FlowError, match="twice"):
        run_flow.parse_report(REPORT.replace("section hold fast", "section hold slow"))


# garbled lines

@pytest.mark.parametrize("old, new", [
    ("CLK_FB2                                 0.263", "CLK_FB2                                 0.2.63"),
    ("CLK_FB2                                 0.263", "CLK_FB2                                 nan"),
    ("asynchronous                            0.076", "asynchronous                            "),
    ("  Total                                  7792   48950.70", "  Total                                  7792"),
    ("  Tap cell                                664     830.80", "  Tap cell                                six     830.80"),
    ("die 224.600 224.600", "die 224.600"),
    ("Group                                   Slack", "Group                                   Delay"),
])
def test_garbled_line_fails(old, new):
    assert old in REPORT
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_report(REPORT.replace(old, new, 1))


def test_tool_message_is_not_a_row():
    text = REPORT.replace("section hold fast\n", "section hold fast\n[WARNING STA-1234] something\n")
    assert run_flow.parse_report(text)["hold_slack_fast_ns"] == pytest.approx(0.076, rel=1e-6, abs=0)


# route log

def test_known_route_log():
    assert run_flow.parse_route_log(ROUTE_LOG) == (0, 0)


def test_last_count_is_taken():
    # 505, 93 and 79 before the final 0: a figure from the wrong line reads non-zero
    text = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 7.")
    assert run_flow.parse_route_log(text) == (7, 0)
    text = ROUTE_LOG.replace("Found 0 net violations.", "Found 3 net violations.")
    assert run_flow.parse_route_log(text) == (0, 3)


@pytest.mark.parametrize("marker", ["DRT-0199", "ANT-0002"])
def test_route_log_without_count_fails(marker):
    text = "".join(line for line in ROUTE_LOG.splitlines(keepends=True) if marker not in line)
    with pytest.raises(run_flow.FlowError, match="no .* count"):
        run_flow.parse_route_log(text)


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 0.", "Number of violations = none."),
    ("Number of violations = 93.", "Number of violations = -93."),
    ("Found 0 net violations.", "Found net violations."),
])
def test_garbled_route_line_fails(old, new):
    with pytest.raises(run_flow.FlowError, match="unreadable"):
        run_flow.parse_route_log(ROUTE_LOG.replace(old, new, 1))


# the constraints' register patterns, in OpenSTA on a two-flop netlist

CONSTRAINTS = (ROOT / "flow/lulsa_ctrl.sdc").read_text()

LIBERTY = """library (cells) {
  delay_model : table_lookup;
  cell (flop) {
    area : 1;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
"""


def registers_proc():
    start = CONSTRAINTS.index("proc registers")
    return CONSTRAINTS[start:CONSTRAINTS.index("\n}\n", start) + 3]


def flag_crossing_source():
    lines = [line for line in CONSTRAINTS.splitlines() if "[registers {u_ref_monitor.flag$*}]" in line]
    assert len(lines) == 1
    return re.match(r"^crossing \[registers \{(.*?)\}\] \[registers", lines[0]).group(1)


NETLIST = r"""module lulsa_ctrl (clk, d, q);
  input clk, d;
  output q;
  wire n;
  flop \SETTER (.CLK(clk), .D(d), .Q(n));
  flop \u_ref_monitor.flag$_DFFE_PP1P_ (.CLK(clk), .D(n), .Q(q));
endmodule
"""

SCRIPT = """read_liberty cells.lib
read_verilog top.v
link_design lulsa_ctrl
PROC
if {[catch {registers {PATTERNS}} found]} {
  puts "refused: $found"
} else {
  foreach cell $found { puts "matched [get_full_name $cell]" }
}
"""


def matched_registers(tmp_path, setter):
    """What the flag crossing's source takes in a netlist whose setting flop is named setter."""
    assert shutil.which("sta"), "OpenSTA is needed"
    (tmp_path / "cells.lib").write_text(LIBERTY)
    (tmp_path / "top.v").write_text(NETLIST.replace("SETTER", setter))
    (tmp_path / "run.tcl").write_text(SCRIPT.replace("PROC", registers_proc()).replace("PATTERNS", flag_crossing_source()))
    result = subprocess.run(["sta", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("matched ", "refused: "))]
    assert result.returncode == 0 and lines, result.stdout + result.stderr
    return lines


@pytest.mark.parametrize("setter", ["u_ref_monitor.lor$_DFFE_PN0P_", "u_ref_monitor.lor_set$_DFF_PN0_"])
def test_flag_crossing_takes_either_name(tmp_path, setter):
    assert matched_registers(tmp_path, setter) == [f"matched {setter}"]


@pytest.mark.parametrize("setter", ["u_ref_monitor.lor_seen$_DFF_PN0_", "u_ref_monitor.armed$_DFF_PN0_"])
def test_flag_crossing_without_its_register_stops(tmp_path, setter):
    found = matched_registers(tmp_path, setter)
    assert len(found) == 1 and found[0].startswith("refused: lulsa_ctrl.sdc: no register matches")
