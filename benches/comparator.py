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
           "travel_mv", "strongarm_trip_mv", "lead_mv", "window_left_mv", "strobe_mhz", "trip_slew_mv_per_us",
           "balance_slew_mv_per_us")
SIGMAS  = ("arm_offset_sigma_mv", "strongarm_offset_sigma_mv")


def deck(header, netlist):
    """The deck's body under the run's models and the whole sensor's netlist,
    which holds the subcircuits that the body drives."""
    title, body = DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include \"{header}\"", f".include \"{netlist}\"", body])


def figures(log):
    found = {name: printed(log, name) for name in FIGURES}
    for name in ("slope_mv_per_us", "preamp_gain", "preamp_tau_us", "strobe_mhz", "trip_slew_mv_per_us",
                 "balance_slew_mv_per_us"):
        if found[name] <= 0:
            raise ValueError(f"{name} = {found[name]:.6g} is not positive")
    return found


def offset_sigmas(path=SIZING):
    """Predicted offset sigmas of the arming stage and the StrongARM at
    their own inputs, the preamplifier's outputs, in mV."""
    predicted = read_toml(path, "sizing").get("predicted", {})
    found = []
    for name in SIGMAS:
        value = predicted.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: no positive {name} under [predicted]")
        found.append(value)
    return tuple(found)


def margin(found, arm_sigma_mv, strongarm_sigma_mv):
    """The window between the arming stage's firing and the StrongARM's
    deciding strobe, at the ramp, in sigmas of the two stages' offsets.

    Each offset moves its stage's decision in time by the offset over the
    outputs' slew where that stage decides, and the slope turns the time
    into ramp voltage; near balance the outputs slew faster than the DC gain
    times the slope, since they are still catching up their lag."""
    if arm_sigma_mv <= 0 or strongarm_sigma_mv <= 0:
        raise ValueError("the sigmas must be positive")
    slope = found["slope_mv_per_us"]
    left = found["window_left_mv"]
    sigma_ramp = slope * math.hypot(arm_sigma_mv / found["trip_slew_mv_per_us"],
                                    strongarm_sigma_mv / found["balance_slew_mv_per_us"])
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
        arm_sigma, strongarm_sigma = offset_sigmas()
        left, sigma_ramp, sigmas = margin(found, arm_sigma, strongarm_sigma)
    except (OSError, ValueError) as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"dynamic_gain = {found['balance_slew_mv_per_us'] / found['slope_mv_per_us']:.4g}")
    print(f"sigma_ramp_mv = {sigma_ramp:.6g}")
    print(f"window_margin_sigma = {sigmas:.6g}")
    print(f"arm_decided = {int(left <= 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
