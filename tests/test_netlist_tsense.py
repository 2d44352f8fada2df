# ---------------------------------------------------------------------------
# test_netlist_tsense.py   Schematic writer of the whole sensor
# ---------------------------------------------------------------------------

import re
import tomllib

import pytest

from conftest import CASES, ROOT, SIZING
from hoatzin.netlist import tsense as writer

TOP = ROOT / "sizing" / "tsense.toml"


def written(tmp_path, sizing=TOP):
    out = tmp_path / "tsense.spice"
    assert writer.main([str(SIZING), str(sizing), str(out)]) == 0
    return out.read_text()


def subcircuit(text, name):
    found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)
    assert found, f"no .subckt {name}"
    return found[0]


def test_every_part_and_the_top_are_written(tmp_path):
    text = written(tmp_path)
    assert text.count(".subckt tsense VDD VSS EN OUT") == 1
    assert text.count(".subckt tsense_core ") == 1
    for part in writer.PARTS:
        body = subcircuit(text, f"tsense_{part}")
        for name in writer.PARTS[part]["mos"]:
            assert re.search(rf"(?m)^X{name} ", body), f"{part}: no X{name}"
    for kind in writer.GATES:
        subcircuit(text, f"tsense_{kind}")


def test_sizes_come_from_the_sizing_file(tmp_path):
    text = written(tmp_path)
    sizing = tomllib.loads(TOP.read_text())
    cr = sizing["part"]["ramp"]["CR"]
    ramp = subcircuit(text, "tsense_ramp")
    caps = re.findall(rf"(?m)^XCR_\d+ RAMP VSS sky130_fd_pr__cap_mim_m3_1 w={cr['w']:g} l={cr['l']:g}$", ramp)
    assert len(caps) == cr["units"]
    switch = sizing["part"]["ramp"]["MSW"]
    assert re.search(rf"(?m)^XMSW RAMP RESET VSS VSS sky130_fd_pr__nfet_01v8 w={switch['w']:g} "
                     rf"l={switch['l']:g} m=1$", ramp)
    dummy = sizing["part"]["ramp"]["MDM"]
    assert dummy["w"] == pytest.approx(switch["w"] / 2)


def test_stopped_ring_holds_the_strongarm_in_reset(tmp_path):
    """With RUN low every stage settles; the clock's source must be high then."""
    strobe = subcircuit(written(tmp_path), "tsense_strobe")
    levels = {"X0": 1}
    for stage in range(1, 5):
        levels[f"X{stage}"] = 1 - levels[f"X{stage - 1}"]
    source = re.search(r"(?m)^XY VDD VSS (\S+) Y tsense_inv$", strobe)[1]
    assert re.search(r"(?m)^XCLKB VDD VSS Y CLKB tsense_buffer$", strobe)
    assert levels[source] == 1


def test_both_decisions_read_the_preamplifier(tmp_path):
    """The ramp and VREF reach only the preamplifier; the arming stage and
    the StrongARM both compare its outputs, OP before ON."""
    text = written(tmp_path)
    top = subcircuit(text, "tsense")
    assert re.search(r"(?m)^xpre VDD VSS G VCP RAMP VREF OP ON NB tsense_preamp$", top)
    assert re.search(r"(?m)^xarm VDD VSS NB OP ON ARM tsense_arm$", top)
    assert re.search(r"(?m)^xsa VDD VSS CLKB OP ON S tsense_strongarm$", top)
    users = [line.split()[0] for line in top.splitlines() if re.search(r" (RAMP|VREF) ", f" {line} ")]
    assert sorted(users) == ["xcore", "xpre", "xramp"]


def test_window_lies_in_the_arming_pair(tmp_path):
    """The wide device sits on OP, the mirror's diode on its drain, and the
    preamplifier's loads are the sizing file's on both sides."""
    text = written(tmp_path)
    sizing = tomllib.loads(TOP.read_text())["part"]
    arm = subcircuit(text, "tsense_arm")
    wide, narrow = sizing["arm"]["M1"], sizing["arm"]["M2"]
    assert re.search(rf"(?m)^XM1 D1 INP TA VSS \S+ w={wide['w']:g} ", arm)
    assert re.search(rf"(?m)^XM2 D2 INN TA VSS \S+ w={narrow['w']:g} ", arm)
    assert re.search(r"(?m)^XM3 D1 D1 VDD VDD ", arm)
    preamp = subcircuit(text, "tsense_preamp")
    load, cross = f"{sizing['preamp']['M3']['w']:g}", f"{sizing['preamp']['M5']['w']:g}"
    loads = re.findall(r"(?m)^XM[3-6] (O[PN]) (O[PN]) VDD VDD \S+ w=(\S+) ", preamp)
    assert sorted(loads) == sorted([("ON", "ON", load), ("OP", "OP", load), ("ON", "OP", cross), ("OP", "ON", cross)])


def test_latch_clears_from_its_own_delay(tmp_path):
    logic = subcircuit(written(tmp_path), "tsense_logic")
    assert re.search(r"(?m)^XQ VDD VSS DR ENB QB Q tsense_nor3$", logic)
    assert re.search(r"(?m)^XMDS CD QB VSS VSS ", logic)


def failing(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    out = tmp_path / "tsense.spice"
    assert writer.main([str(SIZING), str(sizing), str(out)]) == 1
    assert not out.exists()


def test_missing_device_fails(tmp_path):
    text = TOP.read_text()
    start = text.index("[part.ramp.MSW]")
    failing(tmp_path, text[:start] + text[text.index("[part.", start + 1):])


def test_unknown_device_fails(tmp_path):
    failing(tmp_path, TOP.read_text() + '\n[part.ramp.MEXTRA]\nkind = "nfet"\nw = 1.0\nl = 1.0\nunits = 1\n')


def test_missing_gate_size_fails(tmp_path):
    text = TOP.read_text()
    start = text.index("[gate.nor3]")
    failing(tmp_path, text[:start] + text[text.index("[", start + 1):])


def test_zero_capacitor_fails(tmp_path):
    text = TOP.read_text()
    start = text.index("[part.logic.CD]")
    block = text[start:text.index("[part.", start + 1)]
    failing(tmp_path, text.replace(block, re.sub(r"(?m)^w\s*=.*$", "w     = 0.0", block)))


def test_garbled_file_fails(tmp_path):
    failing(tmp_path, (CASES / "sizing_garbled.toml").read_text())


def test_missing_file_fails(tmp_path):
    assert writer.main([str(SIZING), str(tmp_path / "absent.toml"), str(tmp_path / "tsense.spice")]) == 1
