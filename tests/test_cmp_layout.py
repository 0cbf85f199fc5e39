"""The drawn comparator (layout/pw_cmp.py) and DOUT's delay kept in one place."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import klib  # noqa: E402  (KLayout's module and the kit's PCells; missing, the tests fail)
import pw_cmp  # noqa: E402

PORTS = ["INP", "INN", "CLK", "OUT", "VDD", "VSS"]
NETS = ["P", "Q", "X", "Y", "GP", "GN", "TAIL", "CLKB", "QL", "QB"]


def _drawn():
    ly = klib.new_layout()
    return ly, pw_cmp.draw(ly)


def test_area_within_budget():
    _, cell = _drawn()
    b = cell.dbbox()
    assert b.width() * b.height() <= pw_cmp.AREA_MAX
    assert (b.left, b.bottom) == (0.0, 0.0)


def test_ports_on_metal_in_the_schematic_order():
    _, cell = _drawn()
    found = klib.ports_of(cell)
    for name in PORTS:
        metal, box = found[name]
        assert metal in klib.METALS and box is not None, name
    text = (ROOT / "spice/pw_cmp.spice").read_text()
    assert re.search(r"^\.subckt pw_cmp " + " ".join(PORTS) + r"\s*$", text, re.M)


def test_inner_nets_labelled_in_the_top_cell():
    ly, cell = _drawn()
    texts = set()
    for metal in klib.METALS:
        for s in cell.shapes(klib.layer(ly, metal, klib.TEXT)).each():
            if s.is_text():
                texts.add(s.text.string)
    assert set(NETS) <= texts


def test_mirrored_nets_have_mirrored_tracks():
    spans = {}
    orig = pw_cmp.Router.tracks

    def spy(self, order):
        ys, span = orig(self, order)
        spans.update(span)
        return ys, span
    pw_cmp.Router.tracks = spy
    try:
        _drawn()
    finally:
        pw_cmp.Router.tracks = orig
    for a, b in (("P", "Q"), ("X", "Y"), ("QL", "QB")):
        assert abs(spans[a][0] + spans[b][1] - 2 * pw_cmp.AX) < 0.006, (a, b)
        assert abs(spans[a][1] + spans[b][0] - 2 * pw_cmp.AX) < 0.006, (a, b)


def test_dout_delay_is_one_number():
    m = re.search(r"^\.param\s+t_dout_ns\s*=\s*([0-9.]+)", (ROOT / "flow/dout_delay.sp").read_text(), re.M)
    assert m and float(m.group(1)) > 0
    deck = (ROOT / "benches/cmp.sp").read_text()
    assert re.search(r"^\.include flow/dout_delay\.sp$", deck, re.M)
    assert "slack_ns = tdout - t_res_ns" in deck
    sdc = (ROOT / "flow/pw_corr.sdc").read_text()
    assert re.search(r"set_input_delay -clock clk -max \[pw_dout_ns\] \[get_ports d\]", sdc)
    assert not re.search(r"set_input_delay -clock clk -max [0-9.]+ \[get_ports d\]", sdc)


def test_sdc_reads_the_number(tmp_path):
    """The SDC, sourced by Tcl with SDC_FILE set as ORFS does, gives d that input delay."""
    import subprocess
    stubs = "".join(f"proc {p} args {{}}\n" for p in (
        "create_clock", "set_clock_uncertainty", "set_clock_transition", "set_timing_derate",
        "set_driving_cell", "set_load", "set_false_path", "set_output_delay", "get_clocks", "all_outputs"))
    script = tmp_path / "read.tcl"
    script.write_text(stubs + "proc get_ports args { return $args }\n"
                      "proc set_input_delay args { puts \"DELAY $args\" }\n"
                      f"set ::env(SDC_FILE) {ROOT / 'flow/pw_corr.sdc'}\n"
                      f"source {ROOT / 'flow/pw_corr.sdc'}\n")
    out = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, cwd=tmp_path)
    assert out.returncode == 0, out.stderr
    want = re.search(r"t_dout_ns\s*=\s*([0-9.]+)", (ROOT / "flow/dout_delay.sp").read_text()).group(1)
    assert f"DELAY -clock clk -max {want} d" in out.stdout
