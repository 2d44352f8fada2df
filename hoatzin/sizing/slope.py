# ---------------------------------------------------------------------------
# slope.py   Predicted period slope against the trim bench
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from hoatzin import readout

CORNERS          = {0: "tt_0c", 50: "tt_50c"}
SLOPE_TOLERANCE  = 0.25     # relative; a factor of 2 or a wrong sign misses it
PERIOD_TOLERANCE = 0.05     # relative, at 27 C
AGREEMENT        = 0.001    # relative, between the two 27 C periods


class SlopeError(ValueError):
    pass


def predicted(path):
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle).get("predicted", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SlopeError(f"{path}: unreadable sizing file ({error})") from None
    slope, period = values.get("period_slope_pct_per_k"), values.get("period_tt_27c_us")
    if not isinstance(slope, (int, float)) or not isinstance(period, (int, float)):
        raise SlopeError(f"{path}: no predicted period slope and period at 27 C")
    return slope, period


# ---------------------------------------------------------------------------
# Trim readings
# ---------------------------------------------------------------------------


def reading(folder, celsius):
    """Period at the corner and period at 27 C of one tt trim reading."""
    try:
        _, period, reference = readout.reading(folder, celsius)
    except readout.ReadoutError as error:
        raise SlopeError(str(error)) from None
    return period, reference


def measured(folder):
    """Periods at 0, 27 and 50 C from the tt_0c and tt_50c trim readings."""
    periods, references = {}, []
    for celsius, corner in CORNERS.items():
        period, reference = reading(Path(folder) / corner, celsius)
        periods[celsius] = period
        references.append(reference)

    mean = sum(references) / len(references)
    if abs(references[0] - references[1]) > AGREEMENT * mean:
        raise SlopeError(f"{folder}: periods at 27 C of {references[0]:.6f} and {references[1]:.6f} us "
                         f"differ by more than {AGREEMENT:.1%}; both come from the same deck")
    periods[27] = mean
    return periods


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def slope_of(periods):
    return (periods[50] - periods[0]) / (50 * periods[27]) * 100


def misses(expected_slope, expected_period, periods):
    """Lines for each figure outside its tolerance; empty when all hold."""
    found = []
    slope = slope_of(periods)
    if expected_slope == 0 or slope * expected_slope <= 0:
        found.append(f"period slope {slope:.4f} %/K against {expected_slope:.4f} %/K: opposite sense")
    elif abs(slope / expected_slope - 1) > SLOPE_TOLERANCE:
        found.append(f"period slope {slope:.4f} %/K against {expected_slope:.4f} %/K, "
                     f"outside {SLOPE_TOLERANCE:.0%}")
    if abs(periods[27] / expected_period - 1) > PERIOD_TOLERANCE:
        found.append(f"period at 27 C {periods[27]:.3f} us against {expected_period:.3f} us, "
                     f"outside {PERIOD_TOLERANCE:.0%}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the predicted period slope against the trim bench")
    parser.add_argument("sizing", help="sizing file of the ramp, comparators, strobe and logic")
    parser.add_argument("trim", help="trim bench folder of a sign-off run, with tt_0c and tt_50c")
    arguments = parser.parse_args(argv)
    try:
        expected_slope, expected_period = predicted(arguments.sizing)
        periods = measured(arguments.trim)
    except SlopeError as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1
    found = misses(expected_slope, expected_period, periods)
    print(f"slope: predicted {expected_slope:.4f} %/K and {expected_period:.3f} us, "
          f"bench {slope_of(periods):.4f} %/K and {periods[27]:.3f} us")
    for line in found:
        print(f"slope: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
