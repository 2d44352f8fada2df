# ---------------------------------------------------------------------------
# tsense.py   Schematic netlist of the whole temperature sensor
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from hoatzin.netlist import tsense_core

MODELS = tsense_core.MODELS
PORTS  = ["VDD", "VSS", "EN", "OUT"]

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

# Pins after VDD and VSS; the last pin is the output, except for the
# transmission gate, whose pins are input, output, gate and inverted gate.
GATES = {
    "inv":    ("A", "Y"),
    "buffer": ("A", "Y"),
    "nor2":   ("A", "B", "Y"),
    "nor3":   ("A", "B", "C", "Y"),
    "tgate":  ("A", "Y", "C", "CB"),
}


def gate_lines(kind, size):
    pfet, nfet, length = size["pfet_w"], size["nfet_w"], size["l"]
    p = f"{MODELS['pfet']} w={number(pfet)} l={number(length)} m=1"
    n = f"{MODELS['nfet']} w={number(nfet)} l={number(length)} m=1"
    head = f".subckt tsense_{kind} VDD VSS {' '.join(GATES[kind])}"
    if kind in ("inv", "buffer"):
        body = [f"XP Y A VDD VDD {p}", f"XN Y A VSS VSS {n}"]
    elif kind == "nor2":
        body = [f"XPA M A VDD VDD {p}", f"XPB Y B M VDD {p}",
                f"XNA Y A VSS VSS {n}", f"XNB Y B VSS VSS {n}"]
    elif kind == "nor3":
        body = [f"XPA M1 A VDD VDD {p}", f"XPB M2 B M1 VDD {p}", f"XPC Y C M2 VDD {p}",
                f"XNA Y A VSS VSS {n}", f"XNB Y B VSS VSS {n}", f"XNC Y C VSS VSS {n}"]
    else:
        body = [f"XN Y C A VSS {n}", f"XP Y CB A VDD {p}"]
    return [head, *body, f".ends tsense_{kind}"]


# ---------------------------------------------------------------------------
# Parts
# ---------------------------------------------------------------------------

# MOS terminals are drain, gate, source, body; capacitors are plate and
# other plate; a gate lists its pins after VDD and VSS.
PARTS = {
    "ramp": {
        "ports": ("VDD", "VSS", "G", "VCP", "RESET", "RESETB", "RAMP"),
        "mos": {
            "MCH": ("PCH",  "G",      "VDD",  "VDD"),
            "MCC": ("PST",  "VCP",    "PCH",  "VDD"),
            "MSA": ("RAMP", "RESET",  "PST",  "VDD"),
            "MSB": ("VSS",  "RESETB", "PST",  "VDD"),
            "MSW": ("RAMP", "RESET",  "VSS",  "VSS"),
            "MDM": ("RAMP", "RESETB", "RAMP", "VSS"),
        },
        "caps": {"CR": ("RAMP", "VSS")},
        "gates": [],
    },
    "preamp": {
        "ports": ("VDD", "VSS", "G", "VCP", "INP", "INN", "OP", "ON", "NB"),
        "mos": {
            "MB1": ("PB",  "G",   "VDD", "VDD"),
            "MB2": ("NB",  "VCP", "PB",  "VDD"),
            "MB3": ("NB",  "NB",  "VSS", "VSS"),
            "MT":  ("TL",  "NB",  "VSS", "VSS"),
            "M1":  ("ON",  "INP", "TL",  "VSS"),
            "M2":  ("OP",  "INN", "TL",  "VSS"),
            "M3":  ("ON",  "ON",  "VDD", "VDD"),
            "M4":  ("OP",  "OP",  "VDD", "VDD"),
            "M5":  ("ON",  "OP",  "VDD", "VDD"),
            "M6":  ("OP",  "ON",  "VDD", "VDD"),
        },
        "caps": {},
        "gates": [],
    },
    "arm": {
        "ports": ("VDD", "VSS", "NB", "INP", "INN", "OUT"),
        "mos": {
            "MT": ("TA", "NB",  "VSS", "VSS"),
            "M1": ("D1", "INP", "TA",  "VSS"),
            "M2": ("D2", "INN", "TA",  "VSS"),
            "M3": ("D1", "D1",  "VDD", "VDD"),
            "M4": ("D2", "D1",  "VDD", "VDD"),
            "MC": ("D2", "D2",  "VDD", "VDD"),
            "M5": ("O2", "D2",  "VDD", "VDD"),
            "M6": ("O2", "NB",  "VSS", "VSS"),
        },
        "caps": {},
        "gates": [
            ("XA1", "inv", ("O2", "OUT")),
        ],
    },
    "strobe": {
        "ports": ("VDD", "VSS", "G", "ARM", "Q", "CLKB"),
        "mos": {
            "MB0": ("NB",  "G",   "VDD", "VDD"),
            "MB1": ("NB",  "NB",  "VSS", "VSS"),
            "MB2": ("PB",  "NB",  "VSS", "VSS"),
            "MB3": ("PB",  "PB",  "VDD", "VDD"),
            "H0":  ("H0",  "PB",  "VDD", "VDD"),
            "P0A": ("X0",  "RUN", "H0",  "VDD"),
            "P0B": ("X0",  "X4",  "H0",  "VDD"),
            "N0A": ("X0",  "RUN", "N0",  "VSS"),
            "N0B": ("N0",  "X4",  "F0",  "VSS"),
            "F0":  ("F0",  "NB",  "VSS", "VSS"),
            **{name: nets for stage in range(1, 5) for name, nets in (
                (f"H{stage}", (f"H{stage}", "PB", "VDD", "VDD")),
                (f"P{stage}", (f"X{stage}", f"X{stage - 1}", f"H{stage}", "VDD")),
                (f"N{stage}", (f"X{stage}", f"X{stage - 1}", f"F{stage}", "VSS")),
                (f"F{stage}", (f"F{stage}", "NB", "VSS", "VSS")))},
        },
        "caps": {"CNB": ("NB", "VSS"), "CPB": ("PB", "VDD")},
        "gates": [
            ("XARMB", "inv",    ("ARM", "ARMB")),
            ("XRUN",  "nor2",   ("ARMB", "Q", "RUN")),
            ("XY",    "inv",    ("X4", "Y")),
            ("XCLKB", "buffer", ("Y", "CLKB")),
        ],
    },
    "strongarm": {
        "ports": ("VDD", "VSS", "CLKB", "INP", "INN", "S"),
        "mos": {
            "MT": ("P",  "CLKB", "VDD", "VDD"),
            "M1": ("X1", "INP",  "P",   "VDD"),
            "M2": ("X2", "INN",  "P",   "VDD"),
            "M3": ("ON", "OP",   "X1",  "VDD"),
            "M4": ("OP", "ON",   "X2",  "VDD"),
            "M5": ("ON", "OP",   "VSS", "VSS"),
            "M6": ("OP", "ON",   "VSS", "VSS"),
            "R1": ("ON", "CLKB", "VSS", "VSS"),
            "R2": ("OP", "CLKB", "VSS", "VSS"),
            "R3": ("X1", "CLKB", "VSS", "VSS"),
            "R4": ("X2", "CLKB", "VSS", "VSS"),
        },
        "caps": {},
        "gates": [
            ("XSB", "inv",  ("OP", "SB")),
            ("XNB", "inv",  ("ON", "NB")),
            ("XNN", "inv",  ("NB", "NN")),
            ("XS",  "nor2", ("SB", "NN", "S")),
        ],
    },
    "logic": {
        "ports": ("VDD", "VSS", "G", "VCP", "EN", "S", "Q", "RESET", "RESETB", "OUT"),
        "mos": {
            "MD1": ("PD",  "G",   "VDD", "VDD"),
            "MD2": ("CD",  "VCP", "PD",  "VDD"),
            "MDS": ("CD",  "QB",  "VSS", "VSS"),
            "MDN": ("DET", "CD",  "VSS", "VSS"),
            "MDL": ("DET", "G",   "VDD", "VDD"),
        },
        "caps": {"CD": ("CD", "VSS")},
        "gates": [
            ("XENB", "inv",   ("EN", "ENB")),
            ("XQ",   "nor3",  ("DR", "ENB", "QB", "Q")),
            ("XQB",  "nor2",  ("S", "Q", "QB")),
            ("XQN",  "inv",   ("Q", "QN")),
            ("XDR",  "inv",   ("DET", "DR")),
            ("XRB",  "nor2",  ("Q", "ENB", "RESETB")),
            ("XR",   "inv",   ("RESETB", "RESET")),
            ("XT1",  "tgate", ("SF", "M", "QN", "Q")),
            ("XM",   "nor2",  ("M", "ENB", "MB")),
            ("XMF",  "inv",   ("MB", "MF")),
            ("XT2",  "tgate", ("MF", "M", "Q", "QN")),
            ("XT3",  "tgate", ("MB", "SS", "Q", "QN")),
            ("XSS",  "nor2",  ("SS", "ENB", "TQ")),
            ("XSF",  "inv",   ("TQ", "SF")),
            ("XT4",  "tgate", ("SF", "SS", "QN", "Q")),
            ("XO1",  "inv",   ("TQ", "TQB")),
            ("XO2",  "inv",   ("TQB", "OUT")),
        ],
    },
}

TOP = [
    ("xcore",   "tsense_core",      tuple(tsense_core.PORTS)),
    ("xramp",   "tsense_ramp",      ("VDD", "VSS", "G", "VCP", "RESET", "RESETB", "RAMP")),
    ("xpre",    "tsense_preamp",    ("VDD", "VSS", "G", "VCP", "RAMP", "VREF", "OP", "ON", "NB")),
    ("xarm",    "tsense_arm",       ("VDD", "VSS", "NB", "OP", "ON", "ARM")),
    ("xstrobe", "tsense_strobe",    ("VDD", "VSS", "G", "ARM", "Q", "CLKB")),
    ("xsa",     "tsense_strongarm", ("VDD", "VSS", "CLKB", "OP", "ON", "S")),
    ("xlogic",  "tsense_logic",     ("VDD", "VSS", "G", "VCP", "EN", "S", "Q", "RESET", "RESETB", "OUT")),
]

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------


def number(value):
    return f"{value:g}"


def load(path):
    with open(path, "rb") as handle:
        sizing = tomllib.load(handle)
    parts, gates = sizing.get("part"), sizing.get("gate")
    if not isinstance(parts, dict) or not isinstance(gates, dict):
        raise ValueError(f"{path}: needs [part.*] and [gate.*] tables")
    for part, topology in PARTS.items():
        devices = parts.get(part)
        if not isinstance(devices, dict):
            raise ValueError(f"{path}: no [part.{part}.*] devices")
        wanted = set(topology["mos"]) | set(topology["caps"])
        missing, unknown = sorted(wanted - set(devices)), sorted(set(devices) - wanted)
        if missing or unknown:
            raise ValueError(f"{path}: part {part} is missing {missing} and has unknown {unknown}")
    for kind in GATES:
        size = gates.get(kind)
        if not isinstance(size, dict) or any(not isinstance(size.get(key), (int, float)) or size[key] <= 0
                                             for key in ("pfet_w", "nfet_w", "l")):
            raise ValueError(f"{path}: [gate.{kind}] needs positive pfet_w, nfet_w and l")
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        raise ValueError(f"{path}: unknown parts {unknown}")
    return sizing


def mos_line(name, nets, size):
    if size.get("kind") not in ("nfet", "pfet"):
        raise ValueError(f"{name}: kind {size.get('kind')!r} is not a transistor")
    if size["w"] <= 0 or size["l"] <= 0 or int(size["units"]) < 1:
        raise ValueError(f"{name}: w, l and units must be positive")
    return (f"X{name} {' '.join(nets)} {MODELS[size['kind']]} "
            f"w={number(size['w'])} l={number(size['l'])} m={int(size['units'])}")


def cap_lines(name, nets, size):
    if size.get("kind") != "mim":
        raise ValueError(f"{name}: kind {size.get('kind')!r} is not a MIM capacitor")
    units = int(size.get("units", 1))
    if size["w"] <= 0 or size["l"] <= 0 or units < 1:
        raise ValueError(f"{name}: w, l and units must be positive")
    labels = [name] if units == 1 else [f"{name}_{index + 1}" for index in range(units)]
    return [f"X{label} {' '.join(nets)} {MODELS['mim']} w={number(size['w'])} l={number(size['l'])}"
            for label in labels]


def part_lines(part, topology, devices):
    out = [f".subckt tsense_{part} {' '.join(topology['ports'])}"]
    for name, nets in topology["mos"].items():
        out.append(mos_line(name, nets, devices[name]))
    for name, nets in topology["caps"].items():
        out += cap_lines(name, nets, devices[name])
    for name, kind, pins in topology["gates"]:
        if len(pins) != len(GATES[kind]):
            raise ValueError(f"{part}.{name}: {kind} takes {len(GATES[kind])} pins, not {len(pins)}")
        out.append(f"{name} VDD VSS {' '.join(pins)} tsense_{kind}")
    out.append(f".ends tsense_{part}")
    return out


def lines(core_devices, sizing):
    out = tsense_core.lines(core_devices)
    for kind in GATES:
        out += gate_lines(kind, sizing["gate"][kind])
    for part, topology in PARTS.items():
        out += part_lines(part, topology, sizing["part"][part])
    out.append(f".subckt tsense {' '.join(PORTS)}")
    for name, cell, nets in TOP:
        out.append(f"{name} {' '.join(nets)} {cell}")
    out.append(".ends tsense")
    return out


def write(core_path, sizing_path, netlist_path):
    text = "\n".join([
        f"* tsense: written by hoatzin.netlist.tsense from {core_path} and {sizing_path}",
        *lines(tsense_core.load(core_path), load(sizing_path)),
        "",
    ])
    netlist_path = Path(netlist_path)
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the tsense schematic netlist")
    parser.add_argument("core", help="sizing file of tsense_core")
    parser.add_argument("sizing", help="sizing file of the ramp, comparators, strobe and logic")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.core, arguments.sizing, arguments.netlist)
    except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"tsense: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
