import math
import re
from collections import Counter
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"

# layout area over drawn area, by kind of device: wells, taps, guard rings, spacing and local wiring for
# transistors; the top plate's enclosure and spacing for MIM; heads, contacts and spacing for poly resistors
LAYOUT_FACTORS = {"mos": 4.0, "mim": 1.3, "resistor": 3.0}
# a contacted source or drain strip, one more than the fingers; w is the total width
MOS_DIFFUSION_UM = 0.5
RESISTOR_WIDTH = re.compile(r"_(\d+)p(\d+)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def number(text, where):
    if not NUMBER.match(text):
        raise ValueError(f"{where}: cannot read {text!r} as a plain number of microns")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: {text} is not a positive size")
    return value


def device_kind(model):
    name = model[len(KIT_PREFIX):]
    if "fet" in name:
        return "mos"
    if name.startswith("cap_mim"):
        return "mim"
    if name.startswith("res_"):
        return "resistor"
    raise ValueError(f"no layout rule for the kit device {model}")


def drawn_um2(model, parameters, where):
    kind = device_kind(model)
    count = number(parameters.get("m", "1"), where)
    if kind == "resistor" and "w" not in parameters:
        width = RESISTOR_WIDTH.search(model)
        if not width:
            raise ValueError(f"{where}: {model} has no width")
        parameters = {**parameters, "w": f"{width.group(1)}.{width.group(2)}"}
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"{where}: {model} has no {key}")
    w = number(parameters["w"], where)
    length = number(parameters["l"], where)
    if kind == "mos":
        fingers = number(parameters.get("nf", "1"), where)
        if fingers != int(fingers):
            raise ValueError(f"{where}: nf={parameters['nf']} is not a whole number")
        return kind, count * (w / fingers) * (fingers * length + (fingers + 1) * MOS_DIFFUSION_UM)
    return kind, count * w * length


def read_netlists(paths):
    """{subcircuit: (Counter of drawn um2 by kind, Counter of instances of other subcircuits)}; '' holds the
    lines outside every subcircuit."""
    cells = {"": (Counter(), Counter())}
    for path in paths:
        current = ""
        for number_, line in enumerate(logical_lines(Path(path).read_text()), 1):
            where = f"{path}, statement {number_}"
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                if current:
                    raise ValueError(f"{where}: .subckt inside {current}")
                current = words[1].lower()
                if current in cells:
                    raise ValueError(f"{where}: {current} is defined twice")
                cells[current] = (Counter(), Counter())
                continue
            if first == ".ends":
                current = ""
                continue
            if not first.startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1].lower()
            areas, instances = cells[current]
            if model.startswith(KIT_PREFIX):
                kind, area = drawn_um2(model, parameters, where)
                areas[kind] += area
            else:
                if "m" in parameters:
                    raise ValueError(f"{where}: m= on the subcircuit {model}")
                instances[model] += 1
        if current:
            raise ValueError(f"{path}: {current} has no .ends")
    return cells


def flatten(cells, name, stack=()):
    if name not in cells:
        raise ValueError(f"subcircuit {name} is used but not defined in the netlists given")
    if name in stack:
        raise ValueError(f"subcircuit {name} contains itself")
    areas, instances = cells[name]
    total = Counter(areas)
    for child, count in instances.items():
        for kind, area in flatten(cells, child, stack + (name,)).items():
            total[kind] += count * area
    return total


def area_mm2(netlist_paths, coil_mm2):
    """Estimated layout area of the top cells of the netlists, plus the coil; returns (total, table by kind)."""
    if not netlist_paths:
        raise ValueError("no netlist given")
    if not math.isfinite(coil_mm2) or coil_mm2 < 0:
        raise ValueError(f"coil area {coil_mm2} mm2")
    cells = read_netlists(netlist_paths)
    used = {child for _, instances in cells.values() for child in instances}
    roots = [name for name in cells if name and name not in used] + [""]
    drawn = Counter()
    for root in roots:
        drawn.update(flatten(cells, root))
    if not drawn:
        raise ValueError("the netlists hold no kit device")

    table = {}
    for kind, factor in LAYOUT_FACTORS.items():
        area = drawn.get(kind, 0.0) * 1e-6
        table[kind] = {"drawn_mm2": area, "factor": factor, "layout_mm2": area * factor}
    table["coil"] = {"drawn_mm2": coil_mm2, "factor": 1.0, "layout_mm2": coil_mm2}
    table["roots"] = sorted(name for name in roots if name)
    total = sum(row["layout_mm2"] for kind, row in table.items() if kind != "roots")
    return total, table
