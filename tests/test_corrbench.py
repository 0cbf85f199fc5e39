"""The correlator's bench command fails closed: a bench that can't be built
or prints no 'failures =' line is never read as a pass."""
from pathlib import Path

from puffwake import corrbench


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(corrbench, "SOURCES", [tmp_path / "missing_source.sv"])
    assert corrbench.run(tmp_path) == 2


def test_bench_without_failures_line_fails(tmp_path, monkeypatch):
    tb = tmp_path / "silent_tb.sv"
    tb.write_text("module silent_tb; initial begin $display(\"no verdict\"); $finish; end endmodule\n")
    monkeypatch.setattr(corrbench, "SOURCES", [tb])
    assert corrbench.run(tmp_path) == 2


def test_bench_line_is_read(tmp_path, monkeypatch, capsys):
    tb = tmp_path / "count_tb.sv"
    tb.write_text("module count_tb; initial begin $display(\"failures = 3\"); $finish; end endmodule\n")
    monkeypatch.setattr(corrbench, "SOURCES", [tb])
    assert corrbench.run(tmp_path) == 0
    assert capsys.readouterr().out.strip().splitlines()[-1] == "failures = 3"
