import ast
import math
import operator
import re

_operators = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}
_functions = {"int": int, "sqrt": math.sqrt, "max": max, "min": min, "abs": abs}
_suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_number = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


_pair = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")


class SizesError(ValueError):
    pass


def number(text):
    match = _number.match(text.strip())
    if not match:
        raise SizesError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _suffixes[match.group(2).lower()]
    return value


def evaluate(expression, names):
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError as error:
        raise SizesError(f"cannot parse {expression!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise SizesError(f"unknown name {node.id!r} in {expression!r}")
            return names[key]
        if isinstance(node, ast.BinOp) and type(node.op) in _operators:
            return _operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _operators:
            return _operators[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _functions:
            return _functions[node.func.id](*[walk(argument) for argument in node.args])
        raise SizesError(f"unsupported expression {expression!r}")

    return walk(tree)


def _value(text, names):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate(text[1:-1], names)
    if text.startswith("'") and text.endswith("'"):
        return evaluate(text[1:-1], names)
    try:
        return number(text)
    except SizesError:
        return evaluate(text, names)


def read(path):
    """Read the .param lines of a sizes file into a dict of floats, keys in lower case."""
    names = {}
    try:
        handle = open(path)
    except OSError as error:
        raise SizesError(f"cannot read sizes file {path}: {error.strerror}") from error
    with handle:
        lines = handle.read().splitlines()
    for number_, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if not stripped.lower().startswith(".param"):
            raise SizesError(f"{path}:{number_}: not a .param line: {stripped!r}")
        _param_line(stripped, f"{path}:{number_}", names)
    if not names:
        raise SizesError(f"{path}: no .param line")
    return names


def parameters(text, where="deck"):
    """The .param lines of a deck or board model, other lines left alone."""
    names = {}
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            _param_line(stripped, f"{where}:{number_}", names)
    return names


def _param_line(stripped, where, names):
    body = stripped[len(".param"):]
    pairs = _pair.findall(body)
    if not pairs or _pair.sub("", body).strip():
        raise SizesError(f"{where}: cannot read {stripped!r}")
    for key, text in pairs:
        names[key.lower()] = _value(text, names)
