import dataclasses

import numpy as np
import pytest

from model import Loop, LoopState, cold_start, simulate
from model.sequence import HELPER_STARTS, release, settled_offset, slips
from model_cases import package, synthetic

TANK_HZ = 4e9
PERIOD = 250e-12
REFERENCE_PERIOD = 8e-9


def drifting(step_s, cycles, start_s=0.0):
    """Phase errors of a tank that moves step_s a cycle, folded into one period."""
    errors = start_s + step_s * np.arange(cycles)
    return (errors + PERIOD / 2) % PERIOD - PERIOD / 2


# slips

@pytest.mark.parametrize("step_s", [14e-12, -14e-12])
def test_slips_of_a_steady_drift(step_s):
    # 14 ps a cycle moves 99 x 14 = 1386 ps over 100 edges from 0, past +-125, 375, 625, 875, 1125 and 1375 ps
    assert slips(drifting(step_s, 100), PERIOD) == 6


def test_a_drift_that_doubles_slips_twice_as_often():
    # 2772 ps, past eleven odd multiples of 125 ps
    assert slips(drifting(28e-12, 100), PERIOD) == 11


def test_a_wobble_about_the_lock_point_does_not_slip():
    errors = 30e-12 * np.sin(np.arange(100) / 3)
    assert slips(errors, PERIOD) == 0


@pytest.mark.parametrize("errors", [[0.0], [0.0, np.nan, 1e-12], [0.0, 200e-12], [[0.0, 1e-12]]])
def test_slips_refuse_garbled_errors(errors):
    with pytest.raises(ValueError):
        slips(errors, PERIOD)


# release from a held state

def test_release_starts_on_the_given_error():
    corner = synthetic()
    loop = Loop(corner)
    vctrl = loop.tuning.lock_voltage(4, TANK_HZ + 3e6)
    trace = release(corner, 4, vctrl, vctrl, 47e-12, 10)
    assert trace["phase_error_s"][0] == pytest.approx(47e-12, abs=1e-16)
    assert trace["vctrl_v"][0] == pytest.approx(vctrl, abs=1e-9)
    assert trace["time_s"][0] == 0.0


def test_release_near_the_target_pulls_in_and_far_from_it_slips():
    corner = synthetic("narrow")
    loop = Loop(corner)
    near = loop.tuning.lock_voltage(4, TANK_HZ + 0.5e6)
    far = loop.tuning.lock_voltage(4, TANK_HZ + 12e6)
    pulled = release(corner, 4, near, near, 60e-12, 300)["phase_error_s"]
    slipping = release(corner, 4, far, far, 60e-12, 300)["phase_error_s"]
    assert slips(pulled, PERIOD) == 0
    assert np.max(np.abs(pulled[-20:])) < 1e-12
    assert slips(slipping, PERIOD) > 5


def test_release_keeps_vctrl_apart_from_c1():
    # VCTRL 10 mV under C1 settles onto it through R within a few reference cycles
    corner = synthetic()
    loop = Loop(corner)
    c1 = loop.tuning.lock_voltage(4, TANK_HZ)
    trace = release(corner, 4, c1 - 0.01, c1, 0.0, 3)
    assert trace["vctrl_v"][0] == pytest.approx(c1 - 0.01, abs=1e-9)
    assert trace["vctrl_v"][2] > c1 - 0.005


@pytest.mark.parametrize("changes", [{"band": 9}, {"vctrl_v": np.nan}, {"error_s": np.inf}, {"cycles": 0}])
def test_release_refuses_a_garbled_start(changes):
    values = {"band": 4, "vctrl_v": 0.8, "c1_v": 0.8, "error_s": 0.0, "cycles": 10, **changes}
    with pytest.raises(ValueError):
        release(synthetic(), values["band"], values["vctrl_v"], values["c1_v"], values["error_s"], values["cycles"])


# the helper's start

def helper_state(loop, feedback_at_s):
    """A tank at 4.000 GHz whose next FB125 edge (after the chain's delay) comes feedback_at_s into the step."""
    vctrl = loop.tuning.lock_voltage(4, TANK_HZ)
    state = LoopState(time_s=0.0, vctrl_v=vctrl, c1_v=vctrl, band=4)
    state.cycles = 32.0 - (feedback_at_s - loop.corner.divider_delay_s) * TANK_HZ
    state.feedback_edge = 0
    return state


def test_the_pfd_misses_the_edges_before_fll_en():
    # FB125 at 2 ns, the reference's rising edge at 4 ns: a PFD already running pulses DN for 2 ns, while one
    # whose FLL_EN rose after the reference's edge sees neither, and pulses DN in the next cycle
    loop = Loop(synthetic())
    running = helper_state(loop, 2e-9)
    started = helper_state(loop, 2e-9)
    started.helper_enable_s = REFERENCE_PERIOD / 2
    before = level(running)
    simulate(loop, running, 1, helper=True)
    simulate(loop, started, 1, helper=True)
    assert level(running) - before == pytest.approx(150e-6 * 2e-9 / 30.8e-12, rel=0.01)
    assert level(started) - before == pytest.approx(0.0, abs=1e-9)
    simulate(loop, started, 1, helper=True)
    assert level(started) - before == pytest.approx(150e-6 * 2e-9 / 30.8e-12, rel=0.01)


def level(state):
    """The filter's charge over C1 and C2 (30 and 0.8 pF), as a voltage."""
    return (30 * state.c1_v + 0.8 * state.vctrl_v) / 30.8


def test_helper_curve_stops_vctrl_where_the_current_ends():
    # DN's current falls to none from 0.85 to 0.9 V, so a 3.8 ns DN pulse that carries VCTRL from 0.77 V past
    # 1.1 V at a constant current stops there
    curve = {"vctrl_v": [0.0, 0.85, 0.9, 1.8], "up_a": [150e-6] * 4, "down_a": [150e-6, 150e-6, 0.0, 0.0]}
    flat = Loop(synthetic())
    held = Loop(synthetic(helper_curve=curve))
    states = [helper_state(loop, 0.2e-9) for loop in (flat, held)]
    peaks = []
    for loop, state in zip((flat, held), states):
        trace = simulate(loop, state, 1, helper=True)
        peaks.append(max(trace["vctrl_v"][0], state.vctrl_v))
    assert peaks[0] > 1.05
    assert peaks[1] < 0.9


@pytest.mark.parametrize("curve", [
    {"vctrl_v": [0.0, 1.0], "up_a": [1e-4, 1e-4]},
    {"vctrl_v": [1.0, 0.0], "up_a": [1e-4, 1e-4], "down_a": [1e-4, 1e-4]},
    {"vctrl_v": [0.0, 1.0], "up_a": [1e-4, -1e-4], "down_a": [1e-4, 1e-4]},
    {"vctrl_v": [0.0, 1.0, 1.5], "up_a": [1e-4, 1e-4], "down_a": [1e-4, 1e-4]},
    {"vctrl_v": [0.0, 1.0], "up_a": [1e-4, np.nan], "down_a": [1e-4, 1e-4]},
])
def test_garbled_helper_curve_is_refused(curve):
    with pytest.raises(ValueError, match="helper_curve"):
        Loop(synthetic(helper_curve=curve))


# the handover's state

def test_settled_offset_shares_the_charge():
    corner = synthetic()
    loop = Loop(corner)
    c1 = loop.tuning.lock_voltage(4, TANK_HZ - 5e6)
    vctrl = c1 - 0.0308
    state = LoopState(time_s=0.0, vctrl_v=vctrl, c1_v=c1, band=4)
    # C1 30 pF against 0.8 pF: the level falls by 0.8 / 30.8 of the gap
    level = c1 - 0.0308 * 0.8 / 30.8
    assert settled_offset(loop, state) == pytest.approx(loop.tuning.frequency(4, level) - TANK_HZ, rel=1e-9)


def test_cold_start_gives_a_handover_for_every_start_of_the_helper():
    # after a wait of 32 cycles the helper's start against the reference still moves C1 at the handover by
    # some mV, and the design's longer wait lets the gap decay at least as fast as R C1 (0.3 us here)
    short = dict(package(), FLL_SETTLE_CYCLES=32)
    handovers = cold_start(synthetic(), short)[1]["handovers"]
    assert len(handovers) == HELPER_STARTS
    assert [handover["shift_cycles"] for handover in handovers] == list(range(0, 32, 32 // HELPER_STARTS))
    assert all(handover["band"] == 4 for handover in handovers)
    offsets = np.array([handover["offset_hz"] for handover in handovers])
    assert np.ptp(offsets) > 0.1e6
    settle = package()["FLL_SETTLE_CYCLES"]
    assert settle > 32
    settled = np.array([handover["offset_hz"] for handover in cold_start(synthetic(), package())[1]["handovers"]])
    decay = np.exp(-(settle - 32) * 16e-9 / (10e3 * 30e-12))
    assert 0 < np.max(np.abs(settled)) < np.max(np.abs(offsets)) * decay


def test_a_corner_without_the_curve_keeps_the_constant_current():
    corner = synthetic()
    assert Loop(dataclasses.replace(corner, helper_curve={})).helper_current(1.7, True) == 150e-6
