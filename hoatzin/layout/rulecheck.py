# ---------------------------------------------------------------------------
# rulecheck.py   Deep n-well and p-tap guard ring check
# ---------------------------------------------------------------------------

import argparse
import sys
from typing import NamedTuple

import klayout.db as kdb

from hoatzin.layout import layers as R

# layer -> the figure that reads 0 without it
FIGURE_OF = {"dnwell": "deep_nwell", "tap": "guard_ring", "psdm": "guard_ring"}


class Rings(NamedTuple):
    deep_nwell: int
    guard_ring: int


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def drawn(layout, cell, name):
    """Shapes of one layer in cell and all its subcells, flat; empty when the file lacks the layer."""
    index = layout.find_layer(*R.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def absent(layout, cell):
    """Layers of the check that have no shape in the cell."""
    return [name for name in FIGURE_OF if drawn(layout, cell, name).is_empty()]


def judge(layout, cell):
    """Deep n-well polygons of the cell, and how many of them a closed p-tap ring surrounds."""
    if all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise ValueError(f"cell {cell.name} holds no shapes")
    dnwell = drawn(layout, cell, "dnwell").merged()
    ptap = drawn(layout, cell, "tap") & drawn(layout, cell, "psdm")

    # Boxes that meet only at a corner are kept apart, so a point contact leaves the loop open.
    ptap.min_coherence = True
    enclosed = dnwell.inside(ptap.holes())
    return Rings(dnwell.count(), enclosed.count())


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def load(path, name):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {name}")
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="count deep n-well islands and the closed p-tap rings around them")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--require", action="store_true", help="exit 1 unless both counts are at least one")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        rings = judge(layout, cell)
    except ValueError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 1

    for name in absent(layout, cell):
        layer, datatype = R.LAYERS[name]
        print(f"rulecheck: note: {cell.name} has no {name} ({layer}/{datatype}) shapes, so {FIGURE_OF[name]} is 0",
              file=sys.stderr)
    print(f"deep_nwell = {rings.deep_nwell}")
    print(f"guard_ring = {rings.guard_ring}")
    if arguments.require:
        missing = [text for count, text in ((rings.deep_nwell, "no deep n-well"),
                                            (rings.guard_ring, "guard ring open or missing")) if count < 1]
        for text in missing:
            print(f"rulecheck: {text}", file=sys.stderr)
        return 1 if missing else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
