"""Model bench: block runs, parameter fits, the real-number model in Icarus.

    python3 -m puffwake.modelbench                 (signoff's bench `model`)
    python3 -m puffwake.modelbench frames PARAMS [--frames N ...]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares, minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["lin", "big", "cmp", "rf", "rec", "rb", "cmpn"]
DT = 2.5e-9                     # model step, s
EPS = 1e-3                      # a stage output within 1 mV of a rail is railed
K_B, Q_E = 1.380649e-23, 1.602176634e-19
V40 = 2.0 * math.sqrt(2.0 * 50.0 * 1e-7)     # source open-circuit peak, -40 dBm
NOISE_BAND = (1e3, 1e8)         # the lin deck's .noise band
SPICE_TIMEOUT_S = 900
SIM_TIMEOUT_S = 900


class BenchError(RuntimeError):
    """A run, a report or a fit that gives no parameter."""


# ---------------------------------------------------------------- reports

def read_values(text: str, prefix: str, names: list[str]) -> dict[str, float]:
    """'PREFIX name value' lines of a deck's log; every name must be there once."""
    out: dict[str, float] = {}
    for name in names:
        m = re.findall(rf"^{prefix} {name} (\S+)\s*$", text, flags=re.M)
        if len(m) != 1:
            raise BenchError(f"{prefix}: {name} printed {len(m)} times")
        try:
            out[name] = float(m[0])
        except ValueError:
            raise BenchError(f"{prefix}: {name} is not a number: {m[0]!r}") from None
        if not math.isfinite(out[name]):
            raise BenchError(f"{prefix}: {name} is not finite")
    return out


def read_ac(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """lin_ac.txt (wrdata of frequency, h1, hc, h2): f and the three gains."""
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path.name}: {e}") from None
    if d.ndim != 2 or d.shape[1] != 8 or d.shape[0] < 50:
        raise BenchError(f"{path.name}: expected 8 columns and >= 50 rows, got {d.shape}")
    f = d[:, 0]
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(d)):
        raise BenchError(f"{path.name}: frequencies not rising or values not finite")
    return f, d[:, 3], d[:, 5], d[:, 7]


# ---------------------------------------------------------------- fits

def stage_mag(f, g, tau, f0, q):
    """|H| of a shelf stage: (1 + s G tau)/(1 + s tau) w0^2/(s^2 + s w0/Q + w0^2)."""
    s = 2j * np.pi * np.asarray(f)
    w0 = 2 * np.pi * f0
    return np.abs((1 + s * g * tau) / (1 + s * tau) * w0**2 / (s**2 + s * w0 / q + w0**2))


def cpl_mag(f, hc, tau):
    s = 2j * np.pi * np.asarray(f)
    return np.abs(hc * s * tau / (1 + s * tau))


@dataclass
class StageFit:
    g: float
    tau: float
    f0: float
    q: float
    rms_db: float


def fit_stage(f, h) -> StageFit:
    """Least squares on log|H| from 100 Hz to 10 MHz (the chain's band)."""
    f, h = np.asarray(f), np.asarray(h)
    m = (f >= 1e2) & (f <= 1e7)
    if m.sum() < 20 or np.any(h[m] <= 0):
        raise BenchError("stage fit: too few points or a non-positive gain")
    g0 = float(h[m].max())
    if g0 < 2:
        raise BenchError(f"stage fit: mid-band gain {g0:.3g} is no shelf")
    # shelf pole where |H|^2 = (1 + G^2)/2, rising side
    lvl = math.sqrt((1 + g0**2) / 2)
    i = int(np.argmax(h[m] >= lvl))
    tau0 = 1 / (2 * np.pi * f[m][i])
    # -3 dB above the peak
    ipk = int(np.argmax(h[m]))
    above = np.nonzero(h[m][ipk:] < g0 / math.sqrt(2))[0]
    f30 = f[m][ipk + above[0]] if len(above) else 1e7

    def res(p):
        return np.log(stage_mag(f[m], p[0], 10 ** p[1], 10 ** p[2], p[3])) - np.log(h[m])

    r = least_squares(res, [g0, math.log10(tau0), math.log10(f30), 0.7],
                      bounds=([1.5, -8, 5, 0.2], [50, -3, 9, 5]))
    if not r.success:
        raise BenchError(f"stage fit: {r.message}")
    g, tau, f0, q = r.x[0], 10 ** r.x[1], 10 ** r.x[2], r.x[3]
    rms_db = float(np.sqrt(np.mean((20 / np.log(10) * res(r.x)) ** 2)))
    if rms_db > 1.0:
        raise BenchError(f"stage fit: residue {rms_db:.2f} dB rms")
    return StageFit(float(g), float(tau), float(f0), float(q), rms_db)


def fit_cpl(f, h) -> tuple[float, float]:
    """C_c with Rb: hc s tau / (1 + s tau), below 1 MHz."""
    f, h = np.asarray(f), np.asarray(h)
    m = (f >= 1e2) & (f <= 1e6)
    if m.sum() < 10 or np.any(h[m] <= 0):
        raise BenchError("coupler fit: too few points or a non-positive gain")
    hc0 = float(h[m].max())
    i = int(np.argmax(h[m] >= hc0 / math.sqrt(2)))
    tau0 = 1 / (2 * np.pi * f[m][i])

    def res(p):
        return np.log(cpl_mag(f[m], p[0], 10 ** p[1])) - np.log(h[m])

    r = least_squares(res, [hc0, math.log10(tau0)], bounds=([0.1, -7, ], [1.5, -1]))
    if not r.success:
        raise BenchError(f"coupler fit: {r.message}")
    return float(r.x[0]), float(10 ** r.x[1])


def ln_i0(z: float) -> float:
    """ln I0(z), as the model computes it."""
    if z > 12:
        return z - 0.5 * math.log(2 * math.pi * z) + math.log(1 + 1 / (8 * z))
    s = t = 1.0
    for k in range(1, 60):
        t *= (z * z / 4) / (k * k)
        s += t
    return math.log(s)


def fit_n(a: float, dv: float, ut: float) -> float:
    """n with n UT ln I0(a / n UT) = dv (a: each gate's peak)."""
    if a <= 0 or dv <= 0:
        raise BenchError(f"detector fit: gate peak {a} and step {dv} must be positive")

    def err(n):
        return n * ut * ln_i0(a / (n * ut)) - dv

    try:
        return brentq(err, 0.5, 5.0)
    except ValueError:
        raise BenchError(f"detector fit: no n in 0.5..5 gives {dv*1e3:.3f} mV at "
                         f"{a*1e3:.2f} mV") from None


def recovery_10_90(sr: float, tau: float, lo: float, hi: float, dt: float = 0.1e-9) -> float:
    """10-90 % time of DET rising from lo to hi: v' = min(sr, (hi - v)/tau)."""
    v, t, t10 = lo, 0.0, None
    l10, l90 = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    a = 1 - math.exp(-dt / tau)
    while t < 1e-5:
        v += min(sr * dt, (hi - v) * a)
        t += dt
        if t10 is None and v >= l10:
            t10 = t
        if v >= l90:
            return t - t10
    raise BenchError("detector fit: the recovery never reaches 90 %")


def fit_sr(t1090: float, n: float, ut: float, lo: float, hi: float) -> float:
    """I_tail / C_DET giving the measured 10-90 % recovery, with tau = n UT / SR."""
    if not 0 < t1090 < 1e-6 or hi - lo < 0.05:
        raise BenchError(f"detector fit: 10-90 % {t1090} s over {hi - lo} V is no recovery")

    def err(lsr):
        sr = 10 ** lsr
        return recovery_10_90(sr, n * ut / sr, lo, hi) - t1090

    try:
        return 10 ** brentq(err, 5.0, 9.5, xtol=1e-4)
    except ValueError:
        raise BenchError("detector fit: no slew rate gives the measured recovery") from None


def noise_sigma(vn_bb: float, st1: StageFit, hc: float, tauc: float, st2: StageFit,
                dt: float = DT) -> tuple[float, float]:
    """White noise at DET that gives vn_bb at BB through the fitted chain.

    Returns (density V^2/Hz, sigma of one model step)."""
    if not vn_bb > 0:
        raise BenchError("noise: BB's noise must be positive")
    f = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 4000)
    h = (stage_mag(f, st1.g, st1.tau, st1.f0, st1.q) * cpl_mag(f, hc, tauc)
         * stage_mag(f, st2.g, st2.tau, st2.f0, st2.q))
    k = float(np.trapezoid(h**2, f))
    s = vn_bb**2 / k
    return s, math.sqrt(s / (2 * dt))


# ---------------------------------------------------------------- runs

def signoff_inputs(work: Path) -> None:
    """signoff's header and netlist into the run folder, as header.spice and cells.spice."""
    for name, var in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        src = Path(os.environ[var])
        if not src.is_file():
            raise BenchError(f"{src}: missing")
        if src.resolve() != (work / name).resolve():
            shutil.copy(src, work / name)


def run_deck(work: Path, deck: str, env: dict, timeout_s: float = SPICE_TIMEOUT_S) -> tuple[str, str]:
    """ngspice -b on work/DECK.sp; its log in work/DECK.log; (stdout, stderr)."""
    try:
        r = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=work, env=env,
                           capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise BenchError(f"deck {deck}: time-out") from None
    (work / f"{deck}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"deck {deck}: ngspice exit {r.returncode} (see {deck}.log)")
    return r.stdout, r.stderr


def cmp_devices(netlist: str) -> dict[str, list[str]]:
    """pw_cmp's input pair (PMOS on GP, on GN) and input RC (rppd) by instance name, in either view."""
    m = re.search(r"^\.subckt\s+pw_cmp\b.*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if not m:
        raise BenchError("cells.spice: no pw_cmp")
    found = {"gp": [], "gn": [], "rc": []}
    for line in m.group(0).splitlines():
        tok = line.split()
        if not tok or not tok[0].lower().startswith("x"):
            continue
        low = [t.lower() for t in tok]
        if len(low) > 5 and low[5] == "sg13_lv_pmos" and low[2] in ("gp", "gn"):
            found[low[2]].append(low[0])
        elif len(low) > 4 and low[4] == "rppd":
            found["rc"].append(low[0])
    if not (found["gp"] and found["gn"] and found["rc"]):
        raise BenchError(f"pw_cmp: pair or input RC not found ({found})")
    return found


def cmpn_deck(text: str, netlist: str) -> str:
    """The cmpn deck with the pair's and the RC's device names of this netlist."""
    d = cmp_devices(netlist)

    def total(names, fmt):
        return " + ".join(fmt.format(n) for n in names)
    fill = {
        "{IP1}": total(d["gp"], "abs(@n.xcmp.{}.nsg13_lv_pmos[ids])"),
        "{IP2}": total(d["gn"], "abs(@n.xcmp.{}.nsg13_lv_pmos[ids])"),
        "{GM1}": total(d["gp"], "@n.xcmp.{}.nsg13_lv_pmos[gm]"),
        "{S_PAIR}": total(d["gp"] + d["gn"], '"onoise_n.xcmp.{}.nsg13_lv_pmos"^2'),
        "{S_RC}": total(d["rc"], '"onoise_n.xcmp.{}.nr1"^2'),
    }
    for key, value in fill.items():
        if text.count(key) != 1:
            raise BenchError(f"deck cmpn: {key} not found once")
        text = text.replace(key, value)
    return text


def run_decks(work: Path, env: dict) -> dict[str, str]:
    logs = {}
    for d in DECKS:
        text = (ROOT / "benches" / "model" / f"{d}.sp").read_text()
        if d == "cmpn":                 # the pair and the RC by name, schematic or extracted
            text = cmpn_deck(text, (work / "cells.spice").read_text())
        if d == "rec":                  # DET under the carrier, from the rf deck
            lo = read_values(logs["rf"], "rf", ["det10_v"])["det10_v"]
            text, n = re.subn(r"^\.param detlo = \S+$", f".param detlo = {lo!r}", text, flags=re.M)
            if n != 1:
                raise BenchError("deck rec: no '.param detlo' line")
        (work / f"{d}.sp").write_text(text)
        logs[d] = run_deck(work, d, env)[0]
    return logs


# the rf deck's -10 dBm carrier: off at RF_RELEASE; the recovery fit's window
RF_WINDOW = (0.6e-6, 1.35e-6)
RF_RELEASE = 1.05e-6
# the rec deck: a -10 dBm burst's on chips forced at DET, 1 to 4.5 us; the fit's window
REC_WINDOW = (0.9e-6, 16.5e-6)
REC_OFF = 4.5e-6


def parameters(work: Path, logs: dict[str, str], temp_c: float, seed: int) -> dict:
    from puffwake import blockfit       # it reads with this module's readers
    lin = read_values(logs["lin"], "lin", ["det0_v", "bbvref_v", "out1det_v", "p2vref_v", "vn_bb_vrms"])
    big = read_values(logs["big"], "big", ["vclp1_v", "vcln1_v", "lo1_v", "hi1_v", "srf1_vps",
                                           "srr1_vps", "vclp2_v", "vcln2_v", "hi2_v", "lo2_v",
                                           "srr2_vps", "srf2_vps"])
    cmp_ = read_values(logs["cmp"], "cmp", ["trip_v", "tcq_rise_s", "tcq_fall_s", "tau_in_s"])
    rf = read_values(logs["rf"], "rf", ["det0_v", "vref_v", "gate40_vrms", "det40_v",
                                        "det10_v", "t10_s", "t90_s", "a_tr_mv"])
    ut = K_B * (temp_c + 273.15) / Q_E
    f, h1, hc, h2 = read_ac(work / "lin_ac.txt")
    s1, s2 = fit_stage(f, h1), fit_stage(f, h2)
    hcg, tauc = fit_cpl(f, hc)
    gx, n = blockfit.det_law_from_log(logs["rf"], ut, V40)
    sr = fit_sr(rf["t90_s"] - rf["t10_s"], n, ut, rf["det10_v"], rf["det0_v"])
    s_det, sigma = noise_sigma(lin["vn_bb_vrms"], s1, hcg, tauc, s2)
    # the coupler: Rb's swept I(V); C from the small-signal fit, tau = C / g0
    d_rb, i_rb = blockfit.read_rb(work / "rb_iv.txt")
    rb_d0, rb_dd, rb_i = blockfit.rb_grid(d_rb, i_rb)
    g0 = blockfit.rb_g0(d_rb, i_rb)
    disc = {f"{k}_{i}": v for i, s in ((1, s1), (2, s2)) for k, v in pole_pair(s.f0, s.q).items()}
    p = disc | {
        "GX": gx, "N_DET": n, "UT": ut, "DET0": rf["det0_v"],
        "DET_FLOOR": rf["det10_v"], "SR_DET": sr, "KD_DET": k_step(n * ut / sr),
        "SIGMA_DET": sigma, "S_DET": s_det, "VN_BB": lin["vn_bb_vrms"],
        "G1": s1.g, "KG1": k_step(s1.tau), "TAU1": s1.tau, "F01": s1.f0, "Q1": s1.q,
        "VCLP1": big["vclp1_v"], "VCLN1": big["vcln1_v"], "HI1": big["hi1_v"],
        "LO1": big["lo1_v"], "SRR1": big["srr1_vps"], "SRF1": big["srf1_vps"],
        "HC": hcg, "TAUC": tauc, "G0_RB": g0, "CT_CPL": tauc * g0,
        "VC0": blockfit.rb_zero(d_rb, i_rb),
        "RB_N": len(rb_i), "RB_D0": rb_d0, "RB_DD": rb_dd, "RB_I": rb_i,
        "VREF": rf["vref_v"], "VOS2": lin["bbvref_v"] - lin["p2vref_v"],
        "G2": s2.g, "KG2": k_step(s2.tau), "TAU2": s2.tau, "F02": s2.f0, "Q2": s2.q,
        "VCLP2": big["vclp2_v"], "VCLN2": big["vcln2_v"], "HI2": big["hi2_v"],
        "LO2": big["lo2_v"], "SRR2": big["srr2_vps"], "SRF2": big["srf2_vps"],
        "TRIP": cmp_["trip_v"],
        "TCQ_NS": 1e9 * max(cmp_["tcq_rise_s"], cmp_["tcq_fall_s"]),
        "TAU_IN": cmp_["tau_in_s"], "KIN_CMP": k_step(cmp_["tau_in_s"]),
        "SIGMA_CMP": blockfit.cmp_sigma_from_run(work, logs["cmpn"]),
        "DT": DT, "SEED": seed, "A_TR_MV": rf["a_tr_mv"],
        "FIT1_DB": s1.rms_db, "FIT2_DB": s2.rms_db,
    }
    # clip recovery: the rf deck's -10 dBm carrier, off at RF_RELEASE
    w = read_wave(work / "rf_wave.txt", 8)
    t, out1, bb = w[:, 0], w[:, 3], w[:, 7]
    r = (t >= RF_RELEASE) & (t <= RF_WINDOW[1])
    p["SRR1"] = min(p["SRR1"], max_slope(t[r], out1[r]))
    p["SRR2"] = min(p["SRR2"], max_slope(t[r], bb[r]))
    # the railed stages: NREC from the rf deck's release (BR at Rf-Rg's 1/G),
    # BR from the rec deck's burst and recovery, then NREC again
    rp = replay_inputs(w, p, *RF_WINDOW)
    rc = replay_inputs(read_wave(work / "rec_wave.txt", 10), p, REC_WINDOW[0], REC_WINDOW[1])
    p |= {"BR1": 1.0 / p["G1"], "BR2": 1.0 / p["G2"]}
    for fit_share in (True, False):
        p["NREC1"] = fit_nrec(rp.grid, rp.u1, cross_time(rp.grid, rp.out1, p["DET0"], RF_RELEASE),
                              p, 1, RF_RELEASE, p["DET0"])
        p["NREC2"] = fit_nrec(rp.grid, rp.u2, cross_time(rp.grid, rp.bb, p["VREF"], RF_RELEASE),
                              p, 2, RF_RELEASE, p["VREF"])
        if fit_share:
            p["BR1"], p["REC1_RMS"] = fit_br(rc.u1, rc.out1, p, 1)
            p["BR2"], p["REC2_RMS"] = fit_br(rc.u2, rc.bb, p, 2)
    return p


def pole_pair(f0: float, q: float, dt: float = DT) -> dict[str, float]:
    """y'' = w0^2 (u - y) - (w0/Q) y', held u, exact over one step dt.

    In the deviation e = y - u: [e' y'] <- A [e y'], so a settled stage
    stays exactly at its target (the input's matrix B is [1 - A11, -A21])."""
    w0 = 2 * math.pi * f0
    a = np.array([[0.0, 1.0], [-w0 * w0, -w0 / q]])
    ad = expm(a * dt)
    return {"A11": float(ad[0, 0]), "A12": float(ad[0, 1]),
            "A21": float(ad[1, 0]), "A22": float(ad[1, 1])}


def k_step(tau: float, dt: float = DT) -> float:
    """1 - exp(-dt / tau): a first-order lag's share of the gap in one step."""
    if not tau > 0:
        raise BenchError(f"time constant {tau} s is not positive")
    return -math.expm1(-dt / tau)


def stage_run(vin: np.ndarray, p: dict, k: int, nrec: int) -> np.ndarray:
    """pw_stage_m's update over vin (one input a step); p holds stage k's parameters."""
    g, kg, lo, hi, br = p[f"G{k}"], p[f"KG{k}"], p[f"LO{k}"], p[f"HI{k}"], p[f"BR{k}"]
    a11, a12, a21, a22 = (p[f"A{i}_{k}"] for i in ("11", "12", "21", "22"))
    vclp, vcln, srr, srf, dt = p[f"VCLP{k}"], p[f"VCLN{k}"], p[f"SRR{k}"], p[f"SRF{k}"], p["DT"]
    vg = y = float(vin[0])
    yd, hold, lo_tgt, hi_tgt = 0.0, 0, False, False
    out = np.empty(len(vin))
    for i, v in enumerate(vin):
        v = float(v)
        on_lo = y <= lo + EPS
        railed = on_lo or y >= hi - EPS or lo_tgt or hi_tgt
        inn = vg + (y - vg) * br if railed else v
        vg = vg + (inn - vg) * kg
        tgt = v + (g - 1.0) * (v - vg)
        if tgt > v + vclp:
            tgt = v + vclp
        if tgt < v + vcln:
            tgt = v + vcln
        lo_now, hi_tgt = tgt <= lo, tgt >= hi
        if tgt > hi:
            tgt = hi
        if tgt < lo:
            tgt = lo
        if lo_tgt and not lo_now and on_lo:
            hold = nrec
        lo_tgt = lo_now
        if hold > 0:
            hold -= 1
            yd = 0.0
        else:
            e = y - tgt
            yn = tgt + a11 * e + a12 * yd
            ydn = a21 * e + a22 * yd
            if yn - y > srr * dt:
                yn, ydn = y + srr * dt, srr
            if yn - y < srf * dt:
                yn, ydn = y + srf * dt, srf
            if yn > hi:
                yn, ydn = hi, 0.0
            if yn < lo:
                yn, ydn = lo, 0.0
            y, yd = yn, ydn
        out[i] = y
    return out


def cross_time(t: np.ndarray, y: np.ndarray, level: float, after: float) -> float:
    """First time after `after` that y rises through level."""
    i = np.nonzero((t > after) & (y > level))[0]
    if not len(i):
        raise BenchError("recovery fit: the output never comes back from its rail")
    return float(t[i[0]])


NREC_MAX = 100                  # 250 ns


def fit_nrec(grid: np.ndarray, vin: np.ndarray, target: float, p: dict, k: int,
             release: float, level: float) -> int:
    """Steps that stage k holds its low rail after release, so that its model
    comes back through `level` nearest the transistors' time `target`.
    vin is the stage's input on the model's grid."""
    def err(n: int) -> float:
        try:
            return cross_time(grid, stage_run(vin, p, k, n), level, release) - target
        except BenchError:
            return 1.0                  # later than the window: too slow

    if err(0) >= 0:
        return 0                        # the model is already as slow
    if err(NREC_MAX) < 0:
        raise BenchError(f"recovery fit: stage {k} needs more than {NREC_MAX} steps")
    lo, hi = 0, NREC_MAX                # err(lo) < 0 <= err(hi): err rises with n
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if err(mid) < 0:
            lo = mid
        else:
            hi = mid
    return lo if abs(err(lo)) <= abs(err(hi)) else hi


def fit_br(vin: np.ndarray, vout: np.ndarray, p: dict, k: int) -> tuple[float, float]:
    """INN's share of the output's excursion while stage k's loop is open,
    least squares of the stage's output against the transistors' (vout, on
    the model's grid, from the same input). Returns (BR, rms error V)."""
    def rms(br: float) -> float:
        return float(np.sqrt(np.mean((stage_run(vin, p | {f"BR{k}": br}, k, p[f"NREC{k}"]) - vout) ** 2)))

    r = minimize_scalar(rms, bounds=BR_RANGE, method="bounded", options={"xatol": 1e-5})
    if not r.success or min(abs(r.x - BR_RANGE[0]), abs(r.x - BR_RANGE[1])) < 1e-3:
        raise BenchError(f"open-loop fit: stage {k} gives no share within {BR_RANGE}")
    return float(r.x), rms(float(r.x))


BR_RANGE = (0.01, 0.6)


def max_slope(t: np.ndarray, y: np.ndarray) -> float:
    """Largest rise over 10 ns, V/s."""
    if len(t) < 10:
        raise BenchError("slew: too few points")
    g = np.arange(t[0], t[-1], 10e-9)
    v = np.interp(g, t, y)
    s = float(np.max(np.diff(v)) / 10e-9)
    if not s > 0:
        raise BenchError("slew: the output never rises")
    return s


def read_wave(path: Path, cols: int) -> np.ndarray:
    """A deck's wrdata: t and node pairs (rf_wave.txt: DET, OUT1, P2, BB)."""
    try:
        d = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path.name}: {e}") from None
    if d.ndim != 2 or d.shape[1] != cols or d.shape[0] < 1000:
        raise BenchError(f"{path.name}: expected {cols} columns and >= 1000 rows, got {d.shape}")
    return d


# ---------------------------------------------------------------- the parameter package

# not written to the package: the fits' own records
RECORDS = ("S_DET", "VN_BB", "TAU1", "F01", "Q1", "TAU2", "F02", "Q2", "TAUC", "TAU_IN",
           "A_TR_MV", "FIT1_DB", "FIT2_DB", "G0_RB", "REC1_RMS", "REC2_RMS")


def write_params(p: dict, path: Path, corner: str, note: str = "") -> None:
    """pw_params.sv: reals at full precision (repr round-trips a double),
    ints as ints, the I(V) table RB_I as the function rb_i."""
    lines = ["// puffwake model parameters",
             f"// Generated by python3 -m puffwake.modelbench at corner {corner}{note}; do not edit.",
             "package pw_params;"]
    for k, v in p.items():
        if k == "RB_I":
            continue
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise BenchError(f"parameter {k}: {v!r} is not a number")
        if isinstance(v, int):
            lines.append(f"    localparam int {k} = {v};")
        else:
            if not math.isfinite(v):
                raise BenchError(f"parameter {k} is not finite")
            lines.append(f"    localparam real {k} = {v!r};")
    if "RB_I" in p:
        tab = p["RB_I"]
        if p.get("RB_N") != len(tab) or not all(math.isfinite(x) for x in tab):
            raise BenchError("the Rb table: RB_N disagrees or a value is not finite")
        lines += ["    // Rb's current at P2 - VREF = RB_D0 + k RB_DD, A",
                  "    function automatic real rb_i(input int k);", "        case (k)"]
        lines += [f"            {i}: return {x!r};" for i, x in enumerate(tab)]
        lines += ["            default: return 0.0;", "        endcase", "    endfunction"]
    lines.append("endpackage")
    path.write_text("\n".join(lines) + "\n")


def read_params(path: Path) -> dict:
    """A written pw_params.sv back: every line a parameter, a table entry or syntax."""
    p: dict = {}
    tab: dict[int, float] = {}
    try:
        text = path.read_text()
    except OSError as e:
        raise BenchError(f"{path.name}: {e}") from None
    for line in text.splitlines():
        s = line.strip()
        if m := re.fullmatch(r"localparam real (\w+) = (\S+);", s):
            p[m[1]] = float(m[2])
        elif m := re.fullmatch(r"localparam int (\w+) = (-?\d+);", s):
            p[m[1]] = int(m[2])
        elif m := re.fullmatch(r"(\d+): return (\S+);", s):
            tab[int(m[1])] = float(m[2])
        elif s in ("", "package pw_params;", "endpackage", "case (k)", "endcase", "endfunction",
                   "default: return 0.0;", "function automatic real rb_i(input int k);") \
                or s.startswith("//"):
            continue
        else:
            raise BenchError(f"{path.name}: unparsed line {line!r}")
    if "DT" not in p:
        raise BenchError(f"{path.name}: no DT")
    if tab:
        if sorted(tab) != list(range(len(tab))) or p.get("RB_N") != len(tab):
            raise BenchError(f"{path.name}: the Rb table has gaps or disagrees with RB_N")
        p["RB_I"] = [tab[i] for i in range(len(tab))]
    if not all(math.isfinite(v) for v in p.values() if isinstance(v, float)):
        raise BenchError(f"{path.name}: a parameter is not finite")
    return p


def perturb(p: dict, rel: float) -> dict:
    """Every real parameter and table entry times (1 + rel); DT (the bench's
    grid) and the ints (seeds, step counts, table size) stay."""
    out = {}
    for k, v in p.items():
        if k == "RB_I":
            out[k] = [x * (1.0 + rel) for x in v]
        elif isinstance(v, float) and k != "DT":
            out[k] = v * (1.0 + rel)
        else:
            out[k] = v
    return out


# ---------------------------------------------------------------- Icarus

def compile_run(work: Path, params: Path, top: list[Path], args: list[str], tag: str,
                timeout: float) -> str:
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    vvp = work / f"{tag}.vvp"
    src = [params.resolve(), ROOT / "model" / "pw_rx_model.sv", *top]
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, src)],
                       capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    if c.returncode != 0:
        raise BenchError(f"iverilog: {c.stdout}{c.stderr}")
    try:
        r = subprocess.run(["vvp", "-n", str(vvp), *[f"+{a}" for a in args]], cwd=work,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tag}: time-out") from None
    (work / f"{tag}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not re.search(r"^done$", r.stdout, flags=re.M):
        raise BenchError(f"{tag}: vvp exit {r.returncode}, no 'done' (see {tag}.log)")
    return r.stdout


def simulate(work: Path, params: Path, args: list[str], timeout: float = SIM_TIMEOUT_S) -> str:
    """The frame bench: the model with rtl/pw_corr.sv."""
    return compile_run(work, params, [ROOT / "rtl" / "pw_corr.sv", ROOT / "model" / "pw_rx_model_tb.sv"],
                       args, "model_run", timeout)


# ---------------------------------------------------------------- replay of the written parameters

@dataclass
class Replay:
    grid: np.ndarray            # s
    u1: np.ndarray              # stage 1's input: DET
    u2: np.ndarray              # stage 2's input: P2 + VOS2
    uc: np.ndarray              # the coupler's input: OUT1
    out1: np.ndarray            # the transistors' outputs
    bb: np.ndarray
    p2: np.ndarray


def replay_inputs(w: np.ndarray, p: dict, t0: float, t1: float) -> Replay:
    """The rf deck's waveform (t DET OUT1 P2 BB) on the model's grid in t0..t1."""
    t = w[:, 0]
    if t[0] > t0 or t[-1] < t1:
        raise BenchError(f"the waveform's {t[0]:.3g}..{t[-1]:.3g} s does not span {t0:.3g}..{t1:.3g} s")
    g = t0 + p["DT"] * np.arange(int(round((t1 - t0) / p["DT"])))
    det, out1, p2, bb = (np.interp(g, t, w[:, c]) for c in (1, 3, 5, 7))
    return Replay(g, det, p2 + p["VOS2"], out1, out1, bb, p2)


def cpl_run(vin: np.ndarray, p: dict) -> np.ndarray:
    """pw_cpl_m's update over vin (OUT1 a step), from rest: P2."""
    tab, d0, dd, n = p["RB_I"], p["RB_D0"], p["RB_DD"], p["RB_N"]
    hc, ct, dt = p["HC"], p["CT_CPL"], p["DT"]
    u, v = float(vin[0]), p["VC0"]
    out = np.empty(len(vin))
    for j, x in enumerate(vin):
        x = float(x)
        r = (v - d0) / dd
        k = 0 if r < 0.0 else n - 2 if r >= n - 1 else int(r)
        g = (tab[k + 1] - tab[k]) / dd
        i = tab[k] + g * (v - (d0 + k * dd))
        v = v + (hc * (x - u) - dt * i / ct) / (1.0 + dt * g / ct)
        u = x
        out[j] = p["VREF"] + v
    return out


REC_AFTER_US = (2.0, 4.0, 6.0, 8.0)


def rec_agreement(r: Replay, p: dict) -> list[tuple[float, float, float, float, float]]:
    """The model's chain on the rec deck's DET against the transistors, after
    the burst: (us after, P2 - VREF tr, model, BB - VREF tr, model), mV."""
    y1 = stage_run(r.u1, p, 1, p["NREC1"])
    yc = cpl_run(y1, p)
    y2 = stage_run(yc + p["VOS2"], p, 2, p["NREC2"])
    out = []
    for a in REC_AFTER_US:
        i = int(np.searchsorted(r.grid, REC_OFF + a * 1e-6))
        if i >= len(r.grid):
            raise BenchError(f"rec: the window ends before {a:g} us after the burst")
        out.append((a, 1e3 * (r.p2[i] - p["VREF"]), 1e3 * (yc[i] - p["VREF"]),
                    1e3 * (r.bb[i] - p["VREF"]), 1e3 * (y2[i] - p["VREF"])))
    return out


def write_replay(path: Path, r: Replay) -> None:
    rows = np.column_stack([r.u1, r.u2, r.uc])
    path.write_text(f"{len(rows)}\n" + "".join(f"{a!r} {b!r} {c!r}\n" for a, b, c in rows.tolist()))


def read_replay(path: Path, n: int) -> np.ndarray:
    """replay_out.txt: n rows of OUT1, BB and P2 from the model's blocks."""
    try:
        d = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"{path.name}: {e}") from None
    if d.shape != (n, 3) or not np.all(np.isfinite(d)):
        raise BenchError(f"{path.name}: expected {n} rows of 3 finite values, got {d.shape}")
    return d


@dataclass
class ReplayCheck:
    fit_ns: tuple[float, float]         # stage 1, stage 2: the fit's crossing after release
    sv_ns: tuple[float, float]          # the written parameters in the SV model
    p2_tr_mv: float                     # P2 - VREF at release + P2_AFTER_S, transistors
    p2_model_mv: float                  # the model's coupler driven by the same OUT1


P2_AFTER_S = 200e-9


def check_replay(r: Replay, sv: np.ndarray, p: dict, release: float) -> ReplayCheck:
    """The SV model on the written parameters against the fit: each stage's
    recovery crossing within one model step, or BenchError."""
    lv = (p["DET0"], p["VREF"])
    fit, got = [], []
    for k, u, col in ((1, r.u1, 0), (2, r.u2, 1)):
        f = cross_time(r.grid, stage_run(u, p, k, p[f"NREC{k}"]), lv[k - 1], release)
        s = cross_time(r.grid, sv[:, col], lv[k - 1], release)
        fit.append(f * 1e9)
        got.append(s * 1e9)
        if abs(s - f) > p["DT"] * (1 + 1e-9):
            raise BenchError(f"replay: stage {k} comes back at {s*1e9:.2f} ns on the written "
                             f"parameters against {f*1e9:.2f} ns in the fit (more than one step)")
    i = int(np.searchsorted(r.grid, release + P2_AFTER_S))
    if i >= len(r.grid):
        raise BenchError("replay: the window ends before release + 200 ns")
    return ReplayCheck((fit[0], fit[1]), (got[0], got[1]),
                       1e3 * (r.p2[i] - p["VREF"]), 1e3 * (sv[i, 2] - p["VREF"]))


def replay(work: Path, params: Path, p: dict, wave: np.ndarray, t0: float, t1: float,
           release: float) -> ReplayCheck:
    r = replay_inputs(wave, p, t0, t1)
    write_replay(work / "replay_in.txt", r)
    compile_run(work, params, [ROOT / "model" / "pw_replay_tb.sv"], [], "replay", SIM_TIMEOUT_S)
    return check_replay(r, read_replay(work / "replay_out.txt", len(r.grid)), p, release)


# ---------------------------------------------------------------- the frame bench's report

@dataclass
class Counts:
    levels: list[tuple[float, str, int, int, int, int, int]]  # dbm, order, frames, own, errors, bit errors, bits
    leads: list[tuple[float, float, float, int]]               # dbm, next dbm, gap ns, errors
    recovery: tuple[float, float, float, int, int, int] | None  # hi, lo, gap ns, pairs, errors lead, weak
    ber: tuple[float, int, int, int, int] | None               # dbm, frames, errors, bit errors, bits
    amp_mv: float | None
    stray: int


def read_model(text: str) -> Counts:
    lv = [(float(a), o, int(b), int(w), int(c), int(d), int(e)) for a, o, b, w, c, d, e in
          re.findall(r"^level (\S+) order (rise|fall) frames (\d+) own (\d+) errors (\d+) "
                     r"biterr (\d+) bits (\d+)$", text, flags=re.M)]
    ld = [(float(a), float(b), float(g), int(e)) for a, b, g, e in
          re.findall(r"^lead (\S+) before (\S+) gap_ns (\S+) errors (\d+) biterr \d+$", text, flags=re.M)]
    rc = re.findall(r"^recovery (\S+) (\S+) gap_ns (\S+) pairs (\d+) errors_lead (\d+) errors_weak (\d+)$",
                    text, flags=re.M)
    b = re.findall(r"^ber (\S+) frames (\d+) errors (\d+) biterr (\d+) bits (\d+)$", text, flags=re.M)
    a = re.findall(r"^amp_mv (\S+)$", text, flags=re.M)
    s = re.findall(r"^stray_wakes (\d+)$", text, flags=re.M)
    if len(s) != 1 or len(b) > 1 or len(a) > 1 or len(rc) > 1:
        raise BenchError("model: its report lines are missing or repeated")
    return Counts(lv, ld,
                  (float(rc[0][0]), float(rc[0][1]), float(rc[0][2]), *map(int, rc[0][3:])) if rc else None,
                  (float(b[0][0]), *map(int, b[0][1:])) if b else None,
                  float(a[0]) if a else None, int(s[0]))


def amp_err_pct(model_mv: float, tr_mv: float) -> float:
    if not tr_mv > 0:
        raise BenchError(f"the transistors' amplitude {tr_mv} mV is not positive")
    return 100 * abs(model_mv - tr_mv) / tr_mv


ROW_LEVELS = [-40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0]
ROW_MIN_OWN = 50                # own frames a level, both orders


def addr_errors(c: Counts) -> int:
    """Frames wrong or missed at -40..-10 dBm in both orders, the top-level
    leads of the falling order, and wakes outside any frame."""
    for lv in ROW_LEVELS:
        own = {o: sum(x[3] for x in c.levels if abs(x[0] - lv) < 1e-9 and x[1] == o)
               for o in ("rise", "fall")}
        if not own["rise"] or not own["fall"] or own["rise"] + own["fall"] < ROW_MIN_OWN:
            raise BenchError(f"model: {lv:g} dBm has {own['rise']} rising and {own['fall']} "
                             f"falling own frames ({ROW_MIN_OWN} in all, both orders, expected)")
    lv = [x for x in c.levels if -40 - 1e-9 <= x[0] <= -10 + 1e-9]
    return sum(x[4] for x in lv) + sum(x[3] for x in c.leads) + c.stray


def rec_errors(c: Counts) -> int:
    if c.recovery is None or c.recovery[3] <= 0:
        raise BenchError("model: no recovery pairs")
    return c.recovery[4] + c.recovery[5]


def ber(c: Counts) -> tuple[float, float]:
    """Bit error rate of the correlator's decoded bits (a missed bit an error)
    and the frame error rate."""
    if c.ber is None or c.ber[4] <= 0 or c.ber[1] <= 0:
        raise BenchError("model: no BER run")
    return c.ber[3] / c.ber[4], c.ber[2] / c.ber[1]


# ---------------------------------------------------------------- commands

# the rows' frames (the recovery gap is the datasheet's stated one)
REC_NS = 14000
ROW_ARGS = ["own=25", "other=5", "lo=-40", "hi=-10", "lstep=5", "orders=2",
            f"rec_ns={REC_NS}", "rec_pairs=10", "ber_frames=188", "ber_dbm=-45"]


def report(c: Counts, p: dict) -> list[str]:
    out = [f"level {lv[0]:g} dBm ({lv[1]}): {lv[4]} of {lv[2]} frames wrong or missed" for lv in c.levels]
    out += [f"lead {x[0]:g} dBm before {x[1]:g} dBm, gap {x[2]:g} ns: {x[3]} wrong or missed"
            for x in c.leads]
    out.append(f"stray wakes {c.stray}")
    b, fer = ber(c)
    out += [f"amp_tr_mv {p['A_TR_MV']:.2f}, amp_model_mv {c.amp_mv:.2f}",
            f"addr_errors = {addr_errors(c)}",
            f"rec_errors = {rec_errors(c)}",
            f"rec_gap_us = {c.recovery[2] / 1000:g}",
            f"amp_err_pct = {amp_err_pct(c.amp_mv, p['A_TR_MV']):.3f}",
            f"ber_m45 = {b:.6g}",
            f"fer_m45 = {fer:.6g}",
            f"ber_bits = {c.ber[4]}"]
    return out


def bench() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    signoff_inputs(work)
    logs = run_decks(work, dict(os.environ))
    p = parameters(work, logs, temp, seed)
    records = {k: p.pop(k) for k in RECORDS if k in p}
    write_params(p, work / "pw_params.sv", corner)
    for k in ("GX", "N_DET", "SR_DET", "G1", "KG1", "BR1", "NREC1", "G2", "KG2", "BR2", "NREC2", "SRR1", "SRR2",
              "HC", "CT_CPL", "VC0", "SIGMA_DET", "SIGMA_CMP", "TRIP", "TCQ_NS", "KIN_CMP"):
        print(f"param {k} {p[k]:.5g}")
    for k in ("TAU1", "F01", "Q1", "TAU2", "F02", "Q2", "TAUC", "G0_RB", "REC1_RMS", "REC2_RMS"):
        print(f"fit {k} {records[k]:.5g}")
    p["A_TR_MV"] = records["A_TR_MV"]
    rc = replay(work, work / "pw_params.sv", p, read_wave(work / "rf_wave.txt", 8),
                RF_WINDOW[0], RF_WINDOW[1], RF_RELEASE)
    print(f"replay: stage 1 back at {rc.sv_ns[0]:.2f} ns (fit {rc.fit_ns[0]:.2f}), stage 2 at "
          f"{rc.sv_ns[1]:.2f} ns (fit {rc.fit_ns[1]:.2f}): within one step")
    print(f"coupler: P2 - VREF 200 ns after the -10 dBm carrier: transistors {rc.p2_tr_mv:.2f} mV, "
          f"model {rc.p2_model_mv:.2f} mV, difference {rc.p2_model_mv - rc.p2_tr_mv:+.2f} mV")
    for a, p2t, p2m, bbt, bbm in rec_agreement(
            replay_inputs(read_wave(work / "rec_wave.txt", 10), p, *REC_WINDOW), p):
        print(f"recovery: {a:g} us after a -10 dBm burst (DET forced): P2 - VREF transistors "
              f"{p2t:.1f} mV, model {p2m:.1f} mV; BB - VREF transistors {bbt:.1f} mV, model {bbm:.1f} mV")
    out = simulate(work, work / "pw_params.sv", ROW_ARGS + [f"seed={seed}"])
    for line in report(read_model(out), p):
        print(line)
    return 0


def frames(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.modelbench frames")
    ap.add_argument("params", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--timeout", type=float, default=3 * 3600, help="seconds")
    ap.add_argument("--perturb", type=float, default=0.0,
                    help="move every real parameter by this part (e.g. 1e-7)")
    ap.add_argument("plusargs", nargs="*", help="name=value for the model bench")
    a = ap.parse_intermixed_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    params = a.params
    if a.perturb:
        params = a.out / "pw_params.sv"
        write_params(perturb(read_params(a.params), a.perturb), params, "as read",
                     f", every real moved by {a.perturb:g} from {a.params}")
    print(simulate(a.out, params, a.plusargs, a.timeout), end="")
    return 0


def rows_again(argv: list[str]) -> int:
    """A bench run's rows on its written parameters, as written and moved by
    --rel: the bench's own addr_errors both times, or exit 1."""
    ap = argparse.ArgumentParser(prog="puffwake.modelbench perturb")
    ap.add_argument("run", type=Path, help="a model bench's run folder (pw_params.sv, command.log)")
    ap.add_argument("--rel", type=float, default=1e-7)
    a = ap.parse_args(argv)
    p = read_params(a.run / "pw_params.sv")
    bench_addr = re.findall(r"^addr_errors = (\d+)$", (a.run / "command.log").read_text(), flags=re.M)
    if len(bench_addr) != 1:
        raise BenchError(f"{a.run}: the bench's command.log has no single addr_errors")
    got = {}
    for tag, rel in (("written", 0.0), ("moved", a.rel)):
        out = a.run / f"perturb_{tag}"
        out.mkdir(exist_ok=True)
        params = a.run / "pw_params.sv"
        if rel:
            params = out / "pw_params.sv"
            write_params(perturb(p, rel), params, "as read", f", every real moved by {rel:g}")
        c = read_model(simulate(out, params, ROW_ARGS + [f"seed={p['SEED']}"]))
        got[tag] = (addr_errors(c), rec_errors(c), *ber(c))
        print(f"{a.run}: {tag} (x(1 + {rel:g})): addr_errors {got[tag][0]}, rec_errors {got[tag][1]}, "
              f"ber_m45 {got[tag][2]:.6g}, fer_m45 {got[tag][3]:.6g}")
    same = got["written"][0] == got["moved"][0] == int(bench_addr[0])
    print(f"{a.run}: addr_errors {'the same' if same else 'DIFFER'} (bench {bench_addr[0]})")
    return 0 if same else 1


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "frames":
            return frames(argv[1:])
        if argv and argv[0] == "perturb":
            return rows_again(argv[1:])
        return bench()
    except (BenchError, OSError, KeyError, IndexError, subprocess.SubprocessError) as e:
        print(f"modelbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
