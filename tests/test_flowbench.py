"""The flow bench's report readers."""
import shutil
from pathlib import Path

import pytest

from puffwake import flowbench as fb

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# ------------------------------------------------------------ slack by corner

def test_slack_known_answer():
    s = fb.read_slack(CASES / "corners_known.rpt")
    assert s == {("slow", "setup"): 10.0467, ("slow", "hold"): 0.3613,
                 ("fast", "setup"): 11.2487, ("fast", "hold"): 0.0890}
    assert fb.worst_slack(s, "setup") == 10.0467
    assert fb.worst_slack(s, "hold") == 0.0890


def test_slack_slow_worse():
    s = fb.read_slack(CASES / "corners_slow_worse.rpt")
    assert fb.worst_slack(s, "setup") == 9.5
    assert fb.worst_slack(s, "hold") == 0.05


def test_slack_fast_worse():
    s = fb.read_slack(CASES / "corners_fast_worse.rpt")
    assert fb.worst_slack(s, "setup") == 8.75
    assert fb.worst_slack(s, "hold") == 0.04


def test_negative_slack_stays_negative():
    s = fb.read_slack(CASES / "corners_negative.rpt")
    assert fb.worst_slack(s, "hold") == -0.125
    assert fb.worst_slack(s, "setup") == 10.0053


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_no_fast_hold.rpt", "missing.rpt"])
def test_bad_slack_report_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_slack(CASES / name)


# ------------------------------------------------------------ routing DRC

def test_route_drc_known_answer():
    assert fb.read_route_drc(CASES / "route_drc_3.rpt", CASES / "route_3.log") == 3


def test_route_drc_clean():
    assert fb.read_route_drc(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize("rpt,log", [
    ("route_drc_3.rpt", "route_clean.log"),        # list and log disagree
    ("route_drc_clean.rpt", "route_3.log"),
    ("route_drc_garbled.rpt", "route_3.log"),
    ("missing.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "missing.log"),
    ("route_drc_clean.rpt", "power_known.rpt"),    # no count in the log
])
def test_bad_route_drc_raises(rpt, log):
    with pytest.raises(fb.ReportError):
        fb.read_route_drc(CASES / rpt, CASES / log)


# ------------------------------------------------------------ KLayout DRC

def test_lyrdb_known_answer():
    assert fb.read_lyrdb(CASES / "drc_two_markers.lyrdb") == 2
    assert fb.read_lyrdb(CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["drc_truncated.lyrdb", "power_known.rpt", "missing.lyrdb"])
def test_bad_lyrdb_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_lyrdb(CASES / name)


# ------------------------------------------------------------ power

def test_power_known_answer():
    assert fb.read_power(CASES / "power_known.rpt") == pytest.approx(98.57297)
    assert fb.read_annotation(CASES / "annotation_known.rpt") == 3175
    assert fb.read_vcd_window(CASES / "gate_window.log") == (64, 1642.1)


@pytest.mark.parametrize("reader,name", [
    (fb.read_power, "power_garbled.rpt"),
    (fb.read_power, "corners_known.rpt"),
    (fb.read_power, "missing.rpt"),
    (fb.read_annotation, "annotation_partial.rpt"),
    (fb.read_annotation, "missing.rpt"),
    (fb.read_annotation, "annotation_other_source.rpt"),
    (fb.read_vcd_window, "gate_window_failed.log"),
    (fb.read_vcd_window, "gate_unparsed.log"),
    (fb.read_vcd_window, "power_known.rpt"),
])
def test_bad_power_input_raises(reader, name):
    with pytest.raises(fb.ReportError):
        reader(CASES / name)


# ------------------------------------------------------------ the whole bench

def _work(tmp, corners="corners_known.rpt", lyrdb="drc_clean.lyrdb", drc_log="Total DRC Run time: 126.81 seconds\n"):
    rep = tmp / "reports" / "ihp-sg13g2" / "pw_corr" / "base"
    log = tmp / "logs" / "ihp-sg13g2" / "pw_corr" / "base"
    for d in (rep, log, tmp / "drc", tmp / "power"):
        d.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / corners, rep / "6_corners.rpt")
    (rep / "6_check_setup.rpt").write_text("")
    (rep / "6_electrical.rpt").write_text("")
    shutil.copy(CASES / "route_drc_3.rpt", rep / "5_route_drc.rpt")
    shutil.copy(CASES / "route_3.log", log / "5_2_route.log")
    shutil.copy(CASES / lyrdb, tmp / "drc" / "6_final_pw_corr_full.lyrdb")
    (tmp / "drc" / "run.log").write_text(drc_log)
    shutil.copy(CASES / "gate_window.log", tmp / "power" / "gate.log")
    shutil.copy(CASES / "annotation_known.rpt", tmp / "power" / "annotation.rpt")
    shutil.copy(CASES / "power_known.rpt", tmp / "power" / "power.rpt")
    return tmp


def test_bench_prints_four_figures(tmp_path, capsys):
    w = _work(tmp_path, lyrdb="drc_two_markers.lyrdb")
    assert fb.main(["--work", str(w), "--read"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 10.0467", "hold_slack_ns = 0.0890",
        "drc_violations = 5", "power_uw = 98.573"]


def test_bench_negative_hold_printed_negative(tmp_path, capsys):
    w = _work(tmp_path, corners="corners_negative.rpt")
    assert fb.main(["--work", str(w), "--read"]) == 0
    assert "hold_slack_ns = -0.1250" in capsys.readouterr().out.splitlines()


def test_bench_fails_on_unfinished_klayout_run(tmp_path, capsys):
    w = _work(tmp_path, drc_log="Traceback (most recent call last):\n")
    assert fb.main(["--work", str(w), "--read"]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name,text", [
    ("6_check_setup.rpt", "Warning: There are 16 input ports missing set_input_delay.\n"),
    ("6_electrical.rpt", "max fanout\n\nPin Limit Fanout Slack\n"
                         "clkbuf_0_clk/X 8 16 -8 (VIOLATED)\n"),
])
def test_bench_fails_on_unclean_checks(tmp_path, capsys, name, text):
    w = _work(tmp_path)
    (w / "reports" / "ihp-sg13g2" / "pw_corr" / "base" / name).write_text(text)
    assert fb.main(["--work", str(w), "--read"]) == 2
    assert capsys.readouterr().out == ""


def test_bench_fails_on_missing_electrical_report(tmp_path, capsys):
    w = _work(tmp_path)
    (w / "reports" / "ihp-sg13g2" / "pw_corr" / "base" / "6_electrical.rpt").unlink()
    assert fb.main(["--work", str(w), "--read"]) == 2


def test_bench_fails_without_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fb.main([]) == 2
    assert capsys.readouterr().out == ""


def test_bench_fails_when_the_script_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("echo step failed; exit 3\n")
    monkeypatch.setattr(fb, "SCRIPT", script)
    assert fb.main(["--work", str(tmp_path / "w")]) == 2
    assert capsys.readouterr().out == ""
