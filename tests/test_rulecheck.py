# ---------------------------------------------------------------------------
# test_rulecheck.py   Deep n-well and guard ring check
# ---------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZING
from hoatzin.layout import devices as D
from hoatzin.layout import layers as R
from hoatzin.layout import rulecheck as C
from hoatzin.layout import tsense_core as floorplan

ISLAND = 10.0                 # p-well side, um
CLEAR  = 1.63                 # p-well edge to the guard ring: 1.43 um of nwell and 0.2 um gap
WIDTH  = 0.5                  # guard ring width
APART  = 40000                # dbu between two islands


def new_layout():
    layout = kdb.Layout()
    layout.dbu = R.DBU
    return layout, layout.create_cell("top")


def place(top, cell, x=0, y=0):
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))


def island(layout, top, x=0, y=0):
    cell = layout.cell("island") or D.deep_nwell_island(layout, "island", ISLAND, ISLAND)[0]
    place(top, cell, x, y)


def guard(layout, top, x=0, y=0, clear=CLEAR):
    """A p-tap ring `clear` um outside the p-well of the island at (x, y) dbu; returns its cell."""
    side = ISLAND + 2 * clear
    cell, _ = D.ring(layout, f"guard_{x}_{y}", "ptap", side, side, WIDTH)
    place(top, cell, x - round(clear * 1000), y - round(clear * 1000))
    return cell


def cut(cell, gap):
    """Cut the tap across the ring's right side, `gap` um high."""
    tap = cell.shapes(D.layer_index(cell.layout(), "tap"))
    box = cell.bbox()
    y = box.center().y
    kept = kdb.Region(tap) - kdb.Region(kdb.Box(box.right - 2000, y, box.right + 10, y + round(gap * 1000)))
    tap.clear()
    tap.insert(kept)


def rulecheck(*arguments):
    return subprocess.run([sys.executable, "-m", "hoatzin.layout.rulecheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def test_island_inside_a_closed_ring_passes():
    layout, top = new_layout()
    island(layout, top)
    guard(layout, top)
    assert C.judge(layout, top) == (1, 1)


@pytest.mark.parametrize("gap", [0.1, R.GRID, R.DIFFTAP_SPACE])
def test_cut_ring_is_open(gap):
    layout, top = new_layout()
    island(layout, top)
    cut(guard(layout, top), gap)
    assert C.judge(layout, top) == (1, 0)


def test_ring_touching_at_a_corner_is_open():
    layout, top = new_layout()
    island(layout, top)
    low, high, width = -2500, 12500, 500
    inner_low, inner_high = low + width, high - width
    for x0, y0, x1, y1 in ((inner_low, low, inner_high, inner_low), (inner_low, inner_high, inner_high, high),
                           (low, inner_low, inner_low, inner_high), (inner_high, inner_low, high, inner_high)):
        D.box(top, "tap", x0, y0, x1, y1)
    D.box(top, "psdm", low - 200, low - 200, high + 200, high + 200)
    assert C.judge(layout, top) == (1, 0)


def test_closed_ring_beside_the_island_is_missing():
    layout, top = new_layout()
    island(layout, top)
    guard(layout, top, APART, 0)
    assert C.judge(layout, top) == (1, 0)


@pytest.mark.parametrize("clear", [0.0, 0.8])
def test_ring_within_or_across_the_deep_nwell_is_missing(clear):
    layout, top = new_layout()
    island(layout, top)
    guard(layout, top, clear=clear)
    assert C.judge(layout, top) == (1, 0)


def test_no_ring_and_no_island():
    layout, top = new_layout()
    island(layout, top)
    assert C.judge(layout, top) == (1, 0)

    layout, top = new_layout()
    guard(layout, top)
    assert C.judge(layout, top) == (0, 0)


@pytest.mark.parametrize("ringed", [0, 1])
def test_two_islands_count_the_ringed_one_alone(ringed):
    layout, top = new_layout()
    for x in (0, APART):
        island(layout, top, x)
    guard(layout, top, ringed * APART)
    assert C.judge(layout, top) == (2, 1)


def test_empty_cell_fails():
    layout, top = new_layout()
    with pytest.raises(ValueError, match="no shapes"):
        C.judge(layout, top)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_command_prints_both_figures(tmp_path):
    layout, top = new_layout()
    island(layout, top)
    guard(layout, top)
    layout.write(str(tmp_path / "ringed.gds"))
    done = rulecheck(tmp_path / "ringed.gds", "top")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "deep_nwell = 1\nguard_ring = 1\n"


def test_command_names_a_missing_layer_and_prints_zero(tmp_path):
    layout, top = new_layout()
    island(layout, top)
    layout.write(str(tmp_path / "bare.gds"))
    done = rulecheck(tmp_path / "bare.gds", "top")
    assert done.returncode == 0, done.stderr
    assert "guard_ring = 0" in done.stdout
    assert "psdm (94/20)" in done.stderr


@pytest.mark.parametrize("ringed, dnwell, says", [(True, True, None), (False, True, "guard ring open or missing"),
                                                   (True, False, "no deep n-well")])
def test_required_rings_fail_the_command(tmp_path, ringed, dnwell, says):
    layout, top = new_layout()
    if dnwell:
        island(layout, top)
    else:
        place(top, D.ring(layout, "nring", "ntap", ISLAND, ISLAND, 1.07)[0])
    if ringed:
        guard(layout, top)
    layout.write(str(tmp_path / "core.gds"))
    done = rulecheck(tmp_path / "core.gds", "top", "--require")
    assert done.returncode == (0 if says is None else 1), done.stderr
    assert says is None or f"rulecheck: {says}" in done.stderr


@pytest.mark.parametrize("case", ["missing", "garbled", "no_such_cell", "empty_cell"])
def test_command_fails_without_a_figure(tmp_path, case):
    gds, cell = tmp_path / "core.gds", "top"
    layout, top = new_layout()
    if case != "empty_cell":
        island(layout, top)
    layout.write(str(gds))
    if case == "missing":
        gds = tmp_path / "absent.gds"
    elif case == "garbled":
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    elif case == "no_such_cell":
        cell = "tsense_core"
    done = rulecheck(gds, cell)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "rulecheck:" in done.stderr


# ---------------------------------------------------------------------------
# Central cell
# ---------------------------------------------------------------------------

def test_core_island_sits_in_a_closed_guard_ring():
    core = floorplan.generate(SIZING)
    deep_nwell, guard_ring = C.judge(core.layout, core.top)
    assert deep_nwell >= 1
    assert guard_ring >= 1
