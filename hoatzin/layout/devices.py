# ---------------------------------------------------------------------------
# devices.py    Transistor, resistor, capacitor, tap and via generators
# ---------------------------------------------------------------------------

# Dimensions are in um on the 5 nm grid.  Every generator returns (cell, pins),
# pins mapping a net to (layer name, kdb.Box) pairs in the cell's dbu.  The
# generators draw no labels; the level above labels its ports.

import math

import klayout.db as kdb

from . import layers as R

GRID_DBU = 5


# --------------------------------------------------------------------------
# units and helpers
# --------------------------------------------------------------------------

def snap(value_um):
    """The nearest 5 nm grid point, in um."""
    return round(value_um / R.GRID) * R.GRID


def _dbu(value_um, what="value"):
    """um -> dbu on the 5 nm grid; ValueError off the grid."""
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool) or not math.isfinite(value_um):
        raise ValueError(f"{what} must be a number, got {value_um!r}")
    d = value_um * 1000.0
    n = round(d / GRID_DBU)
    if abs(d - n * GRID_DBU) > 0.01:
        raise ValueError(f"{what} = {value_um} um is off the 5 nm grid")
    return int(n * GRID_DBU)


def _um(v):
    return int(round(v * 1000))


def _down(v):
    """Round dbu down to the grid."""
    return int(math.floor(v / GRID_DBU)) * GRID_DBU


def _check_layout(layout):
    if abs(layout.dbu - R.DBU) > 1e-9:
        raise ValueError(f"layout dbu must be {R.DBU}, not {layout.dbu}")


def _new_cell(layout, name):
    _check_layout(layout)
    if not isinstance(name, str) or not name:
        raise ValueError("cell name must be a non-empty string")
    if layout.has_cell(name):
        raise ValueError(f"cell {name!r} already exists")
    return layout.create_cell(name)


def layer_index(layout, name):
    """Layer index of a named layer (layers.LAYERS) in layout."""
    if name not in R.LAYERS:
        raise ValueError(f"unknown layer {name!r}")
    return layout.layer(*R.LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    """Insert a box given in dbu; returns it."""
    b = kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
    cell.shapes(layer_index(cell.layout(), name)).insert(b)
    return b


def fit(lo, hi, size, space):
    """Start coordinates of as many cuts of `size` (dbu) as fit in [lo, hi] at
    pitch size + space, centred and on the grid."""
    if hi - lo < size:
        return []
    pitch = size + space
    n = (hi - lo - size) // pitch + 1
    span = size + (n - 1) * pitch
    start = lo + _down((hi - lo - span) / 2)
    return [start + i * pitch for i in range(n)]


def cut_array(cell, name, x0, y0, x1, y1, size, space):
    """Fill the box (dbu) with cuts of layer `name`; returns the cuts' bounding box or None."""
    xs, ys = fit(x0, x1, size, space), fit(y0, y1, size, space)
    if not xs or not ys:
        return None
    idx = layer_index(cell.layout(), name)
    for x in xs:
        for y in ys:
            cell.shapes(idx).insert(kdb.Box(x, y, x + size, y + size))
    return kdb.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def label(cell, layer_name, text, x_um, y_um):
    """A net label (text) on a metal's label layer, at (x, y) um."""
    if layer_name not in R.LABELS:
        raise ValueError(f"no label layer for {layer_name!r}")
    idx = cell.layout().layer(*R.LABELS[layer_name])
    cell.shapes(idx).insert(kdb.DText(text, x_um, y_um))


def _add(pins, net, layer, b):
    pins.setdefault(net, []).append((layer, kdb.Box(b)))


def _net(name, what):
    if not isinstance(name, str) or not name:
        raise ValueError(f"{what} must be a non-empty net name, got {name!r}")
    return name


def _positive(value, what, lo=None, hi=None):
    d = _dbu(value, what)
    if d <= 0:
        raise ValueError(f"{what} must be positive, got {value}")
    if lo is not None and value < lo - 1e-9:
        raise ValueError(f"{what} = {value} um is below the minimum {lo} um")
    if hi is not None and value > hi + 1e-9:
        raise ValueError(f"{what} = {value} um is above the maximum {hi} um")
    return d


# rule values in dbu
LICON = _um(R.LICON)
LICON_SP = _um(R.LICON_SPACE)
MCON = _um(R.MCON)
MCON_SP = _um(R.MCON_SPACE)

MOS_KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
TAP_KINDS = ("ptap", "ntap")


# --------------------------------------------------------------------------
# 1. MOS row
# --------------------------------------------------------------------------

def mos_row(layout, name, kind, w, l, gates, diffusions):
    """A row of len(gates) poly fingers (W = w, L = l each) over one diffusion.

    The diffusion's lower-left corner is at (0, 0); fingers run in y, the row
    in x.  Each finger has its own gate contact above the diffusion (poly head,
    licon, npc, li1, mcon and a met1 pad: pin gates[i]).  Each source/drain
    strip k carries licons, li1 and a vertical met1 stripe (pin
    diffusions[k], at least 0.26 um wide so a via1 lands on it).  A pfet row
    draws its own nwell (0.18 um past the diffusion); tie it through an
    ntap whose nwell overlaps or abuts it.
    """
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown MOS kind {kind!r}; expected one of {sorted(MOS_KINDS)}")
    W = _positive(w, "w", 0.42, 100.0)
    L = _positive(l, "l", 0.15, 100.0)
    if not isinstance(gates, (list, tuple)) or not gates:
        raise ValueError("gates must be a non-empty list of net names")
    if not isinstance(diffusions, (list, tuple)) or len(diffusions) != len(gates) + 1:
        raise ValueError("diffusions must be a list of len(gates) + 1 net names")
    gates = [_net(g, "gate") for g in gates]
    diffusions = [_net(d, "diffusion") for d in diffusions]
    cell = _new_cell(layout, name)
    pins = {}
    n = len(gates)

    HW = max(L, 270)                      # poly head width: licon 0.17 + 2 x 0.05
    ES = 290                              # end S/D strip: 0.06 + licon + 0.06
    SD = max(290, HW + 210 - L)           # inner S/D strip; heads stay 0.21 apart
    pitch = L + SD
    fx = [ES + i * pitch for i in range(n)]
    X1 = fx[-1] + L + ES                  # diffusion right edge

    box(cell, "diff", 0, 0, X1, W)
    imp = "nsdm" if kind == "nfet" else "psdm"
    e = _um(R.IMPLANT_ENC)
    box(cell, imp, -e, -e, X1 + e, W + e)
    if kind == "pfet":
        e = _um(R.NWELL_ENC_PDIFF)
        y0, y1 = -e, W + e
        if y1 - y0 < _um(R.NWELL_WIDTH):
            grow = _down((_um(R.NWELL_WIDTH) - (y1 - y0)) / 2 + GRID_DBU)
            y0, y1 = y0 - grow, y1 + grow
        box(cell, "nwell", -e, y0, X1 + e, y1)

    # source/drain strips
    for k in range(n + 1):
        if k == 0:
            cx0 = 60
        elif k == n:
            cx0 = X1 - 60 - LICON
        else:
            left = fx[k - 1] + L
            cx0 = left + _down((SD - LICON) / 2)
        ys = fit(60, W - 60, LICON, LICON_SP)
        for y in ys:
            box(cell, "licon", cx0, y, cx0 + LICON, y + LICON)
        li0, li1 = ys[0] - 80, ys[-1] + LICON + 80
        if li1 - li0 < 340:               # li.6 area with a 0.17 wide strip
            mid = (li0 + li1) // 2
            li0, li1 = _down(mid - 170), _down(mid - 170) + 340
        box(cell, "li1", cx0, li0, cx0 + LICON, li1)
        ms = fit(li0, min(li1, W - 30), MCON, MCON_SP)
        for y in ms:
            box(cell, "mcon", cx0, y, cx0 + MCON, y + MCON)
        m0, m1 = ms[0] - 60, ms[-1] + MCON + 60
        if m1 - m0 < 370:                 # m1.6 area with a 0.26 wide stripe: grow downwards
            m0 = m1 - 370
        cxm = cx0 + LICON // 2
        b = box(cell, "met1", cxm - 130, m0, cxm + 130, m1)
        _add(pins, diffusions[k], "met1", b)

    # fingers and their gate contacts
    hy0, hy1 = W + 190, W + 520           # poly head
    cy0 = W + 270                         # gate licon / mcon row
    npc_x0 = npc_x1 = None
    for i, x in enumerate(fx):
        box(cell, "poly", x, -_um(R.POLY_ENDCAP), x + L, hy0)
        hx0 = x + _down((L - HW) / 2) if HW > L else x
        hx1 = hx0 + HW
        box(cell, "poly", hx0, hy0, hx1, hy1)
        xs = fit(hx0 + 50, hx1 - 50, LICON, LICON_SP)
        for cx in xs:
            box(cell, "licon", cx, cy0, cx + LICON, cy0 + LICON)
        lx0, lx1 = xs[0], xs[-1] + LICON
        box(cell, "li1", lx0, hy0, lx1, hy1 + 10)
        mx = fit(lx0, lx1, MCON, MCON_SP)
        for cx in mx:
            box(cell, "mcon", cx, cy0, cx + MCON, cy0 + MCON)
        pad_x0, pad_x1 = mx[0] - 45, mx[-1] + MCON + 45
        b = box(cell, "met1", pad_x0, W + 170, pad_x1, W + 540)
        _add(pins, gates[i], "met1", b)
        npc_x0 = lx0 - 100 if npc_x0 is None else npc_x0
        npc_x1 = lx1 + 100
    box(cell, "npc", npc_x0, cy0 - 100, npc_x1, cy0 + LICON + 100)
    return cell, pins


# --------------------------------------------------------------------------
# 2. xhigh_po resistor chain
# --------------------------------------------------------------------------

def xhigh_po(layout, name, segment_length, segments, nodes=None):
    """A serpentine of `segments` sky130_fd_pr__res_xhigh_po_0p35 bodies in series.

    Segment k is a vertical 0.35 um poly bar at x = k * 0.83 um whose body
    (the poly_res marker, the extracted l) runs from y = 0 to y =
    segment_length; a 2.08 um contact head (licon 0.19 x 2.0, li1, mcons,
    met1) sits at each end.  Segments k and k+1 are joined at the top for
    even k and at the bottom for odd k, in li1 and met1.  Pins (met1):
    "r0" (bottom of segment 0), "r1" (free end of the last segment) and
    "n1" .. "n{segments-1}" for the junctions.  `nodes`, if given, is a list
    of segments + 1 net names used instead of ["r0", "n1", ..., "r1"].
    The body's substrate terminal is the substrate (or well) under it.
    """
    LB = _positive(segment_length, "segment_length", 0.55, 1000.0)
    if not isinstance(segments, int) or isinstance(segments, bool) or segments < 1:
        raise ValueError(f"segments must be a positive integer, got {segments!r}")
    names = ["r0"] + [f"n{k}" for k in range(1, segments)] + ["r1"]
    if nodes is not None:
        if not isinstance(nodes, (list, tuple)) or len(nodes) != segments + 1:
            raise ValueError("nodes must list segments + 1 net names")
        names = [_net(x, "node") for x in nodes]
    cell = _new_cell(layout, name)
    pins = {}
    RW = _um(R.RES_W)
    pitch = RW + _um(R.RES_SPACE)
    HEAD = 2080                           # licon 2.0 + 0.08 poly enclosure
    X1 = (segments - 1) * pitch + RW
    # implants over the whole chain
    for lay, enc in (("npc", R.RES_NPC_ENC), ("psdm", R.RES_PSDM_ENC)):
        e = _um(enc)
        box(cell, lay, -e, -HEAD - e, X1 + e, LB + HEAD + e)
    e = _um(R.RES_URPM_ENC)
    ux0, ux1 = -e, X1 + e
    if ux1 - ux0 < _um(R.URPM_WIDTH):
        grow = _down((_um(R.URPM_WIDTH) - (ux1 - ux0)) / 2 + GRID_DBU)
        ux0, ux1 = ux0 - grow, ux1 + grow
    box(cell, "urpm", ux0, -HEAD - e, ux1, LB + HEAD + e)

    heads = {}                            # (k, "top"/"bot") -> (li box, met1 box)
    for k in range(segments):
        x = k * pitch
        box(cell, "poly", x, -HEAD, x + RW, LB + HEAD)
        box(cell, "poly_res", x, 0, x + RW, LB)
        for end in ("bot", "top"):
            if end == "top":
                c0, c1 = LB, LB + 2000
                l0, l1 = LB - 80, LB + 2080
                m0, m1 = LB - 55, LB + 2050
            else:
                c0, c1 = -2000, 0
                l0, l1 = -2080, 80
                m0, m1 = -2050, 55
            box(cell, "licon", x + 80, c0, x + 80 + 190, c1)
            lb = box(cell, "li1", x, l0, x + RW, l1)
            for y in fit(l0 + 80, l1 - 80, MCON, MCON_SP):
                box(cell, "mcon", x + 90, y, x + 90 + MCON, y + MCON)
            mb = box(cell, "met1", x + 50, m0, x + 300, m1)
            heads[(k, end)] = (lb, mb)
    # series connections
    for k in range(segments - 1):
        end = "top" if k % 2 == 0 else "bot"
        la, ma = heads[(k, end)]
        lb, mb = heads[(k + 1, end)]
        if end == "top":
            box(cell, "li1", la.left, LB + 2080 - 400, lb.right, LB + 2080)
            b = box(cell, "met1", ma.left, LB + 2050 - 400, mb.right, LB + 2050)
        else:
            box(cell, "li1", la.left, -2080, lb.right, -2080 + 400)
            b = box(cell, "met1", ma.left, -2050, mb.right, -2050 + 400)
        _add(pins, names[k + 1], "met1", b)
        _add(pins, names[k + 1], "met1", ma)
        _add(pins, names[k + 1], "met1", mb)
    _add(pins, names[0], "met1", heads[(0, "bot")][1])
    last_end = "top" if (segments - 1) % 2 == 0 else "bot"
    _add(pins, names[-1], "met1", heads[(segments - 1, last_end)][1])
    return cell, pins


# --------------------------------------------------------------------------
# 3. MiM capacitor
# --------------------------------------------------------------------------

def mim(layout, name, w, l):
    """sky130_fd_pr__cap_mim_m3_1 with a capm top plate of w x l um at (0, 0).

    The met3 bottom plate encloses capm by 0.2 um and runs on for 1.5 um on
    the left (x < 0), where the pin "bottom" (met3) lies.  A via3 array joins
    capm to a met4 plate 0.195 um inside capm: pin "top" (met4).
    Keep unrelated met3 1.34 um from capm and 1.2 um from the bottom plate.
    """
    W = _positive(w, "w", 2.0, 100.0)
    H = _positive(l, "l", 2.0, 100.0)
    cell = _new_cell(layout, name)
    pins = {}
    e = _um(R.MIM_M3_ENC)
    ext = 1500
    box(cell, "capm", 0, 0, W, H)
    box(cell, "met3", -e - ext, -e, W + e, H + e)
    _add(pins, "bottom", "met3", kdb.Box(-e - ext, -e, -e, H + e))
    i = _um(R.MIM_M4_INSET)
    top = box(cell, "met4", i, i, W - i, H - i)
    cut_array(cell, "via3", i + 105, i + 105, W - i - 105, H - i - 105, 200, 200)
    _add(pins, "top", "met4", top)
    return cell, pins


# --------------------------------------------------------------------------
# 4. tap, 5. ring, 6. deep n-well island
# --------------------------------------------------------------------------

def _tap_fill(cell, tx0, ty0, tx1, ty1):
    """Contacts for one rectangle of tap (dbu): licons 0.12 inside, li1 and met1
    0.04 inside the tap, mcons 0.06 inside the met1. Returns the met1 box."""
    if cut_array(cell, "licon", tx0 + 120, ty0 + 120, tx1 - 120, ty1 - 120, LICON, LICON_SP) is None:
        raise ValueError("tap too small for a licon (0.41 um at least)")
    box(cell, "li1", tx0 + 40, ty0 + 40, tx1 - 40, ty1 - 40)
    cut_array(cell, "mcon", tx0 + 100, ty0 + 100, tx1 - 100, ty1 - 100, MCON, MCON_SP)
    return box(cell, "met1", tx0 + 40, ty0 + 40, tx1 - 40, ty1 - 40)


def tap(layout, name, kind, w, h):
    """A w x h um tap at (0, 0): "ptap" (p+ on substrate or p-well) or "ntap"
    (n+, with its own nwell 0.18 um around, at least 0.84 um wide).
    licons, li1, mcons and met1 (0.04 inside the tap): pin "tap" (met1)."""
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown tap kind {kind!r}; expected 'ptap' or 'ntap'")
    W = _positive(w, "w", 0.41)
    H = _positive(h, "h", 0.41)
    cell = _new_cell(layout, name)
    box(cell, "tap", 0, 0, W, H)
    e = _um(R.IMPLANT_ENC)
    box(cell, "psdm" if kind == "ptap" else "nsdm", -e, -e, W + e, H + e)
    if kind == "ntap":
        e = _um(R.NWELL_ENC_NTAP)
        x0, y0, x1, y1 = -e, -e, W + e, H + e
        mn = _um(R.NWELL_WIDTH)
        if x1 - x0 < mn:
            g = _down((mn - (x1 - x0)) / 2 + GRID_DBU)
            x0, x1 = x0 - g, x1 + g
        if y1 - y0 < mn:
            g = _down((mn - (y1 - y0)) / 2 + GRID_DBU)
            y0, y1 = y0 - g, y1 + g
        box(cell, "nwell", x0, y0, x1, y1)
    m = _tap_fill(cell, 0, 0, W, H)
    return cell, {"tap": [("met1", m)]}


def _frame(cell, lay, outer, hole, min_hole):
    """outer minus hole (dbu boxes) as four boxes; the whole outer box when the
    hole is narrower than min_hole."""
    ox0, oy0, ox1, oy1 = outer
    hx0, hy0, hx1, hy1 = hole
    if hx1 - hx0 < min_hole or hy1 - hy0 < min_hole:
        box(cell, lay, ox0, oy0, ox1, oy1)
        return
    box(cell, lay, ox0, oy0, ox1, hy0)
    box(cell, lay, ox0, hy1, ox1, oy1)
    box(cell, lay, ox0, hy0, hx0, hy1)
    box(cell, lay, hx1, hy0, ox1, hy1)


def _ring_into(cell, kind, IW, IH, WD, d=0):
    """Draw a tap ring (dbu) around [d, d + IW] x [d, d + IH]; returns the met1 boxes."""
    def bx(lay, x0, y0, x1, y1):
        return box(cell, lay, x0 + d, y0 + d, x1 + d, y1 + d)

    def arr(lay, x0, y0, x1, y1, size, space):
        return cut_array(cell, lay, x0 + d, y0 + d, x1 + d, y1 + d, size, space)

    sides = [  # tap box, licon box, mcon box
        ((-WD, -WD, IW + WD, 0), (-WD + 120, -WD + 120, IW + WD - 120, -120), (-WD + 100, -WD + 100, IW + WD - 100, -100)),
        ((-WD, IH, IW + WD, IH + WD), (-WD + 120, IH + 120, IW + WD - 120, IH + WD - 120), (-WD + 100, IH + 100, IW + WD - 100, IH + WD - 100)),
        ((-WD, 0, 0, IH), (-WD + 120, 50, -120, IH - 50), (-WD + 100, 90, -100, IH - 90)),
        ((IW, 0, IW + WD, IH), (IW + 120, 50, IW + WD - 120, IH - 50), (IW + 100, 90, IW + WD - 100, IH - 90)),
    ]
    for (tb, lb, mb) in sides:
        bx("tap", *tb)
        arr("licon", *lb, LICON, LICON_SP)
        arr("mcon", *mb, MCON, MCON_SP)
    mets = []
    for lay in ("li1", "met1"):
        for (x0, y0, x1, y1) in ((-WD + 40, -WD + 40, IW + WD - 40, -40), (-WD + 40, IH + 40, IW + WD - 40, IH + WD - 40),
                                 (-WD + 40, -40, -40, IH + 40), (IW + 40, -40, IW + WD - 40, IH + 40)):
            b = bx(lay, x0, y0, x1, y1)
            if lay == "met1":
                mets.append(b)
    e = _um(R.IMPLANT_ENC)
    imp = "psdm" if kind == "ptap" else "nsdm"
    _frame(cell, imp, (d - WD - e, d - WD - e, d + IW + WD + e, d + IH + WD + e),
           (d + e, d + e, d + IW - e, d + IH - e), _um(R.IMPLANT_SPACE))
    if kind == "ntap":
        e = _um(R.NWELL_ENC_NTAP)
        out = max(e, _um(R.NWELL_WIDTH) - WD - e)
        _frame(cell, "nwell", (d - WD - out, d - WD - out, d + IW + WD + out, d + IH + WD + out),
               (d + e, d + e, d + IW - e, d + IH - e), _um(R.NWELL_SPACE))
    return mets


def ring(layout, name, kind, inner_w, inner_h, width):
    """A closed tap ring around the clear area [0, inner_w] x [0, inner_h]
    (its lower-left corner at (0, 0)), `width` um wide (0.41 um at least).
    "ptap": p+ guard ring; "ntap": n+ ring in an nwell frame 0.18 um past
    both of its edges.  li1 and met1 cover the whole ring: pin "ring" (met1)."""
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown ring kind {kind!r}; expected 'ptap' or 'ntap'")
    IW = _positive(inner_w, "inner_w", 0.5)
    IH = _positive(inner_h, "inner_h", 0.5)
    WD = _positive(width, "width", 0.41)
    cell = _new_cell(layout, name)
    mets = _ring_into(cell, kind, IW, IH, WD)
    return cell, {"ring": [("met1", b) for b in mets]}


def deep_nwell_island(layout, name, inner_w, inner_h):
    """An isolated p-well [0, inner_w] x [0, inner_h] over deep n-well.

    dnwell reaches 1.03 um past the p-well on every side; an nwell frame from
    the p-well's edge out to 1.43 um (0.4 um past the dnwell) carries an
    n+ tap ring (0.18 to 1.25 um out) with li1 and met1: pin "ring" (met1).
    The caller ties it to VDD, and places nfets and a p-tap ring inside
    (p-tap 0.13 um and n-diffusion 0.34 um clear of the nwell, i.e. of the
    area's edge).  Other nwells stay 4.5 um from the dnwell (4.1 um from the
    frame's outer edge); other dnwell 6.3 um.
    """
    IW = _positive(inner_w, "inner_w", 1.0)
    IH = _positive(inner_h, "inner_h", 1.0)
    cell = _new_cell(layout, name)
    din = _um(R.NWELL_OVER_DNWELL_IN)
    dout = _um(R.NWELL_OVER_DNWELL_OUT)
    band = din + dout                                  # 1.43 um of nwell
    box(cell, "dnwell", -din, -din, IW + din, IH + din)
    e = _um(R.NWELL_ENC_NTAP)
    WD = band - 2 * e
    # the ring of n-taps around the area grown by 0.18: its nwell frame is [0, 1.43] um out
    mets = _ring_into(cell, "ntap", IW + 2 * e, IH + 2 * e, WD, d=-e)
    return cell, {"ring": [("met1", b) for b in mets]}


# --------------------------------------------------------------------------
# 7. via stack
# --------------------------------------------------------------------------

def via(layout, name, bottom, top, w, h):
    """Cut arrays joining `bottom` .. `top` (li1, met1 .. met5) over a w x h um
    area at (0, 0).  Every metal from bottom to top is drawn w x h; each cut
    array keeps its largest enclosure on all four sides.  Pins: the bottom and
    the top metal, under the net name "via"."""
    order = R.METALS
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise ValueError(f"via needs two metals from {order}, bottom below top; got {bottom!r}, {top!r}")
    W = _positive(w, "w")
    H = _positive(h, "h")
    levels = order[order.index(bottom):order.index(top) + 1]
    for lo, hi in zip(levels, levels[1:]):
        cut, size, space, e_lo, e_lo2, e_hi, e_hi2 = R.CUTS[(lo, hi)]
        enc = _um(max(e_lo, e_lo2, e_hi, e_hi2))
        if W < _um(size) + 2 * enc or H < _um(size) + 2 * enc:
            raise ValueError(f"{w} x {h} um is too small for a {cut} ({size + 2 * max(e_lo, e_lo2, e_hi, e_hi2):.3f} um at least)")
    cell = _new_cell(layout, name)
    pins = {}
    for lay in levels:
        b = box(cell, lay, 0, 0, W, H)
        if lay in (bottom, top):
            _add(pins, "via", lay, b)
    for lo, hi in zip(levels, levels[1:]):
        cut, size, space, e_lo, e_lo2, e_hi, e_hi2 = R.CUTS[(lo, hi)]
        enc = _um(max(e_lo, e_lo2, e_hi, e_hi2))
        cut_array(cell, cut, enc, enc, W - enc, H - enc, _um(size), _um(space))
    return cell, pins
