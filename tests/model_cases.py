import dataclasses
from pathlib import Path

import numpy as np

from model import load_corner, read_package

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PACKAGE = ROOT / "rtl" / "lulsa_pkg.sv"


def synthetic(name="tt", **changes):
    corner = load_corner(CASES / f"model_synthetic_{name}.json")
    return dataclasses.replace(corner, **changes) if changes else corner


def package():
    return read_package(PACKAGE)


def reversed_detector(corner):
    return dataclasses.replace(corner, detector_charge_c=-np.asarray(corner.detector_charge_c))


def rising_tuning(corner):
    """The same bands with VCTRL reversed, so Kv > 0."""
    tuning = {band: (voltages, list(reversed(frequencies))) for band, (voltages, frequencies) in corner.tuning.items()}
    return dataclasses.replace(corner, tuning=tuning)
