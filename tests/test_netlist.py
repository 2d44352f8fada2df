# ---------------------------------------------------------------------------
# test_netlist.py   Schematic writer of the central cell
# ---------------------------------------------------------------------------

import re

from conftest import CASES, SIZING
from hoatzin.netlist import tsense_core as writer


def device_lines(text):
    return [line for line in text.split("\n") if line.startswith("X")]


def test_every_device_is_written(tmp_path):
    out = tmp_path / "core.spice"
    assert writer.main([str(SIZING), str(out)]) == 0
    text = out.read_text()
    assert text.count(".subckt tsense_core VDD VSS VREF G VCP") == 1
    names = {line.split()[0] for line in device_lines(text)}
    for name in writer.MOS:
        assert f"X{name}" in names or any(n.startswith(f"X{name}_") for n in names)
    assert re.search(r"(?m)^XMN2 B A S VSS sky130_fd_pr__nfet_01v8 w=14 l=5 m=8$", text)
    assert re.search(r"(?m)^XMN1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=5 m=1$", text)


def test_reference_chain(tmp_path):
    out = tmp_path / "core.spice"
    writer.main([str(SIZING), str(out)])
    sizes = writer.load(SIZING)
    chain = [line.split() for line in device_lines(out.read_text()) if line.startswith("XRR_")]
    assert len(chain) == sizes["RR"]["segments"]
    assert chain[0][1] == "VREF" and chain[-1][2] == "RB"
    for index, (lower, upper) in enumerate(zip(chain, chain[1:]), start=1):
        assert lower[2] == upper[1] == f"RR_{index}"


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


def test_unknown_device_fails(tmp_path):
    text = SIZING.read_text()
    assert "[device.CARM]" not in text
    failing(tmp_path, text + '\n[device.CARM]\nkind = "mim"\nw    = 16.0\nl    = 16.0\n')


def test_negative_width_fails(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.MP1]")
    block = text[start:text.index("[device.", start + 1)]
    failing(tmp_path, text.replace(block, block.replace("w     = 2.0", "w     = -2.0")))
