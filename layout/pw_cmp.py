# pw_cmp layout: StrongARM comparator
"""The comparator drawn as spice/pw_cmp.spice, under its two input capacitors.

$PYTHON_EXE layout/pw_cmp.py (make layout): build/gds/pw_cmp.gds, doc/img/pw_cmp.png
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import klib  # noqa: E402
from klib import db, pcell, port, rect, snap, via_stack  # noqa: E402

AREA_MAX = 2000.0   # um2 (architecture, comparator and bias drawn)
XG = 7.6            # GP's and GN's exits from the axis, beyond the pair

# cell: two cap_cmim side by side; everything else under their VSS plates
CAP = 25.8          # MIM side (1 pF)
CGAP = 0.6          # between the two Metal5 plates
CY = 2.1            # MIM's lower edge: the plates' tabs below it
W = 2 * (CAP + 1.2) + CGAP   # inner box of the ptap ring
H = CY + CAP + 0.7
AX = W / 2          # the pair's axis: left half mirrors right half
E = 0.46            # ring and its pSD beyond the inner box

TP = 0.7            # track pitch
GS = 1.0            # gate stub beside its landing strip: little coupling to the drain
YN = 1.3            # NMOS row: Activ's lower edge
NTRK = 13           # channel tracks
Y0 = YN + 1.0 + 0.55            # lowest track's centre
YP = Y0 + (NTRK - 1) * TP + 1.0  # PMOS row: Activ's lower edge

# resistors: 3 x rppd 0.5u x 26.33u in series (79u) at each side; INP, INN
# end below, GP, GN end above
RSEG, RL, RPITCH, RX, RY = 3, 26.33, 1.5, 0.8, 1.2


def label(cell, name, metal, x, y):
    """A net's name on its metal (text purpose), no pin."""
    t = db.Text(name, db.Trans(klib.um(x), klib.um(y)))
    t.size = 200
    cell.shapes(klib.layer(cell.layout(), metal, klib.TEXT)).insert(t)


MIRROR = {"P": "Q", "Q": "P", "X": "Y", "Y": "X", "QL": "QB", "QB": "QL", "NA": "NB", "NB": "NA"}


def cut(cell, name, x, y):
    """One 0.19 um via cut centred at (x, y)."""
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Router:
    """Pins on M1 reach the channel by M2 stubs, the NMOS row's from below,
    the PMOS row's from above; one M3 track a net between them. A PMOS stub
    that would meet an NMOS stub of another net drops on M4 instead."""

    def __init__(self, cell):
        self.c = cell
        self.stubs = []     # (x, net, side, y of the pin's via)
        self.m4 = set()     # (x, net) of stubs on M4

    def pin(self, net, x, y, side, m4=False):
        """A pin at (x, y) on M1 already drawn; side 'N' (stub up) or 'P' (stub down); m4: on M4."""
        cut(self.c, "Via1", x, y)
        self.stubs.append((snap(x), net, side, y))
        if m4:
            self.m4.add((snap(x), net))

    def tracks(self, order):
        """Stubs and tracks; order: nets bottom-up."""
        c = self.c
        ys = {net: snap(Y0 + k * TP) for k, net in enumerate(order) if net}
        assert len(order) <= NTRK, "more nets than tracks"
        for a, (xa, na, sa, _) in enumerate(self.stubs):
            for xb, nb, sb, _ in self.stubs[a + 1:]:
                if sa == sb and na != nb and abs(xa - xb) < 0.5:
                    raise AssertionError(f"stubs {na}@{xa} and {nb}@{xb} too close")

        def reach(net, side):
            # a mirrored net's stubs reach as far as its partner's track
            yt, ym = ys[net], ys[MIRROR.get(net, net)]
            return max(yt, ym) if side == "N" else min(yt, ym)
        keys = {(x, net, side) for x, net, side, _ in self.stubs}

        def mirrored(x, net, side):
            return (snap(2 * AX - x), MIRROR.get(net, net), side) in keys

        def end(x, net, side):   # P, Q: the pair's strips are matched, not mirrored
            return reach(net, side) if mirrored(x, net, side) or net in ("P", "Q") else ys[net]

        def meets(x, net, side):
            ye = end(x, net, side)
            return side == "P" and any(sn == "N" and abs(xn - x) < 0.5 and end(xn, nn, sn) > ye - 0.6
                                       for xn, nn, sn, _ in self.stubs)
        # a jumper's mirror image is a jumper too
        m4 = {(x, net) for x, net, side, _ in self.stubs if meets(x, net, side)}
        m4 |= {(snap(2 * AX - x), MIRROR.get(net, net)) for x, net in m4} | self.m4
        span, vias = {}, {}
        for x, net, side, y in self.stubs:
            yt, ye = ys[net], end(x, net, side)
            metal = "Metal4" if side == "P" and (x, net) in m4 else "Metal2"
            if metal == "Metal2":
                rect(c, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
            else:   # M2, M3 pads 0.29 x 0.5 (minimum area), M4 pad
                for m in ("Metal2", "Metal3"):
                    rect(c, m, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
                cut(c, "Via2", x, y)
                cut(c, "Via3", x, y)
            rect(c, metal, x - 0.145, min(y, ye) - 0.145, x + 0.145, max(y, ye) + 0.145)
            via = "Via2" if metal == "Metal2" else "Via3"
            if all(abs(x - v) >= 0.5 for v in vias.get((net, via), [])):   # overlapping stubs share a via
                cut(c, via, x, yt)
                rect(c, "Metal3", x - 0.145, yt - 0.145, x + 0.145, yt + 0.145)
                vias.setdefault((net, via), []).append(x)
            lo, hi = span.get(net, (x, x))
            span[net] = (min(lo, x), max(hi, x))
        # mirrored nets get mirrored tracks, TAIL one symmetric about the axis
        for a, b in (("P", "Q"), ("X", "Y"), ("QL", "QB"), ("NA", "NB"), ("TAIL", "TAIL")):
            lo = min(span[a][0], 2 * AX - span[b][1])
            hi = max(span[a][1], 2 * AX - span[b][0])
            span[a] = (lo, hi)
            span[b] = (snap(2 * AX - hi), snap(2 * AX - lo))
        for net, (lo, hi) in span.items():
            rect(c, "Metal3", lo - 0.145, ys[net] - 0.145, hi + 0.145, ys[net] + 0.145)
        return ys, span


class Dev:
    """One single-finger MOS PCell; strips 'out' and 'in', gate landed over 'in'.

    half -1: left of the axis ('in' is the right strip), +1: right (mirrored).
    Rails (VSS, VDD) leave the outer strip on Metal1 away from the channel.
    """

    def __init__(self, kind, w, l, out, gate, inn, half):
        self.kind, self.w, self.l = kind, w, l
        self.out, self.gate, self.inn, self.half = out, gate, inn, half
        self.width = 0.68 + l              # Activ
        self.foot = self.width + GS + 0.6   # to the next device inwards (gate stub between)

    def draw(self, c, r, x, y, rail_y):
        """x: Activ's left edge; y: its lower edge; rail_y: Metal1 rail's near edge."""
        l, w = self.l, self.w
        pcell(c.layout(), c, self.kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x, y)
        sl, sr = snap(x + 0.15), snap(x + 0.53 + l)   # strip centres
        gl, gr = x + 0.34, x + 0.34 + l                # gate poly
        si, so = (sr, sl) if self.half < 0 else (sl, sr)
        xg = snap(si + GS * (1 if self.half < 0 else -1))   # gate stub
        nm = self.kind == "nmos"
        side = "N" if nm else "P"
        t = y + w
        # gate landing: away from the channel (NMOS below, PMOS above)
        if nm:
            p1, p2 = y - 0.485, y - 0.185
            m1, m2 = y - 0.48, y - 0.19
            rect(c, "GatPoly", gl, p1, gr, y)
        else:
            p1, p2 = t + 0.185, t + 0.485
            m1, m2 = t + 0.19, t + 0.48
            rect(c, "GatPoly", gl, t, gr, p2)
        rect(c, "GatPoly", min(gl, si - 0.15), p1, max(gr, si + 0.15), p2)
        ym = (m1 + m2) / 2
        rect(c, "Cont", si - 0.08, ym - 0.08, si + 0.08, ym + 0.08)
        rect(c, "Metal1", min(si - 0.15, xg - 0.145), m1, max(si + 0.15, xg + 0.145), m2)
        r.pin(self.gate, xg, ym, side)
        # strips: a via at the channel's end, or a Metal1 rail
        vy = (t - 0.15) if nm else (y + 0.15)
        for s, net in ((si, self.inn), (so, self.out)):
            if net in ("VSS", "VDD"):
                if nm:
                    rect(c, "Metal1", s - 0.08, rail_y, s + 0.08, y)
                else:
                    rect(c, "Metal1", s - 0.08, t, s + 0.08, rail_y)
            else:
                rect(c, "Metal1", s - 0.155, vy - 0.15, s + 0.155, vy + 0.15)
                r.pin(net, s, vy, side)
        return xg


def row(c, r, devs, inner_edge, y, rail_y):
    """Place a half row from the axis outwards; inner_edge: distance of the innermost Activ from AX."""
    d = inner_edge
    xs = []
    for dev in devs:
        if dev.half < 0:
            x = AX - d - dev.width
        else:
            x = AX + d
        dev.draw(c, r, snap(x), y, rail_y)
        xs.append(snap(x))
        d += dev.foot
    return xs


def pair(c, r, y):
    """Input pair, one PCell of 10 fingers 0.5u x 1u, centred on the axis.

    dummy A A B B B B A A dummy; A = M1 (GP, P), B = M2 (GN, Q); gates on top;
    strips T T P T Q T Q T P T T; dummies wholly on TAIL (gate = source = drain).
    """
    l, p = 1.0, 1.38
    x = snap(AX - (0.15 + 5 * p))          # strip 5 on the axis
    pcell(c.layout(), c, "pmos", {"w": "5u", "l": "1u", "ng": "10"}, x, y)

    def s(i):
        return snap(x + 0.15 + i * p)

    def g(i):
        return snap(x + 0.34 + i * p + l / 2)
    t = y + 0.5
    nets = ["TAIL", "TAIL", "P", "TAIL", "Q", "TAIL", "Q", "TAIL", "P", "TAIL", "TAIL"]
    for i, net in enumerate(nets):
        rect(c, "Metal1", s(i) - 0.155, y, s(i) + 0.155, y + 0.3)
        r.pin(net, s(i), y + 0.15, "P", m4=True)   # all alike: P and Q strips see the same

    def contact(i, top):
        """Poly beyond the channel to a contact: GP's above, GN's below."""
        gx = x + 0.34 + i * p
        if top:
            rect(c, "GatPoly", gx, t, gx + l, t + 0.485)
            ym = t + 0.335
        else:
            rect(c, "GatPoly", gx, y - 0.485, gx + l, y)
            ym = y - 0.335
        rect(c, "Cont", g(i) - 0.08, ym - 0.08, g(i) + 0.08, ym + 0.08)
        return ym
    # straps over all eight fingers, GP above, GN below: P and Q strips see
    # both alike; GP leaves at the left end, GN at the right (XG from the axis)
    for i in (1, 2, 7, 8):
        ym = contact(i, True)
    gp = (ym - 0.145, ym + 0.145)
    rect(c, "Metal1", AX - XG - 0.2, gp[0], g(8) + 0.15, gp[1])
    for i in (3, 4, 5, 6):
        ym = contact(i, False)
    gn = (ym - 0.145, ym + 0.145)
    rect(c, "Metal1", g(1) - 0.15, gn[0], AX + XG + 0.2, gn[1])
    # dummies: gate to the outer strip (TAIL), away from the strap's exit
    for i, si, top, yy in ((0, 0, False, gn), (9, 10, True, gp)):
        contact(i, top)
        rect(c, "Metal1", min(s(si) - 0.08, g(i) - 0.15), yy[0], max(s(si) + 0.08, g(i) + 0.15), yy[1])
        rect(c, "Metal1", s(si) - 0.08, min(y, yy[0]), s(si) + 0.08, max(y + 0.5, yy[1]))
    return s, g, gp, gn


def draw(layout):
    c = layout.create_cell("pw_cmp")
    r = Router(c)
    L, R = -1, 1

    # ---- NMOS row (bottom): resets, regeneration pair, NOR and inverter pull-downs
    # axis outwards; left (P, X side) mirrors right (Q, Y side)
    nl = [Dev("nmos", 1.0, 0.5, "VSS", "Y", "X", L),       # M5
          Dev("nmos", 0.3, 0.13, "VSS", "CLKB", "X", L),   # MR3
          Dev("nmos", 0.3, 0.13, "VSS", "CLKB", "P", L),   # MR1
          Dev("nmos", 0.3, 0.13, "VSS", "X", "QL", L),     # NA1
          Dev("nmos", 0.3, 0.13, "VSS", "QB", "QL", L),    # NA2
          Dev("nmos", 0.3, 0.13, "VSS", "CLK", "CLKB", L)]  # MCN
    nr = [Dev("nmos", 1.0, 0.5, "VSS", "X", "Y", R),       # M6
          Dev("nmos", 0.3, 0.13, "VSS", "CLKB", "Y", R),   # MR4
          Dev("nmos", 0.3, 0.13, "VSS", "CLKB", "Q", R),   # MR2
          Dev("nmos", 0.3, 0.13, "VSS", "Y", "QB", R),     # NB1
          Dev("nmos", 0.3, 0.13, "VSS", "QL", "QB", R),    # NB2
          Dev("nmos", 0.3, 0.13, "VSS", "QB", "OUT", R)]   # MON
    row(c, r, nl, 1.54, YN, 0.0)
    row(c, r, nr, 1.54, YN, 0.0)

    # ---- PMOS row (top): the pair on the axis, latch PMOS beside it, logic outside
    s, g, gp, gn = pair(c, r, YP)
    yt = snap(YP + 1.85)          # ntap ring's lower edge (top side)
    pedge = 5 * 1.38 + 0.15 + 2.25
    pl = [Dev("pmos", 1.0, 0.5, "X", "Y", "P", L),         # M3
          Dev("pmos", 0.6, 0.13, "NA", "QB", "QL", L),     # PA2
          Dev("pmos", 0.6, 0.13, "VDD", "X", "NA", L),     # PA1
          Dev("pmos", 0.4, 1.0, "VDD", "CLKB", "TAIL", L)]   # MT
    pr = [Dev("pmos", 1.0, 0.5, "Y", "X", "Q", R),         # M4
          Dev("pmos", 0.6, 0.13, "NB", "QL", "QB", R),     # PB2
          Dev("pmos", 0.6, 0.13, "VDD", "Y", "NB", R),     # PB1
          Dev("pmos", 0.6, 0.13, "VDD", "QB", "OUT", R),   # MOP
          Dev("pmos", 0.6, 0.13, "VDD", "CLK", "CLKB", R)]  # MCP
    xl = row(c, r, pl, pedge, YP, yt)
    xr = row(c, r, pr, pedge, YP, yt)
    x2 = max(x + d.width for x, d in zip(xr, pr)) + 1.0
    x1 = AX - (x2 - AX)
    klib.guard_ring(c, "ntap", x1, YP - 0.75, x2, yt, well=True)

    # ---- channel: one M3 track a net, bottom up
    # the latch's nets stacked symmetrically about P-Q, so P and Q (X and
    # Y) see mirrored neighbours
    order = ["OUT", "CLK", "CLKB", "NA", "QL", "X", "P", "Q", "Y", "QB", "NB", "", "TAIL"]
    ys, span = r.tracks(order)
    for net in ("P", "Q", "X", "Y", "TAIL", "CLKB", "QL", "QB", "NA", "NB"):
        lo, hi = span[net]
        label(c, net, "Metal3", (lo + hi) / 2, ys[net])

    # ---- input RC at each side: INP -> GP (left), INN -> GN (right)
    hb = (RY - 0.43, RY - 0.13)
    ht = (RY + RL + 0.13, RY + RL + 0.43)
    heads = {}
    for side, (pin_net, g_net) in ((L, ("INP", "GP")), (R, ("INN", "GN"))):
        xs = [RX + k * RPITCH if side < 0 else W - RX - 0.5 - k * RPITCH for k in range(RSEG)]
        for xk in xs:
            pcell(layout, c, "rppd", {"w": "0.5u", "l": f"{RL:g}u", "b": "0"}, xk, RY)
        for k in range(RSEG - 1):
            h = ht if k % 2 == 0 else hb
            a, b = sorted((xs[k], xs[k + 1]))
            rect(c, "Metal1", a + 0.02, h[0], b + 0.48, h[1])
        heads[pin_net] = xs[0] + 0.25
        heads[g_net] = xs[-1] + 0.25
    py = (hb[0] - 0.1, hb[1])      # head pads, 0.4 tall
    # INP, INN: Metal3 to the edges
    for net, side in (("INP", L), ("INN", R)):
        hx = heads[net]
        via_stack(c, "Metal1", "Metal3", hx - 0.23, py[0], hx + 0.23, py[1])
        if side < 0:
            rect(c, "Metal3", -E, py[0], hx + 0.23, py[1])
            port(c, net, "Metal3", -E, py[0], -E + 0.5, py[1])
        else:
            rect(c, "Metal3", hx - 0.23, py[0], W + E, py[1])
            port(c, net, "Metal3", W + E - 0.5, py[0], W + E, py[1])

    # ---- GP, GN on Metal4: resistor end, the cap's top plate, the pair's strap
    yr = snap(yt + 1.5)           # Metal4 run above the PMOS ring
    pt = (ht[0], ht[1] + 0.1)      # upper head pads, 0.4 tall
    # antenna: GP, GN reach TopMetal1 with no diffusion of their own; an n+
    # tie (0.78 um square, no diode marker: no device, its junction in the
    # extracted C) gives each its discharge path
    for hx, side in ((heads["GP"], L), (heads["GN"], R)):
        dx = hx + 0.95 if side < 0 else hx - 0.95 - 0.78
        dy = ht[1] - 0.78
        rect(c, "Activ", dx, dy, dx + 0.78, dy + 0.78)
        for cx0, cy0 in ((0.14, 0.14), (0.48, 0.14), (0.14, 0.48), (0.48, 0.48)):
            rect(c, "Cont", dx + cx0, dy + cy0, dx + cx0 + 0.16, dy + cy0 + 0.16)
        rect(c, "Metal1", dx + 0.09, dy + 0.09, dx + 0.69, dy + 0.69)   # M1.c1
        rect(c, "Metal1", min(hx, dx + 0.39), ht[0], max(hx, dx + 0.39), ht[1])
    for net, hx, gx, gy in (("GP", heads["GP"], AX - XG, gp), ("GN", heads["GN"], AX + XG, gn)):
        via_stack(c, "Metal1", "Metal4", hx - 0.23, pt[0], hx + 0.23, pt[1])
        via_stack(c, "Metal1", "Metal4", gx - 0.2, gy[0] - 0.055, gx + 0.2, gy[1] + 0.055)
        rect(c, "Metal4", hx - 0.2, 0.35, hx + 0.2, pt[1])
        rect(c, "Metal4", min(hx, gx) - 0.2, yr - 0.2, max(hx, gx) + 0.2, yr + 0.2)
        rect(c, "Metal4", gx - 0.2, min(gy[0], yr) - 0.055, gx + 0.2, yr + 0.2)
        label(c, net, "Metal4", hx, yr)
        # to TopMetal1 through an island below the VSS plate
        ix, iy = hx, 0.66
        via_stack(c, "Metal4", "Metal5", ix - 0.31, iy - 0.31, ix + 0.31, iy + 0.31)
        rect(c, "TopVia1", ix - 0.21, iy - 0.21, ix + 0.21, iy + 0.21)
        rect(c, "TopMetal1", ix - 0.82, 0.0, ix + 0.82, CY + 1.0)

    # ---- the capacitors: top plate GP / GN, bottom plate (Metal5) VSS
    for k, cx in enumerate((0.6, W - 0.6 - CAP)):
        pcell(layout, c, "cmim", {"w": f"{CAP:g}u", "l": f"{CAP:g}u"}, cx, CY)
        # Metal5 plate to the ring's top side
        for vx in (cx + 3.0, cx + CAP - 4.0):
            rect(c, "Metal5", vx, CY + CAP, vx + 1.0, H + 0.36)
            via_stack(c, "Metal1", "Metal5", vx, H + 0.03, vx + 1.0, H + 0.33)

    # the plates joined over the rows, so the pair's middle strips see VSS
    # above them as the outer ones do
    rect(c, "Metal5", AX - CGAP / 2 - 0.1, YN - 1.0, AX + CGAP / 2 + 0.1, yt + 0.5)

    # ---- guard ring (VSS) and ports
    klib.guard_ring(c, "ptap", 0.0, 0.0, W, H)
    # CLK west, OUT east on their tracks
    lo, hi = span["CLK"]
    rect(c, "Metal3", -E, ys["CLK"] - 0.145, lo, ys["CLK"] + 0.145)
    port(c, "CLK", "Metal3", -E, ys["CLK"] - 0.25, -E + 0.5, ys["CLK"] + 0.25)
    lo, hi = span["OUT"]
    rect(c, "Metal3", hi, ys["OUT"] - 0.145, W + E, ys["OUT"] + 0.145)
    port(c, "OUT", "Metal3", W + E - 0.5, ys["OUT"] - 0.25, W + E, ys["OUT"] + 0.25)
    # VDD north from the ntap ring, VSS south from the ptap ring
    vx = AX - 0.5
    via_stack(c, "Metal1", "Metal3", vx, yt, vx + 1.0, yt + 0.36)
    rect(c, "Metal3", vx, yt, vx + 1.0, H + E)
    port(c, "VDD", "Metal3", vx, H + E - 0.5, vx + 1.0, H + E)
    via_stack(c, "Metal1", "Metal3", vx, -0.36, vx + 1.0, 0.0)
    rect(c, "Metal3", vx, -E, vx + 1.0, 0.0)
    port(c, "VSS", "Metal3", vx, -E, vx + 1.0, -E + 0.5)
    c.transform(db.Trans(klib.um(E), klib.um(E)))   # lower left corner at (0, 0)
    return c


if __name__ == "__main__":
    ly = klib.new_layout()
    klib.finish(ly, draw(ly), "pw_cmp", ROOT, budget=AREA_MAX)
