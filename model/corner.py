"""What the loop model takes from the block benches at one corner.

Signs follow the loop: Kv is negative (a higher VCTRL gives a lower frequency), a tank that is late at the
sampling instant has a positive phase error, and the pump's charge is positive when it raises VCTRL, so a
late tank draws a negative charge, VCTRL falls and the oscillator speeds up.
"""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Corner:
    name: str

    # loop filter at the corner: R in series with C1, both in parallel with C2
    r_ohm: float
    c1_f: float
    c2_f: float

    # oscillator: per band, VCTRL in volts (rising) and frequency in Hz, at least seven points over 0.4 to 1.3 V
    tuning: dict
    # differential tank amplitude (peak) at the lock point, volts
    amplitude_v: float

    # sub-sampling path: net charge into VCTRL per reference cycle against the tank's phase error in seconds,
    # over one whole VCO period, phase rising
    detector_phase_s: np.ndarray
    detector_charge_c: np.ndarray

    # helper loop: pump current (magnitude, amperes) and the delay of the divide-by-32 chain, seconds; a corner
    # without the delay (None) serves the lock alone, neither the search nor the helper loop
    helper_current_a: float
    divider_delay_s: float | None

    # search level and the preset's settling time constant at the first window, seconds
    vsearch_v: float
    preset_tau_s: float

    # capacitance on VCTRL besides the filter's (the varactors with the tank running, the pumps' outputs and
    # wire), farads, in parallel with C2
    vctrl_capacitance_f: float

    # the sampler's memory, in charge: each reference cycle keeps memory_decay of the carried charge and adds
    # memory_share of the change in the characteristic's charge since the cycle before, with the opposite sign
    memory_decay: float
    memory_share: float

    # the lock point moved to each end of the calibration's lock window, as
    # {"name", "vctrl_v", "amplitude_v", "vctrl_capacitance_f"}; empty in a corner measured for the lock alone
    lock_window: list

    reference_hz: float = 125e6
    ratio: int = 32
    extra: dict = field(default_factory=dict)

    # pump pulse, from the sampling instant; the hold half-cycle of the reference
    pulse_width_s: float = 4e-9
    # VCTRL and C1 at reset, before the preset
    vctrl_start_v: float = 0.0
    # current leaving VCTRL while both pumps are off (positive lowers VCTRL), amperes
    hold_leakage_a: float = 0.0
    # the helper pump's current magnitudes against VCTRL, as {"vctrl_v", "up_a", "down_a"} with VCTRL rising;
    # without it the current is helper_current_a at every level
    helper_curve: dict = field(default_factory=dict)
