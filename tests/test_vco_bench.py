import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_bench  # noqa: E402

MHZ = 1e6


def linear_table(base=3.7e9, step=60 * MHZ, kv=-300 * MHZ, search=0.85):
    """Bands a fixed step apart, each falling linearly with VCTRL and at base + band * step at `search` V."""
    return {band: {vctrl: base + band * step + kv * (vctrl - search) for vctrl in vco_bench.VCTRL_POINTS}
            for band in vco_bench.BANDS}


# tuning table figures

def test_known_table():
    table = linear_table()
    assert vco_bench.floor_hz(table) == pytest.approx(3.7e9 - 300 * MHZ * 0.45, rel=1e-6, abs=0)
    assert vco_bench.ceiling_hz(table) == pytest.approx(3.7e9 + 7 * 60 * MHZ + 300 * MHZ * 0.45, rel=1e-6, abs=0)
    # each band spans 270 MHz over 0.4 to 1.3 V, the next starts 60 MHz higher: 210 MHz shared
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 210 / 270, rel=1e-6, abs=0)
    # 0.4 V from 0.85 down to 1.25 V, and 0.4 V up to 0.45 V less a 60 MHz step
    assert vco_bench.room_below_hz(table, 0.85) == pytest.approx(120 * MHZ, rel=1e-6, abs=0)
    assert vco_bench.room_above_hz(table, 0.85) == pytest.approx(60 * MHZ, rel=1e-6, abs=0)


def test_room_follows_vsearch():
    table = linear_table()
    assert vco_bench.room_below_hz(table, 0.95) == pytest.approx(90 * MHZ, rel=1e-6, abs=0)
    assert vco_bench.room_above_hz(table, 0.95) == pytest.approx(90 * MHZ, rel=1e-6, abs=0)


def test_gap_gives_negative_overlap():
    table = linear_table(step=330 * MHZ)
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * (270 - 330) / 270, rel=1e-6, abs=0)


@pytest.mark.parametrize("band", [1, 6])
def test_overlap_takes_the_worst_pair(band):
    table = linear_table()
    for vctrl in table[band]:
        table[band][vctrl] += 50 * MHZ
    # band shifted up: the pair below it shares 160 MHz, the pair above 260 MHz
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 160 / 270, rel=1e-6, abs=0)


def test_overlap_uses_the_narrower_band():
    table = linear_table()
    table[3][0.4] += 50 * MHZ
    assert vco_bench.overlap_pct(table) == pytest.approx(100 * 210 / 270, rel=1e-6, abs=0)


def test_band_below_its_neighbour_is_a_negative_overlap():
    # codes 3 and 4 exchanged: code 4 now tunes 60 MHz below code 3
    table = linear_table()
    table[3], table[4] = table[4], table[3]
    assert vco_bench.overlap_pct(table) == pytest.approx(-100 * 60 / 270, rel=1e-6, abs=0)


@pytest.mark.parametrize("band, shift", [(5, 70), (6, -70)])
def test_band_out_of_order_from_either_side(band, shift):
    # band 5 raised past band 6, or band 6 lowered past band 5, by 10 MHz
    table = linear_table()
    for vctrl in table[band]:
        table[band][vctrl] += shift * MHZ
    assert vco_bench.overlap_pct(table) == pytest.approx(-100 * 10 / 270, rel=1e-6, abs=0)


@pytest.mark.parametrize("band", [0, 7])
def test_room_below_takes_the_worst_band(band):
    table = linear_table()
    table[band][1.25] = table[band][1.05] - 10 * MHZ
    table[band][1.3] = table[band][1.25] - 1 * MHZ
    assert vco_bench.room_below_hz(table, 1.05) == pytest.approx(10 * MHZ, rel=1e-6, abs=0)


@pytest.mark.parametrize("band", [0, 6])
def test_room_above_takes_the_worst_band(band):
    table = linear_table()
    table[band][0.45] -= 40 * MHZ
    table[band][0.4] -= 40 * MHZ
    assert vco_bench.room_above_hz(table, 0.85) == pytest.approx(20 * MHZ, rel=1e-6, abs=0)


def test_room_above_ignores_the_top_band():
    table = linear_table()
    table[7][0.45] = table[7][0.65] + 1 * MHZ
    table[7][0.4] = table[7][0.45] + 1 * MHZ
    assert vco_bench.room_above_hz(table, 0.85) == pytest.approx(60 * MHZ, rel=1e-6, abs=0)


def test_room_above_counts_a_wider_step():
    table = linear_table()
    for vctrl in table[4]:
        table[4][vctrl] += 30 * MHZ
    # the step from band 3 to 4 is now 90 MHz
    assert vco_bench.room_above_hz(table, 0.85) == pytest.approx(30 * MHZ, rel=1e-6, abs=0)


def test_frequency_at_interpolates_and_refuses_outside():
    points = {0.4: 4.2e9, 0.8: 4.0e9, 1.3: 3.9e9}
    assert vco_bench.frequency_at(points, 0.6) == pytest.approx(4.1e9, rel=1e-6, abs=0)
    assert vco_bench.frequency_at(points, 1.05) == pytest.approx(3.95e9, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        vco_bench.frequency_at(points, 1.35)


# band search

def test_search_band_is_highest_within_one_count():
    # band 5 at 4.0 GHz at 0.85 V, band 6 at 4.06 GHz, past the 4.031 GHz that one count allows
    table = linear_table(base=3.7e9, step=60 * MHZ)
    assert vco_bench.search_band(table, 0.85) == 5
    # band 6 at 4.030 GHz reads within one count and is kept
    assert vco_bench.search_band(table, 0.85 + 0.03 / 0.3) == 6


def test_search_band_falls_back_to_the_lowest():
    assert vco_bench.search_band(linear_table(base=4.1e9), 0.85) == 0


def test_search_band_reaches_the_top():
    assert vco_bench.search_band(linear_table(base=3.0e9), 0.85) == 7


@pytest.mark.parametrize("limit_band", range(8))
def test_search_matches_the_highest_kept_band(limit_band):
    frequencies = {band: 3.8e9 + 0.1e9 * (band - limit_band) + 0.2e9 for band in vco_bench.BANDS}
    frequencies[limit_band] = 4.0e9
    asked = []

    def frequency_of(band):
        asked.append(band)
        return frequencies[band]

    assert vco_bench.search(frequency_of) == limit_band
    # one run a bit, the top bit first
    assert len(asked) == 3 and asked[0] == 4


def test_keeps_band_at_the_count_boundary():
    assert vco_bench.keeps_band(4.0e9 * (1 + 1 / 128) * 0.9999)
    assert not vco_bench.keeps_band(4.0e9 * (1 + 1 / 128) * 1.0001)


# lock voltage and drift room

def test_vctrl_at_interpolates_on_a_falling_curve():
    points = {0.4: 4.2e9, 0.7: 4.1e9, 1.1: 3.9e9, 1.3: 3.85e9}
    assert vco_bench.vctrl_at(points, 4.0e9) == pytest.approx(0.9, rel=1e-6, abs=0)
    assert vco_bench.vctrl_at(points, 4.15e9) == pytest.approx(0.55, rel=1e-6, abs=0)


def test_vctrl_at_outside_the_band_raises():
    with pytest.raises(ValueError):
        vco_bench.vctrl_at({0.4: 3.9e9, 1.1: 3.8e9, 1.3: 3.7e9}, 4.0e9)


def test_lock_estimate_extrapolates_both_ways():
    # -400 MHz/V through 4.0 GHz at 0.85 V
    points = {0.45: 4.16e9, 0.85: 4.0e9, 1.25: 3.84e9}
    assert vco_bench.lock_estimate(points) == pytest.approx(0.85, rel=1e-6, abs=0)
    # a band too fast everywhere locks beyond 1.25 V, one too slow below 0.45 V
    assert vco_bench.lock_estimate(points, 3.8e9) == pytest.approx(1.35, rel=1e-6, abs=0)
    assert vco_bench.lock_estimate(points, 4.2e9) == pytest.approx(0.35, rel=1e-6, abs=0)


def test_lock_estimate_refuses_a_rising_end():
    with pytest.raises(ValueError):
        vco_bench.lock_estimate({0.45: 4.1e9, 0.85: 4.15e9, 1.25: 4.05e9}, 4.3e9)


@pytest.mark.parametrize("garble", [{}, {0.45: 4.0e9}, {0.45: float("nan"), 1.25: 3.9e9}])
def test_lock_estimate_refuses_garbled_points(garble):
    with pytest.raises(ValueError):
        vco_bench.lock_estimate(garble)


def test_lock_room_sign():
    assert vco_bench.lock_room_v(0.85) == pytest.approx(0.4, rel=1e-6, abs=0)
    assert vco_bench.lock_room_v(0.5) == pytest.approx(0.05, rel=1e-6, abs=0)
    assert vco_bench.lock_room_v(1.2) == pytest.approx(0.05, rel=1e-6, abs=0)
    assert vco_bench.lock_room_v(1.3) == pytest.approx(-0.05, rel=1e-6, abs=0)
    assert vco_bench.lock_room_v(0.4) == pytest.approx(-0.05, rel=1e-6, abs=0)


def test_find_lock_on_a_curved_band():
    # steep in the middle, flat at both ends, 4.0 GHz at 0.73 V
    def run_at(vctrl):
        return 4.0e9 - 250 * MHZ * np.tanh(2.5 * (vctrl - 0.73))

    lock, points = vco_bench.find_lock(run_at)
    assert lock == pytest.approx(0.73, abs=2e-3)
    assert len(points) == 3 + vco_bench.LOCK_REFINEMENTS


def test_find_lock_out_of_reach_is_negative_room():
    def run_at(vctrl):
        return 4.1e9 - 300 * MHZ * (vctrl - 0.45)

    lock, points = vco_bench.find_lock(run_at)
    # 4.0 GHz needs 0.783 V; 3.85 GHz would need 1.283 V
    assert lock == pytest.approx(0.45 + 0.1 / 0.3, rel=1e-6, abs=0)
    lock, points = vco_bench.find_lock(run_at, 3.85e9)
    assert vco_bench.lock_room_v(lock) == pytest.approx(1.25 - (0.45 + 0.25 / 0.3), rel=1e-6, abs=0)
    assert len(points) == 3


# search level

def test_search_levels_and_slope():
    levels = {temp: 0.93 - 1.9e-3 * (temp - 27) for temp in np.arange(-40.0, 111.0)}
    vco_bench.check_levels(levels)
    assert vco_bench.slope_mv_per_k(levels) == pytest.approx(-1.9, rel=1e-6, abs=0)
    assert vco_bench.level_at(levels, 27.0) == pytest.approx(0.93, rel=1e-6, abs=0)
    assert vco_bench.level_at(levels, 26.5) == pytest.approx(0.93 + 0.95e-3, rel=1e-6, abs=0)
    rising = {temp: 0.8 + 1e-3 * temp for temp in levels}
    assert vco_bench.slope_mv_per_k(rising) == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("garble", ["short", "nan", "dead", "rail"])
def test_garbled_levels_raise(garble):
    levels = {temp: 0.9 for temp in np.arange(-40.0, 111.0)}
    if garble == "short":
        del levels[110.0]
    elif garble == "nan":
        levels[50.0] = float("nan")
    elif garble == "dead":
        levels[0.0] = 0.0
    else:
        levels[0.0] = 2.5
    with pytest.raises(vco_bench.MeasurementError):
        vco_bench.check_levels(levels)


def test_level_outside_the_sweep_raises():
    levels = {temp: 0.9 for temp in np.arange(-40.0, 111.0)}
    with pytest.raises(ValueError):
        vco_bench.level_at(levels, 125.0)


# kv and pushing

def test_slope_sign_and_size():
    low = {"vctrl": 0.85, "frequency": 4.01e9}
    high = {"vctrl": 0.95, "frequency": 3.99e9}
    assert vco_bench.slope_mhz_per_v(low, high) == pytest.approx(-200.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        vco_bench.slope_mhz_per_v(high, low)


def test_pushing_from_the_supply_offsets():
    weak = {"supply": -0.05, "frequency": 4.004e9}
    strong = {"supply": 0.05, "frequency": 3.994e9}
    assert vco_bench.slope_mhz_per_v(weak, strong, "supply") == pytest.approx(-100.0, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        vco_bench.slope_mhz_per_v(strong, weak, "supply")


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
        del table[2][0.85]
    elif garble == "nan":
        table[3][0.4] = float("nan")
    elif garble == "negative":
        table[5][1.3] = -1.0
    elif garble == "text":
        table[1][0.65] = "4.0e9"
    else:
        table = list(table.values())
    for figure in (vco_bench.floor_hz, vco_bench.ceiling_hz, vco_bench.overlap_pct):
        with pytest.raises(ValueError):
            figure(table)
    for figure in (vco_bench.room_below_hz, vco_bench.room_above_hz, vco_bench.search_band):
        with pytest.raises(ValueError):
            figure(table, 0.85)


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
    assert vco_bench.frequency(time, signal, 20e-9, 28e-9) == pytest.approx(frequency, rel=1e-4, abs=0)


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
    assert lines[1].split(",")[:3] == ["0", "0.4", "3.835000"]


def test_unknown_load_set_raises():
    with pytest.raises(ValueError):
        vco_bench.tank_loads("typical")


def test_deck_carries_its_temperature_supply_and_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    text = vco_bench.bench_circuit(5, 0.9, "", temp=-40.0, supply_offset=0.05)
    assert ".temp -40" in text
    assert "vsupply vdd 0 {vdd+0.05}" in text
    assert "vb0 b0 0 {vdd}" in text and "vb1 b1 0 0" in text and "vb2 b2 0 {vdd}" in text
    assert ".temp" not in vco_bench.bench_circuit(5, 0.9, "")


def tank_start(rise_seconds, stop=1.0e-6, frequency=4e9, step=10e-12, final=0.7):
    """A tank whose amplitude grows from EN with the time constant rise_seconds."""
    time = np.arange(0.0, stop, step)
    after = np.clip(time - vco_bench.START_EN_SECONDS, 0.0, None)
    amplitude = final * (1 - np.exp(-after / rise_seconds))
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_start_time_reads_the_last_entry_below_95_percent():
    time, vdiff = tank_start(50e-9)
    # 95% at three time constants, within one envelope window
    assert vco_bench.start_time(time, vdiff) == pytest.approx(3 * 50e-9, abs=vco_bench.ENVELOPE_SECONDS)


def test_start_time_refuses_a_tank_still_growing_at_the_end():
    time, vdiff = tank_start(400e-9)
    with pytest.raises(vco_bench.MeasurementError, match="not settled"):
        vco_bench.start_time(time, vdiff)


def test_start_time_refuses_a_tank_that_never_starts():
    time = np.arange(0.0, 1.0e-6, 10e-12)
    with pytest.raises(vco_bench.MeasurementError):
        vco_bench.start_time(time, np.zeros_like(time))


def test_start_circuit_enables_bias_and_oscillator_from_one_en():
    deck = vco_bench.start_circuit(3, 0.9, "")
    assert "xbias en ibias_vco" in deck and "xvco vp vn vctrl b0 b1 b2 en ibias_vco" in deck
    # no ideal source feeds the tail diode
    assert not any(line.startswith("ibias_vco ") for line in deck.splitlines())


# runs in one process, and no run made twice

def test_run_steps_alter_only_what_changes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    files = [tmp_path / "first.dat", tmp_path / "second.dat"]
    steps = vco_bench.run_steps([(5, 0.4), (5, 0.45), (2, 0.45)], "tran 5e-12 1e-08", files, ["v(vp)"])
    assert steps.splitlines() == [
        "tran 5e-12 1e-08", "wrdata first.dat v(vp)",
        "alter vctrl dc = 0.45", "tran 5e-12 1e-08", "wrdata second.dat v(vp)",
        "alter vb0 dc = 0", "alter vb1 dc = 1.8", "alter vb2 dc = 0", "tran 5e-12 1e-08"]


def tuned(vctrl):
    return 4.2e9 - 0.3e9 * vctrl


# the fake tank moves up by this after 19 ns, so that a run's window shows in its frequency
LATE_SHIFT = 10e6


def fake_ngspice(calls, folder):
    """Stands in for spice.run: each run's tank rings at tuned(VCTRL), read from the deck and its alter lines,
    until 19 ns and LATE_SHIFT higher after."""

    def table(vctrl, stop, step):
        time = np.linspace(0.0, stop, round(stop / step) + 1)
        phase = 2 * np.pi * (tuned(vctrl) * time + LATE_SHIFT * np.clip(time - 19e-9, 0.0, None))
        swing = 0.3 * np.sin(phase + 0.3)
        return np.column_stack([time, 0.9 + swing, 0.9 - swing, np.full_like(time, 3e-3)])

    def run(name, circuit, analysis, vectors, options="", includes=()):
        calls.append(name)
        vctrl = float(re.search(r"^vctrl vctrl 0 (\S+)", circuit, re.M).group(1))
        for line in analysis.splitlines():
            if line.startswith("tran"):
                step, stop = map(float, line.split()[1:3])
            elif line.startswith("alter vctrl"):
                vctrl = float(line.split("=")[1])
            elif line.startswith("wrdata"):
                np.savetxt(folder / line.split()[1], table(vctrl, stop, step), header="time " + " ".join(vectors),
                           comments="")
        columns = table(vctrl, stop, step)
        return {"scale": columns[:, 0], **{vector: columns[:, index + 1] for index, vector in enumerate(vectors)}}

    return run


@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "110")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(vco_bench, "FINISHED", {})
    calls = []
    monkeypatch.setattr(vco_bench.spice, "run", fake_ngspice(calls, tmp_path))
    return calls


def test_runs_come_back_in_order(fake_runs):
    for order in ([0.45, 0.85, 1.25], [1.25, 0.85, 0.45]):
        vco_bench.FINISHED.clear()
        runs = vco_bench.simulate_runs("share", [(3, vctrl) for vctrl in order], "", ())
        assert [run["vctrl"] for run in runs] == order
        assert [run["frequency"] for run in runs] == pytest.approx([tuned(vctrl) for vctrl in order], rel=1e-4, abs=0)
    assert len(fake_runs) == 2


def test_a_run_at_the_corner_temperature_is_not_made_again(fake_runs):
    vco_bench.simulate_runs("share", [(3, 0.45), (3, 0.85)], "", ())
    again = vco_bench.simulate(3, 0.85, "", (), temp=110.0)
    assert fake_runs == ["share"]
    assert again["frequency"] == pytest.approx(tuned(0.85), rel=1e-4, abs=0) and again["temp"] == 110.0
    vco_bench.simulate(3, 0.85, "", (), temp=-40.0)
    vco_bench.simulate(3, 0.85, "", (), supply_offset=0.05)
    vco_bench.simulate(4, 0.85, "", ())
    assert len(fake_runs) == 4


def test_a_group_runs_only_what_is_missing(fake_runs):
    vco_bench.simulate(2, 0.45, "", ())
    runs = vco_bench.simulate_runs("share", [(2, 0.45), (2, 1.25)], "", ())
    assert fake_runs == ["vco_b2_v450", "share"]
    assert [run["frequency"] for run in runs] == pytest.approx([tuned(0.45), tuned(1.25)], rel=1e-4, abs=0)
    vco_bench.simulate_runs("again", [(2, 0.45), (2, 1.25)], "", ())
    assert len(fake_runs) == 2


def test_a_failed_run_is_not_recorded(fake_runs, monkeypatch):
    def broken(*args, **kwargs):
        raise vco_bench.spice.SimulationError("ngspice run failed")

    monkeypatch.setattr(vco_bench.spice, "run", broken)
    with pytest.raises(vco_bench.spice.SimulationError):
        vco_bench.simulate(1, 0.85, "", ())
    assert vco_bench.FINISHED == {}


def test_pushing_runs_settle_longer_and_apart(fake_runs):
    short = vco_bench.simulate(3, 0.85, "", (), supply_offset=0.05)
    late = vco_bench.simulate(3, 0.85, "", (), supply_offset=0.05, settle=vco_bench.PUSH_SETTLE_SECONDS)
    assert short["frequency"] == pytest.approx(tuned(0.85), rel=1e-5, abs=0)
    assert late["frequency"] == pytest.approx(tuned(0.85) + LATE_SHIFT, rel=1e-5, abs=0)
    assert late["supply_offset"] == 0.05 and len(fake_runs) == 2
