# pw_det layout: balanced PMOS detector
"""$PYTHON_EXE layout/pw_det.py: build/gds/pw_det.gds"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import klib  # noqa: E402
from klib import cuts, db, guard_ring, pcell, port, rect, snap, via_stack  # noqa: E402

# cell outline
WIDTH, HEIGHT = 48.61, 53.0

# pair: 14 gates (12 + 2 dummies), one diffusion
L_P, W_P, SD_P = 0.2, 5.0, 0.38   # gate, finger, S/D strip
P_P = L_P + SD_P                  # finger pitch
NG_P = 14
A_GATES = (1, 4, 5, 8, 9, 12)     # MP1, RFP (A B B A ...)
B_GATES = (2, 3, 6, 7, 10, 11)    # MP2, RFN
DUMMIES = (0, NG_P - 1)           # gate and sides on DET
ACT_X = NG_P * P_P + SD_P         # 8.5
X0, Y0 = 46.27, 42.56             # pair frame origin (rotated 90)
M1_HW = 0.08                      # S/D Metal1: contact wide, 0.21 at vias

# mirror: MPT 6 fingers + MPD, one diffusion
L_M, W_M, P_M = 2.0, 1.0, 2.38
STRIPS_M = ("VDD", "DET", "VDD", "DET", "VDD", "DET", "VDD", "IBD")
MIR = (17.74, 47.81)              # mirror origin

# resistors and capacitors
RP_X = (X0 - 5.37, X0 + 0.37)     # XRP1 under RFP, XRP2 under RFN
RP_Y = 8.7
CTG_AT = (2.6, 2.4)               # MIM lower left
DET_Y = Y0 + 4.25                 # DET trunk (Metal3)

# tail gate resistor column
XR, YR = 1.34, 0.31               # RTG (rotated 90)
YG = 48.5                         # RTG gate contact


class Frame:
    """Rectangles in a local frame, rotated 90 and shifted."""

    def __init__(self, cell, x0, y0):
        self.cell, self.x0, self.y0 = cell, x0, y0

    def box(self, x1, y1, x2, y2):
        return (snap(self.x0 - y2), snap(self.y0 + x1), snap(self.x0 - y1), snap(self.y0 + x2))

    def rect(self, name, x1, y1, x2, y2):
        rect(self.cell, name, *self.box(x1, y1, x2, y2))


def via1s(f, x1, x2, ys, pad=True):
    """Via1s of 0.19 at the centres ys, in a strip x1..x2; Metal1 widened for them."""
    xc = (x1 + x2) / 2
    for y in ys:
        f.rect("Via1", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    if pad:
        f.rect("Metal1", xc - 0.105, min(ys) - 0.145, xc + 0.105, max(ys) + 0.145)


def pair(cell):
    """MP1/MP2: A B B A ... fingers, dummies at the ends, RFP bar above, RFN below."""
    f = Frame(cell, X0, Y0)
    f.rect("Activ", 0, 0, ACT_X, W_P)
    f.rect("pSD", -0.18, -0.60, ACT_X + 0.18, W_P + 0.60)
    cy = [0.21 + 0.34 * j for j in range(14)]      # S/D contacts
    strips = range(NG_P + 1)
    det_strips = [k for k in strips if k % 2 == 1 or k in (0, NG_P)]
    vss_strips = [k for k in strips if k not in det_strips]
    for k in strips:
        x = k * P_P
        for y in cy:
            f.rect("Cont", x + 0.11, y, x + 0.27, y + 0.16)
        y1, y2 = (-0.49, W_P + 0.49) if k in (0, NG_P) else (0.16, W_P - 0.16)
        f.rect("Metal1", x + 0.19 - M1_HW, y1, x + 0.19 + M1_HW, y2)
    for i in range(NG_P):
        g1, g2 = SD_P + i * P_P, SD_P + i * P_P + L_P
        xc = (g1 + g2) / 2
        top, bot = i in A_GATES or i in DUMMIES, i in B_GATES or i in DUMMIES
        f.rect("GatPoly", g1, -0.22 if bot else -0.18, g2, W_P + (0.22 if top else 0.18))
        for on, (hy1, hy2) in ((top, (W_P + 0.22, W_P + 0.52)), (bot, (-0.52, -0.22))):
            if on:
                f.rect("GatPoly", xc - 0.15, hy1, xc + 0.15, hy2)
                f.rect("Cont", xc - 0.08, hy1 + 0.07, xc + 0.08, hy2 - 0.07)
    # gate bars: RFP above, RFN below, the same length
    bar1, bar2 = SD_P + P_P + L_P / 2 - 0.15, SD_P + 12 * P_P + L_P / 2 + 0.15
    for y1, y2 in ((W_P + 0.25, W_P + 0.49), (-0.49, -0.25)):
        f.rect("Metal1", bar1, y1, bar2, y2)
        for k in range(2, 13):
            via1s(f, k * P_P, k * P_P + SD_P, [(y1 + y2) / 2], pad=False)
    # dummy gates to their outer strips (DET)
    for i, k in ((0, 0), (NG_P - 1, NG_P)):
        xc = SD_P + i * P_P + L_P / 2
        xs = k * P_P + 0.19
        for y1, y2 in ((W_P + 0.25, W_P + 0.49), (-0.49, -0.25)):
            f.rect("Metal1", min(xc - 0.14, xs - 0.13), y1, max(xc + 0.14, xs + 0.13), y2)
    # Metal2 straps: VSS, DET, VSS (mirror symmetric about the finger middle)
    straps = ((0.55, 1.45, vss_strips, -1.84, ACT_X + 1.84),
              (2.0, 3.0, det_strips, -0.80, ACT_X + 0.80),
              (3.55, 4.45, vss_strips, -1.84, ACT_X + 1.84))
    for y1, y2, ks, xa, xb in straps:
        f.rect("Metal2", xa, y1, xb, y2)
        ys = [(y1 + y2) / 2 - 0.215, (y1 + y2) / 2 + 0.215]
        for k in ks:
            via1s(f, k * P_P, k * P_P + SD_P, ys)
        for xr in (xa, xb - 0.40):     # onto the rings
            via1s(f, xr, xr + 0.40, ys, pad=False)
    # DET up to Metal3, which crosses RFP and RFN alike
    xc = ACT_X / 2
    for y in (2.285, 2.715):
        f.rect("Via2", xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    f.rect("Metal3", xc - 0.15, -0.40, xc + 0.15, W_P + 0.40)     # within strip 7
    for y1, y2 in ((-2.24, -0.40), (W_P + 0.40, W_P + 2.24)):
        f.rect("Metal3", xc - 0.25, y1, xc + 0.25, y2)
    # n ring (body, DET) in the pair's well; p ring (VSS) around it
    nb = f.box(-0.40, -0.80, ACT_X + 0.40, W_P + 0.80)
    guard_ring(cell, "ntap", *nb, width=0.40, well=True)
    pb = f.box(-1.44, -1.84, ACT_X + 1.44, W_P + 1.84)
    guard_ring(cell, "ptap", *pb, width=0.40)
    return pb


def mirror(cell):
    """MPT (6 fingers, gate TG) and MPD (diode, IBD) on one diffusion, S D S D ... S IBD."""
    x0, y0 = MIR

    def r(name, x1, y1, x2, y2):
        rect(cell, name, snap(x0 + x1), snap(y0 + y1), snap(x0 + x2), snap(y0 + y2))

    ax = 8 * SD_P + 7 * L_M
    r("Activ", 0, 0, ax, W_M)
    r("pSD", -0.18, -0.30, ax + 0.18, 1.55)
    for k in range(8):
        x = k * P_M
        for y in (0.08, 0.42, 0.76):
            r("Cont", x + 0.11, y, x + 0.27, y + 0.16)
        y1, y2 = {"VDD": (0.03, 2.6), "DET": (-1.2, 0.97), "IBD": (0.03, 1.47)}[STRIPS_M[k]]
        r("Metal1", x + 0.06, y1, x + 0.32, y2)
    for fi in range(1, 8):
        g1, g2 = SD_P + (fi - 1) * P_M, fi * P_M
        if fi < 7:
            r("GatPoly", g1, -0.30, g2, W_M + 0.18)
        else:
            r("GatPoly", g1, -0.18, g2, W_M + 0.20)
            xc = (g1 + g2) / 2
            r("GatPoly", xc - 0.15, W_M + 0.20, xc + 0.15, W_M + 0.50)
            r("Cont", xc - 0.08, W_M + 0.27, xc + 0.08, W_M + 0.43)
            r("Metal1", xc - 0.13, W_M + 0.23, 7 * P_M + 0.32, W_M + 0.47)   # MPD gate to drain
    # TG poly bar and its contact
    r("GatPoly", -0.60, -0.60, 6 * P_M, -0.30)
    r("Cont", -0.53, -0.53, -0.37, -0.37)
    r("Metal1", -0.60, -0.60, -0.28, -0.30)
    # DET bus
    r("Metal1", P_M + 0.06, -1.2, 5 * P_M + 0.32, -0.8)
    # VDD tap along the top
    r("Activ", 0, 2.2, ax, 2.6)
    r("Metal1", 0, 2.2, ax, 2.6)
    n = cuts(cell, "Cont", snap(x0), snap(y0 + 2.2), snap(x0 + ax), snap(y0 + 2.6), 0.16, 0.18, 0.20, 0.07)
    assert n
    r("NWell", -0.40, -0.40, ax + 0.31, 2.84)


def rtg(cell):
    """RTG: pmos 0.15u x 50u on its side, VDD tap beside it, gate contact at YG."""
    pcell(cell.layout(), cell, "pmos", {"w": "0.15u", "l": "50u", "ng": "1"}, XR, YR, rot=90)
    rect(cell, "NWell", 0, 0, 1.65, 51.36)
    rect(cell, "Activ", 0.24, 0.24, 0.60, 51.12)
    rect(cell, "Metal1", 0.24, 0.24, 0.60, 51.12)
    n = int((51.12 - 0.24 - 0.14 + 0.18) // 0.36)
    y = snap((0.24 + 51.12) / 2 - (n * 0.36 - 0.20) / 2)
    for k in range(n):
        rect(cell, "Cont", 0.34, snap(y + k * 0.36), 0.50, snap(y + k * 0.36 + 0.16))
    rect(cell, "Metal1", 1.0, 0.26, 1.4, 0.66)      # TG end
    rect(cell, "Metal1", 1.0, 50.70, 1.4, 51.10)    # IBD end
    rect(cell, "GatPoly", 1.40, YG - 0.15, 1.75, YG + 0.15)
    rect(cell, "Cont", 1.52, YG - 0.08, 1.68, YG + 0.08)
    rect(cell, "Metal1", 1.47, YG - 0.2, 1.9, YG + 0.2)


def top_tab(cell, x1, y1, x2, y2, vx, vy):
    """TopMetal1 from a MIM's top plate to a TopVia1 at (vx, vy) on a Metal5 island."""
    rect(cell, "TopMetal1", x1, y1, x2, y2)
    rect(cell, "TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    rect(cell, "Metal5", vx - 0.5, vy - 0.5, vx + 0.5, vy + 0.5)


def draw(layout):
    c = layout.create_cell("pw_det")
    pb = pair(c)
    mirror(c)
    rtg(c)

    # R_p: XRP1 RFP-VCT, XRP2 VCT-RFN
    for xc in RP_X:
        pcell(layout, c, "rppd", {"w": "1u", "l": "30.9u", "b": "0"}, snap(xc - 0.5), RP_Y)
    ytop = RP_Y + 31.18
    for net, xc in zip(("RFP", "RFN"), RP_X):
        rect(c, "Metal2", xc - 0.15, ytop - 0.15, xc + 0.15, HEIGHT)
        rect(c, "Via1", xc - 0.095, ytop - 0.095, xc + 0.095, ytop + 0.095)
        rect(c, "Via1", xc - 0.095, RP_Y - 0.375, xc + 0.095, RP_Y - 0.185)
        port(c, net, "Metal2", xc - 0.15, HEIGHT - 0.4, xc + 0.15, HEIGHT)
    rect(c, "Metal2", RP_X[0] - 0.48, RP_Y - 0.48, WIDTH, RP_Y - 0.08)
    port(c, "VCT", "Metal2", WIDTH - 0.5, RP_Y - 0.48, WIDTH, RP_Y - 0.08)

    # CTG: 2 pF, top plate TG, bottom plate VDD
    xm, ym = CTG_AT
    pcell(layout, c, "cmim", {"w": "36.5u", "l": "36.5u"}, xm, ym)
    top_tab(c, 3.10, 0.07, 4.74, ym + 1.0, 3.92, 0.70)      # to RTG's TG end
    via_stack(c, "Metal2", "Metal5", 3.42, 0.20, 4.42, 1.20)
    rect(c, "Metal2", 1.0, 0.26, 4.42, 0.66)
    rect(c, "Via1", 1.105, 0.365, 1.295, 0.555)
    top_tab(c, 16.48, ym + 35.6, 18.12, 41.23, 17.30, 40.60)    # to MPT's gates
    via_stack(c, "Metal2", "Metal5", 16.80, 40.10, 17.80, 41.10)
    rect(c, "Metal2", 17.10, 40.10, 17.50, MIR[1] - 0.26)
    rect(c, "Via1", MIR[0] - 0.535, MIR[1] - 0.545, MIR[0] - 0.345, MIR[1] - 0.355)
    for y in (10.0, 20.0, 30.0):                                      # plate to the VDD tap
        rect(c, "Metal2", 0.24, y, 2.55, y + 0.4)
        rect(c, "Via1", 0.325, y + 0.105, 0.515, y + 0.295)
        via_stack(c, "Metal2", "Metal5", 2.05, y, 2.55, y + 0.4)

    # DET trunk: MPT's drains, the pair; on to the right edge (no CF: DR3)
    rect(c, "Metal3", 24.80, DET_Y - 0.25, WIDTH, DET_Y + 0.25)
    via_stack(c, "Metal1", "Metal3", 24.80, DET_Y - 0.2, 25.40, DET_Y + 0.2)
    port(c, "DET", "Metal3", WIDTH - 0.5, DET_Y - 0.25, WIDTH, DET_Y + 0.25)

    # VSS: RTG's gate and the p ring over a Metal5 strip
    via_stack(c, "Metal1", "Metal5", 1.50, YG - 0.2, 1.90, YG + 0.2)
    rect(c, "Metal5", 1.50, YG - 0.2, 15.0, YG + 0.2)
    rect(c, "Metal5", 14.6, YG - 0.2, 15.0, HEIGHT)
    ring_x, ring_y = pb[0], pb[3]
    via_stack(c, "Metal1", "Metal5", ring_x - 0.40, ring_y, ring_x, ring_y + 0.40)
    rect(c, "Metal5", 14.6, HEIGHT - 0.8, ring_x, HEIGHT)
    port(c, "VSS", "Metal5", 20.0, HEIGHT - 0.8, 21.0, HEIGHT)

    # VDD: mirror tap to RTG's tap, and the port
    rect(c, "Metal2", 0.0, 49.95, 18.5, 50.35)
    rect(c, "Via1", 18.105, 50.085, 18.295, 50.275)
    rect(c, "Via1", 0.325, 50.055, 0.515, 50.245)
    port(c, "VDD", "Metal2", 0.0, 49.95, 0.4, 50.35)

    # IBD: MPD to RTG's far end, and the port
    rect(c, "Metal2", 0.0, 50.70, 34.4, 51.10)
    rect(c, "Metal2", 34.0, 49.0, 34.4, 51.10)
    rect(c, "Via1", 34.105, 49.065, 34.295, 49.255)
    rect(c, "Via1", 1.105, 50.805, 1.295, 50.995)
    port(c, "IBD", "Metal2", 0.0, 50.70, 0.4, 51.10)

    rect(c, "prBoundary", 0, 0, WIDTH, HEIGHT)
    return c


if __name__ == "__main__":
    klib.write_alone(draw, "pw_det", ROOT)
