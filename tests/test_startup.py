# ---------------------------------------------------------------------------
# test_startup.py   Start-up bench on the schematic, with and without kick
# ---------------------------------------------------------------------------

import re

from conftest import ROOT, SIZING, run_deck
from hoatzin.netlist import tsense_core as writer

DECK = ROOT / "benches" / "startup.sp"


def test_core_without_kick_is_failed(tmp_path, simulator):
    path = tmp_path / "core.spice"
    writer.write(SIZING, path)
    text = path.read_text()
    assert re.search(r"(?m)^XMK G R VSS VSS ", text)
    path.write_text(re.sub(r"(?m)^XMK G R VSS VSS ", "XMK G VSS VSS VSS ", text))
    figures, log = run_deck(tmp_path, DECK, path)
    assert figures.get("settle_us") == "failed", log[-3000:]
    assert figures.get("slow_settle_ms") == "failed", log[-3000:]
    assert 50 < figures["running_s_mv"] < 80
