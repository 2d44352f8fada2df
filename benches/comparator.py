# ---------------------------------------------------------------------------
# comparator.py   Preamplifier, arming window and strobe of tsense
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
FIGURES = ("slope_mv_per_us", "preamp_gain", "preamp_tau_us", "lag_mv", "arm_offset_mv", "arm_delay_us",
           "travel_mv", "strongarm_trip_mv", "lead_mv", "strobe_mhz")


def deck(header, netlist):
    """The deck's body under the run's models and the whole sensor's netlist,
    which holds the subcircuits that the body drives."""
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include \"{header}\"", f".include \"{netlist}\"", body])


def figures(log):
    found = {name: printed(log, name) for name in FIGURES}
    for name in ("slope_mv_per_us", "preamp_gain", "preamp_tau_us", "strobe_mhz"):
        if found[name] <= 0:
            raise ValueError(f"{name} = {found[name]:.6g} is not positive")
    return found


def offset_sigma(path=SIZING):
    """Predicted sigma of the two stages' offset difference at their own
    inputs, the preamplifier's outputs, in mV."""
    value = read_toml(path, "sizing").get("predicted", {}).get("offset_difference_sigma_mv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: no positive offset_difference_sigma_mv under [predicted]")
    return value


def margin(found, sigma_mv):
    """The window between the arming stage's firing and the StrongARM's
    trip, at the ramp, and the same in sigmas of the offset difference
    referred through the corner's own gain."""
    if sigma_mv <= 0 or found["preamp_gain"] <= 0:
        raise ValueError("the sigma and the preamplifier's gain must be positive")
    left = found["lead_mv"] + found["strongarm_trip_mv"]
    sigma_ramp = sigma_mv / found["preamp_gain"]
    return left, sigma_ramp, left / sigma_ramp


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
        left, sigma_ramp, sigmas = margin(found, sigma)
    except (OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"window_left_mv = {left:.4g}")
    print(f"offset_difference_sigma_mv = {sigma:.4g}")
    print(f"sigma_ramp_mv = {sigma_ramp:.4g}")
    print(f"window_margin_sigma = {sigmas:.4g}")
    print(f"arm_decided = {int(left <= 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
