# ---------------------------------------------------------------------------
# tsense_core.py   Floorplan of the central cell: groups, order, nets
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from hoatzin.layout.floorplan import Floorplan
from hoatzin.netlist import tsense_core as N

TOP    = "tsense_core"
PROBES = ["A", "B", "S", "RB", "R"]

# quiet nets are routed first and kept apart from the supply side; the mirror's
# gate and cascode sources keep apart from the ground side as well
QUIET  = ("A", "B", "S", "VREF")
MIRROR = ("G", "PA", "PB", "PR")
APART  = [("quiet", "supply"), ("quiet", "mirror"), ("mirror", "ground")]
ORDER  = list(QUIET) + ["RB", "T", "O1", "O2", "O3", "N", "R", "G", "GF", "VCP", "PA", "PB", "PR"]

RATIO   = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
WIDTHS  = range(30000, 70001, 2500)

# ---------------------------------------------------------------------------
# Groups
# ---------------------------------------------------------------------------


def classes():
    found = {net: "supply" for net in N.SUPPLY_SIDE}
    found.update({net: "quiet" for net in QUIET})
    found.update({net: "mirror" for net in MIRROR})
    return found


def terminals(name):
    return N.MOS[name][:3]


def groups(plan, devices):
    """The island's bands, the column's groups in order, and each MIM with its band."""
    used = set()

    def size(name):
        used.add(name)
        return devices[name]["w"], devices[name]["l"]

    def row(name, kind, pattern, members, body=None):
        sizes = {size(member) for member in members.values()}
        if len(sizes) != 1:
            raise ValueError(f"{name}: {', '.join(members.values())} differ in size and cannot share a row")
        return plan.row(name, kind, *sizes.pop(), pattern,
                        {code: terminals(member) for code, member in members.items()}, body)

    def lone(name, kind):
        return row(name, kind, "A" * int(devices[name]["units"]), {"A": name})

    def chain(name):
        first, last, _ = N.CHAINS[name]
        used.add(name)
        return plan.resistor(name, devices[name]["length"], int(devices[name]["segments"]),
                             N.chain_nets(name, devices[name], first, last))

    def pcap(name, per_row):
        plate, other = N.CAPS[name]
        units = int(devices[name]["units"])
        return [plan.mos(f"{name}{index}", "pfet", *size(name), [plate] * count, [other] * (count + 1))
                for index, count in enumerate(split(units, per_row))]

    def series(name, per_row):
        drain, gate, source, body = N.MOS[name]
        count = int(devices[name].get("series", 1))
        if int(devices[name]["units"]) != 1:
            raise ValueError(f"{name}: a series chain is laid out with one unit a link")
        nets = [source] + [f"{name}_{index}" for index in range(1, count)] + [drain]
        rows, start = [], 0
        for index, length in enumerate(split(count, per_row)):
            rows.append([plan.mos(f"{name}{index}", devices[name]["kind"], *size(name), [gate] * length,
                                  nets[start:start + length + 1], body)])
            start += length
        return rows

    def folded(name, kind, per_row):
        drain, gate, source = terminals(name)
        rows = []
        for index, count in enumerate(split(int(devices[name]["units"]), per_row)):
            rows.append(plan.row(f"{name}{index}", kind, *size(name), "A" * count, {"A": (drain, gate, source)}))
        return rows

    if size("MN1") != size("MN2"):
        raise ValueError("MN1 and MN2 units must be equal")
    for name, code in (("MN1", "1"), ("MN2", "2")):
        if int(devices[name]["units"]) != "".join(RATIO).count(code):
            raise ValueError(f"the ratio array holds {''.join(RATIO).count(code)} units of {name}, "
                             f"not {int(devices[name]['units'])}")
    ratio = plan.array("U", "nfet", *size("MN1"), RATIO, {"1": terminals("MN1"), "2": terminals("MN2")})
    island = ratio + [[chain("RP")] + lone("MSN", "nfet") + lone("MKA", "nfet")] + series("MK", 4)

    column = [
        [chain("RR")],
        lone("MNR", "nfet"),
        [chain("RF")],
        row("M34", "nfet", "D3443D", {"3": "M3", "4": "M4"}),
        row("M56", "nfet", "D56D", {"5": "M5", "6": "M6"}),
        row("MNXB", "nfet", "DABD", {"A": "MNX", "B": "MNB"}),
        row("M12", "pfet", "DABBAD", {"A": "M1", "B": "M2"}, body=N.MOS["M1"][3]),
        row("MP12", "pfet", "DABD", {"A": "MP1", "B": "MP2"}),
        lone("MPR", "pfet"),
        row("MPC12", "pfet", "DABD", {"A": "MPC1", "B": "MPC2"}),
        lone("MPCR", "pfet"),
        lone("MD", "pfet"),
        lone("MPX", "pfet"),
        lone("MPB", "pfet"),
        row("M34B", "pfet", "DABD", {"A": "M3B", "B": "M4B"}),
        *folded("M0", "pfet", 2),
        *series("MSU", 2),
        pcap("CF", 2),
        pcap("CCP", 1),
    ]

    mims = []
    for name, where, band in (("CB", "island", 0), ("CREF", "column", 0)):
        top, bottom = N.CAPS[name]
        if devices[name]["kind"] != "mim":
            raise ValueError(f"{name}: kind {devices[name]['kind']!r} is not a MIM capacitor")
        mims.append((plan.capacitor(name, *size(name), top, bottom), where, band))

    missing = sorted((set(N.MOS) | set(N.CAPS) | set(N.CHAINS)) - used)
    if missing:
        raise ValueError(f"no place in the floorplan for {', '.join(missing)}")
    return island, column, mims


def split(count, per_row):
    rows = -(-count // per_row)
    return [count // rows + (1 if index < count % rows else 0) for index in range(rows)]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def generate(sizing_path):
    devices = N.load(sizing_path)
    N.lines(devices)
    shielded = [net for net in N.SUPPLY_SIDE if net != "VDD"] + list(N.SUPPLY_CHAINS)
    plan = Floorplan(TOP, classes(), APART, shielded=shielded, avoid_wells=["quiet"], default="ground")
    island, column, mims = groups(plan, devices)
    plan.plan(island, column, mims, WIDTHS)
    plan.build(N.PORTS + PROBES, ORDER)
    return plan


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the tsense_core layout")
    parser.add_argument("sizing")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        plan = generate(arguments.sizing)
    except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"tsense_core: {error}", file=sys.stderr)
        return 1
    gds = Path(arguments.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    plan.layout.write(str(gds))
    gds.with_name(gds.stem + "_floorplan.txt").write_text(plan.report())
    box = plan.top.bbox()
    print(f"tsense_core: {gds}  {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
