import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bias_block  # noqa: E402
import detector  # noqa: E402
import detector_bench  # noqa: E402
import divider_bench  # noqa: E402
import loop_settling  # noqa: E402
import model_bench  # noqa: E402
import phase_noise  # noqa: E402
import preset_settling  # noqa: E402
import spice  # noqa: E402
import tank_pattern  # noqa: E402
import vco_bench  # noqa: E402

PORTS = ["en", "ibias_vco", "ibias_diva", "ibias_divb", "ibias_gm", "ibias_cp", "ibias_buf", "vsearch", "vdd", "0"]
CONSUMERS = {"vco": "vco_lc", "diva": "div2_scl_a", "divb": "div2_scl_b", "gm": "gm_pump", "cp": "cp_helper",
             "buf": "cml_buffer"}


def bias_nodes(deck):
    """Each ibias node of a deck with the instance lines that touch it, the bias block's own line left out."""
    nodes = {bias_block.node(output): [] for output in bias_block.OUTPUTS}
    for line in deck.lower().splitlines():
        tokens = line.split()
        if not tokens or tokens[0] == "xbias" or tokens[0].startswith(("*", ".")):
            continue
        for name in nodes:
            if name in tokens[1:]:
                nodes[name].append(tokens[0])
    return nodes


def check_fed(deck, en="vdd", stimuli=(), ground="0"):
    """One bias block on en, one block or diode copy on every current output, lulsa_top's wire loads, and no
    source on any output but the named stimuli."""
    lines = [line.split() for line in deck.lower().splitlines() if not line.startswith("*")]
    blocks = [tokens for tokens in lines if tokens and tokens[0] == "xbias"]
    assert len(blocks) == 1
    assert blocks[0][1:] == [en] + PORTS[1:-1] + [ground, "bias"]
    assert not any(tokens and tokens[-1] == "bias" and tokens[0] != "xbias" for tokens in lines)
    for name, users in bias_nodes(deck).items():
        loads = [user for user in users if user.startswith("x")]
        sources = [user for user in users if user[0] in "iv" and user not in stimuli]
        assert len(loads) == 1, f"{name} is taken by {loads}"
        assert not sources, f"{name} is fed by {sources}"
        assert f"cw_{name}" in users
    assert any(tokens[:3] == ["cw_vsearch", "vsearch", ground] for tokens in lines)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias EN IBIAS_VCO IBIAS_DIVA IBIAS_DIVB IBIAS_GM IBIAS_CP IBIAS_BUF VSEARCH VDD VSS\n"
                       ".ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture
def captured(monkeypatch):
    """Stands in for spice.run and keeps each deck; the answer holds every vector at a flat 1.0."""
    decks = {}

    def run(name, circuit, analysis, vectors, folder=None, options="", includes=()):
        decks[name] = circuit
        scale = np.linspace(0.0, 1e-6, 5)
        return {"scale": scale, **{vector: np.ones_like(scale) for vector in vectors}}

    monkeypatch.setattr(spice, "run", run)
    return decks


# the helper

def test_ports_follow_the_block():
    text = (ROOT / "circuits/bias.spice").read_text().lower()
    ports = re.search(r"^\.subckt bias (.*)$", text, re.M).group(1).split()
    assert ports == ["en", *(f"ibias_{output}" for output in bias_block.OUTPUTS), "vsearch", "vdd", "vss"]
    top = (ROOT / "circuits/lulsa_top.spice").read_text().lower()
    assert re.search(r"^xbias en " + " ".join(PORTS[1:-2]) + r" vdd vss bias$", top, re.M)


@pytest.mark.parametrize("output", bias_block.OUTPUTS)
def test_each_copy_is_its_consumers_input_diode(output):
    text = (ROOT / f"circuits/{CONSUMERS[output]}.spice").read_text()
    diodes = [line.split(None, 5)[5].split(" $")[0].strip() for line in text.splitlines()
              if re.match(r"x\w+ IBIAS IBIAS VSS VSS ", line)]
    assert diodes == [bias_block.INPUT_DIODES[output]]


def test_only_block_instances_feed_an_output():
    circuit = "\n".join(["ibias_gm vdd ibias_gm 25u", "cw_ibias_cp ibias_cp 0 5f",
                         "XDIV vp vn qp qn IBIAS_DIVA vdd 0 div2_scl_a", "xpump a b c d ibias_gm_2 e vdd 0 gm_pump"])
    assert bias_block.fed_outputs(circuit) == ("diva",)


def test_an_unused_output_gets_the_copy_and_a_fed_one_does_not():
    circuit = "xvco vp vn vctrl b0 b1 b2 en ibias_vco vdd 0 vco_lc"
    deck = bias_block.lines(circuit, "en")
    assert "xcopy_vco" not in deck
    for output in ("diva", "divb", "gm", "cp", "buf"):
        assert f"xcopy_{output} ibias_{output} ibias_{output} 0 0 {bias_block.INPUT_DIODES[output]}" in deck
    check_fed(circuit + "\n" + deck, "en")


def test_a_deck_without_blocks_loads_every_output():
    deck = bias_block.lines("", "vdd")
    assert deck.count("xcopy_") == 6
    check_fed(deck)


@pytest.mark.parametrize("en", ["", "en 0", "1.8", "{vdd}"])
def test_garbled_enable_raises(en):
    with pytest.raises(ValueError):
        bias_block.lines("", en)


def test_a_second_bias_block_raises():
    with pytest.raises(ValueError, match="already"):
        bias_block.lines("xbias_helper vdd 0 0 0 0 ibias_cp 0 vsearch_helper vdd 0 bias", "vdd")


def test_includes_the_schematic_only_when_signoff_leaves_it_out(corner):
    assert bias_block.includes() == []
    (corner / "cells.spice").write_text(".subckt biasx A\n.ends\n.subckt vco_lc A\n.ends\n")
    assert bias_block.includes() == ["circuits/bias.spice"]


def test_includes_without_a_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        bias_block.includes()


# every deck

@pytest.mark.parametrize("kind", ["blocks", "estimated"])
def test_oscillator_decks(kind, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    loads = vco_bench.tank_loads(kind)
    for deck in (vco_bench.bench_circuit(4, 0.9, loads, temp=110.0, supply_offset=-0.05),
                 vco_bench.start_circuit(4, 0.9, loads)):
        check_fed(deck, "en")
        assert "xvco vp vn vctrl b0 b1 b2 en ibias_vco" in deck
    assert ("xcopy_diva" in vco_bench.bench_circuit(4, 0.9, loads)) == (kind == "estimated")


def test_search_level_deck():
    check_fed(vco_bench.bias_circuit(), "en")


def test_divider_deck():
    deck = divider_bench.bench_circuit(4e9, 0.6, 0.9, 200.0)
    check_fed(deck)
    assert "xdiv_a ckp ckn qp qn ibias_diva vdd_a 0 div2_scl_a" in deck
    assert "xdiv_b qp qn q2p q2n ibias_divb vdd_b 0 div2_scl_b" in deck


def test_sampler_decks():
    check_fed(detector.bench(3e-9, 1.8))
    points = detector.shift_points(np.zeros(3), 1e-9)
    check_fed(detector.sweep_bench(points, 1.8, (1.0, 0.9), 0.9))
    with_helper = detector.sweep_bench(points, 1.8, (1.0, 0.9), 0.9, detector_bench.load_lines())
    check_fed(with_helper)
    assert "xcopy_cp" not in with_helper and "xhelper 0 vdd 0 vdd 0 ibias_cp vctrl" in with_helper


def test_model_bench_decks(corner, captured, monkeypatch):
    model_bench.measure_vsearch()
    # a flat answer holds VCTRL at VSEARCH, which the preset's figures refuse once the deck has run
    with pytest.raises(model_bench.MeasurementError):
        model_bench.measure_preset()
    monkeypatch.setattr(model_bench, "fit_filter", lambda frequency, impedance: (1e4, 3e-11, 8e-13))
    model_bench.measure_filter(0.9)
    for deck in captured.values():
        check_fed(deck)
    for deck in (model_bench.helper_deck(True), model_bench.leakage_deck(0.9, 0.45),
                 model_bench.divider_circuit((1.3, 0.93))):
        check_fed(deck)


def test_noise_decks(corner, monkeypatch):
    monkeypatch.setattr(vco_bench, "load_includes", lambda kind: [])
    check_fed(phase_noise.oscillator_circuit(4, 0.95, vco_bench.tank_loads("blocks")), "en")
    check_fed(phase_noise.loop_noise_circuit(1.8, 0.95, 0.93))
    decks = []

    def run_raw(name, circuit, steps, options="", includes=()):
        decks.append(circuit)
        raise phase_noise.MeasurementError("stop after the deck")

    monkeypatch.setattr(phase_noise, "run_raw", run_raw)
    with pytest.raises(phase_noise.MeasurementError):
        phase_noise.oscillator_noise(4, 0.95, [0.9, 1.0], [1.0, 0.9])
    # the extra current is the gain runs' stimulus, zero at the operating point
    check_fed(decks[0], "en", stimuli=("iextra",))
    assert re.search(r"^iextra vdd ibias_vco dc 0$", decks[0], re.M)


def test_loop_decks(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    check_fed(loop_settling.tank_load_circuit(1.3, 0.93))
    fit = loop_settling.tuning_fit([0.4, 0.7, 1.0, 1.3], [4.3e9, 4.15e9, 4.0e9, 3.85e9])
    check_fed(loop_settling.settling_circuit(fit, (1.3, 0.93), 20e-15, 1e-9, 100e-9, 300e-9, 1.3e-12, 180.0,
                                             420e-12))
    check_fed(tank_pattern.bench_circuit(4, 0.9), "en")


def test_preset_deck(corner, captured):
    preset_settling.preset_run("preset_zero", 0.0)
    check_fed(captured["preset_zero"])


@pytest.mark.parametrize("name", ["loop_behavioural.sp", "loop_transistor_vco.sp"])
def test_hand_written_loops(name):
    deck = (ROOT / "benches" / name).read_text()
    check_fed(deck, "en", ground="vss")
    assert ".include ../circuits/bias.spice" in deck
    assert not re.search(r"^v\S* vsearch ", deck, re.M)
    for line in deck.splitlines():
        if line.startswith("xcopy_"):
            output = line.split()[0].removeprefix("xcopy_")
            assert line.split(None, 5)[5] == bias_block.INPUT_DIODES[output]
