# ---------------------------------------------------------------------------
# reading.py   Period readings of tsense with the resistor's coefficient
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoatzin.figures import printed  # noqa: E402
from hoatzin.models import xhigh_po  # noqa: E402

CELL       = "tsense"
MODEL_COPY = "xhigh_po_tc.spice"
CORRECTION = ROOT / "sizing" / "readout.toml"
REFERENCE  = 27.0
LAW_MARGIN = 0.005      # relative, of the test resistor against the card
PROBE_AWAY = 10.0       # K from 27 C that the test resistor needs to show its law
PROBE_HOT  = 50.0
PROBE_COLD = 0.0
STOP       = "100u"     # bound; each run stops at its opening
EMPTY      = 0.05       # V on the ramp, just after a reset
SETTLED    = 10e-6      # s; the ramp passes EMPTY well before this


class ReadingError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    header:  str
    netlist: str
    folder:  Path
    process: str
    vdd:     float
    celsius: float


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ReadingError(f"{', '.join(missing)} must be set")
    try:
        vdd, celsius = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ReadingError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    header = os.environ["SIGNOFF_HEADER"]
    # Monte Carlo of the readings is not in CI yet: 80 runs of a strobe
    # window pair each are hours of processor time (runs/budget.toml)
    if re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*\{?\s*1(\.0*)?\s*\}?\s*$", Path(header).read_text()):
        raise ReadingError("mismatch samples are not run by the period benches yet (signoff/pending)")
    return Run(header, os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
               os.environ["SIGNOFF_PROCESS"], vdd, celsius)


def probe_temperature(celsius, reference=REFERENCE):
    """A temperature far enough from the reference to show the law."""
    if abs(celsius - reference) >= PROBE_AWAY:
        return celsius
    return PROBE_HOT if abs(PROBE_HOT - reference) >= PROBE_AWAY else PROBE_COLD


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def deck(run, title, control):
    """The block from EN release, with the model copy ahead of the kit so
    that its subcircuit is the one ngspice keeps, and a test resistor."""
    xhigh_po.write(run.folder / MODEL_COPY, command="benches/reading.py")
    lines = [f"* {title}",
             f".include \"{MODEL_COPY}\"",
             f".include \"{run.header}\"",
             f".include \"{run.netlist}\"",
             "",
             "vsupply vdd   0 dc {vdd}",
             "vstep   step  0 dc 0 pwl(0 0 1u 0 1.01u 1)",
             "ben     en    0 v = v(vdd)*v(step)",
             f"xdut    vdd   0 en out {CELL}",
             "cout    out   0 10f",
             "vprobe  probe 0 dc 1",
             "xprobe  probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=50",
             "",
             ".control",
             "set num_threads=1",
             "",
             "* the direct Newton try fails on the whole block; gmin stepping converges",
             "option noopiter",
             "",
             "* with the default charge tolerance a step can flip the SR latch or",
             "* damp the ring, whose nodes hold a few fC",
             "option method=gear trtol=1 chgtol=3e-16",
             "",
             *control,
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def probe(tag, celsius):
    """Test resistor at one temperature, from its operating point."""
    return [f"option temp={celsius:g}",
            "op",
            f"let probe_{tag} = -1/i(vprobe)",
            f"echo \"probe_{tag}_ohm = $&probe_{tag}\""]


def period(tag, celsius, supply, after=SETTLED):
    """One reading at a temperature and supply, with the test resistor."""
    return [f"option temp={celsius:g}",
            f"alter vsupply dc = {supply:g}",
            "delete all",
            *ramp(tag, supply / 2, after),
            f"let probe_{tag} = -1/i(vprobe)[0]",
            f"echo \"probe_{tag}_ohm = $&probe_{tag}\""]


def ramp(tag, half, after=SETTLED):
    """One ramp from EN release. The run stops just after the reset switch
    opens, before the next strobe window."""
    return [f"stop when v(xdut.reset) < {half:g} when v(xdut.ramp) < {EMPTY:g} when time > {after:g}",
            f"tran 0.1n {STOP} 0 200n",
            f"meas tran released when v(xdut.reset)={half:g} fall=1",
            f"meas tran opened when v(xdut.reset)={half:g} fall=2",
            f"let period_{tag} = (opened - released)*1e6",
            f"echo \"period_{tag}_us = $&period_{tag}\"",
            *strobes(tag, f"{half:g}", "released", "opened"),
            *lag(tag)]


def lag(tag):
    """The ramp's travel from VREF to the preamplifier's balance, at the
    ramp's slope over the microsecond before it passes VREF."""
    return [f"meas tran crossed_{tag} when v(xdut.ramp)=v(xdut.vref) rise=1 td=$&released",
            f"meas tran balanced_{tag} when v(xdut.op)=v(xdut.on) rise=1 td=$&crossed_{tag}",
            f"let before_{tag} = crossed_{tag} - 1u",
            f"meas tran early_{tag} find v(xdut.ramp) at=$&before_{tag}",
            f"meas tran sharp_{tag} find v(xdut.ramp) at=$&crossed_{tag}",
            f"let lag_{tag} = (balanced_{tag} - crossed_{tag})*(sharp_{tag} - early_{tag})*1e9",
            f"echo \"lag_{tag}_mv = $&lag_{tag}\""]


def strobes(tag, half, start, end):
    """The strobes of the ramp between the measures start and end: the
    CLKB falls from ARM's rise to the latch's set edge, the deciding one
    counted, and their mean period."""
    ends = "time[1,length(time)-1]"  # of each time step

    # Count the falls on the samples rather than from the first periods: the
    # ring slows by some 15 % along a window, which would add a few strobes.
    return [f"meas tran armed_{tag} when v(xdut.arm)={half} rise=1 td=$&{start}",
            f"meas tran latched_{tag} when v(xdut.q)={half} rise=1 td=$&armed_{tag}",
            f"meas tran first_strobe_{tag} when v(xdut.clkb)={half} fall=1 td=$&armed_{tag}",
            f"meas tran last_strobe_{tag} when v(xdut.clkb)={half} fall=last from=$&armed_{tag} to=$&latched_{tag}",
            f"let high_{tag} = v(xdut.clkb) gt {half}",
            f"let falls_{tag} = high_{tag}[0,length(time)-2] and not high_{tag}[1,length(time)-1]"
            f" and ({ends} gt armed_{tag}) and ({ends} le latched_{tag})",
            f"let strobes_{tag} = floor(mean(falls_{tag})*length(falls_{tag}) + 0.5)",
            f"let strobe_ns_{tag} = (last_strobe_{tag} - first_strobe_{tag})/(strobes_{tag} - 1)*1e9",
            f"let quantisation_pct_{tag} = strobe_ns_{tag}*1e-9/({end} - {start})*100",
            f"echo \"strobes_{tag} = $&strobes_{tag}\"",
            f"echo \"strobe_ns_{tag} = $&strobe_ns_{tag}\"",
            f"echo \"quantisation_pct_{tag} = $&quantisation_pct_{tag}\""]


# ---------------------------------------------------------------------------
# Run and figures
# ---------------------------------------------------------------------------


def simulate(run, name, text):
    path = run.folder / f"{name}.sp"
    path.write_text(text)
    start = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=run.folder, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = done.stdout + done.stderr
    (run.folder / f"{name}_ngspice.txt").write_text(log)
    if done.returncode != 0:
        raise ReadingError(f"ngspice exited with {done.returncode}, see {run.folder / (name + '_ngspice.txt')}")
    return log, seconds


def values(log, names):
    found = {}
    for name in names:
        value = printed(log, name, ReadingError)
        if value <= 0:
            raise ReadingError(f"{name} = {value} is not positive")
        found[name] = value
    return found


def law_probe(run):
    """Control lines that read the test resistor away from 27 C when the
    run's own temperature is too close to show the law."""
    away = probe_temperature(run.celsius)
    return [] if away == run.celsius else probe("away", away)


def confirm_law(log, run, tag, law):
    """The test resistor of a period run against its 27 C reading."""
    away = probe_temperature(run.celsius)
    name = f"probe_{tag}_ohm" if away == run.celsius else "probe_away_ohm"
    found = values(log, ("probe_27c_ohm", name))
    return check_probe(found["probe_27c_ohm"], found[name], away, law)


def check_probe(reference_ohm, probe_ohm, celsius, law, reference=REFERENCE):
    """The copy took effect: the test resistor follows the card's law."""
    expected = law.ratio(celsius, reference)
    seen = probe_ohm / reference_ohm
    if abs(seen / expected - 1) > LAW_MARGIN:
        raise ReadingError(f"test resistor at {celsius:g} C is {seen:.5f} of its {reference:g} C value against "
                           f"{expected:.5f} from the card: the model copy did not take effect")
    return seen
