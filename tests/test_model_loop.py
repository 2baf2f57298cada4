import numpy as np
import pytest

from model import Loop, LoopState, linear_range_s, simulate, step_response
from model.linear import lock_band
from model.sequence import count, linear_limits_s, locked_state
from model_cases import reversed_detector, synthetic

TANK_HZ = 4e9
REFERENCE_PERIOD = 8e-9


def state_at(loop, band, vctrl):
    return LoopState(time_s=0.0, vctrl_v=vctrl, c1_v=vctrl, band=band)


# filter

def test_charge_ends_on_both_capacitors():
    loop = Loop(synthetic())
    state = state_at(loop, 4, 0.8)
    loop.drive(state, 1e-6, 4e-9)
    loop.drive(state, 0.0, 2e-6)
    assert state.vctrl_v == pytest.approx(0.8 + 4e-15 / 30.8e-12, rel=1e-9, abs=0)
    assert state.c1_v == pytest.approx(state.vctrl_v, abs=1e-12)


def test_filter_against_small_steps():
    corner = synthetic()
    loop = Loop(corner)
    state = state_at(loop, 4, 0.8)
    loop.drive(state, 1e-6, 4e-9)
    vctrl, c1 = 0.8, 0.8
    dt = 1e-13
    for _ in range(40000):
        through = (vctrl - c1) / corner.r_ohm
        vctrl += (1e-6 - through) * dt / corner.c2_f
        c1 += through * dt / corner.c1_f
    assert state.vctrl_v == pytest.approx(vctrl, abs=2e-6)
    assert state.c1_v == pytest.approx(c1, abs=2e-6)


def test_capacitance_on_vctrl_joins_c2():
    # 1 pF on VCTRL besides the filter's 0.8 pF: the pulse's charge lands on 1.8 pF before R shares it with C1
    corner = synthetic(vctrl_capacitance_f=1e-12)
    loop = Loop(corner)
    state = state_at(loop, 4, 0.8)
    loop.drive(state, 1e-6, 0.1e-9)
    assert state.vctrl_v - 0.8 == pytest.approx(1e-16 / 1.8e-12, rel=0.01)
    alone = Loop(synthetic(c2_f=1.8e-12))
    other = state_at(alone, 4, 0.8)
    alone.drive(other, 1e-6, 4e-9)
    loop.drive(state, 1e-6, 3.9e-9)
    assert state.vctrl_v == pytest.approx(other.vctrl_v, abs=1e-12)
    assert state.c1_v == pytest.approx(other.c1_v, abs=1e-12)


# sampler's memory

def test_memory_carries_a_share_of_each_change_and_fades():
    loop = Loop(synthetic(memory_decay=0.8, memory_share=0.1))
    state = state_at(loop, 4, 0.8)
    static = [loop.detector(error) for error in (0.0, -10e-12)]
    charges = [loop.sample(state, error) for error in (0.0, -10e-12, -10e-12, -10e-12)]
    step = static[0] - static[1]
    assert step < 0
    expected = [static[0], static[1] + 0.1 * step, static[1] + 0.08 * step, static[1] + 0.064 * step]
    assert charges == pytest.approx(expected, rel=1e-9, abs=0)


def test_memory_fades_over_a_dropout():
    loop = Loop(synthetic(memory_decay=0.8, memory_share=0.1))
    state = state_at(loop, 4, 0.8)
    state.memory_c = 1e-15
    loop.free_run(state, 3 * REFERENCE_PERIOD)
    assert state.memory_c == pytest.approx(0.512e-15, rel=1e-9, abs=0)


def test_memory_is_sampled_with_the_pump_off():
    loop = Loop(synthetic(memory_decay=0.8, memory_share=0.1))
    state = state_at(loop, 4, loop.tuning.lock_voltage(4, TANK_HZ))
    loop.set_phase_error(state, 20e-12)
    loop.step(state, helper=False)
    assert state.static_c == pytest.approx(loop.detector(20e-12), rel=1e-6, abs=0)
    loop.set_phase_error(state, 0.0)
    loop.step(state, preset=True)
    assert state.memory_c == pytest.approx(0.1 * (loop.detector(20e-12) - loop.detector(0.0)), rel=1e-6, abs=0)


def test_memory_lowers_the_first_correction_of_a_step():
    plain = step_response(synthetic(), 2e-12, 3, relative=True)
    remembered = step_response(synthetic(memory_decay=0.85, memory_share=0.13), 2e-12, 3, relative=True)
    assert remembered[0] == pytest.approx(plain[0], abs=1e-16)
    # the first pulse carries 87% of the step's charge, so the next error has moved 87% as far
    assert (remembered[1] - remembered[0]) == pytest.approx(0.87 * (plain[1] - plain[0]), rel=0.01, abs=0)


# tank, phase error and count

def test_fast_tank_runs_early():
    loop = Loop(synthetic())
    vctrl = loop.tuning.lock_voltage(4, TANK_HZ + 1e6)
    state = state_at(loop, 4, vctrl)
    trace = simulate(loop, state, 11)
    drift = np.diff(trace["phase_error_s"])
    # 1 MHz fast: the crossing moves 1e6 / 4e9 x 8 ns = 2 ps earlier every cycle
    assert drift == pytest.approx(np.full(10, -2e-12), rel=1e-6, abs=0)


@pytest.mark.parametrize("frequency, counts", [(4.000e9, {128}), (4.045e9, {129, 130})])
def test_count_of_a_window(frequency, counts):
    loop = Loop(synthetic())
    vctrl = loop.tuning.lock_voltage(4, frequency)
    seen = set()
    for start in np.linspace(0, 31.9, 40):
        state = state_at(loop, 4, vctrl)
        state.cycles = start
        begin = state.cycles
        simulate(loop, state, 128)
        seen.add(count(loop, begin, state.cycles))
    assert seen <= counts and seen


# signs

def test_late_tank_lowers_vctrl_and_speeds_up():
    loop = Loop(synthetic())
    state = state_at(loop, 4, loop.tuning.lock_voltage(4, TANK_HZ))
    loop.set_phase_error(state, 10e-12)
    start = loop.frequency(state)
    vctrl = state.vctrl_v
    error, charge = loop.step(state, sub_sampling=True)
    assert error == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert charge < 0
    assert state.vctrl_v < vctrl
    assert loop.frequency(state) > start


def test_slow_tank_gives_up_pulses_that_lower_vctrl():
    loop = Loop(synthetic())
    vctrl = loop.tuning.lock_voltage(4, TANK_HZ - 2e6)
    state = state_at(loop, 4, vctrl)
    state.cycles = 16.0
    simulate(loop, state, 40, helper=True)
    assert state.vctrl_v < vctrl - 0.005


def test_helper_locks_frequency():
    loop = Loop(synthetic())
    vctrl = loop.tuning.lock_voltage(4, TANK_HZ - 20e6)
    state = state_at(loop, 4, vctrl)
    simulate(loop, state, 400, helper=True)
    assert loop.frequency(state) == pytest.approx(TANK_HZ, abs=0.2e6)


def test_reversed_detector_never_locks():
    corner = reversed_detector(synthetic())
    loop = Loop(corner)
    band = lock_band(corner)
    state = state_at(loop, band, loop.tuning.lock_voltage(band, TANK_HZ))
    loop.set_phase_error(state, 3e-12)
    trace = simulate(loop, state, 600, sub_sampling=True)
    assert np.min(np.abs(trace["phase_error_s"][-50:])) > 100e-12


# step response against the continuous loop

def continuous_step(corner, step, cycles, slope=-0.21e-3, kv=-342e6):
    """The averaged loop: pump current slope e / T, tank phase error falling at Kv VCTRL / f0."""
    r, c1, c2 = corner.r_ohm, corner.c1_f, corner.c2_f
    matrix = np.array([[0, -kv / TANK_HZ, 0],
                       [slope / REFERENCE_PERIOD / c2, -1 / (r * c2), 1 / (r * c2)],
                       [0, 1 / (r * c1), -1 / (r * c1)]])
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([-step, 0, 0]))
    times = np.arange(cycles) * REFERENCE_PERIOD
    return np.real((vectors[0] * weights) @ np.exp(np.outer(values, times)))


@pytest.mark.parametrize("step", [1e-12, -2e-12])
def test_small_step_follows_the_averaged_loop(step):
    corner = synthetic()
    response = step_response(corner, step, 150)
    assert response.shape == (150,)
    assert response[0] == pytest.approx(-step, abs=1e-16)
    difference = np.max(np.abs(response - continuous_step(corner, step, 150)))
    assert difference < 0.08 * abs(step)


def test_doubled_gain_leaves_the_averaged_loop():
    corner = synthetic()
    doubled = synthetic(detector_charge_c=2 * np.asarray(corner.detector_charge_c))
    difference = np.max(np.abs(step_response(doubled, 1e-12, 150) - continuous_step(corner, 1e-12, 150)))
    assert difference > 0.15e-12


def test_step_settles_back():
    response = step_response(synthetic(), 20e-12, 400)
    assert abs(response[-1]) < 0.05e-12


def test_locked_state_is_at_rest():
    loop = Loop(synthetic())
    state = locked_state(loop)
    trace = simulate(loop, state, 20, sub_sampling=True)
    assert np.max(np.abs(trace["phase_error_s"])) < 1e-15


# linear range

def clipped(corner, knee=5e-12):
    phase = np.asarray(corner.detector_phase_s)
    return synthetic(detector_charge_c=-0.21e-3 * np.clip(phase, -knee, knee))


def test_linear_range_of_a_clipped_characteristic():
    # flat beyond 5 ps: charge over the tangent is 5 / x, which leaves 0.8 at 6.25 ps
    corner = clipped(synthetic())
    low, high = linear_limits_s(corner)
    assert low == pytest.approx(-6.25e-12, abs=0.1e-12)
    assert high == pytest.approx(6.25e-12, abs=0.1e-12)
    assert linear_range_s(corner) == pytest.approx(12.5e-12, abs=0.2e-12)


def test_linear_range_of_the_synthetic_corners():
    assert linear_range_s(synthetic("narrow")) < 12e-12
    assert linear_range_s(synthetic()) > 50e-12


def test_characteristic_short_of_a_period_is_refused():
    corner = synthetic()
    keep = np.asarray(corner.detector_phase_s) < 100e-12
    with pytest.raises(ValueError, match="whole VCO period"):
        linear_range_s(synthetic(detector_phase_s=np.asarray(corner.detector_phase_s)[keep],
                                 detector_charge_c=np.asarray(corner.detector_charge_c)[keep]))


def test_uneven_characteristic_over_a_period_is_taken():
    # dense near the lock point, 10 ps apart elsewhere, from 0 to 240 ps
    phase = np.concatenate([np.arange(0, 10e-12, 0.5e-12), np.arange(10e-12, 241e-12, 10e-12)])
    phase = np.where(phase >= 125e-12, phase - 250e-12, phase)
    order = np.argsort(phase)
    charge = -10e-15 * np.tanh(0.21e-3 * np.sin(2 * np.pi * phase / 250e-12) * 250e-12 / (2 * np.pi) / 10e-15)
    corner = synthetic(detector_phase_s=phase[order], detector_charge_c=charge[order])
    point, slope = Loop(corner).detector.lock_point()
    assert abs(point) < 1e-15
    assert slope == pytest.approx(-0.21e-3, rel=0.02, abs=0)


def test_pull_in_from_a_late_start():
    from model import pull_in
    errors = pull_in(synthetic(), 55e-12, 200)
    assert errors[0] == pytest.approx(55e-12, abs=1e-16)
    # a late tank is sped up, so the error falls from the first cycle on
    assert errors[1] < errors[0]
    assert np.max(np.abs(errors[-50:])) < 1e-12


def test_relative_step_response_takes_off_the_settled_error():
    # a pump offset of 0.5 fC a cycle moves the lock point off zero
    corner = synthetic()
    offset = synthetic(detector_charge_c=np.asarray(corner.detector_charge_c) + 0.5e-15)
    absolute = step_response(offset, 2e-12, 50)
    relative = step_response(offset, 2e-12, 50, relative=True)
    settled = absolute[0] + 2e-12
    assert settled == pytest.approx(0.5e-15 / 0.21e-3, rel=0.05, abs=0)
    assert relative == pytest.approx(absolute - settled, abs=1e-18)
    assert relative[0] == pytest.approx(-2e-12, abs=1e-16)


@pytest.mark.parametrize("cycles", [0, -3, 2.5, True, None])
def test_cycles_must_be_a_positive_whole_number(cycles):
    with pytest.raises(ValueError):
        step_response(synthetic(), 1e-12, cycles)
