import math

import numpy as np
import pytest

from model import bandwidth_and_peaking, charge_pump_linear, linear, second_order
from model.blocks import LockPointError
from model.linear import GAIN_WINDOW, closed_loop, least_margin, open_loop
from model_cases import reversed_detector, rising_tuning, synthetic

PI = math.pi


# the published charge-pump example ('A Monolithic 0.18 um 4GHz CMOS Frequency Synthesizer', section 3):
# 160 MHz/V, 1 mA, N = 1036, 87 pF, 4.2 kohm in series with 1450 pF

def test_published_charge_pump_example():
    figures = charge_pump_linear(160e6, 1e-3, 1036, 4.2e3, 1450e-12, 87e-12)
    assert figures["damping"] == pytest.approx(0.97, abs=0.01)
    assert figures["natural_hz"] == pytest.approx(50e3, rel=0.02, abs=0)


def test_second_order_matches_the_charge_pump_form():
    zeta, omega_n = second_order(1e-3 / (2 * PI), 2 * PI * 160e6, 4.2e3, 1450e-12, 87e-12, n=1036)
    assert zeta == pytest.approx(0.965, abs=0.003)
    assert omega_n / (2 * PI) == pytest.approx(50.45e3, rel=0.005, abs=0)


@pytest.mark.parametrize("change", [dict(pump_a=2e-3), dict(n=518), dict(r=8.4e3)])
def test_a_factor_of_two_moves_the_example(change):
    arguments = dict(kv_hz_per_v=160e6, pump_a=1e-3, n=1036, r=4.2e3, c1=1450e-12, c2=87e-12)
    arguments.update(change)
    figures = charge_pump_linear(**arguments)
    assert abs(figures["damping"] - 0.97) > 0.2


# sub-sampling loop on the synthetic corner

def test_gain_from_the_characteristic_slope():
    figures = linear(synthetic())
    # 0.21 fC/ps a cycle over 8 ns, per radian of a 4 GHz tank
    expected = 0.21e-15 / 1e-12 / 8e-9 / (2 * PI * 4e9)
    assert figures["k_a_per_rad"] == pytest.approx(expected, rel=0.01, abs=0)
    assert figures["band"] == 4
    assert figures["kv_hz_per_v"] == pytest.approx(-342e6, rel=0.01, abs=0)


def test_crossover_has_no_division():
    # with the zero far below and the pole far above, |L| = K 2 pi |Kv| R / (2 pi f) crosses 1 at K |Kv| R
    corner = synthetic(c1_f=30e-9, c2_f=1e-16)
    figures = linear(corner)
    expected = figures["k_a_per_rad"] * abs(figures["kv_hz_per_v"]) * corner.r_ohm
    assert figures["crossover_hz"] == pytest.approx(expected, rel=0.01, abs=0)
    assert linear(corner, gain=2.0)["crossover_hz"] == pytest.approx(2 * expected, rel=0.01, abs=0)


def test_figures_solve_their_own_definitions():
    corner = synthetic()
    figures = linear(corner)
    k = figures["k_a_per_rad"]
    kvco = 2 * PI * abs(figures["kv_hz_per_v"])
    arguments = (k, kvco, corner.r_ohm, corner.c1_f, corner.c2_f)
    assert abs(open_loop(figures["crossover_hz"], *arguments)) == pytest.approx(1, rel=1e-6, abs=0)
    tau_zero = corner.r_ohm * corner.c1_f
    tau_pole = corner.r_ohm * corner.c1_f * corner.c2_f / (corner.c1_f + corner.c2_f)
    omega = 2 * PI * figures["crossover_hz"]
    margin = math.degrees(math.atan(omega * tau_zero) - math.atan(omega * tau_pole))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert abs(closed_loop(figures["bandwidth_hz"], *arguments)) ** 2 == pytest.approx(0.5, rel=1e-6, abs=0)
    grid = np.logspace(4, 9, 20001)
    peak = 20 * np.log10(np.max(np.abs(closed_loop(grid, *arguments))))
    assert figures["peaking_db"] == pytest.approx(peak, abs=1e-3)


def test_capacitance_on_vctrl_is_in_the_linear_loop():
    # C2 of 0.8 pF and 1 pF on VCTRL are one 1.8 pF capacitor to the loop
    both = linear(synthetic(vctrl_capacitance_f=1e-12))
    assert both["bandwidth_hz"] == pytest.approx(linear(synthetic(c2_f=1.8e-12))["bandwidth_hz"], rel=1e-9, abs=0)
    assert both["pole_hz"] == pytest.approx(linear(synthetic())["pole_hz"] * 0.8 / 1.8 * 31.8 / 30.8, rel=1e-6, abs=0)


def test_cases_table():
    corner = synthetic()
    bandwidth, peaking, table = bandwidth_and_peaking(corner)
    assert [row["case"] for row in table] == ["low_gain", "fitted", "high_gain", "window_low", "window_high"]
    assert [row["gain"] for row in table] == list(GAIN_WINDOW) + [1.0, 1.0]
    bandwidths = [row["bandwidth_hz"] for row in table[:3]]
    assert bandwidths == sorted(bandwidths)
    # the first loop's gain is high, so the top of the window is nearest a limit
    assert bandwidth == bandwidths[2]
    assert peaking == max(row["peaking_db"] for row in table)
    assert [row["lock_voltage_v"] for row in table[3:]] == pytest.approx([0.58, 0.94], abs=1e-9)


def test_rows_come_from_the_discrete_loop():
    from model import discrete_figures
    corner = synthetic()
    _, _, table = bandwidth_and_peaking(corner)
    for row, gain in zip(table, GAIN_WINDOW):
        assert row["bandwidth_hz"] == discrete_figures(corner, gain)["bandwidth_hz"]
        assert row["linear_bandwidth_hz"] == linear(corner, gain)["bandwidth_hz"]


def test_window_case_has_the_gain_and_capacitance_of_its_end():
    from model.blocks import Tuning
    from model.response import window_corner
    corner = synthetic()
    point = {"name": "window_low", "vctrl_v": 0.58, "amplitude_v": 1.17 / 2, "vctrl_capacitance_f": 1e-12}
    moved = window_corner(corner, point)
    figures = linear(moved)
    assert figures["lock_voltage_v"] == pytest.approx(0.58, abs=1e-9)
    assert figures["kv_hz_per_v"] == pytest.approx(Tuning(corner).kv(4, 0.58), rel=1e-9)
    # half the amplitude halves the detector's charge
    assert figures["k_a_per_rad"] == pytest.approx(linear(corner)["k_a_per_rad"] / 2, rel=1e-3)
    assert figures["pole_hz"] == pytest.approx(linear(synthetic(vctrl_capacitance_f=1e-12))["pole_hz"], rel=1e-9)


def test_a_corner_without_its_lock_window_gives_no_rows():
    with pytest.raises(ValueError, match="lock window"):
        bandwidth_and_peaking(synthetic(lock_window=[]))


@pytest.mark.parametrize("change", [
    dict(vctrl_capacitance_f=-1e-12), dict(vctrl_capacitance_f=float("nan")), dict(memory_decay=1.0),
    dict(memory_decay=-0.1), dict(memory_share=-0.1), dict(memory_share=float("nan")),
    dict(lock_window=[{"name": "window_low", "vctrl_v": 0.58, "amplitude_v": 1.0}]),
    dict(lock_window=[{"name": "a", "vctrl_v": 0.58, "amplitude_v": 1.0, "vctrl_capacitance_f": 0.0}] * 2),
    dict(lock_window=[{"name": "a", "vctrl_v": 0.58, "amplitude_v": float("nan"), "vctrl_capacitance_f": 0.0}]),
])
def test_garbled_vctrl_memory_or_window_is_refused(change):
    with pytest.raises(ValueError):
        linear(synthetic(**change))


def test_memory_near_one_lowers_the_gain_by_its_share():
    # a memory that fades far below the loop's band leaves (1 - share) of the gain inside it
    from model import discrete_figures
    remembered = discrete_figures(synthetic(memory_decay=0.99, memory_share=0.2))
    assert remembered["bandwidth_hz"] == pytest.approx(discrete_figures(synthetic(), 0.8)["bandwidth_hz"], rel=0.03)
    assert remembered["bandwidth_hz"] < 0.9 * discrete_figures(synthetic())["bandwidth_hz"]


@pytest.mark.parametrize("values, worst", [
    ([3.5e6, 4.3e6, 5.8e6], 2), ([5.8e6, 4.3e6, 3.5e6], 0),
    ([3.2e6, 4.3e6, 5.6e6], 0), ([5.6e6, 4.3e6, 3.2e6], 2),
    ([2.9e6, 4.0e6, 6.05e6], 0), ([6.05e6, 4.0e6, 2.9e6], 2),
])
def test_least_margin_in_both_orders(values, worst):
    assert least_margin(values) == worst


# signs and inputs

def test_reversed_detector_is_refused():
    with pytest.raises(LockPointError):
        linear(reversed_detector(synthetic()))


def test_rising_tuning_is_refused():
    with pytest.raises(ValueError, match="Kv"):
        linear(rising_tuning(synthetic()))


@pytest.mark.parametrize("field", ["r_ohm", "c1_f", "vsearch_v", "reference_hz"])
def test_nan_field_is_refused(field):
    with pytest.raises(ValueError):
        linear(synthetic(**{field: float("nan")}))


def test_missing_field_is_refused():
    with pytest.raises(ValueError):
        linear(synthetic(helper_current_a=None))


def test_nan_in_the_characteristic_is_refused():
    corner = synthetic()
    charge = np.array(corner.detector_charge_c)
    charge[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        linear(synthetic(detector_charge_c=charge))


# discrete-time loop and the gain that centres the window

def test_discrete_loop_is_near_the_linear_one():
    from model import discrete_figures
    corner = synthetic()
    continuous = linear(corner)
    discrete = discrete_figures(corner)
    assert discrete["bandwidth_hz"] == pytest.approx(continuous["bandwidth_hz"], rel=0.15, abs=0)
    assert discrete["peaking_db"] == pytest.approx(continuous["peaking_db"], abs=0.3)
    assert discrete_figures(corner, 2.0)["bandwidth_hz"] > 1.6 * discrete["bandwidth_hz"]


def test_discrete_loop_ignores_where_the_lock_point_lies():
    from model import discrete_figures
    corner = synthetic()
    # the same characteristic moved 3 ps late, so the loop settles 3 ps from zero
    moved = synthetic(detector_phase_s=np.asarray(corner.detector_phase_s) + 3e-12)
    assert discrete_figures(moved)["bandwidth_hz"] == pytest.approx(discrete_figures(corner)["bandwidth_hz"],
                                                                    rel=0.02, abs=0)


def test_centred_gain_balances_the_margins():
    from model import centred_gain
    corner = synthetic()
    scale = centred_gain(corner)
    low = linear(corner, GAIN_WINDOW[0] * scale)["bandwidth_hz"] - 3e6
    high = 6e6 - linear(corner, GAIN_WINDOW[-1] * scale)["bandwidth_hz"]
    assert low == pytest.approx(high, abs=1e3)
    assert 0.85 < scale < 0.95


@pytest.mark.parametrize("rows, expected", [
    ([(3.5e6, 1.2), (4.3e6, 0.9), (5.8e6, 0.7)], (5.8e6, 1.2)),
    ([(5.8e6, 0.7), (4.3e6, 0.9), (3.5e6, 1.2)], (5.8e6, 1.2)),
    ([(3.1e6, 0.7), (4.3e6, 2.1), (5.5e6, 1.2)], (3.1e6, 2.1)),
    ([(5.5e6, 1.2), (4.3e6, 2.1), (3.1e6, 0.7)], (3.1e6, 2.1)),
])
def test_worst_of_in_both_orders(rows, expected):
    from model.linear import worst_of
    table = [{"bandwidth_hz": bandwidth, "peaking_db": peaking} for bandwidth, peaking in rows]
    assert worst_of(table) == expected


def test_search_keeps_a_band_up_to_one_count_above_the_target():
    import dataclasses
    from model.blocks import Tuning
    corner = synthetic()
    tuning = Tuning(corner)
    target = corner.ratio * corner.reference_hz
    chosen = tuning.search_band(corner.vsearch_v, target)
    above = chosen + 1
    at_vsearch = tuning.frequency(above, corner.vsearch_v)
    for count, kept in ((0.5, True), (1.5, False)):
        scale = target * (1 + count / 128) / at_vsearch
        moved = {band: (points[0], [f * scale for f in points[1]]) if band == above else points
                 for band, points in corner.tuning.items()}
        shifted = Tuning(dataclasses.replace(corner, tuning=moved))
        assert shifted.search_band(corner.vsearch_v, target) == (above if kept else chosen)
