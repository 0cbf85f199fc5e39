"""The drawn bias: its unit arrays against the schematic, its rows, MIMs, ports and labels."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402  (missing, the tests fail)
import pw_bias  # noqa: E402

SCHEMATIC = (ROOT / "spice" / "pw_bias.spice").read_text()


def schematic_devices():
    """{instance: (nets, params)} of the schematic's devices."""
    out = {}
    for line in SCHEMATIC.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(w.split("=") for w in words if "=" in w)
        nets = [w for w in words[1:] if "=" not in w]
        out[words[0]] = (nets[:-1], nets[-1], params)
    return out


def um(text):
    return float(re.sub("u$", "", text))


def drawn(name):
    return dict(pw_bias.ARRAYS)[name]


def test_resistor_arrays_keep_the_schematic_values():
    dev = schematic_devices()
    l = {k: um(v[2]["l"]) for k, v in dev.items() if v[1] == "rppd"}
    rb, rc, vref, vct = drawn("RB"), drawn("RC"), drawn("VREF"), drawn("VCT")
    # unit arrays with one dummy at each end
    assert sum(rb[1:-1]) == pytest.approx(l["XRB"], rel=1e-4)
    assert sum(rc[1:-1]) == pytest.approx(l["XRC"], rel=1e-4)
    # R1: m=4 units of R2's length in parallel; R2A + R2 in series
    assert dev["XR1"][2]["m"] == "4"
    assert vref[1:5] == [l["XR1"]] * 4
    assert sum(vref[5:21]) == pytest.approx(l["XR2A"] + l["XR2"], rel=5e-4)
    assert len(vref) == 22
    # VCT divider: RT and RBT exact, so the ratio r is kept
    assert sum(vct[1:20]) == pytest.approx(l["XRT"], rel=1e-4)
    assert sum(vct[20:27]) == pytest.approx(l["XRBT"], rel=1e-4)
    assert len(vct) == 28


def test_rows_are_the_schematic_devices():
    dev = schematic_devices()
    drawn_devs = [d for d in pw_bias.NROW + pw_bias.PROW if d is not None]
    counts = {}
    for name, w, l, s, g, d in drawn_devs:
        if name[:2] in ("DN", "DP"):
            assert s == g == d, f"dummy {name} not shorted"
            continue
        inst = "X" + re.sub("[A-D]$", "", name) if name[:-1] in ("MN2", "MO1", "MO2", "MP6", "MNQ") \
            else "X" + name
        nets, model, p = dev[inst]
        nd, ng, ns = (n.upper() for n in nets[:3])
        assert g == ng and {d, s} == {nd, ns}, name      # source and drain are one kind
        assert um(p["l"]) == l
        counts.setdefault(inst, 0.0)
        counts[inst] += w
    for inst, w in counts.items():
        assert w == pytest.approx(um(dev[inst][2]["w"])), inst
    assert um(dev["XMPR"][2]["w"]) == pytest.approx(pw_bias.MPR_N * pw_bias.MPR_W)
    # MN1:MN2 = 1:4 common-centroid: D B B A B B D
    row = [d[0] if d else None for d in pw_bias.NROW]
    assert row[:7] == ["DN1", "MN2A", "MN2B", "MN1", "MN2C", "MN2D", "DN2"]


@pytest.fixture(scope="module")
def cell():
    ly = pw_bias.klib.new_layout()
    return ly, pw_bias.draw(ly)


def test_area_mims_ports_labels(cell):
    ly, cell = cell
    b = cell.dbbox()
    assert b.width() * b.height() <= pw_bias.BUDGET
    mim = db.Region(cell.begin_shapes_rec(ly.layer(36, 0))).merged()
    areas = [p.area() * 1e-6 for p in mim.each()]
    assert len(areas) == 2
    assert all(a <= 5625.0 for a in areas)
    ports = pw_bias.klib.ports_of(cell)
    for name in pw_bias.PORTS:
        assert name in ports and ports[name][1] is not None, name
    texts = {s.text.string for s in cell.shapes(ly.layer(30, pw_bias.klib.TEXT)).each() if s.is_text()}
    deck = (ROOT / "benches" / "startup.sp").read_text().lower()
    held = set(re.findall(r"xb[srk]\.(\w+)", deck))
    assert {"vgp", "vgn", "su", "ns", "ap", "vcti"} <= held
    assert held <= {t.lower() for t in texts}
