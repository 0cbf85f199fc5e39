"""The correlator's flow bench."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 40 * 60
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def _text(path: Path) -> str:
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# slack by corner: "== CORNER CHECK", then report_checks -format slack_only
def read_slack(path: Path) -> dict[tuple[str, str], float]:
    worst: dict[tuple[str, str], float] = {}
    key = None
    state = ""
    for n, ln in enumerate(_text(path).splitlines(), 1):
        s = ln.strip()
        if not s:
            continue
        m = re.fullmatch(r"== (\w+) (setup|hold)", s)
        if m:
            key = (m[1], m[2])
            if key in worst:
                raise ReportError(f"{path}:{n}: {key} twice")
            state = "head"
            continue
        if key is None:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        if state == "head" and re.fullmatch(r"Group\s+Slack", s):
            state = "rule"
        elif state == "rule" and re.fullmatch(r"-+", s):
            state = "rows"
        elif state == "rows" and (m := re.fullmatch(rf"(\S+)\s+({NUM})", s)):
            v = float(m[2])
            worst[key] = min(v, worst.get(key, v))
        else:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
    for c in CORNERS:
        for k in CHECKS:
            if (c, k) not in worst:
                raise ReportError(f"{path}: no {k} slack at corner {c}")
    return worst


def worst_slack(slack: dict[tuple[str, str], float], check: str) -> float:
    return min(slack[(c, check)] for c in CORNERS)


# detailed routing: 5_route_drc.rpt, agreeing with the route log's last count
def read_route_drc(rpt: Path, log: Path) -> int:
    count = 0
    for n, ln in enumerate(_text(rpt).splitlines(), 1):
        if not ln.strip():
            continue
        if ln.startswith("violation type:"):
            count += 1
        elif not re.match(r"\t(srcs:|bbox = |congestion information:)", ln) or count == 0:
            raise ReportError(f"{rpt}:{n}: unparsed line {ln!r}")
    logged = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", _text(log))
    if not logged:
        raise ReportError(f"{log}: no violation count")
    if int(logged[-1]) != count:
        raise ReportError(f"{rpt}: {count} violations listed, the log says {logged[-1]}")
    return count


# KLayout: markers in a .lyrdb
def read_lyrdb(path: Path) -> int:
    try:
        root = ET.fromstring(_text(path))
    except ET.ParseError as e:
        raise ReportError(f"{path}: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    bad = [c.tag for c in items if c.tag != "item"]
    if bad:
        raise ReportError(f"{path}: unexpected {bad[0]} in items")
    return len(items)


# report_power: the Total row, W -> uW
def read_power(path: Path) -> float:
    rows = {}
    for n, ln in enumerate(_text(path).splitlines(), 1):
        s = ln.strip()
        if not s or re.fullmatch(r"-+", s) or re.fullmatch(r"(\d+\.\d%\s*)+", s):
            continue
        if re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", s) or \
                re.fullmatch(r"Power\s+Power\s+Power\s+Power \(Watts\)", s):
            rows.setdefault("head", 0)
            continue
        m = re.fullmatch(rf"(\w+)\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+\d+\.\d%", s)
        if not m or m[1] in rows:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        rows[m[1]] = float(m[5])
    if "head" not in rows or "Total" not in rows:
        raise ReportError(f"{path}: no power table with a Total row")
    return rows["Total"] * 1e6


# report_activity_annotation: every pin from the VCD
def read_annotation(path: Path) -> int:
    rows = {}
    for n, ln in enumerate(_text(path).splitlines(), 1):
        if not ln.strip():
            continue
        m = re.fullmatch(r"(\w+)\s+(\d+)\s*", ln)
        if not m or m[1] in rows:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        rows[m[1]] = int(m[2])
    if "vcd" not in rows or "unannotated" not in rows:
        raise ReportError(f"{path}: no annotation counts")
    if rows["vcd"] == 0 or rows["unannotated"] != 0 or len(rows) != 2:
        raise ReportError(f"{path}: not every pin from the VCD: {rows}")
    return rows["vcd"]


# check_setup, report_check_types -violators: empty when clean
def read_clean(path: Path) -> None:
    text = _text(path).strip()
    if text:
        raise ReportError(f"{path} is not clean: {text.splitlines()[0]}")


# the gate-level run: the bench's case lines, then the window line
def read_vcd_window(path: Path) -> tuple[int, float]:
    window = []
    for n, ln in enumerate(_text(path).splitlines(), 1):
        if not ln.strip() or ln.startswith(("case ", "VCD info: dumpfile ")) or \
                re.search(r": \$finish called at \d+", ln):
            continue
        m = re.fullmatch(rf"vcd window: (\d+) frames, ({NUM}) us, bench failures before (\d+)\s*", ln)
        if not m:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        window.append(m)
    if len(window) != 1:
        raise ReportError(f"{path}: {len(window)} vcd window lines")
    frames, us, fails = int(window[0][1]), float(window[0][2]), int(window[0][3])
    if fails != 0:
        raise ReportError(f"{path}: the routed netlist failed {fails} frames of the corr bench")
    return frames, us


def figures(work: Path) -> dict[str, float]:
    rep = work / "reports" / "ihp-sg13g2" / "pw_corr" / "base"
    log = work / "logs" / "ihp-sg13g2" / "pw_corr" / "base"
    slack = read_slack(rep / "6_corners.rpt")
    read_clean(rep / "6_check_setup.rpt")
    read_clean(rep / "6_electrical.rpt")
    route = read_route_drc(rep / "5_route_drc.rpt", log / "5_2_route.log")
    lyrdbs = sorted((work / "drc").glob("*_full.lyrdb"))
    if len(lyrdbs) != 1:
        raise ReportError(f"{work / 'drc'}: {len(lyrdbs)} full .lyrdb files")
    if "Total DRC Run time" not in _text(work / "drc" / "run.log"):
        raise ReportError(f"{work / 'drc' / 'run.log'}: the KLayout run did not finish")
    klayout = read_lyrdb(lyrdbs[0])
    frames, us = read_vcd_window(work / "power" / "gate.log")
    pins = read_annotation(work / "power" / "annotation.rpt")
    power = read_power(work / "power" / "power.rpt")
    print(f"flowbench: route DRC {route}, KLayout DRC {klayout} (kit deck, main and extra rules, "
          f"no density); power over {frames} frames ({us:.1f} us) of the corr bench, "
          f"{pins} pins from the VCD", file=sys.stderr)
    return {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
        "drc_violations": route + klayout,
        "power_uw": power,
    }


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.flowbench")
    ap.add_argument("--work", help="work folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--read", action="store_true", help="read the reports of an earlier run only")
    a = ap.parse_args(argv)
    work = a.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("flowbench: no work folder (--work or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(work).resolve()
    try:
        if not a.read:
            work.mkdir(parents=True, exist_ok=True)
            with open(work / "flow.log", "w") as f:
                r = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=f,
                                   stderr=subprocess.STDOUT, timeout=TIMEOUT_S, cwd=ROOT)
            if r.returncode != 0:
                tail = (work / "flow.log").read_text(errors="replace")[-3000:]
                print(f"flowbench: {SCRIPT.name} failed (exit {r.returncode}):\n{tail}", file=sys.stderr)
                return 2
        fig = figures(work)
    except (OSError, subprocess.TimeoutExpired, ReportError) as e:
        print(f"flowbench: {e}", file=sys.stderr)
        return 2
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    print(f"drc_violations = {fig['drc_violations']}")
    print(f"power_uw = {fig['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
