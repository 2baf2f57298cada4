import json
import math
import subprocess
import sys

import numpy as np
import pytest

from model import cold_start, load_corner, relock
from model.blocks import LockPointError
from model import Loop
from model.sequence import Sequence, handover_phases, locked_state, longest, relock_case, return_delays
from model_cases import CASES, ROOT, package, reversed_detector, rising_tuning, synthetic

TANK_PERIOD = 250e-12


@pytest.fixture(scope="module")
def synthetic_cold_start():
    return cold_start(synthetic(), package())


def test_cold_start_sequence_timing(synthetic_cold_start):
    seconds, trace = synthetic_cold_start
    # start-up 32, preset 16, three bits of 8 + 64, one FLL window of 64 and the settling wait of 32,
    # all in CLK_REF2 cycles of 16 ns
    assert trace["handover_s"] == pytest.approx((32 + 16 + 3 * 72 + 64 + 32) * 16e-9, abs=1e-12)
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
    assert max(abs(phase) for phase in phases) == pytest.approx(TANK_PERIOD / 2 - 0.25e-12)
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
    assert min(abs(delay - TANK_PERIOD / 2) for delay in delays) == pytest.approx(0.25e-12)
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


def test_first_window_sees_vctrl_at_vsearch(synthetic_cold_start):
    _, trace = synthetic_cold_start
    assert trace["window_vctrl_v"][0] == pytest.approx(0.85, abs=1e-3)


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
    assert set(figures) == {"cold_start_us", "relock_us", "bandwidth_mhz", "peaking_db", "area_mm2"}
    assert 5.76 < figures["cold_start_us"] < 12
    assert figures["bandwidth_mhz"] == pytest.approx(6.61, abs=0.01)


def test_lock_window_needs_bad_windows_in_a_row():
    from model.sequence import LockWindow

    class Counting:
        cycles = 0.0

    class Ratio:
        ratio = 32

    def verdicts(counts):
        window = LockWindow(length=4, target=128, error=3, windows_in_row=2)
        state = Counting()
        results = []
        for value in counts:
            window.open(state)
            for cycle in range(4):
                state.cycles += value * 32 / 4
                done = window.close_if_done(Ratio, state)
            results.append(done)
        return results

    assert verdicts([131, 128, 131, 128]) == [False, False, False, False]
    assert verdicts([131, 131]) == [False, True]
    assert verdicts([125, 131]) == [False, True]
    assert verdicts([130, 130]) == [False, False]
