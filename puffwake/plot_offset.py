"""The offset histogram.

    python3 -m puffwake.plot_offset FOLDER [--run] [--corner tt] [--samples 200] [--out doc/img/offset_hist.png]
"""
from __future__ import annotations

import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

from puffwake import runs

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 20.0
# ngspice errors that void a run (as signoff judges it): its figure is none
VOID = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                  r"interrupted due to error|Timestep too small", re.M)


class PlotError(RuntimeError):
    pass


def sim_command(config: str, corner: str, samples: int, jobs: int, folder: str) -> list[str]:
    return ["signoff", "sim", config, "offset", "--corner", corner, "--samples", str(samples),
            "-j", str(jobs), "--out", folder]


def read(folder: Path, corner: str, samples: int) -> tuple[list[float], list[str]]:
    """vos_mv of each sample run at corner, and the runs without one (printed none, or voided)."""
    try:
        logs = runs.runs(folder, "offset")
    except FileNotFoundError as e:
        raise PlotError(str(e)) from None
    mine = [(n, t) for n, t in logs if n.startswith(f"{corner}_sample_")]
    if len(mine) != samples:
        raise PlotError(f"{len(mine)} sample runs at {corner} under {folder}, not {samples}")
    vals, missing = [], []
    for name, text in mine:
        void = VOID.search(text)
        v = None if void else runs.figure(text, "vos_mv")
        if void:
            missing.append(f"{name} (ngspice: {void.group(0).strip()})")
        elif v is None:
            missing.append(f"{name} (no vos_mv printed)")
        else:
            vals.append(v)
    return vals, missing


def plot(vals: list[float], missing: int, out_png: Path, title: str, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n, mean, sigma = runs.stats(vals)
    fig, ax = plt.subplots(figsize=(8, 5))
    lim = max(LIMIT_MV + 5, max(abs(v) for v in vals) + 2)
    edges = [-lim + 1.0 * i for i in range(int(2 * lim) + 1)]
    ax.hist(vals, bins=edges, color="tab:blue", alpha=0.75, edgecolor="white")
    for x in (-LIMIT_MV, LIMIT_MV):
        ax.axvline(x, color="k", ls="-.", lw=1)
    ax.text(LIMIT_MV - 0.3, ax.get_ylim()[1] * 0.95, f"limit +-{LIMIT_MV:g} mV", ha="right", fontsize=8)
    ax.axvline(mean, color="tab:red", lw=1.2)
    for x in (mean - 3 * sigma, mean + 3 * sigma):
        ax.axvline(x, color="tab:red", ls="--", lw=1)
    ax.text(mean + 3 * sigma + 0.3, ax.get_ylim()[1] * 0.85,
            f"mean {mean:+.2f} mV\nsigma {sigma:.2f} mV\nmean +- 3 sigma\n{mean - 3 * sigma:+.2f} to {mean + 3 * sigma:+.2f} mV",
            fontsize=8, color="tab:red", va="top")
    ax.set_xlim(-lim, lim)
    ax.set_xlabel("vos_mv: offset at the comparator's input (mV)")
    ax.set_ylabel("samples per 1 mV")
    ax.set_title(f"{title}: {n} samples with a figure, {missing} without", fontsize=10)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, caption, fontsize=6.5, family="monospace", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=100, metadata={"Description": caption})
    plt.close(fig)


def describe() -> str:
    r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else "unknown commit"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.plot_offset")
    ap.add_argument("folder", help="the --out folder of the offset runs")
    ap.add_argument("--run", action="store_true", help="run signoff sim into the folder first")
    ap.add_argument("--config", default="signoff/puffwake.toml")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--out", default="doc/img/offset_hist.png")
    a = ap.parse_args(argv)
    cmd = sim_command(a.config, a.corner, a.samples, a.j, a.folder)
    line = " ".join(shlex.quote(x) for x in cmd)
    if a.run:
        print(line, flush=True)
        # a sample without figure is counted below, whatever the exit
        subprocess.run(cmd, cwd=ROOT)
    try:
        vals, missing = read(ROOT / a.folder, a.corner, a.samples)
        n, mean, sigma = runs.stats(vals)
    except (PlotError, ValueError) as e:
        print(f"plot_offset: {e}", file=sys.stderr)
        return 1
    print(f"n = {n}")
    print(f"no_figure = {len(missing)}")
    print(f"mean_mv = {mean:.3f}")
    print(f"sigma_mv = {sigma:.3f}")
    print(f"mean_minus_3sigma_mv = {mean - 3 * sigma:.3f}")
    print(f"mean_plus_3sigma_mv = {mean + 3 * sigma:.3f}")
    for name in missing:
        print(f"no figure: {name}")
    caption = f"{line}; plotted at {describe()} by python3 -m puffwake.plot_offset {a.folder} --out {a.out}"
    plot(vals, len(missing), ROOT / a.out,
         f"Offset vos_mv, {a.corner}, extracted pw_core, mismatch", caption)
    print(f"wrote {a.out}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
