# ---------------------------------------------------------------------------
# tsense_core.py   Floorplan, wiring and labels of the central cell
# ---------------------------------------------------------------------------

import argparse
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from hoatzin.layout import devices as D
from hoatzin.layout import layers as R
from hoatzin.netlist import tsense_core as N

TOP    = "tsense_core"
PROBES = ["A", "B", "S", "RB"]
POWER  = ("VDD", "VSS")
RAIL   = {"nfet": "VSS", "pfet": "VDD"}

# quiet nets keep away from supply-side metal; the core's also stay in the island's column.
CORE           = ("A", "B", "S")
QUIET          = CORE + ("VREF", "VARM")
SUPPLY_SIDE    = N.SUPPLY_SIDE
SUPPLY_CHAINS  = N.SUPPLY_CHAINS

# the mirror's gate and cascode sources keep to VDD metal and wells, away from ground-side nets
MIRROR         = ("G", "PA", "PB", "PR")

# ---------------------------------------------------------------------------
# Geometry, in dbu
# ---------------------------------------------------------------------------

RAIL_H         = 500     # tap rail under each MOS group
RAIL_GAP       = 300     # rail top to diffusion
MOS_LIFT       = RAIL_H + RAIL_GAP
RES_LIFT       = 1200    # band base to resistor poly; keeps psdm 0.38 from the rail's
RES_HEAD       = 2080
RAIL_OVERHANG  = 200     # rail past the group's diffusion
RAIL_EXTENSION = 700     # rail stretched for its via where no stripe is on the rail net
STUB_W         = 300
TRACK_W        = 400
POWER_TRACK_W  = 800
TRUNK_W        = 400
POWER_TRUNK_W  = 1500
METAL_SPACE    = 300     # met3 and met4
CHANNEL_EDGE   = 400
PAD_LOW        = 170     # gate pad above the diffusion top
PAD_HIGH       = 540

# island: p-tap ring inside the p-well, deep n-well ring, p-tap guard ring
INNER_RING     = 500
INNER_MARGIN   = 150
DNW_BAND       = 1430
GUARD_GAP      = 200
GUARD_RING     = 500
ISLAND_EDGE    = INNER_RING + INNER_MARGIN + DNW_BAND + GUARD_GAP + GUARD_RING
ITEM_INSET     = {"nfet": 400, "res": 700}
DNW_KEEPOUT    = 4500    # n-ring outer edge to another nwell, with margin
PFET_NWELL     = 380     # group nwell past a p-diffusion

# a pfet whose body is not VDD gets a well of its own, tied by its own rail
WELL_GAP       = 2100    # diffusion to diffusion across two wells: 2 x 0.38 + nwell.2a
WELL_TOP       = 830     # well's diffusion top to the band top: nwell.2a across an empty channel
WELL_BASE      = 300     # extra room under the band for the same reason
COLUMN_GAP     = 300     # diffusion to the tap column, difftap.3
COLUMN_W       = 500     # tap column beside a diffusion too tall for the rail alone

# VDD well under the mirror's wiring
SHIELD_MARGIN  = 500     # past the wiring
SHIELD_CLEAR   = 1300    # to an nfet, resistor, quiet wire or other well: nwell.2a and margin

MIM_LIFT       = 1200    # band base to capm; channels keep 1.6 um from capm
MIM_GAP        = 1300    # bottom plate to bottom plate
MIM_DROP_W     = 1000    # met4 from a plate down to its channel
MIM_EDGE       = 800     # plate to its column's right edge: with the 0.4 um between columns, capm.2b

QUIET_SPACE    = 1500    # extra met3 and met4 space between a quiet net and a supply-side one
MIRROR_SPACE   = 900     # extra met3 and met4 space between a mirror net and a ground-side one
SHIELD_REACH   = 5000    # met4 space between two exposed trunks with no shield between

SPACE = {"met1": 140, "met2": 140, "met3": 300, "met4": 300}


def um(value):
    return int(round(value * 1000))


def gap(left, right):
    kinds = (left.kind, right.kind)
    if "mim" in kinds:
        return MIM_GAP if left.kind == right.kind else 600
    if kinds == ("res", "res"):
        return 1300
    if "res" in kinds:
        return 1000
    if kinds == ("pfet", "pfet") and (own_well(left) or own_well(right)) and left.body != right.body:
        return WELL_GAP
    if left.kind == right.kind:
        return 630
    return 1600


def rank(net):
    """0 for a quiet net, 1 for another ground-side net, 2 for VSS, 3 for a supply-side net."""
    if net in QUIET:
        return 0
    if net in SUPPLY_SIDE or net.startswith(SUPPLY_CHAINS):
        return 3
    return 2 if net == "VSS" else 1


def tier(net):
    """Order of tracks from a channel's edge to its middle: quiet, other ground-side, VSS,
    other supply-side, VDD, mirror."""
    if net in MIRROR:
        return 5
    if net == "VDD":
        return 4
    return 3 if rank(net) == 3 else rank(net)


def exposed(first, second):
    return {rank(first), rank(second)} == {0, 3}


def near_mirror(first, second):
    """A mirror net and a ground-side one."""
    return (first in MIRROR and rank(second) < 3) or (second in MIRROR and rank(first) < 3)


def spacing(first, second):
    return QUIET_SPACE if exposed(first, second) else MIRROR_SPACE if near_mirror(first, second) else 0


def shields(first, second, third):
    """Whether a third net run between two that spacing() keeps apart takes up their
    coupling harmlessly."""
    if exposed(first, second):
        return rank(third) in (1, 2)
    return near_mirror(first, second) and rank(third) == 3 and third not in MIRROR


def own_well(item):
    return item.kind == "pfet" and item.body != RAIL["pfet"]


def on_core(items):
    return any(net in CORE for item in items for net, _, _ in item.pins)


def shifted(box, dx, dy):
    return kdb.Box(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


# ---------------------------------------------------------------------------
# Items: one device cell with its wiring needs
# ---------------------------------------------------------------------------

@dataclass
class Stub:
    net: str
    x: int
    y: int                 # via1 centre
    up: bool


@dataclass
class Item:
    name: str
    kind: str              # nfet, pfet, res, mim
    cell: kdb.Cell
    width: int             # core (diffusion or poly) width
    lift: int              # cell origin above the band base
    top: int               # highest geometry above the band base
    pins: list             # (net, layer, box) already in the cell
    extra: list            # (net, layer, box) drawn around it
    stubs: list
    rail_x: list           # stripes on the rail net
    diff_top: int = 0      # diffusion top above the band base
    body: str = ""         # net of the rail under a MOS item
    column: bool = False   # a tap column on the right, joined to the rail
    room: int = 0          # rail extension on the right, for a via or the tap column
    shift: int = 0         # cell origin right of the core's left edge
    drops: list = field(default_factory=list)     # (net, x, top, via) met4 down to the channel
    island: bool = False
    x: int = 0
    base: int = 0

    def origin(self):
        return self.x + self.shift, self.base + self.lift

    def absolute(self, box):
        dx, dy = self.origin()
        return shifted(box, dx, dy)


@dataclass
class Track:
    net: str
    channel: object
    upper: bool
    width: int
    xs: list = field(default_factory=list)
    stubs: list = field(default_factory=list)
    drops: list = field(default_factory=list)
    rings: set = field(default_factory=set)
    y: int = 0
    x0: int = 0
    x1: int = 0


@dataclass
class Trunk:
    net: str
    y0: int
    y1: int
    width: int
    want: int
    low: int
    high: int
    pinned: bool = False
    region: object = "top"
    owner: str = ""
    plate_via: bool = False
    x: int = 0
    plate_net: str = ""    # the met4 plate's net, for a MIM's keep-out

    def joins(self, track):
        return (track.net == self.net and self.y0 < track.y < self.y1
                and track.channel.region in ("top", self.region))


@dataclass
class Channel:
    region: object         # column index, or "top" for the full-width part
    lower: dict = field(default_factory=dict)     # net -> entries arriving from below
    upper: dict = field(default_factory=dict)     # net -> entries arriving from above
    start: int = 0
    end: int = 0
    tracks: list = field(default_factory=list)


@dataclass
class Band:
    items: list
    base: int = 0
    low: int = 0           # lowest geometry below the base
    cap: int = 0           # geometry above the items
    below: Channel = None

    def high(self):
        return max(item.top for item in self.items) + self.cap


@dataclass
class Column:
    x0: int
    x1: int
    bands: list
    top: int = 0


class Core:
    def __init__(self, devices):
        self.devices = devices
        self.layout = kdb.Layout()
        self.layout.dbu = R.DBU
        self.top = self.layout.create_cell(TOP)
        self.cells = {}
        self.metal = []                # (net, layer, box) for the short check
        self.tracks = []
        self.trunks = []

    # -----------------------------------------------------------------------
    # Drawing
    # -----------------------------------------------------------------------

    def draw(self, layer, box, net=None):
        self.top.shapes(D.layer_index(self.layout, layer)).insert(box)
        if net is not None and layer in SPACE:
            self.metal.append((net, layer, box))
        return box

    def place(self, cell, x, y):
        self.top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))

    def cut(self, layer, cx, cy, size):
        half = size // 2
        self.draw(layer, kdb.Box(cx - half, cy - half, cx + half, cy + half))

    # -----------------------------------------------------------------------
    # Device items
    # -----------------------------------------------------------------------

    def mos_cell(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.cells:
            name = f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
            gates = [f"g{index}" for index in range(fingers)]
            strips = [f"s{index}" for index in range(fingers + 1)]
            self.cells[key] = D.mos_row(self.layout, name, kind, w, l, gates, strips)
        return self.cells[key]

    def mos(self, name, kind, w, l, gates, strips, body=None):
        cell, pins = self.mos_cell(kind, w, l, len(gates))
        W = um(w)
        stripe = [pins[f"s{index}"][0][1] for index in range(len(strips))]
        pad = [pins[f"g{index}"][0][1] for index in range(len(gates))]
        rail = body or RAIL[kind]
        diff = cell.bbox_per_layer(D.layer_index(self.layout, "diff"))
        top = W + (WELL_TOP if rail != RAIL[kind] else PAD_HIGH)
        item = Item(name, kind, cell, diff.width(), MOS_LIFT, MOS_LIFT + top,
                    [], [], [], [], diff_top=MOS_LIFT + W, body=rail,
                    column=RAIL_GAP + W > um(R.LATCHUP_REACH))
        item.pins += [(strips[k], "met1", b) for k, b in enumerate(stripe)]
        item.pins += [(gates[i], "met1", b) for i, b in enumerate(pad)]

        # gate straps, with jogs down to stripes of their own net; a jog to an end stripe
        # widens the strap over that stripe, so it is drawn only 0.14 um clear of the next pad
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
                box = stripe[k]
                item.extra.append((net, "met1", kdb.Box(box.left, box.top - 100, box.right, W + PAD_LOW + 100)))
            if not joined:
                middle = pad[(first + last) // 2]
                item.stubs.append(Stub(net, middle.center().x, W + (PAD_LOW + PAD_HIGH) // 2, True))
            first = last + 1

        # stripes: the rail net drops onto the tap rail, the rest leave downwards
        for k, box in enumerate(stripe):
            if strips[k] == rail:
                item.extra.append((rail, "met1", kdb.Box(box.left, -RAIL_GAP - 140, box.right, box.bottom + 100)))
                item.rail_x.append(box.center().x)
            else:
                item.stubs.append(Stub(strips[k], box.center().x, box.bottom + 160, False))
        if item.column:
            item.room = COLUMN_GAP + COLUMN_W
        if not item.rail_x:
            item.room += RAIL_EXTENSION
        return item

    def capacitor(self, name):
        size = self.devices[name]
        if size["kind"] != "mim":
            raise ValueError(f"{name}: kind {size['kind']!r} is not a MIM capacitor")
        top_net, bottom_net = N.CAPS[name]
        cell, pins = D.mim(self.layout, name, size["w"], size["l"])
        plate = cell.bbox_per_layer(D.layer_index(self.layout, "met3"))
        top = pins["top"][0][1]
        item = Item(name, "mim", cell, plate.width(), MIM_LIFT, MIM_LIFT + um(size["l"]) + MIM_LIFT,
                    [(bottom_net, "met3", plate), (top_net, "met4", top)], [], [], [], shift=-plate.left)
        bottom_pin = pins["bottom"][0][1]
        item.drops = [(top_net, top.left + MIM_DROP_W // 2, top.bottom + 800, False),
                      (bottom_net, bottom_pin.center().x, bottom_pin.bottom + 2000, True)]
        return item

    def resistor(self, name):
        size = self.devices[name]
        first, last, _, tap = N.CHAINS[name]
        nets = N.chain_nets(name, size, first, last, tap)
        segments = int(size["segments"])
        cell, pins = D.xhigh_po(self.layout, name, size["length"], segments)
        LB = um(size["length"])
        width = (segments - 1) * (um(R.RES_W) + um(R.RES_SPACE)) + um(R.RES_W)
        item = Item(name, "res", cell, width, RES_LIFT + RES_HEAD, RES_LIFT + LB + 2 * RES_HEAD + 200,
                    [], [], [], [])
        names = ["r0"] + [f"n{k}" for k in range(1, segments)] + ["r1"]
        for index, key in enumerate(names):
            net = nets[index]
            for layer, box in pins[key]:
                item.pins.append((net, layer, box))
            if net not in (first, last, tap):
                continue
            box = pins[key][0][1]
            up = box.center().y > LB // 2
            cx = box.center().x
            if box.width() < 320:
                # a contact head is 0.25 um wide, too narrow for via1: widen it locally
                y0 = box.top - 320 if up else box.bottom
                item.extra.append((net, "met1", kdb.Box(cx - 160, y0, cx + 160, y0 + 320)))
                cy = y0 + 160
            else:
                cy = box.top - 200 if up else box.bottom + 200
            item.stubs.append(Stub(net, cx, cy, up))
        return item

    # -----------------------------------------------------------------------
    # Floorplan
    # -----------------------------------------------------------------------

    def build(self):
        self.make_items()
        self.choose()
        self.draw_items()
        self.draw_rails()
        self.draw_island()
        self.draw_routing()
        self.draw_wells()
        self.labels()
        self.check_shorts()
        self.check_wells()
        for cell in self.layout.top_cells():
            if cell.cell_index() != self.top.cell_index():
                self.layout.prune_cell(cell.cell_index(), -1)

    def make_items(self):
        devices = self.devices
        placed = set()

        def size(device):
            placed.add(device)
            kind = devices[device]["kind"]
            return ("pfet" if kind == "pcap" else kind), devices[device]["w"], devices[device]["l"]

        def fingers(device):
            placed.add(device)
            if device in N.CAPS:
                plate, other = N.CAPS[device]
                terminals = (other, plate, other)
            else:
                terminals = N.MOS[device][:3]
            return [terminals] * int(devices[device]["units"])

        def dummy_finger(device):
            rail = RAIL[size(device)[0]]
            return [(rail, rail, rail)]

        def chain(name, device, order):
            kind, w, l = size(device)
            rail = N.MOS[device][3] if device in N.MOS else RAIL[kind]
            groups = []
            for index, (drain, gate, source) in enumerate(order):
                if groups and groups[-1][1][-1] in (drain, source):
                    left = groups[-1][1][-1]
                    groups[-1][0].append(gate)
                    groups[-1][1].append(source if left == drain else drain)
                    continue
                following = order[index + 1] if index + 1 < len(order) else None

                def score(option):
                    left, right = option
                    joins = following is not None and right in (following[0], following[2])
                    return 2 * joins + (left == rail)
                left, right = max([(source, drain), (drain, source)], key=score)
                groups.append(([gate], [left, right]))
            names = [name] if len(groups) == 1 else [f"{name}{k}" for k in range(len(groups))]
            return [self.mos(label, kind, w, l, gates, strips, rail) for label, (gates, strips) in zip(names, groups)]

        def interleave(first, second):
            order, ones, others = [], list(first), list(second)
            turn = 0
            while ones or others:
                for _ in range(2 if order else 1):
                    source = (ones if turn % 2 == 0 else others) or (others if turn % 2 == 0 else ones)
                    if source:
                        order.append(source.pop())
                turn += 1
            return order

        def dummy(name, device):
            return chain(name, device, dummy_finger(device))

        # ratio array: MN1 in the centre, eight MN2 units around it, a ring of dummies
        if int(devices["MN1"]["units"]) != 1 or int(devices["MN2"]["units"]) != 8:
            raise ValueError("the ratio array holds MN1 x 1 and MN2 x 8")
        if size("MN1") != size("MN2"):
            raise ValueError("MN1 and MN2 units must be equal")
        pattern = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
        array = []
        for row, line in enumerate(pattern):
            units = []
            for column, code in enumerate(line):
                name = f"U{row}{column}"
                if code == "D":
                    units += dummy(name, "MN1")
                else:
                    device = "MN1" if code == "1" else "MN2"
                    units += chain(name, device, fingers(device)[:1])
            array.append(units)
        startup = chain("MSN", "MSN", fingers("MSN")) + chain("MK", "MK", fingers("MK"))
        island_rows = [array[0], array[1], array[2] + [self.resistor("RP")], array[3], array[4], startup]
        for item in [item for line in island_rows for item in line]:
            item.island = True
            item.room = 0

        # everything else, in groups that stay together in one band
        filter_caps = fingers("CF")
        half = (len(filter_caps) + 1) // 2
        free = [
            chain("MNR", "MNR", fingers("MNR")),
            chain("CCP", "CCP", fingers("CCP")),
            chain("CF0", "CF", filter_caps[:half]),
            chain("CF1", "CF", filter_caps[half:]) if len(filter_caps) > 1 else [],
            [self.resistor("RR")],
            [self.resistor("RF")],
            chain("M12", "M1", interleave(fingers("M1"), fingers("M2"))),
            chain("M3456", "M3", fingers("M5") + fingers("M3") + fingers("M4") + fingers("M6")),
            chain("MNXB", "MNX", fingers("MNX") + fingers("MNB")),
            dummy("MPD0", "MP1") + chain("MP12", "MP1", interleave(fingers("MP1"), fingers("MP2")))
            + chain("MPR", "MPR", fingers("MPR") + dummy_finger("MPR")),
            dummy("MPCD0", "MPC1") + chain("MPC1", "MPC1", fingers("MPC1")) + chain("MPC2", "MPC2", fingers("MPC2"))
            + chain("MPCR", "MPCR", fingers("MPCR")) + dummy("MPCD1", "MPC1"),
            chain("MD", "MD", fingers("MD")),
            chain("MPX", "MPX", fingers("MPX")),
            chain("MPB", "MPB", fingers("MPB")),
            chain("M34B", "M3B", fingers("M3B") + fingers("M4B")),
        ]
        self.mims = [self.capacitor(name) for name in N.CAPS if devices[name]["kind"] == "mim"]

        # the tail is folded into rows; choose() picks how many fingers a row holds
        tail = fingers("M0")
        self.tails = {}
        for rows in range(1, 7):
            per_row = -(-len(tail) // rows)
            starts = range(0, len(tail), per_row)
            self.tails[per_row] = [chain(f"M0{row}" if len(starts) > 1 else "M0", "M0", tail[start:start + per_row])
                                   for row, start in enumerate(starts)]

        # series start-up chain, folded into rows that fit the block
        drain, gate, source, _ = N.MOS["MSU"]
        series = int(devices["MSU"].get("series", 1))
        nets = [source] + [f"MSU_{k}" for k in range(1, series)] + [drain]
        self.msu = (devices["MSU"], series, nets, gate)
        placed.update(["MSU"] + [item.name for item in self.mims] + list(N.CHAINS))
        missing = sorted((set(N.MOS) | set(N.CAPS) | set(N.CHAINS)) - placed)
        if missing:
            raise ValueError(f"no place in the floorplan for {', '.join(missing)}")
        chained = sorted(name for name in N.MOS if name != "MSU" and int(devices[name].get("series", 1)) > 1)
        if chained:
            raise ValueError(f"series devices are laid out for MSU only, not {', '.join(chained)}")
        self.island_rows, self.free = island_rows, [group for group in free if group]

    def msu_rows(self, per_row):
        size, series, nets, gate = self.msu
        units = int(size["units"])
        if units % 2 == 0:
            raise ValueError("MSU: an even number of parallel units cannot be chained in one row")
        rows, start = [], 0
        while start < series:
            stop = min(series, start + per_row)
            strips, gates = [], []
            for index in range(start, stop):
                for unit in range(units):
                    strips.append(nets[index] if unit % 2 == 0 else nets[index + 1])
                    gates.append(gate)
            strips.append(nets[stop])
            rows.append([self.mos(f"MSU{len(rows)}", "pfet", size["w"], size["l"], gates, strips)])
            start = stop
        return rows

    def prune(self, items):
        count = {}
        for item in items:
            for stub in item.stubs:
                count[stub.net] = count.get(stub.net, 0) + 1
            for net, _, _ in item.extra:
                count[net] = count.get(net, 0) + 1
        keep = set(N.PORTS + PROBES + list(POWER))
        for item in items:
            item.stubs = [stub for stub in item.stubs if count[stub.net] > 1 or stub.net in keep]

    # -----------------------------------------------------------------------
    # Planning: columns, bands, channels, tracks and trunks
    # -----------------------------------------------------------------------

    def plan_island(self):
        px0 = ISLAND_EDGE
        right = 0
        for line in self.island_rows:
            x, previous = px0, None
            for item in line:
                x += ITEM_INSET[item.kind] if previous is None else gap(previous, item)
                item.x = x
                x += item.width + item.room
                previous = item
            right = max(right, x + ITEM_INSET[previous.kind])
        self.px = (px0, right)
        margin = INNER_RING + INNER_MARGIN
        self.ring_x = {"inner": px0 - INNER_RING // 2,
                       "nring": px0 - margin - DNW_BAND // 2,
                       "guard": px0 - margin - DNW_BAND - GUARD_GAP - GUARD_RING // 2}
        self.guard_right = right + ISLAND_EDGE
        self.nring_right = right + INNER_RING + INNER_MARGIN + DNW_BAND

    def shelf(self, groups, x1, first_x):
        """First fit by decreasing height: each group goes into the first band with room.
        first_x(kind) is the leftmost start for a kind, which keeps pfets clear of the island."""
        shelves = []
        for group in sorted(groups, key=lambda g: -max(item.top for item in g)):
            span = sum(item.width + item.room for item in group) \
                + sum(gap(a, b) for a, b in zip(group, group[1:]))
            for shelf in shelves:
                start = max(shelf["x"] + gap(shelf["last"], group[0]), first_x(group[0].kind))
                if start + span + 600 <= x1:
                    break
            else:
                start = first_x(group[0].kind)
                if start + span + 600 > x1:
                    return None
                shelf = {"items": [], "x": start, "last": None}
                shelves.append(shelf)
            x = start
            for index, item in enumerate(group):
                if index:
                    x += gap(group[index - 1], item)
                item.x = x
                x += item.width + item.room
            shelf["x"], shelf["last"] = x, group[-1]
            shelf["items"] += group
        return [Band(shelf["items"], low=-WELL_BASE if any(own_well(each) for each in shelf["items"]) else 0)
                for shelf in shelves]

    def arrange(self, width, beside_height, per_row, tail_row):
        island = Column(0, self.guard_right - 200, [Band(list(line)) for line in self.island_rows])
        island.bands[0].low = -ISLAND_EDGE
        island.bands[-1].cap = 300 + ISLAND_EDGE
        self.island_count = len(island.bands)
        island_height = sum(band.high() + 2500 for band in island.bands) + 2 * ISLAND_EDGE

        def height(bands):
            pfets = any(item.kind == "pfet" for band in bands for item in band.items)
            return sum(band.high() + 2500 for band in bands) + (DNW_KEEPOUT if pfets else 0)

        def beside_x(kind):
            if kind == "pfet":
                return max(self.guard_right + 600, self.nring_right + DNW_KEEPOUT + PFET_NWELL)
            return self.guard_right + 1100

        # groups on the core nodes get bands of their own right over the island, which keeps
        # A and B inside its column
        groups = self.free + self.msu_rows(per_row) + self.tails[tail_row]
        groups = sorted(groups, key=lambda g: -max(item.top for item in g))
        sense = [group for group in groups if on_core(group)]
        sense_bands = self.shelf(sense, island.x1, lambda kind: 600) if sense else []
        if sense_bands is None:
            # too wide for the island's column: they take their chances with the rest
            sense, sense_bands = [], []

        # sense bands fill from the right, so that the first group (the pair, the tallest)
        # sits next to the core trunks right of the island's plates and the cascodes' gate
        # stubs do not cross the A and B tracks
        for band in sense_bands:
            left = min(item.x for item in band.items)
            right = max(item.x + item.width + item.room for item in band.items)
            for item in band.items:
                item.x = left + right - item.x - item.width - item.room

        beside, above, rest = [], [], []

        def fits_beside(group):
            trial = self.shelf(beside + [group], width, beside_x)
            return trial is not None and sum(band.high() + 2500 for band in trial) <= beside_height

        def fits_above(group):
            trial = self.shelf(above + [group], island.x1, lambda kind: 600)
            return trial is not None and island_height + height(sense_bands + trial) <= beside_height

        for group in groups:
            if any(group is each for each in sense):
                continue
            for fits, place in ((fits_beside, beside), (fits_above, above)):
                if fits(group):
                    place.append(group)
                    break
            else:
                rest.append(group)
        beside_bands = self.shelf(beside, width, beside_x) if beside else []

        # bands on quiet nets go to the top of the column, next to the junction, which keeps
        # their trunks short where they run beside the supply's
        beside_bands.sort(key=lambda band: any(net in QUIET for item in band.items for net, _, _ in item.pins))

        island.bands += sense_bands + (self.shelf(above, island.x1, lambda kind: 600) if above else [])
        top_bands = self.shelf(rest, width, lambda kind: 600) if rest else []
        if top_bands is None:
            return False
        self.columns = [island]
        if beside_bands:
            self.columns.append(Column(self.guard_right + 200, width, beside_bands))
        self.top_bands = top_bands
        self.width = width
        if not self.overlay():
            return False
        self.centre(island)
        self.prune([item for band in self.all_bands() for item in band.items])
        return True

    def centre(self, island):
        """Slide each band over the island so that its core-node pins sit over the widest gap
        between the island's plates, where the A and B trunks come up."""
        plates = sorted((item.x, item.x + item.width) for band in island.bands[:self.island_count]
                        for item in band.items if item.kind == "mim")
        edges = [self.px[0]] + [x for plate in plates for x in plate] + [self.px[1]]
        gaps = [(right - left, (left + right) // 2) for left, right in zip(edges[::2], edges[1::2])]
        middle = max(gaps)[1]
        for band in island.bands[self.island_count:]:
            if any(item.kind == "mim" for item in band.items):
                continue
            pins = [item.x + item.shift + box.center().x for item in band.items
                    for net, _, box in item.pins if net in CORE]
            if not pins:
                continue
            lowest = 600 - min(item.x for item in band.items)
            highest = island.x1 - 600 - max(item.x + item.width + item.room for item in band.items)
            move = max(lowest, min(highest, (middle - sum(pins) // len(pins)) // 10 * 10))
            for item in band.items:
                item.x += move

    def overlay(self):
        """Lay each MIM over a band that is, or cheaply becomes, tall enough: bands use met1
        and met2 only, and trunks keep clear of the plates.  A plate on a core node goes over
        the island if it can.  Plates sharing a band are then spread apart, which leaves one
        wide corridor for trunks between them."""
        def spot(mim, places):
            best = None
            for x0, x1, bands in places:
                for band in bands:
                    x = x0 + 400
                    taken = sorted((each.x, each.x + each.width) for each in band.items if each.kind == "mim")
                    for left, right in taken:
                        if x + mim.width + MIM_GAP <= left:
                            break
                        x = max(x, right + MIM_GAP)
                    if x + mim.width + MIM_EDGE > x1:
                        continue
                    cost = max(0, mim.top - band.high()) * (x1 - x0)
                    if best is None or cost < best[0]:
                        best = (cost, band, x)
            return best

        places = [(column.x0, column.x1, column.bands) for column in self.columns]
        places.append((0, self.width, self.top_bands))
        island = [(self.columns[0].x0, self.columns[0].x1, self.columns[0].bands[:self.island_count])]
        for mim in sorted(self.mims, key=lambda item: (not on_core([item]), -item.width * item.top)):
            best = (spot(mim, island) if on_core([mim]) else None) or spot(mim, places)
            if best is None:
                if mim.width + 1200 > self.width:
                    return False
                mim.x = 600
                self.top_bands.append(Band([mim]))
            else:
                mim.x = best[2]
                best[1].items.append(mim)

        for x0, x1, bands in places:
            for band in bands:
                plates = sorted((each for each in band.items if each.kind == "mim"), key=lambda each: each.x)
                if len(plates) < 2:
                    continue
                spare = x1 - x0 - 400 - MIM_EDGE - sum(each.width for each in plates)
                share = spare // (len(plates) - 1) // 10 * 10
                x = x0 + 400
                for each in plates:
                    each.x = x
                    x += each.width + share
        return True

    def all_bands(self):
        return [band for column in self.columns for band in column.bands] + self.top_bands

    def collect(self):
        """Channels and what reaches each of them."""
        self.rails = []
        for band in self.all_bands():
            runs = []
            for item in sorted(band.items, key=lambda each: each.x):
                if item.kind == "mim":
                    continue
                if item.kind not in RAIL:
                    runs.append(None)
                elif runs and runs[-1] is not None and runs[-1][0] == item.kind and runs[-1][1][-1].body == item.body:
                    runs[-1][1].append(item)
                else:
                    runs.append((item.kind, [item]))
            for run in runs:
                if run is not None:
                    self.rails.append((band, run[0], run[1], run[1][0].island))

        def up(channel, band):
            for item in band.items:
                for stub in item.stubs:
                    if stub.up:
                        channel.lower.setdefault(stub.net, []).append(("item", (item, stub)))

        def down(channel, band):
            band.below = channel
            for item in band.items:
                for stub in item.stubs:
                    if not stub.up:
                        channel.upper.setdefault(stub.net, []).append(("item", (item, stub)))
            for rail_band, kind, items, inside in self.rails:
                if rail_band is band and not inside:
                    channel.upper.setdefault(items[0].body, []).append(("rail", items))
            for item in band.items:
                for drop in item.drops:
                    channel.upper.setdefault(drop[0], []).append(("drop", (item, drop)))

        self.channels = []
        for index, column in enumerate(self.columns):
            for k, band in enumerate(column.bands):
                channel = Channel(index)
                if k:
                    up(channel, column.bands[k - 1])
                down(channel, band)
                self.channels.append(channel)
        junction = Channel("top")
        for column in self.columns:
            up(junction, column.bands[-1])
        bands = self.columns[0].bands
        landing = bands[self.island_count].below if len(bands) > self.island_count else junction
        for ring in ("inner", "guard"):
            landing.lower.setdefault("VSS", []).append(("ring", ring))
        landing.lower.setdefault("VDD", []).append(("ring", "nring"))

        # VSS tracks between the island's rows land on the p-ring's side, which joins them
        for band in bands[1:self.island_count]:
            for side in (band.below.upper, band.below.lower):
                if "VSS" in side:
                    side["VSS"].append(("side", "inner"))
                    break
        self.channels.append(junction)
        self.junction = junction
        channel = junction
        for k, band in enumerate(self.top_bands):
            if k:
                channel = Channel("top")
                up(channel, self.top_bands[k - 1])
                self.channels.append(channel)
            down(channel, band)
        if self.top_bands:
            channel = Channel("top")
            up(channel, self.top_bands[-1])
            self.channels.append(channel)
        self.final = channel

        regions = {}
        for channel in self.channels:
            for net in list(channel.lower) + list(channel.upper):
                regions.setdefault(net, set()).add(channel.region)
        for net, places in regions.items():
            if len(places) > 1 and net not in junction.lower and net not in junction.upper:
                junction.lower[net] = []

    def stack(self):
        """Vertical positions of channels, tracks and bands."""
        # quiet tracks take the channel's edges, the mirror's its middle
        def order(nets, outward=False):
            return sorted(nets, key=lambda net: (-tier(net) if outward else tier(net), net))

        def xs(entries):
            return [self.entry_x(kind, payload) for kind, payload in entries if kind != "drop"]

        def clash(rising, falling):
            return any(abs(a - band) < STUB_W + 160 for a in rising for band in falling)

        def lay(channel, y):
            lower, upper = channel.lower, channel.upper
            merged, separate = [], []
            for net in order(set(lower) & set(upper)):
                rising, falling = xs(lower[net]), xs(upper[net])
                if not any(clash(rising, xs(upper[m])) for m in merged):
                    merged.append(net)
                elif not any(clash(xs(lower[m]), falling) for m in merged):
                    merged.insert(0, net)
                else:
                    separate.append(net)
            rows = [(net, False) for net in order(lower) if net not in merged]
            rows += [(net, None) for net in merged]
            rows += [(net, True) for net in order(upper, outward=True) if net not in merged]
            channel.start = y
            channel.tracks = []
            channel.lookup = {}
            cursor = y + CHANNEL_EDGE
            edge = None                   # top of the last track that is not merely ground-side
            previous = None
            for net, side in rows:
                if edge is not None and exposed(net, edge[0]):
                    cursor = max(cursor, edge[1] + METAL_SPACE + QUIET_SPACE)
                if previous is not None and near_mirror(net, previous[0]):
                    cursor = max(cursor, previous[1] + METAL_SPACE + MIRROR_SPACE)
                width = POWER_TRACK_W if net in POWER else TRACK_W
                track = Track(net, channel, side, width)
                track.y = cursor + width // 2
                cursor += width + METAL_SPACE
                channel.tracks.append(track)
                if rank(net) != 1:
                    edge = (net, track.y + width // 2)
                previous = (net, track.y + width // 2)
                for key in ((False, True) if side is None else (side,)):
                    channel.lookup[(net, key)] = track
            channel.end = cursor - METAL_SPACE + CHANNEL_EDGE if channel.tracks else y + 2 * CHANNEL_EDGE
            return channel.end

        def settle(band, base):
            band.base = base
            for item in band.items:
                item.base = base
            return base + band.high()

        def clear_of_island(band, base):
            if self.nring_top is not None and any(
                    item.kind == "pfet" and item.x < self.nring_right + DNW_KEEPOUT + PFET_NWELL
                    for item in band.items):
                return max(base, self.nring_top + DNW_KEEPOUT + 230)
            return base

        self.nring_top = None
        for index, column in enumerate(self.columns):
            y = 0
            for k, band in enumerate(column.bands):
                y = settle(band, clear_of_island(band, lay(band.below, y) - band.low))
                if index == 0 and k == self.island_count - 1:
                    island = column.bands[:self.island_count]
                    py0 = island[0].base
                    py1 = 300 + max(row.base + max(each.top for each in row.items if each.island) for row in island)
                    self.island_box = kdb.Box(self.px[0], py0, self.px[1], py1)
                    self.nring_top = py1 + INNER_RING + INNER_MARGIN + DNW_BAND
            column.top = y

        y = lay(self.junction, max(column.top for column in self.columns))
        for k, band in enumerate(self.top_bands):
            if k:
                y = lay(band.below, y)
            y = settle(band, clear_of_island(band, y - band.low))
        if self.final is not self.junction:
            y = lay(self.final, y)
        self.tracks = [track for channel in self.channels for track in channel.tracks]

    def entry_x(self, kind, payload):
        if kind == "rail":
            return self.rail_x(payload)
        if kind in ("ring", "side"):
            return self.ring_x[payload]
        item, stub = payload
        if kind == "drop":
            return item.x + item.shift + stub[1]
        return item.x + item.shift + stub.x

    def rail_x(self, items):
        xs = [each.x + x for each in items for x in each.rail_x]
        return xs[0] if xs else self.rail_span(items)[1] - RAIL_EXTENSION // 2

    @staticmethod
    def rail_span(items):
        x0 = min(each.x for each in items) - RAIL_OVERHANG
        x1 = max(each.x + each.width + (COLUMN_GAP + COLUMN_W if each.column else RAIL_OVERHANG) for each in items)
        if not any(each.rail_x for each in items):
            x1 += RAIL_EXTENSION
        return x0, x1

    def wells(self):
        """Outline of each pfet run's well, with the well's net."""
        found = []
        for band, kind, items, inside in self.rails:
            if kind == "pfet":
                x0, x1 = self.rail_span(items)
                top = max(each.base + each.diff_top for each in items) + 180
                found.append((items[0].body, kdb.Box(x0 - 180, band.base - 180, x1 + 180, top)))
        return found

    def apart(self):
        """Wells on a net other than VDD, which supply-side met4 keeps off."""
        return [box for net, box in self.wells() if net != RAIL["pfet"]]

    def anchors(self):
        """Where stubs start: via1 centres on pins, rails and rings."""
        y1 = self.island_box.top
        margin = INNER_RING + INNER_MARGIN
        ring_y = {"inner": y1 + INNER_RING // 2,
                  "nring": y1 + margin + DNW_BAND // 2,
                  "guard": y1 + margin + DNW_BAND + GUARD_GAP + GUARD_RING // 2}
        for channel in self.channels:
            for track in channel.tracks:
                track.stubs, track.drops, track.xs, track.rings = [], [], [], set()
            for upper_side, side in ((False, channel.lower), (True, channel.upper)):
                for net, entries in side.items():
                    track = channel.lookup[(net, upper_side)]
                    for kind, payload in entries:
                        x = self.entry_x(kind, payload)
                        track.xs.append(x)
                        if kind == "drop":
                            item, (_, _, top, via) = payload
                            track.drops.append((item, x, item.origin()[1] + top, via))
                        elif kind == "rail":
                            track.stubs.append((x, payload[0].base + RAIL_H // 2))
                        elif kind == "ring":
                            track.stubs.append((x, ring_y[payload]))
                            track.rings.add(payload)
                        elif kind == "side":
                            track.stubs.append((x, track.y))
                            track.rings.add(payload)
                        else:
                            item, stub = payload
                            track.stubs.append((x, item.origin()[1] + stub.y))

    def plan_trunks(self):
        self.trunks = []
        for band in self.all_bands():
            for item in band.items:
                if item.kind == "mim":
                    plate = item.absolute(item.pins[0][2])
                    self.trunks.append(Trunk(f"{item.name} plate", plate.bottom, plate.top, plate.width(),
                                             plate.center().x, 0, 0, True, owner=item.name, x=plate.center().x,
                                             plate_net=item.pins[1][0]))
        for track in self.tracks:
            for item, x, top, via in track.drops:
                self.trunks.append(Trunk(track.net, track.y - track.width // 2 - 100, top, MIM_DROP_W, x, x, x, True,
                                         track.channel.region, item.name, via, x))
        by_region = {}
        for track in self.tracks:
            by_region.setdefault(track.net, {}).setdefault(track.channel.region, []).append(track)
        junction = {each.net: each for each in self.junction.tracks if not each.upper}
        junction.update({each.net: each for each in self.junction.tracks if each.upper and each.net not in junction})
        wants = []
        for net, regions in by_region.items():
            width = POWER_TRUNK_W if net in POWER else TRUNK_W
            several = len(regions) > 1
            for region, tracks in regions.items():
                members = list(tracks)
                if region != "top" and several:
                    members.append(junction[net])
                members = self.joined(members)
                if len(members) < 2:
                    continue
                ys = [each.y - each.width // 2 for each in members] + [each.y + each.width // 2 for each in members]
                y0, y1 = min(ys) - 100, max(ys) + 100
                if region == "top":
                    low, high = width // 2, self.width - width // 2
                else:
                    column = self.columns[region]
                    low, high = column.x0 + width // 2 + 100, column.x1 - width // 2 - 100
                if region == 0 and net in CORE:
                    # keep core trunks over the p-well and its p-tap ring: the n-ring next to it is VDD
                    low = max(low, self.px[0] - INNER_RING + width // 2)
                    high = min(high, self.px[1] + INNER_RING - width // 2)
                xs = [x for each in members for x in each.xs] or [(low + high) // 2]
                want = int(round(statistics.median(xs) / 10)) * 10
                wants.append(Trunk(net, y0, y1, width, want, low, high, False, region))
        # quiet trunks go first, VSS next to shield them and VDD next for the mirror's trunks
        # to run beside; the rest by length
        wants.sort(key=lambda each: (rank(each.net) != 0, each.net not in POWER, each.net != "VSS", each.y0 - each.y1))
        apart = self.apart()
        for trunk in wants:
            supplies = [each for each in self.trunks if each.net == "VDD" and each.region == trunk.region
                        and min(each.y1, trunk.y1) - max(each.y0, trunk.y0) > (trunk.y1 - trunk.y0) // 2]
            if trunk.net in MIRROR and supplies:
                supply = supplies[0]
                reach = (supply.width + trunk.width) // 2 + METAL_SPACE
                side = reach if trunk.want >= supply.x else -reach
                trunk.want = max(trunk.low, min(trunk.high, supply.x + side))
            self.allocate(trunk, apart)
            self.trunks.append(trunk)

        for track in self.tracks:
            lows = [x - 300 for x in track.xs]
            highs = [x + 300 for x in track.xs]
            for trunk in self.trunks:
                if trunk.joins(track):
                    lows.append(trunk.x - trunk.width // 2 - 100)
                    highs.append(trunk.x + trunk.width // 2 + 100)
            if not lows:
                raise ValueError(f"a {track.net} track connects nothing")
            track.x0, track.x1 = min(lows), max(highs)
            if track.x1 - track.x0 < 1000:
                track.x1 = track.x0 + 1000

    @staticmethod
    def joined(members):
        """Tracks landing on one ring are joined through it: of those, only the one nearest
        the other tracks needs the trunk."""
        tied = [each for each in members if each.rings]
        loose = [each for each in members if not each.rings]
        if len(tied) < 2 or not set.intersection(*(each.rings for each in tied)):
            return members
        if not loose:
            return []
        return loose + [min(tied, key=lambda each: min(abs(each.y - other.y) for other in loose))]

    def allocate(self, trunk, apart):
        """The free x nearest the trunk's wish.  Where it can, a trunk keeps SHIELD_REACH from
        an exposed one unless a shielding trunk runs between them, and a supply-side trunk
        keeps off the wells in apart."""
        nearby = [each for each in self.trunks if each.y0 - 400 < trunk.y1 and trunk.y0 - 400 < each.y1]
        taken, far = [], []
        for each in nearby:
            net = each.plate_net or each.net
            reach = (each.width + trunk.width) // 2 + METAL_SPACE
            extra = spacing(net, trunk.net)
            taken.append((each.x - reach - extra, each.x + reach + extra))
            if extra:
                between = [other.x for other in nearby if shields(net, trunk.net, other.plate_net or other.net)]
                far.append((max([x for x in between if x < each.x] + [each.x - reach - SHIELD_REACH]),
                            min([x for x in between if x > each.x] + [each.x + reach + SHIELD_REACH])))
        half = trunk.width // 2 + METAL_SPACE
        wells = []
        if rank(trunk.net) == 3:
            wells = [(box.left - half, box.right + half) for box in apart if box.bottom < trunk.y1 and trunk.y0 < box.top]

        # x runs on a 0.1 um grid from the wish; the nearest free x lies next to an edge
        want = trunk.want
        for blocked in (taken + far + wells, taken + far, taken):
            edges = [want, trunk.low + (want - trunk.low) % 100, trunk.high - (trunk.high - want) % 100]
            for left, right in blocked:
                edges += [left - (left - want) % 100, right + (want - right) % 100]
            for x in sorted(edges, key=lambda x: (abs(x - want), x < want)):
                if trunk.low <= x <= trunk.high and not any(left < x < right for left, right in blocked):
                    trunk.x = x
                    return
        raise ValueError(f"no room for the {trunk.net} trunk")

    def plan(self, width, beside_height, per_row, tail_row, seen=None):
        """Area of the floorplan, or None where nothing fits or seen holds the same arrangement."""
        if not self.arrange(width, beside_height, per_row, tail_row):
            return None
        if seen is not None:
            places = [column.bands for column in self.columns] + [self.top_bands]
            key = (width,) + tuple(tuple(tuple((item.name, item.x) for item in band.items) for band in bands)
                                   for bands in places)
            if key in seen:
                return None
            seen.add(key)
        self.collect()
        self.stack()
        self.anchors()
        self.plan_trunks()
        height = max([self.final.end] + [band.base + band.high() for band in self.all_bands()])
        return self.width * height

    def choose(self):
        """Block width, the height both columns may reach and the folds of the start-up chain
        and the tail, by area."""
        self.plan_island()
        series = self.msu[1]
        folds = sorted({-(-series // rows) for rows in range(1, 7)})
        island = sum(max(item.top for item in line) + 2500 for line in self.island_rows) + 2 * ISLAND_EDGE
        best, seen = None, set()
        for extra in range(16000, 64001, 4000):
            width = self.guard_right + extra
            tails = [count for count, rows in self.tails.items()
                     if max(row[0].width + row[0].room for row in rows) + 1200 <= width]
            for per_row in folds:
                for tail_row in tails:
                    for rise in (0, 10000, 20000, 30000, 45000, 10 ** 9):
                        try:
                            area = self.plan(width, island + rise, per_row, tail_row, seen)
                        except ValueError:
                            continue
                        if area is not None and (best is None or area < best[0]):
                            best = (area, width, island + rise, per_row, tail_row)
        if best is None:
            raise ValueError("no floorplan fits")
        self.plan(*best[1:])

    def draw_routing(self):
        for track in self.tracks:
            for x, y in track.stubs:
                self.stub(track.net, x, y, track)
            half = track.width // 2
            self.draw("met3", kdb.Box(track.x0, track.y - half, track.x1, track.y + half), track.net)
        for trunk in self.trunks:
            if trunk.net.endswith(" plate"):
                continue
            half = trunk.width // 2
            self.draw("met4", kdb.Box(trunk.x - half, trunk.y0, trunk.x + half, trunk.y1), trunk.net)
            if trunk.plate_via:
                D.cut_array(self.top, "via3", trunk.x - half + 100, trunk.y1 - 1800,
                            trunk.x + half - 100, trunk.y1 - 200, 200, 200)
            for track in self.tracks:
                if trunk.joins(track):
                    th = track.width // 2
                    D.cut_array(self.top, "via3", trunk.x - half + 100, track.y - th + 100,
                                trunk.x + half - 100, track.y + th - 100, 200, 200)

    def stub(self, net, x, y, track):
        self.cut("via1", x, y, 150)
        self.cut("via2", x, track.y, 200)
        y0 = min(y - 160, track.y - 185)
        y1 = max(y + 160, track.y + 185)
        self.draw("met2", kdb.Box(x - STUB_W // 2, y0, x + STUB_W // 2, y1), net)

    # -----------------------------------------------------------------------
    # Devices, rails, island
    # -----------------------------------------------------------------------

    def draw_items(self):
        for band in self.all_bands():
            for item in band.items:
                x, y = item.origin()
                self.place(item.cell, x, y)
                for net, layer, box in item.pins:
                    self.metal.append((net, layer, shifted(box, x, y)))
                for net, layer, box in item.extra:
                    self.draw(layer, shifted(box, x, y), net)

    def draw_rails(self):
        for index, (band, kind, items, inside) in enumerate(self.rails):
            base = band.base
            x0, x1 = self.px if inside else self.rail_span(items)
            net = items[0].body
            tap_kind = "ptap" if kind == "nfet" else "ntap"
            cell, pins = D.tap(self.layout, f"rail{index}", tap_kind, (x1 - x0) / 1000, RAIL_H / 1000)
            self.place(cell, x0, base)
            self.metal.append((net, "met1", shifted(pins["tap"][0][1], x0, base)))
            for each in items:
                if not each.column:
                    continue
                # the column abuts the rail; li1 and met1 close the 0.08 um slit between them
                cx0 = each.x + each.width + COLUMN_GAP
                height = each.diff_top - RAIL_H
                cell, pins = D.tap(self.layout, f"{each.name}_column", tap_kind, COLUMN_W / 1000, height / 1000)
                self.place(cell, cx0, base + RAIL_H)
                self.metal.append((net, "met1", shifted(pins["tap"][0][1], cx0, base + RAIL_H)))
                bridge = kdb.Box(cx0 + 40, base + RAIL_H - 100, cx0 + COLUMN_W - 40, base + RAIL_H + 100)
                self.draw("li1", bridge)
                self.draw("met1", bridge, net)
            if inside:
                # the rail abuts the p-ring's tap; li1 and met1 close the 0.08 um slits between them
                bridges = [kdb.Box(x0 - 100, base + 40, x0 + 100, base + RAIL_H - 40),
                           kdb.Box(x1 - 100, base + 40, x1 + 100, base + RAIL_H - 40)]
                if base == self.island_box.bottom:
                    bridges.append(kdb.Box(x0 - 100, base - 100, x1 + 100, base + 100))
                for bridge in bridges:
                    self.draw("li1", bridge)
                    self.draw("met1", bridge, net)

    def draw_wells(self):
        """The pfet runs' wells, and under the mirror's wiring a VDD well that takes the
        wiring's capacitance off the substrate."""
        runs = {}
        for net, box in self.wells():
            runs.setdefault(net, kdb.Region()).insert(box)
        nwells = {net: region.dup() for net, region in runs.items()}

        # the shield keeps SHIELD_CLEAR from whatever must not sit in a VDD well or under one
        keep = kdb.Region(self.island_outline).sized(DNW_KEEPOUT)
        for band in self.all_bands():
            for item in band.items:
                if item.kind in ("nfet", "res"):
                    x, y = item.origin()
                    keep.insert(shifted(item.cell.bbox(), x, y))
        for band, kind, items, inside in self.rails:
            if kind == "nfet" and not inside:
                x0, x1 = self.rail_span(items)
                keep.insert(kdb.Box(x0, band.base, x1, band.base + RAIL_H))
        for net, region in runs.items():
            if net != RAIL["pfet"]:
                keep += region.sized(um(R.NWELL_SPACE))
        wiring = kdb.Region()
        for net, layer, box in self.metal:
            if rank(net) == 0:
                keep.insert(box)
            elif net in MIRROR:
                wiring.insert(box)
        shield = (wiring.sized(SHIELD_MARGIN) & kdb.Region(self.top.bbox())) - keep.sized(SHIELD_CLEAR)
        half = um(R.NWELL_WIDTH) // 2
        nwells.setdefault(RAIL["pfet"], kdb.Region()).insert(shield.sized(-half).sized(half))

        # close gaps under 1.27 um between wells of one net, which nwell.2a forbids; shield
        # pieces that join no run would float and are left out
        for net, region in nwells.items():
            closed = region.sized(635, 635, 4).sized(-635, -635, 4).merged()
            for polygon in closed.interacting(runs.get(net, kdb.Region())).each():
                self.top.shapes(D.layer_index(self.layout, "nwell")).insert(polygon)

    def draw_island(self):
        box = self.island_box
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        w, h = x1 - x0, y1 - y0

        inner, pins = D.ring(self.layout, "island_ptap", "ptap", w / 1000, h / 1000, INNER_RING / 1000)
        self.place(inner, x0, y0)
        for _, box in pins["ring"]:
            self.metal.append(("VSS", "met1", shifted(box, x0, y0)))

        margin = INNER_RING + INNER_MARGIN
        iw, ih = w + 2 * margin, h + 2 * margin
        cell, pins = D.deep_nwell_island(self.layout, "island_dnw", iw / 1000, ih / 1000)
        self.place(cell, x0 - margin, y0 - margin)
        for _, box in pins["ring"]:
            self.metal.append(("VDD", "met1", shifted(box, x0 - margin, y0 - margin)))

        clear = margin + DNW_BAND + GUARD_GAP
        cell, pins = D.ring(self.layout, "island_guard", "ptap", (w + 2 * clear) / 1000, (h + 2 * clear) / 1000,
                            GUARD_RING / 1000)
        self.place(cell, x0 - clear, y0 - clear)
        for _, box in pins["ring"]:
            self.metal.append(("VSS", "met1", shifted(box, x0 - clear, y0 - clear)))
        outer = clear + GUARD_RING
        self.island_outline = kdb.Box(x0 - outer, y0 - outer, x1 + outer, y1 + outer)

    # -----------------------------------------------------------------------
    # MIM capacitors above the top channel
    # -----------------------------------------------------------------------

    # -----------------------------------------------------------------------
    # Labels and the short check
    # -----------------------------------------------------------------------

    def labels(self):
        for net in N.PORTS + PROBES:
            tracks = [track for track in self.tracks if track.net == net]
            if not tracks:
                raise ValueError(f"net {net} has no track to label")
            track = tracks[0]
            x = (track.x0 + track.x1) // 2
            index = self.layout.layer(*R.LABELS["met3"])
            self.top.shapes(index).insert(kdb.Text(net, x, track.y))

    def check_wells(self):
        """A well on a net other than VDD that takes in another well, or comes within
        nwell.2a of one: a fault in the floorplan."""
        drawn = kdb.Region(self.top.begin_shapes_rec(D.layer_index(self.layout, "nwell"))).merged()
        outlines = self.wells()
        for net in sorted({net for net, _ in outlines} - {RAIL["pfet"]}):
            own = kdb.Region([box for each, box in outlines if each == net])
            other = kdb.Region([box for each, box in outlines if each != net])
            well = drawn.interacting(own)
            rest = drawn.not_interacting(own)
            if well.interacting(other).count() or not (well.sized(um(R.NWELL_SPACE) - 1) & rest).is_empty():
                where = well.bbox()
                raise ValueError(f"the {net} well at ({where.left / 1000:.2f}, {where.bottom / 1000:.2f}) "
                                 f"is not kept apart from the other wells")

    def check_shorts(self):
        """Metal of two nets closer than the layer's spacing: a fault in the wiring plan."""
        problems = []
        for layer, space in SPACE.items():
            regions = {}
            for net, drawn_layer, box in self.metal:
                if drawn_layer == layer:
                    regions.setdefault(net, kdb.Region()).insert(box)
            for net, region in regions.items():
                others = kdb.Region()
                for other, other_region in regions.items():
                    if other != net:
                        others += other_region
                hit = region.sized(space - 1) & others
                if not hit.is_empty():
                    where = hit.bbox()
                    problems.append(f"{layer} {net} near another net at "
                                    f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")
        if problems:
            raise ValueError("wiring conflicts:\n  " + "\n  ".join(problems[:20]))

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    def bbox(self):
        return self.top.bbox()

    def report(self):
        def placed(item):
            x, y = item.origin()
            return shifted(item.cell.bbox(), x, y)

        def union(boxes):
            total = kdb.Box()
            for each in boxes:
                total += each
            return total

        def row(name, extent):
            return (f"{name:16s} ({extent.left / 1000:7.2f}, {extent.bottom / 1000:7.2f}) to "
                    f"({extent.right / 1000:7.2f}, {extent.top / 1000:7.2f})   "
                    f"{extent.width() / 1000:6.2f} x {extent.height() / 1000:6.2f} um   "
                    f"{extent.width() * extent.height() / 1e6:8.1f} um2")

        box = self.bbox()
        lines = ["tsense_core floorplan",
                 f"bounding box  {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um"
                 f" = {box.width() * box.height() / 1e6:.1f} um2",
                 "",
                 "groups"]
        island_items = [item for band in self.columns[0].bands for item in band.items]
        lines.append(row("island", self.island_outline))
        lines.append(row("ratio array", union(placed(each) for each in island_items if each.name.startswith("U"))))
        if len(self.columns) > 1:
            beside = [each for band in self.columns[1].bands for each in band.items]
            lines.append(row("beside island", union(placed(each) for each in beside)))
        if self.top_bands:
            lines.append(row("upper bands", union(placed(each) for band in self.top_bands for each in band.items)))
        for band in self.all_bands():
            for item in band.items:
                if item.kind == "mim":
                    lines.append(row(item.name, placed(item)))
        lines += ["", "bands"]
        places = [("island", band) for band in self.columns[0].bands]
        places += [("beside", band) for column in self.columns[1:] for band in column.bands]
        places += [("upper", band) for band in self.top_bands]
        for where, band in places:
            names = " ".join(item.name for item in sorted(band.items, key=lambda each: each.x))
            lines.append(f"{where:7s} base {band.base / 1000:7.2f} um   {names}")
        lines += ["", "devices"]
        for band in self.all_bands():
            for item in sorted(band.items, key=lambda each: each.x):
                lines.append(row(item.name, placed(item)))
        return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def generate(sizing_path):
    devices = N.load(sizing_path)
    N.lines(devices)
    core = Core(devices)
    core.build()
    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the tsense_core layout")
    parser.add_argument("sizing")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)
    try:
        core = generate(arguments.sizing)
    except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        print(f"tsense_core: {error}", file=sys.stderr)
        return 1
    gds = Path(arguments.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(gds))
    gds.with_name(gds.stem + "_floorplan.txt").write_text(core.report())
    box = core.bbox()
    print(f"tsense_core: {gds}  {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
