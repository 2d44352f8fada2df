# ---------------------------------------------------------------------------
# offset.py   Monte Carlo of the two comparators' trip points
# ---------------------------------------------------------------------------

import argparse
import hashlib
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatzin.figures import printed  # noqa: E402
from hoatzin.lut.table import Library, model_library  # noqa: E402
from hoatzin.sizing.core import SizingError  # noqa: E402
from hoatzin.sizing.tsense import offsets  # noqa: E402

SIZING    = ("sizing/tsense_core.toml", "sizing/tsense.toml")
TABLES    = ROOT / "tests" / "cases" / "lut"
SEEDS     = range(1, 21)
SPAN      = 0.06        # V each side of the reference that the bisection searches
STEPS     = 16          # halvings, about 2 uV at the end
SETTLE    = "7.5n"      # decision read 5.4 ns into the evaluation
ARMED     = 0.9         # V, mid-supply at 1.8 V
CLOCKED   = 2.1e-9      # s, the clock's fall ends
OVERDRIVE = 1e-4        # V either side of the nominal trip for the decision time

COMPARATORS = ("arm", "strongarm")
CHANGE      = re.compile(r"(\w+)\.(\w+)=([0-9.]+)/([0-9.]+)")


class OffsetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def bisection(decide):
    """Control lines that halve [-SPAN, SPAN] on vdiff, with the lines of
    `decide` run at each midpoint."""
    return [f"let lo = {-SPAN:g}",
            f"let hi = {SPAN:g}",
            f"repeat {STEPS}",
            "  let mid = (lo + hi)/2",
            "  alter vdiff dc = mid",
            *[f"  {line}" for line in decide],
            "  destroy all",
            "end",
            "let trip_mv = (lo + hi)/2*1e3",
            "echo \"trip_mv = $&trip_mv\""]


def verdict(above):
    """Lines that move hi to the midpoint when the expression above is past
    mid-supply, and lo otherwise."""
    return [f"if {above} > {ARMED:g}", "  let hi = mid", "else", "  let lo = mid", "end"]


def single_strobe():
    """One strobe of 5.9 ns, read 5.4 ns into it; a late decision counts as
    below, so the trip is the one that a strobe of that length sees."""
    return ["tran 0.01n 9n", f"meas tran decided find v(s) at={SETTLE}", *verdict("decided")]


def ramp_capacitor(sizing):
    size = sizing["part"]["ramp"]["CR"]
    return f"xcr ramp 0 sky130_fd_pr__cap_mim_m3_1 w={size['w']:g} l={size['l']:g} m={int(size['units'])}"


def strongarm_inputs(sizing, vref_side):
    lines = ["efollow follow 0 vref 0 1",
             "vdiff level follow dc 0",
             "rhold level ramp 100meg",
             ramp_capacitor(sizing)]
    if vref_side:
        lines.append(f"xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w={vref_side:g} l={vref_side:g}")
    return lines


def deck(comparator, netlist, models, seed, sizing, vref_side=0.0):
    """The comparator beside the real core. The StrongARM's ramp input holds
    CR through 100 Mohm, so its kick lands on the capacitance it meets in a
    reading, and the level follows VREF plus vdiff."""
    lines = [f"* {comparator} trip point, tt_mm seed {seed}",
             f".lib {models} tt_mm",
             ".temp 27",
             f".option seed={seed}",
             f".include {netlist}",
             "vsupply vdd 0 dc 1.8",
             "xcore vdd 0 vref varm g vcp tsense_core"]
    if comparator == "arm":
        lines += ["vdiff ramp varm dc 0",
                  "xarm vdd 0 g ramp varm arm tsense_arm"]
        decide = ["op", *verdict("v(arm)")]
    else:
        lines += [*strongarm_inputs(sizing, vref_side),
                  "vclock clkb 0 pwl(0 1.8 2n 1.8 2.1n 0 8n 0 8.1n 1.8)",
                  "xsa vdd 0 clkb ramp vref s tsense_strongarm"]
        decide = single_strobe()
    lines += [".control",
              "set num_threads=1",
              "option noopiter",
              "option method=gear trtol=1 chgtol=3e-16",
              *bisection(decide),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def decision_deck(netlist, models, sizing, vref_side=0.0):
    """The nominal StrongARM's trip point, then its time to decide with the
    ramp OVERDRIVE above and below it, from the end of the clock's fall."""
    lines = ["* strongarm trip and decision time, tt",
             f".lib {models} tt",
             ".temp 27",
             f".include {netlist}",
             "vsupply vdd 0 dc 1.8",
             "xcore vdd 0 vref varm g vcp tsense_core",
             *strongarm_inputs(sizing, vref_side),
             "vclock clkb 0 pwl(0 1.8 2n 1.8 2.1n 0 40n 0 40.1n 1.8)",
             "xsa vdd 0 clkb ramp vref s tsense_strongarm",
             ".control",
             "set num_threads=1",
             "option noopiter",
             "option method=gear trtol=1 chgtol=3e-16",
             *bisection(single_strobe()),
             "let level = trip_mv*1e-3 + " + f"{OVERDRIVE:g}",
             "alter vdiff dc = level",
             "tran 0.01n 40n",
             f"meas tran above when v(xsa.op)={ARMED:g} rise=1",
             f"let above_ns = (above - {CLOCKED:g})*1e9",
             "echo \"above_ns = $&above_ns\"",
             "let level = trip_mv*1e-3 - " + f"{OVERDRIVE:g}",
             "alter vdiff dc = level",
             "tran 0.01n 40n",
             f"meas tran below when v(xsa.on)={ARMED:g} rise=1",
             f"let below_ns = (below - {CLOCKED:g})*1e9",
             "echo \"below_ns = $&below_ns\"",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def figure(log, name):
    return printed(log, name, OffsetError)


def trip(log):
    value = figure(log, "trip_mv")
    if abs(value) >= 0.99 * SPAN * 1e3:
        raise OffsetError(f"trip_mv = {value} lies at the edge of the search, so no trip was found")
    return value


def simulate(name, text):
    with tempfile.TemporaryDirectory(prefix=f"offset_{name}_") as folder:
        Path(folder, "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode:
        raise OffsetError(f"{name}: ngspice exited with {done.returncode}:\n{log[-1200:]}")
    return log


def run(comparator, seed, netlist, models, sizing, vref_side=0.0):
    log = simulate(f"{comparator}_{seed}", deck(comparator, netlist, models, seed, sizing, vref_side))
    try:
        return trip(log)
    except OffsetError as error:
        raise OffsetError(f"{comparator} seed {seed}: {error}") from None


def decision(netlist, models, sizing, vref_side=0.0):
    """The nominal trip point in mV and the slower decision about it in ns."""
    log = simulate("decision", decision_deck(netlist, models, sizing, vref_side))
    values = [figure(log, name) for name in ("above_ns", "below_ns")]
    if min(values) <= 0:
        raise OffsetError(f"decision times {values} ns are not positive")
    return trip(log), max(values)


def parsed(change):
    found = CHANGE.fullmatch(change)
    if not found:
        raise OffsetError(f"change {change!r} is not PART.DEVICE=W/L")
    return found.groups()


def changed(netlist, changes, folder):
    """A copy of the netlist with devices of the readout's parts resized."""
    text = Path(netlist).read_text()
    for change in changes:
        part, device, width, length = parsed(change)
        body = re.search(rf"(?ms)^\.subckt tsense_{part} .*?^\.ends tsense_{part}$", text)
        line = body and re.search(rf"(?m)^X{device} .* w=\S+ l=\S+", body[0])
        if not line:
            raise OffsetError(f"change {change!r}: no device {device} in tsense_{part}")
        resized = re.sub(r"w=\S+ l=\S+", f"w={width} l={length}", line[0])
        text = text[:body.start()] + body[0].replace(line[0], resized) + text[body.end():]
    path = Path(folder) / "netlist.spice"
    path.write_text(text)
    return str(path)


def fingerprint(root=ROOT):
    digest = hashlib.sha256()
    for name in SIZING:
        digest.update(Path(root, name).read_bytes())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


def summary(trips):
    if len(trips) < 2:
        raise OffsetError(f"{len(trips)} trip points cannot give a sigma")
    return statistics.fmean(trips), statistics.stdev(trips)


def render(results, predicted, command, nominal, changes=(), vref_side=0.0):
    rows = ["# ---------------------------------------------------------------------------",
            "# offset.toml   Monte Carlo of the comparators' trip points",
            "# ---------------------------------------------------------------------------",
            "# Generated by benches/offset.py; do not edit.",
            f"# Command: {command}",
            "# Each trip is the input difference, in mV, at which one tt_mm sample's",
            "# comparator changes its decision at 27 C and 1.8 V, found by bisection.",
            "",
            'generator = "benches/offset.py"',
            f'sizing    = "{fingerprint()}"']
    if changes or vref_side:
        quoted = ", ".join(f'"{change}"' for change in changes)
        rows += [f"changes   = [{quoted}]",
                 f"vref_mim  = {vref_side:g}"]
    rows.append("")
    for comparator in results:
        trips = results[comparator]
        mean, sigma = summary(list(trips.values()))
        rows += [f"[{comparator}]",
                 f"mean_mv      = {mean:.4f}",
                 f"sigma_mv     = {sigma:.4f}",
                 f"predicted_mv = {predicted[comparator]:.4f}",
                 f"seeds        = [{', '.join(str(seed) for seed in trips)}]",
                 f"trips_mv     = [{', '.join(f'{value:.4f}' for value in trips.values())}]"]
        if comparator == "strongarm":
            rows += [f"nominal_mv   = {nominal[0]:.4f}",
                     f"decision_ns  = {nominal[1]:.3f}"]
        rows.append("")
    return "\n".join(rows)


def predictions(sizing):
    found = sizing.get("predicted", {})
    names = {"arm": "arm_offset_sigma_mv", "strongarm": "strongarm_offset_sigma_mv"}
    missing = [name for name in names.values() if not isinstance(found.get(name), (int, float))]
    if missing:
        raise OffsetError(f"the sizing file predicts no {', '.join(missing)}")
    return {comparator: found[name] for comparator, name in names.items()}


def resized(sizing, changes, models):
    """The tool's predictions for the parts with an attempt's sizes."""
    parts = {part: {name: dict(size) for name, size in devices.items()} for part, devices in sizing["part"].items()}
    for change in changes:
        part, device, width, length = parsed(change)
        parts[part][device].update(w=float(width), l=float(length))
    try:
        arm, strongarm = offsets(Library(TABLES), parts, sizing["predicted"]["tail_na"] * 1e-9 / 2, models)
    except (SizingError, KeyError) as error:
        raise OffsetError(f"no prediction for the changed sizes ({error})") from None
    return {"arm": arm * 1e3, "strongarm": strongarm * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the comparators' trip points")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--change", action="append", default=[], metavar="PART.DEVICE=W/L",
                        help="resize a device of a copy of the netlist, for an attempt")
    parser.add_argument("--vref-mim", type=float, default=0.0, metavar="SIDE",
                        help="square MIM on VREF beside the StrongARM, side in um, for an attempt")
    parser.add_argument("--only", choices=COMPARATORS, help="one comparator")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python benches/offset.py " + " ".join(words)
    models = model_library()
    comparators = [arguments.only] if arguments.only else list(COMPARATORS)
    scratch = tempfile.TemporaryDirectory(prefix="offset_netlist_")
    try:
        if not models.is_file():
            raise OffsetError(f"no model library at {models}")
        netlist = str(Path(arguments.netlist).resolve())
        if arguments.change:
            netlist = changed(netlist, arguments.change, scratch.name)
        with open(ROOT / SIZING[1], "rb") as handle:
            sizing = tomllib.load(handle)
        predicted = resized(sizing, arguments.change, models) if arguments.change else predictions(sizing)
        side = arguments.vref_mim
        jobs = [(comparator, seed) for comparator in comparators for seed in SEEDS]
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            timed = pool.submit(decision, netlist, models, sizing, side) if "strongarm" in comparators else None
            trips = list(pool.map(lambda job: run(*job, netlist, models, sizing, side), jobs))
            nominal = timed.result() if timed else None
    except (OSError, tomllib.TOMLDecodeError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    finally:
        scratch.cleanup()
    results = {comparator: {} for comparator in comparators}
    for (comparator, seed), value in zip(jobs, trips):
        results[comparator][seed] = value
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(results, predicted, command, nominal, arguments.change, arguments.vref_mim))
    for comparator in comparators:
        mean, sigma = summary(list(results[comparator].values()))
        print(f"offset: {comparator:9} mean {mean:8.3f} mV  sigma {sigma:7.3f} mV  "
              f"predicted {predicted[comparator]:7.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
