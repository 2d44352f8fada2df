# ---------------------------------------------------------------------------
# test_devices.py   Geometry of the device generators
# ---------------------------------------------------------------------------

import os
import sys

import klayout.db as kdb
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from hoatzin.layout import devices as D  # noqa: E402
from hoatzin.layout import layers as R  # noqa: E402


def new_layout():
    ly = kdb.Layout()
    ly.dbu = R.DBU
    return ly


def shapes(cell, name):
    ly = cell.layout()
    return [s.box for s in cell.shapes(ly.layer(*R.LAYERS[name])).each() if s.is_box()]


def region(cell, name):
    ly = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*R.LAYERS[name])))


def on_grid(cell):
    ly = cell.layout()
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            for p in s.polygon.each_point_hull() if not s.is_text() else []:
                assert p.x % 5 == 0 and p.y % 5 == 0, (ly.get_info(li), s)


def test_mos_row_nfet_geometry():
    ly = new_layout()
    cell, pins = D.mos_row(ly, "m", "nfet", 2.0, 1.0, ["VSS", "G", "G", "G", "VSS"],
                           ["VSS", "VSS", "D", "VSS", "D", "VSS"])
    diff = shapes(cell, "diff")
    assert len(diff) == 1 and diff[0].height() == 2000
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == 5
    for p in gates.each():
        assert p.bbox().width() == 1000 and p.bbox().height() == 2000
    assert set(pins) == {"VSS", "G", "D"}
    assert len(pins["G"]) == 3 and len(pins["D"]) == 2 and len(pins["VSS"]) == 6
    for boxes in pins.values():
        for layer, b in boxes:
            assert layer == "met1"
            assert b.width() >= 260          # a via1 lands on every pin
    assert not shapes(cell, "nwell")
    assert shapes(cell, "nsdm") and not shapes(cell, "psdm")
    on_grid(cell)


@pytest.mark.parametrize("w,l", [(0.42, 0.15), (0.84, 0.42), (3.0, 4.0), (20.0, 10.0), (0.42, 20.0)])
def test_mos_row_pfet_sizes(w, l):
    ly = new_layout()
    cell, pins = D.mos_row(ly, "p", "pfet", w, l, ["A", "B"], ["S", "X", "S"])
    gates = (region(cell, "poly") & region(cell, "diff")).merged()
    assert gates.count() == 2
    for p in gates.each():
        assert p.bbox().width() == round(l * 1000) and p.bbox().height() == round(w * 1000)
    nwell = region(cell, "nwell")
    assert nwell.count() == 1
    assert (region(cell, "diff").sized(180) - nwell).is_empty()
    assert set(pins) == {"A", "B", "S", "X"}
    on_grid(cell)


@pytest.mark.parametrize("bad", [
    dict(kind="nokit_fet"), dict(w=-1.0), dict(l=0.0), dict(w=0.3), dict(l=0.1), dict(w=1.0001),
    dict(diffusions=["a", "b", "c"]), dict(gates=[]),
])
def test_mos_row_bad_arguments(bad):
    args = dict(kind="nfet", w=1.0, l=0.5, gates=["G"], diffusions=["S", "D"]) | bad
    with pytest.raises(ValueError):
        D.mos_row(new_layout(), "bad", **args)


def test_xhigh_po_chain():
    ly = new_layout()
    cell, pins = D.xhigh_po(ly, "r", 15.0, 6)
    bodies = shapes(cell, "poly_res")
    assert len(bodies) == 6
    for b in bodies:
        assert b.width() == 350 and b.height() == 15000
    assert set(pins) == {"r0", "r1", "n1", "n2", "n3", "n4", "n5"}
    assert all(layer == "met1" for boxes in pins.values() for layer, _ in boxes)
    for name in ("urpm", "psdm", "npc", "licon", "li1", "mcon", "met1"):
        assert shapes(cell, name), name
    # a chain: li1 joins every neighbour once
    assert region(cell, "li1").merged().count() == 7
    on_grid(cell)
    _, named = D.xhigh_po(new_layout(), "r2", 2.0, 2, nodes=["a", "t", "b"])
    assert set(named) == {"a", "t", "b"}
    with pytest.raises(ValueError):
        D.xhigh_po(new_layout(), "bad", -1.0, 2)
    with pytest.raises(ValueError):
        D.xhigh_po(new_layout(), "bad", 5.0, 0)


def test_mim():
    ly = new_layout()
    cell, pins = D.mim(ly, "c", 20.0, 20.0)
    capm = shapes(cell, "capm")
    assert len(capm) == 1 and capm[0].width() == 20000 and capm[0].height() == 20000
    assert pins["top"][0][0] == "met4" and pins["bottom"][0][0] == "met3"
    assert (region(cell, "capm").sized(140) - region(cell, "met3")).is_empty()
    assert (region(cell, "via3") - region(cell, "capm").sized(-140)).is_empty()
    on_grid(cell)
    with pytest.raises(ValueError):
        D.mim(new_layout(), "bad", -2.0, 5.0)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_tap_and_ring(kind):
    ly = new_layout()
    cell, pins = D.tap(ly, "t", kind, 2.0, 0.5)
    assert pins["tap"][0][0] == "met1"
    assert bool(shapes(cell, "nwell")) == (kind == "ntap")
    assert shapes(cell, "licon") and shapes(cell, "mcon")
    ring, rpins = D.ring(ly, "g", kind, 3.0, 4.0, 0.5)
    tap = region(ring, "tap").merged()
    assert tap.count() == 1 and tap.bbox() == kdb.Box(-500, -500, 3500, 4500)
    assert (tap & kdb.Region(kdb.Box(0, 0, 3000, 4000))).is_empty()
    assert all(layer == "met1" for layer, _ in rpins["ring"])
    on_grid(ring)
    with pytest.raises(ValueError):
        D.tap(ly, "bad", "nokit_tap", 1.0, 1.0)
    with pytest.raises(ValueError):
        D.ring(ly, "bad2", kind, 3.0, 3.0, 0.2)


def test_deep_nwell_island():
    ly = new_layout()
    cell, pins = D.deep_nwell_island(ly, "i", 4.0, 4.6)
    dn = region(cell, "dnwell")
    assert dn.bbox() == kdb.Box(-1030, -1030, 5030, 5630)
    nw = region(cell, "nwell").merged()
    band = kdb.Region(dn.bbox().enlarged(400, 400)) - kdb.Region(kdb.Box(0, 0, 4000, 4600))
    assert (band - nw).is_empty()
    assert (nw & kdb.Region(kdb.Box(0, 0, 4000, 4600))).is_empty()
    assert all(layer == "met1" for layer, _ in pins["ring"])
    on_grid(cell)


def test_via_stack():
    ly = new_layout()
    cell, pins = D.via(ly, "v", "li1", "met4", 1.0, 1.0)
    for name in ("mcon", "via1", "via2", "via3", "li1", "met1", "met2", "met3", "met4"):
        assert shapes(cell, name), name
    assert not shapes(cell, "via4")
    assert {layer for layer, _ in pins["via"]} == {"li1", "met4"}
    with pytest.raises(ValueError):
        D.via(ly, "bad", "met2", "met1", 1.0, 1.0)
    with pytest.raises(ValueError):
        D.via(ly, "bad2", "met1", "met2", 0.1, 1.0)
