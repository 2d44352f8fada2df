# ---------------------------------------------------------------------------
# floorplan.py   Bands, island, rails, wells and routing of a cell
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from . import connectivity
from . import devices as D
from . import layers as R
from . import placement
from . import router

RAIL = {"nfet": "VSS", "pfet": "VDD"}

# ---------------------------------------------------------------------------
# Geometry, in dbu
# ---------------------------------------------------------------------------

RAIL_H         = 500     # tap rail under each MOS run
RAIL_GAP       = 300     # rail top to diffusion
MOS_LIFT       = RAIL_H + RAIL_GAP
RES_LIFT       = 1200    # band base to resistor poly; keeps psdm 0.38 from the rail's
RES_HEAD       = 2080
RAIL_OVERHANG  = 200     # rail past the run's diffusion
PAD_LOW        = 170     # gate pad above the diffusion top
PAD_HIGH       = 540
WELL_TOP       = 830     # a well of its own reaches past the gate pads
WELL_EDGE      = 180     # well past rail and diffusion

# island: p-tap ring inside the p-well, deep n-well ring, p-tap guard ring
INNER_RING     = 500
INNER_MARGIN   = 150
DNW_BAND       = 1430
GUARD_GAP      = 200
GUARD_RING     = 500
ISLAND_EDGE    = INNER_RING + INNER_MARGIN + DNW_BAND + GUARD_GAP + GUARD_RING
ITEM_INSET     = {"nfet": 400, "res": 700}
DNW_KEEPOUT    = 4500    # n-ring outer edge to another nwell, nwell.7 with margin
PFET_NWELL     = 380

MIM_GAP        = 1300    # bottom plate to bottom plate
MIM_LIFT       = 2600    # band base to capm, room for the top plate's via below it
MIM_VIA        = 600     # met3 landing of the top plate, under the capm's corner
MIM_VIA_DROP   = 1500    # capm edge to that landing, capm.11 with margin
COLUMN_GAP     = 200
SHIELD_MARGIN  = 500     # VDD well past the shielded wiring
SHIELD_CLEAR   = 1300    # to an nfet, resistor, quiet wire or other well: nwell.2a and margin
EDGE           = 600     # band items from a column edge

TRACKED = ("li1", "met1", "met2", "met3", "met4")    # layers whose shapes keep their net


def um(value):
    return int(round(value * 1000))


def snapped(box):
    """The smallest box on the 5 nm grid around box."""
    grid = D.GRID_DBU
    return kdb.Box(box.left // grid * grid, box.bottom // grid * grid,
                   -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def shifted(box, dx, dy):
    return kdb.Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def gap(left, right):
    """Side-by-side space between two items of a band."""
    kinds = (left.kind, right.kind)
    if kinds == ("res", "res"):
        return 1300
    if "res" in kinds:
        return 1000
    if kinds == ("pfet", "pfet") and left.body != right.body:
        return 2100
    if left.kind == right.kind:
        return 630
    return 1600


# ---------------------------------------------------------------------------
# Items and bands
# ---------------------------------------------------------------------------

@dataclass
class Item:
    name:     str
    kind:     str        # nfet, pfet, res, mim
    cell:     kdb.Cell
    width:    int        # right edge of the core shapes, from the cell origin
    lift:     int        # cell origin above the band base
    top:      int        # highest geometry above the band base
    pins:     list       # (net, layer, box) in the cell
    extra:    list = field(default_factory=list)   # (net, layer, box) drawn around the cell
    body:     str = ""
    diff_top: int = 0
    shift:    int = 0
    anchored: bool = False   # x set by an array, relative to the band's start
    x:        int = 0
    base:     int = 0

    def origin(self):
        return self.x + self.shift, self.base + self.lift

    def placed(self, box):
        dx, dy = self.origin()
        return shifted(box, dx, dy)


@dataclass
class Band:
    items: list
    base:  int = 0
    fixed: bool = False   # x already set, as in an array row

    def high(self):
        return max(item.top for item in self.items)


class Floorplan:
    """A cell drawn as bands of device items: an island of bands inside a deep n-well
    and a guard ring, a column of shelf-packed groups beside it, MIM capacitors over
    the bands, and every net routed on li1, met1 and met2."""

    def __init__(self, name, classes=None, apart=(), channel=3000, shielded=(), avoid_wells=(), default=None):
        self.layout = kdb.Layout()
        self.layout.dbu = R.DBU
        self.top = self.layout.create_cell(name)
        self.name = name
        self.classes = classes or {}
        self.default = default
        self.apart = apart
        self.channel = channel
        self.avoid_wells = avoid_wells
        self.shielded = tuple(net for net in shielded if not net.endswith("_"))
        self.shielded_prefixes = tuple(net for net in shielded if net.endswith("_"))
        self.cells = {}
        self.metal = []       # (net, layer, box) of known nets, absolute
        self.island_bands = []
        self.groups = []
        self.mims = []

    # -----------------------------------------------------------------------
    # Device items
    # -----------------------------------------------------------------------

    def mos(self, name, kind, w, l, gates, strips, body=None):
        """One row of fingers over shared diffusion, with gate straps, on a tap rail."""
        key = (kind, w, l, len(gates))
        if key not in self.cells:
            label = f"{kind}_w{w:g}_l{l:g}_f{len(gates)}".replace(".", "p")
            self.cells[key] = D.mos_row(self.layout, label, kind, w, l,
                                        [f"g{index}" for index in range(len(gates))],
                                        [f"s{index}" for index in range(len(gates) + 1)])
        cell, pins = self.cells[key]
        W = um(w)
        if RAIL_GAP + W > um(R.LATCHUP_REACH):
            raise ValueError(f"{name}: a {w} um finger lies beyond the rail's latch-up reach")
        stripe = [pins[f"s{index}"][0][1] for index in range(len(strips))]
        pad = [pins[f"g{index}"][0][1] for index in range(len(gates))]
        rail = body or RAIL[kind]
        diff = cell.bbox_per_layer(D.layer_index(self.layout, "diff"))
        top = W + (WELL_TOP if rail != RAIL[kind] else PAD_HIGH)
        item = Item(name, kind, cell, diff.width(), MOS_LIFT, MOS_LIFT + top, [], body=rail,
                    diff_top=MOS_LIFT + W)

        # gate straps, with jogs to stripes of their own net; a jog to an end stripe widens
        # the strap over that stripe, so it is drawn only 0.14 um clear of the next pad
        first = 0
        while first < len(gates):
            last = first
            while last + 1 < len(gates) and gates[last + 1] == gates[first]:
                last += 1
            net = gates[first]
            x0, x1 = pad[first].left, pad[last].right
            joined = [k for k in range(first + 1, last + 1) if strips[k] == net]
            if strips[first] == net and (first == 0 or pad[first - 1].right + 140 <= stripe[first].left):
                joined.append(first)
                x0 = min(x0, stripe[first].left)
            if strips[last + 1] == net and (last + 1 == len(gates) or stripe[last + 1].right + 140 <= pad[last + 1].left):
                joined.append(last + 1)
                x1 = max(x1, stripe[last + 1].right)
            item.extra.append((net, "met1", kdb.Box(x0, W + PAD_LOW, x1, W + PAD_HIGH)))
            for k in joined:
                item.extra.append((net, "met1", kdb.Box(stripe[k].left, stripe[k].top - 100,
                                                        stripe[k].right, W + PAD_LOW + 100)))
            first = last + 1
        item.pins += [(gates[i], "met1", box) for i, box in enumerate(pad)]

        # stripes on the rail's net drop onto the rail
        for k, box in enumerate(stripe):
            item.pins.append((strips[k], "met1", box))
            if strips[k] == rail:
                item.extra.append((rail, "met1", kdb.Box(box.left, -RAIL_GAP - 140, box.right, box.bottom + 100)))
        return item

    def row(self, name, kind, w, l, pattern, devices, body=None):
        """Interdigitated fingers of a pattern such as "DABBAD"; see placement.interdigitated."""
        rail = body or RAIL[kind]
        segments = placement.interdigitated(pattern, devices, rail)
        names = [name] if len(segments) == 1 else [f"{name}{index}" for index in range(len(segments))]
        return [self.mos(label, kind, w, l, gates, strips, rail) for label, (gates, strips) in zip(names, segments)]

    def array(self, name, kind, w, l, pattern, devices, body=None):
        """Common-centroid array of one-finger units, a band a row; see placement.centroid_array."""
        rail = body or RAIL[kind]
        sample = self.mos(f"{name}_sample", kind, w, l, [rail], [rail, rail], rail)
        pitch_x = sample.width + gap(sample, sample)
        pitch_y = sample.top + self.channel
        units = placement.centroid_array(pattern, pitch_x, pitch_y)
        rows = [[] for _ in pattern]
        for unit in units:
            drain, gate, source = (rail, rail, rail) if unit.code == placement.DUMMY else devices[unit.code]
            item = self.mos(f"{name}{unit.row}{unit.column}", kind, w, l, [gate], [source, drain], rail)
            item.x = unit.x
            item.anchored = True
            rows[unit.row].append(item)
        return rows

    def resistor(self, name, length, segments, nets):
        """A serpentine of xhigh_po segments; nets lists segments + 1 node names."""
        cell, pins = D.xhigh_po(self.layout, name, length, segments)
        LB = um(length)
        width = (segments - 1) * (um(R.RES_W) + um(R.RES_SPACE)) + um(R.RES_W)
        item = Item(name, "res", cell, width, RES_LIFT + RES_HEAD, RES_LIFT + LB + 2 * RES_HEAD + 200, [])
        keys = ["r0"] + [f"n{k}" for k in range(1, segments)] + ["r1"]
        for key, net in zip(keys, nets):
            for layer, box in pins[key]:
                item.pins.append((net, layer, box))
        return item

    def capacitor(self, name, w, l, top_net, bottom_net):
        """A MIM capacitor whose plates come down to met2 pads: the bottom plate through a
        via2 on its left extension, the top plate through a met4 tab, via3 and via2 below
        its lower left corner, 1.5 um clear of the capm."""
        cell, pins = D.mim(self.layout, name, w, l)
        plate = cell.bbox_per_layer(D.layer_index(self.layout, "met3"))
        lower = pins["bottom"][0][1]
        item = Item(name, "mim", cell, plate.width(), MIM_LIFT, MIM_LIFT + um(l) + 400, [],
                    shift=-plate.left)
        cx = lower.center().x
        cy = lower.bottom + 800
        via2 = kdb.Box(cx - 100, cy - 100, cx + 100, cy + 100)
        item.extra += [("", "via2", via2), (bottom_net, "met2", via2.enlarged(150, 150))]

        x0 = um(R.MIM_M4_INSET)
        landing = kdb.Box(x0, -MIM_VIA_DROP - MIM_VIA, x0 + MIM_VIA, -MIM_VIA_DROP)
        centre = landing.center()
        cut = kdb.Box(centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100)
        item.extra += [(top_net, "met4", kdb.Box(x0, landing.bottom, x0 + MIM_VIA, x0 + 100)),
                       (top_net, "met3", landing),
                       ("", "via3", cut), ("", "via2", cut),
                       (top_net, "met2", cut.enlarged(150, 150))]
        return item

    # -----------------------------------------------------------------------
    # Arrangement
    # -----------------------------------------------------------------------

    def plan(self, island_bands, groups, mims, widths):
        """Place everything: the island's bands bottom up, the groups first fit into a
        column beside it, for each width in widths, keeping the smallest bounding box."""
        self.island_bands = [Band(list(items), fixed=all(item.anchored for item in items)) for items in island_bands]
        self.groups = groups
        self.mims = mims
        self.place_island()
        best = None
        for width in widths:
            bands = self.shelf(width)
            if bands is None:
                continue
            height = self.stack(bands)
            area = (self.column_x + width) * max(height, self.outline.top)
            if best is None or area < best[0]:
                best = (area, width)
        if best is None:
            raise ValueError("no column width holds every group")
        self.width = best[1]
        self.bands = self.shelf(self.width)
        self.stack(self.bands)
        self.place_mims()

    def place_island(self):
        x0 = ISLAND_EDGE
        right = x0
        for band in self.island_bands:
            x, previous = x0, None
            for item in band.items:
                if band.fixed:
                    item.x = x0 + ITEM_INSET[item.kind] + item.x
                else:
                    x += ITEM_INSET[item.kind] if previous is None else gap(previous, item)
                    item.x = x
                    x += item.width
                previous = item
                right = max(right, item.x + item.width + ITEM_INSET[item.kind])
        y = ISLAND_EDGE
        for band in self.island_bands:
            band.base = y
            for item in band.items:
                item.base = y
            y += band.high() + self.channel
        top = y - self.channel + 600
        self.island_box = kdb.Box(x0, ISLAND_EDGE, right, top)
        self.outline = self.island_box.enlarged(ISLAND_EDGE, ISLAND_EDGE)
        self.nring_right = right + INNER_RING + INNER_MARGIN + DNW_BAND
        self.column_x = self.outline.right + COLUMN_GAP

    def first_x(self, kind):
        if kind == "pfet":
            return max(self.column_x + EDGE, self.nring_right + DNW_KEEPOUT + PFET_NWELL)
        return self.column_x + EDGE + 500

    def shelf(self, width):
        """First fit, in the given order: each group goes into the first band with room."""
        right = self.column_x + width
        shelves = []
        for group in self.groups:
            span = sum(item.width for item in group) + sum(gap(a, b) for a, b in zip(group, group[1:]))
            for shelf in shelves:
                start = max(shelf["x"] + gap(shelf["last"], group[0]), self.first_x(group[0].kind))
                if start + span + EDGE <= right:
                    break
            else:
                start = self.first_x(group[0].kind)
                if start + span + EDGE > right:
                    return None
                shelf = {"items": [], "x": start, "last": None}
                shelves.append(shelf)
            x = start
            for index, item in enumerate(group):
                if index:
                    x += gap(group[index - 1], item)
                item.x = x
                x += item.width
            shelf["x"], shelf["last"] = x, group[-1]
            shelf["items"] += group
        return [Band(shelf["items"]) for shelf in shelves]

    def stack(self, bands):
        y = 0
        for band in bands:
            band.base = y + (WELL_EDGE if any(item.kind == "pfet" for item in band.items) else 0)
            for item in band.items:
                item.base = band.base
            y = band.base + band.high() + self.channel
        return y - self.channel

    def place_mims(self):
        """Each MIM over the band its entry names, left to right from the column's edge."""
        taken = {}
        for mim, where, index in self.mims:
            bands = self.island_bands if where == "island" else self.bands
            band = bands[index]
            x = (self.outline.left + 400) if where == "island" else self.column_x + 400
            x = max([x] + [right + MIM_GAP for right in taken.get((where, index), [])])
            mim.x, mim.base = x, band.base
            taken.setdefault((where, index), []).append(x + mim.width)
        plates = [mim.placed(mim.cell.bbox_per_layer(D.layer_index(self.layout, "met3"))) for mim, _, _ in self.mims]
        for first in range(len(plates)):
            for second in range(first + 1, len(plates)):
                if plates[first].enlarged(MIM_GAP, MIM_VIA_DROP + MIM_VIA + 1200).overlaps(plates[second]):
                    raise ValueError(f"capacitors {self.mims[first][0].name} and {self.mims[second][0].name} "
                                     "overlap; give them other bands")

    def items(self):
        return [item for band in self.island_bands + self.bands for item in band.items] + \
               [mim for mim, _, _ in self.mims]

    # -----------------------------------------------------------------------
    # Drawing
    # -----------------------------------------------------------------------

    def draw(self, layer, box, net=None):
        self.top.shapes(D.layer_index(self.layout, layer)).insert(box)
        if net is not None and layer in TRACKED:
            self.metal.append((net, layer, box))
        return box

    def place(self, cell, x, y):
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))

    def draw_items(self):
        for item in self.items():
            x, y = item.origin()
            self.place(item.cell, x, y)
            for net, layer, box in item.pins:
                self.metal.append((net, layer, shifted(box, x, y)))
            for net, layer, box in item.extra:
                self.draw(layer, shifted(box, x, y), net or None)

    def runs(self):
        """Runs of neighbouring MOS items of one kind and body in each band, each on one rail;
        an island band has one rail across the p-well."""
        found = []
        for band in self.island_bands:
            mos = [item for item in band.items if item.kind in RAIL]
            if mos:
                found.append((band, "nfet", mos, True))
        for band in self.bands:
            run = None
            for item in sorted(band.items, key=lambda each: each.x):
                if item.kind not in RAIL:
                    run = None
                    continue
                if run is not None and run[1] == item.kind and run[2][-1].body == item.body:
                    run[2].append(item)
                else:
                    run = (band, item.kind, [item], band in self.island_bands)
                    found.append(run)
        return found

    @staticmethod
    def span(items):
        return (min(each.x for each in items) - RAIL_OVERHANG,
                max(each.x + each.width for each in items) + RAIL_OVERHANG)

    def draw_rails(self):
        for index, (band, kind, items, inside) in enumerate(self.runs()):
            x0, x1 = (self.island_box.left, self.island_box.right) if inside else self.span(items)
            net = items[0].body
            cell, pins = D.tap(self.layout, f"rail{index}", "ptap" if kind == "nfet" else "ntap",
                               (x1 - x0) / 1000, RAIL_H / 1000)
            self.place(cell, x0, band.base)
            self.metal.append((net, "met1", shifted(pins["tap"][0][1], x0, band.base)))
            if inside:
                # the rail abuts the p-ring's tap; li1 and met1 close the 0.08 um slits between them
                bridges = [kdb.Box(x0 - 100, band.base + 40, x0 + 100, band.base + RAIL_H - 40),
                           kdb.Box(x1 - 100, band.base + 40, x1 + 100, band.base + RAIL_H - 40)]
                if band.base == self.island_box.bottom:
                    bridges.append(kdb.Box(x0 - 100, band.base - 100, x1 + 100, band.base + 100))
                for bridge in bridges:
                    self.draw("li1", bridge)
                    self.draw("met1", bridge, net)

    def wells(self):
        """Outline of each pfet run's well, with the well's net."""
        found = []
        for band, kind, items, _ in self.runs():
            if kind == "pfet":
                x0, x1 = self.span(items)
                top = max(each.base + each.diff_top for each in items) + WELL_EDGE
                found.append((items[0].body, kdb.Box(x0 - WELL_EDGE, band.base - WELL_EDGE, x1 + WELL_EDGE, top)))
        return found

    def shield(self):
        """A VDD well under the wiring of the shielded nets, which takes that wiring's
        capacitance off the substrate, clear of the island, the nfets, the resistors, the
        quiet nets' metal and the other wells."""
        keep = kdb.Region(self.outline).sized(DNW_KEEPOUT)
        for item in self.items():
            if item.kind in ("nfet", "res"):
                keep.insert(item.placed(item.cell.bbox()))
        for band, kind, items, inside in self.runs():
            if kind == "nfet" and not inside:
                x0, x1 = self.span(items)
                keep.insert(kdb.Box(x0, band.base, x1, band.base + RAIL_H))
        for net, box in self.wells():
            if net != RAIL["pfet"]:
                keep.insert(box.enlarged(um(R.NWELL_SPACE), um(R.NWELL_SPACE)))
        wiring = kdb.Region()
        for net, layer, box in self.metal:
            if self.classes.get(net) == "quiet":
                keep.insert(box)
            elif net in self.shielded or net.startswith(self.shielded_prefixes):
                wiring.insert(box)
        shield = (wiring.sized(SHIELD_MARGIN) & kdb.Region(self.top.bbox())) - keep.sized(SHIELD_CLEAR)
        half = um(R.NWELL_WIDTH) // 2
        return shield.sized(-half).sized(half)

    def draw_wells(self):
        """Each net's wells, with gaps under nwell.2a closed; a well of another net must
        then keep that space."""
        runs = {}
        for net, box in self.wells():
            runs.setdefault(net, kdb.Region()).insert(box)
        closed = self.closed_wells(runs, self.shield())
        for net, region in closed.items():
            for other, shapes in closed.items():
                if other != net and not (region.sized(um(R.NWELL_SPACE) - 1) & shapes).is_empty():
                    where = (region.sized(um(R.NWELL_SPACE) - 1) & shapes).bbox()
                    raise ValueError(f"the {net} and {other} wells come closer than nwell.2a at "
                                     f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")
            for polygon in region.each():
                self.top.shapes(D.layer_index(self.layout, "nwell")).insert(polygon)

    def closed_wells(self, runs, shield):
        """Each net's run wells, VDD's with the shield, sized out and back in by half of
        nwell.2a.  That joins two pieces only across the span they share, so a short span
        leaves a neck under nwell.1 and pieces that meet corner to corner keep their gap;
        the shield is cut back from each such place until none is left.  Shield pieces
        that join no pfet's well would float and are left out."""
        width, space = um(R.NWELL_WIDTH), um(R.NWELL_SPACE)
        while True:
            closed, faults = {}, {}
            for net, region in runs.items():
                wells = region + shield if net == RAIL["pfet"] else region
                wells = wells.sized(space // 2, space // 2, 4).sized(-(space // 2), -(space // 2), 4)
                closed[net] = wells.merged().interacting(region)
                found = closed[net].width_check(width).polygons() + closed[net].space_check(space).polygons()
                if not found.is_empty():
                    faults[net] = found
            if not faults:
                return closed

            # cut along the markers' grid-snapped boxes: a corner-to-corner marker is slanted
            # and would leave the shield with vertices off the grid
            marks = kdb.Region()
            for found in faults.values():
                for polygon in found.each():
                    marks.insert(snapped(polygon.bbox()).enlarged(space, space))
            trimmed = (shield - marks).sized(-(width // 2)).sized(width // 2)
            if (trimmed ^ shield).is_empty():
                net, found = next(iter(faults.items()))
                where = found.bbox()
                raise ValueError(f"the {net} wells leave a neck under nwell.1 or a gap under nwell.2a at "
                                 f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")
            shield = trimmed

    def draw_island(self):
        box = self.island_box
        x0, y0, w, h = box.left, box.bottom, box.width(), box.height()
        inner, pins = D.ring(self.layout, "island_ptap", "ptap", w / 1000, h / 1000, INNER_RING / 1000)
        self.place(inner, x0, y0)
        for _, ring in pins["ring"]:
            self.metal.append(("VSS", "met1", shifted(ring, x0, y0)))
        margin = INNER_RING + INNER_MARGIN
        cell, pins = D.deep_nwell_island(self.layout, "island_dnw", (w + 2 * margin) / 1000, (h + 2 * margin) / 1000)
        self.place(cell, x0 - margin, y0 - margin)
        for _, ring in pins["ring"]:
            self.metal.append(("VDD", "met1", shifted(ring, x0 - margin, y0 - margin)))
        clear = margin + DNW_BAND + GUARD_GAP
        cell, pins = D.ring(self.layout, "island_guard", "ptap", (w + 2 * clear) / 1000, (h + 2 * clear) / 1000,
                            GUARD_RING / 1000)
        self.place(cell, x0 - clear, y0 - clear)
        for _, ring in pins["ring"]:
            self.metal.append(("VSS", "met1", shifted(ring, x0 - clear, y0 - clear)))

    # -----------------------------------------------------------------------
    # Routing
    # -----------------------------------------------------------------------

    def pins(self):
        """Each net's metal on li1, met1 and met2, merged into pieces that are joined already."""
        by_net = {}
        for net, layer, box in self.metal:
            if layer in router.LAYERS:
                by_net.setdefault(net, {}).setdefault(layer, kdb.Region()).insert(box)
        found = {}
        for net, layers in by_net.items():
            for layer, region in layers.items():
                for polygon in region.merged().each():
                    boxes = [part.bbox() for part in kdb.Region(polygon).decompose_trapezoids_to_region().each()]
                    found.setdefault(net, []).append(router.Pin(net, [(layer, box) for box in boxes]))
        return found

    def obstacles(self):
        found = []
        for layer in router.LAYERS:
            index = D.layer_index(self.layout, layer)
            region = kdb.Region(self.top.begin_shapes_rec(index)).merged()
            for part in region.decompose_trapezoids_to_region().each():
                found.append((layer, part.bbox()))
        return found

    def route(self, order):
        every = self.pins()
        pins = {net: found for net, found in every.items() if len(found) > 1}
        area = self.top.bbox().enlarged(1000, 1000)
        wells = [box for _, box in self.wells()]
        avoid = {kind: wells for kind in self.avoid_wells}
        self.router = router.Router(area, self.obstacles(), self.classes, self.apart, avoid=avoid,
                                    default=self.default)
        nets = [net for net in order if net in pins] + sorted(net for net in pins if net not in order)
        routes = self.router.route(pins, nets)
        self.metal += self.router.draw(self.top, routes)
        places = {net: [(layer, box.center()) for pin in found for layer, box in pin.shapes[:1]]
                  for net, found in every.items()}
        problems = connectivity.faults(self.top, places)
        if problems:
            raise ValueError("routed wiring is not as named:\n  " + "\n  ".join(problems[:20]))

    def label(self, nets):
        for net in nets:
            shapes = [(layer, box) for each, layer, box in self.metal
                      if each == net and layer in R.LABELS and self.on_top(layer, box)]
            if not shapes:
                raise ValueError(f"net {net} has no metal in the top cell to label")
            layer, box = max(shapes, key=lambda shape: shape[1].area())
            centre = box.center()
            self.top.shapes(self.layout.layer(*R.LABELS[layer])).insert(kdb.Text(net, centre.x, centre.y))

    def on_top(self, layer, box):
        shapes = self.top.shapes(D.layer_index(self.layout, layer))
        return any(shape.bbox() == box for shape in shapes.each_overlapping(box))

    # -----------------------------------------------------------------------
    # Build and report
    # -----------------------------------------------------------------------

    def build(self, labels, order):
        self.draw_items()
        self.draw_rails()
        self.draw_island()
        self.route(order)
        self.draw_wells()
        self.label(labels)
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.prune_cell(cell.cell_index(), -1)

    def report(self):
        def row(name, extent):
            return (f"{name:16s} ({extent.left / 1000:7.2f}, {extent.bottom / 1000:7.2f}) to "
                    f"({extent.right / 1000:7.2f}, {extent.top / 1000:7.2f})   "
                    f"{extent.width() / 1000:6.2f} x {extent.height() / 1000:6.2f} um   "
                    f"{extent.width() * extent.height() / 1e6:8.1f} um2")

        box = self.top.bbox()
        lines = [f"{self.name} floorplan",
                 f"bounding box  {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um"
                 f" = {box.width() * box.height() / 1e6:.1f} um2",
                 "", row("island", self.outline), "", "bands"]
        for where, bands in (("island", self.island_bands), ("column", self.bands)):
            for band in bands:
                names = " ".join(item.name for item in sorted(band.items, key=lambda each: each.x))
                lines.append(f"{where:7s} base {band.base / 1000:7.2f} um   {names}")
        lines += ["", "devices"]
        for item in self.items():
            x, y = item.origin()
            lines.append(row(item.name, shifted(item.cell.bbox(), x, y)))
        return "\n".join(lines) + "\n"
