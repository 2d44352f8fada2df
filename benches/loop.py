# ---------------------------------------------------------------------------
# loop.py   Core loop gain at G by Tian's double injection
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL      = "tsense_core"
NET       = "g"
POINTS    = 40
START_HZ  = 10.0
STOP_HZ   = 1e9

# ---------------------------------------------------------------------------
# Netlist copy with G split
# ---------------------------------------------------------------------------


def subcircuit(text, name):
    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise ValueError(f"no .subckt {name} in the netlist")
    return match[0].split("\n")


def model(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def split(lines, net):
    """Move every reader of the net to net_loop; writers and wire pieces stay.

    A reader is the gate of a transistor whose channel does not touch the net,
    or the net's end of a kit resistor (the tail filter).  The diode at G
    touches the net with gate and drain, so it stays with the writers and
    loads the OTA as it does in the closed loop.
    """
    on = re.compile(rf"{net}(__\w+)?", re.I)
    header, *body = lines
    out = [re.sub(rf"(?i)^\.subckt\s+{CELL}\b", f".subckt {CELL}_loop", header) + f" {net}_loop"]
    readers = 0
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            out.append(line)
            continue
        kind = model(words)
        if re.search(r"[np]fet", kind) and len(words) > 5:
            nodes = words[1:5]
            drain, gate, source = (bool(on.fullmatch(node)) for node in nodes[:3])
            if gate and not (drain or source):
                nodes[1] = f"{net}_loop"
                readers += 1
            line = " ".join([words[0], *nodes, *words[5:]])
        elif re.search(r"res_", kind) and len(words) > 3:
            ends = words[1:3]
            hits = [bool(on.fullmatch(node)) for node in ends]
            if hits.count(True) == 1:
                ends[hits.index(True)] = f"{net}_loop"
                readers += 1
            line = " ".join([words[0], *ends, *words[3:]])
        out.append(line)
    if readers == 0:
        raise ValueError(f"no reader of net {net} to break the loop at")
    out[-1] = f".ends {CELL}_loop"
    return out, readers


def ports(header):
    return header.split()[2:]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def deck(header_path, netlist_path):
    lines = subcircuit(Path(netlist_path).read_text(), CELL)
    names = ports(lines[0])
    copy, readers = split(lines, NET)
    pins = []
    for name in names:
        pins.append({"vdd": "vdd", "vss": "0", NET: "x"}.get(name.lower(), f"open_{name.lower()}"))
    pins.append("y")
    return f"""* core loop gain at G, {readers} readers moved
.include "{header_path}"
{chr(10).join(copy)}
vsupply vdd 0 dc {{vdd}}
xdut {' '.join(pins)} {CELL}_loop
vinj y x dc 0 ac 1
iinj 0 x dc 0 ac 0
.control
set num_threads=1

* the direct Newton try can overflow an xhigh_po body, which ngspice
* reports as an error; gmin stepping converges, so the run starts there
option noopiter

ac dec {POINTS} {START_HZ} {STOP_HZ}
let vx = v(x)
let vy = v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec {POINTS} {START_HZ} {STOP_HZ}
let il = -i(vinj)
let tv = -ac1.vx/ac1.vy
let ti = (1 - il)/il
let t = (tv*ti - 1)/(tv + ti + 2)
let gain = mag(t)
let phase = cph(t)*180/pi
print frequency gain phase > loop.txt
.endc
.end
"""


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------


def read(path):
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) == 4 and words[0].isdigit():
            rows.append(tuple(float(word) for word in words[1:]))
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} points of loop gain, too few")
    return rows


def crossing(rows, column, level):
    """First frequency where the column falls through the level, by log interpolation."""
    for (f0, *v0), (f1, *v1) in zip(rows, rows[1:]):
        a, b = v0[column], v1[column]
        if a >= level > b:
            share = (a - level) / (a - b)
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0))), share
    return None, None


def margins(rows):
    if rows[0][1] <= 1:
        raise ValueError(f"loop gain {rows[0][1]:.3g} at {rows[0][0]:g} Hz is below one")
    unity, _ = crossing(rows, 0, 1.0)
    if unity is None:
        raise ValueError("loop gain never falls to one")
    phase = interpolate(rows, unity, 1)
    phase_margin = 180.0 + phase
    shifted = [(f, g, p if p <= 0 else p - 360.0) for f, g, p in unwrap(rows)]
    turn, _ = crossing(shifted, 1, -180.0)
    if turn is None:
        gain_margin = -20 * math.log10(min(g for _, g, _ in rows[-3:]))
    else:
        gain_margin = -20 * math.log10(interpolate(shifted, turn, 0))
    return phase_margin, gain_margin, unity / 1e3


def unwrap(rows):
    out, offset, last = [], 0.0, None
    for frequency, gain, phase in rows:
        if last is not None and phase + offset - last > 180:
            offset -= 360
        elif last is not None and phase + offset - last < -180:
            offset += 360
        last = phase + offset
        out.append((frequency, gain, last))
    return out


def interpolate(rows, frequency, column):
    for (f0, *v0), (f1, *v1) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            share = (math.log(frequency) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return v0[column] + share * (v1[column] - v0[column])
    raise ValueError(f"{frequency:g} Hz lies outside the sweep")


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        print("loop: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        (folder / "loop.sp").write_text(deck(header, netlist))
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop_ngspice.txt").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
            raise ValueError(f"ngspice failed, see {folder / 'loop_ngspice.txt'}")
        phase_margin, gain_margin, unity = margins(unwrap(read(folder / "loop.txt")))
    except (OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"gain_margin_db = {gain_margin:.2f}")
    print(f"unity_khz = {unity:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
