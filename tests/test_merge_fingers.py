import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

FINGERS = """.subckt pair A B T VSS
X0 A G T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.61 ps=4.61 w=2 l=0.15
X1 T G A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X2 B G T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.15
X3 A G T VSS sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5
X4 A T VSS sky130_fd_pr__res_high_po_1p41 l=1.4
C0 A VSS 1.5e-15
.ends pair
"""


def merged_lines():
    return merge_fingers.merge(FINGERS.splitlines(keepends=True))


def test_fingers_joining_the_same_nets_in_either_order_become_one_device():
    first = next(line for line in merged_lines() if line.startswith("X0 "))
    values = merge_fingers.parameters(first.split("sky130_fd_pr__nfet_01v8_lvt", 1)[1])
    assert first.split()[1:5] == ["A", "G", "T", "VSS"]
    assert values["nf"] == 2 and values["w"] == pytest.approx(4, rel=1e-6, abs=0)
    # X1's drain is X0's source, so its source area joins X0's drain area
    assert values["ad"] == pytest.approx(0.28 + 0.28, rel=1e-6, abs=0) and values["as"] == pytest.approx(0.61 + 0.28,
                                         rel=1e-6, abs=0)


def test_another_net_or_length_stays_a_device_of_its_own():
    lines = merged_lines()
    assert sum(line.startswith(("X0 ", "X2 ", "X3 ")) for line in lines) == 3
    assert not any(line.startswith("X1 ") for line in lines)


def test_capacitors_resistors_and_subcircuit_lines_pass_unchanged():
    lines = merged_lines()
    for kept in ("X4 A T VSS sky130_fd_pr__res_high_po_1p41 l=1.4\n", "C0 A VSS 1.5e-15\n", ".ends pair\n"):
        assert kept in lines
    assert lines[0] == ".subckt pair A B T VSS\n"


def test_a_device_already_with_fingers_is_refused():
    with pytest.raises(ValueError, match="already merged"):
        merge_fingers.merge(["X0 A G T VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2\n"])
