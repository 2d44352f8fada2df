# ---------------------------------------------------------------------------
# test_layout_core.py   Layout command of the central cell
# ---------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, SIZING
from hoatzin.layout import layers as R
from hoatzin.layout import tsense_core as floorplan
from hoatzin.netlist import tsense_core as netlist

AREA_LIMIT_UM2 = 20000.0
PROBES         = ["A", "B", "S", "RB"]
RUN_LIMIT      = 1000    # dbu; shorter runs side by side couple too little to matter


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


# ---------------------------------------------------------------------------
# Supply coupling into the core nodes
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def plan():
    return floorplan.generate(SIZING)


def facing(first, second):
    """Gap and common run of two boxes that face each other side by side, else None."""
    gap_x = max(first.left - second.right, second.left - first.right)
    gap_y = max(first.bottom - second.top, second.bottom - first.top)
    run_x = min(first.right, second.right) - max(first.left, second.left)
    run_y = min(first.top, second.top) - max(first.bottom, second.bottom)
    if gap_x >= 0 and run_y > 0:
        return gap_x, run_y, kdb.Box(min(first.right, second.right), max(first.bottom, second.bottom),
                                     max(first.left, second.left), min(first.top, second.top))
    if gap_y >= 0 and run_x > 0:
        return gap_y, run_x, kdb.Box(max(first.left, second.left), min(first.top, second.top),
                                     min(first.right, second.right), max(first.bottom, second.bottom))
    return None


def test_core_nodes_stay_in_the_island_column(plan):
    right = plan.columns[0].x1
    for net, layer, box in plan.metal:
        if net in floorplan.CORE:
            assert box.right <= right, f"{net} {layer} reaches x = {box.right / 1000} um"


def test_supply_side_metal_keeps_clear_of_quiet_nets(plan):
    """met3 and met4 of a supply-side net run beside a quiet net only with a VSS wire between."""
    clear = floorplan.METAL_SPACE + floorplan.QUIET_SPACE
    for layer in ("met3", "met4"):
        shapes = [(net, box) for net, drawn, box in plan.metal if drawn == layer]
        ground = kdb.Region([box for net, box in shapes if net == "VSS"])
        for net, box in shapes:
            if floorplan.rank(net) != 0:
                continue
            for other, near in shapes:
                side = facing(box, near) if floorplan.rank(other) == 3 else None
                if side is None or side[0] >= clear or side[1] < RUN_LIMIT:
                    continue
                shielded = not (ground & kdb.Region(side[2])).is_empty()
                assert shielded, f"{layer} {net} {side[0] / 1000} um beside {other} at {box.center()}"


# ---------------------------------------------------------------------------
# Input pair well
# ---------------------------------------------------------------------------

def test_pair_sits_in_a_well_of_its_own_tied_to_its_body(plan):
    body = netlist.MOS["M1"][3]
    drains = {netlist.MOS["M1"][0], netlist.MOS["M2"][0]}
    assert netlist.MOS["M2"][3] == body

    def drawn(name):
        return kdb.Region(plan.top.begin_shapes_rec(plan.layout.layer(*R.LAYERS[name]))).merged()

    pairs = [item for band in plan.all_bands() for item in band.items
             if item.kind == "pfet" and drains <= {net for net, _, _ in item.pins}]
    assert len(pairs) == 1
    x, y = pairs[0].origin()
    diff = pairs[0].cell.bbox_per_layer(plan.layout.layer(*R.LAYERS["diff"]))
    diffusion = kdb.Region(floorplan.shifted(diff, x, y))
    well = drawn("nwell").interacting(diffusion)
    assert well.count() == 1
    assert ((drawn("diff") & well) - diffusion).is_empty()

    taps = drawn("tap") & drawn("nsdm") & well
    tied = kdb.Region([box for net, layer, box in plan.metal if layer == "met1" and net == body])
    other = kdb.Region([box for net, layer, box in plan.metal if layer == "met1" and net != body])
    assert not taps.is_empty()
    assert taps.not_interacting(tied).is_empty()
    assert taps.interacting(other).is_empty()
