"""The correlator's bench command and its reset test."""
import shutil
import subprocess
from pathlib import Path

from puffwake import corrbench

RESET_TB = corrbench.ROOT / "tb" / "pw_corr_reset_tb.sv"

# planted bug: bit_o has no reset (the configuration's fault patch)
BIT_O_UNRESET = (corrbench.ROOT / "tests" / "cases" / "faults" / "corr_reset_bit_o.patch").read_text()


def _bench(tmp_path, name, body):
    tb = tmp_path / f"{name}.sv"
    tb.write_text(f"module {name}; initial begin {body} $finish; end endmodule\n")
    return tb


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(corrbench, "BENCHES", {tmp_path / "missing_source.sv": ("failures",)})
    assert corrbench.run(tmp_path) == 2


def test_missing_rtl_fails(tmp_path):
    assert corrbench.run(tmp_path, rtl=tmp_path / "missing_rtl.sv") == 2


def test_bench_without_failures_line_fails(tmp_path, monkeypatch):
    tb = _bench(tmp_path, "silent_tb", '$display("no verdict");')
    monkeypatch.setattr(corrbench, "BENCHES", {tb: ("failures",)})
    assert corrbench.run(tmp_path) == 2


def test_reset_bench_without_reset_unknown_fails(tmp_path, monkeypatch):
    main = _bench(tmp_path, "main_tb", '$display("failures = 0");')
    reset = _bench(tmp_path, "reset_tb", '$display("failures = 0");')
    monkeypatch.setattr(corrbench, "BENCHES", {main: ("failures",),
                                               reset: ("failures", "reset_unknown")})
    assert corrbench.run(tmp_path) == 2


def test_twice_printed_figure_fails(tmp_path, monkeypatch):
    tb = _bench(tmp_path, "twice_tb", '$display("failures = 0"); $display("failures = 0");')
    monkeypatch.setattr(corrbench, "BENCHES", {tb: ("failures",)})
    assert corrbench.run(tmp_path) == 2


def test_figures_are_summed_and_printed(tmp_path, monkeypatch, capsys):
    main = _bench(tmp_path, "main_tb", '$display("failures = 3");')
    reset = _bench(tmp_path, "reset_tb", '$display("failures = 1"); $display("reset_unknown = 2");')
    monkeypatch.setattr(corrbench, "BENCHES", {main: ("failures",),
                                               reset: ("failures", "reset_unknown")})
    assert corrbench.run(tmp_path) == 0
    assert capsys.readouterr().out.strip().splitlines()[-2:] == ["failures = 4", "reset_unknown = 2"]


def test_clean_rtl_resets(tmp_path):
    f = corrbench.bench(tmp_path, RESET_TB, ("failures", "reset_unknown"))
    assert f == {"failures": 0, "reset_unknown": 0}


def test_planted_unreset_register_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(corrbench.RTL, tmp_path / "rtl" / "pw_corr.sv")
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch"], input=BIT_O_UNRESET,
                       text=True, capture_output=True, cwd=tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "bit_o     <= 1'b0;" not in (tmp_path / "rtl" / "pw_corr.sv").read_text()
    f = corrbench.bench(tmp_path, RESET_TB, ("failures", "reset_unknown"),
                        rtl=tmp_path / "rtl" / "pw_corr.sv")
    assert f["reset_unknown"] > 0
