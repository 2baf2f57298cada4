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


# logs of small garbled decks run in ngspice-45, blank lines and data rows left out
GARBLED_LOGS = {
    "invalid_instance_line": ("""
Warning: 'r1 in out' is not a valid resistor instance line, ignored!
Note: No compatibility mode selected!
Circuit: shortline deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
v(out) = 0.000000e+00
ngspice-45 done
""", "Warning: 'r1 in out' is not a valid resistor instance line, ignored!"),
    "model_parameter_ignored": ("""
Note: No compatibility mode selected!
Circuit: modelparam deck
Warning: Model issue on line 4 :
  .model rmod r foo=3 rsh=1 ...
unrecognized parameter (foo) - ignored
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
v(out) = 5.000000e-01
ngspice-45 done
""", "unrecognized parameter (foo) - ignored"),
    "xspice_parameter_ignored": ("""
Note: No compatibility mode selected!
Circuit: xspice bad parameter
Warning: Model issue on line 5 :
  .model adc_half adc_bridge(in_low=0.8 in_high=1.0 rise_dly=1p) ...
MIF: unrecognized parameter (rise_dly) - ignored
MIF: unrecognized parameter (1p) - ignored
Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 170
ngspice-45 done
""", "MIF: unrecognized parameter (rise_dly) - ignored"),
    "verilog_a_parameter_ignored": ("""
Note: No compatibility mode selected!
Circuit: osdi bad parameter
Warning: Model issue on line 4 :
  .model vco vco_behavioural f0=4e9 v0=0.9 kvx=-5e8 amplitude=0.6 vcm=0.9  ...
unrecognized parameter (kvx) - ignored
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 108
ngspice-45 done
""", "unrecognized parameter (kvx) - ignored"),
    "undefined_parameter": ("""
Netlist line no. 3:
Undefined parameter [undefined_param]
Netlist line no. 3:
Cannot compute substitute
ERROR: fatal error in ngspice, exit(1)
Note: No compatibility mode selected!
Circuit: undefined parameter
""", "Undefined parameter [undefined_param]"),
    "missing_include": ("""
Error: Could not find include file nofile.spice
    While reading noinclude.sp
ERROR: fatal error in ngspice, exit(1)
""", "Error: Could not find include file nofile.spice"),
    "too_few_subcircuit_nodes": ("""
Too few parameters for subcircuit type "half" (instance: xx1)
    Simulation interrupted due to error!
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
Note: No compatibility mode selected!
Circuit: subcircuit node count
""", 'Too few parameters for subcircuit type "half" (instance: xx1)'),
    "too_many_subcircuit_nodes": ("""
Too many parameters for subcircuit type "half" (instance: xx1)
    Simulation interrupted due to error!
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
Note: No compatibility mode selected!
Circuit: xmany deck
""", 'Too many parameters for subcircuit type "half" (instance: xx1)'),
    "parameter_on_a_subcircuit_without_any": ("""
Netlist line no. 7:
 Mismatch: 0 formal but 1 actual params.
ERROR: fatal error in ngspice, exit(1)
Note: No compatibility mode selected!
Circuit: xnoparams deck
""", "Mismatch: 0 formal but 1 actual params."),
    "operating_point_singular": ("""
Warning: singular matrix:  check node v1#branch
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node v1#branch
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
doAnalyses: OP:  Timestep too small; cause unrecorded.
op simulation(s) aborted
Warning from checkvalid: vector out is not available or has zero length.
Note: No compatibility mode selected!
Circuit: vloop deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
DC solution failed -
ngspice-45 done
""", "op simulation(s) aborted"),
    "transient_aborted_with_rows": ("""
Note: No compatibility mode selected!
Circuit: nan_tran deck
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
Initial Transient Solution
Error: -0.1 out of range for sqrt
    in line b1
doAnalyses: TRAN:  Timestep too small; time = 5.45e-09, timestep = 1.25e-22: trouble with node "out"
tran simulation(s) aborted
No. of Data Rows : 65
ngspice-45 done
""", "tran simulation(s) aborted"),
}

# ngspice-45 drops an X line's parameter that the subcircuit does not declare without a word, so the log
# holds nothing to catch (.subckt half a b c rval=1k, x1 in out 0 half rvalue=2k)
UNDECLARED_SUBCIRCUIT_PARAMETER = """
Note: No compatibility mode selected!
Circuit: subcircuit bad parameter
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
v(out) = 3.333333e-01
ngspice-45 done
"""

# normal runs of the detector bench (sample 1 at tt) and of the loop bench's settling run (tt)
CLEAN_LOGS = {
    "kit_models_with_gmin_stepping": """
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Compatibility modes selected: hs a
Circuit: characteristic
option SCALE: Scale is set to 1e-06 for instance and model parameters
option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
xsspd.xrb1.rb                          1.73468
No. of Data Rows : 10912
ngspice-45 done
""",
    "xspice_and_verilog_a": """
Note: Compatibility modes selected: hs a
Circuit: settling
option SCALE: Scale is set to 1e-06 for instance and model parameters
Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Initial Transient Solution
--------------------------
Node                                   Voltage
----                                   -------
vdd                                        1.8
ngspice-45 done
""",
}


@pytest.mark.parametrize("log, line", GARBLED_LOGS.values(), ids=GARBLED_LOGS.keys())
def test_a_garbled_log_is_caught_on_its_own_message(log, line):
    assert line in spice.log_errors(log)


@pytest.mark.xfail(strict=True, reason="ngspice-45 prints nothing for an undeclared subcircuit parameter")
def test_an_undeclared_subcircuit_parameter_is_caught():
    assert spice.log_errors(UNDECLARED_SUBCIRCUIT_PARAMETER)


@pytest.mark.parametrize("log", CLEAN_LOGS.values(), ids=CLEAN_LOGS.keys())
def test_a_normal_runs_log_passes(log):
    assert spice.log_errors(log) == []


def test_a_run_with_an_invalid_line_fails_though_ngspice_writes_its_data(stub_corner):
    circuit = "\n".join(["vin in 0 1.8", "rtop in mid 3k", "rbottom mid 0"])
    with pytest.raises(spice.SimulationError, match="not a valid resistor instance line"):
        spice.run("invalid", circuit, "op", ["v(mid)"], folder=stub_corner / "runs")
    assert (stub_corner / "runs" / "invalid.dat").is_file()
