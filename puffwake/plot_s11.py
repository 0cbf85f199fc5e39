"""|S11| against frequency and k.

    python3 -m puffwake.plot_s11 [--folder build/plots/s11] [--xfmr NETLIST] [--out doc/img/s11_k.png]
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
F0 = 2.45e9
LIMIT_DB = -8.0
CORNERS = "tt,ss_cold,ff_hot"
KS = "0.75,0.80,0.85"
# agreement of the sweep with the row's figure, in |S11|
TOL = 1e-4


class PlotError(RuntimeError):
    pass


def scratch_config(xfmr: str | None) -> str:
    """The sweep's configuration: the receiver's, plus the sweep bench (and a pw_xfmr)."""
    text = ('# scratch configuration, written by python3 -m puffwake.plot_s11\n'
            'include = "signoff/puffwake.toml"\n'
            'name = "s11sweep"\n')
    if xfmr:
        text += f'[[cell]]\nname = "pw_xfmr"\nschematic = "{xfmr}"\n'
    text += '[[bench]]\nname = "s11_sweep"\ndeck = "benches/s11_sweep.sp"\n'
    return text


def run_point(run_dir: Path, corners: list[str]) -> tuple[str, float]:
    """(corner, k) of a run: the corner from its folder's name, k from its deck."""
    names = [c for c in sorted(corners, key=len, reverse=True) if run_dir.name.startswith(c + "_")]
    kk = re.search(r"^\.param k=(\S+)\s*$", (run_dir / "run.sp").read_text(), re.M)
    if not names or not kk:
        raise PlotError(f"{run_dir}: no corner in its name or no k in run.sp")
    return names[0], float(kk.group(1))


def read_sweep(path: Path) -> tuple[list[float], list[float]]:
    """Frequencies (Hz) and |S11| (dB) from the deck's wrdata file."""
    if not path.is_file():
        raise PlotError(f"no sweep: {path}")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    if head[:2] != ["frequency", "s11db"]:
        raise PlotError(f"{path}: unexpected columns {head}")
    f, s = [], []
    for n, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        cols = line.split()
        try:
            f.append(float(cols[0]))
            s.append(float(cols[1]))
        except (ValueError, IndexError):
            raise PlotError(f"{path}:{n}: unparsed line {line!r}") from None
    if len(f) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return f, s


def at_f0(f: list[float], s: list[float]) -> float:
    """The sweep's value at 2.45 GHz, which lies on its grid."""
    i = min(range(len(f)), key=lambda j: abs(f[j] - F0))
    if abs(f[i] - F0) > 1e3:
        raise PlotError(f"2.45 GHz is not on the sweep's grid (nearest {f[i]:.6g} Hz)")
    return s[i]


def band(f: list[float], s: list[float], limit: float = LIMIT_DB) -> tuple[float, float] | None:
    """The grid span around 2.45 GHz where |S11| <= limit, or None."""
    i = min(range(len(f)), key=lambda j: abs(f[j] - F0))
    if s[i] > limit:
        return None
    lo = hi = i
    while lo > 0 and s[lo - 1] <= limit:
        lo -= 1
    while hi < len(f) - 1 and s[hi + 1] <= limit:
        hi += 1
    return f[lo], f[hi]


def agree(a_db: float, b_db: float) -> bool:
    return abs(10 ** (a_db / 20) - 10 ** (b_db / 20)) <= TOL


def collect(out: Path, corners: list[str], ks: list[float]) -> dict:
    """{(corner, k): {f, s, s11_db, row_db}}; raises PlotError for any gap or disagreement."""
    found, errors = {}, []
    sweep_dir, row_dir = out / "spec" / "s11_sweep", out / "spec" / "s11"
    for d in sorted(sweep_dir.iterdir()) if sweep_dir.is_dir() else []:
        if not (d / "run.sp").is_file():
            continue
        try:
            point = run_point(d, corners)
            f, s = read_sweep(d / "s11_sweep.txt")
            printed = runs.figure((d / "run.log").read_text(), "s11_db")
            row_log = row_dir / d.name / "run.log"
            row = runs.figure(row_log.read_text(), "s11_db") if row_log.is_file() else None
            if printed is None:
                raise PlotError(f"{d.name}: the sweep deck printed no s11_db")
            if row is None:
                raise PlotError(f"{d.name}: the s11 bench printed no s11_db")
            swept = at_f0(f, s)
            if not agree(swept, printed):
                raise PlotError(f"{d.name}: sweep {swept:.3f} dB against printed {printed:.3f} dB at 2.45 GHz")
            if not agree(printed, row):
                raise PlotError(f"{d.name}: sweep deck {printed:.3f} dB against the s11 bench {row:.3f} dB")
            found[point] = {"f": f, "s": s, "s11_db": printed, "row_db": row}
        except (PlotError, OSError, ValueError) as e:
            errors.append(str(e))
    for c in corners:
        for k in ks:
            if not any(p[0] == c and abs(p[1] - k) < 1e-9 for p in found):
                errors.append(f"no run with figures at {c}, k = {k:g}")
    if errors:
        raise PlotError("; ".join(errors))
    order = {c: i for i, c in enumerate(corners)}
    return dict(sorted(found.items(), key=lambda x: (order.get(x[0][0], len(order)), x[0][1])))


def plot(found: dict, corners: list[str], out_png: Path, title: str, caption: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    ks = sorted({p[1] for p in found})
    colours = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]
    styles = ["-", "--", ":", "-."]
    fig, ax = plt.subplots(figsize=(8, 5))
    for (c, k), r in found.items():
        ax.plot([x / 1e9 for x in r["f"]], r["s"], color=colours[ks.index(k) % len(colours)],
                ls=styles[corners.index(c) % len(styles)], lw=1.3)
    ax.axhline(LIMIT_DB, color="k", lw=0.9, ls="-.")
    ax.text(2.205, LIMIT_DB + 0.6, f"limit {LIMIT_DB:g} dB", fontsize=8)
    ax.axvline(F0 / 1e9, color="grey", lw=0.9)
    ax.text(F0 / 1e9 + 0.004, -2.5, "2.45 GHz", fontsize=8, color="grey")
    ax.set_xlim(2.2, 2.7)
    ax.set_ylim(-45, 0)
    ax.set_xlabel("f (GHz)")
    ax.set_ylabel("|S11| (dB)")
    ax.grid(alpha=0.3)
    handles = [Line2D([], [], color=colours[i % len(colours)], label=f"k = {k:.2f}") for i, k in enumerate(ks)]
    handles += [Line2D([], [], color="k", ls=styles[i % len(styles)], label=c) for i, c in enumerate(corners)]
    ax.legend(handles=handles, fontsize=8, loc="lower right", ncol=2)
    ax.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, caption, fontsize=6.5, family="monospace", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    out_png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out_png, dpi=100, metadata={"Description": caption})
    plt.close(fig)


def table(found: dict) -> list[str]:
    """The figures, one row a run; a band that reaches the sweep's end reads <= or >=."""
    rows = ["| corner | k | s11_db at 2.45 GHz (sweep) | s11 bench | |S11| <= -8 dB from | to |",
            "|---|---|---|---|---|---|"]
    for (c, k), r in found.items():
        b = band(r["f"], r["s"])
        lo, hi = "none", "none"
        if b:
            lo = ("<= " if b[0] == r["f"][0] else "") + f"{b[0] / 1e9:.3f} GHz"
            hi = (">= " if b[1] == r["f"][-1] else "") + f"{b[1] / 1e9:.3f} GHz"
        rows.append(f"| {c} | {k:.2f} | {r['s11_db']:.2f} | {r['row_db']:.2f} | {lo} | {hi} |")
    return rows


def describe() -> str:
    r = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip() if r.returncode == 0 else "unknown commit"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.plot_s11")
    ap.add_argument("--folder", default="build/plots/s11", help="run folder (config and runs)")
    ap.add_argument("--corners", default=CORNERS)
    ap.add_argument("--k", default=KS)
    ap.add_argument("--xfmr", default=None, help="a pw_xfmr netlist in place of spice/pw_xfmr.spice")
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--out", default="doc/img/s11_k.png")
    a = ap.parse_args(argv)
    folder = Path(a.folder)
    corners = [c for c in a.corners.split(",") if c]
    ks = [float(k) for k in a.k.split(",") if k]
    folder_abs = ROOT / folder
    folder_abs.mkdir(parents=True, exist_ok=True)
    cfg = folder / "s11_sweep.toml"
    (ROOT / cfg).write_text(scratch_config(a.xfmr))
    out = folder / "out"
    cmd = ["signoff", "sim", str(cfg), "s11", "s11_sweep", "--corner", ",".join(corners),
           "--at", "k=" + a.k, "-j", str(a.j), "--out", str(out)]
    line = " ".join(shlex.quote(x) for x in cmd)
    print(line, flush=True)
    # a row that fails still leaves its runs; gaps are judged below
    r = subprocess.run(cmd, cwd=ROOT)
    try:
        found = collect(ROOT / out, corners, ks)
    except PlotError as e:
        print(f"plot_s11: {e} (signoff sim exit {r.returncode})", file=sys.stderr)
        return 1
    print("\n".join(table(found)))
    net = a.xfmr or "spice/pw_xfmr.spice"
    me = "python3 -m puffwake.plot_s11 " + " ".join(shlex.quote(x) for x in argv)
    caption = f"{me.strip()} at {describe()}: {line}"
    plot(found, corners, ROOT / a.out, f"|S11| of the match on the extracted pw_core, pw_xfmr from {net}", caption)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
