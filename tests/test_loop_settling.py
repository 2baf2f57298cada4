import math
import re

import numpy as np
import pytest

import loop_settling

PS = 1e-12
NS = 1e-9
CARRIER = 4e9


# tuning fit

def cubic(voltages, v0=0.95, kv=-580e6, kv2=-200e6, kv3=300e6):
    x = np.asarray(voltages) - v0
    return 4e9 + kv * x + kv2 * x ** 2 + kv3 * x ** 3


VOLTAGES = [0.4, 0.55, 0.7, 0.85, 0.925, 0.945, 0.975, 1.15, 1.3]


def test_fit_recovers_a_cubic_about_its_4_ghz_voltage():
    fit = loop_settling.tuning_fit(VOLTAGES, cubic(VOLTAGES))
    assert fit["v0"] == pytest.approx(0.95, abs=1e-6)
    assert fit["f0"] == pytest.approx(4e9, abs=1)
    assert fit["coefficients"][:3] == pytest.approx([-580e6, -200e6, 300e6], rel=1e-6, abs=0)
    assert fit["coefficients"][3] == pytest.approx(0, abs=1e3)
    assert fit["residual_hz"] < 1
    assert loop_settling.fit_frequency(fit, 0.96) == pytest.approx(cubic(0.96), abs=1)


def test_fit_of_a_rising_curve_keeps_its_sign():
    frequencies = cubic(VOLTAGES, kv=300e6, kv2=0, kv3=0)
    fit = loop_settling.tuning_fit(VOLTAGES, frequencies)
    assert fit["coefficients"][0] == pytest.approx(300e6, rel=1e-6, abs=0)
    assert fit["v0"] == pytest.approx(0.95, abs=1e-6)


def test_fit_is_held_at_the_ends_of_the_points():
    fit = loop_settling.tuning_fit(VOLTAGES, cubic(VOLTAGES))
    assert loop_settling.fit_frequency(fit, 2.0) == pytest.approx(cubic(1.3), abs=1)


def test_model_card_carries_half_the_differential_amplitude():
    fit = loop_settling.tuning_fit(VOLTAGES, cubic(VOLTAGES))
    card = loop_settling.vco_model(fit, 1.3, 0.93, 100)
    assert "amplitude=0.650000" in card and "vcm=0.930000" in card and "rout=100" in card
    assert "kv=-5.8" in card and "v0=0.950000" in card


@pytest.mark.parametrize("voltages, frequencies", [
    ([0.4, 0.9], [4.1e9, 3.9e9]),
    (VOLTAGES, [np.nan] + list(cubic(VOLTAGES[1:]))),
    (VOLTAGES, list(cubic(VOLTAGES))[::-1][:4] + list(cubic(VOLTAGES))[4:]),
    (VOLTAGES, cubic(VOLTAGES) + 1e9),
    (VOLTAGES[:-1], cubic(VOLTAGES)),
    ([0.4, 0.4, 0.7, 0.85], [4.2e9, 4.1e9, 4.0e9, 3.9e9]),
])
def test_fit_refuses_garbled_or_unreachable_points(voltages, frequencies):
    with pytest.raises(ValueError):
        loop_settling.tuning_fit(voltages, frequencies)


# load on the tank

def sine_record(stop=6 * NS, step=1 * PS):
    time = np.arange(0, stop, step)
    return time, 0.9 + 0.65 * np.sin(2 * np.pi * CARRIER * time)


def test_admittance_of_a_capacitor_and_a_resistor():
    time, voltage = sine_record()
    capacitance, conductance = 50e-15, 1e-4
    current = capacitance * np.gradient(voltage, time) + conductance * (voltage - 0.9)
    admittance = loop_settling.fundamental_admittance(time, voltage, current, CARRIER, 2 * NS, 12)
    assert admittance.imag / (2 * np.pi * CARRIER) == pytest.approx(capacitance, rel=1e-3, abs=0)
    assert admittance.real == pytest.approx(conductance, rel=1e-3, abs=0)


def test_admittance_of_a_reversed_current_is_negative():
    time, voltage = sine_record()
    current = -50e-15 * np.gradient(voltage, time)
    admittance = loop_settling.fundamental_admittance(time, voltage, current, CARRIER, 2 * NS, 12)
    assert admittance.imag / (2 * np.pi * CARRIER) == pytest.approx(-50e-15, rel=1e-3, abs=0)


def test_admittance_refuses_a_short_or_garbled_record():
    time, voltage = sine_record()
    current = np.zeros_like(voltage)
    with pytest.raises(ValueError):
        loop_settling.fundamental_admittance(time, voltage, current, CARRIER, 2 * NS, 40)
    with pytest.raises(ValueError):
        loop_settling.fundamental_admittance(time, np.where(time > 3 * NS, np.nan, voltage), current, CARRIER,
                                             2 * NS, 4)
    with pytest.raises(ValueError):
        loop_settling.fundamental_admittance(time, voltage, current[:-1], CARRIER, 2 * NS, 4)
    with pytest.raises(ValueError):
        loop_settling.fundamental_admittance(time, np.full_like(voltage, 0.9), current, CARRIER, 2 * NS, 4)


# placing the reference

def test_placed_delay_moves_the_first_error_onto_the_aim():
    handover = loop_settling.HANDOVER
    instants = handover + (np.arange(-2, 3) + 0.5) * loop_settling.REFERENCE_PERIOD + 0.12 * NS
    errors = np.full(instants.size, 20 * PS)
    errors[2] = 30 * PS
    delay = loop_settling.placed_delay(instants, errors, handover, 55 * PS, delay=1 * NS)
    # a later reference moves the instant later, so the tank's error falls by as much
    assert 30 * PS - (delay - 1 * NS) == pytest.approx(55 * PS - 250 * PS, abs=1e-16)
    assert 0 <= delay - 1 * NS < 250 * PS


def test_placed_delay_refuses_no_instants():
    with pytest.raises(ValueError):
        loop_settling.placed_delay([], [], 41 * NS, 55 * PS)


# settling figures

def test_settling_figures_read_the_first_and_the_last_cycles():
    handover = 41 * NS
    instants = handover + (np.arange(-3, 60) + 0.5) * 8 * NS
    errors = np.where(instants > handover, 55 * PS * np.exp(-(instants - handover) / (80 * NS)), 99 * PS)
    errors[-5] = -4 * PS
    errors[-12] = 3 * PS
    figures = loop_settling.settling_figures(instants, errors, handover)
    assert figures["start_error_ps"] == pytest.approx(55 * math.exp(-0.05), rel=1e-9, abs=0)
    assert figures["phase_error_ps"] == pytest.approx(4.0, rel=1e-6, abs=0)
    errors[-5], errors[-12] = 3 * PS, -4 * PS
    assert loop_settling.settling_figures(instants, errors, handover)["phase_error_ps"] == pytest.approx(4.0,
                                                                                                         rel=1e-6, abs=0)


def test_settling_figures_refuse_a_short_run():
    instants = 41 * NS + (np.arange(10) + 0.5) * 8 * NS
    with pytest.raises(ValueError):
        loop_settling.settling_figures(instants, np.zeros(10), 41 * NS)


def settling_deck(varactor_f=1.31e-12, source_ohms=180.0, divider_delay=420 * PS):
    fit = loop_settling.tuning_fit(np.array([0.4, 0.7, 1.0, 1.3]), 4.3e9 - 4e8 * np.array([0.4, 0.7, 1.0, 1.3]))
    return loop_settling.settling_circuit(fit, (1.3, 0.93), 20e-15, 1e-9, 100e-9, 300e-9, varactor_f, source_ohms,
                                          divider_delay)


def model_line(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f".model {name} "))
    return dict(re.findall(r"(\w+)=(\S+?)[\s)]", line + " "))


def test_settling_deck_carries_the_varactors_on_vctrl(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    lines = [line.split() for line in settling_deck().splitlines() if line.startswith("cvaractor")]
    assert lines == [["cvaractor", "vctrl", "0", "1.3100e-12"]]


@pytest.mark.parametrize("name, value", [("varactor_f", value) for value in (0.0, -1e-12, 1.3e-9, float("nan"))]
                         + [("source_ohms", value) for value in (0.0, -180.0, 1e5, float("nan"))]
                         + [("divider_delay", value) for value in (0.0, -400 * PS, 10 * PS, 5 * NS, float("nan"))])
def test_settling_deck_refuses_an_implausible_corner_input(monkeypatch, name, value):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        settling_deck(**{name: value})


def test_settling_deck_drives_the_tank_through_the_measured_resistance(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model_line(settling_deck(source_ohms=180.0), "vco")["rout"] == "180"
    assert model_line(settling_deck(source_ohms=95.5), "vco")["rout"] == "95.5"


def test_fb125_follows_the_tank_by_the_measured_chain_delay(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for chain in (420 * PS, 840 * PS):
        divider = model_line(settling_deck(divider_delay=chain), "divide_32")
        bridge = model_line(settling_deck(divider_delay=chain), "dac_rail")
        adc = model_line(settling_deck(divider_delay=chain), "adc_zero")
        total = float(adc["rise_delay"]) + float(divider["rise_delay"]) + float(bridge["t_rise"]) / 2
        assert total == pytest.approx(chain, rel=1e-6, abs=0)
        assert divider["fall_delay"] == divider["rise_delay"]


def test_settling_refuses_a_corner_without_the_chain_delay_or_the_tank_resistance(monkeypatch):
    import dataclasses
    from model_cases import synthetic

    def fail(*arguments, **keywords):
        raise AssertionError("no run may start")

    monkeypatch.setattr(loop_settling, "tank_load_capacitance", fail)
    monkeypatch.setattr(loop_settling, "run_settling", fail)
    corner = synthetic()
    corner = dataclasses.replace(corner, extra={**corner.extra, "tank_source_ohms": 180.0})
    for broken in (dataclasses.replace(corner, divider_delay_s=None),
                   dataclasses.replace(corner, extra={key: value for key, value in corner.extra.items()
                                                      if key != "tank_source_ohms"})):
        with pytest.raises(ValueError, match="divide chain|source resistance"):
            loop_settling.settling(broken, -15 * PS)
