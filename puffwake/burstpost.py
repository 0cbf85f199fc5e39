"""Burst bench figures."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# decision samples: CLK rising edges this far into a chip (ns, DR2)
DECIDE_FROM_NS = 250.0
DECIDE_TO_NS = 495.0
# BB's step: two points into the first on chip (ns, DR12)
STEP_T1_NS = 150.0
STEP_T2_NS = 450.0
# operating point (DR6)
IDD_TOL = 0.3
DET_MIN_V, DET_MAX_V = 0.25, 0.45
SETTLE_V = 2e-3
# a sane offset, as in the offset bench
OFFSET_MAX_V = 30e-3
# times that must agree (ns)
T_TOL_NS = 1e-3
# a lead burst's last on chip to the judged burst (ns): from 1.5 us on the
# lead frame has decoded its last bit and ended (two idle chips) before the
# captures open, 250 ns before the judged burst
LEAD_GAP_MIN_NS = 1500.0

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class NoFigure(Exception):
    """The log can't give a figure."""


@dataclass
class Schedule:
    tb: float
    tc: float
    te: float
    tclk: float
    clk: float
    tstop: float
    chips: str
    bits: str
    # an optional strong lead burst (the same chips from lead_tb); tb is then the judged burst's start
    lead_dbm: float | None = None
    lead_tb: float | None = None
    gap: float | None = None
    arm: float | None = None

    def lead_end(self) -> float:
        """The end of the lead frame's last chip (ns)."""
        return self.lead_tb + len(self.chips) * self.tc


def _num(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise NoFigure(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise NoFigure(f"{what}: {text}")
    return x


def _one(log: str, pattern: str, what: str) -> re.Match:
    found = list(re.finditer(pattern, log, flags=re.M))
    if len(found) != 1:
        raise NoFigure(f"{len(found)} '{what}' lines, not one")
    return found[0]


def schedule(log: str) -> Schedule:
    m = _one(log, rf"^burst: tb_ns ({NUM}) tc_ns ({NUM}) te_ns ({NUM}) tclk_ns ({NUM}) "
                  rf"clk_ns ({NUM}) tstop_ns ({NUM}) chips ([01]+) bits ([01]+)"
                  rf"(?: lead_dbm ({NUM}) lead_tb_ns ({NUM}) gap_ns ({NUM}) arm_ns ({NUM}))?\s*$", "burst:")
    s = Schedule(*(_num(m[i], "burst") for i in range(1, 7)), m[7], m[8])
    if min(s.tc, s.tclk, s.tstop) <= 0 or not 0 <= s.clk < s.tclk or "1" not in s.chips:
        raise NoFigure("burst: timing out of range")
    if s.tb + len(s.chips) * s.tc > s.tstop:
        raise NoFigure("burst: the chips run past the transient")
    if m[9] is not None:
        s.lead_dbm, s.lead_tb, s.gap, s.arm = (_num(m[i], "burst") for i in range(9, 13))
        last_on = s.lead_tb + (s.chips.rindex("1") + 1) * s.tc
        if s.lead_tb <= 0 or abs(last_on + s.gap - s.tb) > T_TOL_NS:
            raise NoFigure(f"burst: the lead burst at {s.lead_tb:g} ns and the gap of {s.gap:g} ns "
                           f"do not give the burst's start at {s.tb:g} ns")
        if s.gap < LEAD_GAP_MIN_NS:
            raise NoFigure(f"burst: a gap of {s.gap:g} ns after the lead burst, under {LEAD_GAP_MIN_NS:g} ns: "
                           "the lead frame's bits could be taken for the burst's")
        if not s.lead_end() < s.arm < s.tb:
            raise NoFigure(f"burst: the captures open at {s.arm:g} ns, not between the lead frame "
                           f"and the burst")
    return s


def samples(log: str, s: Schedule) -> dict[int, tuple[float, float]]:
    """{CLK period: (INN, VREF)} at each CLK rising edge."""
    lines = re.findall(r"^sample:(.*)$", log, flags=re.M)
    out: dict[int, tuple[float, float]] = {}
    for line in lines:
        words = line.split()
        if len(words) != 3:
            raise NoFigure(f"sample: garbled line '{line.strip()}'")
        t, inn, vref = (_num(w, "sample") for w in words)
        j = round((t - s.clk) / s.tclk)
        if j < 0 or abs(s.clk + j * s.tclk - t) > T_TOL_NS:
            raise NoFigure(f"sample at {t} ns is not a CLK rising edge")
        if j in out:
            raise NoFigure(f"two samples at {t} ns")
        out[j] = (inn, vref)
    return out


def decision_edges(s: Schedule) -> list[tuple[int, int]]:
    """(chip, CLK period) of every decision sample, by the transmitted timing."""
    edges = []
    for i in range(len(s.chips)):
        t0 = s.tb + i * s.tc
        j = math.ceil((t0 + DECIDE_FROM_NS - s.clk) / s.tclk - T_TOL_NS / s.tclk)
        while s.clk + j * s.tclk <= t0 + DECIDE_TO_NS + T_TOL_NS:
            edges.append((i, j))
            j += 1
    return edges


def margins(log: str, s: Schedule) -> tuple[float, float, int, int]:
    """Worst on and off margins (V), and how many samples of each."""
    got = samples(log, s)
    on, off = [], []
    for i, j in decision_edges(s):
        if j not in got:
            raise NoFigure(f"no sample at {s.clk + j * s.tclk:g} ns (chip {i})")
        inn, vref = got[j]
        if s.chips[i] == "1":
            on.append(vref - inn)
        else:
            off.append(inn - vref)
    if not on or not off:
        raise NoFigure("no decision sample of on or of off chips")
    return min(on), min(off), len(on), len(off)


def bb_step(log: str, s: Schedule) -> float:
    """BB's step before the droop (V), extended back to the first on chip's mid-edge."""
    m = _one(log, rf"^bb: idle ({NUM}) V from ({NUM}) to ({NUM}) ns, ({NUM}) V at ({NUM}) ns, "
                  rf"({NUM}) V at ({NUM}) ns\s*$", "bb:")
    idle, i0, i1, v1, t1, v2, t2 = (_num(m[k], "bb") for k in range(1, 8))
    start = s.tb + s.chips.index("1") * s.tc
    if not 0 <= i0 < i1 <= s.tb or s.lead_tb is not None and i0 < s.lead_end():
        raise NoFigure("bb: the idle window is not before the burst")
    if abs(t1 - (start + STEP_T1_NS)) > T_TOL_NS or abs(t2 - (start + STEP_T2_NS)) > T_TOL_NS:
        raise NoFigure(f"bb: points at {t1:g} and {t2:g} ns, not {STEP_T1_NS:g} and {STEP_T2_NS:g} ns "
                       f"into the first on chip ({start:g} ns)")
    s1, s2 = idle - v1, idle - v2
    return s1 + (s1 - s2) * (STEP_T1_NS - s.te / 2) / (STEP_T2_NS - STEP_T1_NS)


def op_check(log: str, s: Schedule) -> list[str]:
    """The operating point's faults (DR6): none when it is settled."""
    c = _one(log, rf"^check: idd ({NUM}) A of ({NUM}) A, det ({NUM}) V, bb-vref ({NUM}) V, "
                  rf"out1-det ({NUM}) V\s*$", "check:")
    idd, inom, det, bb0, o10 = (_num(c[k], "check") for k in range(1, 6))
    z = _one(log, rf"^settle: at ({NUM}) ns, bb-vref ({NUM}) V, out1-det ({NUM}) V\s*$", "settle:")
    tset, bb1, o11 = (_num(z[k], "settle") for k in range(1, 4))
    if inom <= 0:
        raise NoFigure("check: nominal current not positive")
    first = s.tb if s.lead_tb is None else s.lead_tb
    if not 0 < tset <= first:
        raise NoFigure(f"settle: at {tset:g} ns, not before the {'burst' if s.lead_tb is None else 'lead burst'}")
    bad = []
    if abs(idd / inom - 1) > IDD_TOL:
        bad.append(f"supply {idd:.4g} A against {inom:.4g} A")
    if not DET_MIN_V <= det <= DET_MAX_V:
        bad.append(f"DET {det:.4g} V")
    for name, a, b in (("BB - VREF", bb0, bb1), ("OUT1 - DET", o10, o11)):
        if abs(b - a) > SETTLE_V:
            bad.append(f"{name} moved {1e3 * (b - a):.3f} mV by {tset:g} ns")
        if abs(a) > OFFSET_MAX_V:
            bad.append(f"{name} {1e3 * a:.3f} mV")
    return bad


def rtl(log: str, s: Schedule) -> tuple[int, int, int, int]:
    """bits_ok, nbits, min_off_run, min_on_run from the co-simulated correlator."""
    d = _one(log, rf"^decoded: ({NUM}) bits, first ({NUM}), second ({NUM})\s*$", "decoded:")
    r = _one(log, rf"^runs: alive ({NUM}), off ({NUM}), on ({NUM})\s*$", "runs:")
    nbit, b0, b1 = (_num(d[k], "decoded") for k in range(1, 4))
    alive, r0, r1 = (_num(r[k], "runs") for k in range(1, 4))
    if alive < 0.5:
        raise NoFigure("the co-simulated correlator did not run")
    nbits = round(nbit)
    got = [b0 > 0.5, b1 > 0.5]
    bits_ok = sum(1 for k, want in enumerate(s.bits[:2]) if nbits > k and got[k] == (want == "1"))
    return bits_ok, nbits, round(r0), round(r1)


def stream(log: str, s: Schedule) -> str:
    """DOUT at each falling edge of the correlator's clock, as the RTL sampled it."""
    found = re.findall(r"corr sample: (\d+) ([01xzXZ])\b", log)
    need = int((s.tstop - s.tb) / s.tclk)
    if len(found) < need:
        raise NoFigure(f"{len(found)} correlator samples, fewer than the burst's {need}")
    times = [int(t) for t, _ in found]
    step = s.tclk * 1000
    if any(abs(b - a - step) > step / 10 for a, b in zip(times, times[1:])):
        raise NoFigure("correlator samples not one clock period apart")
    return "".join(v.lower() for _, v in found)


def figures(log: str) -> list[str]:
    """The lines to print: figures and the stream. NoFigure when the log can't give them."""
    s = schedule(log)
    bad = op_check(log, s)
    if bad:
        raise NoFigure("operating point off: " + "; ".join(bad))
    bits_ok, nbits, r0, r1 = rtl(log, s)
    won, woff, non, noff = margins(log, s)
    a = bb_step(log, s)
    return [
        f"decisions: {non} on and {noff} off samples",
        f"stream: {stream(log, s)}",
        f"bits_ok = {bits_ok}",
        f"nbits = {nbits}",
        f"worst_on_mv = {1e3 * won:.6g}",
        f"worst_off_mv = {1e3 * woff:.6g}",
        f"bb_step_mv = {1e3 * a:.6g}",
        f"min_off_run = {r0}",
        f"min_on_run = {r1}",
    ]


def compare_streams(folder: Path, expect: int | None) -> int:
    """Print each run's stream under a --out folder; 0 when all are equal."""
    runs = sorted(d for d in Path(folder).glob("spec/burst/*") if d.is_dir())
    rc, seen = 0, {}
    for run in runs:
        log = run / "post.log"
        got = re.findall(r"^stream: (\S+)\s*$", log.read_text(), flags=re.M) if log.is_file() else []
        if len(got) != 1:
            print(f"{run.name}: no stream")
            rc = 2
            continue
        seen[run.name] = got[0]
        print(f"{run.name}: {got[0]}")
    if not runs or expect is not None and len(runs) != expect:
        print(f"{len(runs)} runs under {folder}, not {expect or 'one or more'}")
        rc = 2
    if rc == 0:
        if len(set(seen.values())) == 1:
            print(f"the {len(seen)} streams are equal")
        else:
            print(f"the streams differ: {len(set(seen.values()))} different of {len(seen)}")
            rc = 1
    return rc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.burstpost")
    sub = ap.add_subparsers(dest="cmd", required=True)
    f = sub.add_parser("figures", help="the figures of one run (the bench's post)")
    f.add_argument("run", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    c = sub.add_parser("streams", help="compare the sample streams of the runs under a --out folder")
    c.add_argument("folder")
    c.add_argument("--expect", type=int, help="how many runs there must be")
    a = ap.parse_args(argv)
    if a.cmd == "streams":
        return compare_streams(Path(a.folder), a.expect)
    folder = Path(a.run or os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures((folder / "run.log").read_text(errors="replace"))
    except (OSError, NoFigure) as e:
        print(f"burstpost: {e}: no figure", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
