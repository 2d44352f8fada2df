# ---------------------------------------------------------------------------
# test_startup.py   Start-up bench on the schematic, with and without kick
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from conftest import ROOT, SIZING, run_deck
from hoatzin.netlist import tsense_core as writer

FAST = ROOT / "benches" / "startup.sp"
SLOW = ROOT / "benches" / "startup_slow.sp"


KICK = re.compile(r"(?m)^(XMKA?(?:_\d+)?) (\S+) R ")


def without_kick(text):
    """The kick chain and MKA with their gates on VSS."""
    assert len(KICK.findall(text)) == 17
    return KICK.sub(r"\1 \2 VSS ", text)


def test_core_without_kick_is_failed(tmp_path, simulator):
    path = tmp_path / "core.spice"
    writer.write(SIZING, path)
    path.write_text(without_kick(path.read_text()))
    figures, log = run_deck(tmp_path, FAST, path)
    assert figures.get("settle_us") == "failed", log[-3000:]
    assert 50 < figures["running_s_mv"] < 80
    figures, log = run_deck(tmp_path, SLOW, path)
    assert figures.get("settle_ms") == "failed", log[-3000:]
    assert 50 < figures["running_s_mv"] < 80


# ---------------------------------------------------------------------------
# Kick leakage into G once running
# ---------------------------------------------------------------------------

LIMIT_PA = 50.0

# The chain's top link leaks into G and MKA into A, and both add a
# current that is not PTAT.
LEAK_DECK = """* kick leakage
vsupply vdd 0 dc {vdd}
xdut vdd 0 vref varm g vcp tsense_core
.control
set num_threads=1
op
let chain = abs(@m.xdut.xmk_16.msky130_fd_pr__nfet_01v8[id])
let lift = abs(@m.xdut.xmka.msky130_fd_pr__nfet_01v8[id])
let kick_leak_pa = (chain + lift)*1e12
print kick_leak_pa
.endc
.end
"""


def kick_leak(folder, text):
    path = folder / "core.spice"
    path.write_text(text)
    deck = folder / "leak.sp"
    deck.write_text(LEAK_DECK)
    figures, log = run_deck(folder, deck, path, process="ff", temp=50, vdd=1.98)
    assert isinstance(figures.get("kick_leak_pa"), float), log[-2000:]
    return figures["kick_leak_pa"]


def test_kick_leaks_under_limit_at_ff_50c(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    assert kick_leak(tmp_path, path.read_text()) < LIMIT_PA


def test_wide_short_kick_leaks_just_past_limit(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    text, count = re.subn(r"(?m)^(XMK_16 G R) MK_15 (VSS sky130_fd_pr__nfet_01v8) w=\S+ l=\S+ m=\S+",
                          r"\1 VSS \2 w=8 l=0.15 m=36", path.read_text())
    assert count == 1
    assert LIMIT_PA < kick_leak(tmp_path, text) < 2 * LIMIT_PA


# ---------------------------------------------------------------------------
# Control blocks of the start-up deck, on set values
# ---------------------------------------------------------------------------


def block(first, last):
    """Lines of the start-up deck from the one starting with first up to,
    not including, the one starting with last."""
    lines = FAST.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first))
    end = next(index for index, line in enumerate(lines) if index > start and line.startswith(last))
    return lines[start:end]


def run_block(folder, values, lines):
    text = "\n".join(["* block test", ".control", *[f"let {name} = {value}" for name, value in values.items()],
                      *lines, ".endc", ".end", ""])
    path = Path(folder) / "block.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    return {match[1]: match[2] for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log)}, log


GREATEST = ("* greatest swing", "let unsettled")


def test_greatest_swing_and_settling_in_every_position(tmp_path, simulator):
    lines = block(*GREATEST) + ["print swing_mv settle_worst"]
    for order in ((3.0, 1.0, 2.0), (1.0, 3.0, 2.0), (1.0, 2.0, 3.0)):
        values = {f"swing_{supply}_mv": value for supply, value in zip(("low", "nom", "high"), order)}
        values.update({f"settle_{supply}_us": 10 * value for supply, value in zip(("low", "nom", "high"), order)})
        found, log = run_block(tmp_path, values, lines)
        assert float(found["swing_mv"]) == 3.0, (order, log[-800:])
        assert float(found["settle_worst"]) == 30.0, (order, log[-800:])


def test_kick_that_misses_r_fails(tmp_path, simulator):
    lines = ["let kick_swing_mv = 0.02"] + block("if (kick_r_v", "if unsettled")
    cases = {1e6: "failed", 0.0: "failed", 0.049: "failed", 1.81: "failed", 0.051: "0.02", 1.79: "0.02"}
    for level, expected in cases.items():
        found, log = run_block(tmp_path, {"kick_r_v": level, "kick_supply": 1.8}, lines)
        value = found.get("kick_swing_mv")
        assert value is not None, log[-800:]
        assert value == expected or float(value) == float(expected), (level, log[-800:])
