# pw_rx: the analog receiver macro
"""pw_core, pw_cmp, pw_bias and the VREF MIM placed and wired as spice/pw_rx.spice.

$PYTHON_EXE layout/pw_rx.py (make layout): build/gds/pw_rx.gds, doc/img/pw_rx.png
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import klib  # noqa: E402
import pw_bias  # noqa: E402
import pw_cmp  # noqa: E402
import pw_core  # noqa: E402
from klib import db, pcell, port, rect, via_stack  # noqa: E402
from pw_core import label, pins, place  # noqa: E402

ROOT = os.path.dirname(HERE)
W = 0.3          # signal wire
WS = 1.0         # supply wire
PITCH = 2.0      # channel track pitch
RING = 3.0       # ring width (Metal5)
RGAP = 2.0       # ring to ring
CVR = 58.0       # VREF MIM side: 5.05 pF
SIDE = 4.0       # block to its side wire


class Wires(pw_core.Router):
    """The core's Metal3 verticals, Metal4 horizontals and single-cut via stacks."""

    def vias(self, x, y, w, lo, hi):
        """A row of cuts across a supply wire w wide."""
        n = max(1, int((w - 0.2) // 0.65))
        for k in range(n):
            self.via(x - (n - 1) * 0.325 + k * 0.65, y, lo, hi)

    def lv(self, x1, y1, y2, x2, w=W):
        """From (x1, y1) up or down on Metal3 to y2, then on Metal4 to x2."""
        self.v(x1, y1, y2, w)
        self.via(x1, y2)
        self.h(y2, x1, x2, w)


def centre(p):
    metal, b = p
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


def mim(cell, x, y):
    """The VREF MIM at (x, y): (TopMetal1 top plate box, Metal5 bottom plate box)."""
    inst = pcell(cell.layout(), cell, "cmim", {"w": f"{CVR}u", "l": f"{CVR}u"}, x, y)
    ly = cell.layout()
    sub = inst.cell
    tm = [(inst.trans * s.bbox()).to_dtype(0.001) for s in sub.shapes(klib.layer(ly, "TopMetal1")).each()]
    m5 = [(inst.trans * s.bbox()).to_dtype(0.001) for s in sub.shapes(klib.layer(ly, "Metal5")).each()]
    return tm[0], m5[0]


def draw(layout):
    top = layout.create_cell("pw_rx")
    core, cmp_, bias = pw_core.draw(layout), pw_cmp.draw(layout), pw_bias.draw(layout)
    cb, pb, bb = core.dbbox(), cmp_.dbbox(), bias.dbbox()
    w = Wires(top)

    # ---- placement: core at the origin; bias left of it, turned so that its
    # ports face the core; comparator and MIM above; RF inputs short to the edge
    t_core, kb = place(top, core, 0.0, 0.0)
    c = pins(core, t_core)
    gap_nets = ("VCT", "IB1", "IBD", "IB2", "VREF", "VSS", "VDD")
    x_t = {n: kb.left - 2.0 - i * PITCH for i, n in enumerate(gap_nets)}      # gap tracks
    r270 = db.Trans(3, False, 0, 0)                                            # top edge -> right
    t_bias, kbias = place(top, bias, min(x_t.values()) - 3.0 - bb.height(), kb.bottom, r270)
    b = pins(bias, t_bias)
    bot_nets = ("VCT", "IB1", "IBD", "VSS", "VDD")
    tracks_b = {n: kb.bottom - 2.0 - i * PITCH for i, n in enumerate(bot_nets)}
    # top channel
    tracks_t = {n: kb.top + 2.0 + i * PITCH for i, n in enumerate(("IB2", "VREF", "BB", "VSS"))}
    y_cmp = kb.top + 2.0 + 4 * PITCH + 1.0
    x_vref = centre(c["VREF"])[0]
    x_cmp = x_vref + 20.0
    t_cmp, kc = place(top, cmp_, x_cmp, y_cmp)
    p = pins(cmp_, t_cmp)
    tp, bp = mim(top, kbias.left + 2.0, kbias.top + 12.0)        # above the bias

    # ---- bias to core: port -> Metal4 to its gap track -> Metal3 down (or up)
    # to its channel track -> Metal4 to the core's port -> Metal3 into it
    def out(net):
        x, y = centre(b[net])
        if b[net][0] != "Metal4":
            w.via(x, y, b[net][0], "Metal4")
        w.h(y, x, x_t[net])
        w.via(x_t[net], y)
        return y

    for net in ("VCT", "IB1", "IBD"):
        y = out(net)
        w.v(x_t[net], y, tracks_b[net])
        w.via(x_t[net], tracks_b[net])
        xc, yc = centre(c[net])
        w.h(tracks_b[net], x_t[net], xc)
        w.via(xc, tracks_b[net])
        w.v(xc, yc, tracks_b[net])
    for net in ("IB2", "VREF"):
        y = out(net)
        w.v(x_t[net], y, tracks_t[net])
        w.via(x_t[net], tracks_t[net])
        xc, yc = centre(c[net])
        w.h(tracks_t[net], x_t[net], xc)
        w.via(xc, tracks_t[net])
        w.v(xc, yc, tracks_t[net])

    # ---- rings: VSS inner, VDD outer (Metal5), around everything
    x1 = kbias.left - 4.0
    x2 = kb.right + 6.0
    y1 = min(tracks_b.values()) - 2.0
    y2 = max(kc.top, tp.top, bp.top) + 4.0
    ring = {"VSS": (x1 - RING, y1 - RING, x2 + RING, y2 + RING)}
    o = RING + RGAP
    ring["VDD"] = (x1 - o - RING, y1 - o - RING, x2 + o + RING, y2 + o + RING)

    def draw_ring(net, box):
        rx1, ry1, rx2, ry2 = box
        for s in ((rx1, ry1, rx2, ry1 + RING), (rx1, ry2 - RING, rx2, ry2),
                  (rx1, ry1, rx1 + RING, ry2), (rx2 - RING, ry1, rx2, ry2)):
            rect(top, "Metal5", *s)
        # the pin: the ring's left side
        rect(top, "Metal5", rx1, ry1 + RING, rx1 + RING, ry2 - RING, klib.PIN)
        label(top, net, "Metal5", rx1 + RING / 2, (ry1 + ry2) / 2)

    for net, box in ring.items():
        draw_ring(net, box)
    x_ring = {n: ring[n][0] + RING / 2 for n in ring}
    y_ring_top = {n: ring[n][3] - RING / 2 for n in ring}

    # supplies of the core and the bias: bottom tracks to the rings' left sides
    for net in ("VDD", "VSS"):
        y = out(net)
        w.v(x_t[net], y, tracks_b[net])
        w.via(x_t[net], tracks_b[net])
        xc, yc = centre(c[net])
        w.v(xc, yc, tracks_b[net], WS)
        w.vias(xc, tracks_b[net], WS, "Metal3", "Metal4")
        w.h(tracks_b[net], x_ring[net], xc, WS)
        w.vias(x_ring[net], tracks_b[net], RING, "Metal4", "Metal5")

    # ---- comparator: INP = VREF, INN = BB, CLK and DOUT to the top edge
    y_top_edge = ring["VDD"][3] + 1.0
    xi, yi = centre(p["INP"])
    xv = kc.left - SIDE
    w.h(tracks_t["VREF"], x_vref, xv)
    w.via(xv, tracks_t["VREF"])
    w.v(xv, tracks_t["VREF"], yi)
    w.via(xv, yi)
    w.h(yi, xv, xi)
    w.via(xi, yi, "Metal3", "Metal4")
    xn, yn = centre(p["INN"])
    xbb = kc.right + SIDE
    xc, yc = centre(c["BB"])
    w.lv(xc, yc, tracks_t["BB"], xbb)
    w.via(xbb, tracks_t["BB"])
    w.v(xbb, tracks_t["BB"], yn)
    w.via(xbb, yn)
    w.h(yn, xbb, xn)
    w.via(xn, yn, "Metal3", "Metal4")
    for name, net, xo in (("CLK", "CLK", kc.left - SIDE / 2), ("OUT", "DOUT", kc.right + SIDE / 2)):
        x, y = centre(p[name])
        w.via(x, y, "Metal3", "Metal4")
        w.h(y, x, xo)
        w.via(xo, y)
        w.v(xo, y, y_top_edge - 0.5)
        port(top, net, "Metal3", xo - W / 2, y_top_edge - 0.5, xo + W / 2, y_top_edge)
    # comparator supplies: VDD up to the outer ring, VSS down to a track and left to the inner ring
    x, y = centre(p["VDD"])
    w.v(x, y, y_ring_top["VDD"], WS)
    w.vias(x, y_ring_top["VDD"], WS, "Metal3", "Metal5")
    x, y = centre(p["VSS"])
    w.v(x, y, tracks_t["VSS"], WS)
    w.vias(x, tracks_t["VSS"], WS, "Metal3", "Metal4")
    w.h(tracks_t["VSS"], x_ring["VSS"], x, WS)
    w.vias(x_ring["VSS"], tracks_t["VSS"], RING, "Metal4", "Metal5")

    # ---- VREF MIM: top plate to VREF's gap track by an island right of it;
    # bottom plate to the VSS ring
    yi = tp.bottom + 3.0
    isl = (tp.right + 1.0, yi - 1.0, tp.right + 3.0, yi + 1.0)
    via_stack(top, "Metal3", "TopMetal1", *isl)
    rect(top, "TopMetal1", tp.right - 1.5, isl[1], isl[2], isl[3])
    xi = (isl[0] + isl[2]) / 2
    w.h(yi, xi, x_t["VREF"])
    w.via(x_t["VREF"], yi)
    rect(top, "Metal5", x_ring["VSS"] - RING / 2, bp.bottom + 2.0, bp.left + 0.5, bp.bottom + 6.0)

    # ---- RF inputs and VCT: straight down to the bottom edge
    y_bot_edge = ring["VDD"][1] - 1.0
    for name in ("RFP", "RFN"):
        metal, bx = c[name]
        x, y = centre(c[name])
        w.v(x, y, y_bot_edge + 0.5, W, metal)
        port(top, name, metal, x - W / 2, y_bot_edge, x + W / 2, y_bot_edge + 0.5)
    x, y = centre(c["VCT"])
    w.v(x, y, y_bot_edge + 0.5)
    port(top, "VCT", "Metal3", x - W / 2, y_bot_edge, x + W / 2, y_bot_edge + 0.5)

    rect(top, "prBoundary", ring["VDD"][0] - 1.0, y_bot_edge, ring["VDD"][2] + 1.0, y_top_edge)
    return top


if __name__ == "__main__":
    ly = klib.new_layout()
    klib.finish(ly, draw(ly), "pw_rx", ROOT, extra=[("Metal5", 0x806020, 5)])
