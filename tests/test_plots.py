"""The datasheet's plots: their readers, checks and files."""
import math

import pytest

from puffwake import plot_offset, plot_s11


def sweep_run(root, bench, name, k, sweep=None, s11_db=None):
    d = root / "spec" / bench / name
    d.mkdir(parents=True)
    (d / "run.sp").write_text(f"* run at tt, 1.2 V, 27 C\n.param vdd=1.2\n.param k={k}\n")
    (d / "run.log").write_text("" if s11_db is None else f"s11_db = {s11_db}\n")
    if sweep is not None:
        lines = [" frequency s11db zr zi"]
        lines += [f" {f:.10e} {s:.10e} 50 0" for f, s in sweep]
        (d / "s11_sweep.txt").write_text("\n".join(lines) + "\n")


def vee(f0_db):
    # a V-shaped sweep, 2.2 to 2.7 GHz in 50 MHz steps, f0_db at 2.45 GHz
    fs = [2.2e9 + 50e6 * i for i in range(11)]
    return [(f, f0_db + abs(f - 2.45e9) / 50e6 * 4.0) for f in fs]


def test_s11_collects_agreeing_runs(tmp_path):
    for c, k in (("tt", 0.8), ("ss_cold", 0.8)):
        sweep_run(tmp_path, "s11_sweep", f"{c}_k_{k}", k, vee(-20.0), -20.0)
        sweep_run(tmp_path, "s11", f"{c}_k_{k}", k, s11_db=-20.0)
    found = plot_s11.collect(tmp_path, ["tt", "ss_cold"], [0.8])
    assert list(found) == [("tt", 0.8), ("ss_cold", 0.8)]
    f, s = found[("tt", 0.8)]["f"], found[("tt", 0.8)]["s"]
    assert plot_s11.at_f0(f, s) == -20.0
    # -20 + 4 dB a step: -8 reached 3 steps out, 2.3 to 2.6 GHz
    assert plot_s11.band(f, s) == (2.3e9, 2.6e9)
    assert "| tt | 0.80 | -20.00 | -20.00 | 2.300 GHz | 2.600 GHz |" in plot_s11.table(found)


@pytest.mark.parametrize("case,says", [
    ("disagree", "against the s11 bench"),
    ("no_sweep", "no sweep"),
    ("no_figure", "printed no s11_db"),
    ("missing_k", "no run with figures at tt, k = 0.85"),
])
def test_s11_gaps_fail(tmp_path, case, says):
    row = -25.0 if case == "disagree" else -20.0
    sweep_run(tmp_path, "s11_sweep", "tt_k_0.8", 0.8, None if case == "no_sweep" else vee(-20.0),
              None if case == "no_figure" else -20.0)
    sweep_run(tmp_path, "s11", "tt_k_0.8", 0.8, s11_db=row)
    ks = [0.8, 0.85] if case == "missing_k" else [0.8]
    with pytest.raises(plot_s11.PlotError, match=says):
        plot_s11.collect(tmp_path, ["tt"], ks)


def test_s11_unparsed_line_fails(tmp_path):
    p = tmp_path / "s11_sweep.txt"
    p.write_text(" frequency s11db zr zi\n 2.45e9 -20 50 0\n 2.46e9 x 50 0\n")
    with pytest.raises(plot_s11.PlotError, match="unparsed line"):
        plot_s11.read_sweep(p)


def test_s11_plot_is_small(tmp_path):
    found = {("tt", k): {"f": [f for f, _ in vee(-20.0)], "s": [s for _, s in vee(-20.0)],
                         "s11_db": -20.0, "row_db": -20.0} for k in (0.75, 0.8)}
    out = tmp_path / "s11.png"
    plot_s11.plot(found, ["tt"], out, "test", "caption: a command")
    assert 0 < out.stat().st_size < 150_000


def offset_runs(root, values):
    for i, v in enumerate(values, 1):
        d = root / "spec" / "offset" / f"tt_sample_{i}"
        d.mkdir(parents=True)
        text = {None: "operating point off: no figure\n",
                "void": "doAnalyses: TRAN:  Timestep too small\nvos_mv = 1.5\n"}.get(v, f"vos_mv = {v}\n")
        (d / "run.log").write_text(text)


def test_offset_reads_and_counts_misses(tmp_path):
    offset_runs(tmp_path, [1.0, -3.0, None, 2.0, "void"])
    vals, missing = plot_offset.read(tmp_path, "tt", 5)
    assert sorted(vals) == [-3.0, 1.0, 2.0]
    assert missing == ["tt_sample_3 (no vos_mv printed)", "tt_sample_5 (ngspice: Timestep too small)"]
    with pytest.raises(plot_offset.PlotError, match="not 6"):
        plot_offset.read(tmp_path, "tt", 6)


def test_offset_plot_and_summary(tmp_path, capsys):
    offset_runs(tmp_path, [1.0, -3.0, 2.0, 0.0])
    out = tmp_path / "h.png"
    rc = plot_offset.main([str(tmp_path), "--samples", "4", "--out", str(out)])
    text = capsys.readouterr().out
    assert rc == 0
    assert "n = 4" in text and "no_figure = 0" in text and "mean_mv = 0.000" in text
    sigma = math.sqrt(14.0 / 3.0)
    assert f"sigma_mv = {sigma:.3f}" in text
    assert f"mean_plus_3sigma_mv = {3 * sigma:.3f}" in text
    assert 0 < out.stat().st_size < 150_000
