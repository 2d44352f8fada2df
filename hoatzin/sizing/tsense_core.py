# ---------------------------------------------------------------------------
# tsense_core.py   Sizing of the sensor's central cell from the tables
# ---------------------------------------------------------------------------

import argparse
import sys
import textwrap
import time

from hoatzin.files import write_whole
from hoatzin.lut import resistor
from hoatzin.lut.resistor import segment_ohms
from hoatzin.lut.table import Library, TableError
from hoatzin.models import xhigh_po
from hoatzin.sizing import pair
from hoatzin.sizing.core import SizingError, at, inversion_coefficient, operate, size, weak_inversion_peak

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

CURRENT      = 100e-9       # per core branch at tt, 27 C
TAILS        = (0.5e-6, 0.25e-6)
RATIO        = 8
PAIR_UNIT    = (14.0, 5.0)  # finger, length: 70 um2 of gate for the pair's mismatch
PAIR_IC_MAX  = 0.1          # at ff, 50 C
RP_SEGMENTS  = 6
SLOPE_MAX    = 0.1e-3       # V/K of VREF at tt, ss and ff
PROCESSES    = ("tt", "ss", "ff")
TEMPS        = (0, 27, 50)

# the input pair's gate loads B beside CB (about 0.3 pF of MIM); a sixth
# of that keeps CB the capacitor of the dominant pole
PAIR_CGG_MAX = 48e-15
PAIR_FINGERS = 8

# design drain voltages at 1.8 V, tt, 27 C
VDS = {
    "mirror":  0.16,
    "cascode": 1.1,
    "tail":    0.54,
    "input":   0.65,
    "output":  0.7,
}

# (kind, finger, length, gm/ID) of the devices sized from a current
MIRROR      = ("pfet", 2.0, 8.0, 13.0)
CASCODE     = ("pfet", 2.0, 2.0, 17.0)
OTA_NMIRROR = ("nfet", 1.0, 4.0, 18.0)
OTA_PMIRROR = ("pfet", 1.0, 4.0, 13.0)
TAIL        = ("pfet", 2.0, 16.0)
INPUT       = ("pfet", 14.0, 0.5)
OTA_GAIN    = 2             # M3 and M4 units over M5 and M6 units

# devices the tables do not size: bias stack and start-up, checked by the
# start-up and loop benches, and the passives
FIXED = {
    "MPB":  {"kind": "pfet", "w": 1.0, "l": 20.0, "units": 1},
    "MPX":  {"kind": "pfet", "w": 1.0, "l": 8.0, "units": 1},
    "MNX":  {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 1},
    "MNB":  {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 1},
    "CCP":  {"kind": "pcap", "w": 10.0, "l": 10.0, "units": 1},
    "CB":   {"kind": "mim", "w": 12.0, "l": 12.0},
    "RF":   {"kind": "xhigh_po", "length": 15.0, "segments": 6},
    "CF":   {"kind": "pcap", "w": 10.0, "l": 10.0, "units": 4},
    "MSU":  {"kind": "pfet", "w": 0.5, "l": 20.0, "units": 1, "series": 10},
    "MSN":  {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 2},
    "MK":   {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 1, "series": 16},
    "MKA":  {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 1},
    "CREF": {"kind": "mim", "w": 22.0, "l": 22.0},
}

NOTES = {
    "RP":  "Six segments of the length that the pair solve gives.",
    "RF":  "RF and CF low-pass the tail gate GF, so the tail no longer cancels the diode at G inside the loop's bandwidth.",
    "MSU": "A chain of long pfets, always on, pulls R up; MSN pulls it down once the core runs.",
    "MK":  ("A weak kick: a single 0.42/2 nfet pulled G 300 to 400 mV below its running value, drove B away "
            "from A and left the core in a relaxation cycle of about 1 MHz. The chain's 128 um of channel "
            "lies beyond the tables, so the start-up bench holds it."),
    "MKA": "Lifts A while the kick is on, so B and A rise together and the OTA stays in its input range.",
    "RR":  "Whole segments of RP's length, as many as hold VREF flattest over tt, ss and ff.",
}

SECTIONS = {
    "PTAT core": ("MN1", "MN2", "MP1", "MP2", "MPC1", "MPC2", "MPB", "MPX", "MNX", "MNB", "CCP", "RP", "CB"),
    "OTA":       ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M3B", "M4B", "MD", "RF", "CF"),
    "Start-up":  ("MSU", "MSN", "MK", "MKA"),
    "Reference": ("MPR", "MPCR", "RR", "MNR", "CREF"),
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------


def mos(point):
    return {"kind": point.kind, "w": point.finger, "l": point.length, "units": point.fingers}


def diode_gm_id(library, spec, current):
    kind, finger, length, gm_id = spec
    probe = size(library, kind, length, "tt", 27, vds=0.6, finger=finger, id=current, gm_id=gm_id)
    return pair.diode(library, kind, length, finger, probe.fingers, "tt", 27, current)


def input_pair(library, current):
    kind, finger, length = INPUT
    best = None
    for fingers in range(1, PAIR_FINGERS + 1):
        point = operate(library, kind, length, finger, fingers, "tt", 27, vds=VDS["input"], current=current)
        if point.cgg > PAIR_CGG_MAX:
            break
        if best is None or point.gm_id > best.gm_id:
            best = point
    if best is None:
        raise SizingError(f"one finger of {finger:g}/{length:g} already exceeds the pair's {PAIR_CGG_MAX:g} F")
    return best


def tail(library, gate, current):
    kind, finger, length = TAIL
    table = library.table(kind, finger, "tt", 27)
    density = at(table.vgs, table.curves(length, VDS["tail"], 0.0), gate)["id"]
    fingers = max(1, round(current / (density * finger)))
    return operate(library, kind, length, finger, fingers, "tt", 27, vds=VDS["tail"], vgs=gate)


def reference(library, resistors, rp_length, slope_max):
    """RR as whole RP segments, for the flattest VREF over tt, ss and ff."""
    finger, length = PAIR_UNIT
    rows, currents = {}, {}
    for process in PROCESSES:
        for temp in TEMPS:
            ohms = segment_ohms(resistors[(process, temp)], rp_length)
            current = pair.branch_current(library, process, temp, RP_SEGMENTS * ohms, finger, length, RATIO)
            gate = pair.diode(library, "nfet", length, finger, 1, process, temp, current).vgs
            rows[(process, temp)] = (gate, ohms * current)
            currents[(process, temp)] = current

    def slopes(count):
        return {process: ((rows[(process, TEMPS[-1])][0] + count * rows[(process, TEMPS[-1])][1])
                          - (rows[(process, TEMPS[0])][0] + count * rows[(process, TEMPS[0])][1]))
                / (TEMPS[-1] - TEMPS[0]) for process in PROCESSES}

    count = min(range(RP_SEGMENTS, 20 * RP_SEGMENTS), key=lambda n: max(abs(s) for s in slopes(n).values()))
    found = slopes(count)
    worst = max(abs(s) for s in found.values())
    if worst > slope_max:
        raise SizingError(f"no whole number of RP segments holds VREF within {slope_max * 1e3:g} mV/K "
                          f"(best {count}, {worst * 1e3:.3f} mV/K)")
    levels = {point: gate + count * drop for point, (gate, drop) in rows.items()}
    return count, found, currents, levels


def heated(values, factor):
    """A resistor table entry under the card's temperature law."""
    return {key: value * factor for key, value in values.items()}


def solve(tables, tail_current=TAILS[0]):
    library = Library(tables)

    # ngspice drops the body card's tc1 and tc2, so the tables hold the
    # body at its card's tnom; the law puts RP(T) back. It scales the heads
    # too, whose own law the tables already hold, but they are 0.2 % of a
    # segment, so the error is under 0.02 % at 0 and 50 C
    law = xhigh_po.law()
    resistors = {(p, t): heated(resistor.load(tables, p, t), law.factor(t)) for p in PROCESSES for t in TEMPS}
    finger, length = PAIR_UNIT
    devices, predicted, summary = {}, {}, {}

    # ratio pair and RP
    rp_length, rp, _ = pair.solve_rp(library, resistors, "tt", 27, CURRENT, finger, length, RATIO, RP_SEGMENTS)
    current = pair.branch_current(library, "tt", 27, rp, finger, length, RATIO)
    source, one = pair.source_voltage(library, "tt", 27, current, finger, length, RATIO)
    two = operate(library, "nfet", length, finger, RATIO, "tt", 27, vds=one.vgs - source, vsb=source, current=current)
    devices["MN1"] = mos(one)
    devices["MN2"] = mos(two)
    devices["RP"] = {"kind": "xhigh_po", "length": rp_length, "segments": RP_SEGMENTS}
    predicted["MN1"], predicted["MN2"] = one, two

    hot = pair.branch_current(library, "ff", 50, RP_SEGMENTS * segment_ohms(resistors[("ff", 50)], rp_length),
                              finger, length, RATIO)
    dense = pair.diode(library, "nfet", length, finger, 1, "ff", 50, hot)
    peak = weak_inversion_peak(library, "nfet", length, finger, "ff", 50, dense.vgs)
    summary["pair_ic_ff_50c"] = inversion_coefficient(dense.gm_id, peak)
    summary["pair_ic_limit"] = PAIR_IC_MAX

    # mirrors, diode at G, cascodes
    kind, mirror_finger, mirror_length, gm_id = MIRROR
    mirror = size(library, kind, mirror_length, "tt", 27, vds=VDS["mirror"], finger=mirror_finger,
                  id=current, gm_id=gm_id)
    if mirror.w / mirror.length >= 1:
        raise SizingError(f"mirror W/L of {mirror.w / mirror.length:.3g} is not below one")
    gate = pair.diode(library, kind, mirror_length, mirror_finger, mirror.fingers, "tt", 27, current)
    for name in ("MP1", "MP2", "MPR"):
        devices[name], predicted[name] = mos(mirror), mirror
    devices["MD"], predicted["MD"] = mos(gate), gate
    kind, cascode_finger, cascode_length, gm_id = CASCODE
    cascode = size(library, kind, cascode_length, "tt", 27, vds=VDS["cascode"], finger=cascode_finger,
                   id=current, gm_id=gm_id)
    for name in ("MPC1", "MPC2", "MPCR"):
        devices[name], predicted[name] = mos(cascode), cascode

    # OTA
    bottom = tail(library, gate.vgs, tail_current)
    devices["M0"], predicted["M0"] = mos(bottom), bottom
    inputs = input_pair(library, tail_current / 2)
    for name in ("M1", "M2"):
        devices[name], predicted[name] = mos(inputs), inputs
    kind, n_finger, n_length, gm_id = OTA_NMIRROR
    output = size(library, kind, n_length, "tt", 27, vds=VDS["output"], finger=n_finger,
                  id=tail_current / (2 * OTA_GAIN), gm_id=gm_id)
    load = pair.diode(library, kind, n_length, n_finger, OTA_GAIN * output.fingers, "tt", 27, tail_current / 2)
    for name in ("M5", "M6"):
        devices[name], predicted[name] = mos(output), output
    for name in ("M3", "M4"):
        devices[name], predicted[name] = mos(load), load
    upper = diode_gm_id(library, OTA_PMIRROR, tail_current / (2 * OTA_GAIN))
    for name in ("M3B", "M4B"):
        devices[name], predicted[name] = mos(upper), upper

    # reference
    devices["MNR"] = dict(devices["MN1"])
    predicted["MNR"] = one
    count, slopes, currents, levels = reference(library, resistors, rp_length, SLOPE_MAX)
    drop = segment_ohms(resistors[("tt", 27)], rp_length) * current
    vref = one.vgs + count * drop
    devices["RR"] = {"kind": "xhigh_po", "length": rp_length, "segments": count}

    devices.update({name: dict(value) for name, value in FIXED.items()})
    summary.update({
        "current_na":     current * 1e9,
        "source_mv":      source * 1e3,
        "rp_ohm":         rp,
        "rr_over_rp":     count / RP_SEGMENTS,
        "rp_tc1":         law.tc1,
        "rp_tc2":         law.tc2,
        "rp_tnom":        law.tnom,
        "vref_v":         vref,
        "tail_na":        tail_current * 1e9,
        "predicted_tail_na": bottom.id * 1e9,
    })
    for (process, temp), branch in currents.items():
        summary[f"current_{process}_{temp}c_na"] = branch * 1e9
    for (process, temp), level in levels.items():
        summary[f"vref_{process}_{temp}c_v"] = level
    for process, slope in slopes.items():
        summary[f"vref_slope_{process}_mv_per_k"] = slope * 1e3
    return devices, predicted, summary


# ---------------------------------------------------------------------------
# Sizing file
# ---------------------------------------------------------------------------


def value(item):
    if isinstance(item, str):
        return f'"{item}"'
    if isinstance(item, int):
        return str(item)
    text = f"{item:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def table(heading, entries):
    width = max(len(key) for key in entries)
    return [f"[{heading}]"] + [f"{key:<{width}} = {value(item)}" for key, item in entries.items()] + [""]


def render(devices, predicted, summary, command):
    rows = ["# ---------------------------------------------------------------------------",
            "# tsense_core.toml   Device sizes of the central cell",
            "# ---------------------------------------------------------------------------",
            "# Generated by hoatzin.sizing.tsense_core from the gm/ID tables; do not edit.",
            f"# Command: {command}",
            "# Widths and lengths in um; w is one finger, units multiply it.",
            "",
            'generator = "hoatzin.sizing.tsense_core"',
            ""]
    for section, names in SECTIONS.items():
        rows += ["# ---------------------------------------------------------------------------",
                 f"# {section}",
                 "# ---------------------------------------------------------------------------",
                 ""]
        for name in names:
            if name in NOTES:
                rows += ["# " + line for line in textwrap.wrap(NOTES[name], 74)]
            rows += table(f"device.{name}", devices[name])
    rows += ["# ---------------------------------------------------------------------------",
             "# Predictions at 1.8 V, at tt and 27 C where no corner is named",
             "# ---------------------------------------------------------------------------",
             ""]
    rows += table("core", summary)
    for name, point in predicted.items():
        rows += table(f"predicted.{name}", {
            "vgs": point.vgs, "vds": point.vds, "vsb": point.vsb, "id": point.id, "gm": point.gm,
            "gm_id": point.gm_id, "gds": point.gds, "vdsat": point.vdsat, "cgg": point.cgg})
    return "\n".join(rows)


def save(text, out):
    """Write a sizing file whole or not at all."""
    write_whole(out, text)


def write(tables, out, tail_current=TAILS[0], command=""):
    devices, predicted, summary = solve(tables, tail_current)
    save(render(devices, predicted, summary, command), out)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="size tsense_core from the gm/ID tables")
    parser.add_argument("tables", help="folder of the lookup tables")
    parser.add_argument("out", help="sizing file to write")
    parser.add_argument("--tail", type=float, default=TAILS[0], choices=TAILS, help="OTA tail current in A")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python -m hoatzin.sizing.tsense_core " + " ".join(words)
    start = time.perf_counter()
    try:
        summary = write(arguments.tables, arguments.out, arguments.tail, command)
    except (SizingError, TableError, resistor.ResistorError, xhigh_po.ModelError, OSError) as error:
        print(f"tsense_core: {error}", file=sys.stderr)
        return 1
    elapsed = time.perf_counter() - start
    if summary["pair_ic_ff_50c"] > PAIR_IC_MAX:
        print(f"tsense_core: note: the pair's inversion coefficient at ff, 50 C is {summary['pair_ic_ff_50c']:.3f}, "
              f"above the specification's {PAIR_IC_MAX:g}", file=sys.stderr)
    print(f"tsense_core: wrote {arguments.out} in {elapsed:.3f} s; "
          f"I = {summary['current_na']:.2f} nA, RR/RP = {summary['rr_over_rp']:.4g}, "
          f"pair IC at ff, 50 C = {summary['pair_ic_ff_50c']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
