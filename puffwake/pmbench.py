"""pm bench: the stage loops with the extracted core's node capacitances.

    python3 -m puffwake.pmbench          (signoff's bench `pm`)

Reads pw_core's wiring capacitors from $SIGNOFF_NETLIST, writes them as the
subcircuit pm_cx on the loops' nets, runs benches/pm.sp in $SIGNOFF_DIR and
prints its figures and each added capacitance. Counting: design notes,
"Benches", pm.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from puffwake import modelbench

CORE = "pw_core"
# extracted net -> pm_cx port, in pm_cx's port order (the chain's node beside it)
NETS = {
    "det": "DET",           # det
    "inn1": "INN1",         # n1
    "out1": "OUT1",         # b1, network side of stage 1's probe
    "p2": "P2",             # p2
    "inn2": "INN2",         # n2
    "bb": "BB",             # b2, network side of stage 2's probe
    "xa1_x": "X1",          # xa1.x
    "xa1_d1": "D11",        # xa1.d1
    "xa1_cz": "CZ1",        # xa1.cz
    "xa1_tail": "TAIL1",    # xa1.tail
    "xa2_x": "X2",
    "xa2_d1": "D12",
    "xa2_cz": "CZ2",
    "xa2_tail": "TAIL2",
}
# an output's couplings to its own OTA's nets stay on the probe's OTA side
OTA_SIDE = {"out1": ("OUT1A", "xa1_"), "bb": ("BBA", "xa2_")}     # a1, a2
DECK = "benches/pm.sp"
SPICE = ["spice/pw_det.spice", "spice/pw_ota.spice", "spice/pw_bbamp.spice"]
# figures the deck prints as 'pm NAME VALUE', each once
FIGURES = ["pm1_deg", "pm2_deg", "ugf1_mhz", "ugf2_mhz", "g1_db", "g2_db", "bw1_mhz", "bw2_mhz",
           "pk1_db", "pk2_db", "tau1_us", "tau2_us", "g1_core_db", "g2_core_db",
           "bw1_core_mhz", "bw2_core_mhz", "pk1_core_db", "pk2_core_db"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}


SPICE_TIMEOUT_S = 600

# the model bench's error and its reader of a deck's "PREFIX name value" lines
BenchError = modelbench.BenchError


# ---------------------------------------------------------------- netlist

def spice_number(s: str) -> float:
    """1.5e-15, 1.5f, 1.5fF; anything else raises."""
    m = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)f?", s.lower())
    if not m:
        raise BenchError(f"not a capacitance: {s!r}")
    v = float(m.group(1)) * SCALE[m.group(2)]
    if not math.isfinite(v):
        raise BenchError(f"not finite: {s!r}")
    return v


def subckt_lines(text: str, name: str) -> tuple[str, list[str]]:
    """The comment above .subckt NAME and its body, continuation lines joined."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == name:
            break
    else:
        raise BenchError(f"no .subckt {name} in the netlist")
    above = lines[i - 1] if i > 0 else ""
    body: list[str] = []
    for ln in lines[i + 1:]:
        tok = ln.split()
        if tok and tok[0].lower() == ".ends":
            return above, body
        if ln.startswith("+"):
            if not body:
                raise BenchError(f"{name}: continuation line first")
            body[-1] += " " + ln[1:]
        else:
            body.append(ln)
    raise BenchError(f".subckt {name} has no .ends")


def read_caps(text: str, name: str = CORE) -> list[tuple[str, str, str, float]]:
    """(element, net, net, farad) of every capacitor in an extracted subcircuit."""
    above, body = subckt_lines(text, name)
    if "extracted" not in above.lower():
        raise BenchError(f"{name} is not marked extracted (line above it: {above!r})")
    caps = []
    for ln in body:
        tok = ln.split()
        if not tok or tok[0].startswith("*") or tok[0][0].lower() != "c":
            continue
        if len(tok) != 4:
            raise BenchError(f"{name}: capacitor line not 'C n1 n2 value': {ln!r}")
        v = spice_number(tok[3])
        if v < 0:
            raise BenchError(f"{name}: negative capacitor: {ln!r}")
        caps.append((tok[0], tok[1].lower(), tok[2].lower(), v))
    if not caps:
        raise BenchError(f"{name}: no capacitors (not extracted with C)")
    return caps


@dataclass
class NetC:
    """One net's capacitance, F: to VSS, to VDD, to other nets (AC ground)."""
    vss: float = 0.0
    vdd: float = 0.0
    other: float = 0.0
    coupled: dict[str, float] = field(default_factory=dict)   # to another named net

    @property
    def ground(self) -> float:
        return self.vss + self.vdd + self.other

    @property
    def total(self) -> float:
        return self.ground + sum(self.coupled.values())


def node_caps(caps, nets=NETS, vss="vss", vdd="vdd") -> dict[str, NetC]:
    """Each named net's capacitance; a pair of named nets stays a coupling."""
    out = {n: NetC() for n in nets}
    for _, a, b, v in caps:
        if a == b:
            continue
        for here, far in ((a, b), (b, a)):
            if here not in out:
                continue
            c = out[here]
            if far in out:
                c.coupled[far] = c.coupled.get(far, 0.0) + v
            elif far == vss:
                c.vss += v
            elif far == vdd:
                c.vdd += v
            else:
                c.other += v
    missing = [n for n, c in out.items() if c.total == 0]
    if missing:
        raise BenchError(f"{CORE}: no capacitor on net(s) {', '.join(missing)}")
    return out


def pm_cx(nc: dict[str, NetC], source: str, nets=NETS, ota_side=OTA_SIDE) -> str:
    """The subcircuit pm_cx: one C to VSS a net, one C a coupled pair."""
    ports = [nets[n] for n in nets] + [p for p, _ in ota_side.values()]

    def port(n, m):
        if n in ota_side and m.startswith(ota_side[n][1]):
            return ota_side[n][0]
        return nets[n]
    out = ["* pm_cx: the extracted core's wiring C on the loops' nets",
           f"* generated by python3 -m puffwake.pmbench from {source}; do not edit",
           f".subckt pm_cx {' '.join(ports)} VSS"]
    for n, c in nc.items():
        out.append(f"CG_{nets[n]} {nets[n]} VSS {c.ground:.6g}")
    done = set()
    for n, c in nc.items():
        for m, v in c.coupled.items():
            if (m, n) in done:
                continue
            done.add((n, m))
            a, b = port(n, m), port(m, n)
            out.append(f"CC_{a}_{b} {a} {b} {v:.6g}")
    out.append(".ends pm_cx")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- report

def read_figures(text: str, names=FIGURES) -> dict[str, float]:
    """'pm NAME VALUE' lines of the deck's log; each name once, finite."""
    return modelbench.read_values(text, "pm", list(names))


def log_errors(text: str) -> list[str]:
    """ngspice's error lines and failed measures."""
    return [ln for ln in text.splitlines()
            if re.search(r"^\s*error|\berror:|failed|no such vector|undefined", ln, flags=re.I)]


# ---------------------------------------------------------------- run

def bench() -> int:
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    modelbench.signoff_inputs(work)
    for f in SPICE + [DECK]:
        shutil.copy(root / f, work / Path(f).name)
    nc = node_caps(read_caps((work / "cells.spice").read_text()))
    (work / "pm_cx.spice").write_text(pm_cx(nc, f"{CORE} in {netlist.name}"))
    log = "".join(modelbench.run_deck(work, "pm", dict(os.environ), SPICE_TIMEOUT_S))
    for ln in log.splitlines():
        if ln.startswith(("op:", "info:", "pm:")):
            print(ln)
    err = log_errors(log)
    if err:
        raise BenchError("pm.sp: " + "; ".join(err[:3]))
    fig = read_figures(log)
    for n, c in nc.items():
        cpl = ", ".join(f"{m} {v * 1e15:.2f}" for m, v in c.coupled.items()) or "none"
        print(f"cx: {n}: {c.ground * 1e15:.2f} fF to ground (VSS {c.vss * 1e15:.2f}, VDD "
              f"{c.vdd * 1e15:.2f}, other nets {c.other * 1e15:.2f}); coupled: {cpl}")
    for n, c in nc.items():
        print(f"cx_{n}_ff = {c.total * 1e15:.3f}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    try:
        return bench()
    except (BenchError, OSError, KeyError, subprocess.SubprocessError) as e:
        print(f"pmbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
