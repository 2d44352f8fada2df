# ---------------------------------------------------------------------------
# test_psrr.py   Supply rejection bench on the schematic
# ---------------------------------------------------------------------------

import math
import re

import pytest

from conftest import ROOT, SIZING, run_deck
from hoatzin.netlist import tsense_core as writer

DECK = ROOT / "benches" / "psrr.sp"


def netlist(folder):
    path = folder / "core.spice"
    writer.write(SIZING, path)
    return path


def test_lower_reading_is_taken_when_rr_is_worse(tmp_path, simulator):
    figures, log = run_deck(tmp_path, DECK, netlist(tmp_path))
    assert figures["psrr_rr_db"] < figures["psrr_s_db"], log[-2000:]
    assert figures["psrr_db"] == pytest.approx(figures["psrr_rr_db"], abs=1e-3)


def test_lower_reading_is_taken_when_s_is_worse(tmp_path, simulator):
    path = netlist(tmp_path)
    text = path.read_text()
    assert re.search(r"(?m)^XMPR PR G VDD VDD ", text)
    path.write_text(re.sub(r"(?m)^XMPR PR G VDD VDD .*$", "IMPR VDD PR dc 99n", text))
    figures, log = run_deck(tmp_path, DECK, path)
    assert figures["psrr_s_db"] < figures["psrr_rr_db"], log[-2000:]
    assert figures["psrr_db"] == pytest.approx(figures["psrr_s_db"], abs=1e-3)


def test_mirror_current_matches_the_core(tmp_path, simulator):
    figures, log = run_deck(tmp_path, DECK, netlist(tmp_path))
    assert 85 < figures["mirror_na"] < 115, log[-2000:]


def test_ripple_ratio_against_one_plus_ln8(tmp_path, simulator):
    figures, log = run_deck(tmp_path, DECK, netlist(tmp_path))
    assert figures["ripple_ratio"] == pytest.approx(1 + math.log(8), rel=0.35), log[-2000:]


def test_failed_simulation_gives_no_figure(tmp_path, simulator):
    broken = netlist(tmp_path)
    broken.write_text(broken.read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    figures, log = run_deck(tmp_path, DECK, broken)
    assert "psrr_db" not in figures or not isinstance(figures["psrr_db"], float)
