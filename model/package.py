import re
from pathlib import Path

LOCALPARAM = re.compile(r"\blocalparam\s+int\s+(\w+)\s*=\s*([^;]*);")
LOCALPARAM_START = re.compile(r"\blocalparam\b")
DECIMAL = re.compile(r"^\d[\d_]*$")
SIZED = re.compile(r"^(\d+)?'([dhbo])([0-9a-fA-F_]+)$")
BASES = {"d": 10, "h": 16, "b": 2, "o": 8}


class MissingConstant(KeyError):
    pass


def parse_value(text):
    text = text.strip()
    if DECIMAL.match(text):
        return int(text.replace("_", ""))
    sized = SIZED.match(text)
    if sized:
        return int(sized.group(3).replace("_", ""), BASES[sized.group(2)])
    raise ValueError(f"cannot read {text!r} as an integer literal")


def read_package(path):
    """Every `localparam int NAME = VALUE;` of a SystemVerilog package, as {NAME: int}."""
    source = Path(path).read_text()
    code = re.sub(r"//[^\n]*", "", source)
    code = re.sub(r"/\*.*?\*/", "", code, flags=re.S)

    package = {}
    for statement in code.split(";"):
        if not LOCALPARAM_START.search(statement):
            continue
        match = LOCALPARAM.search(statement + ";")
        if not match:
            raise ValueError(f"{path}: cannot read the declaration {statement.strip()!r}")
        name, value = match.groups()
        if name in package:
            raise ValueError(f"{path}: {name} is declared twice")
        package[name] = parse_value(value)

    if not package:
        raise ValueError(f"{path}: no localparam int found")
    return package


def constant(package, name):
    if name not in package:
        raise MissingConstant(f"the package has no {name}")
    value = package[name]
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} is {value!r}, not an integer")
    return value
