"""Block fits for the model: the coupler's Rb, the detector's law, the comparator's noise.

    python3 -m puffwake.blockfit FOLDER TEMP_C     (a folder where rb.sp, rf.sp and cmpn.sp ran)
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from puffwake.modelbench import BenchError, ln_i0, read_values

# ---------------------------------------------------------------- Rb (rb.sp)

RB_SPAN = 0.4           # the sweep covers at least -RB_SPAN..+RB_SPAN, V
RB_STEP = 5e-3          # and steps of at most this, V
RB_ZERO = 10e-3         # i(d) changes sign within +-RB_ZERO of d = 0, V
RB_TOL_A = 1e-12        # monotonic within this, plus 1e-3 of |i|


def read_rb(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """rb_iv.txt (wrdata of the current out of P2 into the coupler): d and i."""
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"{Path(path).name}: {e}") from None
    if a.ndim != 2 or a.shape[1] != 2:
        raise BenchError(f"{Path(path).name}: expected 2 columns, got {a.shape}")
    d, i = a[:, 0], a[:, 1]
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{Path(path).name}: values not finite")
    if len(d) < 2 * RB_SPAN / RB_STEP + 1:
        raise BenchError(f"{Path(path).name}: {len(d)} points, too few")
    if np.any(np.diff(d) <= 0) or np.max(np.diff(d)) > RB_STEP * 1.001:
        raise BenchError(f"{Path(path).name}: d not rising in steps of at most {RB_STEP} V")
    if d[0] > -RB_SPAN + 1e-9 or d[-1] < RB_SPAN - 1e-9:
        raise BenchError(f"{Path(path).name}: d spans {d[0]:.3g}..{d[-1]:.3g} V, "
                         f"not -{RB_SPAN}..{RB_SPAN}")
    di = np.diff(i)
    if np.any(di < -(RB_TOL_A + 1e-3 * np.abs(i[1:]))):
        k = int(np.argmin(di))
        raise BenchError(f"{Path(path).name}: i falls at d = {d[k]:.3f} V")
    neg = i[d <= -RB_ZERO]
    pos = i[d >= RB_ZERO]
    if neg[-1] >= 0 or pos[0] <= 0:
        raise BenchError(f"{Path(path).name}: i has the wrong sign about d = 0")
    return d, i


def rb_g0(d: np.ndarray, i: np.ndarray, half: float = 2 * RB_ZERO) -> float:
    """dI/dd at d = 0: a cubic through the points within +-half."""
    d, i = np.asarray(d, float), np.asarray(i, float)
    m = np.abs(d) <= half + 1e-12
    if m.sum() < 5:
        raise BenchError("Rb: fewer than 5 points about d = 0")
    g0 = float(np.polyfit(d[m], i[m], 3)[2])
    if not g0 > 0:
        raise BenchError(f"Rb: conductance {g0:.3g} S at d = 0 is not positive")
    return g0


def rb_at(d: np.ndarray, i: np.ndarray, v: float) -> float:
    """i at d = v, within the sweep."""
    if not d[0] <= v <= d[-1]:
        raise BenchError(f"Rb: {v} V lies outside the sweep")
    return float(np.interp(v, d, i))


def rb_zero(d: np.ndarray, i: np.ndarray) -> float:
    """P2 - VREF at rest: the d where i crosses 0, within +-RB_ZERO."""
    d, i = np.asarray(d, float), np.asarray(i, float)
    k = np.nonzero((i[:-1] <= 0) & (i[1:] > 0) & (np.abs(d[:-1]) <= RB_ZERO))[0]
    if len(k) != 1:
        raise BenchError(f"Rb: i crosses 0 {len(k)} times within +-{RB_ZERO} V")
    k = int(k[0])
    return float(d[k] - i[k] * (d[k + 1] - d[k]) / (i[k + 1] - i[k]))


def rb_grid(d: np.ndarray, i: np.ndarray) -> tuple[float, float, list[float]]:
    """The model's table: first d, step, and i at d0 + k step."""
    d, i = np.asarray(d, float), np.asarray(i, float)
    dd = float(np.mean(np.diff(d)))
    if len(d) < 2 or np.max(np.abs(np.diff(d) - dd)) > 1e-6 * dd:
        raise BenchError("Rb: the sweep's steps are not even")
    return float(d[0]), dd, [float(x) for x in i]


def rb_lin(tauc: float, hc: float, cc: float) -> float:
    """Rb from the lin deck's coupler fit: tau = Rb (C_c + C_p), hc = C_c / (C_c + C_p)."""
    if not (tauc > 0 and 0 < hc <= 1 and cc > 0):
        raise BenchError(f"Rb: tau {tauc}, hc {hc}, C_c {cc} give no resistance")
    return tauc * hc / cc


# ---------------------------------------------------------------- detector (rf.sp)

RF_LEVELS = (-35.0, -30.0, -25.0, -20.0)    # the rf deck's second run, dBm
LAW_LEVELS = (-30.0, -20.0)                 # the levels the model's n and GX come from
LAW_RMS = 0.05          # the law must fit every level within 5 % rms
GX_SPREAD = 0.10        # the levels' GX within 10 % of their fit


def v_oc(dbm: float) -> float:
    """Open-circuit peak of a 50 ohm source with dbm available."""
    return 2.0 * math.sqrt(2.0 * 50.0 * 1e-3 * 10 ** (dbm / 10))


def gate_peak(vrms: float) -> float:
    """Each gate's peak from the rms of V(RFP) - V(RFN)."""
    return vrms * math.sqrt(2) / 2


def det_step(a: float, n: float, ut: float) -> float:
    """The law: dV_DET = n UT ln I0(a / (n UT)), a each gate's peak."""
    return n * ut * ln_i0(a / (n * ut))


def read_rf_levels(text: str) -> dict[float, tuple[float, float]]:
    """The rf deck's levels: dBm -> (each gate's peak, DET's step), V."""
    names = ["det0_v", "gate40_vrms", "det40_v"]
    for lv in RF_LEVELS:
        names += [f"gate{-lv:.0f}_vrms", f"det{-lv:.0f}_v"]
    v = read_values(text, "rf", names)
    out = {-40.0: (gate_peak(v["gate40_vrms"]), v["det0_v"] - v["det40_v"])}
    for lv in RF_LEVELS:
        out[lv] = (gate_peak(v[f"gate{-lv:.0f}_vrms"]), v["det0_v"] - v[f"det{-lv:.0f}_v"])
    return out


def _check_levels(levels, what: str) -> None:
    if len(levels) < 2:
        raise BenchError(f"{what}: {len(levels)} level(s), 2 or more needed")
    for lv in levels:
        if len(lv) != 3 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in lv):
            raise BenchError(f"{what}: garbled level {lv!r}")


def fit_det_law(levels: list[tuple[float, float, float]]) -> float:
    """n by least squares on the law over [(a, dv, ut)], relative residues."""
    _check_levels(levels, "detector law")
    a = np.array([x[0] for x in levels], float)
    dv = np.array([x[1] for x in levels], float)
    ut = np.array([x[2] for x in levels], float)
    if np.any(a <= 0) or np.any(dv <= 0) or np.any(ut <= 0):
        raise BenchError("detector law: gate peaks, steps and UT must be positive")
    if np.ptp(ut) > 1e-6 * ut[0]:
        raise BenchError("detector law: the levels' UT differ (one corner only)")
    o = np.argsort(a)
    if np.any(np.diff(a[o]) <= 0) or np.any(np.diff(dv[o]) <= 0):
        raise BenchError("detector law: a larger gate swing must give a larger step")

    def res(p):
        return np.array([det_step(ak, p[0], ut[0]) for ak in a]) / dv - 1

    r = least_squares(res, [1.4], bounds=([0.5], [5.0]))
    n = float(r.x[0])
    rms = float(np.sqrt(np.mean(res(r.x) ** 2)))
    if not r.success or rms > LAW_RMS or n <= 0.5 + 1e-6 or n >= 5.0 - 1e-6:
        raise BenchError(f"detector law: n {n:.3f} leaves {100 * rms:.1f} % rms; "
                         f"the levels do not follow the law")
    return n


def fit_gx(levels: list[tuple[float, float]]) -> float:
    """GX from [(dBm, a)]: a = GX v_oc / 2, least squares through the origin."""
    if len(levels) < 1:
        raise BenchError("GX: no level")
    vh = np.array([v_oc(x[0]) / 2 for x in levels], float)
    a = np.array([x[1] for x in levels], float)
    if not np.all(np.isfinite(a)) or np.any(a <= 0):
        raise BenchError("GX: gate peaks must be positive")
    gx = float(np.sum(a * vh) / np.sum(vh * vh))
    if np.max(np.abs(a / vh / gx - 1)) > GX_SPREAD:
        raise BenchError(f"GX: the levels' gains {np.round(a / vh, 3)} differ by more "
                         f"than {100 * GX_SPREAD:.0f} %")
    return gx


def det_law_from_log(text: str, ut: float, v40: float) -> tuple[float, float]:
    """(GX, n) from the rf deck's LAW_LEVELS; v40 is the -40 dBm source peak GX refers to."""
    if not abs(v40 / v_oc(-40.0) - 1) < 1e-9:
        raise BenchError(f"detector law: the -40 dBm source peak {v40} V is not {v_oc(-40.0)} V")
    lv = read_rf_levels(text)
    n = fit_det_law([(lv[x][0], lv[x][1], ut) for x in LAW_LEVELS])
    gx = fit_gx([(x, lv[x][0]) for x in LAW_LEVELS])
    return gx, n


# ---------------------------------------------------------------- comparator (cmpn.sp)

@dataclass
class CmpNoise:
    sigma: float        # input-referred rms at one decision, V
    pair: float         # the input pair's part, V rms
    rc: float           # the input RC's part, V rms
    rest: float         # everything else (latch, tail, bias), V rms
    below_100k: float   # the part from below 100 kHz (1/f), V rms


def read_cmpn(path: Path) -> tuple[np.ndarray, ...]:
    """cmpn_noise.txt: f, |H_g|, and the output densities all, pair, input RC (V^2/Hz)."""
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise BenchError(f"{Path(path).name}: {e}") from None
    if a.ndim != 2 or a.shape[1] != 8 or a.shape[0] < 100:
        raise BenchError(f"{Path(path).name}: expected 8 columns and >= 100 rows, got {a.shape}")
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{Path(path).name}: values not finite")
    f = a[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or any(np.any(a[:, k] != f) for k in (2, 4, 6)):
        raise BenchError(f"{Path(path).name}: frequencies not rising or not the same")
    hg, s_all, s_pair, s_rc = a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    if np.any(hg <= 0) or np.any(s_pair < 0) or np.any(s_rc < 0):
        raise BenchError(f"{Path(path).name}: a non-positive gain or a negative density")
    if np.any(s_pair + s_rc > s_all * (1 + 1e-6)):
        raise BenchError(f"{Path(path).name}: the parts exceed the whole")
    return f, hg, s_all, s_pair, s_rc


def _window_var(f: np.ndarray, s: np.ndarray, t_int: float, f_lo: float | None = None) -> float:
    """Integral of s(f) |sinc(pi f T)|^2 df, s interpolated in log-log; white beyond f[-1]."""
    lo = f[0] if f_lo is None else max(f_lo, f[0])
    hi = f[-1]
    if lo >= hi:
        return 0.0
    g = np.geomspace(lo, hi, 20000)
    if not np.any(s > 0):
        return 0.0
    sg = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s, 1e-300))))
    sg[sg < 1e-200] = 0.0
    w = np.sinc(g * t_int) ** 2
    v = float(np.trapezoid(sg * w, g))
    # tail: sin^2 averages 1/2
    v += float(sg[-1]) / (2 * math.pi**2 * t_int**2 * hi)
    return v


GAIN_FLAT = 0.05


def cmp_sigma(f, hg, s_all, s_pair, s_rc, t_int: float) -> CmpNoise:
    """Input-referred noise of one decision: the output densities over the pair's gain
    at low frequency (the drain noise currents over gm), through the window T_int."""
    f, hg = np.asarray(f, float), np.asarray(hg, float)
    s_all, s_pair, s_rc = (np.asarray(x, float) for x in (s_all, s_pair, s_rc))
    if not (t_int > 0 and math.isfinite(t_int)):
        raise BenchError(f"comparator noise: T_int {t_int} s must be positive")
    if len(f) < 2 or not (len(f) == len(hg) == len(s_all) == len(s_pair) == len(s_rc)):
        raise BenchError("comparator noise: the spectra differ in length")
    if f[-1] < 5 / t_int:
        raise BenchError(f"comparator noise: the spectra stop at {f[-1]:.3g} Hz, "
                         f"short of 5 / T_int")
    low = f <= 1e6
    if low.sum() < 2 or np.any(hg <= 0):
        raise BenchError("comparator noise: no gain below 1 MHz")
    g0 = float(np.median(hg[low]))
    # sigma goes as 1/g0: 5 % of unflatness is 5 % of sigma, inside the
    # estimate's own spread (T_int's definition, 14 to 16 %)
    if np.max(np.abs(hg[low] / g0 - 1)) > GAIN_FLAT:
        raise BenchError("comparator noise: the pair's gain is not flat below 1 MHz")
    rest = np.maximum(s_all - s_pair - s_rc, 0.0)
    v = {k: _window_var(f, s / g0**2, t_int) for k, s in
         (("pair", s_pair), ("rc", s_rc), ("rest", rest))}
    v_all = _window_var(f, s_all / g0**2, t_int)
    v_lo = v_all - _window_var(f, s_all / g0**2, t_int, f_lo=1e5)
    if not v_all > 0:
        raise BenchError("comparator noise: no noise")
    return CmpNoise(math.sqrt(v_all), math.sqrt(v["pair"]), math.sqrt(v["rc"]),
                    math.sqrt(v["rest"]), math.sqrt(max(v_lo, 0.0)))


def cmp_sigma_from_run(folder: Path, text: str) -> float:
    """sigma (V) of one decision from a cmpn run: its log's T_int and cmpn_noise.txt."""
    t_int = read_values(text, "cmpn", ["t_int_s"])["t_int_s"]
    return cmp_sigma(*read_cmpn(Path(folder) / "cmpn_noise.txt"), t_int).sigma


# ---------------------------------------------------------------- summary

def summary(folder: Path, temp_c: float) -> str:
    from puffwake.modelbench import K_B, Q_E
    ut = K_B * (temp_c + 273.15) / Q_E
    out = []
    d, i = read_rb(folder / "rb_iv.txt")
    g0 = rb_g0(d, i)
    out.append("rb " + ", ".join(f"i({v:+.1f} V) {rb_at(d, i, v):.4g} A"
                                 for v in (-0.4, -0.1, 0.1, 0.4))
               + f", g0 {g0:.4g} S, 1/g0 {1 / g0 / 1e6:.4g} Mohm")
    lv = read_rf_levels((folder / "rf.log").read_text())
    for dbm, (a, dv) in sorted(lv.items()):
        out.append(f"rf {dbm:g} dBm: gate peak {1e3 * a:.3f} mV, DET step {1e3 * dv:.3f} mV, "
                   f"GX {2 * a / v_oc(dbm):.4g}")
    cm = read_values((folder / "cmpn.log").read_text(), "cmpn", ["t_int_s", "t_int0_s"])
    c = cmp_sigma(*read_cmpn(folder / "cmpn_noise.txt"), cm["t_int_s"])
    c0 = cmp_sigma(*read_cmpn(folder / "cmpn_noise.txt"), cm["t_int0_s"])
    out.append(f"cmpn T_int {1e9 * cm['t_int_s']:.3g} ns: sigma {1e6 * c.sigma:.1f} uV "
               f"(pair {1e6 * c.pair:.1f}, RC {1e6 * c.rc:.1f}, rest {1e6 * c.rest:.1f}, "
               f"below 100 kHz {1e6 * c.below_100k:.1f}); T_int {1e9 * cm['t_int0_s']:.3g} ns: "
               f"{1e6 * c0.sigma:.1f} uV")
    out.append(f"ut {ut:.6g}")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m puffwake.blockfit FOLDER TEMP_C", file=sys.stderr)
        return 2
    try:
        print(summary(Path(argv[0]), float(argv[1])))
    except (BenchError, OSError, ValueError) as e:
        print(f"blockfit: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
