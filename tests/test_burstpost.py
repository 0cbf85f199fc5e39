"""Burst post: figures from known logs, and no figure from bad ones."""
import math
from pathlib import Path

import pytest

from puffwake import burstpost

CHIPS = "10100110"
TB, TC, TCLK = 500.0, 500.0, 125.0
VREF = 0.45


def log_text(clk=0.0, on=0.100, off=0.070, special=None, idle=0.45, v1=0.15, v2=0.18,
             check=None, settle=None, decoded="2 bits, first 1, second 0",
             runs="alive 1, off 4, on 3", stream="0011" * 10, skip=None, drop=(), extra="",
             tb=TB, tstop=5000.0, lead="", bb_from=None):
    """A burst run log: INN at VREF - on at on chips, VREF + off at off chips,
    VREF - 0.3 V outside the decision windows; special {t_ns: INN} overrides.
    tb is the judged burst's start; lead the burst line's lead suffix."""
    special = special or {}
    lines = [f"burst: tb_ns {tb:g} tc_ns {TC:g} te_ns 10 tclk_ns {TCLK:g} clk_ns {clk:g} "
             f"tstop_ns {tstop:g} chips {CHIPS} bits 10{lead}"]
    lines.append(check or "check: idd 4.9e-05 A of 4.85e-05 A, det 0.35 V, bb-vref 0.0021 V, "
                          "out1-det -0.0004 V")
    lines.append(settle or "settle: at 499 ns, bb-vref 0.0020 V, out1-det -0.0003 V")
    lines.append(f"decoded: {decoded}")
    lines.append(f"runs: {runs}")
    t, j = clk, 0
    while t < tstop:
        chip = int((t - tb) // TC) if t >= tb else -1
        into = t - tb - chip * TC
        inn = VREF - 0.3
        if 0 <= chip < len(CHIPS) and 250 <= into <= 495:
            inn = VREF - on if CHIPS[chip] == "1" else VREF + off
        inn = special.get(t, inn)
        if t not in drop:
            lines.append(f"sample: {t:g} {inn:.6g} {VREF:g}")
        j += 1
        t = clk + j * TCLK
    f0 = tb - 300 if bb_from is None else bb_from
    lines.append(f"bb: idle {idle:g} V from {f0:g} to {tb - 50:g} ns, {v1:g} V at {tb + 150:g} ns, "
                 f"{v2:g} V at {tb + 450:g} ns")
    for k, d in enumerate(stream):
        if k != skip:
            jitter = 9 * (-1) ** k
            lines.append(f" Reference value :  1e-07corr sample: {313564 + 125000 * k + jitter} {d}")
    return "\n".join(lines) + "\n" + extra


def figs(text):
    out = {}
    for line in burstpost.figures(text):
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


# --- known answers

def test_margins_known_answer():
    f = figs(log_text(on=0.100, off=0.070))
    assert f["worst_on_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["worst_off_mv"] == pytest.approx(70.0, abs=1e-3)


def test_decisions_at_rising_edges_in_the_window():
    # clk 0: two edges a chip (chip 0: 750 and 875 ns), four on and four off chips
    lines = burstpost.figures(log_text())
    assert "decisions: 8 on and 8 off samples" in lines
    lines = burstpost.figures(log_text(drop=(625.0, 1000.0)))
    assert "decisions: 8 on and 8 off samples" in lines


def test_window_edge_at_250_ns_counts():
    # 3750 ns is 250 ns into chip 6 (on); in seconds, (3.5e-6 + 250e-9) / 125e-9
    # is 30.000000000000004 and a bare ceil would drop it
    f = figs(log_text(special={3750.0: VREF - 0.040}))
    assert f["worst_on_mv"] == pytest.approx(40.0, abs=1e-3)


def test_samples_outside_the_windows_do_not_count():
    # 625 ns (125 ns into chip 0) and 1000 ns (the next chip's start) read badly
    f = figs(log_text(special={625.0: VREF + 0.2, 1000.0: VREF + 0.2, 1125.0: VREF - 0.2}))
    assert f["worst_on_mv"] == pytest.approx(100.0, abs=1e-3)
    assert f["worst_off_mv"] == pytest.approx(70.0, abs=1e-3)


def test_clock_phase_moves_the_samples():
    # clk 94 ns: chip 0 decides at 844 and 969 ns, not at 750 or 875
    f = figs(log_text(clk=94.0, special={844.0: VREF - 0.050, 969.0: VREF - 0.060}))
    assert f["worst_on_mv"] == pytest.approx(50.0, abs=1e-3)
    f = figs(log_text(clk=94.0, special={719.0: VREF + 0.3}))
    assert f["worst_on_mv"] == pytest.approx(100.0, abs=1e-3)


def test_sign_of_margins():
    # an on chip read wrong (INN above VREF) is a negative margin
    f = figs(log_text(special={750.0: VREF + 0.010, 1250.0: VREF - 0.020}))
    assert f["worst_on_mv"] == pytest.approx(-10.0, abs=1e-3)
    assert f["worst_off_mv"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("worst,other", [(750.0, 3875.0), (3875.0, 750.0)])
def test_worst_on_first_or_last(worst, other):
    # on chips: 0 is the first (750 ns), 6 the last (3875 ns)
    f = figs(log_text(special={worst: VREF - 0.061, other: VREF - 0.083}))
    assert f["worst_on_mv"] == pytest.approx(61.0, abs=1e-3)


@pytest.mark.parametrize("worst,other", [(1250.0, 4375.0), (4375.0, 1250.0)])
def test_worst_off_first_or_last(worst, other):
    # off chips: 1 is the first (1250 ns), 7 the last (4375 ns)
    f = figs(log_text(special={worst: VREF + 0.031, other: VREF + 0.052}))
    assert f["worst_off_mv"] == pytest.approx(31.0, abs=1e-3)


def test_bb_step_known_answer():
    # steps 300 and 270 mV at 150 and 450 ns; back to 5 ns: 300 + 30 * 145 / 300
    f = figs(log_text(idle=0.45, v1=0.15, v2=0.18))
    assert f["bb_step_mv"] == pytest.approx(314.5, abs=1e-3)


def test_bb_step_swapped_points_differ():
    # the droop reversed (BB falls further): the line extends the other way
    f = figs(log_text(idle=0.45, v1=0.18, v2=0.15))
    assert f["bb_step_mv"] == pytest.approx(270.0 - 30.0 * 145 / 300, abs=1e-3)


def test_bits_and_runs():
    f = figs(log_text(decoded="2 bits, first 1, second 0", runs="alive 1, off 4, on 3"))
    assert (f["bits_ok"], f["nbits"], f["min_off_run"], f["min_on_run"]) == (2, 2, 4, 3)
    f = figs(log_text(decoded="2 bits, first 0, second 0"))
    assert f["bits_ok"] == 1
    f = figs(log_text(decoded="1 bits, first 1, second 0"))
    assert (f["bits_ok"], f["nbits"]) == (1, 1)
    f = figs(log_text(decoded="0 bits, first 0, second 0"))
    assert f["bits_ok"] == 0


def test_stream_is_the_rtl_samples_in_order():
    lines = burstpost.figures(log_text(stream="0" * 20 + "1" * 18))
    assert "stream: " + "0" * 20 + "1" * 18 in lines


def test_stream_with_a_sample_missing_fails():
    with pytest.raises(burstpost.NoFigure, match="one clock period apart"):
        burstpost.figures(log_text(stream="0011" * 10, skip=17))


# --- operating point (DR6): settling, not the offset

def test_settled_offset_passes():
    text = log_text(check="check: idd 4.85e-05 A of 4.85e-05 A, det 0.35 V, bb-vref -0.0025 V, "
                          "out1-det 0.0031 V",
                    settle="settle: at 499 ns, bb-vref -0.0024 V, out1-det 0.0030 V")
    assert figs(text)["bits_ok"] == 2


@pytest.mark.parametrize("check,settle", [
    ("bb-vref 0.0000 V, out1-det 0 V", "bb-vref 0.0025 V, out1-det 0 V"),
    ("bb-vref 0.0000 V, out1-det 0 V", "bb-vref -0.0025 V, out1-det 0 V"),
    ("bb-vref 0.0000 V, out1-det 0 V", "bb-vref 0 V, out1-det 0.0025 V"),
    ("bb-vref 0.0400 V, out1-det 0 V", "bb-vref 0.0400 V, out1-det 0 V"),
])
def test_unsettled_or_insane_point_fails(check, settle):
    text = log_text(check=f"check: idd 4.85e-05 A of 4.85e-05 A, det 0.35 V, {check}",
                    settle=f"settle: at 499 ns, {settle}")
    with pytest.raises(burstpost.NoFigure, match="operating point off"):
        burstpost.figures(text)


@pytest.mark.parametrize("idd,det", [("6.4e-05", "0.35"), ("3.3e-05", "0.35"),
                                     ("4.85e-05", "0.24"), ("4.85e-05", "0.46")])
def test_supply_and_det_window_fail(idd, det):
    text = log_text(check=f"check: idd {idd} A of 4.85e-05 A, det {det} V, bb-vref 0 V, out1-det 0 V")
    with pytest.raises(burstpost.NoFigure, match="operating point off"):
        burstpost.figures(text)


# --- bad input: no figure

@pytest.mark.parametrize("text", [
    "",
    log_text().replace("burst:", "burst;"),
    log_text().replace("sample: 750 ", "sample: 750 abc "),
    log_text().replace("sample: 750 ", "sample: 750 nan "),
    log_text().replace("sample: 875 ", "sample: 876 "),
    log_text(drop=(3750.0,)),
    log_text().replace("bb: idle", "bb: iddle"),
    log_text().replace("650 ns", "600 ns"),
    log_text(runs="alive 0, off 4, on 3"),
    log_text(stream="0011"),
    log_text().replace("decoded:", "decoded;"),
    log_text().replace("settle:", "settled;"),
    log_text(extra="sample: 750 0.3 0.45\n"),
    log_text(extra="check: idd 4.9e-05 A of 4.85e-05 A, det 0.35 V, bb-vref 0 V, out1-det 0 V\n"),
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(burstpost.NoFigure):
        burstpost.figures(text)


def test_main_missing_log_exits_nonzero_and_prints_nothing(tmp_path, capsys):
    assert burstpost.main(["figures", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_garbled_log_prints_no_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log_text(drop=(750.0,)))
    assert burstpost.main(["figures", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert burstpost.main(["figures"]) == 0
    out = capsys.readouterr().out
    assert "worst_on_mv = 100\n" in out and "bb_step_mv = 314.5\n" in out


# --- the streams of several runs (DR7)

def make_runs(tmp_path, streams):
    for name, s in streams.items():
        d = tmp_path / "spec" / "burst" / name
        d.mkdir(parents=True)
        if s is not None:
            (d / "post.log").write_text(f"decisions: 9 on and 7 off samples\nstream: {s}\nbits_ok = 2\n")
    return tmp_path


def test_streams_equal(tmp_path, capsys):
    f = make_runs(tmp_path, {"a": "0011", "b": "0011", "c": "0011"})
    assert burstpost.main(["streams", str(f), "--expect", "3"]) == 0
    assert "the 3 streams are equal" in capsys.readouterr().out


def test_streams_differ(tmp_path, capsys):
    f = make_runs(tmp_path, {"a": "0011", "b": "0111", "c": "0011"})
    assert burstpost.main(["streams", str(f), "--expect", "3"]) == 1
    assert "differ" in capsys.readouterr().out


@pytest.mark.parametrize("streams,expect", [
    ({"a": "0011", "b": None, "c": "0011"}, 3),
    ({"a": "0011", "b": "0011"}, 3),
    ({}, None),
])
def test_streams_missing_fail(tmp_path, streams, expect):
    f = make_runs(tmp_path, streams)
    argv = ["streams", str(f)] + (["--expect", str(expect)] if expect else [])
    assert burstpost.main(argv) == 2


def test_known_answer_is_not_trivially_met():
    # the figures move with the input (no constant answer)
    a = figs(log_text(on=0.100, off=0.070))
    b = figs(log_text(on=0.050, off=0.140))
    assert (a["worst_on_mv"], a["worst_off_mv"]) != (b["worst_on_mv"], b["worst_off_mv"])
    assert math.isclose(b["worst_on_mv"], 50.0, abs_tol=1e-3)
    assert math.isclose(b["worst_off_mv"], 140.0, abs_tol=1e-3)


def test_recorded_log():
    text = (Path(__file__).parent / "cases" / "post" / "burst_tt_m40.log").read_text()
    lines = burstpost.figures(text)
    f = figs(text)
    assert (f["bits_ok"], f["nbits"], f["min_off_run"], f["min_on_run"]) == (2, 2, 4, 4)
    assert f["worst_on_mv"] == pytest.approx(124.816, abs=1e-3)
    assert f["worst_off_mv"] == pytest.approx(74.721, abs=1e-3)
    assert f["bb_step_mv"] == pytest.approx(357.882, abs=1e-3)
    assert "stream: 11111110000111100000000111111110000000" in lines


# --- a strong lead burst: the figures judge the burst after it

# lead from 500 ns; its last on chip (chip 6) ends at 4000 ns; gap 2.5 us
LEAD = " lead_dbm -10 lead_tb_ns 500 gap_ns 2500 arm_ns 6250"
LEAD_TB, LEAD_TSTOP = 6500.0, 11000.0


def lead_log(**kw):
    kw.setdefault("stream", "0011" * 20)
    return log_text(tb=LEAD_TB, tstop=LEAD_TSTOP, lead=LEAD, **kw)


def test_lead_burst_known_answer():
    # the judged burst's windows: chip 0 decides at 6750 and 6875 ns; the
    # lead's windows (here read wrong) do not count
    wrong_lead = {750.0: VREF + 0.2, 1250.0: VREF - 0.2, 4375.0: VREF - 0.2}
    f = figs(lead_log(on=0.090, off=0.040, special={6875.0: VREF - 0.031, **wrong_lead}))
    assert f["worst_on_mv"] == pytest.approx(31.0, abs=1e-3)
    assert f["worst_off_mv"] == pytest.approx(40.0, abs=1e-3)
    assert "decisions: 8 on and 8 off samples" in burstpost.figures(lead_log())


def test_lead_burst_first_off_chip():
    # the judged burst's first off chip (chip 1, 7000..7500 ns) decides at 7250 and 7375 ns
    f = figs(lead_log(special={7250.0: VREF - 0.012}))
    assert f["worst_off_mv"] == pytest.approx(-12.0, abs=1e-3)


def test_lead_burst_bb_step_before_the_judged_burst():
    # BB 0.6 V idle before the judged burst, 0.3 and 0.33 V into its first on chip
    f = figs(lead_log(idle=0.6, v1=0.3, v2=0.33))
    assert f["bb_step_mv"] == pytest.approx(314.5, abs=1e-3)


def test_lead_schedule_read():
    s = burstpost.schedule(lead_log())
    assert (s.tb, s.lead_dbm, s.lead_tb, s.gap, s.arm) == (6500.0, -10.0, 500.0, 2500.0, 6250.0)
    assert s.lead_end() == 4500.0
    s = burstpost.schedule(log_text())
    assert (s.tb, s.lead_tb) == (500.0, None)


@pytest.mark.parametrize("text", [
    # the gap does not give the burst's start
    lead_log().replace("gap_ns 2500", "gap_ns 2000"),
    # a gap under 1.5 us (consistent timing: 500 + 3500 + 1000)
    log_text(tb=5000.0, tstop=9500.0, lead=" lead_dbm -10 lead_tb_ns 500 gap_ns 1000 arm_ns 4750",
             stream="0011" * 20),
    # the captures open inside the lead frame, or after the burst's start
    lead_log().replace("arm_ns 6250", "arm_ns 3000"),
    lead_log().replace("arm_ns 6250", "arm_ns 6600"),
    # half a suffix
    lead_log().replace(" arm_ns 6250", ""),
    lead_log().replace("lead_dbm -10", "lead_dbm x"),
    # BB's idle window inside the lead burst
    lead_log(bb_from=4000.0),
    # the settled point after the lead burst's start
    lead_log(settle="settle: at 999 ns, bb-vref 0.0020 V, out1-det -0.0003 V"),
    # a decision sample of the judged burst missing
    lead_log(drop=(7250.0,)),
])
def test_lead_garbled_fails(text):
    with pytest.raises(burstpost.NoFigure):
        burstpost.figures(text)
