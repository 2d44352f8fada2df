# ---------------------------------------------------------------------------
# comparator.py   Arming comparator and strobe of tsense, driven alone
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoatzin.figures import printed  # noqa: E402
from hoatzin.files import read_toml  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
DECK    = Path(__file__).with_name("comparator.sp")
SIZING  = ROOT / "sizing" / "tsense.toml"
FIGURES = ("arm_offset_mv", "arm_delay_us", "strobe_mhz", "varm_v", "window_mv", "slope_mv_per_us")


def deck(header, netlist):
    """The deck's body under the run's models and the whole sensor's netlist,
    which holds the comparator and ring subcircuits that the body drives."""
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include \"{header}\"", f".include \"{netlist}\"", body])


def figures(log):
    return {name: printed(log, name) for name in FIGURES}


def offset_sigma(path=SIZING):
    """Predicted sigma of the two trip points' difference, in mV."""
    value = read_toml(path, "sizing").get("predicted", {}).get("offset_difference_sigma_mv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: no positive offset_difference_sigma_mv under [predicted]")
    return value


def margin(found, sigma_mv):
    """The window left after the arming comparator's trip and the ramp's
    travel during its delay, in sigmas of the offset difference."""
    travel = found["slope_mv_per_us"] * found["arm_delay_us"]
    left = found["window_mv"] - found["arm_offset_mv"] - travel
    return travel, left, left / sigma_mv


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
        sigma = offset_sigma()
        travel, left, sigmas = margin(found, sigma)
    except (OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"travel_mv = {travel:.4g}")
    print(f"window_left_mv = {left:.4g}")
    print(f"offset_difference_sigma_mv = {sigma:.4g}")
    print(f"window_margin_sigma = {sigmas:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
