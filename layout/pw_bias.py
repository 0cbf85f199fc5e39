# pw_bias layout: constant-gm bias, VREF and VCT
"""The bias placed in rows and wired as spice/pw_bias.spice.

$PYTHON_EXE layout/pw_bias.py (make layout): build/gds/pw_bias.gds, doc/img/pw_bias.png

Floorplan, bottom up: the rppd unit arrays (RB, RC, VREF divider, VCT
divider) with the two MIMs over them and the long PMOS (MPQ, MSU) standing
beside them; channel 0; the NMOS row; channel 1; the PMOS row and MPR's
well; channel 2. Pins leave a row on Metal2 (S/D down, gates up) to Metal3
tracks in the channels; a net in more than one channel, or a port, has a
Metal4 spine. Ports at the top edge on Metal4.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import klib  # noqa: E402
from klib import guard_ring, pcell, port, rect, snap  # noqa: E402

BUDGET = 15000.0
GAP = 0.6        # Activ to Activ in a row
TP = 0.8         # track pitch
TW = 0.3         # track and spine width
SW = 0.2         # stub width
PAD = 0.4        # via pad
CLEAR = 0.61     # stubs of two nets closer than this in x must not overlap in y
RPITCH = 1.5     # rppd column pitch

# rppd arrays: name, unit length, then the columns (None: dummy, on VSS)
# RB 300u = 5 x 60; RC 1077u = 18 x 59.835; R1 14.2u = 4 x 56.8 in
# parallel, R2A + R2 909u = 16 x 56.8; RT 1123u = 19 x 59.105, RBT 415u =
# 7 x 59.285 (7 nm per unit shorter than RT's: the ratio exact)
ARRAYS = [
    ("RB", [60.0] * 7),
    ("RC", [59.835] * 20),
    ("VREF", [56.8] * 22),
    ("VCT", [59.105] * 20 + [59.285] * 8),
]

# NMOS row: (name, w, l, S, G, D); S/D pins down to channel 0, gate up to 1
NROW = [
    ("DN1", 3, 2, "VSS", "VSS", "VSS"),
    ("MN2A", 3, 2, "NS", "VGN", "VGP"),
    ("MN2B", 3, 2, "NS", "VGN", "VGP"),
    ("MN1", 3, 2, "VSS", "VGN", "VGN"),
    ("MN2C", 3, 2, "NS", "VGN", "VGP"),
    ("MN2D", 3, 2, "NS", "VGN", "VGP"),
    ("DN2", 3, 2, "VSS", "VSS", "VSS"),
    None,
    ("MSD", 3, 2, "VSS", "VGN", "SU"),
    ("MOR", 3, 2, "VSS", "VGN", "VCTI"),
    ("MSK", 0.5, 0.5, "VSS", "SU", "VGP"),
    ("MC1", 8, 2, "VSS", "CA", "CX"),
    ("MC2", 2, 1, "CA", "CX", "CP"),
    None,
    ("DN3", 3, 2, "VSS", "VSS", "VSS"),
    ("MOD", 3, 2, "VSS", "VGO", "IBD"),
    ("MO1A", 3, 2, "VSS", "VGO", "IB1"),
    ("MO2A", 3, 2, "VSS", "VGO", "IB2"),
    ("MNO", 3, 2, "VSS", "VGO", "VGO"),
    ("MO2B", 3, 2, "VSS", "VGO", "IB2"),
    ("MO1B", 3, 2, "VSS", "VGO", "IB1"),
    ("MOC", 3, 2, "VSS", "VGO", "IBC"),
    ("DN4", 3, 2, "VSS", "VSS", "VSS"),
    None,
    ("MNQA", 0.5, 2, "VCTF", "NGR", "NGR"),
    ("MNQB", 0.5, 2, "VCTF", "NGR", "NGR"),
    ("MNQC", 0.5, 2, "VCTF", "NGR", "NGR"),
    ("MF1", 0.5, 2, "VCTF", "NGR", "F1"),
    ("MF2", 0.5, 2, "F1", "NGR", "F2"),
    ("MF3", 0.5, 2, "F2", "NGR", "F3"),
    ("MF4", 0.5, 2, "F3", "NGR", "VCT"),
]

# PMOS row (body VDD): S/D down to channel 1, gate up to 2
PROW = [
    ("DP1", 1, 2, "VDD", "VDD", "VDD"),
    ("MP6A", 1, 2, "VDD", "VGP", "VREF"),
    ("MP6B", 1, 2, "VDD", "VGP", "VREF"),
    ("MP3", 1, 2, "VDD", "VGP", "VGN"),
    ("MP4", 1, 2, "VDD", "VGP", "VGP"),
    ("MP6C", 1, 2, "VDD", "VGP", "VREF"),
    ("MP6D", 1, 2, "VDD", "VGP", "VREF"),
    ("DP2", 1, 2, "VDD", "VDD", "VDD"),
    None,
    ("MPX", 0.5, 2, "VDD", "VGP", "CX"),
    ("MPC", 0.5, 2, "VDD", "CP", "CP"),
    ("MPP", 0.33, 2, "VDD", "VGP", "VGO"),
    ("MPS", 0.46, 2, "VDD", "CP", "VGO"),
]
# MPR: 4 x pmos 4u/0.2u in a well of its own (body AP), drain to gate
MPR_N, MPR_W, MPR_L = 4, 4.0, 0.2

PORTS = ["VDD", "VSS", "IBD", "IB1", "IB2", "IBC", "VCT", "VREF"]
# inner nets labelled in the top cell (the start-up bench probes and holds them)
LABELS = ["VGP", "VGN", "NS", "SU", "CP", "CA", "CX", "VGO", "NGR", "AP", "VCTI", "VCTF"]


class Pin:
    """A pin: net, x, y of its pad, side ('up' to the channel above, 'down')."""

    def __init__(self, net, x, y, side, layer="Metal1"):
        self.net, self.x, self.y, self.side, self.layer = net, snap(x), snap(y), side, layer


def via(cell, x, y, lo, hi, w=PAD, h=PAD):
    """Single cuts from lo up to hi, with pads."""
    i, j = klib.METALS.index(lo), klib.METALS.index(hi)
    for k in range(i, j + 1):
        rect(cell, klib.METALS[k], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    for k in range(i + 1, j + 1):
        cut = klib.CUTS[klib.METALS[k]][0]
        rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------- devices


def mos_pins(x, y, w, l, nets, tie_dg=False):
    """Pins of one finger at (x, y): gate pad above, S and D pads below."""
    s, g, d = nets
    gc = x + 0.34 + l / 2
    pins = [Pin(g, gc, y + w + 0.45, "up"), Pin(s, x + 0.15, y - 0.55, "down")]
    if not tie_dg:
        pins.append(Pin(d, x + l + 0.53, y - 0.55, "down"))
    return pins


def mos(cell, kind, x, y, w, l, nets, tie_dg=False):
    """One PCell finger at (x, y): S and D pads below, gate contact above; pins."""
    pcell(cell.layout(), cell, kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x, y)
    xs, xd = x + 0.15, x + l + 0.53
    gc = x + 0.34 + l / 2
    top = y + w
    rect(cell, "GatPoly", gc - 0.15, top + 0.18, gc + 0.15, top + 0.60)
    if l < 0.3:
        rect(cell, "GatPoly", x + 0.34, top, x + 0.34 + l, top + 0.18)
    rect(cell, "Cont", gc - 0.08, top + 0.37, gc + 0.08, top + 0.53)
    if tie_dg:                                   # drain up to the gate pad
        rect(cell, "Metal1", gc - 0.2, top + 0.25, xd + 0.08, top + 0.65)
        rect(cell, "Metal1", xd - 0.08, top - 0.1, xd + 0.08, top + 0.65)
    for px in ([xs] if tie_dg else [xs, xd]):
        rect(cell, "Metal1", px - 0.08, y - 0.55, px + 0.08, y + 0.1)
    return mos_pins(x, y, w, l, nets, tie_dg)


def mos_row(cell, kind, devices, x0, y0):
    """Devices side by side, bottoms at y0 (cell None: pins only); pins and the row's box."""
    pins, x, wmax = [], x0, 0
    for dev in devices:
        if dev is None:
            x += 1.5
            continue
        _, w, l, s, g, d = dev
        if cell is None:
            pins += mos_pins(snap(x), y0, w, l, (s, g, d))
        else:
            pins += mos(cell, kind, snap(x), y0, w, l, (s, g, d))
        wmax = max(wmax, w)
        x += l + 0.68 + GAP
    return pins, (x0, y0 - 1.05, x - GAP, y0 + wmax + 0.95)


def mpr_row(cell, x0, y0):
    """MPR's four fingers; pins and right edge."""
    pins, p = [], MPR_L + 0.68 + GAP
    for k in range(MPR_N):
        args = (snap(x0 + k * p), y0, MPR_W, MPR_L, ("AP", "VCTI", "VCTI"), True)
        pins += mos(cell, "pmos", *args) if cell is not None else mos_pins(*args)
    return pins, x0 + MPR_N * p - GAP


def ring_pin(net, inner, side):
    """A pin on a 0.36 ring's lower-left ('down') or upper-right ('up') corner."""
    if side == "down":
        return Pin(net, inner[0] - 0.18, inner[1] - 0.18, "down")
    return Pin(net, inner[2] + 0.18, inner[3] + 0.18, "up")


def long_pmos(cell, x, y, l, nets, yg):
    """A long PMOS standing (rot 90): S at the bottom, D at the top, gate tab at yg."""
    s, g, d = nets
    pcell(cell.layout(), cell, "pmos", {"w": "0.15u", "l": f"{l:g}u", "ng": "1"}, x, y, rot=90)
    # poly x: x-0.405..x+0.105; S M1 y+0.07..0.23 (x-0.28..x-0.02), D at y+l+0.51..l+0.67
    rect(cell, "GatPoly", x + 0.105, yg - 0.15, x + 0.755, yg + 0.15)
    rect(cell, "Cont", x + 0.525, yg - 0.08, x + 0.685, yg + 0.08)
    pins = [Pin(g, x + 0.605, yg, "up")]
    yd = y + l + 0.59
    rect(cell, "Metal1", x - 0.28, yd - 0.08, x - 0.02, yd + 0.6)
    pins.append(Pin(d, x - 0.15, yd + 0.45, "up"))
    return pins, (x - 0.28, y + 0.07, x - 0.02, y + 0.23)


# ---------------------------------------------------------------- resistors


def resistors(cell, x0, ry):
    """The four rppd arrays; returns pins and the right edge."""
    ly = cell.layout()
    pins, x = [], x0
    cols = {}
    for name, lengths in ARRAYS:
        xs = []
        for ln in lengths:
            pcell(ly, cell, "rppd", {"w": "0.5u", "l": f"{ln:g}u", "b": "0"}, snap(x), ry)
            xs.append((snap(x), ln))
            x += RPITCH
        cols[name] = xs
        x += RPITCH

    def cx(c):
        return c[0] + 0.25

    def yb(c):
        return ry - 0.28

    def yt(c):
        return ry + c[1] + 0.28

    def head(c, top):
        y = yt(c) if top else yb(c)
        return (c[0] + 0.02, y - 0.15, c[0] + 0.48, y + 0.15)

    def link(a, b, top):
        ha, hb = head(a, top), head(b, top)
        rect(cell, "Metal1", ha[0], min(ha[1], hb[1]), hb[2], max(ha[3], hb[3]))

    def pin(c, net, top):
        pins.append(Pin(net, cx(c), yt(c) if top else yb(c), "up"))

    def dummy(c):
        pin(c, "VSS", True)
        pin(c, "VSS", False)

    def chain(units, net_a, net_b, start_top=True):
        """Units in series, net_a at the first's start, net_b at the last's end."""
        top = start_top
        pin(units[0], net_a, top)
        for a, b in zip(units, units[1:]):
            top = not top
            link(a, b, top)
        pin(units[-1], net_b, not top)

    rb = cols["RB"]
    dummy(rb[0]), dummy(rb[-1])
    chain(rb[1:-1], "NS", "VSS")
    rc = cols["RC"]
    dummy(rc[0]), dummy(rc[-1])
    chain(rc[1:-1], "CA", "VSS")
    vr = cols["VREF"]
    dummy(vr[0]), dummy(vr[-1])
    r1, r2 = vr[1:5], vr[5:21]
    link(r1[0], r1[-1], True)                 # R1: four in parallel
    link(r1[0], r2[0], False)
    pin(r1[0], "VREF", True)
    pin(r1[-1], "AP", False)
    chain(r2, "AP", "VSS", start_top=False)
    vc = cols["VCT"]
    dummy(vc[0]), dummy(vc[-1])
    rt, rbt = vc[1:20], vc[20:27]
    chain(rt, "VCTI", "VCTF")
    link(rt[-1], rbt[0], False)
    chain(rbt, "VCTF", "VSS", start_top=False)
    pins = [p for p in pins if not (p.net == "VCTF" and p.x == snap(cx(rbt[0])))]
    return pins, x - RPITCH, cols


# ---------------------------------------------------------------- routing


def assign_tracks(nets_iv):
    """Left-edge packing: {net: (x1, x2)} -> {net: track index}."""
    tracks, out = [], {}
    for net, (a, b) in sorted(nets_iv.items(), key=lambda t: t[1][0]):
        for i, end in enumerate(tracks):
            if end + TP < a:
                tracks[i] = b
                out[net] = i
                break
        else:
            tracks.append(b)
            out[net] = len(tracks) - 1
    return out, len(tracks)


def check_stubs(stubs):
    """Stubs (net, x, y1, y2) of two nets must keep CLEAR in x where they overlap in y."""
    bad = []
    for i, (na, xa, a1, a2) in enumerate(stubs):
        for nb, xb, b1, b2 in stubs[i + 1:]:
            if na != nb and abs(xa - xb) < CLEAR and min(a2, b2) + 0.21 > max(a1, b1):
                bad.append((na, xa, nb, xb))
    return bad


# ---------------------------------------------------------------- the cell


def draw(layout):
    c = layout.create_cell("pw_bias")

    # --- row 0: resistors, long PMOS column, MIMs
    ry = 2.0
    xcol = 1.0                       # NWell column: ntap strip, MPQ, MSU
    rx0 = xcol + 7.0
    rpins, rx1, cols = resistors(c, rx0, ry)
    ring_r = (rx0 - 0.8, ry - 1.2, rx1 + 1.3, ry + 61.3)      # pSD 0.31 from the rppd's
    guard_ring(c, "ptap", *ring_r)
    rpins.append(ring_pin("VSS", ring_r, "up"))
    # long PMOS: ntap strip, MPQ (60u), MSU (30u)
    ytop0 = ry + 61.66
    rect(c, "NWell", xcol - 0.5, ry - 1.56, xcol + 5.0, ytop0)
    rect(c, "Activ", xcol, ry, xcol + 0.36, ry + 60.0)
    rect(c, "Metal1", xcol, ry, xcol + 0.36, ry + 60.0)
    klib.cuts(c, "Cont", xcol, ry, xcol + 0.36, ry + 60.0, 0.16, 0.18, 0.20, 0.07)
    rpins.append(Pin("VDD", xcol + 0.18, ry + 59.5, "up"))
    xq, xu = xcol + 1.8, xcol + 3.9
    qpins, qs = long_pmos(c, xq, ry, 60, ("VDD", "VGP", "NGR"), ry + 58.3)
    upins, us = long_pmos(c, xu, ry + 29.4, 30, ("VDD", "VSS", "SU"), ry + 58.3)
    rpins += qpins + upins
    for sx in (qs, us):                               # sources to the ntap strip
        rect(c, "Metal1", xcol, sx[1], sx[2], sx[3])
    # MIMs over the arrays: VREF's and VCT's, bottom plates on VSS
    mims = []
    for net, mx in (("VREF", rx0 + 14.0), ("VCT", rx0 + 58.0)):
        my = ry + 19.0
        pcell(layout, c, "cmim", {"w": "36.5u", "l": "36.5u"}, mx, my)
        mims.append((net, mx, my))

    # MIM pins in channel 0 (x only)
    mim_pins = []
    for net, mx, my in mims:
        mim_pins.append(Pin(net, mx + 33.0, 0, "mim"))
        mim_pins.append(Pin("VSS", mx + 3.0, 0, "plate"))

    def plan(nx0, px0):
        """Rows at nx0, px0: channels, spines, tracks, y; raises on stubs too close."""
        n_pins, n_box = mos_row(None, "nmos", NROW, nx0, 0.0)
        p_pins, p_box = mos_row(None, "pmos", PROW, px0, 0.0)
        mpr_x0 = p_box[2] + 5.0
        m_pins, mpr_x1 = mpr_row(None, mpr_x0, 0.0)
        m_box = (mpr_x0, p_box[1], mpr_x1, MPR_W + 0.95)
        # channel 0: row 0 up, NMOS down, MIMs; 1: NMOS up, PMOS down; 2: PMOS up
        rings = {"n": ("VSS", n_box, 0), "p": ("VDD", p_box, 1), "m": ("AP", m_box, 1)}

        def inner(box):
            return (box[0] - 0.7, box[1], box[2] + 0.7, box[3])

        def chans(n_pins, p_pins, m_pins, rp):
            ch = [rpins + mim_pins,
                  [p for p in n_pins if p.side == "down"] + [rp["n"]],
                  [p for p in n_pins if p.side == "up"],
                  [p for p in p_pins + m_pins if p.side == "down"] + [rp["p"], rp["m"]],
                  [p for p in p_pins + m_pins if p.side == "up"]]
            return ch

        rp = {k: ring_pin(net, inner(box), "down") for k, (net, box, _) in rings.items()}
        ch = chans(n_pins, p_pins, m_pins, rp)
        present = {}
        for i, pins in enumerate(ch):
            for p in pins:
                present.setdefault(p.net, set()).add(i)
        spined = sorted(n for n, s in present.items() if len(s) > 1 or n in PORTS)
        taken = [p.x for p in mim_pins]
        spine_x = {}
        for net in sorted(spined, key=lambda n: -sum(1 for pins in ch for p in pins if p.net == n)):
            xs = sorted(p.x for pins in ch for p in pins if p.net == net)
            want = xs[len(xs) // 2]
            for k in range(2000):
                cand = want + (k // 2 + 1) * 0.4 * (1 if k % 2 else -1) if k else want
                if cand > rx0 and all(abs(cand - t) >= TP + 0.2 for t in taken):
                    break
            spine_x[net] = snap(cand)
            taken.append(cand)
        tracks = []
        for pins in ch:
            iv = {}
            for p in pins:
                a, b = iv.get(p.net, (p.x, p.x))
                iv[p.net] = (min(a, p.x), max(b, p.x))
            for net in iv:
                if net in spine_x:
                    a, b = iv[net]
                    iv[net] = (min(a, spine_x[net]), max(b, spine_x[net]))
            t, n = assign_tracks(iv)
            tracks.append((iv, t, n))

        def ch_height(n):
            return 1.6 + n * TP

        # two sub-channels between rows: the lower row's pins, then the upper row's
        y_c0 = ytop0 + 1.0
        y_c0b = y_c0 + tracks[0][2] * TP
        y_n = y_c0b + ch_height(tracks[1][2]) + 1.6 - n_box[1]
        y_c1 = n_box[3] + y_n + 1.0
        y_c1b = y_c1 + tracks[2][2] * TP
        y_p = y_c1b + ch_height(tracks[3][2]) + 1.6 - p_box[1]
        y_c2 = max(p_box[3], m_box[3]) + y_p + 1.0
        y_top = y_c2 + ch_height(tracks[4][2]) + 0.4
        base = [y_c0, y_c0b, y_c1, y_c1b, y_c2]
        ys = (y_n, y_p)
        n_pins, _ = mos_row(None, "nmos", NROW, nx0, y_n)
        p_pins, _ = mos_row(None, "pmos", PROW, px0, y_p)
        m_pins, _ = mpr_row(None, mpr_x0, y_p)
        sh = {"n": y_n, "p": y_p, "m": y_p}
        rp = {k: ring_pin(net, (inner(box)[0], box[1] + sh[k], 0, 0), "down")
              for k, (net, box, _) in rings.items()}
        ch = chans(n_pins, p_pins, m_pins, rp)
        track_y, stubs = {}, []
        for i, pins in enumerate(ch):
            iv, t, n = tracks[i]
            for net, k in t.items():
                track_y[(i, net)] = snap(base[i] + 0.8 + k * TP)
            for p in pins:
                if p.side in ("mim", "plate"):
                    continue
                y = track_y[(i, p.net)]
                stubs.append((p.net, p.x, min(p.y, y) - PAD / 2, max(p.y, y) + PAD / 2))
        bad = check_stubs(stubs)
        return dict(ch=ch, tracks=tracks, track_y=track_y, spine_x=spine_x, y_top=y_top, ys=ys,
                    boxes={k: (inner(box)[0], box[1] + sh[k], inner(box)[2], box[3] + sh[k])
                           for k, (net, box, _) in rings.items()},
                    mpr_x0=mpr_x0, p_x1=p_box[2], bad=bad)

    nx0, px0 = rx0 + 1.0, rx0 + 6.0
    pl = plan(nx0, px0)
    if pl["bad"]:
        raise ValueError(f"stubs too close: {pl['bad'][:6]}")
    ch, tracks, track_y, spine_x, y_top = pl["ch"], pl["tracks"], pl["track_y"], pl["spine_x"], pl["y_top"]
    y_n, y_p = pl["ys"]
    mos_row(c, "nmos", NROW, nx0, y_n)
    mos_row(c, "pmos", PROW, px0, y_p)
    mpr_row(c, pl["mpr_x0"], y_p)
    # one pSD over each PMOS row (the fingers' own are 0.24 apart: pSD.b)
    rect(c, "pSD", px0 - 0.18, y_p - 0.3, pl["p_x1"] + 0.18, y_p + 1.3)
    rect(c, "pSD", pl["mpr_x0"] - 0.18, y_p - 0.3, pl["boxes"]["m"][2] - 0.7 + 0.18, y_p + MPR_W + 0.3)
    nb, pb, mb = pl["boxes"]["n"], pl["boxes"]["p"], pl["boxes"]["m"]
    guard_ring(c, "ptap", *nb, width=0.36)
    guard_ring(c, "ntap", *pb, width=0.36, well=True)
    guard_ring(c, "ntap", *mb, width=0.36, well=True)

    # tracks, stubs, spines
    for i, pins in enumerate(ch):
        iv, t, n = tracks[i]
        for net, k in t.items():
            y = track_y[(i, net)]
            a, b = iv[net]
            rect(c, "Metal3", a - PAD / 2, y - PAD / 2, b + PAD / 2, y + PAD / 2)
        for p in pins:
            y = track_y[(i, p.net)]
            if p.side in ("mim", "plate"):
                continue
            via(c, p.x, p.y, "Metal1", "Metal2")
            rect(c, "Metal2", p.x - SW / 2, min(p.y, y), p.x + SW / 2, max(p.y, y))
            via(c, p.x, y, "Metal2", "Metal3")

    for net, x in spine_x.items():
        ys = [track_y[(i, net)] for i in range(5) if (i, net) in track_y]
        y1, y2 = min(ys), (y_top if net in PORTS else max(ys))
        rect(c, "Metal4", x - TW / 2, y1 - PAD / 2, x + TW / 2, y2)
        for y in ys:
            via(c, x, y, "Metal3", "Metal4")
        if net in PORTS:
            port(c, net, "Metal4", x - TW / 2, y_top - 0.6, x + TW / 2, y_top)

    # MIM plates: top plate by TopMetal1 to a Metal5 island on its track; bottom plate up on Metal5
    for (net, mx, my), (tp, bp) in zip(mims, zip(mim_pins[0::2], mim_pins[1::2])):
        yt = track_y[(0, net)]
        rect(c, "TopMetal1", tp.x - 0.82, my + 35.0, tp.x + 0.82, yt + 0.82)
        rect(c, "TopVia1", tp.x - 0.21, yt - 0.21, tp.x + 0.21, yt + 0.21)
        rect(c, "Metal5", tp.x - 0.5, yt - 0.5, tp.x + 0.5, yt + 0.5)
        via(c, tp.x, yt, "Metal3", "Metal5")
        yv = track_y[(0, "VSS")]
        rect(c, "Metal5", bp.x - 0.5, my + 36.0, bp.x + 0.5, yv + 0.5)
        via(c, bp.x, yv, "Metal3", "Metal5")

    # labels of inner nets on their tracks
    for net in LABELS:
        i = min(k for k in range(5) if (k, net) in track_y)
        a, b = tracks[i][0][net]
        text = klib.db.Text(net, klib.db.Trans(klib.um((a + b) / 2), klib.um(track_y[(i, net)])))
        text.size = 100
        c.shapes(klib.layer(layout, "Metal3", klib.TEXT)).insert(text)

    b = c.dbbox()
    rect(c, "prBoundary", b.left, b.bottom, b.right, y_top)
    return c


if __name__ == "__main__":
    ly = klib.new_layout()
    klib.finish(ly, draw(ly), "pw_bias", ROOT, budget=BUDGET)
