"""Model review table, DR11 comparison, datasheet table."""
import pytest

from puffwake import datasheet, modelreview, plot_model

MODEL = """dout_edge 40.0 1
dout_edge 540.0 0
dout_edge 1040.0 1
dout_edge 1540.0 0
done
"""


def test_dr11_within():
    # the idle level differs (no first rising edge): compared from the first fall
    tr = [(560.0, 0), (1030.0, 1), (1520.0, 0)]
    assert "3 edges each, largest difference 20.0 ns" in modelreview.dr11(MODEL, tr)


def test_dr11_worst_either_order():
    a = modelreview.dr11(MODEL, [(620.0, 0), (1040.0, 1), (1540.0, 0)])
    b = modelreview.dr11(MODEL, [(540.0, 0), (1040.0, 1), (1460.0, 0)])
    assert "80.0 ns" in a and "80.0 ns" in b


def test_dr11_missing_or_swapped_edge():
    assert modelreview.dr11(MODEL, [(540.0, 0), (1040.0, 1)]).startswith("edges differ")
    assert modelreview.dr11(MODEL, [(540.0, 0), (1040.0, 0), (1540.0, 1)]).startswith("edges differ")


def test_summary_counts():
    t = ("level -40.0 order rise frames 20 own 20 errors 1 biterr 3 bits 320\n"
         "recovery -10.0 -40.0 gap_ns 5000.0 pairs 20 errors_lead 0 errors_weak 3\n"
         "ber -45.0 frames 1000 errors 2 biterr 5 bits 16000\nidle_wakes 0 us 10000.0\n"
         "stray_wakes 0\ndone\n")
    s = modelreview.summary(t)
    assert "-40 dBm: 1/20 frames, 3 bit errors" in s
    assert "5/16000 bits (3.13e-04)" in s
    assert "idle wakes 0" in s
    assert "-10 then -40 dBm after 5000 ns: 0/20 strong, 3/20 weak frames wrong" in s
    assert modelreview.summary("garbled\n") == "no counts"


def test_read_sweep():
    rows = plot_model.read_sweep("level -45.0 order rise frames 20 own 20 errors 2 biterr 4 bits 320\n"
                                 "level -40.0 order rise frames 20 own 20 errors 0 biterr 0 bits 320\n"
                                 "level -40.0 order fall frames 20 own 20 errors 9 biterr 9 bits 320\n")
    assert rows == [(-45.0, 20, 2, 4, 320), (-40.0, 20, 0, 0, 320)]
    with pytest.raises(ValueError):
        plot_model.read_sweep("level -45.0 order rise frames 20 own 20 errors 2 biterr 4 bits 320\n")


@pytest.mark.parametrize("vals", [[-20.0, -9.0, -30.0], [-9.0, -30.0, -20.0]])
def test_worst_max_row(vals):
    assert datasheet.worst(vals, {"max": -8}) == -9.0


@pytest.mark.parametrize("vals", [[2.0, 0.0, 1.0], [0.0, 2.0, 1.0]])
def test_worst_min_row(vals):
    assert datasheet.worst(vals, {"min": 2}) == 0.0


def test_worst_range_row():
    assert datasheet.worst([-12.0, 8.0], {"min": -20, "max": 20}) == -12.0
    assert datasheet.worst([-3.0, 19.0], {"min": -20, "max": 20}) == 19.0
    assert datasheet.met(21.0, {"min": -20, "max": 20}) is False
    assert datasheet.met(-20.0, {"min": -20, "max": 20}) is True


def test_read_values(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\ns11,tt k=0.75,-23.1,dB,schematic\n"
                 "s11,ff_hot k=0.75,-19.9,dB,schematic\n")
    v = datasheet.read_values(p)
    assert v["s11"] == [("tt k=0.75", -23.1), ("ff_hot k=0.75", -19.9)]
    p.write_text("garbled\n1,2\n")
    with pytest.raises(ValueError):
        datasheet.read_values(p)


def test_shortest_gap():
    assert modelreview.shortest_gap([(2000, 3), (3000, 0), (4000, 1), (5000, 0), (6000, 0)]) == 5000
    assert modelreview.shortest_gap([(2000, 0), (3000, 0)]) == 2000
    assert modelreview.shortest_gap([(2000, 0), (3000, 2)]) is None


def test_recovery_summary():
    line = "recovery -10.0 -40.0 gap_ns {} pairs 20 errors_lead 0 errors_weak {}\n"
    s = modelreview.recovery_summary(["rec_burst_ss_cold_3000", "rec_burst_ss_cold_4000", "sweep_tt"],
                                     [line.format(3000, 1), line.format(4000, 0), "level"])
    assert s == ["recovery ss_cold after a -10 dBm burst: 4000 ns"]
    with pytest.raises(ValueError):
        modelreview.recovery_summary(["rec_frame_tt_3000"], ["garbled\n"])


CELLS = """* The cells of bench burst
* pw_core, extracted by Magic
.subckt pw_core RFP RFN
X0 a b c d sg13_lv_pmos w=1u l=1u
.ends
* pw_bias
.subckt pw_bias VDD VSS
.ends
* pw_cmp
.subckt pw_cmp INP INN
.ends
"""


def _run(folder, deck):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(deck)


def test_source_read_from_the_run(tmp_path):
    # the deck uses the extracted core and the bias; pw_cmp is listed but not used,
    # pw_det is defined by the deck but not instantiated
    _run(tmp_path / "burst" / "tt", "t\n.include cells.spice\n.subckt pw_det A B\n.ends\n"
         "XCORE a b pw_core\nXB v 0 pw_bias\n")
    assert datasheet.source(tmp_path, "burst") == "transistors: pw_core extracted; pw_bias schematic"


def test_source_of_a_deck_that_builds_its_own_loops(tmp_path):
    _run(tmp_path / "pm" / "tt", "t\n.subckt pw_ota A B\n.ends\n.subckt pw_det A\n.ends\n"
         "xa1 a b pw_ota\nxd a pw_det\nxb v 0 pw_bias\n")
    assert datasheet.source(tmp_path, "pm") == "transistors: pw_bias, pw_det, pw_ota schematic"


def test_source_without_runs_is_an_error(tmp_path):
    with pytest.raises(ValueError):
        datasheet.source(tmp_path, "burst")


def test_goal_line_from_the_report(tmp_path):
    rep = tmp_path / "signoff" / "puffwake"
    rep.mkdir(parents=True)
    (rep / "report.json").write_text('{"figures": {"power_total_uw": {"value": 86.4}}}')
    line = datasheet.goal_lines(tmp_path, "puffwake")
    assert len(line) == 1 and "| power_total_uw |" in line[0] and "| 86.4 |" in line[0]
    assert line[0].endswith("| yes |")
    (rep / "report.json").write_text('{"figures": {}}')
    with pytest.raises(ValueError):
        datasheet.goal_lines(tmp_path, "puffwake")


def test_source_reads_the_deck_s_own_spice_files(tmp_path):
    # a command bench copies schematic networks into its folder beside cells.spice
    _run(tmp_path / "pm" / "tt", "t\n.include pw_ota.spice\nxa1 a b pw_ota\nxcore a b pw_core\n")
    (tmp_path / "pm" / "tt" / "pw_ota.spice").write_text(".subckt pw_ota A B\n.ends\n")
    assert datasheet.source(tmp_path, "pm") == "transistors: pw_core extracted; pw_ota schematic"
