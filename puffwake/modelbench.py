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
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["lin", "big", "cmp", "rf"]
DT = 2.5e-9                     # model step, s
EPS = 1e-3                      # a stage output within 1 mV of a rail is railed
K_B, Q_E = 1.380649e-23, 1.602176634e-19
V40 = 2.0 * math.sqrt(2.0 * 50.0 * 1e-7)     # source open-circuit peak, -40 dBm
NOISE_BAND = (1e3, 1e8)         # the lin deck's .noise band
# the rows' frames: -40..-10 dBm in 5 dB steps, and the BER level
ROW_FRAMES = 12
BER_FRAMES = 100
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

def run_decks(work: Path, env: dict) -> dict[str, str]:
    logs = {}
    for d in DECKS:
        shutil.copy(ROOT / "benches" / "model" / f"{d}.sp", work / f"{d}.sp")
        try:
            r = subprocess.run(["ngspice", "-b", f"{d}.sp"], cwd=work, env=env,
                               capture_output=True, text=True, timeout=SPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"deck {d}: time-out") from None
        (work / f"{d}.log").write_text(r.stdout + r.stderr)
        if r.returncode != 0:
            raise BenchError(f"deck {d}: ngspice exit {r.returncode} (see {d}.log)")
        logs[d] = r.stdout
    return logs


def parameters(work: Path, logs: dict[str, str], temp_c: float, seed: int) -> dict[str, float]:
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
    a40 = rf["gate40_vrms"] * math.sqrt(2) / 2          # each gate's peak
    n = fit_n(a40, rf["det0_v"] - rf["det40_v"], ut)
    sr = fit_sr(rf["t90_s"] - rf["t10_s"], n, ut, rf["det10_v"], rf["det0_v"])
    s_det, sigma = noise_sigma(lin["vn_bb_vrms"], s1, hcg, tauc, s2)
    disc = {f"{k}_{i}": v for i, s in ((1, s1), (2, s2)) for k, v in pole_pair(s.f0, s.q).items()}
    p = disc | {
        "GX": 2 * a40 / V40, "N_DET": n, "UT": ut, "DET0": rf["det0_v"],
        "DET_FLOOR": rf["det10_v"], "SR_DET": sr, "SIGMA_DET": sigma,
        "S_DET": s_det, "VN_BB": lin["vn_bb_vrms"],
        "G1": s1.g, "TAU1": s1.tau, "F01": s1.f0, "Q1": s1.q,
        "VCLP1": big["vclp1_v"], "VCLN1": big["vcln1_v"], "HI1": big["hi1_v"],
        "LO1": big["lo1_v"], "SRR1": big["srr1_vps"], "SRF1": big["srf1_vps"],
        "HC": hcg, "TAUC": tauc, "VREF": rf["vref_v"], "VOS2": lin["bbvref_v"],
        "G2": s2.g, "TAU2": s2.tau, "F02": s2.f0, "Q2": s2.q,
        "VCLP2": big["vclp2_v"], "VCLN2": big["vcln2_v"], "HI2": big["hi2_v"],
        "LO2": big["lo2_v"], "SRR2": big["srr2_vps"], "SRF2": big["srf2_vps"],
        "TRIP": cmp_["trip_v"],
        "TCQ_NS": 1e9 * max(cmp_["tcq_rise_s"], cmp_["tcq_fall_s"]),
        "TAU_IN": cmp_["tau_in_s"],
        "DT": DT, "SEED": float(seed), "A_TR_MV": rf["a_tr_mv"],
        "FIT1_DB": s1.rms_db, "FIT2_DB": s2.rms_db,
    }
    # clip recovery: the rf deck's -10 dBm carrier, off at 1.05 us
    w = read_wave(work / "rf_wave.txt", 8)
    t, det, out1, p2, bb = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7]
    m = (t >= 0.6e-6) & (t <= 1.35e-6)
    r = (t >= 1.05e-6) & (t <= 1.35e-6)
    p["SRR1"] = min(p["SRR1"], max_slope(t[r], out1[r]))
    p["SRR2"] = min(p["SRR2"], max_slope(t[r], bb[r]))
    p["TREC1"] = fit_trec(t[m], det[m], out1[m], p, 1, 1.05e-6, p["DET0"])
    p["TREC2"] = fit_trec(t[m], p2[m] + p["VOS2"], bb[m], p, 2, 1.05e-6, p["VREF"])
    return p


def pole_pair(f0: float, q: float, dt: float = DT) -> dict[str, float]:
    """y'' = w0^2 (u - y) - (w0/Q) y', held u, exact over one step dt."""
    w0 = 2 * math.pi * f0
    a = np.array([[0.0, 1.0], [-w0 * w0, -w0 / q]])
    b = np.array([0.0, w0 * w0])
    ad = expm(a * dt)
    bd = np.linalg.solve(a, (ad - np.eye(2)) @ b)
    return {"A11": ad[0, 0], "A12": ad[0, 1], "A21": ad[1, 0], "A22": ad[1, 1],
            "B1": bd[0], "B2": bd[1]}


def stage_run(vin: np.ndarray, p: dict, k: int, trec: float, dt: float = DT) -> np.ndarray:
    """pw_stage_m's equations over vin (one value a step); p holds stage k's parameters."""
    g, tau, lo, hi = p[f"G{k}"], p[f"TAU{k}"], p[f"LO{k}"], p[f"HI{k}"]
    a11, a12, a21, a22 = (p[f"A{i}_{k}"] for i in ("11", "12", "21", "22"))
    b1, b2 = p[f"B1_{k}"], p[f"B2_{k}"]
    ag = 1 - math.exp(-dt / tau)
    vg = vin[0]
    y, yd, held = vin[0], 0.0, 0.0
    out = np.empty_like(vin)
    for i, v in enumerate(vin):
        railed = y <= lo + EPS or y >= hi - EPS
        inn = vg + (y - vg) / g if railed else v
        vg += (inn - vg) * ag
        tgt = v + (g - 1) * (v - vg)
        tgt = min(max(tgt, v + p[f"VCLN{k}"]), v + p[f"VCLP{k}"])
        tgt = min(max(tgt, lo), hi)
        yn = a11 * y + a12 * yd + b1 * tgt
        ydn = a21 * y + a22 * yd + b2 * tgt
        if yn - y > p[f"SRR{k}"] * dt:
            yn, ydn = y + p[f"SRR{k}"] * dt, p[f"SRR{k}"]
        if yn - y < p[f"SRF{k}"] * dt:
            yn, ydn = y + p[f"SRF{k}"] * dt, p[f"SRF{k}"]
        if yn > hi:
            yn, ydn = hi, 0.0
        if yn < lo:
            yn, ydn = lo, 0.0
        if y <= lo + EPS and yn > y:
            if held < trec:
                held += dt
                yn, ydn = y, 0.0
        elif not railed:
            held = 0.0
        y, yd = yn, ydn
        out[i] = y
    return out


def cross_time(t: np.ndarray, y: np.ndarray, level: float, after: float) -> float:
    """First time after `after` that y rises through level."""
    i = np.nonzero((t > after) & (y > level))[0]
    if not len(i):
        raise BenchError("recovery fit: the output never comes back from its rail")
    return float(t[i[0]])


def fit_trec(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, p: dict, k: int,
             release: float, level: float, dt: float = DT) -> float:
    """TREC of stage k: its model comes back through `level` (its rest) when
    the transistors do, after the low rail."""
    grid = np.arange(t[0], t[-1], dt)
    vi = np.interp(grid, t, vin)
    target = cross_time(t, vout, level, release)

    def err(trec):
        try:
            return cross_time(grid, stage_run(vi, p, k, trec, dt), level, release) - target
        except BenchError:
            return 1.0                  # later than the window: too slow

    if err(0.0) >= 0:
        return 0.0                      # the model is already as slow
    if err(250e-9) < 0:
        raise BenchError(f"recovery fit: stage {k} needs more than 250 ns")
    return brentq(err, 0.0, 250e-9, xtol=dt / 4)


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


def write_params(p: dict[str, float], path: Path, corner: str) -> None:
    lines = ["// puffwake model parameters",
             f"// Generated by python3 -m puffwake.modelbench at corner {corner}; do not edit.",
             "package pw_params;"]
    for k, v in p.items():
        if k == "SEED":
            lines.append(f"    localparam int SEED = {int(v)};")
        else:
            lines.append(f"    localparam real {k} = {v:.9g};")
    lines.append("endpackage")
    path.write_text("\n".join(lines) + "\n")


def simulate(work: Path, params: Path, args: list[str], timeout: float = SIM_TIMEOUT_S) -> str:
    work = work.resolve()
    vvp = work / "pw_rx_model.vvp"
    src = [params.resolve(), ROOT / "model" / "pw_rx_model.sv", ROOT / "rtl" / "pw_corr.sv",
           ROOT / "model" / "pw_rx_model_tb.sv"]
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, src)],
                       capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    if c.returncode != 0:
        raise BenchError(f"iverilog: {c.stdout}{c.stderr}")
    try:
        r = subprocess.run(["vvp", "-n", str(vvp), *[f"+{a}" for a in args]], cwd=work,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError("model: time-out") from None
    (work / "model_run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not re.search(r"^done$", r.stdout, flags=re.M):
        raise BenchError(f"model: vvp exit {r.returncode}, no 'done' (see model_run.log)")
    return r.stdout


@dataclass
class Counts:
    levels: list[tuple[float, int, int, int, int]]  # dbm, frames, errors, bit errors, bits
    ber: tuple[float, int, int, int, int] | None  # dbm, frames, errors, bit errors, bits
    amp_mv: float | None
    stray: int


def read_model(text: str) -> Counts:
    lv = [(float(a), int(b), int(c), int(d), int(e)) for a, b, c, d, e in
          re.findall(r"^level (\S+) frames (\d+) errors (\d+) biterr (\d+) bits (\d+)$",
                     text, flags=re.M)]
    b = re.findall(r"^ber (\S+) frames (\d+) errors (\d+) biterr (\d+) bits (\d+)$", text, flags=re.M)
    a = re.findall(r"^amp_mv (\S+)$", text, flags=re.M)
    s = re.findall(r"^stray_wakes (\d+)$", text, flags=re.M)
    if len(s) != 1 or len(b) > 1 or len(a) > 1:
        raise BenchError("model: its report lines are missing or repeated")
    return Counts(lv, (float(b[0][0]), *map(int, b[0][1:])) if b else None,
                  float(a[0]) if a else None, int(s[0]))


def amp_err_pct(model_mv: float, tr_mv: float) -> float:
    if not tr_mv > 0:
        raise BenchError(f"the transistors' amplitude {tr_mv} mV is not positive")
    return 100 * abs(model_mv - tr_mv) / tr_mv


def addr_errors(c: Counts) -> int:
    lv = [x for x in c.levels if -40 - 1e-9 <= x[0] <= -10 + 1e-9]
    if len(lv) < 7:
        raise BenchError(f"model: {len(lv)} levels in -40..-10 dBm, 7 expected")
    return sum(x[2] for x in lv) + c.stray


def ber(c: Counts) -> float:
    if c.ber is None or c.ber[4] <= 0:
        raise BenchError("model: no BER run")
    return c.ber[3] / c.ber[4]


# ---------------------------------------------------------------- commands

def bench() -> int:
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    for name, var in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        src = Path(os.environ[var])
        if src.resolve() != (work / name).resolve():
            shutil.copy(src, work / name)
    logs = run_decks(work, dict(os.environ))
    p = parameters(work, logs, temp, seed)
    write_params(p, work / "pw_params.sv", corner)
    for k in ("GX", "N_DET", "SR_DET", "G1", "TAU1", "F01", "Q1", "TREC1", "G2", "TAU2", "F02",
              "Q2", "TREC2", "SRR1", "SRR2", "TAUC", "SIGMA_DET", "TRIP", "TCQ_NS", "TAU_IN"):
        print(f"param {k} {p[k]:.5g}")
    out = simulate(work, work / "pw_params.sv",
                   [f"frames={ROW_FRAMES}", "lo=-40", "hi=-10", "lstep=5",
                    f"ber_frames={BER_FRAMES}", "ber_dbm=-45", f"seed={seed}"])
    c = read_model(out)
    for lv in c.levels:
        print(f"level {lv[0]:g} dBm: {lv[2]} of {lv[1]} frames wrong or missed")
    print(f"amp_tr_mv {p['A_TR_MV']:.2f}, amp_model_mv {c.amp_mv:.2f}")
    print(f"addr_errors = {addr_errors(c)}")
    print(f"amp_err_pct = {amp_err_pct(c.amp_mv, p['A_TR_MV']):.3f}")
    print(f"ber_m45 = {ber(c):.6g}")
    return 0


def frames(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="puffwake.modelbench frames")
    ap.add_argument("params", type=Path)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--timeout", type=float, default=3 * 3600, help="seconds")
    ap.add_argument("plusargs", nargs="*", help="name=value for the model bench")
    a = ap.parse_intermixed_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    print(simulate(a.out, a.params, a.plusargs, a.timeout), end="")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "frames":
            return frames(argv[1:])
        return bench()
    except (BenchError, OSError, KeyError, subprocess.SubprocessError) as e:
        print(f"modelbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
