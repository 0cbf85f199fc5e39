"""Transformer match by the cross-quality-factor method (Bloch and Socher, 2014).

    python3 -m puffwake.xfmr solve --f HZ --k K --zs R+Xj --zl R+Xj [--coil-q Q] [--coil-c F] [--equalise [load-c|source-l]] [--json]
    python3 -m puffwake.xfmr netlist --f HZ --k K --zs R+Xj --zl R+Xj [--coil-q Q] [--coil-c F] [--root N] [--out spice/pw_xfmr.spice]
    python3 -m puffwake.xfmr s11 --f HZ --k K --zs R+Xj --zl R+Xj [--coil-q Q] [--coil-c F] --out PNG
    python3 -m puffwake.xfmr chart --k K --out PNG
"""
from __future__ import annotations

import argparse
import cmath
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass, asdict, field
from pathlib import Path

CONVERGE_REL = 1e-9
MAX_ITER = 200


class XfmrError(ValueError):
    """A case the method can't solve; the message names the cause."""


@dataclass
class Solution:
    q_xl1: float          # w L1 / Re{Z_S} of the (possibly re-solved) source
    q_xl2: float          # w L2 / Re{Z_L} of the (possibly re-solved) load
    l1_h: float
    l2_h: float
    r1_ohm: float = 0.0   # series resistance of the primary for the coil Q
    r2_ohm: float = 0.0   # series resistance of the secondary
    iterations: int = 0   # finite-Q iterations taken (0: ideal coils)
    extra: dict = field(default_factory=dict)   # equalising element, if any

    def public(self) -> dict:
        d = {"q_xl1": self.q_xl1, "q_xl2": self.q_xl2, "l1_h": self.l1_h, "l2_h": self.l2_h}
        if self.iterations:
            d.update(r1_ohm=self.r1_ohm, r2_ohm=self.r2_ohm, iterations=self.iterations)
        d.update(self.extra)
        return d


# ---------------------------------------------------------------- inputs

def parse_z(text: str) -> complex:
    """'100-300j', '50', '-5j' or '10+55j' to a complex number; raises XfmrError."""
    s = str(text).strip().replace(" ", "").replace("i", "j")
    if not s:
        raise XfmrError("garbled impedance: empty")
    try:
        z = complex(s)
    except ValueError:
        raise XfmrError(f"garbled impedance: {text!r} (write it as R+Xj, e.g. 50-100j)") from None
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise XfmrError(f"garbled impedance: {text!r} is not finite")
    return z


def _check(f: float, k: float, zs: complex, zl: complex) -> None:
    if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
        raise XfmrError(f"frequency must be positive and finite, got {f!r}")
    if not (isinstance(k, (int, float)) and 0 < k < 1):
        raise XfmrError(f"coupling k must lie in (0, 1), got {k!r}")
    if zs.real <= 0:
        raise XfmrError(f"non-positive resistance: Re{{Z_S}} = {zs.real:g} ohm")
    if zl.real <= 0:
        raise XfmrError(f"non-positive resistance: Re{{Z_L}} = {zl.real:g} ohm")
    if zs.imag > 0 and zl.imag > 0:
        raise XfmrError("inductive pair: both Z_S and Z_L are inductive, the method has no solution")


def with_self_c(f: float, zl: complex, c: float | None) -> complex:
    """Z_L with a capacitance c (F) across it: the secondary's self-capacitance."""
    if c is None or c == 0:
        return zl
    if not (isinstance(c, (int, float)) and math.isfinite(c) and c > 0):
        raise XfmrError(f"self-capacitance must be positive and finite, got {c!r}")
    return 1 / (1 / zl + 1j * 2 * math.pi * f * c)


def q_of(z: complex) -> float:
    """Quality factor with capacitive positive: Q = -Im{Z}/Re{Z}."""
    return -z.imag / z.real


# ---------------------------------------------------------------- the method

def roots_t(qs: float, ql: float, k: float) -> list[float]:
    """The positive roots in t = w a L / R_S, smallest first."""
    # (1 + a) t^2 - (Q_L + Q_S (1 + 2a)) t + a (1 + Q_S^2) = 0
    a = (1 - k * k) / (k * k)
    b = ql + qs * (1 + 2 * a)
    disc = b * b - 4 * a * (1 + a) * (1 + qs * qs)
    if disc < 0:
        raise XfmrError(f"no real root: Q_S = {qs:.4g}, Q_L = {ql:.4g} at k = {k:g} "
                        f"(discriminant {disc:.4g} < 0)")
    r = math.sqrt(disc)
    ts = sorted(t for t in ((b - r) / (2 * (1 + a)), (b + r) / (2 * (1 + a))) if t > 0)
    if not ts:
        raise XfmrError(f"no real root: both roots are non-positive for Q_S = {qs:.4g}, "
                        f"Q_L = {ql:.4g} at k = {k:g}")
    return ts


def cross_q(t: float, qs: float, ql: float, k: float) -> tuple[float, float]:
    """Q_XL1 and Q_XL2 of the root t."""
    # Q_XL1 = t / (1 - k^2)
    # Q_XL2 = (t / a) (1 + Q_L^2) / (1 + Q_i^2), Q_i = Q_S - t
    a = (1 - k * k) / (k * k)
    qi = qs - t
    return t / (1 - k * k), (t / a) * (1 + ql * ql) / (1 + qi * qi)


def _ideal(f: float, k: float, zs: complex, zl: complex) -> list[Solution]:
    w = 2 * math.pi * f
    qs, ql = q_of(zs), q_of(zl)
    out = []
    for t in roots_t(qs, ql, k):
        q1, q2 = cross_q(t, qs, ql, k)
        out.append(Solution(q1, q2, q1 * zs.real / w, q2 * zl.real / w))
    return sorted(out, key=lambda s: s.l1_h)


def solve(f: float, k: float, zs: complex, zl: complex, coil_q: float | None = None) -> list[Solution]:
    """Both solutions, smallest L1 first; with coil_q, each root iterated for lossy coils."""
    _check(f, k, zs, zl)
    if coil_q is None:
        return _ideal(f, k, zs, zl)
    if not (math.isfinite(coil_q) and coil_q > 0):
        raise XfmrError(f"coil Q must be positive, got {coil_q!r}")
    out, errors = [], []
    for i in range(len(_ideal(f, k, zs, zl))):
        try:
            out.append(finite_q(f, k, zs, zl, coil_q, i))
        except XfmrError as e:
            errors.append(f"root {i + 1}: {e}")
    if not out:
        raise XfmrError("; ".join(errors))
    return out


def finite_q(f: float, k: float, zs: complex, zl: complex, coil_q: float, root: int = 0) -> Solution:
    """Two-step iteration for coils of quality factor coil_q, iterated to convergence."""
    w = 2 * math.pi * f
    sol = _ideal(f, k, zs, zl)[root]
    for it in range(1, MAX_ITER + 1):
        r1, r2 = w * sol.l1_h / coil_q, w * sol.l2_h / coil_q
        zs_eff = zs - r1            # what the ideal part must see beside R_1
        zl_eff = zl + r2            # the load with the secondary's loss in series
        if zs_eff.real <= 0:
            raise XfmrError(f"no real root: the primary's coil loss ({r1:.4g} ohm) "
                            f"exceeds Re{{Z_S}} at coil Q {coil_q:g}")
        try:
            roots = _ideal(f, k, zs_eff, zl_eff)
        except XfmrError as e:
            raise XfmrError(f"{e} (after {it} finite-Q steps at coil Q {coil_q:g})") from None
        # follow the same branch: the root of the same rank (smallest L1 first)
        if len(roots) <= root:
            raise XfmrError(f"no real root: root {root + 1} vanishes after {it} finite-Q steps "
                            f"at coil Q {coil_q:g}")
        new = roots[root]
        moved = max(abs(new.l1_h - sol.l1_h) / sol.l1_h, abs(new.l2_h - sol.l2_h) / sol.l2_h)
        sol = new
        if moved < CONVERGE_REL:
            sol.r1_ohm, sol.r2_ohm = w * sol.l1_h / coil_q, w * sol.l2_h / coil_q
            sol.iterations = it
            return sol
    raise XfmrError(f"the finite-Q iteration did not converge in {MAX_ITER} steps at coil Q {coil_q:g}")


def equalise(f: float, k: float, zs: complex, zl: complex, by: str = "load-c",
             coil_q: float | None = None) -> Solution:
    """Root 1 with L1 = L2: series C at the load (load-c) or series L at the source (source-l)."""
    _check(f, k, zs, zl)
    w = 2 * math.pi * f

    def at(x: float) -> Solution | None:
        # x: added reactance magnitude (ohm) of the equalising element
        if by == "load-c":
            zs2, zl2 = zs, zl - 1j * x
        else:
            zs2, zl2 = zs + 1j * x, zl
        try:
            _check(f, k, zs2, zl2)
            s = (finite_q(f, k, zs2, zl2, coil_q, 0) if coil_q else _ideal(f, k, zs2, zl2)[0])
        except XfmrError:
            return None
        return s

    if by not in ("load-c", "source-l"):
        raise XfmrError(f"unknown equalisation {by!r}: use load-c or source-l")

    def g(x):
        s = at(x)
        return None if s is None else math.log(s.l1_h / s.l2_h)

    g0 = g(0.0)
    if g0 is None:
        raise XfmrError("no real root before equalisation")
    if abs(g0) < 1e-12:
        x = 0.0
    else:
        # scan outwards in reactance for a sign change of log(L1/L2)
        scale = max(abs(zs), abs(zl))
        lo, glo, hi = 0.0, g0, None
        x = scale * 1e-3
        while x < scale * 1e4:
            gx = g(x)
            if gx is not None and gx * glo <= 0:
                hi = x
                break
            if gx is not None:
                lo, glo = x, gx
            x *= 1.25
        if hi is None:
            raise XfmrError(f"no equalised solution: no series {'capacitor at the load' if by == 'load-c' else 'inductor at the source'} makes L1 = L2")
        for _ in range(200):
            mid = 0.5 * (lo + hi)
            gm_ = g(mid)
            if gm_ is None:
                hi = mid
                continue
            if gm_ * glo <= 0:
                hi = mid
            else:
                lo, glo = mid, gm_
            if hi - lo < 1e-12 * max(1.0, hi):
                break
        x = 0.5 * (lo + hi)
    s = at(x)
    if s is None:
        raise XfmrError("no equalised solution: the bisection left the solvable region")
    if by == "load-c":
        s.extra = {"series_c_load_f": (1 / (w * x)) if x > 0 else math.inf, "series_x_ohm": -x}
    else:
        s.extra = {"series_l_source_h": x / w, "series_x_ohm": x}
    s.extra["equalised_by"] = by
    return s


# ---------------------------------------------------------------- the network

def z_in(f: float, k: float, l1: float, l2: float, zl: complex, r1: float = 0.0, r2: float = 0.0) -> complex:
    """Impedance into the primary of coupled coils loaded by zl (the exact network)."""
    w = 2 * math.pi * f
    m = k * math.sqrt(l1 * l2)
    return r1 + 1j * w * l1 + (w * m) ** 2 / (r2 + 1j * w * l2 + zl)


def presented(f: float, k: float, zs: complex, zl: complex, s: Solution) -> complex:
    """What the network (with its equalising element and coil loss) presents to the source."""
    zl2 = zl + 1j * s.extra.get("series_x_ohm", 0.0) if s.extra.get("equalised_by") == "load-c" else zl
    z = z_in(f, k, s.l1_h, s.l2_h, zl2, s.r1_ohm, s.r2_ohm)
    if s.extra.get("equalised_by") == "source-l":
        z += 1j * s.extra["series_x_ohm"]
    return z


def s11(freqs, k: float, zs: complex, zl_of_f, s: Solution):
    """S11 (power waves, reference Z_S) of the solved network over freqs, by scikit-rf."""
    import numpy as np
    import skrf as rf
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    zin = np.array([z_in(f, k, s.l1_h, s.l2_h, zl_of_f(f), s.r1_ohm, s.r2_ohm) for f in freqs])
    ntw = rf.Network(frequency=rf.Frequency.from_f(freqs, unit="hz"), z=zin.reshape(-1, 1, 1),
                     z0=zs, s_def="power")
    return ntw


# ---------------------------------------------------------------- netlist

def netlist_text(f: float, k: float, s: Solution, command: str, k_ab: float = 0.99,
                 coil_c: float | None = None) -> str:
    """pw_xfmr: coupled coils, the secondary split at its centre tap, series R for the coil Q."""
    l2h = s.l2_h / (2 * (1 + k_ab))
    cself_note, cself = "", ""
    if coil_c:
        cself_note = (f"* Self-capacitance {coil_c:.6g} F across the secondary (CSELF, RFP-RFN),\n"
                      f"* solved as part of Z_L.\n")
        cself = f"CSELF RFP RFN {coil_c:.6g}\n"
    return f"""* pw_xfmr: lumped transformer of the match, outside the core.
* Generated file: do not edit. Made by
*   {command}
* f = {f:g} Hz, design k = {k:g}; L1 = {s.l1_h:.6g} H, L2 = {s.l2_h:.6g} H
* (Q_XL1 = {s.q_xl1:.4g}, Q_XL2 = {s.q_xl2:.4g}); coil series R {s.r1_ohm:.5g} ohm and
* {s.r2_ohm:.5g} ohm (coil Q at f). The secondary is split at its centre tap VCT
* into two halves coupled by {k_ab:g}; each half is L2/(2(1+{k_ab:g})) and couples
* to the primary by k*sqrt((1+{k_ab:g})/2), so the whole winding is L2 at k.
* The primary returns to ground (node 0). k is a parameter: X.. pw_xfmr k={{k}}.
{cself_note}.subckt pw_xfmr RFIN RFP RFN VCT k={k:g}
L1  RFIN n1 {s.l1_h:.6g}
R1  n1   0  {s.r1_ohm:.6g}
L2A RFP  na {l2h:.6g}
R2A na   VCT {s.r2_ohm / 2:.6g}
L2B VCT  nb {l2h:.6g}
R2B nb   RFN {s.r2_ohm / 2:.6g}
K1A L1 L2A {{k*sqrt((1+{k_ab:g})/2)}}
K1B L1 L2B {{k*sqrt((1+{k_ab:g})/2)}}
KAB L2A L2B {k_ab:g}
{cself}.ends pw_xfmr
"""


# ---------------------------------------------------------------- charts

def chart(k: float, out: str) -> None:
    """Q_XL1 and Q_XL2 contours of root 1 over Q_S, Q_L (the matching chart)."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    qs = np.logspace(-1, 2, 160)
    ql = np.logspace(-1, 2, 160)
    q1 = np.full((ql.size, qs.size), np.nan)
    q2 = np.full_like(q1, np.nan)
    for i, y in enumerate(ql):
        for j, x in enumerate(qs):
            try:
                t = roots_t(x, y, k)[0]
            except XfmrError:
                continue
            q1[i, j], q2[i, j] = cross_q(t, x, y, k)
    fig, ax = plt.subplots(figsize=(5.5, 5))
    lv = [0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 4, 8, 15, 30, 60]
    c1 = ax.contour(qs, ql, q1, levels=lv, colors="tab:blue")
    c2 = ax.contour(qs, ql, q2, levels=lv, colors="tab:red", linestyles="dashed")
    ax.clabel(c1, fontsize=7)
    ax.clabel(c2, fontsize=7)
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("Q_S")
    ax.set_ylabel("Q_L")
    ax.set_title(f"Matching chart, root 1, k = {k:g}: Q_XL1 (solid), Q_XL2 (dashed)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Description": "generated by python3 -m puffwake.xfmr chart"})


def s11_plot(f: float, k: float, zs: complex, zl: complex, s: Solution, out: str) -> None:
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    freqs = np.linspace(0.8 * f, 1.2 * f, 401)
    # the load as a parallel R || C fixed at f (the detector's Z_L at f)
    y = 1 / zl
    g, c = y.real, y.imag / (2 * math.pi * f)
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for kk in (k - 0.05, k, k + 0.05):
        ntw = s11(freqs, kk, zs, lambda fr: 1 / (g + 1j * 2 * math.pi * fr * c), s)
        ax.plot(freqs / 1e9, ntw.s_db[:, 0, 0], label=f"k = {kk:.2f}")
    ax.axhline(-8, color="grey", lw=0.8, ls=":")
    ax.set_ylim(-40, 0)
    ax.set_title(f"|S11| of the solved match, coil Q as solved, designed at k = {k:g}", fontsize=9)
    ax.set_xlabel("f (GHz)")
    ax.set_ylabel("|S11| (dB)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90, metadata={"Description": "generated by python3 -m puffwake.xfmr s11"})


# ---------------------------------------------------------------- command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise XfmrError(f"garbled input: {message}")


_VALUE_OPTS = ("--zs", "--zl", "--f", "--k", "--coil-q", "--coil-c")


def _join_negative(argv):
    """'--zl -50-100j' as '--zl=-50-100j': argparse would read the value as an option."""
    out, i = [], 0
    while i < len(argv):
        a = argv[i]
        if a in _VALUE_OPTS and i + 1 < len(argv) and re.match(r"-[0-9.]", argv[i + 1]):
            out.append(f"{a}={argv[i + 1]}")
            i += 2
            continue
        out.append(a)
        i += 1
    return out


def _args(argv):
    argv = _join_negative(list(argv))
    ap = _Parser(prog="python3 -m puffwake.xfmr", description="cross-quality-factor transformer match")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)

    def common(p, need_z=True):
        p.add_argument("--f", type=float, required=need_z, help="frequency, Hz")
        p.add_argument("--k", type=float, required=True, help="coupling coefficient")
        p.add_argument("--zs", required=need_z, help="source impedance, R+Xj")
        p.add_argument("--zl", required=need_z, help="load impedance, R+Xj")
        p.add_argument("--coil-q", type=float, default=None, help="quality factor of both coils")
        p.add_argument("--coil-c", type=float, default=None,
                       help="self-capacitance across the secondary, F")

    p = sub.add_parser("solve")
    common(p)
    p.add_argument("--equalise", nargs="?", const="load-c", choices=["load-c", "source-l"], default=None)
    p.add_argument("--json", action="store_true")
    p = sub.add_parser("netlist")
    common(p)
    p.add_argument("--root", type=int, default=1, choices=[1, 2])
    p.add_argument("--out", default="spice/pw_xfmr.spice")
    p = sub.add_parser("chart")
    p.add_argument("--k", type=float, required=True)
    p.add_argument("--out", required=True)
    p = sub.add_parser("s11")
    common(p)
    p.add_argument("--out", required=True)
    return ap.parse_args(argv)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        a = _args(argv)
        if a.cmd == "chart":
            if not 0 < a.k < 1:
                raise XfmrError(f"coupling k must lie in (0, 1), got {a.k!r}")
            chart(a.k, a.out)
            return 0
        zs, zl = parse_z(a.zs), parse_z(a.zl)
        _check(a.f, a.k, zs, zl)
        zl = with_self_c(a.f, zl, a.coil_c)
        if a.cmd == "solve":
            if a.equalise:
                sols = [equalise(a.f, a.k, zs, zl, a.equalise, a.coil_q)]
            else:
                sols = solve(a.f, a.k, zs, zl, a.coil_q)
            if a.json:
                print(json.dumps({"roots": [s.public() for s in sols]}))
            else:
                for i, s in enumerate(sols, 1):
                    extra = "".join(f", {k_} {v:.4g}" if isinstance(v, float) else f", {k_} {v}"
                                    for k_, v in s.extra.items())
                    loss = f", R1 {s.r1_ohm:.4g} ohm, R2 {s.r2_ohm:.4g} ohm" if s.iterations else ""
                    print(f"root {i}: Q_XL1 {s.q_xl1:.4f}, Q_XL2 {s.q_xl2:.4f}, "
                          f"L1 {s.l1_h:.5g} H, L2 {s.l2_h:.5g} H{loss}{extra}")
            return 0
        if a.cmd == "netlist":
            sols = solve(a.f, a.k, zs, zl, a.coil_q)
            if a.root > len(sols):
                raise XfmrError(f"no root {a.root}: the case has {len(sols)}")
            cmd = "python3 -m puffwake.xfmr " + " ".join(shlex.quote(x) for x in argv)
            text = netlist_text(a.f, a.k, sols[a.root - 1], cmd, coil_c=a.coil_c)
            Path(a.out).parent.mkdir(parents=True, exist_ok=True)
            Path(a.out).write_text(text)
            print(f"wrote {a.out}")
            return 0
        if a.cmd == "s11":
            s = solve(a.f, a.k, zs, zl, a.coil_q)[0]
            s11_plot(a.f, a.k, zs, zl, s, a.out)
            return 0
    except XfmrError as e:
        print(f"xfmr: {e}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
