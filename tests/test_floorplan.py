# ---------------------------------------------------------------------------
# test_floorplan.py   Bands, island and routing of a small cell
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from hoatzin.layout import connectivity
from hoatzin.layout import layers as R
from hoatzin.layout import rulecheck
from hoatzin.layout.floorplan import Floorplan

WIDTHS = range(20000, 40001, 5000)


def small(capacitors=(("C1", "island", 0),)):
    """A diode and a mirror in two island bands, a pfet pair beside them, MIM capacitors on X."""
    plan = Floorplan("small", {"X": "quiet", "Y": "supply"}, [("quiet", "supply")], default="ground")
    island = [plan.row("MN", "nfet", 1.0, 1.0, "DABD", {"A": ("X", "X", "VSS"), "B": ("Y", "X", "VSS")}),
              plan.row("MM", "nfet", 1.0, 1.0, "A", {"A": ("Y", "Y", "VSS")})]
    column = [plan.row("MP", "pfet", 1.0, 1.0, "DABD", {"A": ("Y", "Y", "VDD"), "B": ("X", "Y", "VDD")})]
    mims = [(plan.capacitor(name, 4.0, 4.0, "X", "VSS"), where, band) for name, where, band in capacitors]
    plan.plan(island, column, mims, WIDTHS)
    return plan


def test_small_cell_is_routed_and_ringed():
    plan = small()
    plan.build(["X", "Y", "VDD", "VSS"], ["X", "Y"])
    places = {net: [(layer, box.center()) for pin in found for layer, box in pin.shapes[:1]]
              for net, found in plan.pins().items()}
    assert connectivity.faults(plan.top, places) == []
    assert rulecheck.judge(plan.layout, plan.top) == (1, 1)
    labels = {shape.text.string for index in (plan.layout.layer(*R.LABELS[name]) for name in R.LABELS)
              for shape in plan.top.shapes(index).each() if shape.is_text()}
    assert labels == {"X", "Y", "VDD", "VSS"}


def test_capacitors_that_collide_are_refused():
    with pytest.raises(ValueError, match="C1 and C2 overlap"):
        small((("C1", "island", 0), ("C2", "island", 1)))


def test_label_of_a_net_without_metal_fails():
    plan = small()
    with pytest.raises(ValueError, match="net Z has no metal"):
        plan.build(["Z"], ["X", "Y"])


def test_wells_of_two_nets_too_close_are_refused():
    plan = small()
    item = next(item for item in plan.items() if item.kind == "pfet")
    item.body = "T"
    neighbour = plan.mos("MQ", "pfet", 1.0, 1.0, ["Y"], ["VDD", "VDD"])
    neighbour.x = item.x + item.width + 1000
    neighbour.base = item.base
    plan.bands[0].items.append(neighbour)
    with pytest.raises(ValueError, match="wells come closer than nwell.2a"):
        plan.draw_wells()


def test_shield_that_meets_a_well_on_a_short_span_or_a_corner_is_cut_back(monkeypatch):
    plan = small()
    run = plan.wells()[0][1]
    neck = kdb.Box(run.right - 235, run.top + 800, run.right + 3000, run.top + 3000)
    corner = kdb.Box(run.left - 3000, run.top + 800, run.left - 430, run.top + 3000)
    monkeypatch.setattr(plan, "shield", lambda: kdb.Region([neck, corner]))
    plan.draw_wells()
    nwell = kdb.Region(plan.top.shapes(plan.layout.layer(*R.LAYERS["nwell"]))).merged()
    assert nwell.width_check(840).is_empty()
    assert nwell.space_check(1270).is_empty()
    assert (kdb.Region(run) - nwell).is_empty()
