# ---------------------------------------------------------------------------
# offset.py   Monte Carlo of the sensor's three trip points
# ---------------------------------------------------------------------------

import argparse
import hashlib
import math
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
from hoatzin.lut.table import Library, TableError, model_library  # noqa: E402
from hoatzin.sizing.core import SizingError  # noqa: E402
from hoatzin.sizing.tsense import offsets, preamplifier  # noqa: E402

SIZING  = ("sizing/tsense_core.toml", "sizing/tsense.toml")
TABLES  = ROOT / "tests" / "cases" / "lut"
SEEDS   = range(1, 21)
SPAN    = 0.03        # V each side of VREF that each bisection searches
STEPS   = 16          # halvings, about 1 uV at the end
SUPPLY  = 1.8
MIDDLE  = SUPPLY / 2
STROBES = "36n"       # three strobe periods of about 12 ns
TSTEP   = "0.02n"
FACTOR  = 2.0         # measured sigma against predicted, either way

TRIPS = ("zero", "arm", "strongarm")

# record section: trip, trip it is referred to, sigma at the stage's input
FIGURES = {
    "strongarm": ("strongarm", "zero", "strongarm_offset_sigma_mv"),
    "arm":       ("arm",       "zero", "arm_offset_sigma_mv"),
    "window":    ("strongarm", "arm",  "offset_difference_sigma_mv"),
}

CHANGE = re.compile(r"(\w+)\.(\w+)=([0-9.]+)/([0-9.]+)")


class OffsetError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def bisection(name, decide):
    """Control lines that halve [-SPAN, SPAN] on vdiff, with the lines of
    `decide` run at each midpoint, and print the trip as name in mV."""
    return [f"let lo = {-SPAN:g}",
            f"let hi = {SPAN:g}",
            f"repeat {STEPS}",
            "  let mid = (lo + hi)/2",
            "  alter vdiff dc = mid",
            *[f"  {line}" for line in decide],
            "  destroy all",
            "end",
            f"let {name} = (lo + hi)/2*1e3",
            f"echo \"{name} = $&{name}\""]


def verdict(above, level):
    """Lines that move hi to the midpoint when the expression is past the
    level, and lo otherwise."""
    return [f"if {above} > {level:g}", "  let hi = mid", "else", "  let lo = mid", "end"]


def strobed():
    """A short run of the ring, read from the second fall of CLKB on. A
    step in which no second strobe comes is taken as below and noted as
    unarmed, so that the run can be refused if the ring stopped while
    armed."""
    return [f"tran {TSTEP} {STROBES}",
            "let second = -1",
            f"meas tran second when v(xdut.clkb)={MIDDLE:g} fall=2",
            "if second < 0",
            "  let unarmed = mid",
            "  let lo = mid",
            "else",
            "  let late = v(xdut.s) * (time ge second)",
            "  let decided = vecmax(late)",
            *[f"  {line}" for line in verdict("decided", MIDDLE)],
            "end"]


def deck(netlist, models, seed=None):
    """The whole block on its own instances with EN low, so that the logic
    holds Q low and RESET high, and the ramp held at VREF plus vdiff."""
    corner = "tt" if seed is None else "tt_mm"
    drawn = [] if seed is None else [f".option seed={seed}"]
    lines = [f"* tsense trip points, {corner}" + ("" if seed is None else f" seed {seed}"),
             f".lib {models} {corner}",
             ".temp 27",
             *drawn,
             f".include {netlist}",
             f"vsupply vdd 0 dc {SUPPLY:g}",
             "ven en 0 dc 0",
             "xdut vdd 0 en out tsense",

             # vdiff drives the block's own RAMP, against the reset switch
             # that EN low holds on. ngspice names the nets of the expanded
             # instance xdut.<net>, and a top-level element on that name
             # joins the node, as the switch's current through vdiff shows,
             # so no port is added and the netlist is included as written.
             "efollow level 0 xdut.vref 0 1",
             "vdiff xdut.ramp level dc 0",

             # Start the ring with X4 low, so that CLKB starts high and the
             # StrongARM in reset. From the operating point the ring sits at
             # its metastable level and starts when numerical noise lets it.
             ".ic v(xdut.xstrobe.x4)=0",

             ".control",
             "set num_threads=1",
             "option noopiter",
             "option method=gear trtol=1 chgtol=3e-16",
             *bisection("zero_mv", ["op", *verdict("v(xdut.op) - v(xdut.on)", 0)]),
             *bisection("arm_mv", ["op", *verdict("v(xdut.arm)", MIDDLE)]),
             f"let unarmed = {-SPAN:g}",
             *bisection("strongarm_mv", strobed()),
             "let unarmed_mv = unarmed*1e3",
             "echo \"unarmed_mv = $&unarmed_mv\"",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def figure(log, name):
    return printed(log, name, OffsetError)


def trip(log, name):
    value = figure(log, f"{name}_mv")
    if abs(value) >= 0.99 * SPAN * 1e3:
        raise OffsetError(f"{name}_mv = {value} lies at the edge of the search, so no trip was found")
    return value


def trips(log):
    """The three trips in mV of RAMP - VREF, refused when the ring stopped
    above the arming trip, where an unstrobed step taken as below would
    have moved the StrongARM's trip."""
    found = {name: trip(log, name) for name in TRIPS}
    unarmed = figure(log, "unarmed_mv")
    if unarmed >= found["arm"]:
        raise OffsetError(f"no second strobe at {unarmed} mV, above the arming trip at {found['arm']} mV")
    return found


def simulate(name, text):
    with tempfile.TemporaryDirectory(prefix=f"offset_{name}_") as folder:
        Path(folder, "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode:
        raise OffsetError(f"{name}: ngspice exited with {done.returncode}:\n{log[-1200:]}")
    return log


def run(seed, netlist, models):
    name = "nominal" if seed is None else f"seed {seed}"
    log = simulate(name.replace(" ", "_"), deck(netlist, models, seed))
    try:
        return trips(log)
    except OffsetError as error:
        raise OffsetError(f"{name}: {error}") from None


def parsed(change):
    found = CHANGE.fullmatch(change)
    if not found:
        raise OffsetError(f"change {change!r} is not PART.DEVICE=W/L")
    return found.groups()


def changed(netlist, changes, folder):
    """A copy of the netlist with devices of the block's parts resized."""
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
# Predictions
# ---------------------------------------------------------------------------


def referred(sigmas, gain):
    """Sigmas at the stages' inputs in mV, referred to the ramp."""
    if not isinstance(gain, (int, float)) or isinstance(gain, bool) or not gain > 0:
        raise OffsetError(f"preamplifier gain {gain!r} is not a positive number")
    return gain, {name: sigma / gain for name, sigma in sigmas.items()}


def predictions(sizing):
    found = sizing.get("predicted", {})
    names = [entry[2] for entry in FIGURES.values()]
    missing = [name for name in [*names, "preamp_gain"]
               if not isinstance(found.get(name), (int, float)) or isinstance(found[name], bool)]
    if missing:
        raise OffsetError(f"the sizing file predicts no {', '.join(missing)}")
    return referred({section: found[entry[2]] for section, entry in FIGURES.items()}, found["preamp_gain"])


def resized(sizing, core, changes, models):
    """The tool's gain and sigmas at tt and 27 C for the parts with an
    attempt's sizes."""
    parts = {part: {name: dict(size) for name, size in devices.items()} for part, devices in sizing["part"].items()}
    predicted = sizing["predicted"]
    try:
        for change in changes:
            part, device, width, length = parsed(change)
            parts[part][device].update(w=float(width), l=float(length))
        library = Library(TABLES)
        stage = preamplifier(library, parts, core, predicted["copy_ratio"], predicted["cr_pf"] * 1e-12, "tt", 27)
        arm, strongarm = offsets(library, parts, stage, models)
    except (SizingError, TableError, KeyError) as error:
        raise OffsetError(f"no prediction for the changed sizes ({error})") from None
    sigmas = {"strongarm": strongarm * 1e3, "arm": arm * 1e3, "window": math.hypot(arm, strongarm) * 1e3}
    return referred(sigmas, stage.gain)


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------


def summary(values):
    if len(values) < 2:
        raise OffsetError(f"{len(values)} values cannot give a sigma")
    return statistics.fmean(values), statistics.stdev(values)


def sections(samples, nominal, predicted):
    """Each record section from the samples' trips by seed and the nominal
    trips."""
    out = {}
    for section, (top, base, _) in FIGURES.items():
        values = {seed: found[top] - found[base] for seed, found in samples.items()}
        mean, sigma = summary(list(values.values()))
        out[section] = {"values":    values,
                        "mean":      mean,
                        "sigma":     sigma,
                        "nominal":   nominal[top] - nominal[base],
                        "predicted": predicted[section],
                        "ratio":     sigma / predicted[section]}
    return out


def misses(found):
    """A message for each sigma that is not within FACTOR of its prediction."""
    return [f"{section}: measured sigma {rows['sigma']:.4f} mV is {rows['ratio']:.3f} of the predicted "
            f"{rows['predicted']:.4f} mV, outside a factor of {FACTOR:g}"
            for section, rows in found.items() if not 1 / FACTOR <= rows["ratio"] <= FACTOR]


def least(values):
    seed = min(values, key=values.get)
    return seed, values[seed]


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


def listed(values, digits=4):
    return "[" + ", ".join(f"{value:.{digits}f}" for value in values) + "]"


def render(samples, nominal, found, gain, command, changes=()):
    seeds = list(samples)
    rows = ["# ---------------------------------------------------------------------------",
            "# offset.toml   Monte Carlo of the sensor's trip points",
            "# ---------------------------------------------------------------------------",
            "# Generated by benches/offset.py; do not edit.",
            f"# Command: {command}",
            "# Each trip is RAMP - VREF in mV at which one tt_mm sample of the whole",
            "# block changes a decision at 27 C and 1.8 V, all three found by bisection",
            "# in one ngspice run: zero where OP - ON changes sign, arm where ARM passes",
            "# mid-supply, strongarm where a strobe after the first decides above.",
            "# Predictions are the sizing file's sigmas at the stages' inputs over the",
            "# preamplifier's gain.",
            "",
            'generator   = "benches/offset.py"',
            f'sizing      = "{fingerprint()}"',
            f"preamp_gain = {gain:.4f}",
            f"seeds       = [{', '.join(str(seed) for seed in seeds)}]"]
    if changes:
        quoted = ", ".join(f'"{change}"' for change in changes)
        rows.append(f"changes     = [{quoted}]")
    rows += ["", "[nominal]"]
    rows += [f"{name + '_mv':12} = {nominal[name]:.4f}" for name in TRIPS]
    rows += ["", "[trips]"]
    rows += [f"{name + '_mv':12} = {listed(samples[seed][name] for seed in seeds)}" for name in TRIPS]
    for section, (top, base, _) in FIGURES.items():
        figures = found[section]
        rows += ["",
                 f"[{section}]",
                 f'about        = "{top}_mv - {base}_mv"',
                 f"mean_mv      = {figures['mean']:.4f}",
                 f"sigma_mv     = {figures['sigma']:.4f}",
                 f"predicted_mv = {figures['predicted']:.4f}",
                 f"ratio        = {figures['ratio']:.4f}",
                 f"nominal_mv   = {figures['nominal']:.4f}",
                 f"values_mv    = {listed(figures['values'][seed] for seed in seeds)}"]
        if section == "window":
            seed, value = least(figures["values"])
            rows += [f"least_mv     = {value:.4f}",
                     f"least_seed   = {seed}"]
    rows.append("")
    return "\n".join(rows)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def simulated(netlist, models, jobs):
    """Nominal trips and the samples' trips by seed; the first failed run
    cancels those not yet started."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run, seed, netlist, models) for seed in (None, *SEEDS)]
        try:
            found = [future.result() for future in futures]
        except OffsetError:
            for future in futures:
                future.cancel()
            raise
    return found[0], dict(zip(SEEDS, found[1:]))


def load(name):
    with open(ROOT / name, "rb") as handle:
        return tomllib.load(handle)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo of the sensor's trip points")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--change", action="append", default=[], metavar="PART.DEVICE=W/L",
                        help="resize a device of a copy of the netlist, for an attempt")
    arguments = parser.parse_args(argv)
    words = argv if argv is not None else sys.argv[1:]
    command = "python benches/offset.py " + " ".join(words)
    models = model_library()
    scratch = tempfile.TemporaryDirectory(prefix="offset_netlist_")
    try:
        if not models.is_file():
            raise OffsetError(f"no model library at {models}")
        netlist = str(Path(arguments.netlist).resolve())
        if not Path(netlist).is_file():
            raise OffsetError(f"no netlist at {netlist}")
        if arguments.change:
            netlist = changed(netlist, arguments.change, scratch.name)
        sizing = load(SIZING[1])
        if arguments.change:
            gain, predicted = resized(sizing, load(SIZING[0]), arguments.change, models)
        else:
            gain, predicted = predictions(sizing)
        nominal, samples = simulated(netlist, models, arguments.jobs)
        found = sections(samples, nominal, predicted)
    except (OSError, tomllib.TOMLDecodeError, OffsetError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    finally:
        scratch.cleanup()

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(samples, nominal, found, gain, command, arguments.change))
    for section, rows in found.items():
        print(f"offset: {section:9} mean {rows['mean']:8.4f} mV  sigma {rows['sigma']:7.4f} mV  "
              f"predicted {rows['predicted']:7.4f} mV  ratio {rows['ratio']:6.3f}")

    failed = misses(found)
    for message in failed:
        print(f"offset: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
