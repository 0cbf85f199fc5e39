# pw_ota layout: two-stage Miller OTA
"""$PYTHON_EXE layout/pw_ota.py: build/gds/pw_ota.gds"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import klib  # noqa: E402
from klib import contacts, pcell, port, rect, via_stack  # noqa: E402

SD = 0.38      # finger pitch beyond L (contacts of abutted fingers coincide)
PAD = 0.29     # gate strap and via pad height
W, H = 31.2, 23.9   # inner box of the ptap ring
E = 0.46       # ring and its pSD beyond the inner box: the cell's edge


class Row:
    """One PCell of ng fingers; fingers are wired by the script."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        pcell(cell.layout(), cell, kind, {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
        self.cell, self.w, self.l, self.ng, self.x, self.y = cell, w, l, ng, x, y
        self.p = l + SD
        self.top = klib.snap(y + w)

    def s(self, i):
        """x of S/D strip i (Metal1 0.16 wide)."""
        return klib.snap(self.x + 0.15 + i * self.p)

    def g(self, i):
        """x of gate i's centre."""
        return klib.snap(self.x + 0.34 + i * self.p + self.l / 2)

    def sy(self, side):
        """(y1, y2) of the gate strap on a side."""
        if side == "top":
            return self.top + 0.19, self.top + 0.19 + PAD
        return self.y - 0.19 - PAD, self.y - 0.19

    def gate(self, i, side):
        """Poly beyond the channel, one contact, a Metal1 pad."""
        c = self.cell
        gx = self.x + 0.34 + i * self.p
        y1, y2 = self.sy(side)
        if side == "top":
            rect(c, "GatPoly", gx, self.top, gx + self.l, self.top + 0.55)
        else:
            rect(c, "GatPoly", gx, self.y - 0.55, gx + self.l, self.y)
        gc = self.g(i)
        rect(c, "Cont", gc - 0.08, y1 + 0.065, gc + 0.08, y1 + 0.225)
        rect(c, "Metal1", gc - 0.15, y1, gc + 0.15, y2)

    def strap(self, fingers, side, x1=None, x2=None):
        """Gate contacts of some fingers joined by Metal1."""
        for i in fingers:
            self.gate(i, side)
        y1, y2 = self.sy(side)
        a = self.g(min(fingers)) - 0.15 if x1 is None else x1
        b = self.g(max(fingers)) + 0.15 if x2 is None else x2
        rect(self.cell, "Metal1", a, y1, b, y2)
        return y1, y2

    def extend(self, i, y):
        """Strip i's Metal1 on to y."""
        s = self.s(i)
        rect(self.cell, "Metal1", s - 0.08, min(y, self.y), s + 0.08, max(y, self.top))

    def via(self, i, y1, y2):
        """Via1 from strip i to a Metal2 track."""
        s = self.s(i)
        via_stack(self.cell, "Metal1", "Metal2", s - 0.145, y1, s + 0.145, y2)


def track(cell, metal, x1, x2, y1, y2):
    rect(cell, metal, x1, y1, x2, y2)


def edge_port(cell, name, side, a, b):
    """A Metal3 port at the cell's edge, fed by Metal2 (left, right) or Metal3 (top, bottom)."""
    if side == "left":
        via_stack(cell, "Metal2", "Metal3", -E, a, -E + 0.5, b)
        port(cell, name, "Metal3", -E, a, -E + 0.5, b)
    elif side == "right":
        via_stack(cell, "Metal2", "Metal3", W + E - 0.5, a, W + E, b)
        port(cell, name, "Metal3", W + E - 0.5, a, W + E, b)
    elif side == "top":
        port(cell, name, "Metal3", a, H + E - 0.5, b, H + E)
    else:
        port(cell, name, "Metal3", a, -E, b, -E + 0.5)


def draw(layout):
    c = layout.create_cell("pw_ota")

    # ---- NMOS row: M3/M4 mirror load, M6
    yn = 1.0
    # M3/M4: 2 x 2u each, L 2u; dummy M3 M4 M4 M3 dummy (ABBA)
    # strips D1 D1 VSS X VSS D1 D1
    nm = Row(c, "nmos", 2.0, 2.0, 6, 1.0, yn)
    for i in (0, 1, 5, 6):
        nm.extend(i, nm.top + 0.2)
    # D1: gates and diode; dummies wholly on D1 (source = drain = gate)
    d1y = nm.strap([0, 1, 2, 3, 4, 5], "top", nm.s(0) - 0.08, nm.s(6) + 0.08)
    for i in (2, 4):
        nm.extend(i, 0.0)
    xt = (2.2, 2.6)    # X track
    nm.via(3, *xt)
    # M6: 4 x 2.5u, L 2u; strips VSS OUT VSS OUT VSS, gate X
    m6 = Row(c, "nmos", 2.5, 2.0, 4, 16.5, yn)
    xcol = (17.4, 17.69)   # X column (Metal3)
    m6y = m6.strap([0, 1, 2, 3], "top", xcol[0])
    for i in (0, 2, 4):
        m6.extend(i, 0.0)
    ot = (1.8, 2.2)    # OUT track
    for i in (1, 3):
        m6.via(i, *ot)
    track(c, "Metal2", m6.s(1) - 0.145, W - 0.3, *ot)
    track(c, "Metal2", nm.s(3) - 0.145, xcol[1], *xt)
    # MQ: X clamp, 0.5u / 0.5u, beside M6 under the OUT track; strips OUT X,
    # gate on X (a diode from X to OUT)
    mq = Row(c, "nmos", 0.5, 0.5, 1, 27.2, 0.6)
    qy = mq.strap([0], "top", None, mq.s(1) + 0.08)
    mq.extend(0, ot[1])
    mq.via(0, *ot)
    qx = (2.85, 3.15)  # X track to MQ
    mq.extend(1, qx[1])
    mq.via(1, *qx)
    track(c, "Metal2", xcol[0], mq.s(1) + 0.145, *qx)

    # ---- input pair in its own n-well (TAIL): dummy A A B B B B A A dummy
    # A = M1 (INN, D1), B = M2 (INP, X); 4 x 7.5u each, L 1u
    # strips T T D1 T X T X T D1 T T: sources shared, drains inside
    px, py = 1.9, 6.55
    pr = Row(c, "pmos", 7.5, 1.0, 10, px, py)
    inn = pr.strap([1, 2, 7, 8], "top")
    inp = pr.strap([3, 4, 5, 6], "bot")
    for i, s in ((0, 0), (9, 10)):   # dummies: gate = source = drain = TAIL
        pr.gate(i, "bot")
        y1, y2 = pr.sy("bot")
        rect(c, "Metal1", min(pr.s(s) - 0.08, pr.g(i) - 0.15), y1, max(pr.s(s) + 0.08, pr.g(i) + 0.15), y2)
        pr.extend(s, y1)
    ring = (px - 0.7, py - 1.05, px + 14.8, py + 8.55)
    klib.guard_ring(c, "ntap", *ring, well=True)
    tt = (py + 0.5, py + 1.3)      # TAIL track
    dt = (py + 3.35, py + 4.15)    # D1 track
    xt2 = (py + 6.2, py + 7.0)     # X track
    for i in (0, 1, 3, 5, 7, 9, 10):
        pr.via(i, *tt)
    for i in (2, 8):
        pr.via(i, *dt)
    for i in (4, 6):
        pr.via(i, *xt2)
    track(c, "Metal2", ring[0] - 0.36, pr.s(10) + 0.145, *tt)
    via_stack(c, "Metal1", "Metal2", ring[0] - 0.36, tt[0], ring[0], tt[1])   # well tie
    track(c, "Metal2", pr.s(2) - 0.145, pr.s(8) + 0.145, *dt)
    track(c, "Metal2", pr.s(4) - 0.145, xcol[1], *xt2)

    # ---- PMOS mirror row (VDD well): dummy MB (M7 M7)(M5 M5)... (M7 M7) dummy
    # 3.75u units of L 1u: MB 1, M5 8, M7 10
    yp = 18.0
    pm = Row(c, "pmos", 3.75, 1.0, 21, 1.0, yp)
    out_s = (3, 7, 11, 15, 19)
    tail_s = (5, 9, 13, 17)
    vdd_s = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 21)
    ib = pm.strap(list(range(0, 20)), "bot", pm.s(0) - 0.08)   # left dummy wholly on IB
    pm.extend(0, ib[0])
    pm.extend(1, ib[0])
    nt = (22.7, 23.06)             # ntap strip (VDD)
    rect(c, "Activ", pm.x, nt[0], pm.x + 21 * pm.p + 0.3, nt[1])
    contacts(c, pm.x, nt[0], pm.x + 21 * pm.p + 0.3, nt[1])
    rect(c, "NWell", pm.x - 0.31, yp - 0.31, pm.x + 21 * pm.p + 0.61, nt[1] + 0.24)
    for i in vdd_s:
        pm.extend(i, nt[0])
    for i in (20,):                # right dummy wholly on VDD
        pm.gate(i, "top")
        g = pm.g(i)
        rect(c, "Metal1", g - 0.15, pm.top + 0.19, g + 0.15, nt[0])
    ptt = (18.4, 18.8)             # TAIL track
    pot = (20.9, 21.3)             # OUT track
    for i in tail_s:
        pm.via(i, *ptt)
    for i in out_s:
        pm.via(i, *pot)
    tcol = (2.0, 2.29)             # TAIL column
    ocol = (W - 0.9, W - 0.3)      # OUT column
    track(c, "Metal2", tcol[0], pm.s(17) + 0.145, *ptt)
    track(c, "Metal2", pm.s(3) - 0.145, ocol[1], *pot)

    # ---- RZ: 8 x rppd 0.5u x 9.75u in series (78u), under CC
    rx, ry = 18.3, 5.0
    n = 8
    for k in range(n):
        pcell(layout, c, "rppd", {"w": "0.5u", "l": "9.75u", "b": "0"}, rx + 1.5 * k, ry)
    hb = (ry - 0.43, ry - 0.13)            # bottom heads
    ht = (ry + 9.75 + 0.13, ry + 9.75 + 0.43)   # top heads
    for k in range(n - 1):
        h = ht if k % 2 == 0 else hb
        rect(c, "Metal1", rx + 1.5 * k + 0.02, h[0], rx + 1.5 * (k + 1) + 0.48, h[1])
    hy = (hb[0] + 0.005, hb[1] - 0.005)
    via_stack(c, "Metal1", "Metal2", rx + 0.105, *hy[:1], rx + 0.395, hy[1])  # X end
    track(c, "Metal2", xcol[0], rx + 0.395, *hy)

    # ---- CC: cmim 11u x 11u over RZ; bottom plate CZ, top plate OUT
    cx, cy = 18.0, 5.6
    pcell(layout, c, "cmim", {"w": "11u", "l": "11u"}, cx, cy)
    zx = rx + 1.5 * (n - 1) + 0.105
    via_stack(c, "Metal1", "Metal5", zx, hy[0], zx + 0.29, hy[0] + 0.55)   # CZ end
    rect(c, "Metal5", zx, hy[0], zx + 0.29, cy - 0.6)
    tab = (26.2, 27.9)
    rect(c, "TopMetal1", tab[0], cy + 10.0, tab[1], 22.3)
    via_stack(c, "Metal5", "TopMetal1", tab[0], 20.6, tab[1], 22.3)
    via_stack(c, "Metal2", "Metal5", tab[0] + 0.2, pot[0], tab[1] - 0.2, pot[1])

    # ---- columns (Metal3)
    # TAIL: mirror row -> pair
    via_stack(c, "Metal2", "Metal3", tcol[0], ptt[0], tcol[1], ptt[1])
    via_stack(c, "Metal2", "Metal3", tcol[0], tt[0], tcol[1], tt[1])
    rect(c, "Metal3", tcol[0], tt[0], tcol[1], ptt[1])
    # D1: pair -> mirror load
    dcol = (pr.s(2) + 0.4, pr.s(2) + 0.69)
    via_stack(c, "Metal2", "Metal3", dcol[0], dt[0], dcol[1], dt[1])
    via_stack(c, "Metal1", "Metal3", dcol[0], d1y[0], dcol[0] + 0.55, d1y[1])
    rect(c, "Metal3", dcol[0], d1y[0], dcol[1], dt[1])
    # X: pair -> M4, M6 gate, RZ
    via_stack(c, "Metal2", "Metal3", xcol[0], xt2[0], xcol[1], xt2[1])
    via_stack(c, "Metal2", "Metal3", xcol[0], xt[0], xcol[1], xt[1])
    via_stack(c, "Metal1", "Metal3", xcol[0], m6y[0], xcol[0] + 0.55, m6y[1])
    via_stack(c, "Metal2", "Metal3", xcol[0], hy[0], xcol[1], hy[1])
    rect(c, "Metal3", xcol[0], xt[0], xcol[1], xt2[1])
    via_stack(c, "Metal2", "Metal3", xcol[0], qx[0], xcol[1], qx[1])
    # OUT: mirror row -> M6, port
    via_stack(c, "Metal2", "Metal3", ocol[0], pot[0], ocol[1], pot[1])
    via_stack(c, "Metal2", "Metal3", ocol[0], ot[0], ocol[1], ot[1])
    rect(c, "Metal3", ocol[0], ot[0], ocol[1], pot[1])

    # ---- guard ring (VSS) and ports
    klib.guard_ring(c, "ptap", 0.0, 0.0, W, H)
    # INN, INP from the pair's straps, IB from the mirror's strap (Metal2 west)
    via_stack(c, "Metal1", "Metal2", pr.g(1) - 0.15, inn[0], pr.g(1) + 0.14, inn[1])
    track(c, "Metal2", -E, pr.g(1) + 0.14, *inn)
    edge_port(c, "INN", "left", *inn)
    via_stack(c, "Metal1", "Metal2", pr.g(3) - 0.15, inp[0], pr.g(3) + 0.14, inp[1])
    track(c, "Metal2", -E, pr.g(3) + 0.14, *inp)
    edge_port(c, "INP", "left", *inp)
    via_stack(c, "Metal1", "Metal2", pm.s(0) - 0.08, ib[0], pm.s(0) + 0.21, ib[1])
    track(c, "Metal2", -E, pm.s(0) + 0.21, *ib)
    edge_port(c, "IB", "left", *ib)
    # OUT east on Metal3 from its column
    oy = (10.0, 10.5)
    rect(c, "Metal3", ocol[0], oy[0], W + E, oy[1])
    port(c, "OUT", "Metal3", W + E - 0.5, oy[0], W + E, oy[1])
    # VDD north from the ntap strip, VSS south from the ring
    via_stack(c, "Metal1", "Metal3", 14.0, nt[0], 15.0, nt[1])
    rect(c, "Metal3", 14.0, nt[0], 15.0, H + E)
    edge_port(c, "VDD", "top", 14.0, 15.0)
    via_stack(c, "Metal1", "Metal3", 14.0, -0.36, 15.0, 0.0)
    rect(c, "Metal3", 14.0, -E, 15.0, 0.0)
    edge_port(c, "VSS", "bottom", 14.0, 15.0)
    c.transform(klib.db.Trans(klib.um(E), klib.um(E)))   # lower left corner at (0, 0)
    return c


if __name__ == "__main__":
    klib.write_alone(draw, "pw_ota", ROOT)
