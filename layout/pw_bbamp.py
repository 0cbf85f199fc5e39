# pw_bbamp: the baseband networks
"""pw_bbamp_fb1, pw_bbamp_fb2 and pw_bbamp_cpl (spice/pw_bbamp.spice).

$PYTHON_EXE layout/pw_bbamp.py: build/gds/pw_bbamp_fb1.gds, _fb2.gds, _cpl.gds
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klib  # noqa: E402
from klib import db, pcell, port, rect, via_stack  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# feedback networks: Rg and 9 Rf units of one rppd, Cg of cmim units
FB = {
    "pw_bbamp_fb1": dict(w=1.0, l=95.9, pitch=2.0, unit=64.6, nx=4, ny=4,   # Cg 16 x 6.27 pF
                         dw=0.3, dl=0.5, cf=None, ry=80.0),
    "pw_bbamp_fb2": dict(w=0.5, l=196.6, pitch=1.5, unit=64.6, nx=1, ny=4,  # Cg 4 x 6.27 pF
                         dw=0.15, dl=1.0, cf=4.7, ry=56.0),
}
CC = 51.4          # C_c: one cmim, 4.0 pF
TRACK = 0.6        # Metal2 track pitch
GAP = 0.9          # device to device


# ---------------------------------------------------------------- helpers


def _um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def shapes(inst, name):
    """Merged boxes of one layer of a placed PCell, left to right, in um."""
    ly = inst.cell.layout()
    region = db.Region(inst.cell.begin_shapes_rec(klib.layer(ly, name))).merged()
    region.transform(inst.trans)
    return sorted((_um(p.bbox()) for p in region.each()), key=lambda b: (b[0], b[1]))


def mos(cell, kind, w, l, x, y):
    """One MOS finger at (x, y); returns its terminals: s, d (Metal1 strips), g (poly), top of Activ."""
    inst = pcell(cell.layout(), cell, kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
    m1 = shapes(inst, "Metal1")
    act = shapes(inst, "Activ")
    return dict(inst=inst, s=m1[0], d=m1[-1], g=shapes(inst, "GatPoly")[0],
                top=max(a[3] for a in act), x1=min(a[0] for a in act), x2=max(a[2] for a in act))


def gate_pad(cell, dev):
    """Poly head, contact and Metal1 above the gate; returns the Metal1 box."""
    g, xc = dev["g"], (dev["g"][0] + dev["g"][2]) / 2
    c0 = klib.snap(dev["top"] + 0.15)          # Cnt.e: 0.14 to Activ
    rect(cell, "GatPoly", xc - 0.15, g[3] - 0.05, xc + 0.15, c0 + 0.23)
    rect(cell, "Cont", xc - 0.08, c0, xc + 0.08, c0 + 0.16)
    box = (xc - 0.16, c0 - 0.08, xc + 0.16, c0 + 0.24)
    rect(cell, "Metal1", *box)
    return box


def tap(cell, kind, x, y):
    """A 1u x 1u ptap1 or ntap1 (NBL.a wants ntap1 1 um wide); returns its Metal1 box."""
    inst = pcell(cell.layout(), cell, kind + "1", {"w": "1u", "l": "1u"}, x, y)
    return shapes(inst, "Metal1")[0]


def via1(cell, x, y):
    """Via1 with its Metal1 and Metal2 enclosures."""
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stub(cell, box, y):
    """Metal1 from the top of a terminal up to a track at y, with a Via1."""
    xc = (box[0] + box[2]) / 2
    rect(cell, "Metal1", xc - 0.08, box[3] - 0.05, xc + 0.08, y)
    via1(cell, xc, y)
    return xc


def m4_port(cell, net, x, y):
    """A port on Metal4 over a Metal2 track: Via2 and Via3, pads 0.5 x 0.3."""
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal3", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    port(cell, net, "Metal4", x - 0.25, y - 0.15, x + 0.25, y + 0.15)


def track(cell, y, x1, x2, metal="Metal2"):
    rect(cell, metal, min(x1, x2) - 0.2, y - 0.15, max(x1, x2) + 0.2, y + 0.15)


def cap_array(cell, unit, nx, ny, x=0.0, y=0.0):
    """nx x ny cmim units under one Metal5 and one TopMetal1 sheet; (MIM box, top plate)."""
    ly = cell.layout()
    p = unit + 1.2                                   # MIM.c: Metal5 0.6 beyond each
    insts = [pcell(ly, cell, "cmim", {"w": f"{unit}u", "l": f"{unit}u"}, x + i * p, y + j * p)
             for i in range(nx) for j in range(ny)]
    tm = shapes(insts[0], "TopMetal1")[0]
    inset = tm[0] - x
    x2, y2 = x + nx * p - 1.2, y + ny * p - 1.2
    rect(cell, "Metal5", x - 0.6, y - 0.6, x2 + 0.6, y2 + 0.6)
    rect(cell, "TopMetal1", x + inset, y + inset, x2 - inset, y2 - inset)
    return (x, y, x2, y2), (x + inset, y + inset, x2 - inset, y2 - inset)


def plate_tap(cell, box, tab):
    """Metal2..TopMetal1 stack on an island at box, and a TopMetal1 tab to a plate."""
    via_stack(cell, "Metal2", "TopMetal1", *box)
    rect(cell, "TopMetal1", *tab)


# ---------------------------------------------------------------- feedback


def draw_fb(layout, name, ry=None):
    """Rg, 9 Rf units, Cg array, clamps and stage 2's Cf; ports on Metal4 at the left."""
    p = FB[name]
    cell = layout.create_cell(name)
    mim, plate = cap_array(cell, p["unit"], p["nx"], p["ny"])
    w, l, pitch = p["w"], p["l"], p["pitch"]
    ry = klib.snap(p["ry"] if ry is None else ry)
    x0 = 10.0
    # array: D Rf1 Rf2 Rf3 Rf4 Rg Rf5 Rf6 Rf7 Rf8 Rf9 D (Rg at the centre)
    order = ["D", "F1", "F2", "F3", "F4", "G", "F5", "F6", "F7", "F8", "F9", "D"]
    xs = [klib.snap(x0 + i * pitch) for i in range(len(order))]
    for x in xs:
        pcell(layout, cell, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0"}, x, ry)
    yb, yt = ry - 0.28, ry + l + 0.28                 # head centres
    c = [x + w / 2 for x in xs]

    def head(i, y):
        return (xs[i] + 0.02, y - 0.15, xs[i] + w - 0.02, y + 0.15)

    def link(i, j, y):
        rect(cell, "Metal1", xs[i] + 0.02, y - 0.15, xs[j] + w - 0.02, y + 0.15)

    # Rf chain OUT-F1..F8-INN: tops 1-2 3-4 6-7 8-9, bottoms 2-3 7-8 9-10, 4-6 on Metal2
    for i, j in ((1, 2), (3, 4), (6, 7), (8, 9)):
        link(i, j, yt)
    for i, j in ((2, 3), (7, 8), (9, 10)):
        link(i, j, yb)
    via1(cell, c[4], yb)
    via1(cell, c[6], yb)
    track(cell, yb, c[4], c[6])
    # dummies: both heads to a strip beside them, up to VSS
    vss_y = yt + 1.0
    for i, sx in ((0, xs[0] - 0.5), (11, xs[11] + w + 0.3)):
        rect(cell, "Metal1", sx, yb - 0.15, sx + 0.2, vss_y + 0.145)
        for y in (yb, yt):
            rect(cell, "Metal1", min(sx, xs[i]), y - 0.15, max(sx + 0.2, xs[i] + w), y + 0.15)
        via1(cell, sx + 0.1, vss_y)
    # tracks at the top: VSS, INN (on the heads), OUT, VDD
    inn_y, out_y, vdd_y = yt, yt - 1.2, yt - 1.8
    xl = -8.6 if p["cf"] else -4.0
    via1(cell, c[5], inn_y)
    via1(cell, c[10], inn_y)
    # OUT: Rf1's bottom head -> Metal2 -> Metal3 up the left side -> OUT track
    ox = x0 - 1.0
    via1(cell, c[1], yb)
    track(cell, yb, ox, c[1])
    via2(cell, ox, yb)
    rect(cell, "Metal3", ox - 0.15, yb - 0.15, ox + 0.15, out_y + 0.15)
    via2(cell, ox, out_y)
    # G: Rg's bottom head -> Metal2 -> island -> TopMetal1 tab onto the Cg sheet
    gy = yb - 1.5
    rect(cell, "Metal1", c[5] - 0.08, gy, c[5] + 0.08, yb)
    via1(cell, c[5], gy)
    track(cell, gy, c[5], -2.5)
    plate_tap(cell, (-3.8, gy - 1.3, -1.2, gy + 1.3), (-3.8, gy - 1.3, plate[0] + 1.0, gy + 1.3))
    # clamp pair in one n-well at VDD, with an ntap; a ptap for the substrate
    ya = klib.snap(yt - 3.0)
    d1 = mos(cell, "pmos", p["dw"], p["dl"], 4.0, ya - p["dw"])
    d2 = mos(cell, "pmos", p["dw"], p["dl"], klib.snap(d1["x2"] + GAP), ya - p["dw"])
    nt = tap(cell, "ntap", 2.1, ya - 1.0)
    pt = tap(cell, "ptap", 0.2, ya - 1.0)
    rect(cell, "NWell", 1.8, ya - 1.31, d2["x2"] + 0.31, ya + 0.7)
    for box in (d1["s"], gate_pad(cell, d1), d2["d"]):
        stub(cell, box, inn_y)
    for box in (d1["d"], d2["s"], gate_pad(cell, d2)):
        stub(cell, box, out_y)
    stub(cell, nt, vdd_y)
    px = stub(cell, pt, vss_y)
    track(cell, inn_y, xl, c[10])
    track(cell, out_y, xl, ox)
    track(cell, vdd_y, xl, (nt[0] + nt[2]) / 2)
    track(cell, vss_y, xl, xs[11] + w + 0.4)
    # VSS: Metal2 -> Metal5 sheet
    via_stack(cell, "Metal2", "Metal5", -4.0, vss_y - 0.6, -2.0, vss_y + 0.6)
    rect(cell, "Metal5", -4.0, vss_y - 0.6, mim[0], vss_y + 0.6)
    ports = {"INN": inn_y, "OUT": out_y, "VDD": vdd_y, "VSS": vss_y}
    if p["cf"]:
        # Cf across OUT-INN, below the tracks: Metal5 plate up to INN, top plate
        # through an island below it and Metal3 up to OUT
        s = p["cf"]
        cx, cy = -10.0, klib.snap(yt - 9.0)
        cf = pcell(layout, cell, "cmim", {"w": f"{s}u", "l": f"{s}u"}, cx, cy)
        tp = shapes(cf, "TopMetal1")[0]
        via_stack(cell, "Metal2", "Metal5", -6.3, inn_y - 0.35, -5.6, inn_y + 0.35)
        rect(cell, "Metal5", -6.3, cy + s, -5.6, inn_y + 0.35)
        isl = (-9.6, cy - 4.0, -7.0, cy - 1.4)
        via_stack(cell, "Metal3", "TopMetal1", *isl)
        rect(cell, "TopMetal1", isl[0], isl[1], isl[2], tp[1] + 1.5)
        rect(cell, "Metal3", -8.45, isl[1], -8.15, out_y + 0.15)
        via2(cell, -8.3, out_y)
    # ports on Metal4 at the left edge; VSS on its stack, INN on Cf's
    for net, y in ports.items():
        if net == "VSS":
            port(cell, net, "Metal4", -4.0, y - 0.6, -2.0, y + 0.6)
        elif net == "INN" and p["cf"]:
            port(cell, net, "Metal4", -6.3, y - 0.35, -5.6, y + 0.35)
        elif net == "OUT" and p["cf"]:
            rect(cell, "Via3", -8.395, y - 0.095, -8.205, y + 0.095)
            port(cell, net, "Metal4", -8.55, y - 0.15, -8.05, y + 0.15)
        else:
            m4_port(cell, net, xl + 1.2, y)
    return cell


def draw_fb1(layout, ry=None):
    return draw_fb(layout, "pw_bbamp_fb1", ry)


def draw_fb2(layout, ry=None):
    return draw_fb(layout, "pw_bbamp_fb2", ry)


# ---------------------------------------------------------------- coupling


def draw_cpl(layout):
    """C_c and the pseudo-resistor Rb: one row, tracks and C_c above; P2 on the right."""
    cell = layout.create_cell("pw_bbamp_cpl")
    nets = ["VSS", "VREF", "NG", "ND", "PG", "P2", "VDD", "IB"]
    ty = {n: 5.4 + k * TRACK for k, n in enumerate(nets)}
    at = {n: [] for n in nets}
    x = 0.0

    def dev(kind, w, l, s, d, g):
        nonlocal x
        m = mos(cell, kind, w, l, x, 0.0)
        for box, net in ((m["s"], s), (m["d"], d), (gate_pad(cell, m), g)):
            at[net].append(stub(cell, box, ty[net]))
        x = klib.snap(m["x2"] + GAP)
        return m

    def tie(kind, net):
        nonlocal x
        at[net].append(stub(cell, tap(cell, kind, x, 0.0), ty[net]))
        x = klib.snap(x + 1.0 + GAP)

    tie("ptap", "VSS")
    dev("nmos", 4.0, 1.0, "VREF", "NG", "NG")       # MNQ: NMOS replica
    dev("nmos", 1.0, 2.0, "VSS", "ND", "ND")        # MND: sink diode
    dev("nmos", 1.0, 2.0, "VSS", "PG", "ND")        # MNS: sink
    dev("nmos", 0.3, 12.0, "VREF", "P2", "NG")      # MNR: Rb, NMOS half
    tie("ptap", "VSS")
    x += 1.0
    w1 = x - 0.5
    tie("ntap", "VDD")
    dev("pmos", 0.15, 2.0, "VDD", "NG", "IB")       # MP1: I_rep
    dev("pmos", 0.15, 2.0, "VDD", "ND", "IB")       # MP2: I_rep
    rect(cell, "NWell", w1, -0.5, x - GAP + 0.31, 4.6)
    x += 2.0
    w2 = x - 0.5
    tie("ntap", "VREF")
    dev("pmos", 4.0, 1.0, "VREF", "PG", "PG")       # MPQ: PMOS replica
    dev("pmos", 0.3, 12.0, "VREF", "P2", "PG")      # MPR: Rb, PMOS half
    rect(cell, "NWell", w2, -0.5, x - GAP + 0.31, 4.6)
    xr = x - GAP
    xl = -3.0
    for n in nets:
        lo = xl if n in ("VSS", "VREF", "VDD", "IB") else min(at[n])
        hi = xr + 2.0 if n == "P2" else max(at[n])
        track(cell, ty[n], lo, hi)
    # C_c: Metal5 plate on OUT1, top plate on P2 (the plate with less C to substrate)
    cy = klib.snap(ty["IB"] + 3.0)
    cc = pcell(layout, cell, "cmim", {"w": f"{CC}u", "l": f"{CC}u"}, 1.0, cy)
    tp = shapes(cc, "TopMetal1")[0]
    # P2: track -> Metal3 up the right side -> island -> TopMetal1 tab
    px = xr + 2.0
    via2(cell, px, ty["P2"])
    isl = (max(px - 1.3, 1.0 + CC + 1.2), cy + 2.0, max(px - 1.3, 1.0 + CC + 1.2) + 2.6, cy + 4.6)
    rect(cell, "Metal3", px - 0.15, ty["P2"], px + 0.15, isl[1] + 0.5)
    rect(cell, "Metal3", min(px - 0.15, isl[0]), isl[1], max(px + 0.15, isl[2]), isl[1] + 0.6)
    via_stack(cell, "Metal3", "TopMetal1", *isl)
    rect(cell, "TopMetal1", tp[2] - 1.5, isl[1], isl[2], isl[3])
    # OUT1: Metal5 plate -> tab on the left -> Metal2
    oy = cy + 2.0
    rect(cell, "Metal5", xl, oy, 1.0, oy + 1.4)
    via_stack(cell, "Metal2", "Metal5", xl, oy, xl + 1.6, oy + 1.4)
    port(cell, "OUT1", "Metal4", xl, oy, xl + 1.6, oy + 1.4)
    for n in ("VSS", "VREF", "VDD", "IB"):
        m4_port(cell, n, xl + 0.6, ty[n])
    port(cell, "P2", "Metal3", px - 0.15, ty["P2"] + 1.0, px + 0.15, ty["P2"] + 2.0)
    return cell


def draw(layout):
    """The three cells: fb1, cpl, fb2."""
    return draw_fb1(layout), draw_cpl(layout), draw_fb2(layout)


if __name__ == "__main__":
    ly = klib.new_layout()
    for c in draw(ly):
        path = klib.write(ly, c, os.path.join(ROOT, "build/gds", c.name + ".gds"), "layout/pw_bbamp.py")
        b = c.dbbox()
        print(f"{c.name}: {b.width():.1f} x {b.height():.1f} um -> {os.path.relpath(path, ROOT)}")
