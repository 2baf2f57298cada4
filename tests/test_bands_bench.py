import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bands_bench  # noqa: E402
import vco_bench  # noqa: E402

MHZ = 1e6


def edge_table(step=60 * MHZ, kv=-300 * MHZ):
    """Bands a fixed step apart, each falling linearly with VCTRL, at the two ends of the control range."""
    return {band: {vctrl: 3.7e9 + band * step + kv * (vctrl - 0.85) for vctrl in bands_bench.EDGES}
            for band in vco_bench.BANDS}


def test_the_edges_give_the_whole_tables_overlap():
    table = edge_table()
    # 270 MHz a band over 0.4 to 1.3 V, 60 MHz apart: 210 MHz shared, as on the seven-point table
    assert vco_bench.overlap_pct(table, bands_bench.EDGES) == pytest.approx(100 * 210 / 270, rel=1e-6, abs=0)
    assert vco_bench.floor_hz(table, bands_bench.EDGES) == pytest.approx(3.7e9 - 300 * MHZ * 0.45, rel=1e-6, abs=0)
    assert vco_bench.ceiling_hz(table, bands_bench.EDGES) == pytest.approx(3.7e9 + 7 * 60 * MHZ + 300 * MHZ * 0.45,
                                                                           rel=1e-6, abs=0)


@pytest.mark.parametrize("lower, upper", [(1, 2), (3, 4)])
def test_two_codes_exchanged_give_a_negative_overlap(lower, upper):
    table = edge_table()
    table[lower], table[upper] = table[upper], table[lower]
    assert vco_bench.overlap_pct(table, bands_bench.EDGES) == pytest.approx(-100 * 60 / 270, rel=1e-6, abs=0)


def test_a_missing_edge_or_band_fails():
    table = edge_table()
    del table[5][bands_bench.EDGES[1]]
    with pytest.raises(ValueError):
        vco_bench.overlap_pct(table, bands_bench.EDGES)
    table = edge_table()
    del table[7]
    with pytest.raises(ValueError):
        vco_bench.overlap_pct(table, bands_bench.EDGES)


def test_the_bench_runs_every_band_at_both_edges_and_prints_the_overlap(monkeypatch, capsys):
    table = edge_table()
    asked = []

    def fake_runs(name, jobs, loads, includes):
        asked.extend(jobs)
        return [{"band": band, "vctrl": vctrl, "frequency": table[band][vctrl]} for band, vctrl in jobs]

    monkeypatch.setattr(vco_bench, "simulate_runs", fake_runs)
    monkeypatch.setattr(vco_bench, "tank_loads", lambda kind: "")
    monkeypatch.setattr(vco_bench, "load_includes", lambda kind: [])
    monkeypatch.setattr(bands_bench.spice, "children_cpu_s", lambda: 1.0)
    bands_bench.main()
    assert sorted(asked) == sorted((band, vctrl) for band in vco_bench.BANDS for vctrl in bands_bench.EDGES)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overlap_pct"]) == pytest.approx(100 * 210 / 270, rel=1e-5, abs=0)
