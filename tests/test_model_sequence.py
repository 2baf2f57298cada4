import json
import math
import subprocess
import sys

import numpy as np
import pytest

from model import cold_start, load_corner, relock
from model.blocks import LockPointError
from model import Loop
from model.sequence import HANDSHAKE_CYCLES, Sequence, handover_phases, locked_state, longest, relock_case, return_delays
from model_cases import CASES, ROOT, package, reversed_detector, rising_tuning, synthetic

TANK_PERIOD = 250e-12


@pytest.fixture(scope="module")
def synthetic_cold_start():
    return cold_start(synthetic(), package())


def test_cold_start_sequence_timing(synthetic_cold_start):
    seconds, trace = synthetic_cold_start
    # start-up 32, preset 20 and the search's start of 3, three windows of 64 with two bit waits of 8 and 2
    # between them, one FLL window of 64 and the settling wait, each window followed by its handshake, all in
    # CLK_REF2 cycles of 16 ns
    windows = 4 * (64 + HANDSHAKE_CYCLES)
    settle = package()["FLL_SETTLE_CYCLES"]
    assert trace["handover_s"] == pytest.approx((32 + 23 + 2 * 10 + windows + settle) * 16e-9, abs=1e-12)
    assert trace["handover_s"] < seconds < 12e-6


def test_cold_start_search_and_hold(synthetic_cold_start):
    seconds, trace = synthetic_cold_start
    changes = np.flatnonzero(np.diff(trace["band"]))
    assert list(trace["band"][changes + 1]) == [4, 6, 5, 4]
    held = trace["time_s"] >= seconds
    assert np.max(np.abs(trace["phase_error_s"][held])) <= 10e-12
    assert trace["time_s"][-1] - seconds >= 2e-6 - 16e-9
    assert abs(trace["handover_phase_s"]) > 0.4 * TANK_PERIOD


def test_handover_phases_reach_half_a_period():
    phases = handover_phases(TANK_PERIOD)
    assert max(abs(phase) for phase in phases) == pytest.approx(TANK_PERIOD / 2 - 0.25e-12, rel=1e-6, abs=0)
    assert TANK_PERIOD / 2 not in [abs(phase) for phase in phases]


def test_reversed_detector_fails_cold_start():
    seconds, _ = cold_start(reversed_detector(synthetic()), package())
    assert math.isinf(seconds)


def test_rising_tuning_fails_cold_start():
    seconds, _ = cold_start(rising_tuning(synthetic()), package())
    assert math.isinf(seconds)


@pytest.fixture(scope="module")
def synthetic_relock():
    return relock(synthetic(), package())


def test_relock_sweep(synthetic_relock):
    seconds, table = synthetic_relock
    assert seconds == max(row["relock_s"] for row in table)
    in_phase = [row for row in table if row["delay_s"] == 0]
    assert in_phase[0]["relock_s"] == 0
    worst = max(table, key=lambda row: row["relock_s"])
    assert abs(abs(worst["error_at_return_s"]) - TANK_PERIOD / 2) < 5e-12
    assert 0 < seconds < 2e-6


def test_return_delays_reach_half_a_period():
    delays = return_delays(TANK_PERIOD)
    assert min(abs(delay - TANK_PERIOD / 2) for delay in delays) == pytest.approx(0.25e-12, rel=1e-6, abs=0)
    assert all(0 <= delay < TANK_PERIOD for delay in delays)


def test_relock_refuses_a_reversed_detector():
    with pytest.raises(LockPointError):
        relock(reversed_detector(synthetic()), package())


@pytest.mark.parametrize("times, worst", [([1e-7, 3e-7, 2e-7], 1), ([2e-7, 3e-7, 1e-7], 1),
                                          ([3e-7, 1e-7], 0), ([1e-7, 3e-7], 1),
                                          ([1e-7, None, 3e-7], 1), ([None, 1e-7], 0)])
def test_longest_in_both_orders(times, worst):
    assert longest(times) == worst


@pytest.mark.parametrize("field", ["preset_tau_s", "divider_delay_s", "helper_current_a"])
def test_nan_field_is_refused(field):
    with pytest.raises(ValueError):
        cold_start(synthetic(**{field: float("nan")}), package())
    with pytest.raises(ValueError):
        relock(synthetic(**{field: float("nan")}), package())


def test_a_corner_for_the_lock_alone_is_refused_by_the_search_and_relock():
    corner = synthetic(divider_delay_s=None)
    with pytest.raises(ValueError, match="divider delay"):
        cold_start(corner, package())
    with pytest.raises(ValueError, match="divider delay"):
        relock(corner, package())
    with pytest.raises(ValueError, match="divider delay"):
        Loop(corner).feedback_edges(locked_state(Loop(corner)), 1e-6)


def test_missing_field_is_refused():
    with pytest.raises(ValueError, match="helper_current_a"):
        load_corner(CASES / "model_missing_field.json")


def test_cases_match_their_generator(tmp_path):
    sys.path.insert(0, str(CASES))
    import model_synthetic
    from model.corner_file import corner_json
    for file_name, case in model_synthetic.CASES.items():
        assert json.loads((CASES / file_name).read_text()) == json.loads(corner_json(case, model_synthetic.NOTE))


def test_command_line_prints_the_figures():
    result = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_synthetic_tt.json")],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    for name in ("cold_start_us", "relock_us", "bandwidth_mhz", "peaking_db", "area_mm2"):
        assert name in names


def test_first_window_sees_the_preset_settling(synthetic_cold_start):
    _, trace = synthetic_cold_start
    # PRESET_CYCLES (20) and the search's start (3) of 16 ns from 0 V with a 50 ns time constant
    assert trace["window_vctrl_v"][0] == pytest.approx(0.85 * (1 - math.exp(-23 * 16e-9 / 50e-9)), abs=1e-6)


def test_vco_moved_during_the_dropout_falls_back_to_the_fll():
    # VCTRL 0.36 V lower on the return: the tank is about 125 MHz fast
    loop = Loop(synthetic())
    sequence = Sequence(package())
    locked = locked_state(loop)
    row = relock_case(loop, sequence, locked, 2e-6, 0.0, drift_v=-0.36)
    assert row["fll_again"]
    assert 2e-6 < row["relock_s"] < 20e-6
    assert not relock_case(loop, sequence, locked, 2e-6, 0.0)["fll_again"]


def test_table_short_of_a_band_is_refused():
    corner = synthetic()
    tuning = {band: points for band, points in corner.tuning.items() if band < 7}
    with pytest.raises(ValueError, match="7 bands"):
        cold_start(synthetic(tuning=tuning), package())


def test_model_figures():
    from model import model_figures
    figures = model_figures(synthetic(), package(), [CASES / "model_area.spice"], 0.04)
    cases = ("low_gain", "fitted", "high_gain", "window_low", "window_high")
    assert set(figures) == ({"cold_start_us", "relock_us", "bandwidth_mhz", "peaking_db", "linear_bandwidth_mhz",
                             "linear_peaking_db", "area_mm2", "window_low_kv_mhz_per_v", "window_high_kv_mhz_per_v",
                             "handover_vctrl_v", "handover_c1_v", "handover_gap_mv", "handover_offset_mhz",
                             "handover_error_mhz", "handover_least_mhz", "handover_most_mhz"}
                            | {f"{case}_bandwidth_mhz" for case in cases} | {f"{case}_peaking_db" for case in cases})
    assert 5.76 < figures["cold_start_us"] < 12
    assert figures["bandwidth_mhz"] == figures["high_gain_bandwidth_mhz"]
    assert figures["linear_bandwidth_mhz"] == pytest.approx(6.61, abs=0.01)


@pytest.mark.parametrize("result, long_window, verdict", [
    (128, False, (True, False)), (129, False, (True, False)), (127, False, (True, False)),
    (130, False, (False, False)), (126, False, (False, False)), (131, False, (False, True)),
    (125, False, (False, True)), (2049, True, (True, False)), (2047, True, (True, False)),
    (2050, True, (False, True)), (2046, True, (False, True)),
])
def test_windows_judged_as_lock_detect_does(result, long_window, verdict):
    assert Sequence(package()).judge(result, long_window) == verdict


def test_fll_moves_to_the_neighbour_in_the_direction_of_the_error():
    # band 4 stays more than a count below 4.000 GHz, so its FLL runs out of windows with the count low
    corner = synthetic()
    voltages = corner.tuning[4][0]
    tuning = dict(corner.tuning)
    tuning[4] = (voltages, [3.90e9 - 40e6 * (v - 0.85) for v in voltages])
    seconds, trace = cold_start(synthetic(tuning=tuning), package())
    assert trace["band"][-1] == 5
    # sixteen failed FLL windows of 64 + 7 cycles come before the neighbour's preset
    assert trace["handover_s"] > 4.4e-6 + 16 * 71 * 16e-9
    assert math.isfinite(seconds)
    after_search = trace["mode"][np.flatnonzero(trace["mode"] == "fll")[0]:]
    assert "preset" in set(after_search)
