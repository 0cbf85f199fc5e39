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


@pytest.mark.parametrize("reader,name", [
    (fb.read_power, "power_garbled.rpt"),
    (fb.read_power, "corners_known.rpt"),
    (fb.read_power, "missing.rpt"),
    (fb.read_annotation, "annotation_partial.rpt"),
    (fb.read_annotation, "missing.rpt"),
    (fb.read_annotation, "annotation_other_source.rpt"),
])
def test_bad_power_input_raises(reader, name):
    with pytest.raises(fb.ReportError):
        reader(CASES / name)


# ------------------------------------------------------------ the power window

def test_window_spec_known_answer():
    assert fb.read_window_spec(CASES / "window_known.svh") == {
        "PW_FRAMES": 8, "PW_IDLE_KIND": 0, "PW_IDLE_BEFORE": 16, "PW_IDLE_AFTER": 24,
        "PW_FRAME_NS": 19000, "PW_PERIOD_NS": 24000}


def test_stated_window_adds_up():
    w = fb.read_window_spec(fb.WINDOW)
    assert w["PW_FRAMES"] == 64 and w["PW_IDLE_KIND"] == 2
    assert (w["PW_IDLE_BEFORE"] + w["PW_IDLE_AFTER"]) * 125 + w["PW_FRAME_NS"] == w["PW_PERIOD_NS"]


@pytest.mark.parametrize("name", ["window_missing.svh", "window_twice.svh", "window_real.svh",
                                  "power_known.rpt", "missing.svh"])
def test_bad_window_spec_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_window_spec(CASES / name)


def test_gate_log_known_answer():
    assert fb.read_vcd_window(CASES / "gate_window.log") == {
        "open_ps": 16912187500, "close_ps": 18640187500, "own": 64, "other": 0,
        "wakes": 64, "failures": 0}


@pytest.mark.parametrize("name", ["gate_window_failed.log", "gate_unparsed.log",
                                  "gate_window_old.log", "power_known.rpt", "missing.log"])
def test_bad_gate_log_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_vcd_window(CASES / name)


def test_vcd_span_known_answer():
    assert fb.read_vcd_span(CASES / "vcd_window.vcd") == (16912187500, 18640187500)
    assert fb.read_vcd_span(CASES / "vcd_ns.vcd") == (16912187000, 18640187000)


@pytest.mark.parametrize("name", ["vcd_marker_early.vcd", "vcd_no_marker.vcd", "vcd_time_back.vcd",
                                  "vcd_dumpoff.vcd", "vcd_truncated.vcd", "power_known.rpt",
                                  "missing.vcd"])
def test_bad_vcd_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_vcd_span(CASES / name)


def test_power_log_known_answer():
    assert fb.read_power_log(CASES / "power_openroad.log") == 1747


@pytest.mark.parametrize("name", ["power_openroad_period.log", "power_known.rpt", "missing.log"])
def test_bad_power_log_raises(name):
    with pytest.raises(fb.ReportError):
        fb.read_power_log(CASES / name)


def test_stated_window_passes():
    fb.check_window(fb.read_window_spec(fb.WINDOW), fb.read_vcd_window(CASES / "gate_window.log"),
                    fb.read_vcd_span(CASES / "vcd_window.vcd"))


@pytest.mark.parametrize("log,vcd,spec", [
    ("gate_window_drifted.log", "vcd_window.vcd", None),   # 404 neighbour frames in it
    ("gate_window.log", "vcd_ns.vcd", None),               # the VCD's span is not the marker's
    ("gate_window.log", "vcd_window.vcd", "window_known.svh"),   # 64 frames, 8 stated
])
def test_other_window_raises(log, vcd, spec):
    with pytest.raises(fb.ReportError):
        fb.check_window(fb.read_window_spec(CASES / spec if spec else fb.WINDOW),
                        fb.read_vcd_window(CASES / log), fb.read_vcd_span(CASES / vcd))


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
    shutil.copy(CASES / "vcd_window.vcd", tmp / "power" / "pw_corr.vcd")
    (tmp / "power" / "openroad.log").write_text("Annotated 3175 pin activities.\n")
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


def test_bench_fails_on_a_drifted_window(tmp_path, capsys):
    w = _work(tmp_path)
    shutil.copy(CASES / "gate_window_drifted.log", w / "power" / "gate.log")
    assert fb.main(["--work", str(w), "--read"]) == 2
    assert capsys.readouterr().out == ""


def test_bench_fails_without_the_vcd(tmp_path, capsys):
    w = _work(tmp_path)
    (w / "power" / "pw_corr.vcd").unlink()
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
