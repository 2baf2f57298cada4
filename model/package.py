import ast
import operator
import re
from pathlib import Path

LOCALPARAM = re.compile(r"\blocalparam\s+int\s+(\w+)\s*=\s*([^;]*);")
LOCALPARAM_START = re.compile(r"\blocalparam\b")
SIZED = re.compile(r"(\d+)?'([dDhHbBoO])([0-9a-fA-F_]+)")
BASES = {"d": 10, "h": 16, "b": 2, "o": 8}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.floordiv,
             ast.Mod: operator.mod, ast.LShift: operator.lshift, ast.RShift: operator.rshift}


class MissingConstant(KeyError):
    pass


def parse_value(text, known=None):
    """An integer literal, or +, -, *, /, %, << and >> of literals and constants declared before it."""
    known = known or {}
    text = text.strip()
    if not text:
        raise ValueError("empty value")
    expression = SIZED.sub(lambda match: str(int(match.group(3).replace("_", ""), BASES[match.group(2).lower()])), text)
    expression = re.sub(r"\b\d[\d_]*\b", lambda match: match.group(0).replace("_", ""), expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"cannot read {text!r} as an integer expression") from None

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, int) and not isinstance(node.value, bool):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise ValueError(f"cannot read {text!r}: {node.id} is not declared before it")
            return known[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -evaluate(node.operand)
        raise ValueError(f"cannot read {text!r} as an integer expression")

    return evaluate(tree)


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
        package[name] = parse_value(value, package)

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
