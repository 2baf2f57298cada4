import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import detector  # noqa: E402
import detector_bench  # noqa: E402
import divider_bench  # noqa: E402
import vco_bench  # noqa: E402

TOP = ROOT / "circuits/lulsa_top.spice"


def instance_blocks(text):
    """Subcircuit of each x instance in text, in order: the last token without an equals sign."""
    names = []
    for line in text.lower().splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("x"):
            names.append([token for token in tokens if "=" not in token][-1])
    return names


def top_blocks(path=TOP):
    match = re.search(r"^\.subckt\s+lulsa_top\s(.*?)^\.ends", Path(path).read_text(), re.I | re.M | re.S)
    if not match:
        raise ValueError(f"{path} does not define lulsa_top")
    blocks = instance_blocks(match.group(1))
    if not blocks:
        raise ValueError(f"lulsa_top in {path} holds no instance")
    return blocks


def in_top_order(deck, top):
    """True when the deck's instances of lulsa_top's blocks follow lulsa_top's order, each taking one of its
    instances."""
    names = [name for name in instance_blocks(deck) if name in top]
    if not names:
        raise ValueError("the deck holds no block of lulsa_top")
    position = -1
    for name in names:
        if name not in top[position + 1:]:
            return False
        position = top.index(name, position + 1)
    return True


def swapped(deck, first, second):
    """deck with the lines of instances first and second traded."""
    lines = deck.splitlines()
    index = [next(i for i, line in enumerate(lines) if line.split()[:1] == [name]) for name in (first, second)]
    lines[index[0]], lines[index[1]] = lines[index[1]], lines[index[0]]
    return "\n".join(lines)


def moved_last(deck, name):
    lines = deck.splitlines()
    line = next(line for line in lines if line.split()[:1] == [name])
    return "\n".join([other for other in lines if other is not line] + [line])


# the decks that draw mismatch in a sample

def calibration_deck():
    return detector.bench(3e-9, 1.8)


def sweep_deck():
    points = detector.shift_points(np.zeros(3), 1e-9)
    return detector.sweep_bench(points, 1.8, (1.3, 0.93), 0.94, detector_bench.load_lines())


def divider_deck():
    return divider_bench.bench_circuit(4e9, 1.3, 0.93, 221.0)


def oscillator_deck():
    return vco_bench.oscillator_lines(4, 0.94, vco_bench.tank_loads("blocks"))


DECKS = {
    "calibration": (calibration_deck, ("xsampler", "xpulser")),
    "sweep": (sweep_deck, ("xpump", "xhelper")),
    "divider": (divider_deck, ("xdiv_a", "xdiv_b")),
    "oscillator": (oscillator_deck, ("xvco", "xsspd")),
}


def test_lulsa_top_starts_with_the_bias_block_and_ends_with_the_helper():
    blocks = top_blocks()
    assert blocks[:4] == ["bias", "ref_buffer", "div2_tspc", "sspd"]
    assert blocks[-3:] == ["div2_tspc", "pfd", "cp_helper"]
    assert in_top_order(TOP.read_text(), blocks)


@pytest.mark.parametrize("name", DECKS)
def test_deck_follows_lulsa_top(name):
    assert in_top_order(DECKS[name][0](), top_blocks())


@pytest.mark.parametrize("name", DECKS)
def test_two_blocks_swapped_are_refused(name):
    build, pair = DECKS[name]
    assert not in_top_order(swapped(build(), *pair), top_blocks())


@pytest.mark.parametrize("name", DECKS)
def test_bias_after_the_blocks_is_refused(name):
    assert not in_top_order(moved_last(DECKS[name][0](), "xbias"), top_blocks())


def test_a_second_bias_block_is_refused():
    deck = sweep_deck().replace("xhelper ", "xbias_helper vdd 0 0 0 0 ibias_cp 0 vsearch_helper vdd 0 bias\nxhelper ")
    assert not in_top_order(deck, top_blocks())


def test_kit_devices_and_sources_are_not_blocks():
    deck = "vdd vdd 0 1.8\nxbias en a b c d e f vsearch vdd 0 bias\nxcopy a a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3"
    assert instance_blocks(deck) == ["bias", "sky130_fd_pr__nfet_01v8"]
    assert in_top_order(deck, top_blocks())


def test_a_deck_without_blocks_is_refused():
    with pytest.raises(ValueError):
        in_top_order("vdd vdd 0 1.8\nr1 vdd 0 1k", top_blocks())


def test_a_top_file_without_lulsa_top_is_refused(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt other a b\nxbias a b bias\n.ends\n")
    with pytest.raises(ValueError):
        top_blocks(path)
    path.write_text(".subckt lulsa_top a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(ValueError):
        top_blocks(path)
    with pytest.raises(OSError):
        top_blocks(tmp_path / "missing.spice")


def test_oscillator_bench_deck_follows_lulsa_top(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    deck = vco_bench.bench_circuit(4, 0.94, vco_bench.tank_loads("blocks"))
    assert in_top_order(deck, top_blocks())
