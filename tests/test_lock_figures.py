import sys
from pathlib import Path

import numpy as np
import pytest

# found from here or from tests/, wherever the file is kept
ROOT = next(folder for folder in Path(__file__).resolve().parents if (folder / "benches" / "measure.py").is_file())
sys.path.insert(0, str(ROOT / "benches" / "behavioural"))

import lock_figures  # noqa: E402

PERIOD = 8e-9
VCO = 4e9
GOOD_LOG = """fb125_period        =  8.000000e-09 targ=  8.1e-07 trig=  8.02e-07
clk_ref2_period     =  1.600000e-08 targ=  8.1e-07 trig=  7.94e-07
clk_fb2_period      =  1.600000e-08 targ=  8.1e-07 trig=  7.94e-07
Total analysis time (seconds) = 1
"""


def record(delays, vctrl_values=None, step=2e-12):
    """A tank whose rising crossings trail the falling clock edge by delays[k] in cycle k, and a clock at 0/1.8 V."""
    cycles = len(delays)
    time = np.arange(0.0, (cycles + 1) * PERIOD, step)
    cycle = np.minimum((time // PERIOD).astype(int), cycles - 1)
    instants = PERIOD / 2 + np.arange(cycles) * PERIOD
    delay = np.asarray(delays)[cycle]
    difference = np.sin(2 * np.pi * VCO * (time - instants[0] - delay))
    # rising edge 70 ps into the cycle, so taking the wrong edge shifts every error
    phase = time % PERIOD
    clk = np.where((phase > 70e-12) & (phase < PERIOD / 2), 1.8, 0.0)
    edge = phase - PERIOD / 2
    ramp = np.abs(edge) < 20e-12
    clk[ramp] = 0.9 - 0.9 * edge[ramp] / 20e-12
    if vctrl_values is None:
        vctrl_values = np.full(cycles, 0.9)
    vctrl = np.asarray(vctrl_values)[cycle]
    return time, 0.9 + difference / 2, 0.9 - difference / 2, clk, vctrl


def test_constant_late_tank_gives_positive_error():
    time, vp, vn, clk, vctrl = record([30e-12] * 25)
    figures = lock_figures.lock_figures(time, vp, vn, clk, vctrl)
    assert figures["start_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["final_error_mean_ps"] == pytest.approx(30, abs=0.5)
    assert figures["final_error_max_ps"] == pytest.approx(30, abs=0.5)
    assert figures["lock_time_ns"] == float("inf")


def test_early_tank_gives_negative_error():
    time, vp, vn, clk, vctrl = record([-40e-12] * 25)
    figures = lock_figures.lock_figures(time, vp, vn, clk, vctrl)
    assert figures["start_error_ps"] == pytest.approx(-40, abs=0.5)


def test_settling_error_and_vctrl():
    delays = [60e-12, 30e-12, 12e-12, 5e-12] + [2e-12] * 24
    vctrl = [0.90, 0.895, 0.892, 0.8925] + [0.8902] * 24
    time, vp, vn, clk, vctrl = record(delays, vctrl)
    figures = lock_figures.lock_figures(time, vp, vn, clk, vctrl)
    assert figures["start_error_ps"] == pytest.approx(60, abs=0.5)
    assert figures["final_error_max_ps"] == pytest.approx(2, abs=0.5)
    assert figures["lock_time_ns"] == pytest.approx((PERIOD / 2 + 3 * PERIOD) * 1e9, abs=0.01)
    assert figures["vctrl_start_v"] == pytest.approx(0.90, rel=1e-6, abs=0)
    assert figures["vctrl_final_v"] == pytest.approx(0.8902, rel=1e-6, abs=0)
    assert figures["vctrl_settle_ns"] == pytest.approx((PERIOD / 2 + 4 * PERIOD) * 1e9, abs=0.01)


def test_largest_final_error_is_picked_in_either_order():
    base = [0.0] * 10
    for tail in ([3e-12, -7e-12] * 10, [-7e-12, 3e-12] * 10):
        time, vp, vn, clk, vctrl = record(base + tail)
        figures = lock_figures.lock_figures(time, vp, vn, clk, vctrl)
        assert figures["final_error_max_ps"] == pytest.approx(7, abs=0.5)


def test_settle_time():
    instants = np.array([1.0, 2.0, 3.0, 4.0])
    assert lock_figures.settle_time(instants, [5, -3, 0.5, 0.2], 1) == 3.0
    assert lock_figures.settle_time(instants, [0.5, 0.2, 0.1, 0], 1) == 1.0
    with pytest.raises(ValueError):
        lock_figures.settle_time(instants, [0, 0, 0, 2], 1)


def test_short_record_raises():
    time, vp, vn, clk, vctrl = record([0.0] * 10)
    with pytest.raises(ValueError):
        lock_figures.lock_figures(time, vp, vn, clk, vctrl)


def test_cpu_seconds():
    assert lock_figures.cpu_seconds("x\nTotal analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(ValueError):
        lock_figures.cpu_seconds("Total elapsed time (seconds) = 3\n")
    with pytest.raises(ValueError):
        lock_figures.cpu_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")


def test_missing_or_garbled_files_raise(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1\n")
    with pytest.raises(Exception):
        lock_figures.main([str(tmp_path / "absent.dat"), str(log)])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(vp) v(vn) v(clk) v(vctrl)\n0 0.9 0.9 abc 0.9\n")
    with pytest.raises(Exception):
        lock_figures.main([str(garbled), str(log)])
    with pytest.raises(SystemExit):
        lock_figures.main([str(garbled)])


def test_error_in_log_fails(tmp_path):
    time, vp, vn, clk, vctrl = record([0.0] * 25)
    data = tmp_path / "lock.dat"
    table = np.column_stack([time, vp, vn, clk, vctrl])
    np.savetxt(data, table, header="time v(vp) v(vn) v(clk) v(vctrl)", comments="")
    log = tmp_path / "run.log"
    log.write_text("Error: timestep too small\nTotal analysis time (seconds) = 1\n")
    with pytest.raises(SystemExit):
        lock_figures.main([str(data), str(log)])
    log.write_text(GOOD_LOG)
    assert lock_figures.main([str(data), str(log)]) == 0
    rows = (tmp_path / "lock_errors.csv").read_text().splitlines()
    assert rows[0] == "time_s,phase_error_s,vctrl_v"
    assert len(rows) == 1 + 26
    first = [float(value) for value in rows[1].split(",")]
    assert first[0] == pytest.approx(PERIOD / 2, rel=1e-6, abs=0)
    assert abs(first[1]) < 0.5e-12
    log.write_text(GOOD_LOG.replace("clk_fb2_period", "clk_fb2_lost"))
    with pytest.raises(ValueError):
        lock_figures.main([str(data), str(log)])


def test_measured():
    assert lock_figures.measured(GOOD_LOG, "fb125_period") == pytest.approx(8e-9, rel=1e-6, abs=0)
    assert lock_figures.measured(GOOD_LOG, "clk_fb2_period") == pytest.approx(1.6e-8, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        lock_figures.measured(GOOD_LOG, "missing_period")
