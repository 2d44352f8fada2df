# ---------------------------------------------------------------------------
# window.py   Arming window, strobes and cost of a reading
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from hoatzin import files
from hoatzin.figures import printed

FIGURES = ("window_mv", "arm_offset_mv", "arm_delay_us", "slope_mv_per_us", "strobe_mhz")
CORNER  = re.compile(r"^(tt|ss|ff)_(\d+)c$")
AGREE   = 1.5           # predicted over counted strobes, either way


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:          str
    window_mv:     float
    travel_mv:     float
    left_mv:       float
    needed_mv:     float     # travel, arming trip and the sigmas the window must hold
    margin_sigma:  float
    strobes:       float
    quantisation:  float     # one strobe period over the ramp period, in %
    seconds:       float


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WindowError(f"{where} = {value!r} is not a number")
    return float(value)


def read_toml(path, what):
    return files.read_toml(path, what, WindowError)


def figure(log, name, where):
    return printed(log, name, WindowError, where)


def bench_figures(log, where):
    return {name: figure(log, name, where) for name in FIGURES}


def corner_logs(folder, bench):
    """The command log of each nominal corner of a sign-off run of a bench."""
    logs = {log.parent.name: log for log in sorted(Path(folder).glob("*/command.log"))
            if CORNER.match(log.parent.name)}
    if not logs:
        raise WindowError(f"{folder}: no corner of the {bench} bench")
    return logs


def comparator_runs(folder):
    """Each corner's figures from a sign-off run of the comparator bench."""
    return {name: bench_figures(log.read_text(), log) for name, log in corner_logs(folder, "comparator").items()}


def strongarm_trip(path):
    """The nominal StrongARM's trip above VREF, in mV, from the Monte Carlo record."""
    strongarm = read_toml(path, "offset record").get("strongarm")
    if not isinstance(strongarm, dict):
        raise WindowError(f"{path}: no [strongarm]")
    return number(strongarm.get("nominal_mv"), f"{path}: nominal_mv")


def counted_strobes(folder):
    """The strobes that the trim bench's reading at each corner ran."""
    return {name: figure(log.read_text(), "strobes_run", log) for name, log in corner_logs(folder, "trim").items()}


def agreement(corners, counted):
    """Predicted against counted strobes at the corners both hold; a ratio
    past AGREE either way is an error."""
    shared = [item for item in corners if item.name in counted]
    if not shared:
        raise WindowError("the comparator and trim benches share no corner")
    rows = []
    for item in shared:
        if counted[item.name] <= 0 or item.strobes <= 0:
            raise WindowError(f"{item.name}: no strobes to compare")
        ratio = item.strobes / counted[item.name]
        if not 1 / AGREE <= ratio <= AGREE:
            raise WindowError(f"{item.name}: {item.strobes:.1f} strobes predicted against {counted[item.name]:.0f} "
                              f"counted, a ratio of {ratio:.2f}")
        rows.append((item.name, item.strobes, counted[item.name], ratio))
    return rows


def plan_costs(path):
    plan = read_toml(path, "budget record").get("plan")
    if not isinstance(plan, dict):
        raise WindowError(f"{path}: no [plan]")
    return (number(plan.get("fixed_seconds"), f"{path}: fixed_seconds"),
            number(plan.get("strobe_seconds"), f"{path}: strobe_seconds"))


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------


def corner(name, figures, sigma_mv, sigmas, period_us, fixed, per_strobe, trip_mv=0.0):
    """Strobes from the arming comparator's firing to the StrongARM's trip,
    at the corner's own slope and ring; the margin leaves the trips' nominal
    parts out, as the sigma does."""
    if sigma_mv <= 0 or period_us <= 0 or figures["slope_mv_per_us"] <= 0 or figures["strobe_mhz"] <= 0:
        raise WindowError(f"{name}: sigma, period, slope and strobe frequency must be positive")
    travel = figures["slope_mv_per_us"] * figures["arm_delay_us"]
    left = figures["window_mv"] - figures["arm_offset_mv"] - travel
    step = figures["slope_mv_per_us"] / figures["strobe_mhz"]
    strobes = max(left + trip_mv, 0.0) / step
    needed = travel + figures["arm_offset_mv"] + sigmas * sigma_mv
    return Corner(name, figures["window_mv"], travel, left, needed, left / sigma_mv, strobes,
                  100 / (figures["strobe_mhz"] * period_us), fixed + per_strobe * math.ceil(strobes))


def predict(sizing, runs, fixed, per_strobe, trip_mv=0.0):
    predicted = sizing.get("predicted")
    if not isinstance(predicted, dict):
        raise WindowError("the sizing file has no [predicted]")
    sigma = number(predicted.get("offset_difference_sigma_mv"), "offset_difference_sigma_mv")
    sigmas = number(predicted.get("window_sigmas"), "window_sigmas")
    corners = []
    for name, figures in runs.items():
        temp = CORNER.match(name)[2]
        period = number(predicted.get(f"period_tt_{temp}c_us"), f"period_tt_{temp}c_us")
        corners.append(corner(name, figures, sigma, sigmas, period, fixed, per_strobe, trip_mv))
    return corners


def worst(corners):
    """The corner of least margin, and those of most strobes and coarsest step."""
    if not corners:
        raise WindowError("no corners")
    return (min(corners, key=lambda item: item.margin_sigma),
            max(corners, key=lambda item: item.strobes),
            max(corners, key=lambda item: item.quantisation))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="arming window, strobes and cost of a reading")
    parser.add_argument("sizing", help="sizing file of the ramp, comparators, strobe and logic")
    parser.add_argument("comparator", help="folder of a sign-off run of the comparator bench")
    parser.add_argument("budget", help="budget record with the plan's seconds")
    parser.add_argument("offset", help="Monte Carlo record with the nominal StrongARM's trip")
    parser.add_argument("--trim", help="folder of a sign-off run of the trim bench, whose strobes are compared")
    arguments = parser.parse_args(argv)
    try:
        sizing = read_toml(arguments.sizing, "sizing file")
        fixed, per_strobe = plan_costs(arguments.budget)
        trip = strongarm_trip(arguments.offset)
        corners = predict(sizing, comparator_runs(arguments.comparator), fixed, per_strobe, trip)
        least, most, coarsest = worst(corners)
        compared = agreement(corners, counted_strobes(arguments.trim)) if arguments.trim else []
    except WindowError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'window mV':>9} {'needed mV':>9} {'travel mV':>9} {'left mV':>8} {'sigmas':>7} "
          f"{'strobes':>7} {'q %':>7} {'s a reading':>11}")
    for item in corners:
        print(f"{item.name:8} {item.window_mv:9.3f} {item.needed_mv:9.3f} {item.travel_mv:9.3f} {item.left_mv:8.3f} "
              f"{item.margin_sigma:7.2f} {item.strobes:7.1f} {item.quantisation:7.4f} {item.seconds:11.1f}")
    print(f"window: least margin {least.margin_sigma:.2f} sigma at {least.name}; "
          f"most strobes {most.strobes:.1f} at {most.name}; coarsest step {coarsest.quantisation:.4f} % "
          f"at {coarsest.name}")
    for name, predicted, counted, ratio in compared:
        print(f"window: {name} predicts {predicted:.1f} strobes, the trim bench ran {counted:.0f}, "
              f"a ratio of {ratio:.2f} within {AGREE:g} either way")
    return 0


if __name__ == "__main__":
    sys.exit(main())
