# pw_core: the drawn core
"""The core's blocks placed and wired as spice/pw_core.spice.

$PYTHON_EXE layout/pw_core.py (make layout): build/gds/pw_core.gds, doc/img/pw_core.png
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klib  # noqa: E402
import pw_bbamp  # noqa: E402
import pw_det  # noqa: E402
import pw_ota  # noqa: E402
from klib import db, port, rect  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CH = 12.0      # channel width
GAP = 7.0      # between the column's blocks
W = 0.3        # signal wire
WP = 1.0       # supply rail
PITCH = 0.9    # trunk pitch
TEXTS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}


# ---------------------------------------------------------------- children


def pins(cell, trans):
    """{name: (metal, box in um)} of a child's port texts, placed by trans."""
    out = {}
    ly = cell.layout()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in TEXTS:
            continue
        for s in cell.shapes(li).each():
            if not s.is_text():
                continue
            p = trans * db.Point(s.text.x, s.text.y)
            metal = TEXTS[info.layer]
            box = None
            for t in cell.shapes(klib.layer(ly, metal, klib.PIN)).each_touching(db.Box(s.text.x, s.text.y, s.text.x, s.text.y)):
                box = (trans * t.bbox()).to_dtype(0.001)
            box = box or db.DBox(p.x / 1000 - 0.15, p.y / 1000 - 0.15, p.x / 1000 + 0.15, p.y / 1000 + 0.15)
            out[s.text.string] = (metal, (box.left, box.bottom, box.right, box.top))
    return out


def place(top, cell, x, y, trans=None):
    """Place cell turned by trans (mirror, rotation) with its bbox's lower-left at (x, y)."""
    t = trans or db.Trans()
    b = t * cell.bbox()
    t = db.Trans(klib.um(x) - b.left, klib.um(y) - b.bottom) * t
    top.insert(db.CellInstArray(cell.cell_index(), t))
    return t, (t * cell.bbox()).to_dtype(0.001)


MX = db.Trans(2, True, 0, 0)    # left-right
MY = db.Trans(0, True, 0, 0)    # top-bottom


def fb_place(layout, top, name, y_inn, x, face_right):
    """A feedback network with INN at y_inn, flipped top-bottom if its resistors need it."""
    l, ny = pw_bbamp.FB[name]["l"], pw_bbamp.FB[name]["ny"]
    h = ny * (pw_bbamp.FB[name]["unit"] + 1.2)             # Metal5 sheet: -0.6 .. h - 0.6
    ry, flip = y_inn - l - 0.28 - 0.6, False
    if ry < 2.5:
        ry, flip = h - 0.6 - l - 0.28 - y_inn, True
    if ry < 2.5:
        raise ValueError(f"{name}: no room for INN at {y_inn}")
    cell = pw_bbamp.draw_fb(layout, name, ry)
    t = (MX if face_right else db.Trans()) * (MY if flip else db.Trans())
    sheet = (t * db.Box(klib.um(-0.6), klib.um(-0.6), klib.um(h - 0.6), klib.um(h - 0.6)))
    b = t * cell.bbox()
    t = db.Trans(klib.um(x) - b.left, -sheet.bottom) * t
    top.insert(db.CellInstArray(cell.cell_index(), t))
    return cell, t, (t * cell.bbox()).to_dtype(0.001)


# ---------------------------------------------------------------- wires


class Router:
    """Metal3 trunks and Metal4 branches; via stacks at pins and joints."""

    def __init__(self, cell):
        self.cell = cell

    def v(self, x, y1, y2, w=W, metal="Metal3"):
        rect(self.cell, metal, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)

    def h(self, y, x1, x2, w=W, metal="Metal4"):
        rect(self.cell, metal, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)

    def via(self, x, y, lo="Metal3", hi="Metal4", w=0.4, h=0.4):
        """Single cuts from lo up to hi, pads w x h (0.144 um2 for the area rules)."""
        i, j = sorted((klib.METALS.index(lo), klib.METALS.index(hi)))
        for k in range(i, j + 1):
            rect(self.cell, klib.METALS[k], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for k in range(i + 1, j + 1):
            cut = klib.CUTS[klib.METALS[k]][0]
            rect(self.cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pin(self, p, x=None):
        """Up from a pin to Metal4 at its centre (or at x along it); returns (x, y)."""
        metal, b = p
        x = (b[0] + b[2]) / 2 if x is None else x
        y = (b[1] + b[3]) / 2
        if metal != "Metal4":
            flat = b[3] - b[1] < 0.45
            self.via(x, y, metal, "Metal4", w=0.5 if flat else 0.4, h=0.3 if flat else 0.4)
        return x, y

    def lead(self, p, dx=0.0, dy=0.0):
        """Extend a pin on its own metal out of its cell; returns it as a pin there."""
        metal, b = p
        x, y = (b[0] + b[2]) / 2 + dx, (b[1] + b[3]) / 2 + dy
        w = min(b[2] - b[0], b[3] - b[1])
        if dx:
            self.h(y, (b[0] + b[2]) / 2, x, w, metal)
        else:
            self.v(x, (b[1] + b[3]) / 2, y, w, metal)
        return metal, (x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def branch(self, p, xt, x=None):
        """A pin to the trunk at xt on Metal4."""
        px, py = self.pin(p, x)
        self.h(py, px, xt)
        self.via(xt, py)
        return py

    def cross(self, y, x1, x2):
        """Metal4 from trunk to trunk."""
        self.h(y, x1, x2)
        self.via(x1, y)
        self.via(x2, y)


def label(cell, name, metal, x, y):
    t = db.Text(name, db.Trans(klib.um(x), klib.um(y)))
    t.size = 300
    cell.shapes(klib.layer(cell.layout(), metal, klib.TEXT)).insert(t)


# ---------------------------------------------------------------- core


def draw(layout):
    top = layout.create_cell("pw_core")
    det, ota, cpl = pw_det.draw(layout), pw_ota.draw(layout), pw_bbamp.draw_cpl(layout)
    dd, od, cd = det.dbbox(), ota.dbbox(), cpl.dbbox()
    wc = max(dd.width(), cd.width(), od.width())
    b = pins(ota, db.Trans())["INN"][1]
    inn = (b[1] + b[3]) / 2 - od.bottom            # INN's height in the OTA
    # column, bottom up: det, OTA1, cpl, OTA2
    # OTA2 as high as fb2's resistors need
    l2 = pw_bbamp.FB["pw_bbamp_fb2"]["l"]
    y_det = 0.0
    y_o1 = y_det + dd.height() + GAP
    y_o2 = max(y_o1 + od.height() + 2 * GAP + cd.height(), l2 + 0.88 + 3.0 - inn)
    y_cpl = y_o2 - GAP - cd.height()
    # x: fb2 (pins right) | A | column | B | fb1
    fb2, t_fb2, b_fb2 = fb_place(layout, top, "pw_bbamp_fb2", y_o2 + inn, 0.0, True)
    xa1 = b_fb2.right + CH
    xc0 = xa1
    xb0 = xc0 + wc
    xb1 = xb0 + CH
    fb1, t_fb1, b_fb1 = fb_place(layout, top, "pw_bbamp_fb1", y_o1 + inn, xb1, False)
    cx = xc0 + wc / 2
    t_det, _ = place(top, det, cx - dd.width() / 2, y_det, MY)     # RFP, RFN at the bottom
    t_cpl, _ = place(top, cpl, cx - cd.width() / 2, y_cpl)
    t_o1, _ = place(top, ota, cx - od.width() / 2, y_o1, MX)       # INN, INP, IB face fb1
    t_o2, _ = place(top, ota, cx - od.width() / 2, y_o2)           # INN, INP, IB face fb2
    o1, o2, c, f1, f2, d = (pins(*a) for a in ((ota, t_o1), (ota, t_o2), (cpl, t_cpl), (fb1, t_fb1),
                                                (fb2, t_fb2), (det, t_det)))
    y_top = max(b_fb1.top, b_fb2.top, y_o2 + od.height() + GAP + 3.0)
    r = Router(top)

    # trunks: A from the column leftwards, B from the column rightwards
    A, B = {}, {}
    xa, xb = xa1 - 1.0, xb0 + 1.0
    for name, w in [("VDD", WP), ("VSS", WP), ("OUT1", W), ("P2", W), ("IB2", W), ("VREF", W), ("BB", W), ("IBD", W)]:
        A[name], xa = xa - w / 2, xa - w - 0.6
    for name, w in [("VDD", WP), ("VSS", WP), ("OUT1", W), ("DET", W), ("IB1", W), ("P2", W), ("BB", W), ("VCT", W)]:
        B[name], xb = xb + w / 2, xb + w + 0.6
    ybot = -8.0
    for side in (A, B):
        r.v(side["VDD"], ybot + 1.5, y_top, WP)
        r.v(side["VSS"], ybot + 3.0, y_top, WP)
    # supplies joined under the detector
    r.cross(ybot + 1.5, A["VDD"], B["VDD"])
    r.cross(ybot + 3.0, A["VSS"], B["VSS"])
    r.h(ybot + 1.5, A["VDD"], B["VDD"], WP)
    r.h(ybot + 3.0, A["VSS"], B["VSS"], WP)

    g1 = y_cpl - GAP / 2          # OTA1 -> cpl
    g2 = y_o2 - GAP / 2           # cpl -> OTA2
    g3 = y_o2 + od.height() + GAP / 2

    def trunk(x, ys):
        r.v(x, min(ys), max(ys))

    # INN1, INN2: straight Metal4 (the arrays are aligned to them)
    for o, f in ((o1, f1), (o2, f2)):
        x1, y1 = r.pin(o["INN"])
        x2, y2 = r.pin(f["INN"])
        if abs(y1 - y2) > 0.05:
            raise ValueError(f"INN not aligned: {y1} {y2}")
        r.h(y2, x1, x2)
    # OUT1: OTA1 (left) -> trunk A -> cpl; across g1 -> trunk B -> fb1
    trunk(A["OUT1"], [r.branch(o1["OUT"], A["OUT1"]), r.branch(c["OUT1"], A["OUT1"]), g1])
    r.cross(g1, A["OUT1"], B["OUT1"])
    trunk(B["OUT1"], [g1, r.branch(f1["OUT"], B["OUT1"])])
    label(top, "OUT1", "Metal4", cx, g1)
    # P2: cpl (right) -> trunk B -> across g2 -> trunk A -> OTA2's INP
    trunk(B["P2"], [r.branch(c["P2"], B["P2"]), g2])
    r.cross(g2, B["P2"], A["P2"])
    trunk(A["P2"], [g2, r.branch(o2["INP"], A["P2"])])
    label(top, "P2", "Metal4", cx, g2)
    # BB: OTA2 (right) -> trunk B -> port at the top; across g3 -> trunk A -> fb2
    trunk(B["BB"], [r.branch(o2["OUT"], B["BB"]), g3, y_top])
    r.cross(g3, B["BB"], A["BB"])
    trunk(A["BB"], [g3, r.branch(f2["OUT"], A["BB"])])
    # IB2: OTA2 and cpl -> port at the top; VREF: cpl -> port at the top
    trunk(A["IB2"], [r.branch(c["IB"], A["IB2"]), r.branch(o2["IB"], A["IB2"]), y_top])
    trunk(A["VREF"], [r.branch(c["VREF"], A["VREF"]), y_top])
    # IB1: OTA1 -> port at the bottom
    trunk(B["IB1"], [r.branch(o1["IB"], B["IB1"]), ybot])
    # detector: DET (right) -> trunk B -> OTA1's INP; VCT (right), IBD (left) -> ports at the bottom
    yd = r.branch(r.lead(d["DET"], dx=1.0), B["DET"])
    trunk(B["DET"], [yd, r.branch(o1["INP"], B["DET"])])
    label(top, "DET", "Metal4", (d["DET"][1][2] + B["DET"]) / 2, yd)
    trunk(B["VCT"], [r.branch(r.lead(d["VCT"], dx=1.5), B["VCT"]), ybot])
    trunk(A["IBD"], [r.branch(r.lead(d["IBD"], dx=-1.5), A["IBD"]), ybot])
    r.branch(r.lead(d["VDD"], dx=-1.5), A["VDD"])
    metal, b = d["VSS"]                                   # Metal5, at the bottom edge
    x = (b[0] + b[2]) / 2
    r.v(x, b[3], ybot + 3.0, 1.0, metal)
    r.via(x, ybot + 3.0, "Metal4", metal)
    for name in ("RFP", "RFN"):
        metal, b = d[name]
        x = (b[0] + b[2]) / 2
        r.v(x, b[3], ybot, W, metal)
        port(top, name, metal, x - W / 2, ybot - W / 2, x + W / 2, ybot + 0.5)
    # supplies of the column and the arrays
    for cellp, side in ((c, A), (f1, B), (f2, A)):
        r.branch(cellp["VDD"], side["VDD"])
        r.branch(cellp["VSS"], side["VSS"])
    for o, yv, yg in ((o1, g1 + 1.5, y_o1 - GAP / 2), (o2, g3 + 1.5, g2 - 1.5)):
        x, y = o["VDD"][1][0] + 0.5, o["VDD"][1][3]             # top edge -> B
        r.v(x, y - 0.25, yv)
        r.via(x, yv)
        r.h(yv, x, B["VDD"])
        r.via(B["VDD"], yv)
        x, y = o["VSS"][1][0] + 0.5, o["VSS"][1][1]             # bottom edge -> A
        r.v(x, y + 0.25, yg)
        r.via(x, yg)
        r.h(yg, x, A["VSS"])
        r.via(A["VSS"], yg)
    # ports at the edges
    for name, x, y in (("VDD", A["VDD"], ybot + 1.5), ("VSS", B["VSS"], ybot + 3.0)):
        r.v(x, y, ybot, WP)
        port(top, name, "Metal3", x - WP / 2, ybot - W / 2, x + WP / 2, ybot + 0.5)
    for name, x in (("IB1", B["IB1"]), ("VCT", B["VCT"]), ("IBD", A["IBD"])):
        port(top, name, "Metal3", x - W / 2, ybot - W / 2, x + W / 2, ybot + 0.5)
    for name, x in (("BB", B["BB"]), ("IB2", A["IB2"]), ("VREF", A["VREF"])):
        port(top, name, "Metal3", x - W / 2, y_top - 0.5, x + W / 2, y_top + W / 2)
    return top


if __name__ == "__main__":
    ly = klib.new_layout()
    klib.finish(ly, draw(ly), "pw_core", ROOT, budget=150000.0)
