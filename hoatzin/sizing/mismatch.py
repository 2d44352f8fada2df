# ---------------------------------------------------------------------------
# mismatch.py   Threshold and offset sigma from the kit's models
# ---------------------------------------------------------------------------

import ast
import functools
import math
import re
from pathlib import Path

from hoatzin.lut.table import MODELS, model_library

GLOBAL = "continuous/models_global.spice"
FET    = "continuous/models_fet.spice"

# one sigma of mismatch alone: corners off, switches on, one unit draw
CORNER    = "sw_vth0_"
SWITCHES  = {"mismatch_factor": 1.0, "mc_mm_switch": 1.0, "mult": 1.0}
FUNCTIONS = {"agauss": lambda *_: 1.0, "sqrt": math.sqrt}

KEYS      = ("delvto", "swx_vth")
NODES     = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant,
             ast.Add, ast.Sub, ast.Mult, ast.Div, ast.UAdd, ast.USub)
CONSTANT  = re.compile(r"(?m)^(?:\+|\.param)\s*(sw_mm_\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(?:;|$)")
SUBCKT    = re.compile(r"(?ms)^\.subckt\s+(\S+)\s.*?^\.ends\b")


class MismatchError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Kit text
# ---------------------------------------------------------------------------


def read(path):
    try:
        return path.read_text().lower()
    except OSError as error:
        raise MismatchError(f"{path}: unreadable ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MismatchError(f"{path}: unreadable (not text)") from None


@functools.lru_cache(maxsize=None)
def kit(folder):
    """Matching constants and each subcircuit's uncommented delvto and swx_vth."""
    constants = {name: float(value) for name, value in CONSTANT.findall(read(folder / GLOBAL))}

    subcircuits = {}
    for match in SUBCKT.finditer(read(folder / FET)):
        found = {key: [] for key in KEYS}
        for line in match[0].splitlines():
            if line.lstrip().startswith("*"):
                continue
            for key in KEYS:
                found[key] += re.findall(rf"\b{key}\s*=\s*\{{([^{{}}]*)\}}", line)
        subcircuits[match[1]] = found
    return constants, subcircuits


def single(found, key, name, path):
    if len(found[key]) != 1:
        raise MismatchError(f"{path}: {len(found[key])} uncommented {key} in {name}, not one")
    return found[key][0]


def evaluate(expression, names, where):
    """A kit expression as a positive finite number, in names and FUNCTIONS only."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise MismatchError(f"{where}: {expression!r} is not plain arithmetic") from None

    values = dict(names)
    for node in ast.walk(tree):
        if isinstance(node, ast.Name) and node.id.startswith(CORNER):
            values[node.id] = 0.0
        elif isinstance(node, ast.Name) and node.id not in names and node.id not in FUNCTIONS:
            raise MismatchError(f"{where} names unknown symbol {node.id}")
        elif isinstance(node, ast.Call) and (not isinstance(node.func, ast.Name) or node.func.id not in FUNCTIONS
                                             or node.keywords):
            raise MismatchError(f"{where}: {ast.unparse(node.func)} is not a known function")
        elif isinstance(node, ast.Constant) and type(node.value) not in (int, float):
            raise MismatchError(f"{where}: {node.value!r} is not a number")
        elif not isinstance(node, NODES):
            raise MismatchError(f"{where}: {expression!r} is not plain arithmetic")

    try:
        value = eval(compile(tree, where, "eval"), {"__builtins__": {}}, {**values, **FUNCTIONS})
    except (ArithmeticError, ValueError, TypeError) as error:
        raise MismatchError(f"{where}: {expression!r} fails ({error})") from None
    if type(value) not in (int, float) or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{where} gives {value!r}, not a positive finite number")
    return float(value)


# ---------------------------------------------------------------------------
# Sigmas
# ---------------------------------------------------------------------------


# Pass the drawn width of one instance and do not divide by its fingers: the
# kit draws one AGAUSS per subcircuit instance and ngspice's m= never reaches
# mult, so all the fingers of an instance written with m= share one draw.
def threshold_sigma(kind, w, l, models=None):
    """One sigma of an instance's threshold shift in volts; w and l in um."""
    if kind not in MODELS:
        raise MismatchError(f"unknown device kind {kind!r}; known: {', '.join(MODELS)}")
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise MismatchError(f"{kind} of w {w!r} l {l!r} um: sizes must be positive")

    folder = Path(models if models is not None else model_library()).parent
    constants, subcircuits = kit(folder)
    name, path = MODELS[kind], folder / FET
    if name not in subcircuits:
        raise MismatchError(f"{path}: no subcircuit {name}")

    names = {**constants, **SWITCHES, "w": float(w), "l": float(l)}
    delvto = single(subcircuits[name], "delvto", name, path)
    if re.search(r"\bswx_vth\b", delvto):
        swx_vth = single(subcircuits[name], "swx_vth", name, path)
        names["swx_vth"] = evaluate(swx_vth, names, f"{path}: {name} swx_vth")
    return evaluate(delvto, names, f"{path}: {name} delvto")


def offset_sigma(terms, models=None):
    """Input-referred offset sigma in volts of matched pairs given as
    (kind, w, l, weight); the weight refers a pair's threshold to the input."""
    total = 0.0
    for kind, w, l, weight in terms:
        if not (math.isfinite(weight) and weight >= 0):
            raise MismatchError(f"{kind} of w {w!r} l {l!r} um: weight {weight!r} must be finite and not negative")
        total += (math.sqrt(2) * weight * threshold_sigma(kind, w, l, models)) ** 2
    return math.sqrt(total)
