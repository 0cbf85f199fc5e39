"""Antenna check: the kit's deck on small drawn cases, and its report reader."""
import shutil

import pytest

from puffwake import antenna

import klayout.db as db  # noqa: E402  (the cases are drawn with it; missing, the tests fail)


def _gate(path, metal_um):
    """One NMOS gate (0.13 x 0.3 um) with a Metal1 plate of metal_um square on it."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("ant_case")

    def box(layer, x1, y1, x2, y2):
        um = lambda v: int(round(v * 1000))  # noqa: E731
        top.shapes(ly.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    box((1, 0), 0.0, 0.0, 1.0, 0.3)          # Activ
    box((5, 0), 0.4, -0.3, 0.53, 1.2)        # GatPoly across it
    box((6, 0), 0.385, 0.9, 0.545, 1.06)     # Cont on the poly
    box((8, 0), 0.3, 0.8, 0.3 + metal_um, 0.8 + metal_um)   # Metal1
    ly.write(str(path))


@pytest.fixture
def deck_ready():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH: the antenna check can't run")


def test_long_metal_on_a_small_gate_fails(tmp_path, deck_ready, capsys):
    # 400 um2 of Metal1 on a 0.039 um2 gate: ratio ~10000, the limit is 200
    _gate(tmp_path / "a.gds", 20.0)
    rc = antenna.main([str(tmp_path / "a.gds"), "--top", "ant_case", "--work", str(tmp_path / "w")])
    out = capsys.readouterr().out
    assert rc == 1
    assert "Ant.b_Metal1: 1" in out
    assert "antenna_violations = 7" in out


def test_short_metal_passes(tmp_path, deck_ready, capsys):
    # 0.36 um2 of Metal1: ratio ~9
    _gate(tmp_path / "b.gds", 0.6)
    rc = antenna.main([str(tmp_path / "b.gds"), "--top", "ant_case", "--work", str(tmp_path / "w")])
    out = capsys.readouterr().out
    assert rc == 0
    assert "antenna_violations = 0" in out


def test_wrong_top_cell_is_an_error(tmp_path, deck_ready):
    _gate(tmp_path / "c.gds", 0.6)
    assert antenna.main([str(tmp_path / "c.gds"), "--top", "nokit_cell", "--work", str(tmp_path / "w")]) == 2


def test_missing_layout_is_an_error(tmp_path):
    assert antenna.main([str(tmp_path / "none.gds"), "--top", "x", "--work", str(tmp_path / "w")]) == 2


GOOD = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>c</top-cell><categories>{cats}</categories>
<items>{items}</items></report-database>"""


def _report(tmp_path, rules, items):
    cats = "".join(f"<category><name>{r}</name></category>" for r in rules)
    its = "".join(f"<item><category>'{r}'</category></item>" for r in items)
    p = tmp_path / "r.lyrdb"
    p.write_text(GOOD.format(cats=cats, items=its))
    return p


def test_reader_counts_items(tmp_path):
    p = _report(tmp_path, antenna.RULES, ["Ant.a", "Ant.a", "Ant.g"])
    c = antenna.read_report(p, "c")
    assert c["Ant.a"] == 2 and c["Ant.g"] == 1 and sum(c.values()) == 3


@pytest.mark.parametrize("rules,items", [
    (antenna.RULES[:-1], []),                 # a rule of the deck not reported
    (antenna.RULES, ["Ant.zz"]),              # an item of an unknown rule
])
def test_reader_rejects_incomplete_reports(tmp_path, rules, items):
    with pytest.raises(antenna.ReportError):
        antenna.read_report(_report(tmp_path, rules, items), "c")


def test_reader_rejects_garbled_report(tmp_path):
    p = tmp_path / "g.lyrdb"
    p.write_text("<report-database><top-cell>c</top-cell><categ")
    with pytest.raises(antenna.ReportError):
        antenna.read_report(p, "c")


def test_log_without_a_finished_run_is_an_error(tmp_path):
    p = tmp_path / "l.log"
    p.write_text("Executing rule Ant.a\n")
    with pytest.raises(antenna.ReportError):
        antenna.read_log(p)
    p.write_text("Total no. of polygons in the design is 0\nExecuting rule Ant.i\n")
    with pytest.raises(antenna.ReportError):
        antenna.read_log(p)
