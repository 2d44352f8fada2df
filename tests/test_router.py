# ---------------------------------------------------------------------------
# test_router.py   Grid router and net extraction on small cells
# ---------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from hoatzin.layout import connectivity
from hoatzin.layout import devices as D
from hoatzin.layout import layers as R
from hoatzin.layout import router

AREA = kdb.Box(0, 0, 16000, 16000)
KEPT = []      # layouts outlive the cells that the helpers hand back


def new_cell():
    layout = kdb.Layout()
    layout.dbu = R.DBU
    KEPT.append(layout)
    return layout, layout.create_cell("top")


def pad(net, x, y, size=400, layer="met1"):
    return router.Pin(net, [(layer, kdb.Box(x, y, x + size, y + size))])


def draw_pins(cell, pins):
    for found in pins.values():
        for pin in found:
            for layer, box in pin.shapes:
                cell.shapes(D.layer_index(cell.layout(), layer)).insert(box)


def places(pins):
    return {net: [(layer, box.center()) for pin in found for layer, box in pin.shapes] for net, found in pins.items()}


def route(pins, obstacles=()):
    layout, cell = new_cell()
    draw_pins(cell, pins)
    shapes = [shape for found in pins.values() for pin in found for shape in pin.shapes] + list(obstacles)
    for layer, box in obstacles:
        cell.shapes(D.layer_index(layout, layer)).insert(box)
    grid = router.Router(AREA, shapes)
    routes = grid.route(pins)
    grid.draw(cell, routes)
    return cell, routes


def manhattan(cell):
    for name in router.LAYERS:
        for shape in cell.shapes(D.layer_index(cell.layout(), name)).each():
            assert shape.is_box(), f"{name} shape {shape} is not a rectangle"


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def test_two_pin_net_is_joined():
    pins = {"X": [pad("X", 1000, 1000), pad("X", 12000, 13000)]}
    cell, routes = route(pins)
    assert connectivity.faults(cell, places(pins)) == []
    manhattan(cell)
    edges = routes["X"].edges
    assert all(sum(first[axis] != second[axis] for axis in range(3)) == 1 for first, second in edges)


def test_multi_pin_nets_are_joined_and_kept_apart():
    pins = {"X": [pad("X", 1000, 1000), pad("X", 13000, 2000), pad("X", 7000, 14000)],
            "Y": [pad("Y", 1000, 13000), pad("Y", 14000, 13000), pad("Y", 7000, 2000)]}
    cell, _ = route(pins)
    assert connectivity.faults(cell, places(pins)) == []
    manhattan(cell)


def test_routes_keep_the_spacing_of_each_layer():
    pins = {"X": [pad("X", 1000, 1000), pad("X", 13000, 13000)],
            "Y": [pad("Y", 1000, 13000), pad("Y", 13000, 1000)],
            "Z": [pad("Z", 7000, 1000), pad("Z", 7000, 13000)]}
    cell, routes = route(pins)
    grid = router.Router(AREA, [])
    for name, space in router.SPACE.items():
        by_net = {net: kdb.Region([box for layer, box in each.shapes(grid) if layer == name])
                  for net, each in routes.items()}
        for net, region in by_net.items():
            for other, shapes in by_net.items():
                if other != net:
                    assert (region.sized(space - 1) & shapes).is_empty(), f"{net} near {other} on {name}"


def test_pins_beside_device_stripes_are_reached():
    layout, cell = new_cell()
    row, pins = D.mos_row(layout, "m", "nfet", 2.0, 0.5, ["G", "H", "G"], ["S", "D", "E", "S"])
    cell.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(3000, 3000)))
    obstacles = []
    for name in ("li1", "met1"):
        for shape in kdb.Region(cell.begin_shapes_rec(D.layer_index(layout, name))).each():
            obstacles.append((name, shape.bbox()))
    nets = {}
    for net, shapes in pins.items():
        for layer, box in shapes:
            nets.setdefault(net, []).append(router.Pin(net, [(layer, box.moved(3000, 3000))]))
    nets["G"] = nets["G"] + [pad("G", 12000, 12000)]
    nets["H"] = nets["H"] + [pad("H", 1000, 12000)]
    nets["D"] = nets["D"] + [pad("D", 14000, 1000)]
    draw_pins(cell, {net: found[-1:] for net, found in nets.items() if net in ("G", "H", "D")})
    grid = router.Router(AREA, obstacles + [shape for net in ("G", "H", "D") for shape in nets[net][-1].shapes])
    routes = grid.route({net: nets[net] for net in ("G", "H", "D", "S")})
    grid.draw(cell, routes)
    assert connectivity.faults(cell, places({net: nets[net] for net in ("G", "H", "D", "S")})) == []


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_walled_in_pin_fails_and_names_its_net():
    wall = [(name, box) for name in router.LAYERS
            for box in (kdb.Box(2000, 2000, 6000, 2300), kdb.Box(2000, 5700, 6000, 6000),
                        kdb.Box(2000, 2000, 2300, 6000), kdb.Box(5700, 2000, 6000, 6000))]
    pins = {"X": [pad("X", 3800, 3800), pad("X", 12000, 12000)],
            "Y": [pad("Y", 1000, 12000), pad("Y", 12000, 1000)]}
    layout, cell = new_cell()
    grid = router.Router(AREA, wall + [shape for found in pins.values() for pin in found for shape in pin.shapes])
    with pytest.raises(router.RouteError, match="net X"):
        grid.route(pins)
    assert cell.bbox().empty()


def test_net_with_one_pin_fails():
    grid = router.Router(AREA, [])
    with pytest.raises(router.RouteError, match="net X"):
        grid.route({"X": [pad("X", 1000, 1000)]})


def test_pin_with_no_room_fails():
    pins = {"X": [pad("X", 1000, 1000), pad("X", 12000, 12000)]}
    frame = kdb.Region(kdb.Box(0, 0, 2500, 2500)) - kdb.Region(kdb.Box(900, 900, 1500, 1500))
    crowd = [("met1", part.bbox()) for part in frame.decompose_trapezoids_to_region().each()]
    grid = router.Router(AREA, crowd + [shape for found in pins.values() for pin in found for shape in pin.shapes],
                         layers=("met1",))
    with pytest.raises(router.RouteError, match="net X: the pin on met1 .* no free grid node"):
        grid.route(pins)


# ---------------------------------------------------------------------------
# Net extraction
# ---------------------------------------------------------------------------

def wired(shapes):
    layout, cell = new_cell()
    for layer, box in shapes:
        cell.shapes(D.layer_index(layout, layer)).insert(box)
    return cell


def test_extraction_finds_an_open():
    cell = wired([("met1", kdb.Box(0, 0, 1000, 200)), ("met1", kdb.Box(1140, 0, 2000, 200))])
    problems = connectivity.faults(cell, {"X": [("met1", kdb.Point(100, 100)), ("met1", kdb.Point(1900, 100))]})
    assert problems == ["X: open, its places lie on 2 separate nets"]


@pytest.mark.parametrize("order", [("X", "Y"), ("Y", "X")])
def test_extraction_finds_a_short_through_a_via(order):
    cell = wired([("met1", kdb.Box(0, 0, 1000, 300)), ("met2", kdb.Box(700, 0, 2000, 300)),
                  ("via1", kdb.Box(775, 75, 925, 225))])
    points = {"X": [("met1", kdb.Point(100, 100))], "Y": [("met2", kdb.Point(1900, 100))]}
    problems = connectivity.faults(cell, {net: points[net] for net in order})
    assert len(problems) == 1 and problems[0].startswith("short between")


def test_extraction_keeps_a_mim_top_plate_off_its_bottom_plate():
    layout = kdb.Layout()
    layout.dbu = R.DBU
    cell = layout.create_cell("top")
    mim, pins = D.mim(layout, "c", 4.0, 4.0)
    cell.insert(kdb.CellInstArray(mim.cell_index(), kdb.Trans()))
    top = pins["top"][0][1].center()
    bottom = pins["bottom"][0][1].center()
    assert connectivity.faults(cell, {"T": [("met4", top)], "B": [("met3", bottom)]}) == []


def test_extraction_refuses_a_place_without_metal():
    cell = wired([("met1", kdb.Box(0, 0, 1000, 200))])
    problems = connectivity.faults(cell, {"X": [("met1", kdb.Point(5000, 5000))]})
    assert problems and "no met1" in problems[0]
    assert connectivity.faults(cell, {"X": [("poly", kdb.Point(100, 100))]})


def test_way_into_a_rail_opens_no_notch_beside_its_stripe():
    rail = kdb.Box(1000, 4765, 5145, 5185)        # ends 20 nm short of a node and 20 nm above one
    stripe = kdb.Box(4710, 4765, 4970, 6500)      # drops onto the rail 0.175 um from its end
    pins = {"VDD": [pad("VDD", 12000, 4800), router.Pin("VDD", [("met1", rail), ("met1", stripe)])]}
    cell, _ = route(pins)
    met1 = kdb.Region(cell.shapes(D.layer_index(cell.layout(), "met1"))).merged()
    assert met1.space_check(router.SPACE["met1"]).is_empty()
