"""Model review runs: the recorded frame counts, run once outside CI.

    python3 -m puffwake.modelreview DIR [-j N]

DIR holds the model bench's runs at tt, ss_cold and ff_hot (signoff sim
... model --out DIR/bench); each case runs the model on those
parameters and prints one table row. A case that fails stays in the table.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# name, corner, plusargs, what passes
CASES = [
    ("sweep_tt", "tt", "frames=20 lo=-55 hi=0 lstep=5 ber_frames=0 amp=0", "curve"),
    ("sweep_ss_cold", "ss_cold", "frames=20 lo=-55 hi=0 lstep=5 ber_frames=0 amp=0", "curve"),
    ("sweep_ff_hot", "ff_hot", "frames=20 lo=-55 hi=0 lstep=5 ber_frames=0 amp=0", "curve"),
    ("ber_m45_tt", "tt", "frames=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("ber_m45_ss_cold", "ss_cold", "frames=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("ber_m45_ff_hot", "ff_hot", "frames=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("case2_neighbour", "tt", "frames=1000 lo=-40 hi=-40 other_pct=100 neighbour=1 amp=0 seed=2", "0 wakes"),
    ("case3_idle", "tt", "frames=2000 lo=-40 hi=-40 amp=0 seed=3", "0 errors"),
    ("dr1_frames_idle", "tt", "frames=200 lo=-40 hi=-40 idle_us=10000 amp=0 seed=4", "0 errors, 0 idle wakes"),
    ("dr2_vos_p20", "ff_hot", "frames=1000 lo=-40 hi=-40 vos_mv=20 amp=0 seed=5", "0 errors"),
    ("dr2_vos_m20", "ff_hot", "frames=1000 lo=-40 hi=-40 vos_mv=-20 amp=0 seed=6", "0 errors"),
    ("dr11_edges_m10", "tt", "frames=0 edges=1 amp=0", "edges"),
    ("dr11_edges_m10_p62", "tt", "frames=0 edges=1 amp=0 edge_ns=62", "edges"),
]


def params_of(root: Path, corner: str) -> Path:
    p = root / "bench" / "spec" / "model" / corner / "pw_params.sv"
    if not p.is_file():
        raise FileNotFoundError(f"{p}: run the model bench at {corner} first")
    return p


def run_case(root: Path, case) -> tuple[str, str]:
    name, corner, args, _ = case
    out = root / "cases" / name
    cmd = [sys.executable, "-m", "puffwake.modelbench", "frames", str(params_of(root, corner)),
           "--out", str(out), *args.split()]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (root / "cases").mkdir(exist_ok=True)
    (root / "cases" / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        return name, f"FAILED TO RUN (exit {r.returncode}): {r.stderr.strip()[-200:]}"
    return name, r.stdout


def summary(text: str) -> str:
    lv = re.findall(r"^level (\S+) frames (\d+) errors (\d+) biterr (\d+) bits \d+$", text, flags=re.M)
    b = re.findall(r"^ber (\S+) frames (\d+) errors (\d+) biterr (\d+) bits (\d+)$", text, flags=re.M)
    idle = re.findall(r"^idle_wakes (\d+)", text, flags=re.M)
    stray = re.findall(r"^stray_wakes (\d+)$", text, flags=re.M)
    edges = re.findall(r"^dout_edge (\S+) (\d)$", text, flags=re.M)
    parts = [f"{float(l):g} dBm: {e}/{n} frames, {be} bit errors" for l, n, e, be in lv]
    parts += [f"BER {float(l):g} dBm: {int(be)}/{bits} bits ({int(be)/int(bits):.2e}), "
              f"{e}/{n} frames" for l, n, e, be, bits in b]
    parts += [f"idle wakes {i}" for i in idle] + [f"stray wakes {s}" for s in stray]
    if edges:
        parts.append("DOUT edges (ns): " + " ".join(f"{float(t):.1f}{'r' if v == '1' else 'f'}"
                                                   for t, v in edges))
    return "; ".join(parts) if parts else "no counts"


def tr_edges(burst_out: Path) -> list[tuple[float, int]]:
    """DOUT's edges of a transistor burst run (ns from the first chip, 1 = rising)."""
    from puffwake.plot_burst import run_folder, wave
    w = wave(run_folder(burst_out) / "wave.dat")
    half = max(w["wck"]) / 2
    out, prev = [], w["wdo"][0] > half
    for t, v in zip(w["wt"], w["wdo"]):
        if (v > half) != prev:
            prev = v > half
            out.append((t * 1e9 - 500.0, int(prev)))
    return out


def from_first_fall(edges: list[tuple[float, int]]) -> list[tuple[float, int]]:
    """Edges from the first falling one on: before it, DOUT's idle level
    follows the offset (DR1), so the first rising edge may or may not exist."""
    i = next((k for k, e in enumerate(edges) if e[0] >= 0 and e[1] == 0), len(edges))
    return edges[i:]


def dr11(model_text: str, tr: list[tuple[float, int]]) -> str:
    """Pairs the model's DOUT edges with the transistors' in order."""
    m = [(float(t), int(v)) for t, v in re.findall(r"^dout_edge (\S+) (\d)$", model_text, flags=re.M)]
    m, tr = from_first_fall(m), from_first_fall(tr)
    if len(m) != len(tr) or any(a[1] != b[1] for a, b in zip(m, tr)):
        return (f"edges differ: model {len(m)} "
                f"({' '.join(f'{t:.0f}' for t, _ in m)}), transistors {len(tr)} "
                f"({' '.join(f'{t:.0f}' for t, _ in tr)}) ns")
    d = max(abs(a[0] - b[0]) for a, b in zip(m, tr))
    return f"{len(m)} edges each, largest difference {d:.1f} ns (limit 60 ns)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.modelreview")
    ap.add_argument("root", type=Path)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--only", default="", help="comma-separated case names")
    ap.add_argument("--tr", type=Path, help="--out folder of the transistor burst at -10 dBm, tt (DR11)")
    ap.add_argument("--tr62", type=Path, help="the same at CLK phase 62 ns (finding F1)")
    a = ap.parse_args(argv)
    cases = [c for c in CASES if not a.only or c[0] in a.only.split(",")]
    with ThreadPoolExecutor(max_workers=a.j) as ex:
        results = list(ex.map(lambda c: run_case(a.root, c), cases))
    print("| case | corner | passes when | counts |")
    print("|---|---|---|---|")
    for (name, corner, _, want), (_, text) in zip(cases, results):
        body = text if text.startswith("FAILED") else summary(text)
        print(f"| {name} | {corner} | {want} | {body} |")
        for case, tr in (("dr11_edges_m10", a.tr), ("dr11_edges_m10_p62", a.tr62)):
            if name == case and tr and not text.startswith("FAILED"):
                print(f"| {case}_compare | tt | within 60 ns | {dr11(text, tr_edges(tr))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
