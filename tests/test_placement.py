# ---------------------------------------------------------------------------
# test_placement.py   Common-centroid arrays and interdigitated rows
# ---------------------------------------------------------------------------

import pytest

from hoatzin.layout import placement as P

RATIO   = ["DDDDD", "D222D", "D212D", "D222D", "DDDDD"]
PITCH_X = 4200
PITCH_Y = 3100

# one code whose centroid sits a fifth of a pitch right of the centre
SKEWED = ["DDDDDDD",
          "DDDADDD",
          "DDAAADD",
          "DDDDADD",
          "DDDDDDD"]

PAIR = {"A": ("X", "G", "VDD"), "B": ("Y", "G", "VDD")}


def transposed(pattern):
    return ["".join(line) for line in zip(*pattern)]


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------

def test_ratio_array():
    units = P.centroid_array(RATIO, PITCH_X, PITCH_Y)
    assert len(units) == 25
    assert [(u.row, u.column) for u in units] == [(r, c) for r in range(5) for c in range(5)]
    assert all(u.x == u.column * PITCH_X and u.y == u.row * PITCH_Y for u in units)

    for dx, dy in P.centroid_offsets(RATIO, PITCH_X, PITCH_Y).values():
        assert abs(dx) <= P.GRID and abs(dy) <= P.GRID

    mn1 = [u for u in units if u.code == "1"]
    assert mn1 == [P.Unit("1", 2, 2, 2 * PITCH_X, 2 * PITCH_Y)]
    assert sum(u.code == "2" for u in units) == 8
    assert sum(u.code == "D" for u in units) == 16


def test_unequal_array():
    with pytest.raises(ValueError, match="'1'"):
        P.centroid_array(["DDDDD", "D122D", "D222D", "D222D", "DDDDD"], PITCH_X, PITCH_Y)


@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_limit(axis):
    pattern = SKEWED if axis == "x" else transposed(SKEWED)

    def offset(pitch):
        dx, dy = P.centroid_offsets(pattern, pitch, pitch)["A"]
        return dx if axis == "x" else dy

    assert offset(25) == P.GRID
    assert offset(30) == P.GRID + 1
    assert len(P.centroid_array(pattern, 25, 25)) == 35
    with pytest.raises(ValueError, match="unequal"):
        P.centroid_array(pattern, 30, 30)


@pytest.mark.parametrize("pattern,fault", [
    ([], "empty"),
    (["DDDDD", "D212D", "DDDD"], "unequal length"),
    (["DDDDD", "D222D", "2212D", "D222D", "DDDDD"], "ring"),
    (["DDDDD", "D222D", "D212D", "D222D", "DD2DD"], "ring"),
    (["DD", "DD"], "at least"),
    (["DDDDDDD", "D21112D", "DDDDDDD"], None),
])
def test_array_refusals(pattern, fault):
    if fault is None:
        assert P.centroid_array(pattern, PITCH_X, PITCH_Y)
        return
    with pytest.raises(ValueError, match=fault):
        P.centroid_array(pattern, PITCH_X, PITCH_Y)


@pytest.mark.parametrize("pitch_x,pitch_y", [(0, 1000), (-5, 1000), (1002, 1000), (1000, 2.5), (True, 1000)])
def test_bad_pitch(pitch_x, pitch_y):
    with pytest.raises(ValueError, match="multiple of 5"):
        P.centroid_array(RATIO, pitch_x, pitch_y)


# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------

def test_shared_rail_strips():
    [(gates, strips)] = P.interdigitated("DAABBAAD", PAIR, "VDD")
    assert gates == ["VDD"] + ["G"] * 6 + ["VDD"]
    assert strips == ["VDD", "VDD", "X", "VDD", "Y", "VDD", "X", "VDD", "VDD"]


def test_dummy_fixes_orientation():
    # the end dummy takes A's source, so A's drain X meets B and the row breaks
    segments = P.interdigitated("DABBAD", PAIR, "VDD")
    assert segments == [
        (["VDD", "G"], ["VDD", "VDD", "X"]),
        (["G", "G", "G"], ["VDD", "Y", "VDD", "X"]),
        (["VDD"], ["VDD", "VDD"]),
    ]
    assert sum(len(gates) for gates, _ in segments) == 6


def test_break_without_shared_net():
    stack = {"A": ("X", "GA", "M"), "B": ("M", "GB", "VSS")}
    assert P.interdigitated("DABD", stack, "VSS") == [
        (["VSS"], ["VSS", "VSS"]),
        (["GA", "GB", "VSS"], ["X", "M", "VSS", "VSS"]),
    ]


def test_lone_device():
    assert P.interdigitated("AAAA", PAIR, "VDD") == [(["G"] * 4, ["VDD", "X", "VDD", "X", "VDD"])]


@pytest.mark.parametrize("pattern,fault", [
    ("", "empty"),
    ("DAABD", "unequal"),
    ("DAABBBD", "unequal"),
    ("DBBBAAD", "unequal"),
    ("DACAD", "'C'"),
    ("ABBA", "end dummies"),
    ("DABD", None),
])
def test_row_refusals(pattern, fault):
    if fault is None:
        assert P.interdigitated(pattern, PAIR, "VDD")
        return
    with pytest.raises(ValueError, match=fault):
        P.interdigitated(pattern, PAIR, "VDD")
