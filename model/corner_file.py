import json
import math
from dataclasses import MISSING, asdict, fields
from pathlib import Path

import numpy as np

from .corner import Corner


def load_corner(path):
    """A Corner from a JSON file whose keys are the Corner's fields; keys starting with '_' are notes."""
    data = json.loads(Path(path).read_text())
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a JSON object")
    data = {key: value for key, value in data.items() if not key.startswith("_")}
    names = {item.name for item in fields(Corner)}
    unknown = sorted(set(data) - names)
    if unknown:
        raise ValueError(f"{path}: unknown fields {unknown}")
    required = [item.name for item in fields(Corner)
                if item.default is MISSING and item.default_factory is MISSING]
    missing = [name for name in required if name not in data]
    if missing:
        raise ValueError(f"{path}: missing fields {missing}")
    for name, value in data.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}")
    data["tuning"] = {int(band): (points["vctrl_v"], points["frequency_hz"])
                      for band, points in data["tuning"].items()}
    data["detector_phase_s"] = np.asarray(data["detector_phase_s"], dtype=float)
    data["detector_charge_c"] = np.asarray(data["detector_charge_c"], dtype=float)
    return Corner(**data)


def corner_json(corner, note=None):
    data = asdict(corner)
    data["tuning"] = {str(band): {"vctrl_v": [float(v) for v in voltages], "frequency_hz": [float(f) for f in hz]}
                      for band, (voltages, hz) in sorted(corner.tuning.items())}
    data["detector_phase_s"] = [float(value) for value in corner.detector_phase_s]
    data["detector_charge_c"] = [float(value) for value in corner.detector_charge_c]
    if note:
        data = {"_note": note, **data}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}" for key, value in data.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"
