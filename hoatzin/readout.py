# ---------------------------------------------------------------------------
# readout.py   Period readout and its fixed correction
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from hoatzin import files
from hoatzin.files import write_whole
from hoatzin.models import xhigh_po
from hoatzin.models.xhigh_po import Law, ModelError

GENERATOR = "hoatzin.readout"
KIT       = "sky130A"
KELVIN    = 273.15
TRIM      = 27.0
READABLE  = (-10.0, 60.0)   # 0 to 50 C widened by 10 K on each side
STEP      = 0.5             # K, grid of the monotonic check
TOLERANCE = 1e-9            # K, bisection
SINGULAR  = 1e-9            # relative determinant of the fit

CORNERS = {"tt_0c": 0.0, "tt_50c": 50.0}
KEYS    = ("celsius", "period_us", "period_27c_us", "process")
RULE    = "# " + "-" * 75


class ReadoutError(ValueError):
    pass


def number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if value is None:
        raise ReadoutError(f"{where}: no {key}")
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ReadoutError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


# ---------------------------------------------------------------------------
# Inverse
# ---------------------------------------------------------------------------


def ratio_at(celsius, law):
    """P/P27 of a die at the given temperature."""
    return (TRIM + KELVIN) / (celsius + KELVIN) * law.ratio(celsius, TRIM)


def check_falling(law):
    low, high = READABLE
    count = round((high - low) / STEP)
    grid = [low + index * STEP for index in range(count + 1)]
    if any(law.factor(celsius) <= 0 for celsius in grid):
        raise ReadoutError(f"{law} gives a resistance of zero or less between {low:g} and {high:g} C")
    values = [ratio_at(celsius, law) for celsius in grid]
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise ReadoutError(f"{law} does not make the period ratio fall from {low:g} to {high:g} C")


def check_period(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ReadoutError(f"{name} {value!r} is not a period")


def raw(period, period27, law):
    """Temperature in C whose P/P27 is period/period27, before the correction."""
    check_period("period", period)
    check_period("period at 27 C", period27)
    check_falling(law)
    target = period / period27

    low, high = READABLE
    top, bottom = ratio_at(low, law), ratio_at(high, law)
    if not bottom <= target <= top:
        raise ReadoutError(f"period ratio {target:.6f} outside what {low:g} to {high:g} C gives "
                           f"({bottom:.6f} to {top:.6f})")

    while high - low > TOLERANCE:
        middle = (low + high) / 2
        if ratio_at(middle, law) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def corrected(celsius, first, second):
    step = celsius - TRIM
    return celsius - (first * step + second * step * step)


@dataclass(frozen=True)
class Readout:
    law:    Law
    first:  float
    second: float

    def temperature(self, period, period27):
        return corrected(raw(period, period27, self.law), self.first, self.second)

    def error(self, period, period27, celsius):
        return self.temperature(period, period27) - celsius


# ---------------------------------------------------------------------------
# Correction file
# ---------------------------------------------------------------------------


def read_toml(path, what):
    return files.read_toml(path, what, ReadoutError)


def load(path):
    values = read_toml(path, "correction file")

    generator = values.get("generator")
    if generator != GENERATOR:
        raise ReadoutError(f"{path}: generator {generator!r}, not {GENERATOR!r}")

    law = Law(*(number(values.get("law"), key, f"{path} [law]") for key in ("tc1", "tc2", "tnom")))
    first, second = (number(values.get("correction"), key, f"{path} [correction]") for key in ("first", "second"))
    return Readout(law, first, second)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------


def fit(readings, law):
    """First and second order terms that read both (celsius, period, period27) exactly."""
    if len(readings) != 2 or any(len(reading) != 3 for reading in readings):
        raise ReadoutError("the fit takes two readings of (celsius, period, period at 27 C)")
    (one, period_one, period27_one), (other, period_other, period27_other) = readings
    for celsius in (one, other):
        if isinstance(celsius, bool) or not isinstance(celsius, Real) or not math.isfinite(celsius):
            raise ReadoutError(f"reading temperature {celsius!r} is not a number")
        if celsius == TRIM:
            raise ReadoutError(f"a reading at {TRIM:g} C, where the correction is zero, fits nothing")
    if one == other:
        raise ReadoutError(f"both readings are at {one:g} C")

    step_one = raw(period_one, period27_one, law) - TRIM
    step_other = raw(period_other, period27_other, law) - TRIM
    determinant = step_one * step_other * (step_other - step_one)
    scale = (abs(step_one) + abs(step_other)) ** 3
    if abs(determinant) <= SINGULAR * scale:
        raise ReadoutError(f"raw readings {step_one + TRIM:.6f} and {step_other + TRIM:.6f} C "
                           f"give a singular fit")

    miss_one = step_one + TRIM - one
    miss_other = step_other + TRIM - other
    first = (miss_one * step_other ** 2 - miss_other * step_one ** 2) / determinant
    second = (step_one * miss_other - step_other * miss_one) / determinant
    return first, second


# ---------------------------------------------------------------------------
# Generator
# ---------------------------------------------------------------------------


def record(folder, celsius, period, period27, process):
    """One trim reading, in the form that reading() takes back."""
    (Path(folder) / "reading.toml").write_text(
        f"celsius       = {celsius:g}\n"
        f"period_us     = {period:.6f}\n"
        f"period_27c_us = {period27:.6f}\n"
        f"process       = {json.dumps(process)}\n")


def reading(folder, celsius):
    """(celsius, period_us, period_27c_us) of one tt corner of the trim bench."""
    path = Path(folder) / "reading.toml"
    values = read_toml(path, "reading")

    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS))
    if missing or unknown:
        raise ReadoutError(f"{path}: missing keys {missing}, unknown keys {unknown}; "
                           f"a reading holds {', '.join(KEYS)}")
    if values["process"] != "tt":
        raise ReadoutError(f"{path}: process {values['process']!r}; the correction is fitted at tt only")

    found = number(values, "celsius", path)
    if found != celsius:
        raise ReadoutError(f"{path}: celsius = {found:g}, not the {celsius:g} C of corner {Path(folder).name}")
    period, period27 = number(values, "period_us", path), number(values, "period_27c_us", path)
    check_period(f"{path}: period_us", period)
    check_period(f"{path}: period_27c_us", period27)
    return found, period, period27


def value(item):
    return json.dumps(item) if isinstance(item, str) else repr(item)


def table(name, rows):
    width = max(len(key) for key in rows)
    return [f"[{name}]"] + [f"{key:<{width}} = {value(item)}" for key, item in rows.items()] + [""]


def title(text):
    return [RULE, f"# {text}", RULE, ""]


def render(runs, readings, law, source, first, second, command):
    rows = [RULE,
            "# readout.toml   Fixed correction of the period readout",
            RULE,
            f"# Generated by {GENERATOR} from the tt trim readings in {runs}; do not edit.",
            f"# Command: {command}",
            f"# T_est = x - (first (x - {TRIM:g}) + second (x - {TRIM:g})^2), x the raw reading in C.",
            "",
            f'generator = "{GENERATOR}"',
            ""]
    rows += title("Law")
    rows += table("law", {"tc1": law.tc1, "tc2": law.tc2, "tnom": law.tnom, "source": source})
    rows += title("Correction")
    rows += table("correction", {"first": first, "second": second})
    rows += title("Fit")
    for corner, (celsius, period, period27) in readings.items():
        rows += table(f"fit.{corner}", {"celsius": celsius, "period_us": period, "period_27c_us": period27,
                                         "raw_c": raw(period, period27, law)})
    return "\n".join(rows[:-1]) + "\n"


def write(runs, out, command=""):
    readings = {corner: reading(Path(runs) / corner, celsius) for corner, celsius in CORNERS.items()}
    law = xhigh_po.law(KIT)
    folder = xhigh_po.combined(KIT)
    source = str((folder / xhigh_po.FILES["body"]).relative_to(folder.parents[2]))
    first, second = fit(list(readings.values()), law)
    text = render(runs, readings, law, source, first, second, command)

    return write_whole(out, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the readout's fixed correction to the tt trim readings")
    parser.add_argument("runs", help="trim bench folder of a sign-off run, with tt_0c and tt_50c")
    parser.add_argument("out", help="correction file to write")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    try:
        write(arguments.runs, arguments.out, command=f"python -m {GENERATOR} " + " ".join(words))
    except (ReadoutError, ModelError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1
    print(f"readout: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
