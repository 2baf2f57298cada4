import dataclasses
import math

import numpy as np

from .blocks import Tuning, finite
from .linear import BANDWIDTH_LIMITS_HZ, GAIN_WINDOW, bisect_log, linear, lock_band, worst_of
from .sequence import step_response

STEP_S = 0.1e-12
RESPONSE_CYCLES = 1024


def scaled(corner, gain):
    return dataclasses.replace(corner, detector_charge_c=gain * np.asarray(corner.detector_charge_c))


def discrete_impulse(corner, gain=1.0, cycles=RESPONSE_CYCLES):
    """Impulse response of tank phase to reference phase, one sample a reference cycle, from a small step."""
    finite("gain", gain, positive=True)
    errors = step_response(scaled(corner, gain), STEP_S, cycles, relative=True)
    followed = 1 + errors / STEP_S
    return np.diff(followed, prepend=0.0)


def transfer(impulse, frequency_hz, reference_hz):
    samples = np.arange(impulse.size)
    z = np.exp(-2j * np.pi * np.outer(np.atleast_1d(frequency_hz), samples) / reference_hz)
    return z @ impulse


def discrete_figures(corner, gain=1.0):
    """-3 dB bandwidth and peaking of the discrete-time loop, pulses and sampling included."""
    impulse = discrete_impulse(corner, gain)
    grid = np.logspace(4, math.log10(corner.reference_hz / 2), 400)
    magnitude = np.abs(transfer(impulse, grid, corner.reference_hz))
    top = int(np.argmax(magnitude))
    below = np.flatnonzero(magnitude[top:] ** 2 < 0.5)
    if below.size == 0:
        raise ValueError("the discrete loop does not fall 3 dB below the reference's Nyquist frequency")
    edge = top + int(below[0])

    def excess(f):
        return abs(transfer(impulse, f, corner.reference_hz)[0]) ** 2 - 0.5

    bandwidth = bisect_log(excess, grid[edge - 1], grid[edge], iterations=40)
    fine = np.geomspace(grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)], 200)
    peak = max(magnitude[top], np.max(np.abs(transfer(impulse, fine, corner.reference_hz))))
    return {"gain": gain, "bandwidth_hz": bandwidth, "peaking_db": max(0.0, 20 * math.log10(peak))}


def centred_gain(corner, limits_hz=BANDWIDTH_LIMITS_HZ, window=GAIN_WINDOW):
    """Scale of the fitted loop gain that leaves equal bandwidth margins at both ends of the gain window."""
    low, high = limits_hz

    def imbalance(scale):
        lower = linear(corner, window[0] * scale)["bandwidth_hz"] - low
        upper = high - linear(corner, window[-1] * scale)["bandwidth_hz"]
        return lower - upper

    return bisect_log(imbalance, 0.05, 20.0, iterations=50)


GAIN_CASES = dict(zip(("low_gain", "fitted", "high_gain"), GAIN_WINDOW))


def window_corner(corner, point):
    """The corner locked at one end of its lock window: the band that the search ends on, alone and moved in
    frequency so that it meets the target at the point's VCTRL, with the tank's amplitude (which scales the
    detector's charge) and the capacitance on VCTRL measured there."""
    tuning = Tuning(corner)
    band = lock_band(corner, tuning)
    voltages, frequencies = tuning.bands[band]
    offset = corner.ratio * corner.reference_hz - tuning.frequency(band, point["vctrl_v"])
    scale = point["amplitude_v"] / corner.amplitude_v
    return dataclasses.replace(
        corner, name=f"{corner.name} {point['name']}", tuning={0: (voltages.tolist(), (frequencies + offset).tolist())},
        amplitude_v=point["amplitude_v"], detector_charge_c=scale * np.asarray(corner.detector_charge_c),
        vctrl_capacitance_f=point["vctrl_capacitance_f"], lock_window=[])


def loop_cases(corner):
    """(name, corner, gain) of every case that the bandwidth and peaking rows take: the gain window around the
    fitted gain at the lock point, and each end of the lock window at the fitted gain."""
    if not corner.lock_window:
        raise ValueError(f"corner {corner.name} has no lock window, so the rows' spread cannot be taken")
    cases = [(name, corner, gain) for name, gain in GAIN_CASES.items()]
    cases += [(point["name"], window_corner(corner, point), 1.0) for point in corner.lock_window]
    return cases


def case_figures(name, corner, gain):
    continuous = linear(corner, gain)
    discrete = discrete_figures(corner, gain)
    return {
        "case": name,
        "gain": gain,
        "kv_hz_per_v": continuous["kv_hz_per_v"],
        "k_a_per_rad": continuous["k_a_per_rad"],
        "lock_voltage_v": continuous["lock_voltage_v"],
        "bandwidth_hz": discrete["bandwidth_hz"],
        "peaking_db": discrete["peaking_db"],
        "linear_bandwidth_hz": continuous["bandwidth_hz"],
        "linear_peaking_db": continuous["peaking_db"],
        "phase_margin_deg": continuous["phase_margin_deg"],
    }


def bandwidth_and_peaking(corner):
    """The rows' bandwidth (the one with the least margin inside the limits) and peaking (the largest), both
    from the discrete loop, over every case, and the table of cases."""
    table = [case_figures(*case) for case in loop_cases(corner)]
    return (*worst_of(table), table)


def linear_worst(table):
    """The same worst cases taken from the linear loop."""
    return worst_of([{"bandwidth_hz": row["linear_bandwidth_hz"], "peaking_db": row["linear_peaking_db"]}
                     for row in table])
