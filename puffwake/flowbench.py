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


# OpenROAD's power log: no warning (a VCD clock period off the SDC's is one), the pins annotated
def read_power_log(path: Path) -> int:
    text = _text(path)
    bad = [ln for ln in text.splitlines() if re.search(r"\[(WARNING|ERROR)\b", ln)]
    if bad:
        raise ReportError(f"{path}: {bad[0]}")
    m = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, flags=re.M)
    if len(m) != 1:
        raise ReportError(f"{path}: {len(m)} annotation lines")
    return int(m[0])


# check_setup, report_check_types -violators: empty when clean
def read_clean(path: Path) -> None:
    text = _text(path).strip()
    if text:
        raise ReportError(f"{path} is not clean: {text.splitlines()[0]}")


# the power window as stated: localparam int NAME = VALUE; lines
WINDOW = ROOT / "tb" / "pw_corr_window.svh"
WINDOW_KEYS = ("PW_FRAMES", "PW_IDLE_KIND", "PW_IDLE_BEFORE", "PW_IDLE_AFTER", "PW_FRAME_NS", "PW_PERIOD_NS")


def read_window_spec(path: Path = WINDOW) -> dict[str, int]:
    spec: dict[str, int] = {}
    for n, ln in enumerate(_text(path).splitlines(), 1):
        s = ln.strip()
        if not s or s.startswith("//"):
            continue
        m = re.fullmatch(r"localparam int (PW_\w+)\s*=\s*(\d+);\s*(//.*)?", s)
        if not m or m[1] not in WINDOW_KEYS or m[1] in spec:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        spec[m[1]] = int(m[2])
    missing = [k for k in WINDOW_KEYS if k not in spec]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if spec["PW_FRAMES"] < 1 or spec["PW_PERIOD_NS"] < 1:
        raise ReportError(f"{path}: an empty window")
    return spec


# the gate-level run: the bench's case lines, then the window line
def read_vcd_window(path: Path) -> dict[str, int]:
    window = []
    for n, ln in enumerate(_text(path).splitlines(), 1):
        if not ln.strip() or ln.startswith(("case ", "VCD info: dumpfile ")) or \
                re.search(r": \$finish called at \d+", ln):
            continue
        m = re.fullmatch(r"power window: open (\d+) ps, close (\d+) ps, own frames (\d+), "
                         r"other frames (\d+), wakes (\d+), bench failures (\d+)\s*", ln)
        if not m:
            raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        window.append(m)
    if len(window) != 1:
        raise ReportError(f"{path}: {len(window)} power window lines")
    w = dict(zip(("open_ps", "close_ps", "own", "other", "wakes", "failures"),
                 (int(v) for v in window[0].groups())))
    if w["failures"] != 0:
        raise ReportError(f"{path}: the routed netlist failed {w['failures']} frames of the corr bench")
    return w


# the VCD that OpenROAD reads: its first and last time stamps, and the marker's edges
FS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}


def read_vcd_span(path: Path, marker: str = "pw_corr_tb.power_window") -> tuple[int, int]:
    """(first, last) time stamp in ps; the marker is 1 at the first and falls at the last."""
    if not path.is_file():
        raise ReportError(f"missing VCD {path}")
    unit = ident = None
    scope: list[str] = []
    first = last = None
    edges: list[tuple[int | None, str]] = []
    with open(path, errors="replace") as f:
        head: list[str] = []
        for n, ln in enumerate(f, 1):
            head += ln.split()
            if "$end" not in head:
                continue
            stmt, head = head[:head.index("$end")], head[head.index("$end") + 1:]
            if head:
                raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
            kw = stmt[0] if stmt else ""
            if kw == "$timescale":
                m = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(stmt[1:]))
                if not m:
                    raise ReportError(f"{path}:{n}: timescale {' '.join(stmt[1:])!r}")
                unit = int(m[1]) * FS[m[2]]
            elif kw == "$scope" and len(stmt) == 3:
                scope.append(stmt[2])
            elif kw == "$upscope" and len(stmt) == 1 and scope:
                scope.pop()
            elif kw == "$var" and len(stmt) in (5, 6):
                if ".".join(scope + [stmt[4]]) == marker:
                    if ident is not None or stmt[2] != "1":
                        raise ReportError(f"{path}:{n}: marker {marker} twice or not one bit")
                    ident = stmt[3]
            elif kw == "$enddefinitions":
                break
            elif kw not in ("$date", "$version", "$comment"):
                raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
        else:
            raise ReportError(f"{path}: no $enddefinitions")
        if unit is None or ident is None:
            raise ReportError(f"{path}: no timescale or no marker {marker}")
        for n, ln in enumerate(f, n + 1):
            s = ln.strip()
            if not s or s in ("$dumpvars", "$dumpall", "$end") or re.fullmatch(r"\$comment .* \$end", s):
                continue
            if s[0] == "#" and s[1:].isdigit():
                t = int(s[1:])
                if last is not None and t < last:
                    raise ReportError(f"{path}:{n}: time goes back")
                first = t if first is None else first
                last = t
            elif re.fullmatch(r"[01xzXZ]\S+", s):
                if s[1:] == ident:
                    edges.append((last, s[0]))
            elif not re.fullmatch(r"[bBrR]\S+ \S+", s):
                raise ReportError(f"{path}:{n}: unparsed line {ln!r}")
    if first is None:
        raise ReportError(f"{path}: no time stamp")
    if edges != [(first, "1"), (last, "0")] or last == first:
        raise ReportError(f"{path}: the marker is not 1 from the first time stamp to a fall at the last: "
                          f"{edges[:4]}, first {first}, last {last}")
    fs = unit
    if (first * fs) % 1000 or (last * fs) % 1000:
        raise ReportError(f"{path}: time stamps finer than 1 ps")
    return first * fs // 1000, last * fs // 1000


def check_window(spec: dict[str, int], log: dict[str, int], span: tuple[int, int]) -> None:
    """The window in the log and the VCD is the stated one."""
    frames, period_ps = spec["PW_FRAMES"], spec["PW_PERIOD_NS"] * 1000
    bad = []
    if log["own"] != frames or log["other"] != 0:
        bad.append(f"{log['own']} own and {log['other']} other frames, stated {frames} own")
    if log["wakes"] != frames:
        bad.append(f"{log['wakes']} wakes for {frames} own frames")
    if log["close_ps"] - log["open_ps"] != frames * period_ps:
        bad.append(f"{(log['close_ps'] - log['open_ps']) / 1e6:.6f} us, stated {frames} x "
                   f"{spec['PW_PERIOD_NS']} ns")
    if span != (log["open_ps"], log["close_ps"]):
        bad.append(f"the VCD spans {span[0]} to {span[1]} ps, the marker {log['open_ps']} to {log['close_ps']} ps")
    if bad:
        raise ReportError("power window not the stated one: " + "; ".join(bad))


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
    spec = read_window_spec(WINDOW)
    win = read_vcd_window(work / "power" / "gate.log")
    check_window(spec, win, read_vcd_span(work / "power" / "pw_corr.vcd"))
    pins = read_annotation(work / "power" / "annotation.rpt")
    if read_power_log(work / "power" / "openroad.log") != pins:
        raise ReportError(f"{work / 'power' / 'openroad.log'}: annotated pins differ from the report's {pins}")
    power = read_power(work / "power" / "power.rpt")
    idle_ns = (spec["PW_PERIOD_NS"] - spec["PW_FRAME_NS"])
    print(f"flowbench: route DRC {route}, KLayout DRC {klayout} (kit deck, main and extra rules, "
          f"no density); power over the corr bench's window of {win['own']} own frames, "
          f"{(win['close_ps'] - win['open_ps']) / 1e6:.1f} us, a frame every {spec['PW_PERIOD_NS'] / 1000:g} us "
          f"with {idle_ns / 1000:g} us of idle between; {pins} pins from the VCD", file=sys.stderr)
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
