# ---------------------------------------------------------------------------
# startup.py   Core start-up and its relaxation cycle
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoatzin.figures import printed  # noqa: E402

CELL     = "tsense_core"
SUPPLIES = {"low": 0.9, "nom": 1.0, "high": 1.1}
RAMP     = 10e-6
STOP     = 120e-6     # 110 us past the ramp
WINDOW   = 20e-6      # the swing's span, at the end of a run
STEP     = 20e-9      # a cycle of about 1 MHz slews G for some 500 ns
KICK_AT  = 5e-6
KICK     = (1e-6, 200e-9)
KICK_END = 55e-6      # the swing is read 30 us after the kick, as after the ramp
SETTLED  = 0.01       # of the running S, for the settling time
STARTED  = 0.01       # the kick run's S against the running one before the kick
REACHED  = 0.05       # V on R during the kick, against a floating name
FOLDED   = "folded.spice"


class StartupError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Wire resistance folded
# ---------------------------------------------------------------------------


def base(node):
    """An extracted node's net: Magic names the pieces of a net NET__..."""
    return node.split("__")[0]


# The extracted core carries some 18,000 wire resistors, every one between two
# pieces of one net. At 20 ns steps over 120 us one core with them took
# about 19 min, so each net is folded into one node; the devices and the
# capacitance between nets stay as extracted.
def fold(text):
    out, folded = [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            out.append(line)
            continue
        kind = words[0][0].lower()
        if kind == "+":
            raise StartupError("continuation lines are not folded; join them first")
        if kind == "r":
            if len(words) < 4 or base(words[1]) != base(words[2]):
                raise StartupError(f"resistor {words[0]} joins two nets: {line}")
            folded += 1
            continue
        if kind == "c":
            if len(words) < 4:
                raise StartupError(f"capacitor {words[0]} has no value: {line}")
            one, two = base(words[1]), base(words[2])
            if one != two:
                out.append(" ".join([words[0], one, two, *words[3:]]))
            continue
        if kind == "x":
            named = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if named < 3:
                raise StartupError(f"instance {words[0]} has no nodes: {line}")
            out.append(" ".join([words[0], *map(base, words[1:named - 1]), *words[named - 1:]]))
            continue
        raise StartupError(f"element {words[0]} is not folded: {line}")
    return "\n".join(out) + "\n", folded


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


def head(title, header, netlist):
    return [f"* {title}",
            f".include \"{header}\"",
            f".include \"{netlist}\"",
            ""]


def control(lines):
    # The direct Newton try at the operating point fails on every corner and
    # can overflow an xhigh_po body on the way; gmin stepping converges
    return [".control",
            "set num_threads=1",
            "option noopiter",
            "op",
            "let running = v(xcore.s)",
            "echo \"running_v = $&running\"",
            "option method=gear trtol=1 chgtol=3e-16",
            *lines,
            ".endc",
            ".end",
            ""]


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo \"{name} = $&{name}\""]


def ramp_deck(header, netlist, level):
    """One core from a VDD ramp of RAMP to level; the operating point at
    level is the running reference."""
    lines = head(f"startup: 10 us ramp to {level:.4g} V", header, netlist) + [
        f"vsupply vdd 0 dc {level:.6g} pwl(0 0 {RAMP:g} {level:.6g})",
        f"xcore vdd 0 vref g vcp {CELL}",
        ""]
    return "\n".join(lines + control([
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "let error = abs(v(xcore.s)/op1.running - 1)",
        f"meas tran settle when error={SETTLED:g} fall=last",
        f"meas tran final find error at={STOP:g}",
        f"meas tran top max v(xcore.s) from={STOP - WINDOW:g} to={STOP:g}",
        f"meas tran bottom min v(xcore.s) from={STOP - WINDOW:g} to={STOP:g}",
        *echo("settle_s", "settle"),
        *echo("final_error", "final"),
        *echo("swing_v", "top - bottom")]))


def kick_deck(header, netlist, level):
    """A running core, from its operating point, and one kick into R."""
    current, width = KICK
    lines = head(f"startup: forced kick at {level:.4g} V", header, netlist) + [
        f"vsupply vdd 0 dc {level:.6g}",
        f"xcore vdd 0 vref g vcp {CELL}",
        f"ikick 0 xcore.r dc 0 pulse(0 {current:g} {KICK_AT:g} 1n 1n {width:g} 1)",
        ""]
    after = KICK_AT + 30e-6
    return "\n".join(lines + control([
        f"tran {STEP:g} {KICK_END:g} 0 {STEP:g}",
        f"meas tran before find v(xcore.s) at={KICK_AT - 1e-6:g}",
        f"meas tran lifted max v(xcore.r) from={KICK_AT:g} to={KICK_AT + 2 * width:g}",
        f"meas tran high max v(xcore.s) from={KICK_AT:g} to={after:g}",
        f"meas tran low min v(xcore.s) from={KICK_AT:g} to={after:g}",
        f"meas tran top max v(xcore.s) from={after:g} to={KICK_END:g}",
        f"meas tran bottom min v(xcore.s) from={after:g} to={KICK_END:g}",
        *echo("before_v", "before"),
        *echo("lifted_v", "lifted"),
        *echo("step_v", "high - low"),
        *echo("swing_v", "top - bottom")]))


# ---------------------------------------------------------------------------
# Runs and figures
# ---------------------------------------------------------------------------


def decks(header, netlist, vdd):
    found = {name: ramp_deck(header, netlist, vdd * scale) for name, scale in SUPPLIES.items()}
    found["kick"] = kick_deck(header, netlist, vdd)
    return found


def simulate(folder, texts):
    """Each deck in a folder of its own, all at once, one thread each."""
    running = {}
    for name, text in texts.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.sp").write_text(text)
        running[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, text=True,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    # wait for every run before judging one, so a failure leaves none running
    logs = {name: process.communicate()[0] for name, process in running.items()}
    for name, log in logs.items():
        (Path(folder) / name / "ngspice.txt").write_text(log)
    for name, process in running.items():
        if process.returncode:
            raise StartupError(f"{name}: ngspice exited with {process.returncode}, see {Path(folder) / name}")
    return logs


def value(log, name, where):
    return printed(log, name, StartupError, where)


def ramp_figures(log, name):
    running = value(log, "running_v", name)
    if running <= 0:
        raise StartupError(f"{name}: running S of {running} V is not positive")
    final = value(log, "final_error", name)
    swing = value(log, "swing_v", name) * 1e3
    settle = value(log, "settle_s", name) * 1e6 if final <= SETTLED else None
    return running, swing, settle


def kick_figures(log, vdd):
    """The swing after the kick, or None when the kick missed R or the run
    did not start from a running core."""
    running, before = value(log, "running_v", "kick"), value(log, "before_v", "kick")
    lifted = value(log, "lifted_v", "kick")
    step, swing = value(log, "step_v", "kick") * 1e3, value(log, "swing_v", "kick") * 1e3
    if running <= 0 or abs(before / running - 1) > STARTED:
        return None, step, lifted
    if not REACHED <= lifted <= vdd:
        return None, step, lifted
    return swing, step, lifted


def figures(logs, vdd):
    lines, swings, settles = [], [], []
    for name in SUPPLIES:
        running, swing, settle = ramp_figures(logs[name], name)
        swings.append(swing)
        settles.append(settle)
        lines.append(f"swing_{name}_mv = {swing:.5f}")
        lines.append(f"settle_{name}_us = {'failed' if settle is None else f'{settle:.3f}'}")
        if name == "nom":
            lines.append(f"running_s_mv = {running * 1e3:.4f}")
    kick, step, lifted = kick_figures(logs["kick"], vdd)
    lines += [f"kick_step_mv = {step:.5f}",
              f"kick_r_v = {lifted:.4f}",
              f"swing_mv = {max(swings):.5f}",
              f"kick_swing_mv = {'failed' if kick is None else f'{kick:.5f}'}",
              f"settle_us = {'failed' if None in settles else f'{max(settles):.3f}'}"]
    return lines


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"startup: {', '.join(missing)} must be set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print("startup: SIGNOFF_VDD must be a number", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text, folded = fold(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        (folder / FOLDED).write_text(text)
        logs = simulate(folder, decks(os.environ["SIGNOFF_HEADER"], str((folder / FOLDED).resolve()), vdd))
        lines = figures(logs, vdd) + [f"folded_resistors = {folded}"]
    except (OSError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
