"""CDL netlist of a SPICE subcircuit and its children, in the kit's CDL manner.

    python3 -m puffwake.cdl spice/pw_rx.spice --top pw_rx --out build/cdl/pw_rx.cdl   (make cdl)

MOS as M lines, rppd as R lines with their value, $SUB and $[res_rppd], cap_cmim
as C lines with $[cap_cmim], dantenna as D lines, subcircuit instances as
X ... / CELL; *.PININFO on the top cell from PININFO below (B elsewhere).
Values: rppd 260 ohm/sq on the effective width (w + 6 nm) plus 35 ohm um at
each head (the kit's nominal rppd, which gives the kit's own 5.239 k at
l = 20 um, w = 1 um); cap_cmim 1.5 fF/um2 plus 0.04 fF/um of edge.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

PININFO = {
    "pw_rx": {"RFP": "I", "RFN": "I", "VCT": "O", "CLK": "I", "DOUT": "O", "VDD": "B", "VSS": "B"},
}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CdlError(Exception):
    pass


def number(text: str) -> float:
    """A SPICE number with its scale suffix ('0.5u' -> 5e-07)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise CdlError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def lines_of(path: Path, seen: set[Path] | None = None) -> list[str]:
    """The file's lines with .include resolved beside it and '+' lines joined."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise CdlError(f"{path}: missing")
    out: list[str] = []
    for raw in path.read_text().splitlines():
        line = raw.rstrip()
        m = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if m:
            out += lines_of(path.parent / m.group(1).strip("'\""), seen)
        elif line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(lines: list[str]) -> dict[str, tuple[list[str], list[str]]]:
    """{name: (ports, body lines)} in file order."""
    found: dict[str, tuple[list[str], list[str]]] = {}
    cur = None
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            if cur:
                raise CdlError(f"subckt {tok[1]} inside {cur}")
            cur = tok[1]
            found[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok and tok[0].lower() == ".ends":
            if not cur:
                raise CdlError(".ends without .subckt")
            cur = None
        elif cur:
            found[cur][1].append(line)
    if cur:
        raise CdlError(f"subckt {cur}: no .ends")
    return found


def params(tokens: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def rppd_ohm(w_um: float, l_um: float) -> float:
    return 260.0 * l_um / (w_um + 0.006) + 2 * 35.0 / w_um


def cmim_f(w_um: float, l_um: float) -> float:
    return (1.5 * w_um * l_um + 0.04 * 2 * (w_um + l_um)) * 1e-15


def device(line: str, cells: dict) -> str:
    tok = line.split()
    name, rest = tok[0], tok[1:]
    nodes = [t for t in rest if "=" not in t]
    p = params(rest)
    if not nodes:
        raise CdlError(f"no nodes: {line!r}")
    model, nets = nodes[-1], nodes[:-1]
    tail = " ".join(t for t in rest if "=" in t)
    base = name[1:] if name[0].lower() == "x" else name
    if model in MOS:
        if len(nets) != 4:
            raise CdlError(f"MOS with {len(nets)} nodes: {line!r}")
        if "m" not in p:
            tail = "m=1 " + tail
        return f"M{base} {' '.join(nets)} {model} {tail}"
    if model == "rppd":
        if len(nets) != 3 or "w" not in p or "l" not in p:
            raise CdlError(f"rppd needs 3 nodes, w and l: {line!r}")
        if number(p.get("b", "0")) != 0:
            raise CdlError(f"rppd with bends: {line!r}")
        r = rppd_ohm(number(p["w"]) * 1e6, number(p["l"]) * 1e6)
        m = p.get("m", "1")
        return f"R{base} {nets[0]} {nets[1]} {r:.6g} $SUB={nets[2]} $[res_rppd] m={m} l={p['l']} w={p['w']} b=0"
    if model == "cap_cmim":
        if len(nets) != 2 or "w" not in p or "l" not in p:
            raise CdlError(f"cap_cmim needs 2 nodes, w and l: {line!r}")
        c = cmim_f(number(p["w"]) * 1e6, number(p["l"]) * 1e6)
        m = p.get("m", "1")
        return f"C{base} {nets[0]} {nets[1]} {c:.6g} $[cap_cmim] w={p['w']} l={p['l']} m={m}"
    if model == "dantenna":
        if len(nets) != 2:
            raise CdlError(f"dantenna needs 2 nodes: {line!r}")
        return f"D{base} {nets[0]} {nets[1]} dantenna m={p.get('m', '1')} w={p['w']} l={p['l']}"
    if model in cells:
        if len(nets) != len(cells[model][0]):
            raise CdlError(f"{name}: {len(nets)} nodes for {model}'s {len(cells[model][0])} ports")
        return f"X{base} {' '.join(nets)} / {model}"
    raise CdlError(f"unknown device or cell {model!r}: {line!r}")


def cdl(path: Path, top: str, command: str) -> str:
    cells = subckts(lines_of(path))
    if top not in cells:
        raise CdlError(f"{path}: no subckt {top}")
    order: list[str] = []

    def visit(name: str) -> None:
        if name in order:
            return
        for line in cells[name][1]:
            tok = [t for t in line.split() if "=" not in t]
            if tok and tok[0][0].lower() == "x" and tok[-1] in cells:
                visit(tok[-1])
        order.append(name)

    visit(top)
    out = [f"* {top}: CDL netlist. Generated file: do not edit. Made by", f"*   {command}", ""]
    for name in order:
        ports, body = cells[name]
        info = PININFO.get(name, {})
        out += [f".SUBCKT {name} {' '.join(ports)}",
                "*.PININFO " + " ".join(f"{q}:{info.get(q, 'B')}" for q in ports)]
        for line in body:
            s = line.strip()
            if not s:
                continue
            if s.startswith("*"):
                out.append(s)
            elif s.startswith("."):
                raise CdlError(f"{name}: control line {s!r}")
            else:
                out.append(device(s, cells))
        out += [".ENDS", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.cdl")
    ap.add_argument("spice", type=Path)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    command = f"python3 -m puffwake.cdl {a.spice} --top {a.top} --out {a.out}"
    try:
        text = cdl(a.spice, a.top, command)
    except (CdlError, OSError) as e:
        print(f"cdl: {e}", file=sys.stderr)
        return 2
    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(text)
    n = sum(1 for ln in text.splitlines() if ln and ln[0] in "MRCDX")
    print(f"{a.out}: {text.count('.SUBCKT')} subcircuits, {n} devices and instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
