# ---------------------------------------------------------------------------
# router.py   Manhattan grid router on li1, met1 and met2
# ---------------------------------------------------------------------------

import heapq
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from . import devices as D

LAYERS = ("li1", "met1", "met2")
CUTS   = {("li1", "met1"): ("mcon", 170), ("met1", "met2"): ("via1", 150)}
SPACE  = {"li1": 170, "met1": 140, "met2": 140}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------

# Pads of 0.33 um on a 0.5 um pitch keep 0.17 um apart, li1's spacing, and a
# wire of 0.2 um passes a pad at 0.235 um.  Every shape of a route but its
# bridges lies within a node's pad or on the line between two nodes, so two
# routes on distinct nodes keep that spacing; the nodes beside a bridge are
# kept from other nets instead.
PITCH = 500
PAD   = 165      # half a pad
WIRE  = 100      # half a wire
REACH = 450      # node to pin edge for an access bridge

# costs of one step
STEP      = {"li1": 4, "met1": 1, "met2": 1}
WRONG_WAY = 2                       # met1 runs in x, met2 in y
VIA       = 4
NEAR      = 6                       # a step beside a net that the caller keeps apart
SHADED    = 8                       # a step that spoils a way into another net's pin
AVOID     = 3                       # a step over an area that the net's class avoids
FEW       = 2                       # ways into a pin that other nets must leave alone
PREFERRED = {"met1": "x", "met2": "y"}


class RouteError(ValueError):
    """A net that the router could not connect."""

    def __init__(self, net, reason):
        super().__init__(f"net {net}: {reason}")
        self.net = net


@dataclass
class Pin:
    """Shapes of one net that are already joined, as (layer, kdb.Box) pairs."""
    net: str
    shapes: list


@dataclass
class Access:
    """How a grid node reaches a pin: the shapes drawn from its pad to the pin, and the
    nodes of other nets that those shapes would come too close to."""
    shapes: list
    shadow: set = field(default_factory=set)
    own:    object = None                          # the pin's metal near the node, for exits()
    exits:  set = None                             # neighbours on the node's layer that a wire may join


@dataclass
class Route:
    net: str
    nodes: list = field(default_factory=list)         # (layer index, ix, iy) in the tree
    edges: list = field(default_factory=list)         # pairs of neighbouring nodes
    bridges: list = field(default_factory=list)       # (layer, box) from an access pad to its pin, cuts too
    shadow: set = field(default_factory=set)          # nodes beside the bridges

    def use(self, node, access):
        if node not in self.nodes:
            self.nodes.append(node)
        self.bridges += [(layer, box) for layer, box in access.shapes if not box.empty() and box.area() > 0]
        self.shadow |= access.shadow

    def shapes(self, router):
        """Wires between nodes, pads where a via lands or a wire ends, and the bridges."""
        degree = {}
        vias = set()
        for first, second in self.edges:
            if first[0] == second[0]:
                degree[first] = degree.get(first, 0) + 1
                degree[second] = degree.get(second, 0) + 1
            else:
                vias.update((first, second))
        found = []
        for node in self.nodes:
            if node in vias or degree.get(node, 0) != 2:
                x, y = router.point(node[1], node[2])
                found.append((LAYERS[node[0]], kdb.Box(x - PAD, y - PAD, x + PAD, y + PAD)))
        for first, second in self.edges:
            if first[0] != second[0]:
                continue
            x0, y0 = router.point(first[1], first[2])
            x1, y1 = router.point(second[1], second[2])
            found.append((LAYERS[first[0]], kdb.Box(min(x0, x1) - WIRE, min(y0, y1) - WIRE,
                                                    max(x0, x1) + WIRE, max(y0, y1) + WIRE)))
        return found + [(layer, box) for layer, box in self.bridges if layer in SPACE]

    def cuts(self, router):
        found = [(layer, box) for layer, box in self.bridges if layer not in SPACE]
        for first, second in self.edges:
            if first[0] == second[0]:
                continue
            name, size = CUTS[(LAYERS[min(first[0], second[0])], LAYERS[max(first[0], second[0])])]
            x, y = router.point(first[1], first[2])
            half = size // 2
            found.append((name, kdb.Box(x - half, y - half, x + half, y + half)))
        return found


class Router:
    """Routes nets on a grid over `area` (kdb.Box, dbu) past the fixed shapes in
    `obstacles`, a list of (layer, kdb.Box) on li1, met1 and met2.  `classes`
    maps a net to its class, `default` is the class of every other net, and
    `apart` holds pairs of classes whose routes pay NEAR for each step within two
    nodes of each other, on a layer or the next.  `avoid` maps a class to boxes
    that its routes pay AVOID a step to cross."""

    def __init__(self, area, obstacles, classes=None, apart=(), layers=LAYERS, avoid=None, default=None):
        self.layers = [LAYERS.index(name) for name in layers]
        self.x0 = area.left + PAD + (-(area.left + PAD)) % 5
        self.y0 = area.bottom + PAD + (-(area.bottom + PAD)) % 5
        self.nx = max(0, (area.right - PAD - self.x0) // PITCH + 1)
        self.ny = max(0, (area.top - PAD - self.y0) // PITCH + 1)
        self.classes = dict(classes or {})
        self.default = default
        self.apart = {frozenset(pair) for pair in apart}
        self.static = {name: kdb.Region() for name in LAYERS}
        for layer, box in obstacles:
            if layer in self.static:
                self.static[layer].insert(box)
        for name in LAYERS:
            self.static[name].merge()
        self.avoid = {}
        for kind, boxes in (avoid or {}).items():
            grid = numpy.zeros((len(LAYERS), self.nx, self.ny), dtype=bool)
            for box in boxes:
                i0, i1, j0, j1 = self.span(box)
                if i0 <= i1 and j0 <= j1:
                    grid[:, i0:i1 + 1, j0:j1 + 1] = True
            self.avoid[kind] = grid
        self.free = numpy.zeros((len(LAYERS), self.nx, self.ny), dtype=bool)
        for index, name in enumerate(LAYERS):
            if index not in self.layers:
                continue
            self.free[index] = True
            grown = self.static[name].sized(SPACE[name] + PAD - 1)
            for part in grown.decompose_trapezoids_to_region().each():
                self.block(index, part.bbox())

    def kind(self, net):
        return self.classes.get(net, self.default)

    def point(self, ix, iy):
        return self.x0 + ix * PITCH, self.y0 + iy * PITCH

    def span(self, box):
        """Index ranges of the nodes strictly inside box."""
        i0 = max(0, -(-(box.left + 1 - self.x0) // PITCH))
        i1 = min(self.nx - 1, (box.right - 1 - self.x0) // PITCH)
        j0 = max(0, -(-(box.bottom + 1 - self.y0) // PITCH))
        j1 = min(self.ny - 1, (box.top - 1 - self.y0) // PITCH)
        return i0, i1, j0, j1

    def block(self, layer, box):
        """Mark the nodes strictly inside box as taken."""
        i0, i1, j0, j1 = self.span(box)
        if i0 <= i1 and j0 <= j1:
            self.free[layer, i0:i1 + 1, j0:j1 + 1] = False

    # -----------------------------------------------------------------------
    # Pin access
    # -----------------------------------------------------------------------

    def access(self, pin):
        """{node: Access} of the grid nodes that reach a pin: on the pin's own layer through
        a bridge as wide as a pad, or on the layer above through a via1 set into the pin."""
        found = {}
        for name, box in pin.shapes:
            if name not in LAYERS or LAYERS.index(name) not in self.layers:
                continue
            layer = LAYERS.index(name)
            own = self.static[name] & kdb.Region(box.enlarged(4 * PITCH, 4 * PITCH))
            own = own.interacting(kdb.Region(box))
            for node, shapes in self.bridges(name, layer, box):
                if node not in found:
                    found[node] = Access(shapes, self.shade(node, shapes), own)
            if name == "met1" and LAYERS.index("met2") in self.layers:
                for node, shapes in self.vias(box):
                    if node not in found:
                        found[node] = Access(shapes, self.shade(node, shapes), kdb.Region())
        return found

    def exits(self, node, access):
        """Neighbours that a wire from the node may run to without a notch against the
        pin or the bridge: the wire must add no spacing fault to them.  Worked out on
        first use, since most ways into a pin are never taken."""
        if access.exits is not None:
            return access.exits
        own, shapes = access.own, access.shapes
        layer, ix, iy = node
        name = LAYERS[layer]
        base = (own + kdb.Region([box for each, box in shapes if each == name])).merged()
        before = base.space_check(SPACE[name]).count()
        x, y = self.point(ix, iy)
        found = set()
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if not (0 <= jx < self.nx and 0 <= jy < self.ny):
                continue
            tx, ty = self.point(jx, jy)
            wire = kdb.Box(min(x, tx) - WIRE, min(y, ty) - WIRE, max(x, tx) + WIRE, max(y, ty) + WIRE)
            if (base + kdb.Region(wire)).merged().space_check(SPACE[name]).count() <= before:
                found.add((layer, jx, jy))
        access.exits = found
        return found

    def window(self, box, reach):
        i0 = max(0, -(-(box.left - reach - self.x0) // PITCH))
        i1 = min(self.nx - 1, (box.right + reach - self.x0) // PITCH)
        j0 = max(0, -(-(box.bottom - reach - self.y0) // PITCH))
        j1 = min(self.ny - 1, (box.top + reach - self.y0) // PITCH)
        return [(ix, iy) for ix in range(i0, i1 + 1) for iy in range(j0, j1 + 1)]

    def bridges(self, name, layer, box):
        window = kdb.Region(box.enlarged(REACH + 2 * PAD + SPACE[name], REACH + 2 * PAD + SPACE[name]))
        local = self.static[name] & window
        own = local.interacting(kdb.Region(box))
        others = local - own
        notches = own.space_check(SPACE[name]).polygons()
        for ix, iy in self.window(box, REACH):
            x, y = self.point(ix, iy)
            inside_x = box.left <= x <= box.right
            inside_y = box.bottom <= y <= box.top
            pad = kdb.Box(x - PAD, y - PAD, x + PAD, y + PAD)
            if inside_x and inside_y:
                bridge = pad
            elif inside_y:
                edge = box.left if x < box.left else box.right
                bridge = kdb.Box(min(x, edge), y - PAD, max(x, edge), y + PAD) + pad
            elif inside_x:
                edge = box.bottom if y < box.bottom else box.top
                bridge = kdb.Box(x - PAD, min(y, edge), x + PAD, max(y, edge)) + pad
            else:
                continue
            if not (kdb.Region(bridge).sized(SPACE[name] - 1) & others).is_empty():
                continue

            # refuse a notch in the pin's own metal too: a pad past a rail's end can stand
            # a few nm off a stripe that drops onto that rail
            joined = (own + kdb.Region(bridge)).merged()
            if (joined.space_check(SPACE[name]).polygons() - notches).is_empty():
                yield (layer, ix, iy), [(name, bridge)]

    def vias(self, box):
        """A via1 inside a met1 pin, joined on met2 to a grid node by a straight or bent bridge."""
        cut, enclosure_x, enclosure_y = 75, 130, 160
        x0, x1 = box.left + enclosure_x, box.right - enclosure_x
        y0, y1 = box.bottom + enclosure_y, box.top - enclosure_y
        if x0 > x1 or y0 > y1:
            return
        layer = LAYERS.index("met2")
        window = kdb.Region(box.enlarged(REACH + 4 * PAD, REACH + 4 * PAD))
        others = self.static["met2"] & window
        for ix, iy in self.window(kdb.Box(x0, y0, x1, y1), REACH):
            x, y = self.point(ix, iy)
            vx = min(max(x, x0), x1) // 5 * 5
            vy = min(max(y, y0), y1) // 5 * 5
            vx, vy = max(vx, x0 + (-x0) % 5), max(vy, y0 + (-y0) % 5)
            if vx > x1 or vy > y1:
                continue
            landing = kdb.Box(vx - enclosure_y, vy - enclosure_y, vx + enclosure_y, vy + enclosure_y)
            shapes = [("met2", landing),
                      ("met2", kdb.Box(vx - enclosure_y, min(vy, y), vx + enclosure_y, max(vy, y))),
                      ("met2", kdb.Box(min(vx, x), y - PAD, max(vx, x), y + PAD)),
                      ("met2", kdb.Box(x - PAD, y - PAD, x + PAD, y + PAD))]
            region = kdb.Region([each for _, each in shapes])
            if (region.sized(SPACE["met2"] - 1) & others).is_empty():
                yield (layer, ix, iy), shapes + [("via1", kdb.Box(vx - cut, vy - cut, vx + cut, vy + cut))]

    def shade(self, node, shapes):
        """Nodes whose pads would come within spacing of the shapes, the node's own aside."""
        found = set()
        for name, box in shapes:
            if name in SPACE:
                layer = LAYERS.index(name)
                found.update((layer, ix, iy) for ix, iy in self.window(box, PAD + SPACE[name] - 1))
        found.discard(node)
        return found

    # -----------------------------------------------------------------------
    # Search
    # -----------------------------------------------------------------------

    def neighbours(self, node):
        layer, ix, iy = node
        name = LAYERS[layer]
        way = PREFERRED.get(name)
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < self.nx and 0 <= jy < self.ny:
                cost = STEP[name]
                if way is not None and (way == "x") != (dx != 0):
                    cost *= WRONG_WAY
                yield (layer, jx, jy), cost
        for other in (layer - 1, layer + 1):
            if other in self.layers:
                yield (other, ix, iy), VIA

    def fits(self, net, previous, node, access, owner):
        """Whether a path may end in an access from previous: through an exit or a via,
        with none of the net's own wiring beside the bridge."""
        if previous[0] == node[0] and previous not in self.exits(node, access):
            return False
        return not any(owner.get(node) == net for node in access.shadow)

    def search(self, net, sources, targets, owner, blocked, near, shaded, exits):
        """Cheapest path from any source node to any target node, or None."""
        tx0 = min(node[1] for node in targets)
        tx1 = max(node[1] for node in targets)
        ty0 = min(node[2] for node in targets)
        ty1 = max(node[2] for node in targets)
        free = self.free_now
        avoid = self.avoid.get(self.kind(net))

        def estimate(node):
            return max(tx0 - node[1], 0, node[1] - tx1) + max(ty0 - node[2], 0, node[2] - ty1)

        def usable(node):
            holder = owner.get(node)
            if holder is not None:
                return holder == net
            if node in targets:
                return True
            return bool(free[node]) and node not in blocked

        best, came, queue = {}, {}, []
        for node in sources:
            if node in targets and not self.fits(net, node, node, targets[node], owner):
                continue
            best[node] = 0
            came[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, cost, node = heapq.heappop(queue)
            if cost > best[node]:
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            leaving = exits.get(node)
            for step, price in self.neighbours(node):
                if not usable(step):
                    continue
                if leaving is not None and step[0] == node[0] and step not in leaving:
                    continue
                if step in targets and not self.fits(net, node, step, targets[step], owner):
                    continue
                total = cost + price
                if near is not None and near[step]:
                    total += NEAR
                if step in shaded:
                    total += SHADED
                if avoid is not None and avoid[step]:
                    total += AVOID
                if total < best.get(step, 1 << 60):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        return None

    # -----------------------------------------------------------------------
    # Nets
    # -----------------------------------------------------------------------

    def route(self, pins, order=None, attempts=4):
        """Routes for {net: [Pin, ...]}; RouteError names a net that could not be joined.
        A net that fails moves to the front and the whole set is tried again, at most
        `attempts` times."""
        nets = list(order or pins)
        entries = {}
        for net in nets:
            if len(pins[net]) < 2:
                raise RouteError(net, "a net needs at least two pins")
            entries[net] = []
            for pin in pins[net]:
                found = self.access(pin)
                if not found:
                    layer, box = pin.shapes[0]
                    raise RouteError(net, f"the pin on {layer} at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) "
                                          f"has no free grid node within reach")
                entries[net].append(found)
        failure = None
        for _ in range(attempts):
            try:
                return self.route_once(nets, entries)
            except RouteError as error:
                failure = error
                nets.remove(error.net)
                nets.insert(0, error.net)
        raise failure

    def route_once(self, nets, entries):
        self.free_now = self.free.copy()
        live = {net: [dict(found) for found in entries[net]] for net in nets}
        index = {}
        for net in nets:
            for number, found in enumerate(live[net]):
                for node, access in found.items():
                    for each in access.shadow | {node}:
                        index.setdefault(each, []).append((net, number, node))
        owner, occupied, routes = {}, {}, {}
        for net in nets:
            for number, found in enumerate(live[net]):
                if not found:
                    raise RouteError(net, f"every way into its pin {number} was taken by other nets")
            blocked = {node for other in nets if other != net for found in live[other]
                       if len(found) <= FEW for node in found}
            shaded = {node for node, holders in index.items() if any(other != net for other, _, _ in holders)}
            near = self.nearby(net, occupied)
            route = self.connect(net, live[net], owner, blocked, near, shaded)
            routes[net] = route
            self.commit(net, route, live, index)
            kind = self.kind(net)
            if kind is not None:
                grid = occupied.setdefault(kind, numpy.zeros(self.free.shape, dtype=bool))
                for node in route.nodes:
                    grid[node] = True
        return routes

    def commit(self, net, route, live, index):
        """Drop the ways into other nets' pins that the route now blocks."""
        drawn = {}
        for layer, box in route.bridges:
            if layer in SPACE:
                drawn.setdefault(layer, kdb.Region()).insert(box.enlarged(SPACE[layer] - 1, SPACE[layer] - 1))
        for node in set(route.nodes) | route.shadow:
            for other, number, target in index.get(node, []):
                if other == net or target not in live[other][number]:
                    continue
                access = live[other][number][target]
                if node in route.nodes or node == target or any(
                        layer in drawn and not (drawn[layer] & kdb.Region(box)).is_empty()
                        for layer, box in access.shapes):
                    del live[other][number][target]

    def nearby(self, net, occupied):
        """Nodes within two steps of a class kept apart from the net's, on a layer or the next."""
        kind = self.kind(net)
        grids = [grid for other, grid in occupied.items() if frozenset((kind, other)) in self.apart]
        if kind is None or not grids:
            return None
        seen = numpy.logical_or.reduce(grids)
        grown = seen.copy()
        for axis in (1, 2):
            for shift in (1, 2):
                grown[(slice(None),) * axis + (slice(shift, None),)] |= \
                    seen[(slice(None),) * axis + (slice(None, -shift),)]
                grown[(slice(None),) * axis + (slice(None, -shift),)] |= \
                    seen[(slice(None),) * axis + (slice(shift, None),)]
        layered = grown.copy()
        layered[1:] |= grown[:-1]
        layered[:-1] |= grown[1:]
        return layered

    def connect(self, net, entries, owner, blocked, near, shaded):
        route = Route(net)
        first = entries[0]
        start = min(first, key=lambda node: (node[0] != 1, node))
        tree = {start}
        owner[start] = net
        exits = {}
        self.take(route, start, first[start], exits)
        left = list(range(1, len(entries)))
        while left:
            cx = sum(node[1] for node in tree) / len(tree)
            cy = sum(node[2] for node in tree) / len(tree)
            left.sort(key=lambda number: min(abs(node[1] - cx) + abs(node[2] - cy) for node in entries[number]))
            found = entries[left.pop(0)]
            path = self.search(net, tree, found, owner, blocked, near, shaded, exits)
            if path is None:
                raise RouteError(net, "no path joins all of its pins")
            self.take(route, path[-1], found[path[-1]], exits)
            route.edges += list(zip(path, path[1:]))
            for node in path:
                if node not in tree:
                    tree.add(node)
                    route.nodes.append(node)
                    owner[node] = net
        return route

    def take(self, route, node, access, exits):
        """Join a pin through one of its ways in, and keep every later route, this net's
        too, off the nodes beside its bridge."""
        route.use(node, access)
        exits[node] = self.exits(node, access)
        for each in access.shadow:
            self.free_now[each] = False

    # -----------------------------------------------------------------------
    # Output
    # -----------------------------------------------------------------------

    def draw(self, cell, routes):
        """Routes into cell; returns the (net, layer, box) metal drawn."""
        metal = []
        layout = cell.layout()
        for net, route in routes.items():
            for layer, box in route.shapes(self):
                cell.shapes(D.layer_index(layout, layer)).insert(box)
                metal.append((net, layer, box))
            for name, box in route.cuts(self):
                cell.shapes(D.layer_index(layout, name)).insert(box)
        return metal
