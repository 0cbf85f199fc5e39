"""Burst plot at -40 dBm."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from puffwake import burstpost

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/puffwake.toml"
POINT = ["burst", "--corner", "tt", "--at", "pin_dbm=-40", "--at", "vos_mv=0"]
OUT_DIR = "build/plot_burst"
PNG = "doc/img/burst_m40.png"


def wave(path: Path) -> dict[str, list[float]]:
    """The deck's wave.dat: columns by name."""
    lines = path.read_text().splitlines()
    if len(lines) < 100:
        raise burstpost.NoFigure(f"{path}: {len(lines)} lines")
    names = lines[0].split()
    if names != ["wt", "wbb", "wvr", "wdo", "wck"]:
        raise burstpost.NoFigure(f"{path}: columns {names}")
    cols: dict[str, list[float]] = {n: [] for n in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise burstpost.NoFigure(f"{path}: garbled line '{line.strip()}'")
        for n, w in zip(names, words):
            try:
                cols[n].append(float(w))
            except ValueError:
                raise burstpost.NoFigure(f"{path}: '{w}' is not a number") from None
    return cols


def run_folder(out: Path) -> Path:
    found = [d for d in sorted(out.glob("spec/burst/*")) if (d / "wave.dat").is_file()]
    if len(found) != 1:
        raise burstpost.NoFigure(f"{len(found)} burst runs with wave.dat under {out}, not one")
    return found[0]


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def plot(run: Path, png: Path, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log = (run / "run.log").read_text(errors="replace")
    s = burstpost.schedule(log)
    got = burstpost.samples(log, s)
    w = wave(run / "wave.dat")
    t_us = [t * 1e6 for t in w["wt"]]
    fig, (top, bot) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    for i, c in enumerate(s.chips):
        if c == "1":
            t0 = (s.tb + i * s.tc) / 1e3
            top.axvspan(t0, t0 + s.tc / 1e3, color="0.92", lw=0)
    top.plot(t_us, w["wbb"], lw=0.8, label="BB")
    top.plot(t_us, w["wvr"], lw=0.8, label="VREF")
    decide = {j for _, j in burstpost.decision_edges(s)}
    for mark, pick, label in (("o", True, "INN at decision samples"), (".", False, "INN at other CLK rising edges")):
        js = sorted(j for j in got if (j in decide) == pick)
        top.plot([(s.clk + j * s.tclk) / 1e3 for j in js], [got[j][0] for j in js], mark,
                 ms=3 if pick else 2, color="k" if pick else "0.5", label=label)
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left", ncol=2)
    chips = " ".join(s.chips[k:k + 4] for k in range(0, len(s.chips), 4))
    top.set_title(f"burst: chips {chips} (grey: carrier on), CLK at {s.clk:g} ns", fontsize=9)
    bot.plot(t_us, w["wdo"], lw=0.8, color="C2", label="DOUT")
    corr = re.findall(r"corr sample: (\d+) ([01])\b", log)
    vdd = max(w["wdo"])
    bot.plot([int(t) / 1e6 for t, _ in corr], [vdd * int(d) for _, d in corr], "x", ms=3, color="k",
             label="correlator samples (its CLK falling)")
    bot.set_ylabel("DOUT (V)")
    bot.set_xlabel("time (us)")
    bot.legend(fontsize=7, loc="center right")
    fig.text(0.01, 0.005, caption, fontsize=6.5)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.plot_burst")
    ap.add_argument("--from", dest="src", help="the --out folder of an earlier run of the command (default: run it)")
    ap.add_argument("--config", default=CONFIG, help="the configuration that made (or makes) the run")
    ap.add_argument("--out", default=PNG)
    a = ap.parse_args(argv)
    out = Path(a.src) if a.src else ROOT / OUT_DIR
    command = ["signoff", "sim", a.config, *POINT, "--out", a.src or OUT_DIR]
    if not a.src:
        rc = subprocess.run(command, cwd=ROOT).returncode
        if rc != 0:
            print(f"plot_burst: signoff sim exited with {rc} (a row missed or the run failed)", file=sys.stderr)
    try:
        run = run_folder(out)
        caption = f"{' '.join(command)}\nrun {run.name}, {commit()}"
        plot(run, Path(a.out), caption)
    except (OSError, burstpost.NoFigure) as e:
        print(f"plot_burst: {e}: no plot", file=sys.stderr)
        return 1
    print(f"plot_burst: {a.out} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
