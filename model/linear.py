import math

import numpy as np

from .blocks import Detector, Tuning, check_corner, finite

# loop gain window around the fitted gain, and the bandwidth limits
GAIN_WINDOW = (0.73, 1.0, 1.37)
BANDWIDTH_LIMITS_HZ = (3e6, 6e6)

GRID_HZ = np.logspace(1, 11, 4001)


def filter_impedance(s, r, c1, c2):
    """R in series with C1, in parallel with C2."""
    c_total = c1 + c2
    return (1 + s * r * c1) / (s * c_total * (1 + s * r * c1 * c2 / c_total))


def open_loop(frequency_hz, k, kvco, r, c1, c2, n=1):
    """K Z(s) Kvco / (N s), with K in A/rad and Kvco in rad/s/V."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return k * kvco * filter_impedance(s, r, c1, c2) / (n * s)


def closed_loop(frequency_hz, k, kvco, r, c1, c2, n=1):
    """Output phase over input phase referred to the input, so unity at DC."""
    gain = open_loop(frequency_hz, k, kvco, r, c1, c2, n)
    return gain / (1 + gain)


def second_order(k, kvco, r, c1, c2, n=1):
    """Damping and natural frequency (rad/s) of the loop without its high-frequency pole.

    wn^2 = K Kvco / (N (C1 + C2)) and zeta = R C1 wn / 2 ('A Monolithic 0.18 um 4GHz CMOS Frequency
    Synthesizer', section 3, with the filter's large capacitor here named C1 and its small one C2).
    """
    c_total = c1 + c2
    omega_n = math.sqrt(k * kvco / (n * c_total))
    return r * c1 * omega_n / 2, omega_n


def bisect_log(function, low, high, iterations=80):
    """Root of function between low and high, halving in log frequency; function(low) and (high) differ in sign."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError(f"no crossing between {low:g} and {high:g} Hz")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(k, kvco, r, c1, c2, n=1):
    for name, value in (("K", k), ("Kvco", kvco), ("R", r), ("C1", c1), ("C2", c2), ("N", n)):
        finite(name, value, positive=True)
    zeta, omega_n = second_order(k, kvco, r, c1, c2, n)

    def excess(f):
        return abs(open_loop(f, k, kvco, r, c1, c2, n)) - 1

    crossover = bisect_log(excess, GRID_HZ[0], GRID_HZ[-1])
    margin = 180 + math.degrees(np.angle(open_loop(crossover, k, kvco, r, c1, c2, n)))

    magnitude = np.abs(closed_loop(GRID_HZ, k, kvco, r, c1, c2, n))
    top = int(np.argmax(magnitude))
    low, high = GRID_HZ[max(top - 1, 0)], GRID_HZ[min(top + 1, GRID_HZ.size - 1)]
    # golden-section refinement of the peak in log frequency
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high ** (1 - ratio) * low ** ratio
        b = low ** (1 - ratio) * high ** ratio
        if abs(closed_loop(a, k, kvco, r, c1, c2, n)) >= abs(closed_loop(b, k, kvco, r, c1, c2, n)):
            high = b
        else:
            low = a
    peak = max(float(magnitude[top]), abs(closed_loop(math.sqrt(low * high), k, kvco, r, c1, c2, n)))

    below = np.flatnonzero(magnitude[top:] ** 2 < 0.5)
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the grid")
    edge = top + int(below[0])
    bandwidth = bisect_log(lambda f: abs(closed_loop(f, k, kvco, r, c1, c2, n)) ** 2 - 0.5,
                           GRID_HZ[edge - 1], GRID_HZ[edge])

    c_total = c1 + c2
    return {
        "damping": zeta,
        "natural_hz": omega_n / (2 * math.pi),
        "crossover_hz": crossover,
        "phase_margin_deg": margin,
        "bandwidth_hz": bandwidth,
        "peaking_db": max(0.0, 20 * math.log10(peak)),
        "zero_hz": 1 / (2 * math.pi * r * c1),
        "pole_hz": c_total / (2 * math.pi * r * c1 * c2),
    }


def charge_pump_linear(kv_hz_per_v, pump_a, n, r, c1, c2):
    """A divider loop with a tri-state PFD and pump: K = Icp / 2 pi."""
    figures = loop_figures(pump_a / (2 * math.pi), 2 * math.pi * kv_hz_per_v, r, c1, c2, n)
    figures["k_a_per_rad"] = pump_a / (2 * math.pi)
    return figures


def lock_band(corner, tuning=None):
    tuning = tuning or Tuning(corner)
    return tuning.search_band(corner.vsearch_v, corner.ratio * corner.reference_hz)


def sub_sampling_gain(corner, detector=None):
    """K in A/rad of tank phase from the characteristic's slope at the lock point, and the lock point (s).

    The slope is charge per reference cycle per second of phase error; a period of the tank is 2 pi rad.
    """
    detector = detector or Detector(corner)
    point, slope = detector.lock_point()
    tank_hz = corner.ratio * corner.reference_hz
    return -slope * corner.reference_hz / (2 * math.pi * tank_hz), point, slope


def vctrl_c2(corner):
    """C2 as the loop has it: the filter's own and the rest of the capacitance on VCTRL."""
    return corner.c2_f + corner.vctrl_capacitance_f


def linear(corner, gain=1.0, band=None):
    """The sub-sampling loop's linear figures at the lock point; gain scales the loop gain.

    This is the continuous-time loop with the capacitance on VCTRL; the sampling, the pulse's delay and the
    sampler's memory are in the discrete loop alone.
    """
    check_corner(corner)
    finite("gain", gain, positive=True)
    tuning = Tuning(corner)
    if band is None:
        band = lock_band(corner, tuning)
    target = corner.ratio * corner.reference_hz
    vctrl = tuning.lock_voltage(band, target)
    kv = tuning.kv(band, vctrl)
    if not kv < 0:
        raise ValueError(f"corner {corner.name}: Kv is {kv / 1e6:.1f} MHz/V at the lock voltage, not negative")
    k, point, slope = sub_sampling_gain(corner)

    # no divider in the sub-sampling path: N = 1
    figures = loop_figures(gain * k, 2 * math.pi * abs(kv), corner.r_ohm, corner.c1_f, vctrl_c2(corner), 1)
    figures.update({
        "gain": float(gain),
        "k_a_per_rad": float(k),
        "kv_hz_per_v": float(kv),
        "band": int(band),
        "lock_voltage_v": float(vctrl),
        "lock_phase_s": float(point),
        "slope_c_per_s": float(slope),
    })
    return figures


def least_margin(bandwidths_hz, limits_hz=BANDWIDTH_LIMITS_HZ):
    """Index of the bandwidth nearest to (or furthest outside) either limit."""
    low, high = limits_hz
    margins = [min(value - low, high - value) for value in bandwidths_hz]
    return int(np.argmin(margins))


def worst_of(table):
    """(bandwidth with the least margin, largest peaking) over rows of figures."""
    worst = least_margin([row["bandwidth_hz"] for row in table])
    return table[worst]["bandwidth_hz"], max(row["peaking_db"] for row in table)
