# ---------------------------------------------------------------------------
# test_layout_core.py   Layout command of the central cell
# ---------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, SIZING
from hoatzin.layout import layers as R
from hoatzin.layout import router
from hoatzin.layout import tsense_core as floorplan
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
    assert set(found) == set(netlist.PORTS) | set(floorplan.PROBES)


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


def test_ratio_array_refuses_another_unit_count(tmp_path):
    text = SIZING.read_text()
    start = text.index("[device.MN2]")
    failing(tmp_path, text[:start] + text[start:].replace("units = 8", "units = 4", 1))


def test_garbled_file_fails(tmp_path):
    failing(tmp_path, (CASES / "sizing_garbled.toml").read_text())


# ---------------------------------------------------------------------------
# Routing layers
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plan():
    return floorplan.generate(SIZING)


def drawn(plan, name):
    return kdb.Region(plan.top.begin_shapes_rec(plan.layout.layer(*R.LAYERS[name]))).merged()


def test_upper_metals_carry_only_the_capacitor_plates(plan):
    capacitors = kdb.Region()
    for item in plan.items():
        if item.kind == "mim":
            x, y = item.origin()
            capacitors.insert(item.cell.bbox().moved(x, y))
            for _, layer, box in item.extra:
                capacitors.insert(box.moved(x, y))
    for name in ("met3", "met4", "met5"):
        assert (drawn(plan, name) - capacitors).is_empty(), name


def test_every_net_is_routed_on_the_lower_metals(plan):
    routed = {net for net, layer, _ in plan.metal if layer in router.LAYERS}
    for net in set(netlist.PORTS) | {"A", "B", "S", "T", "O1", "O2", "O3", "N", "R", "GF", "PA", "PB", "PR"}:
        assert net in routed, net


def test_core_array_keeps_its_centroid(plan):
    units = [item for item in plan.items() if item.name.startswith("U")]
    pair = {}
    for item in units:
        drains = {net for net, _, _ in item.pins} - {"VSS"}
        code = "MN1" if drains == {"A"} else "MN2" if "B" in drains else None
        if code:
            x, y = item.origin()
            pair.setdefault(code, []).append((x + item.width / 2, y))
    centre = [sum(axis) / len(pair["MN2"]) for axis in zip(*pair["MN2"])]
    assert len(pair["MN1"]) == 1 and len(pair["MN2"]) == 8
    assert abs(pair["MN1"][0][0] - centre[0]) <= 5 and abs(pair["MN1"][0][1] - centre[1]) <= 5


# ---------------------------------------------------------------------------
# Input pair well
# ---------------------------------------------------------------------------

def test_pair_sits_in_a_well_of_its_own_tied_to_its_body(plan):
    body = netlist.MOS["M1"][3]
    drains = {netlist.MOS["M1"][0], netlist.MOS["M2"][0]}
    assert netlist.MOS["M2"][3] == body

    pairs = [item for item in plan.items() if item.kind == "pfet" and item.body == body]
    assert drains <= {net for item in pairs for net, _, _ in item.pins}
    diffusion = kdb.Region()
    for item in pairs:
        x, y = item.origin()
        diffusion.insert(item.cell.bbox_per_layer(plan.layout.layer(*R.LAYERS["diff"])).moved(x, y))
    well = drawn(plan, "nwell").interacting(diffusion)
    assert well.count() == 1
    assert ((drawn(plan, "diff") & well) - diffusion).is_empty()

    taps = drawn(plan, "tap") & drawn(plan, "nsdm") & well
    tied = kdb.Region([box for net, layer, box in plan.metal if layer == "met1" and net == body])
    other = kdb.Region([box for net, layer, box in plan.metal if layer == "met1" and net != body])
    assert not taps.is_empty()
    assert taps.not_interacting(tied).is_empty()
    assert taps.interacting(other).is_empty()
