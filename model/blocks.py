import bisect
import math
from dataclasses import fields

import numpy as np

from .corner import Corner

TUNING_POINTS_MIN = 7
TUNING_LOW_V = 0.4
TUNING_HIGH_V = 1.3
DETECTOR_POINTS_MIN = 16
SLOPE_FIT_SPAN_S = 1e-12
# the search keeps a band whose count does not exceed the target, so a band up to one count of the window
# (1 / COUNT_TARGET of the package) above the target is kept
SEARCH_RESOLUTION = 1 / 128


class LockPointError(ValueError):
    pass


def finite(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} is {value}, not positive")
    return float(value)


def check_corner(corner):
    """Refuse a corner with a missing, non-finite or non-physical figure."""
    if not isinstance(corner, Corner):
        raise TypeError(f"expected a Corner, got {type(corner).__name__}")
    for item in fields(corner):
        if getattr(corner, item.name, None) is None and item.name != "divider_delay_s":
            raise ValueError(f"corner {corner.name}: {item.name} is missing")
    for name in ("r_ohm", "c1_f", "c2_f", "amplitude_v", "helper_current_a", "preset_tau_s",
                 "reference_hz", "pulse_width_s"):
        finite(f"corner {corner.name}: {name}", getattr(corner, name), positive=True)
    for name in ("vsearch_v", "vctrl_start_v", "hold_leakage_a"):
        finite(f"corner {corner.name}: {name}", getattr(corner, name))
    if corner.divider_delay_s is not None:
        finite(f"corner {corner.name}: divider_delay_s", corner.divider_delay_s)
    check_vctrl_capacitance(f"corner {corner.name}", corner.vctrl_capacitance_f)
    check_helper_curve(corner)
    check_memory(corner)
    check_lock_window(corner)
    if not isinstance(corner.ratio, int) or corner.ratio <= 0:
        raise ValueError(f"corner {corner.name}: ratio is {corner.ratio!r}")
    if corner.pulse_width_s >= 1 / corner.reference_hz:
        raise ValueError(f"corner {corner.name}: the pulse is not shorter than a reference period")
    Tuning(corner)
    Detector(corner)


def check_vctrl_capacitance(label, value):
    if finite(f"{label}: vctrl_capacitance_f", value) < 0:
        raise ValueError(f"{label}: vctrl_capacitance_f is {value}, negative")


HELPER_CURVE_KEYS = ("vctrl_v", "up_a", "down_a")


def check_helper_curve(corner):
    curve = corner.helper_curve
    label = f"corner {corner.name}: helper_curve"
    if not isinstance(curve, dict):
        raise ValueError(f"{label} is not a table")
    if not curve:
        return
    if sorted(curve) != sorted(HELPER_CURVE_KEYS):
        raise ValueError(f"{label} does not hold exactly {HELPER_CURVE_KEYS}")
    columns = [np.asarray(curve[key], dtype=float) for key in HELPER_CURVE_KEYS]
    if any(column.ndim != 1 or column.size != columns[0].size for column in columns) or columns[0].size < 2:
        raise ValueError(f"{label}: the columns are not one list each of two points or more, of one length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise ValueError(f"{label}: a point is not finite")
    if np.any(np.diff(columns[0]) <= 0):
        raise ValueError(f"{label}: VCTRL is not rising")
    if np.any(columns[1] < 0) or np.any(columns[2] < 0):
        raise ValueError(f"{label}: a current magnitude is negative")


def check_memory(corner):
    decay = finite(f"corner {corner.name}: memory_decay", corner.memory_decay)
    share = finite(f"corner {corner.name}: memory_share", corner.memory_share)
    if not 0 <= decay < 1:
        raise ValueError(f"corner {corner.name}: memory_decay is {decay}, outside [0, 1)")
    if not 0 <= share < 1:
        raise ValueError(f"corner {corner.name}: memory_share is {share}, outside [0, 1)")


WINDOW_KEYS = ("name", "vctrl_v", "amplitude_v", "vctrl_capacitance_f")


def check_lock_window(corner):
    if not isinstance(corner.lock_window, list):
        raise ValueError(f"corner {corner.name}: lock_window is not a list")
    names = set()
    for point in corner.lock_window:
        if not isinstance(point, dict) or sorted(point) != sorted(WINDOW_KEYS):
            raise ValueError(f"corner {corner.name}: a lock window point does not hold exactly {WINDOW_KEYS}")
        name = point["name"]
        if not isinstance(name, str) or not name.isidentifier() or name in names:
            raise ValueError(f"corner {corner.name}: lock window point name {name!r} is not a new identifier")
        names.add(name)
        label = f"corner {corner.name}, lock window point {name}"
        finite(f"{label}: vctrl_v", point["vctrl_v"], positive=True)
        finite(f"{label}: amplitude_v", point["amplitude_v"], positive=True)
        check_vctrl_capacitance(label, point["vctrl_capacitance_f"])


class Tuning:
    """The oscillator's frequency per band against VCTRL, linear between measured points, flat beyond them."""

    def __init__(self, corner):
        if not isinstance(corner.tuning, dict) or not corner.tuning:
            raise ValueError(f"corner {corner.name}: the tuning table is empty")
        self.bands = {}
        for key, points in corner.tuning.items():
            band = int(key)
            if isinstance(points, dict):
                pairs = sorted((float(v), f) for v, f in points.items())
                voltages = [v for v, _ in pairs]
                frequencies = [f for _, f in pairs]
            else:
                voltages, frequencies = points
            voltages = np.asarray(voltages, dtype=float)
            frequencies = np.asarray(frequencies, dtype=float)
            label = f"corner {corner.name}, band {band}"
            if voltages.shape != frequencies.shape or voltages.ndim != 1:
                raise ValueError(f"{label}: VCTRL and frequency lists differ in length")
            if voltages.size < TUNING_POINTS_MIN:
                raise ValueError(f"{label}: {voltages.size} points, at least {TUNING_POINTS_MIN} needed")
            if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
                raise ValueError(f"{label}: a point is not finite")
            if np.any(np.diff(voltages) <= 0):
                raise ValueError(f"{label}: VCTRL is not rising")
            if voltages[0] > TUNING_LOW_V + 1e-9 or voltages[-1] < TUNING_HIGH_V - 1e-9:
                raise ValueError(f"{label}: the points do not span {TUNING_LOW_V} to {TUNING_HIGH_V} V")
            if np.any(frequencies <= 0):
                raise ValueError(f"{label}: a frequency is not positive")
            self.bands[band] = (voltages, frequencies)
        if sorted(self.bands) != list(range(len(self.bands))):
            raise ValueError(f"corner {corner.name}: bands must run from 0 without a gap")
        # plain lists make the scalar look-ups of the loop fast
        self.lists = {band: (list(v), list(f)) for band, (v, f) in self.bands.items()}

    def frequency(self, band, vctrl):
        voltages, frequencies = self.lists[band]
        if vctrl <= voltages[0]:
            return frequencies[0]
        if vctrl >= voltages[-1]:
            return frequencies[-1]
        index = bisect.bisect_right(voltages, vctrl)
        left, right = index - 1, index
        share = (vctrl - voltages[left]) / (voltages[right] - voltages[left])
        return frequencies[left] + share * (frequencies[right] - frequencies[left])

    def kv(self, band, vctrl, span=0.02):
        """Slope in Hz/V, a centred difference over +-span on the table."""
        return (self.frequency(band, vctrl + span) - self.frequency(band, vctrl - span)) / (2 * span)

    def lock_voltage(self, band, target_hz):
        voltages, frequencies = self.bands[band]
        for index in range(voltages.size - 1):
            low, high = sorted((frequencies[index], frequencies[index + 1]))
            if low <= target_hz <= high and frequencies[index] != frequencies[index + 1]:
                share = (target_hz - frequencies[index]) / (frequencies[index + 1] - frequencies[index])
                return float(voltages[index] + share * (voltages[index + 1] - voltages[index]))
        raise ValueError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz "
                         f"between {voltages[0]} and {voltages[-1]} V")

    def search_band(self, vsearch, target_hz):
        """The band the search ends on: the highest one not above the target by more than a count at VSEARCH,
        else the lowest."""
        limit = target_hz * (1 + SEARCH_RESOLUTION)
        below = [band for band in self.bands if self.frequency(band, vsearch) <= limit]
        return max(below) if below else min(self.bands)


class Detector:
    """The pump's net charge per reference cycle against the tank's phase error, periodic in one VCO period."""

    def __init__(self, corner):
        phase = np.asarray(corner.detector_phase_s, dtype=float)
        charge = np.asarray(corner.detector_charge_c, dtype=float)
        label = f"corner {corner.name}: detector characteristic"
        if phase.ndim != 1 or phase.shape != charge.shape:
            raise ValueError(f"{label}: phase and charge lists differ in length")
        if phase.size < DETECTOR_POINTS_MIN:
            raise ValueError(f"{label}: {phase.size} points, at least {DETECTOR_POINTS_MIN} needed")
        if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
            raise ValueError(f"{label}: a point is not finite")
        if np.any(np.diff(phase) <= 0):
            raise ValueError(f"{label}: the phase is not rising")
        self.period = 1.0 / (corner.ratio * corner.reference_hz)
        span = phase[-1] - phase[0]
        if span >= self.period * (1 + 1e-9):
            raise ValueError(f"{label}: spans {span * 1e12:.1f} ps, more than one VCO period")
        wrap_gap = self.period - span
        if wrap_gap > np.max(np.diff(phase)) * 1.01 + 1e-18:
            raise ValueError(f"{label}: spans {span * 1e12:.1f} ps, not a whole VCO period")
        if not np.any(charge != 0):
            raise ValueError(f"{label}: the charge is zero everywhere")
        self.phase = phase
        self.charge = charge

    def wrap(self, error):
        """Phase error folded into [-T/2, T/2)."""
        return (error + self.period / 2) % self.period - self.period / 2

    def __call__(self, error):
        return float(np.interp(error, self.phase, self.charge, period=self.period))

    def lock_point(self):
        """(phase, slope) at the zero crossing with negative slope nearest zero phase.

        A crossing more than a quarter period from zero is the tank's falling crossing, so the detector's
        sign is wrong and the loop would lock 180 degrees away from the instant that the lock rows measure.
        """
        phase = np.append(self.phase, self.phase[0] + self.period)
        charge = np.append(self.charge, self.charge[0])
        crossings = []
        for index in range(phase.size - 1):
            if charge[index] > 0 >= charge[index + 1] or charge[index] >= 0 > charge[index + 1]:
                if charge[index] == charge[index + 1]:
                    continue
                share = charge[index] / (charge[index] - charge[index + 1])
                crossings.append(self.wrap(phase[index] + share * (phase[index + 1] - phase[index])))
        if not crossings:
            raise LockPointError("the characteristic has no zero crossing with negative slope")
        point = min(crossings, key=abs)
        if abs(point) > self.period / 4:
            raise LockPointError(f"the only falling zero crossing is at {point * 1e12:.1f} ps, on the tank's "
                                 "falling crossing: the detector's sign is reversed")
        return float(point), self.slope(point)

    def slope(self, point, span=SLOPE_FIT_SPAN_S):
        """Least-squares slope of the points within +-span of point, with at least the two around it."""
        offsets = self.wrap(self.phase - point)
        near = np.abs(offsets) <= span
        if np.count_nonzero(near) < 2:
            near = np.zeros_like(near)
            below = offsets <= 0
            above = offsets > 0
            near[np.flatnonzero(below)[np.argmax(offsets[below])]] = True
            near[np.flatnonzero(above)[np.argmin(offsets[above])]] = True
        x = offsets[near]
        y = self.charge[near]
        return float(np.polyfit(x, y, 1)[0])

    def linear_limits(self, tolerance=0.2, step=0.05e-12):
        """Phase errors either side of the lock point where charge / (slope x offset) leaves 1 +- tolerance."""
        point, slope = self.lock_point()
        limits = []
        for direction in (-1, 1):
            offset = step
            while offset < self.period / 2:
                ratio = (self(point + direction * offset) - self(point)) / (slope * direction * offset)
                if abs(ratio - 1) > tolerance:
                    break
                offset += step
            limits.append(point + direction * (offset - step))
        return tuple(limits)
