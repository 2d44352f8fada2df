# ---------------------------------------------------------------------------
# devtest_layout.py   One of every device generator, wired for signoff
# ---------------------------------------------------------------------------

# Writes build/devtest/devtest.gds, its schematic and a scratch configuration;
# run from the project's root, then signoff run build/devtest/devtest.toml
# --only drc,lvs,pex.

import os
import sys

import klayout.db as kdb

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from hoatzin.layout import devices as D  # noqa: E402
from hoatzin.layout import layers as R  # noqa: E402

OUT = os.path.join(ROOT, "build", "devtest")


def um(v):
    return int(round(v * 1000))


class Top:
    def __init__(self):
        self.ly = kdb.Layout()
        self.ly.dbu = R.DBU
        self.cell = self.ly.create_cell("devtest")
        self.n = 0

    def place(self, made, x, y):
        cell, pins = made
        t = kdb.Trans(um(x), um(y))
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), t))
        return {net: [(lay, b.transformed(t)) for lay, b in boxes] for net, boxes in pins.items()}

    def rect(self, layer, b):
        self.cell.shapes(D.layer_index(self.ly, layer)).insert(b)

    def wire(self, layer, x0, y0, x1, y1):
        """A rectangle in dbu."""
        self.rect(layer, kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def via12(self, cx, cy):
        """A via1 (met1 + met2 pads 0.32 um) centred at (cx, cy) dbu."""
        self.n += 1
        made = D.via(self.ly, f"v12_{self.n}", "met1", "met2", 0.32, 0.32)
        self.cell.insert(kdb.CellInstArray(made[0].cell_index(), kdb.Trans(int(cx) - 160, int(cy) - 160)))

    def label(self, layer, text, b):
        c = b.center()
        self.cell.shapes(self.ly.layer(*R.LABELS[layer])).insert(kdb.Text(text, c.x, c.y))


def first(pins, net, layer="met1"):
    return [b for lay, b in pins[net] if lay == layer]


def build():
    T = Top()
    ly = T.ly

    # ---- VSS: a ptap bus under the nfets, 0.5 um tall at y = -2.0
    bus = T.place(D.tap(ly, "ptap_bus", "ptap", 34.0, 0.5), 0, -2.0)["tap"][0][1]
    T.label("met1", "VSS", bus)

    def down_to_bus(b):
        T.wire("met1", b.left, bus.top - 100, b.right, b.bottom + 10)

    # ---- (1) nfet row: 3 fingers w=2 l=1, dummies at both ends
    a = T.place(D.mos_row(ly, "nrow", "nfet", 2.0, 1.0, ["VSS", "NA_G", "NA_G", "NA_G", "VSS"],
                          ["VSS", "VSS", "NA_D", "VSS", "NA_D", "VSS"]), 0, 0)
    g = first(a, "NA_G")
    T.wire("met1", g[0].left, g[0].bottom, g[-1].right, g[0].top)
    T.label("met1", "NA_G", g[0])
    vss = sorted(first(a, "VSS"), key=lambda b: (b.left, b.bottom))
    stripes = [b for b in vss if b.bottom < um(2.0)]
    pads = [b for b in vss if b.bottom >= um(2.0)]
    for s in stripes:
        down_to_bus(s)
    # dummy gates to their outer VSS stripes
    s0, s1 = stripes[0], stripes[1]
    T.wire("met1", s0.left, s0.top - 200, s1.right, pads[0].top)
    s5 = stripes[-1]
    T.wire("met1", pads[-1].left, s5.top - 200, s5.right, pads[-1].top)
    d = sorted(first(a, "NA_D"), key=lambda b: b.left)
    for s in d:
        T.via12(s.center().x, s.bottom + 250)
    T.wire("met2", d[0].center().x - 160, d[0].bottom + 90, d[-1].center().x + 160, d[0].bottom + 410)
    T.label("met1", "NA_D", d[0])

    # ---- (2) nfet w=14 l=5, one finger
    b2 = T.place(D.mos_row(ly, "nbig", "nfet", 14.0, 5.0, ["NB_G"], ["VSS", "NB_D"]), 9.0, 0)
    down_to_bus(first(b2, "VSS")[0])
    T.label("met1", "NB_G", first(b2, "NB_G")[0])
    T.label("met1", "NB_D", first(b2, "NB_D")[0])
    # a p-tap column beside it, for the 15 um latch-up reach
    col = T.place(D.tap(ly, "ptap_col", "ptap", 0.5, 15.0), 15.1, -0.85)["tap"][0][1]
    T.wire("met1", col.left, bus.top - 100, col.right, col.bottom + 100)

    # ---- (3) nfet w=0.84 l=0.42
    c = T.place(D.mos_row(ly, "nsmall", "nfet", 0.84, 0.42, ["NC_G"], ["VSS", "NC_D"]), 17.0, 0)
    down_to_bus(first(c, "VSS")[0])
    T.label("met1", "NC_G", first(c, "NC_G")[0])
    T.label("met1", "NC_D", first(c, "NC_D")[0])

    # ---- (4) ptap guard ring around an nfet
    rx, ry = 20.5, 0.5
    rg = T.place(D.ring(ly, "pring", "ptap", 2.4, 3.0, 0.5), rx, ry)["ring"]
    T.wire("met1", um(rx), bus.top - 100, um(rx + 0.5), um(ry) - 200)
    dd = T.place(D.mos_row(ly, "nguard", "nfet", 1.0, 0.5, ["ND_G"], ["VSS", "ND_D"]), rx + 0.65, ry + 0.65)
    s = first(dd, "VSS")[0]
    T.wire("met1", s.left, um(ry) - 100, s.right, s.bottom + 10)
    T.label("met1", "ND_G", first(dd, "ND_G")[0])
    T.label("met1", "ND_D", first(dd, "ND_D")[0])

    # ---- (5) deep n-well island: p-tap ring (VSS) and an nfet inside, n-tap ring (VDD)
    ix, iy = 26.5, 1.0
    isl = T.place(D.deep_nwell_island(ly, "island", 4.0, 4.6), ix, iy)["ring"]
    pr = T.place(D.ring(ly, "iring", "ptap", 2.4, 3.0, 0.5), ix + 0.8, iy + 0.8)["ring"]
    de = T.place(D.mos_row(ly, "nisland", "nfet", 1.0, 0.5, ["NE_G"], ["VSS", "NE_D"]), ix + 0.8 + 0.65, iy + 0.8 + 0.65)
    s = first(de, "VSS")[0]
    T.wire("met1", s.left, um(iy + 0.8) - 100, s.right, s.bottom + 10)
    T.label("met1", "NE_G", first(de, "NE_G")[0])
    T.label("met1", "NE_D", first(de, "NE_D")[0])
    # inner p-tap ring to the VSS bus over the n-tap ring, in met2
    vx = um(ix + 0.8 + 0.3)
    vy = um(iy + 0.8 - 0.25)
    T.via12(vx, vy)
    T.via12(vx, (bus.top + bus.bottom) // 2)
    T.wire("met2", vx - 160, (bus.top + bus.bottom) // 2 - 160, vx + 160, vy + 160)

    # ---- (6) xhigh_po: 6 segments of 15 um, a tap at n3
    r = T.place(D.xhigh_po(ly, "rchain", 15.0, 6), 35.0, 3.5)
    T.label("met1", "RA", first(r, "r0")[0])
    T.label("met1", "RB", first(r, "r1")[0])
    T.label("met1", "RT", first(r, "n3")[0])

    # ---- (7) MiM 20 x 20
    m = T.place(D.mim(ly, "cmim", 20.0, 20.0), 44.0, 2.0)
    T.label("met4", "CT", m["top"][0][1])
    T.label("met3", "CB", m["bottom"][0][1])

    # ---- (8) pfets over one nwell with an n-tap bus (VDD)
    py = 25.0
    nb = T.place(D.tap(ly, "ntap_bus", "ntap", 41.0, 0.5), 0, py - 1.5)["tap"][0][1]
    T.wire("nwell", um(-0.5), um(py - 2.0), um(41.5), um(py + 4.5))
    T.label("met1", "VDD", nb)
    p = T.place(D.mos_row(ly, "prow", "pfet", 3.0, 4.0, ["PG"] * 4, ["VDD", "PA", "VDD", "PB", "VDD"]), 0, py)
    g = sorted(first(p, "PG"), key=lambda b: b.left)
    T.wire("met1", g[0].left, g[0].bottom, g[-1].right, g[0].top)
    T.label("met1", "PG", g[0])
    for s in first(p, "VDD"):
        T.wire("met1", s.left, nb.top - 100, s.right, s.bottom + 10)
    T.label("met1", "PA", first(p, "PA")[0])
    T.label("met1", "PB", first(p, "PB")[0])
    q = T.place(D.mos_row(ly, "plong", "pfet", 0.42, 20.0, ["QG"], ["VDD", "QD"]), 19.0, py)
    s = first(q, "VDD")[0]
    T.wire("met1", s.left, nb.top - 100, s.right, s.bottom + 10)
    T.label("met1", "QG", first(q, "QG")[0])
    T.label("met1", "QD", first(q, "QD")[0])
    # island's n-tap ring to VDD, in met2
    top_side = max(isl, key=lambda x: (x[1].top, x[1].width()))[1]
    wx = um(ix + 2.0)
    wy = (top_side.top + top_side.bottom) // 2 if top_side.height() < um(2) else top_side.top - 300
    T.via12(wx, wy)
    T.via12(wx, (nb.top + nb.bottom) // 2)
    T.wire("met2", wx - 160, wy - 160, wx + 160, (nb.top + nb.bottom) // 2 + 160)
    return T


SPICE = """* devtest: one of each hoatzin device generator (hand-written)
.subckt devtest VSS VDD NA_G NA_D NB_G NB_D NC_G NC_D ND_G ND_D NE_G NE_D RA RT RB CT CB PG PA PB QG QD
* (1) 3 fingers w=2 l=1, plus the right dummy (its drain side is NA_D); the left dummy is shorted
XMA NA_D NA_G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=3
XMAD NA_D VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
* (2)
XMB NB_D NB_G VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=5
* (3)
XMC NC_D NC_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.42
* (4) in a p-tap guard ring
XMD ND_D ND_G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
* (5) in the deep n-well island, its p-well tied to VSS
XME NE_D NE_G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
* (6) six 15 um segments, tap after the third
XR1 RA r1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
XR3 r2 RT VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
XR4 RT r4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
XR5 r4 r5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
XR6 r5 RB VSS sky130_fd_pr__res_xhigh_po_0p35 l=15
* (7)
XC1 CT CB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* (8) interdigitated pfets (A and B) and a long one
XPA PA PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=2
XPB PB PG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 m=2
XQ QD QG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20
.ends devtest
"""

TOML = """# scratch signoff config for the device generators (tests/cases/devtest_layout.py)
include = "signoff/tsense.limits.toml"
name = "devtest"

[[cell]]
name = "devtest"
layout = "build/devtest/devtest.gds"
schematic = "build/devtest/devtest.spice"
"""


def main():
    os.makedirs(OUT, exist_ok=True)
    T = build()
    T.ly.write(os.path.join(OUT, "devtest.gds"))
    with open(os.path.join(OUT, "devtest.spice"), "w") as f:
        f.write(SPICE)
    with open(os.path.join(OUT, "devtest.toml"), "w") as f:
        f.write(TOML)
    print("wrote", os.path.join(OUT, "devtest.gds"))


if __name__ == "__main__":
    main()
