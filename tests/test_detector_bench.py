import math

import numpy as np
import pytest

import detector_bench as bench
import model_bench

PS = 1e-12
NS = 1e-9


# band search

def frequencies(step=50e6, at_band0=3.82e9):
    return {band: at_band0 + step * band for band in bench.BANDS}


@pytest.mark.parametrize("at_band0", [3.70e9, 3.82e9, 3.90e9, 3.99e9, 4.02e9, 4.05e9])
def test_binary_search_ends_where_the_whole_table_does(at_band0):
    table = frequencies(at_band0=at_band0)
    runs = []

    def frequency_at(band):
        runs.append(band)
        return table[band]

    assert bench.search_band(frequency_at) == model_bench.search_band(table)
    assert len(runs) == 3


def test_binary_search_keeps_the_lowest_band_when_every_band_is_fast():
    assert bench.search_band(lambda band: 4.2e9 + band * 50e6) == 0


def test_binary_search_takes_the_highest_band_when_every_band_is_slow():
    assert bench.search_band(lambda band: 3.5e9 + band * 50e6) == 7


# zero crossings of a known characteristic

def characteristic(phase, zero=-12.3 * PS, period=250 * PS, peak=3e-15):
    return -peak * np.sin(2 * np.pi * (phase - zero) / period)


def test_falling_zero_of_a_sine_on_a_coarse_grid():
    phase = np.arange(-67.5, 40, 15) * PS
    found = bench.falling_zero(phase, characteristic(phase), 0.0)
    assert found == pytest.approx(-12.3 * PS, abs=0.05 * PS)


def test_falling_zero_ignores_a_rising_crossing():
    phase = np.arange(-67.5, 40, 15) * PS
    with pytest.raises(bench.MeasurementError):
        bench.falling_zero(phase, -characteristic(phase), 0.0)


def test_falling_zero_takes_the_crossing_nearest_the_aim():
    phase = np.arange(-200, 201, 5) * PS
    values = characteristic(phase, zero=-100 * PS, period=200 * PS)
    assert bench.falling_zero(phase, values, -90 * PS) == pytest.approx(-100 * PS, abs=0.01 * PS)
    assert bench.falling_zero(phase, values, 90 * PS) == pytest.approx(100 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("values", [
    [1.0, np.nan, -1.0],
    [1.0, 0.5],
    [1.0, 2.0, 3.0],
])
def test_falling_zero_refuses_garbled_or_missing_crossings(values):
    phase = np.arange(len(values)) * PS
    with pytest.raises(bench.MeasurementError):
        bench.falling_zero(phase, values[:len(phase)] if len(values) == len(phase) else values[:-1], 0.0)


def test_falling_zero_refuses_a_phase_out_of_order():
    with pytest.raises(bench.MeasurementError):
        bench.falling_zero([0.0, 2 * PS, 1 * PS], [1.0, 0.0, -1.0], 0.0)


def test_local_slope_of_a_quadratic():
    phase = np.array([-10.0, 0.0, 10.0]) * PS
    values = 2.0 * (phase / PS) + 0.1 * (phase / PS) ** 2
    assert bench.local_slope(phase, values, 5 * PS) * PS == pytest.approx(3.0, rel=1e-9, abs=0)


# settling

@pytest.mark.parametrize("final, step, ratio", [(32e-3, 14e-3, 0.96), (-265e-3, 36e-3, 0.87), (0.1, -0.05, 0.6)])
def test_settled_value_of_a_geometric_sequence(final, step, ratio):
    values = final + step * ratio ** np.arange(6)
    found, found_ratio = bench.settled_value(values)
    assert found == pytest.approx(final, abs=1e-3 * abs(step))
    assert found_ratio == pytest.approx(ratio, abs=0.006)


def test_settled_value_of_a_flat_sequence_is_its_value():
    assert bench.settled_value([0.2] * 5) == (pytest.approx(0.2, rel=1e-6, abs=0), 0.0)


def test_settled_value_refuses_a_sequence_that_does_not_settle():
    with pytest.raises(bench.MeasurementError):
        bench.settled_value(0.1 * np.arange(6))


@pytest.mark.parametrize("values", [[1.0, 0.9, 0.85], [1.0, 0.9, np.nan, 0.85, 0.83]])
def test_settled_value_refuses_short_or_garbled_sequences(values):
    with pytest.raises(bench.MeasurementError):
        bench.settled_value(values)


# pump null and the settled crossings

def test_pump_null_of_a_known_pump():
    held = np.array([0.046, 0.043, -0.229, -0.252])
    charge = 3.4e-15 * (held + 0.0554)
    gain, null = bench.pump_null(held, charge)
    assert gain == pytest.approx(3.4e-15, rel=1e-6, abs=0)
    assert null == pytest.approx(-0.0554, rel=1e-6, abs=0)
    gain, null = bench.pump_null(held[::-1], -charge[::-1])
    assert gain == pytest.approx(-3.4e-15, rel=1e-6, abs=0)
    assert null == pytest.approx(-0.0554, rel=1e-6, abs=0)


def test_pump_null_refuses_a_held_difference_that_never_moves():
    with pytest.raises(bench.MeasurementError):
        bench.pump_null([0.05, 0.05, 0.05], [1e-16, 2e-16, 3e-16])


def test_steady_crossings_of_a_known_line():
    # held falls 35 mV/ps through zero at -15 ps; the pump nulls at -55 mV, 1.571 ps later
    points = [(-19 * PS, 0.140), (-7 * PS, -0.280)]
    instant, zero, slope = bench.steady_crossings(points, -0.055)
    assert instant == pytest.approx(-15 * PS, abs=1e-4 * PS)
    assert (zero - instant) / PS == pytest.approx(0.055 / 0.035, rel=1e-6, abs=0)
    assert slope * PS == pytest.approx(-0.035, rel=1e-6, abs=0)


def test_steady_crossings_refuse_swapped_or_rising_points():
    with pytest.raises(bench.MeasurementError):
        bench.steady_crossings([(-7 * PS, -0.280), (-19 * PS, 0.140)], -0.055)
    with pytest.raises(bench.MeasurementError):
        bench.steady_crossings([(-19 * PS, -0.140), (-7 * PS, 0.280)], -0.055)


# linear range

def tanh_characteristic(phase, zero, slope, early_scale, late_scale):
    offset = phase - zero
    scale = np.where(offset < 0, early_scale, late_scale)
    return slope * scale * np.tanh(offset / scale)


def tanh_limit(tolerance=0.2):
    # tanh(u) / u = 1 - tolerance
    low, high = 0.1, 3.0
    for _ in range(200):
        middle = (low + high) / 2
        if math.tanh(middle) / middle > 1 - tolerance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_linear_limits_of_an_unequal_tanh():
    zero, slope = -12 * PS, -0.11e-15 / PS
    phase = np.arange(-80, 60.5, 0.5) * PS
    charge = tanh_characteristic(phase, zero, slope, 20 * PS, 30 * PS)
    low, high = bench.linear_limits(phase, charge, zero, slope)
    assert low == pytest.approx(-20 * PS * tanh_limit(), abs=0.1 * PS)
    assert high == pytest.approx(30 * PS * tanh_limit(), abs=0.1 * PS)
    low, high = bench.linear_limits(phase, tanh_characteristic(phase, zero, slope, 30 * PS, 20 * PS), zero, slope)
    assert low == pytest.approx(-30 * PS * tanh_limit(), abs=0.1 * PS)
    assert high == pytest.approx(20 * PS * tanh_limit(), abs=0.1 * PS)


def test_linear_limits_refuse_a_sweep_that_never_leaves_the_line():
    zero, slope = 0.0, -0.1e-15 / PS
    phase = np.arange(-30, 31, 5) * PS
    with pytest.raises(bench.MeasurementError):
        bench.linear_limits(phase, slope * phase, zero, slope)


# sign of the correction

def test_correcting_charges_print_positive_for_a_falling_characteristic_and_negative_kv():
    assert bench.correcting_charges(-590e6, 1.35e-15, -0.70e-15) == (1.35e-15, 0.70e-15)


def test_correcting_charges_turn_negative_when_the_chain_is_reversed():
    early, late = bench.correcting_charges(590e6, 1.35e-15, -0.70e-15)
    assert early < 0 and late < 0
    early, late = bench.correcting_charges(-590e6, -0.70e-15, 1.35e-15)
    assert early < 0 and late < 0


def test_correcting_charges_refuse_a_zero_kv():
    with pytest.raises(bench.MeasurementError):
        bench.correcting_charges(0.0, 1e-15, -1e-15)


# spur

def ripple(time, amplitude):
    return (0.967 + 2e3 * time + amplitude * np.sin(2 * np.pi * 125e6 * time + 0.3)
            + 0.05 * np.sin(2 * np.pi * 4e9 * time) + 0.01 * np.sin(2 * np.pi * 8e9 * time + 1.0))


def uneven_grid(stop):
    rng = np.random.default_rng(5)
    return np.cumsum(rng.uniform(1 * PS, 8 * PS, int(stop / (4.5 * PS))))


def test_tone_amplitude_of_a_known_ripple():
    time = uneven_grid(40 * NS)
    for amplitude in (80e-6, 160e-6):
        found = bench.tone_amplitude(time, ripple(time, amplitude), 125e6, 20 * NS, 2)
        assert found == pytest.approx(amplitude, rel=0.02, abs=0)


def test_tone_amplitude_refuses_a_window_past_the_record():
    time = uneven_grid(20 * NS)
    with pytest.raises(bench.MeasurementError):
        bench.tone_amplitude(time, ripple(time, 80e-6), 125e6, 10 * NS, 2)


@pytest.mark.parametrize("cycles", [0, 1.5])
def test_tone_amplitude_refuses_part_cycles(cycles):
    time = uneven_grid(40 * NS)
    with pytest.raises(bench.MeasurementError):
        bench.tone_amplitude(time, ripple(time, 80e-6), 125e6, 10 * NS, cycles)


def test_tone_amplitude_refuses_nan():
    time = uneven_grid(40 * NS)
    signal = ripple(time, 80e-6)
    signal[100] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.tone_amplitude(time, signal, 125e6, 10 * NS, 2)


def test_fm_sideband_of_known_figures():
    assert bench.fm_sideband_dbc(2.5e8, 1e-3) == pytest.approx(-60.0, abs=1e-9)
    assert bench.fm_sideband_dbc(-2.5e8, 2e-3) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    assert bench.fm_sideband_dbc(-590e6, 77.5e-6) == pytest.approx(-74.76, abs=0.01)


@pytest.mark.parametrize("kv, amplitude", [(0.0, 1e-3), (-590e6, 0.0), (-590e6, math.nan)])
def test_fm_sideband_refuses_a_missing_tone_or_gain(kv, amplitude):
    with pytest.raises(bench.MeasurementError):
        bench.fm_sideband_dbc(kv, amplitude)


def test_spur_of_a_known_vctrl_ripple():
    # 100 uV at 125 MHz with -590 MHz/V: beta = 0.472 mrad, sideband 20 log10(beta / 2)
    time = uneven_grid(40 * NS)
    amplitude = bench.tone_amplitude(time, ripple(time, 100e-6), 125e6, 16 * NS, 2)
    assert bench.fm_sideband_dbc(-590e6, amplitude) == pytest.approx(20 * math.log10(590e6 * 100e-6 / 250e6), abs=0.2)
    assert bench.fm_sideband_dbc(-590e6, amplitude) == pytest.approx(-72.54, abs=0.2)


def test_sample_only_with_a_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert not bench.spice.is_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not bench.spice.is_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench.spice.is_sample()
