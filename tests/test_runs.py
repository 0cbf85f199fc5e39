"""Recorded runs: the figures read from run logs and their statistic."""
import math

import pytest

from puffwake import runs


def make(tmp_path, logs):
    for name, text in logs.items():
        d = tmp_path / "spec" / "offset" / name
        d.mkdir(parents=True)
        (d / "run.log").write_text(text)
    return tmp_path


def test_figure_reads_the_last_value():
    text = "op: x\nvos_mv = 1.5\nvos_mv = -2.25\nvos_st2_mv = 9\n"
    assert runs.figure(text, "vos_mv") == -2.25
    assert runs.figure(text, "vos_st2_mv") == 9.0


def test_figure_missing_or_garbled_is_none_or_error():
    assert runs.figure("check: vos_mv not printed\n", "vos_mv") is None
    with pytest.raises(ValueError):
        runs.figure("vos_mv = 1.2.3\n", "vos_mv")


def test_stats_known_answer():
    n, mean, sigma = runs.stats([1.0, 3.0, 5.0, 7.0])
    assert n == 4 and mean == 4.0
    assert sigma == pytest.approx(math.sqrt(20.0 / 3.0))


def test_stats_needs_two_values():
    with pytest.raises(ValueError):
        runs.stats([1.0])


def test_stats_command_counts_a_sample_without_figure(tmp_path, capsys):
    folder = make(tmp_path, {"tt_sample_1": "vos_mv = 2\n", "tt_sample_2": "vos_mv = -4\n",
                             "tt_sample_3": "operating point off: no figure\n",
                             "tt_vt2_0.01": "vos_mv = 10\n"})
    rc = runs.main(["stats", str(folder), "--bench", "offset", "--figure", "vos_mv"])
    out = capsys.readouterr().out
    assert rc == 1
    assert "| 2 | 1 | -1.00 | 12.73 | -13.73 to 11.73 |" in out
    assert "no figure: tt_sample_3" in out


def test_stats_command_all_samples(tmp_path, capsys):
    folder = make(tmp_path, {"tt_sample_1": "vos_mv = 2\n", "tt_sample_2": "vos_mv = 6\n"})
    rc = runs.main(["stats", str(folder), "--bench", "offset", "--figure", "vos_mv"])
    assert rc == 0
    assert "| 2 | 0 | 4.00 | 8.49 | -4.49 to 12.49 |" in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert runs.main(["stats", str(tmp_path), "--bench", "offset", "--figure", "vos_mv"]) == 2


def test_post_log_follows_run_log(tmp_path):
    d = tmp_path / "spec" / "offset" / "tt_s1"
    d.mkdir(parents=True)
    (d / "run.log").write_text("vos_st2_mv = 1.5\n")
    (d / "post.log").write_text("vos_mv = -2.25\n")
    (name, text), = runs.runs(tmp_path, "offset")
    assert runs.figure(text, "vos_mv") == -2.25
    assert runs.figure(text, "vos_st2_mv") == 1.5
