# ---------------------------------------------------------------------------
# test_startup.py   Start-up bench on the schematic, with and without kick
# ---------------------------------------------------------------------------

import re

from conftest import ROOT, SIZING, run_deck
from hoatzin.netlist import tsense_core as writer

FAST = ROOT / "benches" / "startup.sp"
SLOW = ROOT / "benches" / "startup_slow.sp"


def test_core_without_kick_is_failed(tmp_path, simulator):
    path = tmp_path / "core.spice"
    writer.write(SIZING, path)
    text = path.read_text()
    assert re.search(r"(?m)^XMK G R VSS VSS ", text)
    path.write_text(re.sub(r"(?m)^XMK G R VSS VSS ", "XMK G VSS VSS VSS ", text))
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

LEAK_DECK = """* kick leakage
vsupply vdd 0 dc {vdd}
xdut vdd 0 vref varm g vcp tsense_core
.control
set num_threads=1
op
let kick_leak_pa = abs(@m.xdut.xmk.msky130_fd_pr__nfet_01v8[id])*1e12
print kick_leak_pa
.endc
.end
"""


def kick_leak(folder, text):
    path = folder / "core.spice"
    path.write_text(text)
    deck = folder / "leak.sp"
    deck.write_text(LEAK_DECK)
    figures, log = run_deck(folder, deck, path, process="ff", temp=50)
    assert isinstance(figures.get("kick_leak_pa"), float), log[-2000:]
    return figures["kick_leak_pa"]


def test_kick_leaks_under_limit_at_ff_50c(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    assert kick_leak(tmp_path, path.read_text()) < LIMIT_PA


def test_wide_short_kick_leaks_just_past_limit(tmp_path, simulator):
    path = tmp_path / "reference.spice"
    writer.write(SIZING, path)
    text = re.sub(r"(?m)^(XMK G R VSS VSS sky130_fd_pr__nfet_01v8) w=\S+ l=\S+ m=\S+", r"\1 w=8 l=0.15 m=36",
                  path.read_text())
    assert LIMIT_PA < kick_leak(tmp_path, text) < 2 * LIMIT_PA
