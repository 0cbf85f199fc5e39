"""Offset bench figures."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a trip at either end of the range is no trip
EDGE = 0.99
# a logged VX against the bracket's midpoint (V)
VX_TOL = 1e-6


class NoFigure(Exception):
    """The log can't give a figure."""


def _num(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise NoFigure(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(x):
        raise NoFigure(f"{what}: {text}")
    return x


def trials(log: str) -> tuple[float, int, list[tuple[float, bool]]]:
    """The search's span (V), its steps, and (VX, OUT high) of each trial."""
    head = re.findall(rf"^search: span ({NUM}) V, steps (\d+)\s*$", log, flags=re.M)
    if len(head) != 1:
        raise NoFigure(f"{len(head)} 'search:' lines, not one")
    span, steps = _num(head[0][0], "search"), int(head[0][1])
    if span <= 0 or steps < 1:
        raise NoFigure("search: no range")
    out = []
    for line in re.findall(r"^trial:(.*)$", log, flags=re.M):
        m = re.fullmatch(rf"\s*(\d+) vx ({NUM}) V, out ({NUM}) V of ({NUM}) V\s*", line)
        if not m:
            raise NoFigure(f"trial: garbled line '{line.strip()}'")
        if int(m[1]) != len(out):
            raise NoFigure(f"trial {m[1]} where trial {len(out)} was due")
        vx, o, vdd = (_num(m[k], "trial") for k in (2, 3, 4))
        if vdd <= 0:
            raise NoFigure(f"trial {m[1]}: VDD {vdd}")
        out.append((vx, o > 0.5 * vdd))
    if len(out) != steps:
        raise NoFigure(f"{len(out)} trials, not {steps}")
    return span, steps, out


def trip(span: float, steps: list[tuple[float, bool]]) -> float:
    """The midpoint of the final bracket (V), after checking that the trials bisect."""
    lo, hi = -span, span
    for k, (vx, high) in enumerate(steps):
        if not lo < vx < hi:
            raise NoFigure(f"trial {k} at {vx:g} V lies outside the bracket {lo:g} .. {hi:g} V "
                           "that the earlier decisions left")
        if abs(vx - (lo + hi) / 2) > VX_TOL:
            raise NoFigure(f"trial {k} at {vx:g} V is not the bracket's midpoint {(lo + hi) / 2:g} V")
        if high:
            hi = vx
        else:
            lo = vx
    mid = (lo + hi) / 2
    if abs(mid) > EDGE * span:
        raise NoFigure(f"no trip within the search range (vx {mid:g} V)")
    return mid


def figures(log: str) -> list[str]:
    span, _, steps = trials(log)
    vx = trip(span, steps)
    st2 = re.findall(rf"^vos_st2_mv = ({NUM})\s*$", log, flags=re.M)
    if len(st2) != 1:
        raise NoFigure(f"{len(st2)} 'vos_st2_mv' figures from the deck, not one "
                       "(the deck prints none when its operating point is off)")
    vos = 1e3 * vx
    return [f"vos_mv = {vos:.6g}", f"vos_cmp_mv = {vos - _num(st2[0], 'vos_st2_mv'):.6g}"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.offsetpost")
    ap.add_argument("run", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    a = ap.parse_args(argv)
    folder = Path(a.run or os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = figures((folder / "run.log").read_text(errors="replace"))
    except (OSError, NoFigure) as e:
        print(f"offsetpost: {e}: no figure", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
