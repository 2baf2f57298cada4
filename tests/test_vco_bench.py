import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_bench  # noqa: E402

MHZ = 1e6


def linear_table(base=3.7e9, step=60 * MHZ, below=40 * MHZ, above=150 * MHZ):
    """Bands a fixed step apart, each falling by `above` from 0.4 to 1.1 V and by `below` from 1.1 to 1.3 V."""
    table = {}
    for band in vco_bench.BANDS:
        at_search = base + band * step
        table[band] = {0.4: at_search + above, 0.7: at_search + above / 2, 1.1: at_search, 1.3: at_search - below}
    return table


# tuning table figures

def test_known_table():
    table = linear_table()
    assert vco_bench.floor_hz(table) == pytest.approx(3.66e9)
    assert vco_bench.ceiling_hz(table) == pytest.approx(3.7e9 + 7 * 60 * MHZ + 150 * MHZ)
    # each band spans 190 MHz, the next starts 60 MHz higher: 130 MHz shared
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 130 / 190)
    assert vco_bench.room_below_hz(table) == pytest.approx(40 * MHZ)
    assert vco_bench.room_above_hz(table) == pytest.approx(90 * MHZ)


def test_gap_gives_negative_overlap():
    table = linear_table(step=250 * MHZ)
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * (190 - 250) / 190)


@pytest.mark.parametrize("band", [1, 6])
def test_overlap_takes_the_worst_pair(band):
    table = linear_table()
    for vctrl in table[band]:
        table[band][vctrl] += 50 * MHZ
    # band shifted up: the pair below it shares 80 MHz, the pair above 180 MHz
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 80 / 190)


def test_overlap_uses_the_narrower_band():
    table = linear_table()
    table[3][0.4] += 100 * MHZ
    table[3][0.7] += 50 * MHZ
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 130 / 190)


@pytest.mark.parametrize("band", [0, 7])
def test_room_below_takes_the_worst_band(band):
    table = linear_table()
    table[band][1.3] = table[band][1.1] - 10 * MHZ
    assert vco_bench.room_below_hz(table) == pytest.approx(10 * MHZ)


@pytest.mark.parametrize("band", [0, 6])
def test_room_above_takes_the_worst_band(band):
    table = linear_table()
    table[band][0.4] -= 70 * MHZ
    assert vco_bench.room_above_hz(table) == pytest.approx(20 * MHZ)


def test_room_above_ignores_the_top_band():
    table = linear_table()
    table[7][0.4] = table[7][1.1] + 1 * MHZ
    assert vco_bench.room_above_hz(table) == pytest.approx(90 * MHZ)


def test_room_above_counts_a_wider_step():
    table = linear_table()
    for vctrl in table[4]:
        table[4][vctrl] += 30 * MHZ
    # the step from band 3 to 4 is now 90 MHz
    assert vco_bench.room_above_hz(table) == pytest.approx(60 * MHZ)


# band search and kv

def test_search_band_is_highest_not_above_target():
    table = linear_table(base=3.7e9, step=60 * MHZ)
    # band 5 sits at 4.0 GHz exactly, band 6 above it
    assert vco_bench.search_band(table) == 5
    assert vco_bench.search_band(table, 3.99e9) == 4


def test_search_band_falls_back_to_the_lowest():
    assert vco_bench.search_band(linear_table(base=4.1e9)) == 0


def test_vctrl_at_interpolates_on_a_falling_curve():
    points = {0.4: 4.2e9, 0.7: 4.1e9, 1.1: 3.9e9, 1.3: 3.85e9}
    assert vco_bench.vctrl_at(points, 4.0e9) == pytest.approx(0.9)
    assert vco_bench.vctrl_at(points, 4.15e9) == pytest.approx(0.55)


def test_vctrl_at_outside_the_band_raises():
    with pytest.raises(ValueError):
        vco_bench.vctrl_at({0.4: 3.9e9, 1.1: 3.8e9, 1.3: 3.7e9}, 4.0e9)


def test_slope_sign_and_size():
    low = {"vctrl": 0.85, "frequency": 4.01e9}
    high = {"vctrl": 0.95, "frequency": 3.99e9}
    assert vco_bench.slope_mhz_per_v(low, high) == pytest.approx(-200.0)
    with pytest.raises(ValueError):
        vco_bench.slope_mhz_per_v(high, low)


def test_kv_points_stay_inside_the_range():
    assert vco_bench.kv_points(0.9) == (0.85, 0.95)
    assert vco_bench.kv_points(0.42) == (0.4, 0.47)
    assert vco_bench.kv_points(1.28) == (1.23, 1.3)


# garbled tables

@pytest.mark.parametrize("garble", ["missing_band", "missing_point", "nan", "negative", "text", "not_a_dict"])
def test_garbled_table_raises(garble):
    table = linear_table()
    if garble == "missing_band":
        del table[4]
    elif garble == "missing_point":
        del table[2][1.1]
    elif garble == "nan":
        table[3][0.4] = float("nan")
    elif garble == "negative":
        table[5][1.3] = -1.0
    elif garble == "text":
        table[1][0.7] = "4.0e9"
    else:
        table = list(table.values())
    for figure in (vco_bench.floor_hz, vco_bench.ceiling_hz, vco_bench.overlap_pct,
                   vco_bench.room_below_hz, vco_bench.room_above_hz, vco_bench.search_band):
        with pytest.raises(ValueError):
            figure(table)


def test_flat_band_raises():
    table = linear_table()
    table[2] = {vctrl: 3.8e9 for vctrl in table[2]}
    with pytest.raises(ValueError):
        vco_bench.overlap_pct(table)


# frequency from a waveform

def sine(frequency, stop=30e-9, step=4e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, 0.5 * np.sin(2 * np.pi * frequency * time + phase)


@pytest.mark.parametrize("frequency", [3.6e9, 4.3e9])
def test_frequency_of_a_sine(frequency):
    time, signal = sine(frequency)
    assert vco_bench.frequency(time, signal, 20e-9, 28e-9) == pytest.approx(frequency, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, signal = sine(4e9)
    with pytest.raises(vco_bench.MeasurementError):
        vco_bench.frequency(time, signal, 20e-9, 24e-9)


def test_frequency_of_a_dead_oscillator_raises():
    time = np.arange(0.0, 30e-9, 4e-12)
    with pytest.raises(vco_bench.MeasurementError):
        vco_bench.frequency(time, np.full_like(time, 1e-4), 20e-9, 28e-9)


def test_frequency_rejects_mismatched_input():
    time, signal = sine(4e9)
    with pytest.raises(ValueError):
        vco_bench.frequency(time, signal[:-3], 20e-9, 28e-9)


# tuning table from runs and its file

def test_tuning_table_and_csv(tmp_path):
    runs = [{"band": band, "vctrl": vctrl, "frequency": frequency, "amplitude": 0.5, "current": 3e-3}
            for band, points in linear_table().items() for vctrl, frequency in points.items()]
    assert vco_bench.tuning_table(runs) == linear_table()
    path = tmp_path / "tuning.csv"
    vco_bench.write_csv(path, runs)
    lines = path.read_text().splitlines()
    assert lines[0] == "band,vctrl_v,frequency_ghz,amplitude_v,current_ma"
    assert len(lines) == 1 + len(runs)
    assert lines[1].split(",")[:3] == ["0", "0.4", "3.850000"]


def test_unknown_load_set_raises():
    with pytest.raises(ValueError):
        vco_bench.tank_loads("typical")
