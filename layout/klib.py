# Layout helpers for SG13G2
"""PCells, layers, rectangles, via stacks, ports, guard rings, GDS; um, 1 nm database unit."""
import os
import sys

PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
for _p in ("python", "python/pycell4klayout-api/source/python"):
    if os.path.join(PDK_KLAYOUT, _p) not in sys.path:
        sys.path.append(os.path.join(PDK_KLAYOUT, _p))

import klayout.db as db  # noqa: E402

if "SG13_dev" not in db.Library.library_names():
    # the kit's library writes and removes fixed names in the temp folder:
    # a folder of our own, or two builds at once (faults) race on them
    import atexit
    import shutil
    import tempfile
    tempfile.tempdir = tempfile.mkdtemp(prefix="klib-")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# layer: (GDS layer, drawing datatype), from sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Substrate": (40, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "PolyRes": (128, 0), "RES": (24, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TEXT": (63, 0), "prBoundary": (189, 4),
}
PIN, TEXT = 2, 25  # purposes: pin shape, port text (signoff and Magic read 25)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut below each metal above Metal1: (cut, size, space, space in arrays, lower enclosure, upper enclosure)
CUTS = {
    "Metal2": ("Via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": ("Via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": ("Via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": ("Via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "TopMetal1": ("TopVia1", 0.42, 0.42, 0.42, 0.10, 0.42),
}
CONT = (0.16, 0.18, 0.20, 0.07)  # size, space, space in arrays, Activ/GatPoly enclosure
GRID = 0.005


def um(v):
    """um -> dbu (1 nm)."""
    return int(round(v * 1000))


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def new_layout():
    """A layout in technology sg13g2, with SG13_dev loaded."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose=None):
    """Layer index by name: 'Metal1', or ('Metal1', PIN)."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def pcell(layout, cell, name, params, x=0.0, y=0.0, rot=0, mirror=False):
    """Place one SG13_dev PCell (parameters as strings) at (x, y), rot in degrees."""
    sub = layout.create_cell(name, "SG13_dev", params)
    if sub is None:
        raise ValueError(f"no PCell {name} in SG13_dev")
    trans = db.Trans(int(rot // 90) % 4, mirror, um(x), um(y))
    return cell.insert(db.CellInstArray(sub.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2, purpose=None):
    """A rectangle on a layer."""
    layout = cell.layout()
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    return cell.shapes(layer(layout, name, purpose)).insert(box)


def _array(x1, y1, x2, y2, size, space, space_arr, margin):
    """Centres of a cut array in a box, spaced by the rules; [] if none fits."""
    def count(lo, hi, sp):
        room = hi - lo - 2 * margin
        return max(0, int((room + sp + 1e-9) // (size + sp)))
    nx, ny = count(x1, x2, space), count(y1, y2, space)
    if nx > 3 and ny > 3:
        nx, ny = count(x1, x2, space_arr), count(y1, y2, space_arr)
        space = space_arr
    out = []
    pitch = size + space
    x0 = snap((x1 + x2) / 2 - (nx - 1) * pitch / 2 - size / 2)
    y0 = snap((y1 + y2) / 2 - (ny - 1) * pitch / 2 - size / 2)
    for i in range(nx):
        for j in range(ny):
            out.append((round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)))
    return out


def cuts(cell, name, x1, y1, x2, y2, size, space, space_arr, margin):
    """An array of square cuts inside a box; returns how many."""
    placed = _array(x1, y1, x2, y2, size, space, space_arr, margin)
    for cx, cy in placed:
        rect(cell, name, cx, cy, cx + size, cy + size)
    return len(placed)


def contacts(cell, x1, y1, x2, y2):
    """Cont array on Activ or GatPoly already drawn over the box, with Metal1."""
    size, space, space_arr, enc = CONT
    n = cuts(cell, "Cont", x1, y1, x2, y2, size, space, space_arr, enc)
    if not n:
        raise ValueError(f"no contact fits in ({x1},{y1};{x2},{y2})")
    rect(cell, "Metal1", x1, y1, x2, y2)
    return n


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metals bottom..top over the box, and cut arrays between them."""
    i, j = METALS.index(bottom), METALS.index(top)
    for k in range(i, j + 1):
        rect(cell, METALS[k], x1, y1, x2, y2)
    for k in range(i + 1, j + 1):
        cut, size, space, space_arr, lower, upper = CUTS[METALS[k]]
        if not cuts(cell, cut, x1, y1, x2, y2, size, space, space_arr, max(lower, upper)):
            raise ValueError(f"no {cut} fits in ({x1},{y1};{x2},{y2})")


def port(cell, name, metal, x1, y1, x2, y2):
    """A port: metal, its pin shape and its text."""
    rect(cell, metal, x1, y1, x2, y2)
    rect(cell, metal, x1, y1, x2, y2, PIN)
    layout = cell.layout()
    text = db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
    text.size = 200
    cell.shapes(layer(layout, metal, TEXT)).insert(text)


def guard_ring(cell, kind, x1, y1, x2, y2, width=0.36, well=False):
    """A ptap or ntap ring around an inner box; well=True: NWell over the whole box."""
    w = width
    sides = [(x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
             (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)]
    for s in sides:
        rect(cell, "Activ", *s)
        rect(cell, "Metal1", *s)
    size, space = CONT[0], CONT[2]
    pitch = size + space
    off = (w - size) / 2
    for yb in (y1 - w + off, y2 + off):  # bottom and top rows
        n = int((x2 - x1 + 2 * w - 2 * off + space) // pitch)
        x0 = snap((x1 + x2) / 2 - (n * pitch - space) / 2)
        for k in range(n):
            rect(cell, "Cont", x0 + k * pitch, snap(yb), x0 + k * pitch + size, snap(yb) + size)
    for xb in (x1 - w + off, x2 + off):  # left and right columns
        n = int((y2 - y1 - 2 * 0.1 + space) // pitch)
        y0 = snap((y1 + y2) / 2 - (n * pitch - space) / 2)
        for k in range(n):
            rect(cell, "Cont", snap(xb), y0 + k * pitch, snap(xb) + size, y0 + k * pitch + size)
    if kind == "ptap":
        e = 0.1
        for s in [(x1 - w - e, y1 - w - e, x2 + w + e, y1 + e), (x1 - w - e, y2 - e, x2 + w + e, y2 + w + e),
                  (x1 - w - e, y1 - w - e, x1 + e, y2 + w + e), (x2 - e, y1 - w - e, x2 + w + e, y2 + w + e)]:
            rect(cell, "pSD", *s)
    elif kind == "ntap":
        e = 0.24
        if well:
            rect(cell, "NWell", x1 - w - e, y1 - w - e, x2 + w + e, y2 + w + e)
        else:
            for s in [(x1 - w - e, y1 - w - e, x2 + w + e, y1 + e), (x1 - w - e, y2 - e, x2 + w + e, y2 + w + e),
                      (x1 - w - e, y1 - w - e, x1 + e, y2 + w + e), (x2 - e, y1 - w - e, x2 + w + e, y2 + w + e)]:
                rect(cell, "NWell", *s)
    else:
        raise ValueError("kind is ptap or ntap")


def write(layout, cell, path, generator):
    """Write one cell (and what it places) to GDS, the generator named in the library name."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = ("generated by " + generator)[:60]
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    return path


def ports_of(cell):
    """{port name: (metal, DBox of its pin shape)}, read from a cell drawn with port()."""
    layout, found = cell.layout(), {}
    for metal in METALS:
        pins = [s.dbox for s in cell.shapes(layer(layout, metal, PIN)).each()]
        for s in cell.shapes(layer(layout, metal, TEXT)).each():
            if s.is_text():
                p = s.dtext.position()
                box = next((b for b in pins if b.contains(p)), None)
                found[s.dtext.string] = (metal, box)
    return found


def write_alone(draw, name, root):
    """Draw one block alone into build/gds/NAME.gds and list its ports."""
    ly = new_layout()
    cell = draw(ly)
    path = write(ly, cell, os.path.join(root, "build/gds", name + ".gds"), f"layout/{name}.py")
    b = cell.dbbox()
    print(f"{path}: {b.width():.2f} x {b.height():.2f} um, from ({b.left:g}, {b.bottom:g})")
    for port_name, (metal, box) in sorted(ports_of(cell).items()):
        print(f"  {port_name:4s} {metal} {box}")
    return cell


def picture(layout, cell, path, extra=()):
    """A small PNG of a cell: one colour a layer (extra: more (layer, colour, pattern)), drawn with LayoutView."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = cell.name
    layers = [("NWell", 0xb0b0b0, 9), ("Activ", 0x30b030, 0), ("GatPoly", 0xd03030, 0),
              ("PolyRes", 0x9040b0, 0), ("Metal1", 0x3090a0, 0), ("Metal2", 0xd04080, 0),
              ("Metal3", 0x4070d0, 0), ("Metal4", 0x40a040, 0), ("MIM", 0xd0a040, 5)] + list(extra)
    for name, colour, pattern in layers:
        lp = lay.LayerPropertiesNode()
        lp.source = "%d/%d@%d" % (*LAYERS[name], index + 1)
        lp.fill_color = lp.frame_color = colour
        lp.dither_pattern = pattern
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    b = cell.dbbox()
    view.save_image(path, 800, int(800 * b.height() / b.width()))


def finish(layout, cell, name, root, budget=None, extra=()):
    """A drawn block's end: build/gds/NAME.gds, its size, area and ports, the
    area budget (stops past it), and doc/img/NAME.png."""
    gds = write(layout, cell, os.path.join(root, "build/gds", name + ".gds"), f"layout/{name}.py")
    b = cell.dbbox()
    area = b.width() * b.height()
    within = f" (budget {budget:.0f} um2)" if budget else ""
    print(f"{name}: {b.width():.2f} x {b.height():.2f} um = {area:.0f} um2{within} -> "
          f"{os.path.relpath(gds, root)}")
    for port_name, (metal, box) in sorted(ports_of(cell).items()):
        print(f"  {port_name:4s} {metal} {box}")
    if budget and area > budget:
        sys.exit(f"{name}: {area:.0f} um2 over the {budget:.0f} um2 budget")
    png = os.path.join(root, "doc/img", name + ".png")
    try:
        os.makedirs(os.path.dirname(png), exist_ok=True)
        picture(layout, cell, png, extra)
        print(f"picture -> {os.path.relpath(png, root)} ({os.path.getsize(png) // 1024} kB)")
    except ImportError as e:
        print(f"no picture: {e}")
