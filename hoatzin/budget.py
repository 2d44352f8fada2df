# ---------------------------------------------------------------------------
# budget.py   Two-core CI budget from recorded seconds
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMIT_S = 3000      # 50 of the 60 minutes CI may take
CORES   = 2

CONFIGURATION_KEYS = {"include", "name", "vars", "kind", "kit", "limits", "patience", "library", "spice",
                      "cell", "corner", "bench", "spec", "fault", "goal", "rebuilt"}
TABLE_KEYS = {
    "corner": {"name", "process", "vdd", "temp", "res", "cap", "hbt", "lib", "params"},
    "bench":  {"name", "deck", "command", "cell", "no_corners", "minutes", "post", "may_fail", "as_printed"},
    "spec":   {"name", "figure", "min", "max", "unit", "about", "cell", "stretch", "at", "corners", "reason",
               "samples", "statistic", "out_of_reach"},
    "fault":  {"name", "patch", "build", "fails", "command", "says", "release", "needs"},
}
RECORD_KEYS = {
    "bench": {"readings", "seconds", "source"},
    "step":  {"seconds", "source"},
    "fault": {"seconds", "source"},
}


class BudgetError(ValueError):
    pass


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise BudgetError(f"{path}: unreadable {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: garbled {what} ({error})") from None


def positive(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BudgetError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{where} = {value!r} is not positive")
    return value


def whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise BudgetError(f"{where} = {value!r} is not a whole number")
    return positive(value, where)


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------


def add_up(merged, added, where):
    """Included files add up; none may override another."""
    for key, value in added.items():
        if key not in merged:
            merged[key] = value
        elif isinstance(value, list) and isinstance(merged[key], list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged[key], dict) and not set(value) & set(merged[key]):
            merged[key] = {**merged[key], **value}
        else:
            raise BudgetError(f"{where}: {key} is set in more than one included file")


def configuration(path, root, including=()):
    """The configuration with every included file added in."""
    path = Path(path)
    if path.resolve() in including:
        raise BudgetError(f"{path}: includes itself")
    data = read_toml(path, "configuration")
    unknown = sorted(set(data) - CONFIGURATION_KEYS)
    if unknown:
        raise BudgetError(f"{path}: unknown key {', '.join(unknown)}")

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise BudgetError(f"{path}: include = {includes!r} is not a path")

    for name in includes:
        add_up(data, configuration(Path(root) / name, root, including + (path.resolve(),)), path)
    return data


def entries(config, kind, path):
    found = config.get(kind, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise BudgetError(f"{path}: {kind} is not a list of [[{kind}]] tables")
    for entry in found:
        unknown = sorted(set(entry) - TABLE_KEYS[kind])
        if unknown:
            raise BudgetError(f"{path}: [[{kind}]] {entry.get('name', '')}: unknown key {', '.join(unknown)}")
    return found


def by_name(found, kind, path):
    named = {}
    for entry in found:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise BudgetError(f"{path}: a [[{kind}]] without a name")
        if name in named:
            raise BudgetError(f"{path}: two [[{kind}]] entries named {name}")
        named[name] = entry
    return named


def bench_of(row, path):
    figure = row.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise BudgetError(f"{path}: row {row['name']}: figure = {figure!r} is not BENCH.NAME")
    return figure.split(".", 1)[0]


# ---------------------------------------------------------------------------
# Runs of a row
# ---------------------------------------------------------------------------


def combinations(row, path):
    """Every combination of the row's at values, as sorted pairs."""
    at = row.get("at", {})
    where = f"{path}: row {row['name']}: at"
    if not isinstance(at, dict):
        raise BudgetError(f"{where} = {at!r} is not a table")
    axes = []
    for key, value in sorted(at.items()):
        values = value if isinstance(value, list) else [value]
        if not values:
            raise BudgetError(f"{where}.{key} lists no value")
        for one in values:
            if not isinstance(one, (str, int, float)):
                raise BudgetError(f"{where}.{key} = {one!r} is not a value")
        axes.append([(key, one) for one in values])
    return list(itertools.product(*axes))


def seeds(row, path):
    if "samples" not in row:
        return [None]
    return list(range(1, whole(row["samples"], f"{path}: row {row['name']}: samples") + 1))


def runs_of(row, bench, corners, path):
    """The runs one row needs of its bench, each as (corner, at, sample)."""
    listed = row.get("corners", list(corners))
    if not isinstance(listed, list) or not listed or not all(isinstance(name, str) for name in listed):
        raise BudgetError(f"{path}: row {row['name']}: corners = {listed!r} is not a list of corner names")
    unknown = [name for name in listed if name not in corners]
    if unknown:
        raise BudgetError(f"{path}: row {row['name']}: no [[corner]] named {', '.join(unknown)}")

    combined, sampled = combinations(row, path), seeds(row, path)
    if "no_corners" in bench:
        return {(None, (), None)}
    return set(itertools.product(listed, combined, sampled))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Entry:
    seconds:  float
    source:   str
    readings: int = 1

    @property
    def run(self):
        return self.readings * self.seconds


def record(path):
    """The recorded entries by kind and name."""
    data = read_toml(path, "record")
    unknown = sorted(set(data) - set(RECORD_KEYS))
    if unknown:
        raise BudgetError(f"{path}: unknown key {', '.join(unknown)}")

    recorded = {}
    for kind, keys in RECORD_KEYS.items():
        group = data.get(kind, {})
        if not isinstance(group, dict):
            raise BudgetError(f"{path}: {kind} is not a table of [{kind}.NAME] entries")
        recorded[kind] = {}
        for name, entry in group.items():
            where = f"{path}: [{kind}.{name}]"
            if not isinstance(entry, dict):
                raise BudgetError(f"{where} is not a table")
            unknown, missing = sorted(set(entry) - keys), sorted(keys - set(entry))
            if unknown:
                raise BudgetError(f"{where}: unknown key {', '.join(unknown)}")
            if missing:
                raise BudgetError(f"{where}: no {', '.join(missing)}")
            if not isinstance(entry["source"], str) or not entry["source"].strip():
                raise BudgetError(f"{where}: source names no run")
            readings = whole(entry["readings"], f"{where} readings") if kind == "bench" else 1
            recorded[kind][name] = Entry(positive(entry["seconds"], f"{where} seconds"), entry["source"], readings)
    return recorded


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class Line:
    name:    str
    runs:    int
    seconds: float      # one run

    @property
    def total(self):
        return self.runs * self.seconds


@dataclass(frozen=True)
class Budget:
    lines: list
    steps: dict

    @property
    def parallel(self):
        return sum(line.total for line in self.lines) / CORES

    @property
    def total(self):
        return self.parallel + sum(self.steps.values())


def budget(config_path, record_path, root="."):
    config = configuration(config_path, root)
    recorded = record(record_path)
    corners = by_name(entries(config, "corner", config_path), "corner", config_path)
    benches = by_name(entries(config, "bench", config_path), "bench", config_path)
    rows = by_name(entries(config, "spec", config_path), "spec", config_path)
    if not corners:
        raise BudgetError(f"{config_path}: no [[corner]]")

    def bench_line(name, count, label):
        entry = recorded["bench"].get(name)
        if entry is None:
            raise BudgetError(f"{record_path}: bench {name} runs {count} times and has no [bench.{name}] entry")
        return Line(label, count, entry.run)

    # rows naming no [[bench]] run nothing
    needed = {}
    for row in rows.values():
        name = bench_of(row, config_path)
        if name in benches:
            needed.setdefault(name, set()).update(runs_of(row, benches[name], corners, config_path))
    lines = [bench_line(name, len(needed[name]), name) for name in benches if name in needed]

    for fault in entries(config, "fault", config_path):
        name = fault.get("name") or Path(str(fault.get("patch", ""))).stem
        fails = fault.get("fails", "")
        if not name:
            raise BudgetError(f"{config_path}: a [[fault]] with neither name nor patch")
        if not isinstance(fails, str):
            raise BudgetError(f"{config_path}: fault {name}: fails = {fails!r} is not a check")

        # CI does not pass --release
        if fault.get("release") is True:
            continue

        target = fails.removeprefix("spec:").removesuffix("/schematic") if fails.startswith("spec:") else ""
        if target and "/" not in target:
            row = rows.get(target)
            if row is None:
                raise BudgetError(f"{config_path}: fault {name} fails {fails}, and no [[spec]] row is named {target}")
            bench = bench_of(row, config_path)
            if bench not in benches:
                raise BudgetError(f"{config_path}: fault {name} fails {fails}, whose bench {bench} has no [[bench]]")
            count = len(runs_of(row, benches[bench], corners, config_path))
            lines.append(bench_line(bench, count, f"fault {name} ({bench})"))
            continue

        entry = recorded["fault"].get(name)
        if entry is None:
            raise BudgetError(f"{record_path}: fault {name} runs and has no [fault.{name}] entry")
        lines.append(Line(f"fault {name}", 1, entry.seconds))

    return Budget(lines, {name: entry.seconds for name, entry in recorded["step"].items()})


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def report(result):
    text = [f"{line.name:<30}{line.runs:>5} x {line.seconds:>7.1f} s = {line.total:>9.1f} s"
            for line in result.lines]
    text.append(f"{f'runs over {CORES} cores':<50}{result.parallel:>9.1f} s")
    text += [f"{f'step {name}':<50}{seconds:>9.1f} s" for name, seconds in result.steps.items()]

    # rounded up so that the printed figure agrees with the verdict
    text.append(f"budget: {math.ceil(result.total)} s of {LIMIT_S} s")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-core CI budget of a sign-off configuration")
    parser.add_argument("configuration", help="sign-off configuration, such as signoff/tsense.toml")
    parser.add_argument("record", help="recorded seconds, such as runs/budget.toml")
    arguments = parser.parse_args(argv)
    try:
        result = budget(arguments.configuration, arguments.record)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    if result.total > LIMIT_S:
        print(f"budget: {result.total - LIMIT_S:.0f} s over", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
