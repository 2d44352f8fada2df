# ---------------------------------------------------------------------------
# test_layout_core.py   Layout command of the central cell
# ---------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, SIZING
from hoatzin.layout import layers as R
from hoatzin.netlist import tsense_core as netlist

AREA_LIMIT_UM2 = 20000.0
PROBES         = ["A", "B", "S", "RB"]


def draw(sizing, gds):
    return subprocess.run([sys.executable, "-m", "hoatzin.layout.tsense_core", str(sizing), str(gds)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "tsense_core.gds"
    done = draw(SIZING, gds)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    return gds, layout


def labels(layout, top):
    found = {}
    for name, (layer, datatype) in R.LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((name, shape.text.trans.disp))
    return found


def test_top_cell_carries_every_port_label(core):
    gds, layout = core
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["tsense_core"]
    found = labels(layout, tops[0])
    for net in netlist.PORTS + PROBES:
        assert net in found, net


def test_labels_sit_on_their_metal(core):
    _, layout = core
    top = layout.top_cell()
    for net, places in labels(layout, top).items():
        for metal, point in places:
            drawn = kdb.Region(top.begin_shapes_rec(layout.layer(*R.LAYERS[metal])))
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            assert not (drawn & spot).is_empty(), f"{net} on {metal}"


def test_floorplan_report_and_area(core):
    gds, layout = core
    box = layout.top_cell().dbbox()
    assert box.width() * box.height() < AREA_LIMIT_UM2
    report = gds.with_name("tsense_core_floorplan.txt").read_text()
    assert "bounding box" in report and "island" in report


def failing(tmp_path, text):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    gds = tmp_path / "core.gds"
    done = draw(sizing, gds)
    assert done.returncode != 0
    assert "tsense_core:" in done.stderr
    assert not gds.exists()


def test_missing_device_fails(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.MK]")
    end = text.find("[device.", start + 1)
    failing(tmp_path, text[:start] + (text[end:] if end >= 0 else ""))


def test_garbled_file_fails(tmp_path):
    failing(tmp_path, (CASES / "sizing_garbled.toml").read_text())
