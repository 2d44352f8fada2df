# ---------------------------------------------------------------------------
# test_netlist.py   Schematic writer of the central cell
# ---------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, SIZING
from hoatzin.netlist import tsense_core as writer


def device_lines(text):
    return [line for line in text.split("\n") if line.startswith("X")]


def test_every_device_is_written(tmp_path):
    out = tmp_path / "core.spice"
    assert writer.main([str(SIZING), str(out)]) == 0
    text = out.read_text()
    assert text.count(".subckt tsense_core VDD VSS VREF VARM G VCP") == 1
    names = {line.split()[0] for line in device_lines(text)}
    for name in writer.MOS:
        assert f"X{name}" in names or any(n.startswith(f"X{name}_") for n in names)
    assert re.search(r"(?m)^XMN2 B A S VSS sky130_fd_pr__nfet_01v8 w=14 l=5 m=8$", text)
    assert re.search(r"(?m)^XMN1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=5 m=1$", text)


def test_resistor_chain_and_tap(tmp_path):
    out = tmp_path / "core.spice"
    writer.main([str(SIZING), str(out)])
    sizes = writer.load(SIZING)
    chain = [line for line in device_lines(out.read_text()) if line.startswith("XRR_")]
    assert len(chain) == sizes["RR"]["segments"]
    assert chain[0].split()[1] == "VREF" and chain[-1].split()[2] == "RB"
    assert chain[sizes["RR"]["tap"] - 1].split()[2] == "VARM"


def test_series_devices_chain(tmp_path):
    out = tmp_path / "core.spice"
    writer.main([str(SIZING), str(out)])
    chain = [line.split() for line in device_lines(out.read_text()) if line.startswith("XMSU_")]
    assert len(chain) == writer.load(SIZING)["MSU"]["series"]
    assert chain[0][3] == "VDD" and chain[-1][1] == "R"
    for lower, upper in zip(chain, chain[1:]):
        assert lower[1] == upper[3]


def failing(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    out = tmp_path / "core.spice"
    assert writer.main([str(sizing), str(out)]) == 1
    assert not out.exists()


def test_missing_device_fails(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.MN2]")
    end = text.index("[device.", start + 1)
    failing(tmp_path, text[:start] + text[end:])


def test_garbled_file_fails(tmp_path):
    failing(tmp_path, (CASES / "sizing_garbled.toml").read_text())


def test_missing_file_fails(tmp_path):
    assert writer.main([str(tmp_path / "absent.toml"), str(tmp_path / "core.spice")]) == 1


@pytest.mark.parametrize("position", ["first", "last"])
def test_tap_outside_chain_fails(tmp_path, position):
    sizes = writer.load(SIZING)["RR"]
    tap = 0 if position == "first" else sizes["segments"]
    text = SIZING.read_text()
    old = f"tap      = {sizes['tap']}"
    assert old in text
    failing(tmp_path, text.replace(old, f"tap      = {tap}"))


def test_negative_width_fails(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.MP1]")
    block = text[start:text.index("[device.", start + 1)]
    failing(tmp_path, text.replace(block, block.replace("w     = 2.0", "w     = -2.0")))
