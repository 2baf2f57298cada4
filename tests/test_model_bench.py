import math
from pathlib import Path

import numpy as np
import pytest

import model_bench as bench
from test_spice import stub_corner  # noqa: F401

PS = 1e-12
NS = 1e-9
CASES = Path(__file__).resolve().parent / "cases"


def grid(stop, step):
    return np.arange(0.0, stop + step / 2, step)


# tuning grid

def test_vsearch_replaces_the_nearest_inner_point():
    assert bench.tuning_voltages(1.104) == [0.4, 0.55, 0.7, 0.85, 1.0, 1.104, 1.3]
    assert bench.tuning_voltages(0.83) == [0.4, 0.55, 0.7, 0.83, 1.0, 1.15, 1.3]


def test_vsearch_never_replaces_an_end():
    assert bench.tuning_voltages(1.29)[-1] == 1.3
    assert bench.tuning_voltages(0.41)[0] == 0.4


@pytest.mark.parametrize("vsearch", [1.35, 0.3])
def test_vsearch_outside_the_grid_raises(vsearch):
    with pytest.raises(bench.MeasurementError):
        bench.tuning_voltages(vsearch)


# tank figures

def test_tank_figures_of_a_known_sine():
    time = grid(20 * NS, 2 * PS)
    wave = 0.6 * np.sin(2 * np.pi * 3.9e9 * time)
    figures = bench.tank_figures(time, 0.95 + wave / 2, 0.95 - wave / 2, 10 * NS, 20 * NS)
    assert figures["frequency"] == pytest.approx(3.9e9, rel=1e-4, abs=0)
    assert figures["amplitude"] == pytest.approx(0.6, rel=0.01, abs=0)
    assert figures["common"] == pytest.approx(0.95, abs=1e-3)


def test_tank_figures_without_enough_cycles_raise():
    time = grid(20 * NS, 2 * PS)
    wave = np.sin(2 * np.pi * 0.3e9 * time)
    with pytest.raises(bench.MeasurementError):
        bench.tank_figures(time, 0.9 + wave, 0.9 - wave, 10 * NS, 20 * NS)


# band search

def test_search_band_takes_the_highest_band_within_a_count():
    frequencies = {band: 3.80e9 + 0.065e9 * band for band in bench.BANDS}
    # band 3 at 3.995 GHz, band 4 at 4.06 GHz, beyond the 4.031 GHz limit
    assert bench.search_band(frequencies) == 3
    frequencies[4] = 4.03e9
    assert bench.search_band(frequencies) == 4


def test_search_band_with_every_band_high_ends_on_the_lowest():
    assert bench.search_band({band: 4.1e9 + band * 1e7 for band in bench.BANDS}) == 0


def test_kept_bands_hold_the_band_the_search_ends_on():
    frequencies = {band: 3.80e9 + 0.065e9 * band for band in bench.BANDS}
    assert bench.kept_bands(frequencies) == [3]
    frequencies[4] = 4.03e9
    assert bench.kept_bands(frequencies) == [4]


def test_the_kept_band_renumbered_leaves_the_step_response_as_it_was():
    import dataclasses
    import sys
    sys.path.insert(0, str(CASES.parent))
    import model
    from model_cases import synthetic

    full = synthetic()
    # band 5 within a count of the target, so the search keeps it
    shifted = {band: (points[0], [f * 4.02 / 4.0349 for f in points[1]]) for band, points in full.tuning.items()}
    for tuning in (full.tuning, shifted):
        corner = dataclasses.replace(full, tuning=tuning)
        at_vsearch = {band: float(np.interp(corner.vsearch_v, *points)) for band, points in tuning.items()}
        kept = bench.kept_bands(at_vsearch)
        lock = dataclasses.replace(corner, tuning=bench.renumbered(tuning, kept), divider_delay_s=None)
        assert model.step_response(lock, 10 * PS, 40) == pytest.approx(model.step_response(corner, 10 * PS, 40), abs=1e-18)
        assert model.linear_limits_s(lock) == model.linear_limits_s(corner)
    assert kept == [5]


def test_a_lock_only_corner_with_the_chain_delay_is_refused_by_the_search_and_relock():
    import dataclasses
    import model
    from model_cases import package, synthetic

    full = synthetic()
    at_vsearch = {band: float(np.interp(full.vsearch_v, *points)) for band, points in full.tuning.items()}
    lock = dataclasses.replace(full, tuning=bench.renumbered(full.tuning, bench.kept_bands(at_vsearch)),
                               lock_window=[])
    assert lock.divider_delay_s is not None
    for run in (model.cold_start, model.relock):
        with pytest.raises(ValueError, match="bands"):
            run(lock, package())


# lock point and kv

def runs_of(points, band=3):
    return [{"band": band, "vctrl": v, "frequency": f, "amplitude": a, "common": c} for v, f, a, c in points]


def test_lock_point_interpolates_in_either_order():
    points = [(0.9, 4.02e9, 1.2, 0.93), (1.0, 3.98e9, 1.1, 0.94)]
    for order in (points, points[::-1]):
        lock = bench.lock_point(runs_of(order))
        assert lock["vctrl"] == pytest.approx(0.95, rel=1e-6, abs=0)
        assert lock["amplitude"] == pytest.approx(1.15, rel=1e-6, abs=0)
        assert lock["common"] == pytest.approx(0.935, rel=1e-6, abs=0)


def test_lock_point_out_of_reach_raises():
    with pytest.raises(bench.MeasurementError):
        bench.lock_point(runs_of([(0.4, 3.9e9, 1, 1), (1.3, 3.7e9, 1, 1)]))


def test_table_slope_is_a_centred_difference():
    runs = runs_of([(0.4, 4.2e9, 1, 1), (0.7, 4.1e9, 1, 1), (1.0, 3.95e9, 1, 1), (1.3, 3.9e9, 1, 1)])
    assert bench.table_slope(runs, 0.85) == pytest.approx(-0.15e9 / 0.3, rel=1e-6, abs=0)
    assert bench.table_slope(runs, 0.7) == pytest.approx(-(0.1e9 / 0.3 + 0.15e9 / 0.3) / 2, rel=1e-6, abs=0)


def test_kv_window_spans_the_search_outcomes_in_either_order():
    points = [(0.4, 4.30e9, 1, 1), (0.7, 4.15e9, 1, 1), (1.0, 4.00e9, 1, 1), (1.3, 3.94e9, 1, 1)]
    for order in (points, points[::-1]):
        # 4.0 GHz at VSEARCH, a 100 MHz step: lock between 3.96875 and 4.13125 GHz
        low, high, start, stop = bench.kv_window(runs_of(order), 1.0, 100e6)
        assert start == pytest.approx(0.7 + 0.01875 / 0.5, abs=1e-6)
        assert stop == pytest.approx(1.0 + 0.03125 / 0.2, abs=1e-6)
        assert low == pytest.approx(0.2e9, rel=1e-6, abs=0)
        assert high == pytest.approx(0.5e9, rel=1e-6, abs=0)


def test_kv_window_refuses_a_band_that_rises():
    runs = runs_of([(0.4, 3.9e9, 1, 1), (0.7, 4.0e9, 1, 1), (1.0, 4.1e9, 1, 1)])
    with pytest.raises(bench.MeasurementError):
        bench.kv_window(runs, 0.7, 100e6)


# sampling instant

def test_straddled_zero_uses_the_last_pair_of_opposite_sign():
    steps = [(-50e-12, 0.5), (30e-12, -0.3), (-10e-12, -0.1), (-30e-12, 0.1)]
    assert bench.straddled_zero(steps) == pytest.approx(-20e-12, rel=1e-6, abs=0)
    steps = [(-50e-12, -0.5), (30e-12, 0.3), (-10e-12, 0.1), (-30e-12, -0.1)]
    assert bench.straddled_zero(steps) == pytest.approx(-20e-12, rel=1e-6, abs=0)


def test_straddled_zero_without_a_sign_change_raises():
    with pytest.raises(bench.MeasurementError):
        bench.straddled_zero([(0.0, 0.2), (1.0, 0.1)])


FALL = 21 * NS


def sampler_run(delay, skew):
    """Traces of a sampler run whose tank crosses delay after the clock's fall and holds a sine of the
    delay from the instant skew."""
    time = grid(26 * NS, 1 * PS)
    tank = np.sin(2 * np.pi * 4e9 * (time - FALL - delay))
    held = -1.3 * np.sin(2 * np.pi * 4e9 * (delay - skew)) * np.ones_like(time)
    return {"scale": time, "v(vp)": tank / 2, "v(vn)": -tank / 2, "v(hp)": held / 2, "v(hn)": -held / 2}


def fake_sampler(monkeypatch, calibration_delay, skew, lag=30 * PS, offset=0.9 * PS):
    """The detector's calibration and runs on sampler_run; a run lands offset later than asked, as the
    sampler's kick makes it. Returns the crossings that were run."""
    state = {"result": sampler_run(calibration_delay, skew), "fall": FALL, "lag": lag}
    crossings = []

    def simulate(name, crossing, tank, after_fall=None):
        crossings.append(crossing)
        delay = crossing - FALL + lag + offset
        return sampler_run(delay, skew), FALL, delay

    monkeypatch.setattr(bench.detector, "calibration", lambda tank: state)
    monkeypatch.setattr(bench.detector, "simulate", simulate)
    return crossings


@pytest.mark.parametrize("calibration_ps", [-44.0, 8.0, -80.0])
def test_skew_search_finds_the_instant_without_repeating_the_calibration(monkeypatch, calibration_ps):
    skew = -14.25 * PS
    crossings = fake_sampler(monkeypatch, calibration_ps * PS, skew)
    assert bench.measure_skew((1.3, 0.93)) == pytest.approx(skew, abs=0.02 * PS)
    repeated = FALL + calibration_ps * PS - 30 * PS
    assert not any(abs(crossing - repeated) < 1e-3 * PS for crossing in crossings)
    assert len(crossings) <= (6 if calibration_ps == -80.0 else 5)


def test_skew_search_of_a_held_difference_that_never_changes_sign_raises(monkeypatch):
    fake_sampler(monkeypatch, -44 * PS, skew=-200 * PS)
    with pytest.raises(ValueError):
        bench.measure_skew((1.3, 0.93))


# loop filter

def impedance(frequency, r, c1, c2):
    return 1 / bench.filter_admittance(frequency, r, c1, c2)


@pytest.mark.parametrize("values", [(10e3, 30e-12, 0.8e-12), (9.77e3, 48e-12, 1.2e-12)])
def test_fit_filter_recovers_r_c1_c2(values):
    frequency = np.logspace(4, 9, 51)
    found = bench.fit_filter(frequency, impedance(frequency, *values))
    for value, expected in zip(found, values):
        assert value == pytest.approx(expected, rel=1e-3, abs=0)


def test_fit_filter_tells_a_doubled_resistor():
    frequency = np.logspace(4, 9, 51)
    r, _, _ = bench.fit_filter(frequency, impedance(frequency, 20e3, 30e-12, 0.8e-12))
    assert r == pytest.approx(20e3, rel=1e-3, abs=0)


def test_fit_filter_refuses_garbled_input():
    frequency = np.logspace(4, 9, 51)
    z = impedance(frequency, 10e3, 30e-12, 0.8e-12)
    z[10] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.fit_filter(frequency, z)
    with pytest.raises(bench.MeasurementError):
        bench.fit_filter(frequency, 1 / (2j * np.pi * frequency * 1e-12) + 5e3 * np.sin(frequency))


# divide chain

def square(time, period, delay, low=0.0, high=1.8):
    return np.where(np.mod(time - delay, period) < period / 2, high, low)


def chain_traces(time, delays, supply=1.8):
    """A divide-by-32 chain with the given stage delays, each stage toggling on its input's rising edges."""
    tank = np.sin(2 * np.pi * 4e9 * time)
    traces = {"vd": tank}
    edge = delays[0]
    div2 = square(time, 0.5 * NS, edge) - 0.9
    edge += delays[1]
    div4 = square(time, 1 * NS, edge) - 0.9
    edge += delays[2]
    cmos4 = square(time, 1 * NS, edge)
    edge += delays[3]
    div8 = square(time, 2 * NS, edge)
    edge += delays[4]
    div16 = square(time, 4 * NS, edge)
    edge += delays[5]
    fb125 = square(time, 8 * NS, edge)
    traces.update({"div2d": div2, "div4d": div4, "div4": cmos4, "div8": div8, "div16": div16, "fb125": fb125})
    return traces, sum(delays)


def test_chain_delay_adds_the_stages():
    time = grid(30 * NS, 1 * PS)
    delays = [40 * PS, 60 * PS, 150 * PS, 120 * PS, 130 * PS, 140 * PS]
    traces, total = chain_traces(time, delays)
    assert bench.chain_delay(time, traces, 1.8) == pytest.approx(total, abs=3 * PS)


def test_chain_delay_refuses_a_stage_too_slow_to_tell():
    time = grid(30 * NS, 1 * PS)
    traces, _ = chain_traces(time, [40 * PS, 60 * PS, 450 * PS, 120 * PS, 130 * PS, 140 * PS])
    with pytest.raises(bench.MeasurementError):
        bench.chain_delay(time, traces, 1.8)


def test_chain_delay_without_an_fb125_edge_raises():
    time = grid(30 * NS, 1 * PS)
    traces, _ = chain_traces(time, [40 * PS] * 6)
    traces["fb125"] = np.zeros_like(time)
    with pytest.raises(bench.MeasurementError):
        bench.chain_delay(time, traces, 1.8)


# preset

def test_settling_figures_of_a_known_exponential():
    time = grid(2000 * NS, 1 * NS)
    rise = 20 * NS
    tau = 600 * NS
    vctrl = np.where(time < rise, 0.0, 1.1 - 1.1 * np.exp(-(time - rise) / tau))
    error, fitted = bench.settling_figures(time, vctrl, np.full_like(time, 1.1), rise, 384 * NS, 1408 * NS)
    assert error == pytest.approx(-1.1 * math.exp(-384 / 600), rel=1e-3, abs=0)
    assert fitted == pytest.approx(tau, rel=1e-3, abs=0)


def test_settling_figures_of_a_fast_preset():
    time = grid(2000 * NS, 0.1 * NS)
    rise = 20 * NS
    tau = 20 * NS
    vctrl = np.where(time < rise, 0.0, 1.1 - 1.1 * np.exp(-(time - rise) / tau))
    error, fitted = bench.settling_figures(time, vctrl, np.full_like(time, 1.1), rise, 384 * NS, 1408 * NS)
    assert abs(error) < 1e-6
    assert fitted == pytest.approx(tau, rel=0.01, abs=0)


def test_settling_figures_moving_away_raises():
    time = grid(2000 * NS, 1 * NS)
    vctrl = np.where(time < 20 * NS, 0.0, -time)
    with pytest.raises(bench.MeasurementError):
        bench.settling_figures(time, vctrl, np.full_like(time, 1.1), 20 * NS, 384 * NS, 1408 * NS)


def test_settling_figures_of_a_short_run_raise():
    time = grid(500 * NS, 1 * NS)
    with pytest.raises(bench.MeasurementError):
        bench.settling_figures(time, time, np.full_like(time, 1.1), 20 * NS, 384 * NS, 1408 * NS)


def test_package_constants_and_a_missing_one():
    path = CASES / "model_bench_package.sv"
    assert bench.package_constant("PRESET_CYCLES", path) == 16
    assert bench.package_constant("WINDOW_CYCLES", path) == 64
    with pytest.raises(bench.MeasurementError):
        bench.package_constant("BIT_WAIT_CYCLES", path)


# detector characteristic

def test_sweep_delays_cover_one_period_densely_near_the_instant():
    skew = -14 * PS
    first, second = bench.sweep_delays(skew)
    assert np.all(np.diff(second) > 0)
    errors = np.sort(bench.detector.wrap(np.concatenate([first[:-2], second]) - skew))
    assert np.all(np.diff(errors) > 0)
    assert errors[0] == pytest.approx(-125 * PS, rel=1e-6, abs=0)
    assert errors[-1] < 125 * PS
    # the dense points come first, rising to zero, then falling from the top; the coarse ones follow, and two
    # cycles at zero after the jump back
    dense = first[:21] - skew
    assert dense / PS == pytest.approx(list(range(-10, 1)) + list(range(10, 0, -1)), rel=1e-9, abs=0)
    assert (first[21:] - skew) / PS == pytest.approx([15, 30, 45, 0, 0], rel=1e-9, abs=0)
    assert np.all(np.abs(bench.detector.wrap(second - skew)) > 10.5 * PS)


# sampler's memory

def static_characteristic(error, slope_fc_per_ps=0.11, limit_fc=3.0, offset_fc=0.25):
    """A sampled sine through a saturating pump, falling through zero phase error, in coulombs."""
    sampled = np.sin(2 * np.pi * 4e9 * np.asarray(error)) / (2 * np.pi * 4e9) / PS
    return (offset_fc - limit_fc * np.tanh(slope_fc_per_ps * sampled / limit_fc)) * 1e-15


def remembered_run(errors, decay, share, settle=2):
    """Each measured cycle's charge of a run that starts at rest (as zero phase error leaves the sampler) and
    holds its first phase for settle cycles."""
    sequence = np.concatenate([[errors[0]] * settle, errors])
    static = static_characteristic(sequence)
    previous, carried, charges = static_characteristic(0.0), 0.0, []
    for value in static:
        carried = decay * carried + share * (previous - value)
        previous = value
        charges.append(value + carried)
    return np.array(charges[settle:])


def sweep_parts(decay, share):
    first, second = (bench.detector.wrap(run) for run in bench.sweep_delays(0.0))
    return [(run, remembered_run(run, decay, share), None, 4 * NS) for run in (first, second)]


def requested():
    return bench.sweep_delays(0.0)[0]


def first_run(decay, share):
    errors, charges = sweep_parts(decay, share)[0][:2]
    # the dense and held points, less the first cycle after each jump
    near = np.abs(errors) < 10.5 * PS
    near[[11, 24]] = False
    return errors, charges, near


@pytest.mark.parametrize("decay, share", [(0.87, 0.12), (0.6, 0.25), (0.92, 0.08)])
def test_memory_fit_recovers_decay_and_share(decay, share):
    memory = bench.fit_memory(*first_run(decay, share))
    assert memory["decay"] == pytest.approx(decay, abs=0.01)
    assert memory["share"] == pytest.approx(share, abs=0.005)
    assert memory["zero_c"] == pytest.approx(static_characteristic(0.0), abs=0.01e-15)


def test_memory_fit_of_a_memoryless_sampler():
    memory = bench.fit_memory(*first_run(0.8, 0.0))
    assert memory["share"] < 0.003
    assert memory["residual_c"] < 0.005e-15


def test_memoryless_characteristic_is_the_static_one():
    parts = sweep_parts(0.87, 0.12)
    phase, charge, memory = bench.memoryless(parts, requested())
    assert memory["decay"] == pytest.approx(0.87, abs=0.01)
    assert memory["share"] == pytest.approx(0.12, abs=0.005)
    # every point but the jump to 10 ps and the two held at zero, in order of phase
    assert phase.size == parts[0][0].size - 3 + parts[1][0].size
    assert np.all(np.diff(phase) > 0)
    assert 10 * PS not in phase
    assert charge == pytest.approx(static_characteristic(phase), abs=0.02e-15)
    # the charges as measured are well off it, by the memory of 15 ps steps
    raw = parts[1][1]
    assert np.max(np.abs(raw - static_characteristic(parts[1][0]))) > 0.2e-15


def test_memory_fit_takes_the_source_phases_not_the_pin_crossings():
    # the pin crossing of the first cycle after each jump read 1.5 ps early, as at ff_cold
    parts = sweep_parts(0.87, 0.12)
    errors = parts[0][0].copy()
    errors[[11, 24]] -= 1.5 * PS
    moved = [(errors,) + parts[0][1:], parts[1]]
    _, _, memory = bench.memoryless(moved, requested())
    assert memory["decay"] == pytest.approx(0.87, abs=0.01)
    assert memory["share"] == pytest.approx(0.12, abs=0.005)


@pytest.mark.parametrize("change", ["short", "nan", "flat", "marks"])
def test_memory_fit_refuses_garbled_cycles(change):
    errors, charges, near = first_run(0.87, 0.12)
    charges = charges.copy()
    if change == "short":
        near[8:] = False
    elif change == "nan":
        charges[5] = np.nan
    elif change == "flat":
        charges[:] = 1e-15
    else:
        near = near[:-1]
    with pytest.raises(bench.MeasurementError):
        bench.fit_memory(errors, charges, near)


def test_memoryless_refuses_phases_that_do_not_match_the_run():
    parts = sweep_parts(0.87, 0.12)
    with pytest.raises(bench.MeasurementError):
        bench.memoryless(parts[::-1], requested())


# tank's source resistance

def probed_tank(ohms, emf=1.4, frequency=3.993e9, settle=1 * NS, step=5 * PS):
    """A tank of emf behind ohms a side, loaded by +g and then -g as the probe switches, its amplitude moving
    over settle after each change, with a third harmonic and a common mode that the fundamental ignores."""
    time = grid(bench.PROBE_STOP, step)
    gain = 2 * ohms * bench.PROBE_SIEMENS
    start = emf / (1 + gain)
    amplitude = start + (emf / (1 - gain) - start) * np.clip((time - bench.PROBE_SWITCH) / settle, 0, 1)
    angle = 2 * np.pi * frequency * time
    return time, amplitude * (np.sin(angle) + 0.05 * np.sin(3 * angle)) + 0.9


@pytest.mark.parametrize("ohms", [110.0, 55.0, 220.0])
def test_source_ohms_of_a_known_tank(ohms):
    time, differential = probed_tank(ohms)
    assert bench.source_ohms(time, differential - 0.9) == pytest.approx(ohms, rel=2e-3, abs=0)


def test_source_ohms_refuses_an_amplitude_that_falls_with_the_conductance():
    time, differential = probed_tank(110.0)
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time, differential[::-1] - 0.9)
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time, np.sin(2 * np.pi * 4e9 * time))


def test_source_ohms_refuses_a_short_or_garbled_record():
    time, differential = probed_tank(110.0)
    differential = differential - 0.9
    end = time <= bench.PROBE_STOP - 2 * NS
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time[end], differential[end])
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time, np.where(time > 30 * NS, np.nan, differential))
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time, differential[:-1])
    with pytest.raises(bench.MeasurementError):
        bench.source_ohms(time, np.full_like(time, 0.1))


def test_probe_of_a_resistive_source_in_ngspice(stub_corner):
    circuit = "\n".join(["vtp tp 0 sin(0.9 0.7 4e9)", "vtn tn 0 sin(0.9 -0.7 4e9)", "rtp tp vp 130",
                         "rtn tn vn 130", bench.probe_lines()])
    result = bench.spice.run("probe", circuit, f"tran {bench.TUNING_STEP:g} {bench.PROBE_STOP:g} 0 "
                             f"{bench.TUNING_STEP:g}", ["v(vp)", "v(vn)"], folder=stub_corner)
    assert bench.source_ohms(result["scale"], result["v(vp)"] - result["v(vn)"]) == pytest.approx(130, rel=0.01)


def test_source_run_probes_the_band_at_its_lock_voltage(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    decks = []

    def run(name, circuit, analysis, vectors, folder=None, options="", includes=()):
        decks.append((circuit, analysis))
        time, differential = probed_tank(140.0)
        return {"scale": time, "v(vp)": 0.5 * differential, "v(vn)": -0.5 * differential}

    monkeypatch.setattr(bench.spice, "run", run)
    loads = bench.vco_bench.tank_loads("blocks")
    assert bench.measure_source_ohms(5, 0.9463, loads, []) == pytest.approx(140.0, rel=2e-3, abs=0)
    circuit, analysis = decks[0]
    lines = circuit.splitlines()
    assert "vctrl vctrl 0 0.9463" in lines and "vb0 b0 0 {vdd}" in lines and "vb2 b2 0 {vdd}" in lines
    assert "bprobe vp vn i=v(probe)*(v(vp)-v(vn))" in lines and "xsspd vp vn clk clkb hp hn vdd 0 sspd" in lines
    assert analysis.split()[2] == f"{bench.PROBE_STOP:.6e}"


# capacitance on VCTRL

def ramp_record(capacitance, points, leak=20e-9, ripple=2e-3):
    """A ramp as ramp_circuit sets it and as long as its run, 3 and 5 ps steps in turn, with a tank whose
    frequency falls by 0.5 GHz a volt, drawing C(V) dV/dt, a leak and a large ripple at twice the tank's
    frequency."""
    low, high = bench.ramp_ends(points)
    ramp = (high - low) / bench.RAMP_RATE
    stop = bench.ramp_stop(points)
    steps = np.resize([3 * PS, 5 * PS], int(stop / (4 * PS)) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    rising = np.clip((time - bench.RAMP_SETTLE) / ramp, 0, 1)
    falling = np.clip((time - bench.RAMP_SETTLE - ramp) / ramp, 0, 1)
    vctrl = low + (high - low) * (rising - falling)
    slope = np.where((time > bench.RAMP_SETTLE) & (time < bench.RAMP_SETTLE + ramp), bench.RAMP_RATE, 0.0)
    slope = np.where(time > bench.RAMP_SETTLE + ramp, -bench.RAMP_RATE, slope)
    frequency = 4e9 - 0.5e9 * (vctrl - 0.9)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    current = capacitance(vctrl) * slope + leak + ripple * np.sin(2 * phase + 0.3)
    return time, vctrl, current, np.sin(phase)


def varactor(vctrl):
    return 1e-12 + 0.5e-12 * (vctrl - 0.9)


def test_ramp_capacitance_of_a_known_varactor():
    points = [0.9, 0.8, 1.0]
    found = bench.ramp_capacitance(*ramp_record(varactor, points), points)
    for point in points:
        assert found[point] == pytest.approx(varactor(point), rel=0.005, abs=0)


def test_ramp_capacitance_of_a_varactor_behind_a_resistor():
    # 5 kohm in series with the varactor lags it by about 5 ns, 12 mV of the ramp, about as much as the varactor
    # gates' bias does: the ramp up reads 1.2% low and the ramp down as much high, and their mean is the
    # varactor's own capacitance, within 1.5% at the top point, where the ramp down has not quite settled
    points = [0.9, 0.8, 1.0]
    time, vctrl, _, tank = ramp_record(varactor, points)
    inner = np.empty_like(vctrl)
    inner[0] = vctrl[0]
    for k in range(1, time.size):
        step = time[k] - time[k - 1]
        inner[k] = inner[k - 1] + (vctrl[k] - inner[k - 1]) * step / (5e3 * varactor(inner[k - 1]) + step)
    current = varactor(inner) * np.gradient(inner, time)
    found = bench.ramp_capacitance(time, vctrl, current, tank, points)
    for point in points:
        assert found[point] == pytest.approx(varactor(point), rel=0.02, abs=0)
    assert found[0.9] == pytest.approx(varactor(0.9), rel=0.002, abs=0)


def test_ramp_capacitance_refuses_a_reversed_current():
    time, vctrl, current, tank = ramp_record(varactor, [0.9])
    with pytest.raises(bench.MeasurementError):
        bench.ramp_capacitance(time, vctrl, -current, tank, [0.9])


def test_ramp_capacitance_refuses_a_point_off_the_ramp():
    with pytest.raises(bench.MeasurementError):
        bench.ramp_capacitance(*ramp_record(varactor, [0.9]), [0.9, 0.95])


def test_ramp_capacitance_refuses_ramps_that_disagree():
    time, vctrl, current, tank = ramp_record(varactor, [0.9])
    current = np.where(time > time[np.argmax(vctrl)], 2 * current, current)
    with pytest.raises(bench.MeasurementError):
        bench.ramp_capacitance(time, vctrl, current, tank, [0.9])


def test_ramp_capacitance_refuses_a_tank_that_is_not_running():
    time, vctrl, current, tank = ramp_record(varactor, [0.9])
    with pytest.raises(bench.MeasurementError, match="not running"):
        bench.ramp_capacitance(time, vctrl, current, np.where(time < 30 * NS, tank, 1e-3), [0.9])


def test_ramp_capacitance_refuses_garbled_records():
    time, vctrl, current, tank = ramp_record(varactor, [0.9])
    current[100] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.ramp_capacitance(time, vctrl, current, tank, [0.9])
    with pytest.raises(bench.MeasurementError):
        bench.ramp_capacitance(time[:50], vctrl[:50], current[:50], tank[:50], [0.9])


def test_ramp_circuit_replaces_the_one_vctrl_source(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    circuit, stop = bench.ramp_circuit(4, [0.95, 0.78, 1.0], bench.vco_bench.tank_loads("blocks"))
    lines = [line for line in circuit.splitlines() if line.startswith("vctrl ")]
    # 60 mV beyond the points, at 2.5 mV/ns
    assert lines == [f"vctrl vctrl 0 pwl(0 0.7200 {20 * NS:.6e} 0.7200 {156 * NS:.6e} 1.0600 {292 * NS:.6e} 0.7200)"]
    # the run ends on the way down 25 mV below the lowest point, 122 ns after the turn at 1.06 V
    assert stop == pytest.approx(278 * NS, rel=1e-9, abs=0)
    monkeypatch.setattr(bench.vco_bench, "bench_circuit", lambda *arguments: "vdd vdd 0 1.8")
    with pytest.raises(bench.MeasurementError):
        bench.ramp_circuit(4, [0.95], "")


def test_pump_capacitance_of_a_known_load():
    frequency = np.array([4e6, 5e6, 6e6])
    admittance = 1e-7 + 2j * np.pi * frequency * 0.25e-12
    assert bench.pump_capacitance(frequency, admittance) == pytest.approx(0.25e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("admittance", [1e-3 + 1e-6j, -1e-6j, complex("nan")])
def test_pump_capacitance_refuses_a_load_that_is_not_a_capacitor(admittance):
    with pytest.raises(bench.MeasurementError):
        bench.pump_capacitance(np.array([5e6]), np.array([admittance]))


def test_pump_load_deck_drops_the_filter_and_drives_vctrl(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    lines = bench.pump_load_deck(0.95).splitlines()
    assert not [line for line in lines if line.startswith("xfilter ")]
    assert [line for line in lines if line.startswith("vhold ")] == ["vhold vctrl 0 dc 0.9500 ac 1"]
    assert "cw_vctrl vctrl 0 20f" in lines
    assert [line for line in lines if line.startswith(("xgm ", "xcp "))]
    monkeypatch.setattr(bench, "leakage_deck", lambda vctrl, hold: "vhold vctrl 0 0.95")
    with pytest.raises(bench.MeasurementError):
        bench.pump_load_deck(0.95)


def test_amplitude_at_interpolates_and_refuses_points_off_the_runs():
    runs = runs_of([(1.0, 3.9e9, 1.1, 0.9), (0.4, 4.2e9, 1.3, 0.9), (0.7, 4.1e9, 1.2, 0.9)])
    assert bench.amplitude_at(runs, [0.55, 0.85]) == pytest.approx({0.55: 1.25, 0.85: 1.15}, rel=1e-9, abs=0)
    with pytest.raises(bench.MeasurementError):
        bench.amplitude_at(runs, [1.05])


def characteristic(slope_fc_per_ps, zero_ps, limit_fc=6.0):
    phase = np.arange(-125, 125, 1.0)
    charge = -limit_fc * np.tanh(slope_fc_per_ps * (phase - zero_ps) / limit_fc)
    return phase * PS, charge * 1e-15


@pytest.mark.parametrize("slope, zero", [(0.2, 1.5), (0.4, -2.0)])
def test_slope_and_range_of_a_known_characteristic(slope, zero):
    phase, charge = characteristic(slope, zero)
    fitted, lock, span = bench.slope_and_range(phase, charge)
    assert fitted == pytest.approx(-slope * 1e-15 / PS, rel=0.02, abs=0)
    assert lock == pytest.approx(zero * PS, abs=0.05 * PS)
    # tanh(x)/x falls to 0.8 at x = 0.8 or so, so the range is about 1.6 limit/slope
    assert span == pytest.approx(2 * 0.82 * 6.0 / slope * PS, rel=0.1, abs=0)


def test_slope_and_range_refuses_a_rising_characteristic():
    phase, charge = characteristic(0.2, 0.0)
    with pytest.raises(bench.MeasurementError):
        bench.slope_and_range(phase, -charge)


def test_kv_points_straddle_the_lock_point():
    assert bench.kv_points(0.9, [0.4, 0.55, 1.3]) == [0.875, 0.925]


def test_kv_points_step_off_a_table_point():
    low, high = bench.kv_points(0.975, [0.4, 0.85, 0.945, 1.0, 1.3])
    assert high == pytest.approx(1.004, rel=1e-6, abs=0)
    assert low == pytest.approx(0.95, rel=1e-6, abs=0)
    low, high = bench.kv_points(0.97, [0.4, 0.945, 1.3])
    assert low == pytest.approx(0.941, rel=1e-6, abs=0)


def test_first_window_opens_with_the_search_start():
    # PRESET_CYCLES and the search's start of 3 cycles, then WINDOW_CYCLES, each of 16 ns
    preset = bench.package_constant("PRESET_CYCLES")
    window = bench.package_constant("WINDOW_CYCLES")
    opening, closing = bench.first_window()
    assert opening == pytest.approx((preset + 3) * 16 * NS, rel=1e-6, abs=0)
    assert closing - opening == pytest.approx(window * 16 * NS, rel=1e-6, abs=0)


# jitter figures

def jitter_result():
    from model import jitter
    frequency = jitter.band_grid()
    sources = {name: 1e-15 * (index + 1) for index, name in enumerate(jitter.SOURCES)}
    sources["total"] = 1.2e-12
    return {"jitter_s": sources, "frequency_hz": frequency, "free_running": 2e-8 * (1e6 / frequency) ** 3,
            "isf_departure": 0.004, "pushing_ratio": 2.5}


def test_jitter_figures_are_in_their_units():
    figures = bench.jitter_figures(jitter_result())
    assert figures["jitter_ps"] == pytest.approx(1.2, rel=1e-6, abs=0)
    assert figures["jitter_fs_oscillator_tail"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert figures["jitter_fs_reference_buffer"] == pytest.approx(8.0, rel=1e-6, abs=0)
    assert figures["free_running_dbc_1mhz"] == pytest.approx(10 * math.log10(1e-8), abs=0.01)
    assert figures["isf_departure_pct"] == pytest.approx(0.4, rel=1e-6, abs=0)


def test_jitter_figures_without_a_source_fail():
    result = jitter_result()
    del result["jitter_s"]["pump"]
    with pytest.raises(KeyError):
        bench.jitter_figures(result)


# helper pump's curve

def test_helper_curve_takes_magnitudes_and_stops_at_the_rails():
    levels = [0.0, 0.9, 1.71]
    up = [1e-6, -150e-6, -151e-6]
    down = [150.8e-6, 150.3e-6, -2e-6]
    curve = bench.helper_curve(levels, up, levels, down)
    assert curve["vctrl_v"] == levels
    assert curve["up_a"] == pytest.approx([0.0, 150e-6, 151e-6], rel=1e-12, abs=0)
    assert curve["down_a"] == pytest.approx([150.8e-6, 150.3e-6, 0.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [{"down_levels": [0.0, 0.9, 1.7]}, {"up": [0.0, np.nan, 1e-4]},
                                    {"levels": [0.0, 1.0, 0.5], "down_levels": [0.0, 1.0, 0.5]},
                                    {"down": [1e-4, 1e-4]}])
def test_helper_curve_refuses_sweeps_that_do_not_match(change):
    values = {"levels": [0.0, 0.9, 1.71], "up": [0.0, -1e-4, -1e-4], "down_levels": [0.0, 0.9, 1.71],
              "down": [1e-4, 1e-4, 0.0], **change}
    with pytest.raises(bench.MeasurementError):
        bench.helper_curve(values["levels"], values["up"], values["down_levels"], values["down"])
