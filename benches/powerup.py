# ---------------------------------------------------------------------------
# powerup.py   Periods of tsense after power-up from forced states
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reading as R  # noqa: E402

CELL    = "tsense"
RELEASE = 12e-6     # forcing switches open, and EN rises in the EN cases
AFTER   = 12.05e-6  # openings counted after this, past the one EN release makes
STOP    = "175u"
MISSING = 100.0     # error printed for a case that lacks an opening
WINDOWS = ("second", "third")

# Nets that the switches hold: the SR latch, the StrongARM's outputs and
# the toggle flip-flop's slave, each pair at opposite rails.
PAIRS = {
    "sr":  ("xdut.q", "xdut.xlogic.qb"),
    "sa":  ("xdut.xsa.op", "xdut.xsa.on"),
    "tff": ("xdut.xlogic.tq", "xdut.xlogic.ss"),
}


@dataclass(frozen=True)
class Case:
    powerup: bool   # VDD ramps from 0 V with EN on VDD; else EN rises with VDD up
    sr:      int    # SR latch set
    sa:      int    # StrongARM deciding the ramp above VREF
    tff:     int    # flip-flop output high

    @property
    def label(self):
        return f"{'powerup' if self.powerup else 'enable'}_sr{self.sr}_sa{self.sa}_tff{self.tff}"


# The flip-flop drives only OUT, so its state is paired with the others
# rather than crossed with them.
CASES = [Case(powerup, sr, sa, (sr + sa + powerup) % 2)
         for powerup in (True, False) for sr in (0, 1) for sa in (0, 1)]

# CI runs one start at every corner, the latch powering up set while the
# StrongARM holds "above": it costs two ramps, and every case, eight ramps
# more (runs/readings.toml gives the seconds of a ramp).
LOCKUP = [Case(powerup=True, sr=1, sa=1, tff=1)]

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def switches():
    lines = []
    for index, (name, (high, low)) in enumerate(PAIRS.items()):
        lines += [
            f"b{name}h {name}h 0 v = v(hold)*v(force)*v({name})",
            f"b{name}l {name}l 0 v = v(hold)*v(force)*(1 - v({name}))",
            f"s{4 * index + 1} {high} vdd {name}h 0 force",
            f"s{4 * index + 2} {low} 0 {name}h 0 force",
            f"s{4 * index + 3} {high} 0 {name}l 0 force",
            f"s{4 * index + 4} {low} vdd {name}l 0 force",
        ]
    return lines


def measures(tag, after):
    return [f"meas tran {tag}_{count} when v(xdut.reset)=$half fall={count + 1} td={after:g}"
            for count in range(3)]


def windows(index):
    """Strobes of the second and third periods of a case."""
    return [line for count, name in enumerate(WINDOWS, 1)
            for line in R.strobes(f"{index}_{name}", "$half", f"open_{index}_{count - 1}", f"open_{index}_{count}")]


def deck(header, netlist, cases, stop=STOP, steady=True, after=AFTER):
    lines = [f"* powerup: {len(cases)} forced starts of {CELL}",
             f".include \"{header}\""]
    if netlist:
        lines.append(f".include \"{netlist}\"")
    lines += [
        "vup     up    0 dc 0 pwl(0 0 10u {vdd})",
        "vflat   flat  0 dc {vdd}",
        "vmode   mode  0 dc 0",
        "bsupply vdd   0 v = v(mode) > 0.5 ? v(up) : v(flat)",
        f"vstep   step  0 dc 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 10e-9:g} 1)",
        "ben     en    0 v = v(mode) > 0.5 ? v(vdd) : v(vdd)*v(step)",
        f"xdut    vdd   0 en out {CELL}",
        "cout    out   0 10f",
        f"vhold   hold  0 dc 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 10e-9:g} 0)",
        "vforce  force 0 dc 0",
        *[f"v{name} {name} 0 dc 0" for name in PAIRS],
        *switches(),
        ".model force sw vt=0.5 vh=0.1 ron=100 roff=1e15",
        ".control",
        "set num_threads=1",
        "option noopiter",
        "option method=gear trtol=1 chgtol=3e-16",
        "op",
        "let half = v(flat)/2",
        "set half = \"$&half\"",
    ]
    if steady:
        lines += [
            "echo \"case = steady\"",
            f"tran 0.1n {stop} 0 200n",
            f"meas tran steady_0 when v(xdut.reset)=$half fall=1 td={RELEASE - 1e-6:g}",
            f"meas tran steady_1 when v(xdut.reset)=$half fall=2 td={RELEASE - 1e-6:g}",
            *R.strobes("steady", "$half", "steady_0", "steady_1"),
        ]
    lines += [
        "alter vforce dc = 1",
    ]
    for index, case in enumerate(cases):
        lines += [
            f"echo \"case = {case.label}\"",
            f"alter vmode dc = {int(case.powerup)}",
            f"alter vsr dc = {case.sr}",
            f"alter vsa dc = {case.sa}",
            f"alter vtff dc = {case.tff}",
            f"tran 0.1n {stop} 0 200n",
            *[f"meas tran held_{name}_{index} find v({PAIRS[name][0]}) at={RELEASE - 0.1e-6:g}" for name in PAIRS],
            *measures(f"open_{index}", after),
            *windows(index),
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def values(log):
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def figures(log, cases, vdd, steady=None):
    """Lines of 'name = value' for the steady period and each case; a steady
    period given in seconds stands for the deck's own reading."""
    found = values(log)
    own = steady is None
    if own:
        if "steady_0" not in found or "steady_1" not in found:
            raise ValueError("no steady period: the reading with nothing forced lacks an opening")
        steady = found["steady_1"] - found["steady_0"]
    out = [f"steady_us = {steady * 1e6:.5f}"]
    if own:
        out += strobes(log, [("steady", "steady")])
    for index, case in enumerate(cases):
        for name in PAIRS:
            held = found.get(f"held_{name}_{index}")
            if held is None:
                raise ValueError(f"{case.label}: no level of the forced {name}")
            state = int(held > vdd / 2)
            if state != getattr(case, name):
                raise ValueError(f"{case.label}: {name} held at {held:.3g} V, not in its forced state")
            out.append(f"forced_{name} = {state}")
        openings = [found.get(f"open_{index}_{count}") for count in range(3)]
        if None in openings:
            out.append(f"note = {case.label} has {openings.index(None)} of 3 openings after the release")
            error = MISSING
        else:
            second, third = openings[1] - openings[0], openings[2] - openings[1]
            error = 100 * max(abs(second / steady - 1), abs(third / steady - 1))
        out.append(f"period_error_pct = {error:.4f}")
        if None not in openings:
            out += strobes(log, [(f"{index}_{name}", name) for name in WINDOWS])
    return out


def strobes(log, counts):
    """Lines of the strobe counts, given as (tag in the log, printed name)."""
    found = R.values(log, [f"strobes_{tag}" for tag, _ in counts])
    return [f"strobes_{name} = {found[f'strobes_{tag}']:.0f}" for tag, name in counts]


def main(argv=None):
    parser = argparse.ArgumentParser(description="periods of tsense after forced starts")
    parser.add_argument("--all", action="store_true", help="every forced start, not only the lock-up case")
    cases = CASES if parser.parse_args(argv).all else LOCKUP
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header:
        print("powerup: SIGNOFF_HEADER must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", ""))
    except ValueError:
        print("powerup: SIGNOFF_VDD must be a number", file=sys.stderr)
        return 2
    try:
        (folder / "powerup.sp").write_text(deck(header, netlist, cases))
        done = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "powerup_ngspice.txt").write_text(log)
        if done.returncode != 0:
            raise ValueError(f"ngspice exited with {done.returncode}, see {folder / 'powerup_ngspice.txt'}")
        lines = figures(log, cases, vdd)
    except (OSError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
