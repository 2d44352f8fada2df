# ---------------------------------------------------------------------------
# tsense_core.py   Schematic netlist of the sensor's central cell
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

PORTS = ["VDD", "VSS", "VREF", "G", "VCP"]

MODELS = {
    "nfet":     "sky130_fd_pr__nfet_01v8",
    "pfet":     "sky130_fd_pr__pfet_01v8",
    "pcap":     "sky130_fd_pr__pfet_01v8",
    "xhigh_po": "sky130_fd_pr__res_xhigh_po_0p35",
    "mim":      "sky130_fd_pr__cap_mim_m3_1",
}

# ---------------------------------------------------------------------------
# Topology
# ---------------------------------------------------------------------------

# MOS terminals are drain, gate, source, body; a pcap is a pfet whose
# drain, source and body sit on its plate net.  The input pair's well sits
# on T, because a well on VDD couples the supply into A and B through the
# gate-to-body capacitance of a pair in weak inversion.
MOS = {
    "MN1":  ("A",   "A",   "VSS", "VSS"),
    "MN2":  ("B",   "A",   "S",   "VSS"),
    "MP1":  ("PA",  "G",   "VDD", "VDD"),
    "MP2":  ("PB",  "G",   "VDD", "VDD"),
    "MPC1": ("A",   "VCP", "PA",  "VDD"),
    "MPC2": ("B",   "VCP", "PB",  "VDD"),
    "MPB":  ("VCP", "VCP", "VDD", "VDD"),
    "MPX":  ("N",   "G",   "VDD", "VDD"),
    "MNX":  ("N",   "N",   "VSS", "VSS"),
    "MNB":  ("VCP", "N",   "VSS", "VSS"),
    "M0":   ("T",   "GF",  "VDD", "VDD"),
    "M1":   ("O1",  "A",   "T",   "T"),
    "M2":   ("O2",  "B",   "T",   "T"),
    "M3":   ("O1",  "O1",  "VSS", "VSS"),
    "M4":   ("O2",  "O2",  "VSS", "VSS"),
    "M5":   ("O3",  "O1",  "VSS", "VSS"),
    "M6":   ("G",   "O2",  "VSS", "VSS"),
    "M3B":  ("O3",  "O3",  "VDD", "VDD"),
    "M4B":  ("G",   "O3",  "VDD", "VDD"),
    "MD":   ("G",   "G",   "VDD", "VDD"),
    "MSU":  ("R",   "VSS", "VDD", "VDD"),
    "MSN":  ("R",   "N",   "VSS", "VSS"),
    "MK":   ("G",   "R",   "VSS", "VSS"),
    "MKA":  ("VDD", "R",   "A",   "VSS"),
    "MPR":  ("PR",  "G",   "VDD", "VDD"),
    "MPCR": ("VREF", "VCP", "PR", "VDD"),
    "MNR":  ("RB",  "RB",  "VSS", "VSS"),
}

CAPS = {
    "CCP":  ("VCP",  "VDD"),
    "CF":   ("GF",   "VDD"),
    "CB":   ("B",    "VSS"),
    "CREF": ("VREF", "VSS"),
}

# Resistor chains: first end, last end, body.
CHAINS = {
    "RP": ("S",    "VSS", "VSS"),
    "RR": ("VREF", "RB",  "VSS"),
    "RF": ("G",    "GF",  "VSS"),
}

# Nets that follow VDD, and the chains whose inner nets do; the tail node T
# follows the pair's gates and counts with the ground side.
SUPPLY_SIDE   = ("VDD", "G", "GF", "VCP", "PA", "PB", "PR", "O3")
SUPPLY_CHAINS = ("MSU_", "RF_")

# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------


def load(path):
    with open(path, "rb") as handle:
        sizing = tomllib.load(handle)
    devices = sizing.get("device")
    if not isinstance(devices, dict):
        raise ValueError(f"{path}: no [device.*] tables")
    wanted = set(MOS) | set(CAPS) | set(CHAINS)
    missing = sorted(wanted - set(devices))
    unknown = sorted(set(devices) - wanted)
    if missing or unknown:
        raise ValueError(f"{path}: missing devices {missing}, unknown devices {unknown}")
    return devices


def number(value):
    return f"{value:g}"


def chain_nets(name, size, first, last):
    segments = int(size["segments"])
    if segments < 1:
        raise ValueError(f"{name}: segments must be at least 1")
    return [first] + [f"{name}_{index}" for index in range(1, segments)] + [last]


def lines(devices):
    out = [f".subckt tsense_core {' '.join(PORTS)}"]

    for name, (drain, gate, source, body) in MOS.items():
        size = devices[name]
        if size["kind"] not in ("nfet", "pfet"):
            raise ValueError(f"{name}: kind {size['kind']!r} is not a transistor")
        if size["w"] <= 0 or size["l"] <= 0 or size["units"] < 1:
            raise ValueError(f"{name}: w, l and units must be positive")
        series = int(size.get("series", 1))
        if series < 1:
            raise ValueError(f"{name}: series must be at least 1")
        ends = [source] + [f"{name}_{index}" for index in range(1, series)] + [drain]
        for index in range(series):
            label = name if series == 1 else f"{name}_{index + 1}"
            out.append(f"X{label} {ends[index + 1]} {gate} {ends[index]} {body} {MODELS[size['kind']]} "
                       f"w={number(size['w'])} l={number(size['l'])} m={int(size['units'])}")

    for name, (plate, other) in CAPS.items():
        size = devices[name]
        if size["kind"] == "pcap":
            out.append(f"X{name} {other} {plate} {other} {other} {MODELS['pcap']} "
                       f"w={number(size['w'])} l={number(size['l'])} m={int(size['units'])}")
        elif size["kind"] == "mim":
            out.append(f"X{name} {plate} {other} {MODELS['mim']} w={number(size['w'])} l={number(size['l'])}")
        else:
            raise ValueError(f"{name}: kind {size['kind']!r} is not a capacitor")

    for name, (first, last, body) in CHAINS.items():
        size = devices[name]
        if size["kind"] != "xhigh_po":
            raise ValueError(f"{name}: kind {size['kind']!r} is not a resistor")
        nets = chain_nets(name, size, first, last)
        for index in range(len(nets) - 1):
            out.append(f"X{name}_{index + 1} {nets[index]} {nets[index + 1]} {body} {MODELS['xhigh_po']} "
                       f"l={number(size['length'])}")

    out.append(".ends tsense_core")
    return out


def write(sizing_path, netlist_path):
    text = "\n".join([
        "* tsense_core: written by hoatzin.netlist.tsense_core from " + str(sizing_path),
        *lines(load(sizing_path)),
        "",
    ])
    netlist_path = Path(netlist_path)
    netlist_path.parent.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the tsense_core schematic netlist")
    parser.add_argument("sizing")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.sizing, arguments.netlist)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tsense_core: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
