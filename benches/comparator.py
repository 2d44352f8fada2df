# ---------------------------------------------------------------------------
# comparator.py   Arming comparator and strobe of tsense, driven alone
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

DECK    = Path(__file__).with_name("comparator.sp")
FIGURES = ("arm_offset_mv", "arm_delay_us", "strobe_mhz", "varm_v")


def deck(header, netlist):
    """The deck's body under the run's models and the whole sensor's netlist,
    which holds the comparator and ring subcircuits that the body drives."""
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include \"{header}\"", f".include \"{netlist}\"", body])


def figures(log):
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"{len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
    return found


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        print("comparator: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        (folder / "comparator.sp").write_text(deck(header, netlist))
        done = subprocess.run(["ngspice", "-b", "comparator.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "comparator_ngspice.txt").write_text(log)
        if done.returncode != 0:
            raise ValueError(f"ngspice exited with {done.returncode}, see {folder / 'comparator_ngspice.txt'}")
        found = figures(log)
    except (OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
