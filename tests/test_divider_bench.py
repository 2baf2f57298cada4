import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_bench as bench  # noqa: E402

INPUT_PERIOD = 250e-12
START = 2e-9
STOP = 20e-9


def trace(period, stop=24e-9, phase=0.0, amplitude=0.4, steps=50):
    time = np.arange(0.0, stop, INPUT_PERIOD / steps)
    return time, amplitude * np.sin(2 * np.pi * time / period + phase)


def input_edges():
    time, clock = trace(INPUT_PERIOD)
    return bench.measure.crossings(time, clock, 0.0, "rise")


def output_edges(period, **options):
    time, output = trace(period, **options)
    return bench.clean_edges(time, output)


def test_half_rate_output_divides():
    assert bench.divides_exactly(input_edges(), output_edges(2 * INPUT_PERIOD), START, STOP)


def test_any_output_phase_divides():
    for phase in np.linspace(0.0, 2 * np.pi, 7, endpoint=False):
        edges = output_edges(2 * INPUT_PERIOD, phase=phase)
        assert bench.divides_exactly(input_edges(), edges, START, STOP)


def test_divide_by_three_fails():
    assert not bench.divides_exactly(input_edges(), output_edges(3 * INPUT_PERIOD), START, STOP)


def test_divide_by_one_fails():
    assert not bench.divides_exactly(input_edges(), output_edges(INPUT_PERIOD), START, STOP)


def test_six_percent_slow_output_fails():
    assert not bench.divides_exactly(input_edges(), output_edges(2.12 * INPUT_PERIOD), START, STOP)


def test_missing_edge_fails():
    edges = output_edges(2 * INPUT_PERIOD)
    assert not bench.divides_exactly(input_edges(), np.delete(edges, len(edges) // 2), START, STOP)


def test_output_stopping_early_fails():
    edges = output_edges(2 * INPUT_PERIOD)
    assert not bench.divides_exactly(input_edges(), edges[edges < 0.6 * STOP], START, STOP)


def test_no_output_fails():
    assert not bench.divides_exactly(input_edges(), np.array([]), START, STOP)


def test_small_chatter_gives_no_edges():
    assert output_edges(2 * INPUT_PERIOD, amplitude=0.03).size == 0


def test_chatter_on_a_slow_edge_counts_once():
    time = np.linspace(0.0, 4e-9, 4001)
    signal = np.where(time < 2e-9, -0.3, 0.3) + 0.02 * np.sin(2 * np.pi * time / 50e-12)
    assert bench.clean_edges(time, signal).size == 1


def test_garbled_inputs_raise():
    edges = output_edges(2 * INPUT_PERIOD)
    with pytest.raises(ValueError):
        bench.divides_exactly(np.array([np.nan, 1e-9]), edges, START, STOP)
    with pytest.raises(ValueError):
        bench.divides_exactly(input_edges()[:3], edges, START, STOP)
    with pytest.raises(ValueError):
        bench.divides_exactly(input_edges(), edges, STOP, START)
    time, output = trace(2 * INPUT_PERIOD)
    output[100] = np.nan
    with pytest.raises(ValueError):
        bench.clean_edges(time, output)
    with pytest.raises(ValueError):
        bench.clean_edges(time[:-1], output)


def test_range_edge_steps_then_bisects():
    calls = []

    def passes(ghz):
        calls.append(ghz)
        return ghz <= 5.3

    edge = bench.range_edge(passes, 4.0, bench.high_trials(), 0.01)
    assert 5.3 * 0.99 <= edge <= 5.3
    assert min(calls) > 4.0


def test_range_edge_downwards():
    edge = bench.range_edge(lambda ghz: ghz >= 0.6, 4.0, bench.low_trials(), 0.01)
    assert 0.6 <= edge <= 0.6 * 1.01


def test_range_edge_that_never_fails_is_an_error():
    with pytest.raises(ValueError):
        bench.range_edge(lambda ghz: True, 4.0, bench.high_trials(), 0.01)
    with pytest.raises(ValueError):
        bench.range_edge(lambda ghz: True, 4.0, bench.low_trials(), 0.01)


def test_range_edge_first_step_failing():
    edge = bench.range_edge(lambda ghz: ghz <= 4.1, 4.0, bench.high_trials(), 0.01)
    assert 4.1 * 0.99 <= edge <= 4.1
    edge = bench.range_edge(lambda ghz: ghz >= 3.9, 4.0, bench.low_trials(), 0.01)
    assert 3.9 <= edge <= 3.9 * 1.01


def test_scan_reaches_past_the_old_ends():
    low = bench.low_trials()
    high = bench.high_trials()
    assert low[-1] == pytest.approx(0.1, rel=1e-6, abs=0)
    assert all(later < earlier for earlier, later in zip([4.0] + low, low))
    assert len(low) == bench.LOW_STEPS
    assert all(later > earlier for earlier, later in zip([4.0] + high, high))
    assert high[-1] > 20.0


def test_least_amplitude_bisects():
    calls = []

    def passes(volts):
        calls.append(volts)
        return volts >= 0.237

    least = bench.least_amplitude(passes, 1.2, 0.01)
    assert 0.237 <= least <= 0.247
    assert max(calls) < 1.2
    assert bench.least_amplitude(lambda volts: volts >= 0.9, 1.2, 0.01) > 0.89


def test_source_like_the_tank(monkeypatch):
    # 1.6 nH with q = 11 at 4 GHz is 442 ohm across the tank, 221 ohm a side
    monkeypatch.setenv("SIGNOFF_COIL_Q", "11")
    assert bench.source_ohms() == pytest.approx(221.2, abs=0.1)
    monkeypatch.setenv("SIGNOFF_COIL_Q", "10")
    assert bench.source_ohms() == pytest.approx(201.1, abs=0.1)


def test_missing_or_garbled_coil_q_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_COIL_Q", raising=False)
    with pytest.raises(bench.DriveError):
        bench.source_ohms()
    monkeypatch.setenv("SIGNOFF_COIL_Q", "nan")
    with pytest.raises(bench.DriveError):
        bench.source_ohms()
    monkeypatch.setenv("SIGNOFF_COIL_Q", "eleven")
    with pytest.raises(ValueError):
        bench.source_ohms()


def test_schematic_includes_gives_the_blocks_files():
    paths = bench.schematic_includes(["div2_scl_b", "cml2cmos"], ".subckt div2_scl_a CKP CKN QP QN IBIAS VDD VSS\n")
    assert [str(path) for path in paths] == ["circuits/div2_scl_b.spice", "circuits/cml2cmos.spice"]


def test_schematic_includes_refuses_a_block_from_signoff():
    with pytest.raises(bench.DriveError, match="div2_scl_a"):
        bench.schematic_includes(["div2_scl_b", "div2_scl_a"], "* extracted\n.SUBCKT DIV2_SCL_A CKP CKN QP QN\n")


def test_schematic_includes_refuses_a_missing_file():
    with pytest.raises(bench.DriveError, match="no schematic"):
        bench.schematic_includes(["no_such_block"], "")


def test_schematic_includes_refuses_a_file_without_the_block(tmp_path):
    (tmp_path / "div2_scl_b.spice").write_text(".subckt div2_scl_bb A B\n.ends\n")
    with pytest.raises(bench.DriveError, match="does not define"):
        bench.schematic_includes(["div2_scl_b"], "", folder=tmp_path)


def test_run_span_settles_on_the_longer_of_the_floor_and_eight_cycles():
    step, start, stop = bench.run_span(4e9)
    assert step == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert start == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert stop == pytest.approx(2e-9 + 16e-9, rel=1e-6, abs=0)
    step, start, stop = bench.run_span(0.1e9)
    assert (step, start, stop) == pytest.approx((200e-12, 80e-9, 720e-9), rel=1e-6, abs=0)
    _, start, stop = bench.run_span(14e9)
    assert start == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert stop - start == pytest.approx(64 / 14e9, rel=1e-6, abs=0)
    _, start, stop = bench.run_span(4e9, bench.DRIVE_SETTLE_SECONDS)
    assert (start, stop) == pytest.approx((10e-9, 26e-9), rel=1e-6, abs=0)
    _, start, stop = bench.run_span(4e9, bench.DRIVE_SETTLE_SECONDS, 32)
    assert (start, stop) == pytest.approx((10e-9, 18e-9), rel=1e-6, abs=0)


def test_clock_alter_carries_the_source_values():
    source = bench.clock_source(5.2e9, -0.657802, 0.929277)
    alter = bench.clock_alter("vclkn", 5.2e9, -0.657802, 0.929277)
    assert source == "sin(0.929277 -0.657802 5.2e+09 0 0 0)"
    assert alter == "alter @vclkn[sin] = [ 0.929277 -0.657802 5.2e+09 0 0 0 ]"



def test_error_lines_are_found():
    assert bench.spice.is_error("Error: no such vector v(qx)")
    assert bench.spice.is_error("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not bench.spice.is_error("Using SPARSE 1.3 as Direct Linear Solver")


STUBS = """
.subckt div2_scl_a ckp ckn qp qn ibias vdd vss
rp ckp vss 1meg
rn ckn vss 1meg
rqp qp vss 10k
rqn qn vss 10k
* the bias input sinks its current, as the block's mirror does; a node fed by a current source alone would
* leave the matrix singular, which KLU solves into nonsense on every node
rb ibias vss 10k
.ends
.subckt div2_scl_b ckp ckn qp qn ibias vdd vss
rp ckp vss 1meg
rn ckn vss 1meg
rqp qp vss 10k
rqn qn vss 10k
* the bias input sinks its current, as the block's mirror does; a node fed by a current source alone would
* leave the matrix singular, which KLU solves into nonsense on every node
rb ibias vss 10k
.ends
.subckt cml2cmos inp inn out vdd vss
rp inp vss 1meg
rn inn vss 1meg
ro out vss 10k
.ends
.subckt div2_tspc clk q vdd vss
rc clk vss 1meg
rq q vss 10k
.ends
.subckt bias en ibias_vco ibias_diva ibias_divb ibias_gm ibias_cp ibias_buf vsearch vdd vss
iscl_a vdd ibias_diva 25u
iscl_b vdd ibias_divb 25u
iothers vdd ibias_vco 1u
igm vdd ibias_gm 1u
icp vdd ibias_cp 1u
ibuf vdd ibias_buf 1u
rsearch vsearch vss 10k
.ends
* the diode copies on the outputs that the deck leaves without their block
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rd d s 10k
.ends
"""


@pytest.fixture
def stub_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUBS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def clock_figures(data):
    time = data["scale"]
    clock = data["v(ckp)"] - data["v(ckn)"]
    edges = bench.measure.crossings(time, clock, 0.0, "rise")
    return 1 / np.median(np.diff(edges)), np.max(clock), np.mean(0.5 * (data["v(ckp)"] + data["v(ckn)"]))


def test_session_runs_each_point_at_its_own_drive(stub_corner):
    with bench.Session(0.9, 200.0, folder=stub_corner / "runs") as session:
        first = clock_figures(session.run(2e9, 0.4))
        second = clock_figures(session.run(5e9, 1.0))
    assert first == pytest.approx((2e9, 0.4, 0.9), rel=2e-3, abs=0)
    assert second == pytest.approx((5e9, 1.0, 0.9), rel=2e-3, abs=0)
    assert (stub_corner / "runs" / "divider_2000.0mhz_400.0mv.dat").is_file()


def test_session_feeds_the_scl_stages_from_the_bias_block(stub_corner):
    with bench.Session(0.9, 200.0, folder=stub_corner / "runs") as session:
        session.run(2e9, 0.4)
    deck = (stub_corner / "runs" / "divider_session.sp").read_text()
    assert re.search(r"^xbias vdd ibias_vco ibias_diva ibias_divb ibias_gm ibias_cp ibias_buf vsearch vdd 0 bias$",
                     deck, re.M)
    assert not re.search(r"^i\S* \S+ ibias", deck, re.M)


def test_session_with_a_missing_block_fails(stub_corner):
    (stub_corner / "cells.spice").write_text(STUBS.split(".subckt div2_tspc")[0])
    with pytest.raises(bench.spice.SimulationError):
        with bench.Session(0.9, 200.0, folder=stub_corner / "runs") as session:
            session.run(2e9, 0.4)


def test_session_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.spice.SimulationError):
        bench.Session(0.9, 200.0, folder=tmp_path)
