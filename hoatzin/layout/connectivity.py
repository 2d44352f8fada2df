# ---------------------------------------------------------------------------
# connectivity.py   Net extraction of drawn metal in klayout.db
# ---------------------------------------------------------------------------

import klayout.db as kdb

from . import layers as R

# li1 up to met4 with their cuts; poly and diffusion are left out, so a
# transistor or a resistor body never joins two nets
STACK = ["li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]


def extract(cell):
    """Flat extraction of the cell's wiring; returns (LayoutToNetlist, regions by layer)."""
    layout = kdb.Layout()
    layout.dbu = cell.layout().dbu
    flat = layout.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, flat, []))
    regions = {}
    for name in STACK:
        regions[name] = extractor.make_layer(layout.layer(*R.LAYERS[name]), name)
        extractor.connect(regions[name])

    # a via3 on a MIM's capm joins the top plate only, never the met3 bottom plate under it
    capm = extractor.make_layer(layout.layer(*R.LAYERS["capm"]), "capm")
    plain = regions["via3"] - capm
    extractor.register(plain, "via3_plain")
    for lower, upper in zip(STACK, STACK[1:]):
        if "via3" not in (lower, upper):
            extractor.connect(regions[lower], regions[upper])
    extractor.connect(regions["met3"], plain)
    extractor.connect(plain, regions["met4"])
    extractor.extract_netlist()
    return extractor, regions


def faults(cell, places):
    """Opens and shorts among named places, {net: [(layer, kdb.Point), ...]} in dbu:
    a place on no metal, a net whose places lie on more than one extracted net, and
    two nets that share one.  Returns a list of messages, empty when all is joined
    as named."""
    extractor, regions = extract(cell)
    found = {}
    problems = []
    for net, points in places.items():
        for layer, point in points:
            if layer not in regions:
                problems.append(f"{net}: layer {layer} is not wiring")
                continue
            hit = extractor.probe_net(regions[layer], kdb.DPoint(point.x * cell.layout().dbu,
                                                                 point.y * cell.layout().dbu))
            if hit is None:
                problems.append(f"{net}: no {layer} at ({point.x / 1000:.3f}, {point.y / 1000:.3f})")
                continue
            found.setdefault(net, set()).add((hit.circuit().name, hit.cluster_id))
    owners = {}
    for net in sorted(found):
        if len(found[net]) > 1:
            problems.append(f"{net}: open, its places lie on {len(found[net])} separate nets")
        for cluster in found[net]:
            owners.setdefault(cluster, []).append(net)
    for nets in owners.values():
        if len(nets) > 1:
            problems.append(f"short between {' and '.join(nets)}")
    return problems
