import math

import numpy as np
import pytest

from model import jitter

BOLTZMANN = 1.380649e-23
CARRIER = 4e9


# spectra and their integral

def test_integral_of_a_flat_spectrum():
    frequency = jitter.band_grid()
    value = jitter.integrate(frequency, np.full(frequency.size, 2e-12))
    assert value == pytest.approx(2e-12 * (62.5e6 - 1e4), rel=1e-9, abs=0)


def test_integral_of_a_one_over_f_squared_spectrum():
    frequency = jitter.band_grid(1e3, 1e9, 300)
    value = jitter.integrate(frequency, 1e-2 / frequency ** 2, 1e4, 62.5e6)
    assert value == pytest.approx(1e-2 * (1 / 1e4 - 1 / 62.5e6), rel=1e-3, abs=0)


def test_rms_jitter_of_a_flat_phase_spectrum():
    frequency = jitter.band_grid()
    expected = math.sqrt(1e-13 * (62.5e6 - 1e4)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter_s(frequency, np.full(frequency.size, 1e-13), CARRIER) == pytest.approx(expected,
                                                                                                    rel=1e-9, abs=0)


def test_one_over_f_is_interpolated_exactly_between_decades():
    grid = np.array([1e3, 1e4, 1e5, 1e6])
    assert jitter.spectrum_at(np.array([3e3, 3e5]), grid, 1e-20 / grid) == pytest.approx([1e-20 / 3e3, 1e-20 / 3e5],
                                                                                         rel=1e-6, abs=0)


def test_a_band_outside_the_spectrum_fails():
    frequency = jitter.band_grid(1e5, 1e8, 50)
    with pytest.raises(ValueError):
        jitter.integrate(frequency, np.ones(frequency.size), 1e4, 62.5e6)


@pytest.mark.parametrize("bad", [-1.0, float("nan")])
def test_a_negative_or_missing_density_fails(bad):
    frequency = jitter.band_grid()
    density = np.full(frequency.size, 1e-12)
    density[10] = bad
    with pytest.raises(ValueError):
        jitter.integrate(frequency, density)


def test_a_spectrum_of_the_wrong_length_fails():
    frequency = jitter.band_grid()
    with pytest.raises(ValueError):
        jitter.integrate(frequency, np.ones(frequency.size - 1))


# the oscillator

def test_constant_sensitivity_and_white_noise():
    frequency = np.array([1e5, 1e6])
    points = 16
    density = jitter.oscillator_density(frequency, np.full(points, 2e11), np.full(points, 1e-23),
                                        np.zeros((points, 2)), [1e4, 1e9], np.ones(points))
    assert density == pytest.approx((2e11) ** 2 * 1e-23 / (2 * np.pi * frequency) ** 2, rel=1e-12, abs=0)


def test_flicker_through_a_tail_that_switches_with_the_tank():
    points = 64
    phase = 2 * np.pi * np.arange(points) / points
    sensitivity = 1e12 * np.cos(phase)
    flicker = np.full((points, 2), 1e-20)
    frequency = np.array([1e6])
    switched = jitter.oscillator_density(frequency, sensitivity, np.zeros(points), flicker, [1e4, 1e9],
                                         np.where(np.cos(phase) >= 0, 1.0, -1.0))
    mean = np.mean(np.abs(np.cos(phase)))
    assert switched[0] == pytest.approx((1e12 * mean) ** 2 * 1e-20 / (2 * np.pi * 1e6) ** 2, rel=1e-9, abs=0)
    steady = jitter.oscillator_density(frequency, sensitivity, np.zeros(points), flicker, [1e4, 1e9],
                                       np.ones(points))
    assert steady[0] < 1e-6 * switched[0]


def test_a_sign_other_than_one_fails():
    with pytest.raises(ValueError):
        jitter.oscillator_density([1e6], np.ones(4), np.zeros(4), np.zeros((4, 2)), [1e4, 1e9], [1, 1, 0, -1])


def test_fourier_fit_returns_a_sine():
    phase = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    values = 3 * np.cos(phase - 0.4) + 0.5
    fitted = jitter.fourier_value(jitter.fourier_fit(phase, values), [0.4, 0.4 + np.pi])
    assert fitted == pytest.approx([3.5, -2.5], abs=1e-9)


def test_too_few_kicks_fail():
    with pytest.raises(ValueError):
        jitter.fourier_fit(np.arange(6.0), np.arange(6.0))


def test_ideal_tank_shift_at_the_rising_crossing():
    assert jitter.ideal_tank_shift(10e-15, 0.0, 1e-12, 1.0) == pytest.approx(0.01, rel=1e-6, abs=0)
    assert jitter.ideal_tank_shift(10e-15, math.pi, 1e-12, 1.0) == pytest.approx(-0.01, rel=1e-6, abs=0)
    assert jitter.ideal_tank_shift(10e-15, math.pi / 2, 1e-12, 1.0) == pytest.approx(0.0, abs=1e-12)


def isf_record(scaled_factor=2.0):
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False)
    sensitivity = 8e11 * np.cos(phases - 0.4)
    return {"phases_rad": phases.tolist(), "sensitivity_rad_per_c": sensitivity.tolist(),
            "scaled_phase_rad": 0.4, "scaled_sensitivity_rad_per_c": 8e11 * scaled_factor / 2}


def test_a_linear_scaled_kick_departs_by_nothing():
    _, departure = jitter.sensitivity_fit(isf_record())
    assert departure == pytest.approx(0.0, abs=1e-9)


def test_a_scaled_kick_that_saturates_shows():
    _, departure = jitter.sensitivity_fit(isf_record(scaled_factor=1.6))
    assert departure == pytest.approx(-0.2, rel=0.02, abs=0)


# sampled sources

def test_sampled_rc_noise_keeps_kt_over_c():
    resistance, capacitance, rate = 200.0, 50e-15, 125e6
    corner = 1 / (2 * np.pi * resistance * capacitance)
    grid = np.logspace(3, 13, 801)
    density = 4 * BOLTZMANN * 300 * resistance / (1 + (grid / corner) ** 2)
    frequency = np.linspace(1e3, rate / 2 * 0.999, 4001)
    folded = jitter.sampled_density(frequency, grid, density, rate)
    variance = np.trapezoid(folded, frequency)
    assert variance == pytest.approx(BOLTZMANN * 300 / capacitance, rel=0.02, abs=0)
    assert np.std(folded) / np.mean(folded) < 0.01


def test_noise_below_half_the_rate_is_not_folded():
    grid = np.logspace(3, 7, 100)
    density = np.full(grid.size, 1e-18)
    folded = jitter.sampled_density(np.array([1e4, 1e6]), grid, density, 125e6)
    assert folded == pytest.approx([1e-18, 1e-18], rel=1e-6, abs=0)


def test_sampled_density_above_half_the_rate_fails():
    with pytest.raises(ValueError):
        jitter.sampled_density(np.array([70e6]), np.logspace(3, 9, 10), np.ones(10), 125e6)


# the loop

LOOP = {"k_a_per_rad": 1.0e-6, "kvco_rad_per_s_per_v": 2 * math.pi * 590e6, "r_ohm": 10e3, "c1_f": 30e-12,
        "c2_f": 0.8e-12}


def transfers(frequency):
    return jitter.loop_transfers(np.array(frequency), LOOP["k_a_per_rad"], LOOP["kvco_rad_per_s_per_v"],
                                 LOOP["r_ohm"], LOOP["c1_f"], LOOP["c2_f"])


def test_the_loop_follows_the_detector_in_band_and_the_oscillator_out_of_band():
    closed, error = transfers([1e3, 1e10])
    assert abs(closed[0]) == pytest.approx(1, abs=1e-3)
    assert abs(error[0]) < 1e-3
    assert abs(closed[1]) < 1e-3
    assert abs(error[1]) == pytest.approx(1, abs=1e-3)


def test_the_filter_noise_is_turned_into_phase_by_kvco_over_f():
    frequency = np.array([1e9])
    output = jitter.output_densities(frequency, {"filter": ("vctrl", np.array([1e-16]))}, LOOP)
    _, error = transfers(frequency)
    expected = 1e-16 * (590e6 / 1e9) ** 2 * abs(error[0]) ** 2
    assert output["filter"][0] == pytest.approx(expected, rel=1e-9, abs=0)


def test_an_unknown_kind_of_source_fails():
    with pytest.raises(ValueError):
        jitter.output_densities(np.array([1e6]), {"odd": ("divider", np.array([1.0]))}, LOOP)


def test_sources_add_in_power():
    frequency = jitter.band_grid()
    result = jitter.jitter_by_source(frequency, {"a": np.full(frequency.size, 3e-13),
                                                 "b": np.full(frequency.size, 1e-13)}, CARRIER)
    assert result["total"] == pytest.approx(math.hypot(result["a"], result["b"]), rel=1e-6, abs=0)
    assert result["a"] == pytest.approx(math.sqrt(3) * result["b"], rel=1e-6, abs=0)


def pushing(immediate, slow=0.0, tau=10e-9):
    return {"immediate_hz_per_a": immediate, "slow_hz_per_a": slow, "time_constant_s": tau}


def inputs():
    points, flicker_hz = 16, [4e3, 4e4, 4e5, 4e6, 4e7, 4e8, 4e9]
    phase = 2 * np.pi * np.arange(points) / points
    grid = np.logspace(3, 12, 46)
    device = {"white_a2": [1e-23] * points, "flicker_a2": [[1e-20 * 1e4 / f for f in flicker_hz]] * points,
              "sign": np.where(np.sin(phase) >= 0, 1.0, -1.0).tolist()}
    return {
        "carrier_hz": CARRIER, "reference_hz": 125e6, "duty": 0.5, "amplitude_v": 1.3,
        "reference_slew_v_per_s": 1.8 / 125e-12,
        "isf": isf_record(),
        "oscillator": {"bias_phases_rad": phase.tolist(), "flicker_hz": flicker_hz,
                       "devices": {"xvco.xntail": device, "xcoil.rloss": {**device, "sign": [1.0] * points}},
                       "bias_gain": (60 * np.sign(np.sin(phase - 0.2))).tolist(), "pushing": pushing(-2e12)},
        "loop": {"frequency_hz": grid.tolist(), "sampler_v2": [1e-18] * grid.size, "hold_gain": 0.8,
                 "pump_white_a2": [2e-24] * grid.size, "pump_flicker_a2": (1e-21 * 1e3 / grid).tolist(),
                 "filter_v2": [1.6e-16] * grid.size, "reference_input_v2": [5e-17] * grid.size,
                 "reference_gain": np.where(grid < 1e10, 100.0, 0.5).tolist()},
    }


def test_the_estimate_gives_every_source():
    result = jitter.estimate(inputs(), LOOP)
    assert set(result["jitter_s"]) == set(jitter.SOURCES) | {"total"}
    assert 0 < result["jitter_s"]["total"] < 10e-12
    assert result["jitter_s"]["coil"] > 0


def test_a_pump_twice_as_noisy_gives_root_two_the_jitter():
    base = jitter.estimate(inputs(), LOOP)["jitter_s"]["pump"]
    noisy = inputs()
    noisy["loop"]["pump_white_a2"] = [2 * value for value in noisy["loop"]["pump_white_a2"]]
    noisy["loop"]["pump_flicker_a2"] = [2 * value for value in noisy["loop"]["pump_flicker_a2"]]
    assert jitter.estimate(noisy, LOOP)["jitter_s"]["pump"] == pytest.approx(math.sqrt(2) * base, rel=1e-9, abs=0)


@pytest.mark.parametrize("missing", ["isf", "oscillator", "loop", "duty"])
def test_a_missing_input_fails(missing):
    data = inputs()
    del data[missing]
    with pytest.raises(KeyError):
        jitter.estimate(data, LOOP)


def test_an_oscillator_without_devices_fails():
    data = inputs()
    data["oscillator"]["devices"] = {}
    with pytest.raises(ValueError):
        jitter.estimate(data, LOOP)


def predicted_pushing(data):
    oscillator = data["oscillator"]
    coefficients, _ = jitter.sensitivity_fit(data["isf"])
    sensitivity = jitter.fourier_value(coefficients, oscillator["bias_phases_rad"])
    return np.mean(sensitivity * np.asarray(oscillator["bias_gain"])) / (2 * np.pi)


def tail_only(data):
    device = data["oscillator"]["devices"]["xvco.xntail"]
    device["white_a2"] = [0.0] * len(device["white_a2"])
    data["oscillator"]["devices"] = {"xvco.xntail": device}
    return data


def test_pushing_as_the_kicks_predict_leaves_the_tail_alone():
    data = inputs()
    data["oscillator"]["pushing"] = pushing(predicted_pushing(data))
    assert jitter.estimate(data, LOOP)["pushing_ratio"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_twice_the_pushing_gives_four_times_the_tail_flicker():
    data = tail_only(inputs())
    predicted = predicted_pushing(data)
    data["oscillator"]["pushing"] = pushing(predicted)
    base = jitter.estimate(data, LOOP)
    data["oscillator"]["pushing"] = pushing(2 * predicted)
    doubled = jitter.estimate(data, LOOP)
    assert doubled["pushing_ratio"] == pytest.approx(2.0, rel=1e-6, abs=0)
    assert doubled["free_running"] == pytest.approx(4 * base["free_running"], rel=1e-9, abs=0)
    data["oscillator"]["pushing"] = pushing(-2 * predicted)
    assert jitter.estimate(data, LOOP)["pushing_ratio"] == pytest.approx(-2.0, rel=1e-6, abs=0)


def test_a_slow_pushing_counts_only_below_its_corner():
    data = tail_only(inputs())
    predicted = predicted_pushing(data)
    data["oscillator"]["pushing"] = pushing(predicted)
    base = jitter.estimate(data, LOOP, frequency=[1e4, 6e7, 6.25e7])["free_running"]
    data["oscillator"]["pushing"] = pushing(predicted, predicted, 100e-9)
    slow = jitter.estimate(data, LOOP, frequency=[1e4, 6e7, 6.25e7])["free_running"]
    assert slow[0] == pytest.approx(4 * base[0], rel=1e-3, abs=0)
    assert slow[1] == pytest.approx(base[1], rel=0.01, abs=0)


def test_pushing_that_the_kicks_cannot_see_fails():
    data = inputs()
    data["oscillator"]["bias_gain"] = [0.0] * len(data["oscillator"]["bias_gain"])
    with pytest.raises(ValueError):
        jitter.estimate(data, LOOP)


def test_the_pushing_ratio_leaves_the_coil_alone():
    data = inputs()
    data["oscillator"]["pushing"] = pushing(predicted_pushing(data))
    base = jitter.estimate(data, LOOP)["jitter_s"]["coil"]
    data["oscillator"]["pushing"] = pushing(3 * predicted_pushing(data))
    assert jitter.estimate(data, LOOP)["jitter_s"]["coil"] == pytest.approx(base, rel=1e-12, abs=0)
