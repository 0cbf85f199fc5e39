"""Model curves: address errors and BER against input power.

    python3 -m puffwake.plot_model DIR --out doc/img/model_sweep.png

DIR is the folder of `make review-model` (its cases/sweep_CORNER.log).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVEL = re.compile(r"^level (\S+) order rise frames (\d+) own \d+ errors (\d+) biterr (\d+) bits (\d+)$", re.M)


def read_sweep(text: str) -> list[tuple[float, int, int, int, int]]:
    rows = [(float(a), int(b), int(c), int(d), int(e)) for a, b, c, d, e in LEVEL.findall(text)]
    if len(rows) < 2:
        raise ValueError("fewer than two levels in the sweep")
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.plot_model")
    ap.add_argument("root", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    for c in CORNERS:
        rows = read_sweep((a.root / "cases" / f"sweep_{c}.log").read_text())
        p = [r[0] for r in rows]
        fer = [max(r[2] / r[1], 1e-3) for r in rows]
        ber = [max(r[3] / r[4], 1e-4) if r[4] else float("nan") for r in rows]
        ax1.semilogy(p, fer, "o-", label=c)
        ax2.semilogy(p, ber, "o-", label=c)
    for ax in (ax1, ax2):
        ax.axvspan(-40, -10, color="0.9", zorder=0)
        ax.set_xlabel("input power (dBm)")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=8)
    ax1.set_ylabel("frames wrong or missed (floor 1e-3)")
    ax2.set_ylabel("decoded bit error rate (floor 1e-4)")
    ax2.axhline(1e-3, color="r", lw=0.8)
    fig.suptitle("model, 20 own frames a level, rising (shaded: the binding range)", fontsize=9)
    fig.text(0.01, 0.01, "make review-model; python3 -m puffwake.plot_model build/review/model "
             f"--out {a.out}", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 0.95))
    a.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(a.out)
    print(f"plot -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
