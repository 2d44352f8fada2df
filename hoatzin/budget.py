# ---------------------------------------------------------------------------
# budget.py   Two-core CI budget, recorded and planned
# ---------------------------------------------------------------------------

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from hoatzin import files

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
PLAN_KEYS = {
    "plan":     {"strobes", "fixed_seconds", "strobe_seconds", "source", "estimate", "wave", "row"},
    "estimate": {"bisection_strobes", "ring_strobes", "source"},
    "wave":     {"factor", "source"},
}
FORMS = ("full", "short", "recorded", "none")


class BudgetError(ValueError):
    pass


def read_toml(path, what):
    return files.read_toml(path, what, BudgetError)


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


def filled(value, where, what):
    if not isinstance(value, str) or not value.strip():
        raise BudgetError(f"{where}: {what}")
    return value


def table(value, keys, where, optional=()):
    if not isinstance(value, dict):
        raise BudgetError(f"{where} is not a table")
    unknown, missing = sorted(set(value) - keys - set(optional)), sorted(keys - set(value))
    if unknown:
        raise BudgetError(f"{where}: unknown key {', '.join(unknown)}")
    if missing:
        raise BudgetError(f"{where}: no {', '.join(missing)}")
    return value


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
    unknown = sorted(set(data) - set(RECORD_KEYS) - {"plan"})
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
            table(entry, keys, where)
            filled(entry["source"], where, "source names no run")
            readings = whole(entry["readings"], f"{where} readings") if kind == "bench" else 1
            recorded[kind][name] = Entry(positive(entry["seconds"], f"{where} seconds"), entry["source"], readings)
    return recorded


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class RowPlan:
    form:     str
    readings: int = 0
    wave:     bool = False


@dataclass(frozen=True)
class Plan:
    full:  float        # seconds a full reading
    short: float        # seconds a short reading, estimated
    wave:  float        # cost factor of the square wave on VDD
    rows:  dict


def row_plan(entry, where):
    if not isinstance(entry, dict):
        raise BudgetError(f"{where} is not a table")
    form = entry.get("form")
    if form not in FORMS:
        raise BudgetError(f"{where}: form = {form!r} is none of {', '.join(FORMS)}")

    if form == "none":
        table(entry, {"form", "reason"}, where)
        filled(entry["reason"], where, "a row that runs nothing needs a reason")
        return RowPlan(form)

    table(entry, {"form", "readings"}, where, optional={"wave"} if form in ("full", "short") else ())
    wave = entry.get("wave", False)
    if not isinstance(wave, bool):
        raise BudgetError(f"{where}: wave = {wave!r} is not true or false")
    return RowPlan(form, whole(entry["readings"], f"{where} readings"), wave)


def read_plan(path):
    """Seconds a reading of each form, and each row's plan."""
    data = read_toml(path, "record")
    if "plan" not in data:
        raise BudgetError(f"{path}: no [plan]")
    plan = table(data["plan"], PLAN_KEYS["plan"], f"{path}: [plan]")
    estimate = table(plan["estimate"], PLAN_KEYS["estimate"], f"{path}: [plan.estimate]")
    wave = table(plan["wave"], PLAN_KEYS["wave"], f"{path}: [plan.wave]")
    for where, entry in (("plan", plan), ("plan.estimate", estimate), ("plan.wave", wave)):
        filled(entry["source"], f"{path}: [{where}]", "source names no run")

    strobes = whole(plan["strobes"], f"{path}: [plan] strobes")
    fixed = positive(plan["fixed_seconds"], f"{path}: [plan] fixed_seconds")
    strobe = positive(plan["strobe_seconds"], f"{path}: [plan] strobe_seconds")
    pieces = sum(whole(estimate[key], f"{path}: [plan.estimate] {key}") for key in PLAN_KEYS["estimate"] - {"source"})

    if not isinstance(plan["row"], dict):
        raise BudgetError(f"{path}: [plan] row is not a table of [plan.row.NAME] entries")
    rows = {name: row_plan(entry, f"{path}: [plan.row.{name}]") for name, entry in plan["row"].items()}
    return Plan(fixed + strobes * strobe, fixed + pieces * strobe,
                positive(wave["factor"], f"{path}: [plan.wave] factor"), rows)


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


def signoff_tables(config_path, root):
    """Corners, benches and rows of a configuration, by name."""
    config = configuration(config_path, root)
    corners = by_name(entries(config, "corner", config_path), "corner", config_path)
    benches = by_name(entries(config, "bench", config_path), "bench", config_path)
    rows = by_name(entries(config, "spec", config_path), "spec", config_path)
    if not corners:
        raise BudgetError(f"{config_path}: no [[corner]]")
    return config, corners, benches, rows


def ci_faults(config, benches, rows, path):
    """Each fault CI runs, with the row it runs again or None."""
    for fault in entries(config, "fault", path):
        name = fault.get("name") or Path(str(fault.get("patch", ""))).stem
        fails = fault.get("fails", "")
        if not name:
            raise BudgetError(f"{path}: a [[fault]] with neither name nor patch")
        if not isinstance(fails, str):
            raise BudgetError(f"{path}: fault {name}: fails = {fails!r} is not a check")

        # CI does not pass --release
        if fault.get("release") is True:
            continue

        target = fails.removeprefix("spec:").removesuffix("/schematic") if fails.startswith("spec:") else ""
        if not target or "/" in target:
            yield name, None
            continue

        row = rows.get(target)
        if row is None:
            raise BudgetError(f"{path}: fault {name} fails {fails}, and no [[spec]] row is named {target}")
        bench = bench_of(row, path)
        if bench not in benches:
            raise BudgetError(f"{path}: fault {name} fails {fails}, whose bench {bench} has no [[bench]]")
        yield name, row


def fault_entry(recorded, name, path):
    entry = recorded["fault"].get(name)
    if entry is None:
        raise BudgetError(f"{path}: fault {name} runs and has no [fault.{name}] entry")
    return entry


def budget(config_path, record_path, root="."):
    config, corners, benches, rows = signoff_tables(config_path, root)
    recorded = record(record_path)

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

    for name, row in ci_faults(config, benches, rows, config_path):
        if row is None:
            lines.append(Line(f"fault {name}", 1, fault_entry(recorded, name, record_path).seconds))
            continue
        bench = bench_of(row, config_path)
        count = len(runs_of(row, benches[bench], corners, config_path))
        lines.append(bench_line(bench, count, f"fault {name} ({bench})"))

    return Budget(lines, {name: entry.seconds for name, entry in recorded["step"].items()})


# ---------------------------------------------------------------------------
# Planned budget
# ---------------------------------------------------------------------------


@dataclass(frozen=True)
class PlanLine:
    bench:    str
    name:     str
    runs:     int
    readings: int
    form:     str
    seconds:  float     # one reading

    @property
    def total(self):
        return self.runs * self.readings * self.seconds


def plan(config_path, record_path, root="."):
    """The two-core budget of the plan, one line per bench and row."""
    config, corners, benches, rows = signoff_tables(config_path, root)
    recorded = record(record_path)
    planned = read_plan(record_path)

    missing = [name for name in rows if name not in planned.rows]
    if missing:
        raise BudgetError(f"{record_path}: row {', '.join(missing)} of {config_path} has no [plan.row.NAME]")
    foreign = [name for name in planned.rows if name not in rows]
    if foreign:
        raise BudgetError(f"{record_path}: [plan.row.{foreign[0]}] is no row of {config_path}")

    def priced(row):
        """The row's bench, plan and seconds a reading."""
        name, bench, how = row["name"], bench_of(row, config_path), planned.rows[row["name"]]
        where = f"{record_path}: [plan.row.{name}]"
        if how.form == "none":
            if bench in benches:
                raise BudgetError(f"{where} runs nothing, but bench {bench} runs in CI")
            return bench, how, 0.0
        if how.form == "recorded":
            entry = recorded["bench"].get(bench)
            if entry is None:
                raise BudgetError(f"{where} takes recorded seconds, and there is no [bench.{bench}] entry")
            if entry.readings != how.readings:
                raise BudgetError(f"{where}: readings = {how.readings}, and [bench.{bench}] records {entry.readings}")
            seconds = entry.seconds
        else:
            seconds = planned.full if how.form == "full" else planned.short
        return bench, how, seconds * (planned.wave if how.wave else 1.0)

    # binding rows first, so that they carry the runs a stretch row shares
    order = list(dict.fromkeys(list(benches) + [bench_of(row, config_path) for row in rows.values()]))
    ranked = sorted(rows.values(), key=lambda row: (planned.rows[row["name"]].form == "none",
                                                    order.index(bench_of(row, config_path)),
                                                    row.get("stretch") is True))

    lines, taken = [], {}
    for row in ranked:
        bench, how, seconds = priced(row)
        runs = set() if how.form == "none" else runs_of(row, benches.get(bench, {}), corners, config_path)
        shared = taken.setdefault((bench, how.form, how.wave), {})
        for run in runs & set(shared):
            if shared[run] != how.readings:
                raise BudgetError(f"{record_path}: [plan.row.{row['name']}] reads {how.readings} in runs of "
                                  f"{bench} that another row reads {shared[run]} times")
        added = runs - set(shared)
        shared.update(dict.fromkeys(added, how.readings))
        lines.append(PlanLine(bench, row["name"], len(added), how.readings, how.form, seconds))

    for name, row in ci_faults(config, benches, rows, config_path):
        if row is None:
            entry = fault_entry(recorded, name, record_path)
            lines.append(PlanLine("", f"fault {name}", 1, 1, "recorded", entry.seconds))
            continue
        bench, how, seconds = priced(row)
        runs = runs_of(row, benches[bench], corners, config_path)
        lines.append(PlanLine(bench, f"fault {name}", len(runs), how.readings, how.form, seconds))

    return Budget(lines, {name: entry.seconds for name, entry in recorded["step"].items()})


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def report(result):
    text = [f"{line.name:<30}{line.runs:>5} x {line.seconds:>7.1f} s = {line.total:>9.1f} s"
            for line in result.lines]
    text.append(f"{f'runs over {CORES} cores':<50}{result.parallel:>9.1f} s")
    text += [f"{f'step {name}':<50}{seconds:>9.1f} s" for name, seconds in result.steps.items()]
    return text


def report_plan(result):
    text = [f"{'bench':<14}{'row':<22}{'runs':>5}{'readings':>10}  {'form':<10}{'reading':>9}{'seconds':>11}"]
    text += [f"{line.bench:<14}{line.name:<22}{line.runs:>5}{line.readings:>10}  {line.form:<10}"
             f"{line.seconds:>7.1f} s{line.total:>9.1f} s" for line in result.lines]
    text.append(f"{f'planned runs over {CORES} cores':<62}{result.parallel:>9.1f} s")
    text.append(f"{'steps as recorded':<62}{sum(result.steps.values()):>9.1f} s")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="two-core CI budget of a sign-off configuration, recorded and planned")
    parser.add_argument("configuration", help="sign-off configuration, such as signoff/tsense.toml")
    parser.add_argument("record", help="recorded seconds and the plan, such as runs/budget.toml")
    arguments = parser.parse_args(argv)
    try:
        recorded = budget(arguments.configuration, arguments.record)
        planned = plan(arguments.configuration, arguments.record)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(recorded) + [""] + report_plan(planned) + [""]))

    # rounded up so that the printed figures agree with the verdict
    status = 0
    for label, result in (("recorded", recorded), ("planned", planned)):
        print(f"{label + ':':<10}{math.ceil(result.total):>6} s of {LIMIT_S} s")
        if result.total > LIMIT_S:
            print(f"budget: {label} {result.total - LIMIT_S:.0f} s over", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
