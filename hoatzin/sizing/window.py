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

FIGURES    = ("slope_mv_per_us", "strobe_mhz", "window_left_mv", "sigma_ramp_mv", "window_margin_sigma")
CORNER     = re.compile(r"^(tt|ss|ff)_(\d+)c$")
AGREE      = 1.5        # predicted over counted strobes, either way
RECOMPUTE  = 0.01       # bench margin against window left over sigma, relative
STEP_LIMIT = 0.036      # %, one strobe period over the ramp period


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name:              str
    left_mv:           float     # arming stage's firing to the StrongARM's trip, at the ramp
    sigma_mv:          float     # offset difference referred to the ramp
    margin_sigma:      float     # as the bench printed it
    recomputed_sigma:  float     # window left over sigma
    strobes:           float     # the deciding strobe included
    quantisation:      float     # one strobe period over the ramp period, in %
    seconds:           float


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WindowError(f"{where} = {value!r} is not a number")
    return float(value)


def read_toml(path, what):
    return files.read_toml(path, what, WindowError)


def corner_logs(folder, bench):
    """The command log of each nominal corner of a sign-off run of a bench;
    a corner folder without its log is an error, never a corner skipped."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WindowError(f"{folder}: no run of the {bench} bench")
    logs = {}
    for path in sorted(folder.iterdir()):
        if not (path.is_dir() and CORNER.match(path.name)):
            continue
        log = path / "command.log"
        try:
            logs[path.name] = (log, log.read_text())
        except OSError as failure:
            raise WindowError(f"{log}: unreadable {bench} log ({failure.strerror})") from None
    if not logs:
        raise WindowError(f"{folder}: no corner of the {bench} bench")
    return logs


def comparator_runs(folder):
    """Each corner's figures from a sign-off run of the comparator bench."""
    return {name: {figure: printed(text, figure, WindowError, log) for figure in FIGURES}
            for name, (log, text) in corner_logs(folder, "comparator").items()}


def counted_strobes(folder):
    """The strobes that the trim bench's reading at each corner ran."""
    return {name: printed(text, "strobes_run", WindowError, log)
            for name, (log, text) in corner_logs(folder, "trim").items()}


def plan_costs(path):
    plan = read_toml(path, "budget record").get("plan")
    if not isinstance(plan, dict):
        raise WindowError(f"{path}: no [plan]")
    return (number(plan.get("fixed_seconds"), f"{path}: fixed_seconds"),
            number(plan.get("strobe_seconds"), f"{path}: strobe_seconds"))


def predictions(sizing):
    predicted = sizing.get("predicted")
    if not isinstance(predicted, dict):
        raise WindowError("the sizing file has no [predicted]")
    return predicted


def window_sigmas(sizing):
    sigmas = number(predictions(sizing).get("window_sigmas"), "window_sigmas")
    if sigmas <= 0:
        raise WindowError(f"window_sigmas = {sigmas:g} is not a margin")
    return sigmas


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------


def corner(name, figures, period_us, fixed, per_strobe):
    """Strobes from the arming stage's firing to the StrongARM's trip, at
    the corner's own slope and ring, and what they cost."""
    slope, ring = figures["slope_mv_per_us"], figures["strobe_mhz"]
    left, sigma = figures["window_left_mv"], figures["sigma_ramp_mv"]
    if slope <= 0 or ring <= 0 or sigma <= 0 or period_us <= 0:
        raise WindowError(f"{name}: slope, strobe frequency, sigma and period must be positive")

    step = slope / ring
    strobes = max(left / step + 1, 1.0)

    return Corner(name, left, sigma, figures["window_margin_sigma"], left / sigma, strobes,
                  100 / (ring * period_us), fixed + per_strobe * math.ceil(strobes))


def predict(sizing, runs, fixed, per_strobe):
    predicted = predictions(sizing)
    corners = []
    for name, figures in runs.items():
        temp = CORNER.match(name)[2]
        period = number(predicted.get(f"period_tt_{temp}c_us"), f"period_tt_{temp}c_us")
        corners.append(corner(name, figures, period, fixed, per_strobe))
    return corners


def worst(corners):
    """The corner of least margin, and those of most strobes and coarsest step."""
    if not corners:
        raise WindowError("no corners")
    return (min(corners, key=lambda item: item.margin_sigma),
            max(corners, key=lambda item: item.strobes),
            max(corners, key=lambda item: item.quantisation))


def agreement(corners, counted):
    """Predicted over counted strobes at each corner that both benches ran."""
    shared = [item for item in corners if item.name in counted]
    if not shared:
        raise WindowError("the comparator and trim benches share no corner")
    rows = []
    for item in shared:
        if counted[item.name] <= 0:
            raise WindowError(f"{item.name}: the trim bench counted {counted[item.name]:g} strobes")
        rows.append((item.name, item.strobes, counted[item.name], item.strobes / counted[item.name]))
    return rows


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------


def misses(corners, sigmas, compared=()):
    """Every limit that the corners break, one line each."""
    least, _, coarsest = worst(corners)
    found = []
    for item in corners:
        if abs(item.margin_sigma - item.recomputed_sigma) > RECOMPUTE * abs(item.recomputed_sigma):
            found.append(f"{item.name}: the bench's margin of {item.margin_sigma:.4g} sigma is more than "
                         f"{RECOMPUTE:.0%} from window_left_mv over sigma_ramp_mv, {item.recomputed_sigma:.4g}")
    if least.margin_sigma < sigmas:
        found.append(f"{least.name}: margin of {least.margin_sigma:.2f} sigma, under the {sigmas:g} "
                     f"of the sizing file")
    if coarsest.quantisation > STEP_LIMIT:
        found.append(f"{coarsest.name}: step of {coarsest.quantisation:.4f} % of the period, past {STEP_LIMIT:g} %")
    for name, predicted, counted, ratio in compared:
        if not 1 / AGREE <= ratio <= AGREE:
            found.append(f"{name}: {predicted:.1f} strobes predicted against {counted:.0f} counted, "
                         f"a ratio of {ratio:.2f}, past {AGREE:g} either way")
    return found


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description="arming window, strobes and cost of a reading")
    parser.add_argument("sizing", help="sizing file of the ramp, comparators, strobe and logic")
    parser.add_argument("comparator", help="folder of a sign-off run of the comparator bench")
    parser.add_argument("budget", help="budget record with the plan's seconds")
    parser.add_argument("--trim", help="folder of a sign-off run of the trim bench, whose strobes are compared")
    arguments = parser.parse_args(argv)
    try:
        sizing = read_toml(arguments.sizing, "sizing file")
        sigmas = window_sigmas(sizing)
        fixed, per_strobe = plan_costs(arguments.budget)
        corners = predict(sizing, comparator_runs(arguments.comparator), fixed, per_strobe)
        least, most, coarsest = worst(corners)
        compared = agreement(corners, counted_strobes(arguments.trim)) if arguments.trim else []
    except WindowError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':8} {'left mV':>8} {'sigma mV':>8} {'margin':>7} {'strobes':>7} {'q %':>7} {'s a reading':>11}")
    for item in corners:
        print(f"{item.name:8} {item.left_mv:8.3f} {item.sigma_mv:8.3f} {item.margin_sigma:7.2f} {item.strobes:7.1f} "
              f"{item.quantisation:7.4f} {item.seconds:11.1f}")
    print(f"window: least margin {least.margin_sigma:.2f} sigma at {least.name} against {sigmas:g}; "
          f"most strobes {most.strobes:.1f} at {most.name}; coarsest step {coarsest.quantisation:.4f} % "
          f"at {coarsest.name} against {STEP_LIMIT:g} %")
    for name, predicted, counted, ratio in compared:
        print(f"window: {name} predicts {predicted:.1f} strobes, the trim bench ran {counted:.0f}, "
              f"a ratio of {ratio:.2f}")

    found = misses(corners, sigmas, compared)
    for line in found:
        print(f"window: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
