import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def test_options_line_puts_the_solver_before_the_runs_own_options():
    assert spice.options_line("method=trap reltol=1e-4") == ".options klu method=trap reltol=1e-4"
    assert spice.options_line() == ".options klu"
    assert spice.options_line("method=trap", solver="") == ".options method=trap"
    assert spice.options_line(solver="") == ""


@pytest.fixture
def stub_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_a_run_with_the_solver_gives_a_known_divider_and_rc_charge(stub_corner):
    circuit = "\n".join(["vin in 0 pwl(0 0 1p 1.8)", "rtop in mid 3k", "rbottom mid 0 6k", "cmid mid 0 1p"])
    result = spice.run("divider", circuit, "tran 1p 20n 0 10p", ["v(mid)"], folder=stub_corner / "runs")
    # 1.2 V through 2 kohm into 1 pF: 2 ns time constant, ten of them by the end
    assert result["v(mid)"][-1] == pytest.approx(1.2, abs=1e-4)
    index = abs(result["scale"] - 2e-9).argmin()
    assert result["v(mid)"][index] == pytest.approx(1.2 * (1 - 0.3679), rel=0.01, abs=0)
    assert ".options klu" in (stub_corner / "runs" / "divider.sp").read_text()


def test_only_plain_voltages_and_currents_are_saved():
    assert spice.save_line(["v(xtop.vp)", "i(vsupply)"]) == "save v(xtop.vp) i(vsupply)"
    assert spice.save_line(["v(vp)", "real(v(vctrl))"]) == ""
    assert spice.save_line(["v(vp,vn)"]) == ""
    assert spice.save_line([]) == ""
