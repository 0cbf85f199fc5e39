"""Offset post: the trip from a bisection log, and no figure from a bad one."""
from pathlib import Path

import pytest

from puffwake import offsetpost

SPAN = 0.064
VDD = 1.2


def bisect_log(trip_v, st2_mv=0.068314, steps=10, flip=None, vx_shift=None, extra=""):
    """The offset deck's log for a comparator that reads high when VX > trip_v;
    flip = k logs trial k's OUT at the other level, vx_shift = (k, dV) moves its VX."""
    lines = [f"search: span {SPAN:g} V, steps {steps}"]
    lo, hi = -SPAN, SPAN
    for k in range(steps):
        mid = (lo + hi) / 2
        high = mid > trip_v
        logged_high = (not high) if flip == k else high
        vx = mid + (vx_shift[1] if vx_shift and vx_shift[0] == k else 0.0)
        out = VDD if logged_high else 8e-08
        lines.append(f"trial: {k} vx {vx:.6g} V, out {out:g} V of {VDD:g} V")
        if high:
            hi = mid
        else:
            lo = mid
    if st2_mv is not None:
        lines.append(f"vos_st2_mv = {st2_mv:g}")
        lines.append("kick_mv = 0.8155")
    return "\n".join(lines) + "\n" + extra


def figs(text):
    return {n: float(v) for n, v in (line.split(" = ") for line in offsetpost.figures(text))}


@pytest.mark.parametrize("trip_mv", [3.3, -3.3, 0.0406, -41.7])
def test_trip_known_answer(trip_mv):
    # resolution: 2 x 64 mV / 2^10 = 0.125 mV; the midpoint is within 0.0625 mV
    f = figs(bisect_log(trip_mv * 1e-3))
    assert f["vos_mv"] == pytest.approx(trip_mv, abs=0.0625 + 1e-9)
    assert f["vos_cmp_mv"] == pytest.approx(f["vos_mv"] - 0.068314, rel=1e-5)


def test_recorded_run_tt():
    # trip between -0.875 and -0.75 mV: the midpoint -0.8125 mV (offset, tt, vt2 = 0)
    f = figs(bisect_log(-0.8e-3, st2_mv=0.068314))
    assert f["vos_mv"] == -0.8125
    assert f["vos_cmp_mv"] == pytest.approx(-0.880814, abs=1e-9)


def test_stage2_share_is_subtracted_with_its_sign():
    f = figs(bisect_log(9.2e-3, st2_mv=10.0608))
    assert f["vos_mv"] == pytest.approx(9.1875, abs=1e-9)
    assert f["vos_cmp_mv"] == pytest.approx(9.1875 - 10.0608, abs=1e-9)


@pytest.mark.parametrize("trip_mv", [70.0, -70.0, 63.99, -63.99])
def test_trip_outside_the_range_gives_no_figure(trip_mv):
    with pytest.raises(offsetpost.NoFigure, match="no trip"):
        offsetpost.figures(bisect_log(trip_mv * 1e-3))


@pytest.mark.parametrize("k", [0, 4, 8])
def test_decision_that_contradicts_the_bracket(k):
    # trial k logged at the other level: the next trial is not where it then must be
    with pytest.raises(offsetpost.NoFigure):
        offsetpost.figures(bisect_log(3.3e-3, flip=k))


def test_trial_off_the_midpoint():
    with pytest.raises(offsetpost.NoFigure, match="midpoint"):
        offsetpost.figures(bisect_log(3.3e-3, vx_shift=(5, 1e-4)))


def test_trial_outside_the_bracket():
    with pytest.raises(offsetpost.NoFigure, match="outside the bracket"):
        offsetpost.figures(bisect_log(3.3e-3, vx_shift=(3, 0.05)))


@pytest.mark.parametrize("text", [
    "",
    bisect_log(3.3e-3, st2_mv=None),
    bisect_log(3.3e-3).replace("search:", "search;"),
    bisect_log(3.3e-3).replace("trial: 9 ", "trial: 10 "),
    bisect_log(3.3e-3).replace("trial: 3 vx", "trial: 3 vx abc"),
    bisect_log(3.3e-3).replace("out 1.2 V", "out nan V", 1),
    bisect_log(3.3e-3, steps=10).replace("steps 10", "steps 11"),
    "\n".join(bisect_log(3.3e-3).splitlines()[:-4]),
    bisect_log(3.3e-3, extra="vos_st2_mv = 0.07\n"),
    bisect_log(3.3e-3, extra="search: span 0.064 V, steps 10\n"),
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(offsetpost.NoFigure):
        offsetpost.figures(text)


def test_main_missing_log_exits_nonzero_and_prints_nothing(tmp_path, capsys):
    assert offsetpost.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(bisect_log(-0.8e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offsetpost.main([]) == 0
    assert capsys.readouterr().out.startswith("vos_mv = -0.8125\nvos_cmp_mv = -0.880814\n")


def test_recorded_log():
    text = (Path(__file__).parent / "cases" / "post" / "offset_tt.log").read_text()
    f = figs(text)
    assert f["vos_mv"] == -0.8125
    assert f["vos_cmp_mv"] == pytest.approx(-0.880814, abs=1e-6)
