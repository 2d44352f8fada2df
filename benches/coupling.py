# ---------------------------------------------------------------------------
# coupling.py   Extracted capacitance from VDD-referred nets into the core
# ---------------------------------------------------------------------------

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoatzin.netlist.tsense_core import SUPPLY_CHAINS, SUPPLY_SIDE  # noqa: E402

# Nets that Magic leaves unnamed, such as the resistor chains' inner nodes,
# cannot be sorted by side and are left out of the sums.
VICTIMS     = ("A", "B", "S", "VREF")
SCALE       = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE       = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)[a-z]*", re.I)

# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------


def base(node):
    """Net of a node: the piece suffix __* that rc extraction adds is dropped."""
    return node.split("__")[0].upper()


def supply_side(net):
    return net in SUPPLY_SIDE or net.startswith(SUPPLY_CHAINS)


def farads(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    unit = match[2].lower()
    return float(match[1]) * (1e6 if unit == "meg" else SCALE[unit])


def couplings(text):
    """Total capacitance between each pair of nets, from the C lines of a netlist."""
    joined = re.sub(r"\n\s*\+", " ", text)
    found = defaultdict(float)
    lines = 0
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line {line.strip()!r} has too few fields")
        value = words[3].split("=")[-1]
        first, second = sorted((base(words[1]), base(words[2])))
        if first != second:
            found[first, second] += farads(value)
        lines += 1
    if lines == 0:
        raise ValueError("the netlist holds no capacitor")
    return found


def into(found, victim):
    """Capacitance from every VDD-referred net into the victim net, in fF."""
    total = 0.0
    for (first, second), value in found.items():
        if first == victim and supply_side(second) or second == victim and supply_side(first):
            total += value
    return total * 1e15


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("coupling: SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        found = couplings(Path(netlist).read_text())
        nets = {net for pair in found for net in pair}
        missing = [victim for victim in VICTIMS if victim not in nets]
        if missing:
            raise ValueError(f"no capacitance on {', '.join(missing)}; is this the extracted netlist?")
    except (OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for victim in VICTIMS:
        print(f"{victim.lower()}_from_supply_ff = {into(found, victim):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
