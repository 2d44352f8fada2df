# ---------------------------------------------------------------------------
# xhigh_po.py   xhigh_po copy with the card's temperature law
# ---------------------------------------------------------------------------

import argparse
import ast
import operator
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hoatzin.files import write_whole

KITS      = ("sky130A",)
BODY      = "sky130_fd_pr__res_xhigh_po"
WRAPPER   = "sky130_fd_pr__res_xhigh_po_0p35"
COPY      = "hoatzin_xhigh_po_tc"
RS        = "sw_sky130_fd_pr__res_xhigh_po_rs"
REFERENCE = 27.0    # ngspice refers instance coefficients to the circuit's tnom

FILES = {
    "body":    "continuous/models_resistors.spice",
    "wrapper": "rescap/sky130_fd_pr__model__res.model.spice",
    "sheet":   "continuous/parameters_res_nom.spice",
}


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Law:
    """The card's R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2) at the typical sheet."""
    tc1:  float
    tc2:  float
    tnom: float

    def factor(self, celsius):
        step = celsius - self.tnom
        return 1 + self.tc1 * step + self.tc2 * step * step

    def ratio(self, celsius, reference=REFERENCE):
        return self.factor(celsius) / self.factor(reference)


@dataclass(frozen=True)
class Card:
    subckt:  str    # the kit's body subcircuit, as written
    wrapper: str    # the kit's 0p35 subcircuit, as written
    body:    str    # the body instance with its continuation lines
    tc1:     str    # expressions of the body's .model card
    tc2:     str
    tnom:    float
    sheet:   float  # typical ohms per square


# ---------------------------------------------------------------------------
# Kit text
# ---------------------------------------------------------------------------


def combined(kit, pdk_root=None):
    if kit not in KITS:
        raise ModelError(f"unknown kit {kit}; known: {', '.join(KITS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    return Path(root) / kit / "libs.tech" / "combined"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: unreadable ({error.strerror})") from None


def subcircuit(text, name, path):
    found = re.findall(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text)
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} definitions of {name}, not one")
    return found[0]


def one(pattern, text, what, path):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} {what}, not one")
    return found[0]


def number(text, names=None):
    """Value of a plain arithmetic expression in numbers and the given names."""
    names = names or {}
    apply = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in apply:
            return apply[type(node.op)](walk(node.left), walk(node.right))
        raise ModelError(f"expression {text!r} is not plain arithmetic")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise ModelError(f"expression {text!r} is not plain arithmetic") from None


def card(kit="sky130A", pdk_root=None):
    folder = combined(kit, pdk_root)
    paths = {key: folder / name for key, name in FILES.items()}
    text = {key: read(path) for key, path in paths.items()}

    subckt = subcircuit(text["body"], BODY, paths["body"])
    wrapper = subcircuit(text["wrapper"], WRAPPER, paths["wrapper"])
    body = one(r"(?ms)^rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{.*?\}[ \t]*$(?!\n\+)", subckt,
               "body instances rbody t1 t2 resbody r = {...}", paths["body"])
    tc1, tc2, tnom = one(r"(?m)^\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^}]*)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$",
                         subckt, ".model resbody r tc1 = {...} tc2 = ... tnom = ... cards", paths["body"])
    one(rf"(?m)^x0\s+r0\s+r1\s+sub\s+{BODY}\s", wrapper, f"instances of {BODY}", paths["wrapper"])
    sheet = one(rf"(?m)^\.param\s+{RS}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*", text["sheet"],
                f"typical values of {RS}", paths["sheet"])
    try:
        return Card(subckt, wrapper, body, tc1.strip(), tc2, float(tnom), float(sheet))
    except ValueError:
        raise ModelError(f"{paths['body']}: tnom {tnom!r} or {paths['sheet']}: sheet {sheet!r} is not a number") from None


def law(kit="sky130A", pdk_root=None):
    found = card(kit, pdk_root)
    tc1 = number(found.tc1, {RS: found.sheet})
    tc2 = number(found.tc2, {RS: found.sheet})
    return Law(tc1, tc2, found.tnom)


# ---------------------------------------------------------------------------
# Copy
# ---------------------------------------------------------------------------


def copy(found):
    """The body subcircuit renamed, with the card's law on its body line,
    and the kit's 0p35 subcircuit pointed at it.

    ngspice keeps the first of two subcircuits of one name but its numparam
    keeps the last one's parameter list, so a second body with local .param
    lines breaks every instance. The body is therefore renamed, and only the
    wrapper, whose parameters match the kit's, is defined twice.
    """
    step = f"{REFERENCE - found.tnom:g}"
    tc1, tc2 = f"({found.tc1})", f"({found.tc2})"
    scale = f"(1+{tc1}*{step}+{tc2}*{step}*{step})"
    first = f"({tc1}+2*{tc2}*{step})/{scale}"
    second = f"{tc2}/{scale}"

    head, expression = found.body.split("{", 1)
    inner = expression.rstrip()[:-1].rstrip()
    line = f"{head}{{{scale}*({inner})}} tc1 = {{{first}}} tc2 = {{{second}}}"
    subckt = found.subckt.replace(found.body, line)
    subckt = re.sub(rf"(?m)^(\.subckt\s+){BODY}(\s)", rf"\g<1>{COPY}\g<2>", subckt)
    subckt = re.sub(rf"(?m)^(\.ends\s+){BODY}(\s*)$", rf"\g<1>{COPY}\g<2>", subckt)
    wrapper = re.sub(rf"(?m)^(x0\s+r0\s+r1\s+sub\s+){BODY}(\s)", rf"\g<1>{COPY}\g<2>", found.wrapper)
    return subckt, wrapper


def render(found, kit, command):
    subckt, wrapper = copy(found)
    rows = ["* ---------------------------------------------------------------------------",
            "* xhigh_po_tc.spice   xhigh_po with the card's tc1 and tc2 on its body",
            "* ---------------------------------------------------------------------------",
            "* Generated by hoatzin.models.xhigh_po from the kit's own files; do not edit.",
            f"* Command: {command}",
            f"* Kit: {kit}, {FILES['body']} and {FILES['wrapper']}.",
            f"* The card's law about {found.tnom:g} C is a factor on r and coefficients about",
            f"* {REFERENCE:g} C, the circuit's tnom, to which ngspice refers an instance's tc1",
            "* and tc2. The heads keep their own card, whose law ngspice applies.",
            "* Include this file before the kit's library.",
            "",
            subckt,
            "",
            wrapper,
            ""]
    return "\n".join(rows)


def write(out, kit="sky130A", pdk_root=None, command=""):
    found = card(kit, pdk_root)
    text = render(found, kit, command)
    return write_whole(out, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the xhigh_po copy with the card's temperature law")
    parser.add_argument("out", help="model file to write")
    parser.add_argument("--kit", default="sky130A", help="kit folder under PDK_ROOT")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    try:
        write(arguments.out, arguments.kit, command="python -m hoatzin.models.xhigh_po " + " ".join(words))
    except (ModelError, OSError) as error:
        print(f"xhigh_po: {error}", file=sys.stderr)
        return 1
    print(f"xhigh_po: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
