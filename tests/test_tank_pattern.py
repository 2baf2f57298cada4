import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tank_pattern as bench  # noqa: E402

CARRIER = 4.0e9
REFERENCE = 125e6


def modulated_edges(peak, carrier=CARRIER, cycles=8, drift=0.0, harmonic=0.0, phase=0.3):
    """Rising crossings of a carrier whose phase carries a reference-rate sine of peak seconds."""
    count = np.arange(int(cycles * carrier / REFERENCE) + 1)
    ideal = 40e-9 + count / carrier
    pattern = peak * np.sin(2 * np.pi * REFERENCE * ideal + phase)
    pattern += harmonic * np.sin(4 * np.pi * REFERENCE * ideal)
    return ideal + pattern + drift * (count / count[-1]) ** 2


def test_known_fundamental():
    amplitude, carrier = bench.reference_pattern(modulated_edges(0.6e-12))
    assert amplitude == pytest.approx(0.6e-12, rel=0.02, abs=0)
    assert carrier == pytest.approx(CARRIER, rel=1e-5, abs=0)


def test_factor_of_two_is_seen():
    small, _ = bench.reference_pattern(modulated_edges(0.3e-12))
    large, _ = bench.reference_pattern(modulated_edges(0.6e-12))
    assert large / small == pytest.approx(2.0, rel=0.02, abs=0)


def test_slow_drift_and_second_harmonic_are_not_counted():
    amplitude, _ = bench.reference_pattern(modulated_edges(0.5e-12, drift=3e-12, harmonic=0.4e-12))
    assert amplitude == pytest.approx(0.5e-12, rel=0.03, abs=0)


def test_offset_carrier():
    amplitude, carrier = bench.reference_pattern(modulated_edges(0.5e-12, carrier=CARRIER + 2e6))
    assert amplitude == pytest.approx(0.5e-12, rel=0.03, abs=0)
    assert carrier == pytest.approx(CARRIER + 2e6, rel=1e-5, abs=0)


def test_no_pattern_reads_near_zero():
    amplitude, _ = bench.reference_pattern(modulated_edges(0.0))
    assert amplitude < 1e-15


def test_folded_peak_to_peak():
    assert bench.folded_pp(modulated_edges(0.6e-12)) == pytest.approx(1.2e-12, rel=0.05, abs=0)


def test_spur_of_a_known_phase_modulation():
    # 0.6 ps on 4 GHz is beta = 15.08 mrad, so beta/2 is -42.45 dBc
    assert bench.spur_dbc(0.6e-12, CARRIER) == pytest.approx(20 * math.log10(math.pi * 4e9 * 0.6e-12), abs=1e-9)
    assert bench.spur_dbc(0.6e-12, CARRIER) == pytest.approx(-42.45, abs=0.01)
    assert bench.spur_dbc(1.2e-12, CARRIER) - bench.spur_dbc(0.6e-12, CARRIER) == pytest.approx(6.02, abs=0.01)


def test_garbled_inputs_raise():
    edges = modulated_edges(0.5e-12)
    with pytest.raises(ValueError):
        bench.reference_pattern(edges[:10])
    with pytest.raises(ValueError):
        bench.reference_pattern(edges[:40])
    broken = edges.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        bench.reference_pattern(broken)
    with pytest.raises(ValueError):
        bench.reference_pattern(edges[::-1])
    with pytest.raises(ValueError):
        bench.spur_dbc(0.0, CARRIER)
    with pytest.raises(ValueError):
        bench.spur_dbc(float("nan"), CARRIER)


def test_aligned_delay_moves_the_reference_onto_the_crossing():
    instants = np.array([50e-9, 58e-9, 66e-9])
    # tank crossing 30 ps after the middle instant, tank on frequency
    assert bench.aligned_delay(instants, np.array([0.0, 30e-12, 0.0]), 0.0) == pytest.approx(1e-9 + 30e-12,
                                                                                             rel=1e-6, abs=0)
    # 30 ps before it: the reference moves 220 ps later, not 30 ps earlier
    assert bench.aligned_delay(instants, np.array([0.0, -30e-12, 0.0]), 0.0) == pytest.approx(1e-9 + 220e-12,
                                                                                              rel=1e-6, abs=0)


def test_aligned_delay_counts_the_frequency_correction():
    instants = np.array([50e-9, 58e-9, 66e-9])
    # 1 MHz fast: slowing the tank by 1 MHz makes the crossing at 58 ns later by 58 ns / 4000 = 14.5 ps
    assert bench.aligned_delay(instants, np.zeros(3), 1e6) == pytest.approx(1e-9 + 14.5e-12, rel=1e-6, abs=0)
    assert bench.aligned_delay(instants, np.zeros(3), -1e6) == pytest.approx(1e-9 + 250e-12 - 14.5e-12, rel=1e-6, abs=0)
