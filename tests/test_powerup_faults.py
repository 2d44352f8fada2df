# ---------------------------------------------------------------------------
# test_powerup_faults.py   Lock-up faults against the power-up bench
# ---------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys

import pytest

from conftest import FAULTS, MODELS, ROOT, SIZING

spec = importlib.util.spec_from_file_location("powerup", ROOT / "benches" / "powerup.py")
P = importlib.util.module_from_spec(spec)
spec.loader.exec_module(P)

# The forced start is the latch set with the StrongARM deciding "above".
# Openings are counted from the release and runs stop 2 us later: a sound
# block ends its forced reset once, then ramps for tens of us with its latch
# ready to set again.  Without the clearing path the switch never opens;
# with the StrongARM left evaluating, S stays high, QB stays low and the
# delay holds DR high, so the latch can never set and no later period ends.
CASE = P.Case(powerup=False, sr=1, sa=1, tff=0)
STOP = "14u"


def build(tmp_path, patch=None):
    copy = tmp_path / "copy"
    for part in ("hoatzin", "sizing"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    netlist = copy / "tsense.spice"
    done = subprocess.run([sys.executable, "-m", "hoatzin.netlist.tsense", str(SIZING.relative_to(ROOT)),
                           "sizing/tsense.toml", str(netlist)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return netlist


def openings(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt, 27 C\n.lib {MODELS} tt\n.temp 27\n.param vdd=1.8\n")
    deck = P.deck(header, netlist, [CASE], stop=STOP, steady=False, after=P.RELEASE)
    probes = "\n".join(f"meas tran level_{net} find v(xdut.xlogic.{net}) at={STOP}" for net in ("qb", "dr"))
    (tmp_path / "powerup.sp").write_text(deck.replace(".endc", probes + "\n.endc"))
    done = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    found = P.values(log)
    lines = P.figures(log, [CASE], 1.8, steady=46e-6)
    levels = {net: found[f"level_{net}"] for net in ("qb", "dr")}
    return [found[f"open_0_{count}"] for count in range(3) if f"open_0_{count}" in found], lines, levels


def error(lines):
    return float([line for line in lines if line.startswith("period_error_pct")][0].split("=")[1])


def test_sound_block_clears_once(tmp_path, simulator):
    found, lines, levels = openings(tmp_path, build(tmp_path))
    assert len(found) == 1 and found[0] < P.RELEASE + 0.5e-6
    assert "forced_sr = 1" in lines and "forced_sa = 1" in lines
    assert levels["qb"] > 1.5 and levels["dr"] < 0.3


def test_latch_without_its_self_clearing_path_fails(tmp_path, simulator):
    found, lines, _ = openings(tmp_path, build(tmp_path, "no_self_clear.patch"))
    assert found == []
    assert error(lines) > 1.0


def test_strongarm_left_evaluating_locks_the_block(tmp_path, simulator):
    found, lines, levels = openings(tmp_path, build(tmp_path, "strongarm_evaluating.patch"))
    assert len(found) < 3
    assert error(lines) > 1.0
    assert levels["qb"] < 0.3 and levels["dr"] > 1.5
