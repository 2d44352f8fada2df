# ---------------------------------------------------------------------------
# slope.py   Predicted period slope against the period bench
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib

TEMPS           = (0, 27, 50)
SLOPE_TOLERANCE = 0.25      # relative; a factor of 2 or a wrong sign misses it
PERIOD_TOLERANCE = 0.05     # relative, at 27 C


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


def measured(path):
    """Periods at 0, 27 and 50 C from a period bench log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise SlopeError(f"{path}: unreadable bench log ({error})") from None
    periods = {}
    for temp in TEMPS:
        found = re.findall(rf"(?m)^period_{temp}c_us\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise SlopeError(f"{path}: {len(found)} lines of period_{temp}c_us, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise SlopeError(f"{path}: period_{temp}c_us = {found[0]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SlopeError(f"{path}: period_{temp}c_us = {value} is not a period")
        periods[temp] = value
    return periods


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
    parser = argparse.ArgumentParser(description="hold the predicted period slope against the period bench")
    parser.add_argument("sizing", help="sizing file of the ramp, comparators, strobe and logic")
    parser.add_argument("log", help="run.log of the period bench at a tt corner")
    arguments = parser.parse_args(argv)
    try:
        expected_slope, expected_period = predicted(arguments.sizing)
        periods = measured(arguments.log)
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
