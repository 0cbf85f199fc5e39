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
ONE = "orders=1 other=0 amp=0"
CASES = [
    ("sweep_tt", "tt", f"own=20 lo=-55 hi=0 lstep=5 {ONE}", "curve"),
    ("sweep_ss_cold", "ss_cold", f"own=20 lo=-55 hi=0 lstep=5 {ONE}", "curve"),
    ("sweep_ff_hot", "ff_hot", f"own=20 lo=-55 hi=0 lstep=5 {ONE}", "curve"),
    ("ber_m45_tt", "tt", "own=0 other=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("ber_m45_ss_cold", "ss_cold", "own=0 other=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("ber_m45_ff_hot", "ff_hot", "own=0 other=0 ber_frames=1000 ber_dbm=-45 amp=0", "curve"),
    ("case2_neighbour", "tt", "own=0 other=1000 lo=-40 hi=-40 orders=1 neighbour=1 amp=0 seed=2", "0 wakes"),
    ("case3_idle", "tt", "own=2000 lo=-40 hi=-40 orders=1 other=0 amp=0 seed=3", "0 errors"),
    ("dr1_frames_idle", "tt", "own=200 lo=-40 hi=-40 idle_us=10000 orders=1 other=0 amp=0 seed=4",
     "0 errors, 0 idle wakes"),
    ("dr2_vos_p20", "ff_hot", "own=1000 lo=-40 hi=-40 vos_mv=20 orders=1 other=0 amp=0 seed=5", "0 errors"),
    ("dr2_vos_m20", "ff_hot", "own=1000 lo=-40 hi=-40 vos_mv=-20 orders=1 other=0 amp=0 seed=6", "0 errors"),
    ("dr11_edges_m10", "tt", "own=0 other=0 edges=1 amp=0", "edges"),
    ("dr11_edges_m10_p62", "tt", "own=0 other=0 edges=1 amp=0 edge_ns=62", "edges"),
]
# 30,000 decoded bits at -45 dBm (1875 frames) at each corner: the worst is the row's
CASES += [(f"ber30k_{c}", c, "own=0 other=0 ber_frames=1875 ber_dbm=-45 amp=0 seed=7", "curve")
          for c in ("tt", "ss_cold", "ff_hot")]
# recovery: a -10 dBm burst (the transistor burst's chips) or frame, then a
# -40 dBm frame after the gap; 20 pairs a gap
REC_GAPS_NS = list(range(2000, 16001, 1000))
for _c in ("tt", "ss_cold", "ff_hot"):
    for _lead, _b in (("burst", 1), ("frame", 0)):
        CASES += [(f"rec_{_lead}_{_c}_{g}", _c, f"own=0 other=0 amp=0 rec_pairs=20 rec_ns={g} "
                   f"rec_burst={_b} seed=8", "0 errors") for g in REC_GAPS_NS]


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
    lv = re.findall(r"^level (\S+) order \w+ frames (\d+) own \d+ errors (\d+) biterr (\d+) bits \d+$",
                    text, flags=re.M)
    b = re.findall(r"^ber (\S+) frames (\d+) errors (\d+) biterr (\d+) bits (\d+)$", text, flags=re.M)
    idle = re.findall(r"^idle_wakes (\d+)", text, flags=re.M)
    stray = re.findall(r"^stray_wakes (\d+)$", text, flags=re.M)
    edges = re.findall(r"^dout_edge (\S+) (\d)$", text, flags=re.M)
    rec = re.findall(r"^recovery (\S+) (\S+) gap_ns (\S+) pairs (\d+) errors_lead (\d+) errors_weak (\d+)$",
                     text, flags=re.M)
    parts = [f"{float(l):g} dBm: {e}/{n} frames, {be} bit errors" for l, n, e, be in lv]
    parts += [f"BER {float(l):g} dBm: {int(be)}/{bits} bits ({int(be)/int(bits):.2e}), "
              f"{e}/{n} frames" for l, n, e, be, bits in b]
    parts += [f"{float(h):g} then {float(l):g} dBm after {float(g):g} ns: {el}/{n} strong, "
              f"{ew}/{n} weak frames wrong" for h, l, g, n, el, ew in rec]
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


def shortest_gap(rows: list[tuple[int, int]]) -> int | None:
    """(gap ns, weak frames wrong) rows: the shortest gap from which every
    longer gap has none wrong; None where the longest gap still has some."""
    best = None
    for g, e in sorted(rows, reverse=True):
        if e:
            break
        best = g
    return best


def recovery_summary(names: list[str], texts: list[str]) -> list[str]:
    rows: dict[tuple[str, str], list[tuple[int, int]]] = {}
    for name, text in zip(names, texts):
        m = re.fullmatch(r"rec_(burst|frame)_(\w+?)_(\d+)", name)
        r = re.findall(r"^recovery \S+ \S+ gap_ns \S+ pairs \d+ errors_lead \d+ errors_weak (\d+)$",
                       text, flags=re.M)
        if m:
            if len(r) != 1:
                raise ValueError(f"{name}: no recovery line")
            rows.setdefault((m[2], m[1]), []).append((int(m[3]), int(r[0])))
    out = []
    for (corner, lead), v in rows.items():
        g = shortest_gap(v)
        out.append(f"recovery {corner} after a -10 dBm {lead}: "
                   + (f"{g} ns" if g is not None else f"beyond {max(x[0] for x in v)} ns"))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.modelreview")
    ap.add_argument("root", type=Path)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--only", default="", help="comma-separated case names")
    ap.add_argument("--match", default="", help="cases whose names start with this")
    ap.add_argument("--tr", type=Path, help="--out folder of the transistor burst at -10 dBm, tt (DR11)")
    ap.add_argument("--tr62", type=Path, help="the same at CLK phase 62 ns (finding F1)")
    a = ap.parse_args(argv)
    cases = [c for c in CASES if (not a.only or c[0] in a.only.split(",")) and c[0].startswith(a.match)]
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
    ok = [(c[0], t) for c, (_, t) in zip(cases, results) if not t.startswith("FAILED")]
    for line in recovery_summary([n for n, _ in ok], [t for _, t in ok]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
