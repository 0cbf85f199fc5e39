"""Recorded runs: figures gathered from signoff's run folders.

    python3 -m puffwake.runs stats|table FOLDER --bench B (--figure F | --figures F1,F2)
"""
import argparse
import math
import re
import sys
from pathlib import Path


def figure(log_text, name):
    """The last value printed as 'name = number' in a run log, or None."""
    pat = re.compile(r"^" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.M)
    found = pat.findall(log_text)
    if not found:
        return None
    return float(found[-1])


def runs(folder, bench):
    """(run name, log text, post.log appended) of every run of a bench."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise FileNotFoundError(f"no runs of {bench} under {folder}")
    out = [(d.name, (d / "run.log").read_text() + _post(d)) for d in sorted(base.iterdir())
           if (d / "run.log").is_file()]
    if not out:
        raise FileNotFoundError(f"no run logs of {bench} under {folder}")
    return out


def _post(run_dir):
    post = run_dir / "post.log"
    return "\n" + post.read_text() if post.is_file() else ""


def stats(values):
    """n, mean, sample sigma of a list of floats (n >= 2)."""
    n = len(values)
    if n < 2:
        raise ValueError("a statistic needs two values or more")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return n, mean, sigma


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.runs")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("stats", help="mean and 3 sigma of a figure over the sample runs")
    s.add_argument("folder")
    s.add_argument("--bench", required=True)
    s.add_argument("--figure", required=True)
    s.add_argument("--match", default="_sample_", help="runs whose name holds this")
    t = sub.add_parser("table", help="figures of every run, one row a run")
    t.add_argument("folder")
    t.add_argument("--bench", required=True)
    t.add_argument("--figures", required=True, help="comma-separated names")
    a = ap.parse_args(argv)
    try:
        logs = runs(a.folder, a.bench)
    except FileNotFoundError as e:
        print(f"runs: {e}", file=sys.stderr)
        return 2
    if a.cmd == "stats":
        vals, missing = [], []
        for name, text in logs:
            if a.match not in name:
                continue
            v = figure(text, a.figure)
            (missing.append(name) if v is None else vals.append(v))
        try:
            n, mean, sigma = stats(vals)
        except ValueError as e:
            print(f"runs: {e}", file=sys.stderr)
            return 2
        print(f"| {a.folder} | {n} | {len(missing)} | {mean:.2f} | {3 * sigma:.2f} | "
              f"{mean - 3 * sigma:.2f} to {mean + 3 * sigma:.2f} |")
        for name in missing:
            print(f"no figure: {name}")
        return 1 if missing else 0
    names = a.figures.split(",")
    bad = 0
    for name, text in logs:
        vals = [figure(text, f) for f in names]
        bad += any(v is None for v in vals)
        cells = ["no figure" if v is None else f"{v:g}" for v in vals]
        print("| " + " | ".join([a.folder, name] + cells) + " |")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
