"""Block fits: Rb's I(V), the detector's law, the comparator's noise."""
import math
from pathlib import Path

import numpy as np
import pytest

from puffwake import blockfit as bf
from puffwake.modelbench import BenchError

CASES = Path(__file__).parent / "cases" / "model"
K_B = 1.380649e-23
UT = 0.0258649258


# ---------------------------------------------------------------- Rb

def rb_file(path, d, i):
    np.savetxt(path, np.column_stack([d, i]))
    return path


D = np.round(np.arange(-1.1, 1.1 + 1e-9, 5e-3), 6)


def sinh_iv(d, i0=0.5e-9, nut=1.4 * UT):
    """Two pseudo-resistor halves: g0 = 2 i0 / nut."""
    return i0 * (np.exp(d / nut) - np.exp(-d / nut))


def test_rb_known(tmp_path):
    d, i = bf.read_rb(rb_file(tmp_path / "rb_iv.txt", D, sinh_iv(D)))
    assert bf.rb_g0(d, i) == pytest.approx(2 * 0.5e-9 / (1.4 * UT), rel=1e-3)
    assert bf.rb_at(d, i, 0.1) == pytest.approx(sinh_iv(0.1), rel=1e-9)
    assert bf.rb_at(d, i, -0.4) == pytest.approx(sinh_iv(-0.4), rel=1e-9)
    with pytest.raises(BenchError):
        bf.rb_at(d, i, 1.5)


def test_rb_linear(tmp_path):
    d, i = bf.read_rb(rb_file(tmp_path / "rb_iv.txt", D, D / 26e6))
    assert 1 / bf.rb_g0(d, i) == pytest.approx(26e6, rel=1e-9)


def test_rb_zero_grid():
    d = D
    i = (d - 2e-3) / 26e6                  # at rest 2 mV above VREF
    assert bf.rb_zero(d, i) == pytest.approx(2e-3, abs=1e-12)
    d0, dd, ti = bf.rb_grid(d, i)
    assert d0 == pytest.approx(-1.1) and dd == pytest.approx(5e-3) and ti[0] == i[0]
    assert len(ti) == len(d)
    with pytest.raises(BenchError):
        bf.rb_zero(d, i + 1e-6)            # no crossing near 0
    with pytest.raises(BenchError):
        bf.rb_grid(np.r_[d[:10], d[11:]], np.r_[i[:10], i[11:]])


def test_rb_lin():
    # tau = Rb (C_c + C_p), hc = C_c / (C_c + C_p)
    cc, cp, rb = 4.0e-12, 0.05e-12, 25e6
    assert bf.rb_lin(rb * (cc + cp), cc / (cc + cp), cc) == pytest.approx(rb)
    with pytest.raises(BenchError):
        bf.rb_lin(1e-4, 1.2, cc)


@pytest.mark.parametrize("case", ["missing", "garbled", "three columns", "few", "not rising",
                                  "short span", "nan", "falling", "wrong sign", "offset"])
def test_rb_bad(tmp_path, case):
    p = tmp_path / "rb_iv.txt"
    d, i = D.copy(), sinh_iv(D)
    if case == "missing":
        p = tmp_path / "none.txt"
    elif case == "garbled":
        p.write_text("d i\n0 x\n")
    elif case == "three columns":
        np.savetxt(p, np.column_stack([d, i, i]))
    elif case == "few":
        rb_file(p, d[::20], i[::20])
    elif case == "not rising":
        rb_file(p, d[::-1], i[::-1])
    elif case == "short span":
        m = np.abs(d) <= 0.3
        rb_file(p, d[m], i[m])
    elif case == "nan":
        i[100] = np.nan
        rb_file(p, d, i)
    elif case == "falling":
        i[300] = i[290]
        rb_file(p, d, i)
    elif case == "wrong sign":
        rb_file(p, d, i - sinh_iv(0.05))     # crosses zero at +50 mV
    elif case == "offset":
        rb_file(p, d, i + 1e-9)     # crosses zero at -14 mV
    with pytest.raises(BenchError):
        bf.read_rb(p)


def test_rb_g0_bad():
    d = np.linspace(-0.02, 0.02, 9)
    with pytest.raises(BenchError):
        bf.rb_g0(d, -d / 26e6)
    with pytest.raises(BenchError):
        bf.rb_g0(d[::3], d[::3] / 26e6)     # 3 points


def test_rb_run():
    """A run's sweep (tt): Rb about 20 Mohm, the NMOS and PMOS ends exponential."""
    d, i = bf.read_rb(CASES / "rb_iv_tt.txt")
    assert 10e6 < 1 / bf.rb_g0(d, i) < 40e6
    assert bf.rb_at(d, i, -0.4) < 10 * bf.rb_at(d, i, -0.1) < 0
    assert bf.rb_at(d, i, 0.4) > 10 * bf.rb_at(d, i, 0.1) > 0


# ---------------------------------------------------------------- detector

def law_levels(n, dbms=(-30, -20), gx=6.8, ut=UT):
    return [(gx * bf.v_oc(x) / 2, bf.det_step(gx * bf.v_oc(x) / 2, n, ut), ut) for x in dbms]


@pytest.mark.parametrize("n", [1.25, 1.43, 1.8])
def test_det_law_known(n):
    assert bf.fit_det_law(law_levels(n)) == pytest.approx(n, rel=1e-6)
    assert bf.fit_det_law(law_levels(n, (-35, -30, -25, -20))) == pytest.approx(n, rel=1e-6)


def test_det_step_small_signal():
    # ln I0(z) ~ z^2 / 4: dv ~ a^2 / (4 n UT)
    a, n = 1e-3, 1.4
    assert bf.det_step(a, n, UT) == pytest.approx(a * a / (4 * n * UT), rel=1e-3)


@pytest.mark.parametrize("levels", [
    [(0.07, 0.027, UT)],                                 # one level
    [(0.07, 0.027, UT), (-0.2, 0.15, UT)],               # negative swing
    [(0.07, 0.0, UT), (0.2, 0.15, UT)],                  # no step
    [(0.07, 0.027, UT), (0.2, 0.15, 0.0)],               # no UT
    [(0.07, 0.027, UT), (0.2, 0.15, 0.03)],              # two corners
    [(0.07, 0.15, UT), (0.2, 0.027, UT)],                # step falls as the swing rises
    [(0.07, 0.027, UT), (0.2, 0.028, UT)],               # no n fits both
    [(0.07, 0.027, UT), (0.2, float("nan"), UT)],        # not finite
    [(0.07, 0.027), (0.2, 0.15)],                        # garbled
])
def test_det_law_bad(levels):
    with pytest.raises(BenchError):
        bf.fit_det_law(levels)


def test_gx_known():
    lv = [(x, 6.6 * bf.v_oc(x) / 2) for x in (-40, -30, -20)]
    assert bf.fit_gx(lv) == pytest.approx(6.6, rel=1e-9)
    assert bf.v_oc(-40) == pytest.approx(2 * math.sqrt(1e-5))


@pytest.mark.parametrize("levels", [
    [],
    [(-30, 0.07), (-20, -0.2)],
    [(-30, 0.07), (-20, 0.07)],                          # no gain from the level
])
def test_gx_bad(levels):
    with pytest.raises(BenchError):
        bf.fit_gx(levels)


RF_LOG = """rf det0_v 0.35
rf gate40_vrms 0.03
rf det40_v 0.347
rf gate35_vrms 0.053
rf det35_v 0.341
rf gate30_vrms 0.095
rf det30_v 0.323
rf gate25_vrms 0.17
rf det25_v 0.282
rf gate20_vrms 0.30
rf det20_v 0.199
"""


def test_read_rf_levels():
    lv = bf.read_rf_levels(RF_LOG)
    assert sorted(lv) == [-40, -35, -30, -25, -20]
    a, dv = lv[-30]
    assert a == pytest.approx(0.095 / math.sqrt(2))
    assert dv == pytest.approx(0.027)
    with pytest.raises(BenchError):
        bf.read_rf_levels(RF_LOG.replace("rf det25_v 0.282\n", ""))
    with pytest.raises(BenchError):
        bf.read_rf_levels(RF_LOG.replace("0.282", "x"))


def test_det_law_from_log():
    n, gx = 1.43, 6.85
    lines = ["rf det0_v 0.35"]
    for x in (-40, -35, -30, -25, -20):
        a = gx * bf.v_oc(x) / 2
        lines += [f"rf gate{-x}_vrms {a * math.sqrt(2):.9g}",
                  f"rf det{-x}_v {0.35 - bf.det_step(a, n, UT):.9g}"]
    g, nn = bf.det_law_from_log("\n".join(lines) + "\n", UT, 2 * math.sqrt(1e-5))
    assert g == pytest.approx(gx, rel=1e-6) and nn == pytest.approx(n, rel=1e-5)
    with pytest.raises(BenchError):
        bf.det_law_from_log("\n".join(lines) + "\n", UT, 1e-3)
    with pytest.raises(BenchError):
        bf.det_law_from_log("\n".join(lines[:-1]) + "\n", UT, 2 * math.sqrt(1e-5))


# ---------------------------------------------------------------- comparator noise

F = np.geomspace(1e3, 1e10, 351)


def test_cmp_sigma_white():
    # white S at the gates: sigma^2 = S / (2 T)
    g, s, t = 2.6e-3, 1.8e-15, 2e-9
    c = bf.cmp_sigma(F, g + 0 * F, s * g * g + 0 * F, s * g * g + 0 * F, 0 * F, t)
    assert c.sigma == pytest.approx(math.sqrt(s / (2 * t)), rel=2e-3)
    assert c.pair == pytest.approx(c.sigma) and c.rc == 0 and c.rest == 0


def test_cmp_sigma_rc():
    # the input RC's noise at the gate, window short against RC: kT / C
    r, cap, t, temp = 40e3, 1e-12, 2e-9, 300.0
    s = 4 * K_B * temp * r / (1 + (2 * math.pi * F * r * cap) ** 2)
    c = bf.cmp_sigma(F, 1 + 0 * F, s, 0 * F, s, t)
    assert c.rc == pytest.approx(math.sqrt(K_B * temp / cap), rel=0.01)
    assert c.below_100k ** 2 == pytest.approx(4 * K_B * temp * r * (1e5 - 1e3), rel=0.02)


def test_cmp_sigma_flicker():
    # 1/f from 1 kHz against the same integral on a dense grid; below 100 kHz: K ln 100
    t, k = 2e-9, 1e-10
    s = k / F
    c = bf.cmp_sigma(F, 1 + 0 * F, s, s, 0 * F, t)
    fd = np.geomspace(1e3, 1e10, 2_000_001)
    ref = np.trapezoid(k / fd * np.sinc(fd * t) ** 2, fd)
    assert c.sigma ** 2 == pytest.approx(ref, rel=1e-3)
    assert c.below_100k ** 2 == pytest.approx(k * math.log(100), rel=1e-3)


@pytest.mark.parametrize("case", ["t", "short", "gain", "length"])
def test_cmp_sigma_bad(case):
    g, s, t = 2.6e-3 + 0 * F, 1e-20 + 0 * F, 2e-9
    f = F
    if case == "t":
        t = 0.0
    elif case == "short":
        f = np.geomspace(1e3, 1e9, 351)
    elif case == "gain":
        g = g * (1 + F / 1e5)
    elif case == "length":
        g = g[:-1]
    with pytest.raises(BenchError):
        bf.cmp_sigma(f, g, s, s, 0 * s, t)


def noise_file(path, cols):
    f = cols[0]
    np.savetxt(path, np.column_stack([f, cols[1], f, cols[2], f, cols[3], f, cols[4]]))
    return path


@pytest.mark.parametrize("case", ["missing", "garbled", "columns", "negative", "parts", "freq"])
def test_read_cmpn_bad(tmp_path, case):
    p = tmp_path / "cmpn_noise.txt"
    g, s = 2.6e-3 + 0 * F, 1e-20 + 0 * F
    cols = [F, g, 2 * s, s, 0.5 * s]
    if case == "missing":
        p = tmp_path / "none.txt"
    elif case == "garbled":
        p.write_text("f h\n1 x\n")
    elif case == "columns":
        np.savetxt(p, np.column_stack(cols))
    elif case == "negative":
        cols[3] = -s
        noise_file(p, cols)
    elif case == "parts":
        cols[2] = s
        noise_file(p, cols)
    elif case == "freq":
        cols[0] = F[::-1]
        noise_file(p, cols)
    with pytest.raises(BenchError):
        bf.read_cmpn(p)


def test_read_cmpn_known(tmp_path):
    g, s = 2.6e-3 + 0 * F, 1e-20 + 0 * F
    f, hg, sa, sp, sr = bf.read_cmpn(noise_file(tmp_path / "n.txt", [F, g, 2 * s, s, 0.5 * s]))
    assert np.allclose(f, F) and hg[0] == 2.6e-3 and sa[0] == 2e-20 and sr[-1] == 0.5e-20


def test_cmp_sigma_from_run(tmp_path):
    (tmp_path / "cmpn_noise.txt").write_text((CASES / "cmpn_noise_tt.txt").read_text())
    sig = bf.cmp_sigma_from_run(tmp_path, "cmpn t_int_s 2.0548E-09\n")
    assert sig == pytest.approx(bf.cmp_sigma(*bf.read_cmpn(CASES / "cmpn_noise_tt.txt"),
                                             2.0548e-9).sigma)
    with pytest.raises(BenchError):
        bf.cmp_sigma_from_run(tmp_path, "cmpn t_int_s\n")
    with pytest.raises(BenchError):
        bf.cmp_sigma_from_run(tmp_path / "none", "cmpn t_int_s 2.0548E-09\n")


def test_cmp_run():
    """A run's spectra (tt, T_int 2.05 ns): the pair's white noise dominates."""
    c = bf.cmp_sigma(*bf.read_cmpn(CASES / "cmpn_noise_tt.txt"), 2.0548e-9)
    assert 0.3e-3 < c.sigma < 1.5e-3
    assert c.pair > c.rc > 0
    assert c.sigma ** 2 == pytest.approx(c.pair ** 2 + c.rc ** 2 + c.rest ** 2, rel=1e-4)


@pytest.mark.parametrize("tilt, ok", [(0.08, True), (0.12, False)])
def test_cmp_sigma_gain_flatness_bound(tilt, ok):
    """A gain falling by `tilt` from 1 kHz to 1 MHz, tilt/2 about its median
    (a faulty pair's: ~2 %): within GAIN_FLAT the median refers the noise,
    past it no figure."""
    g = 2.6e-3 * (1 - tilt * np.clip(np.log10(F / 1e3) / 3, 0, 1))
    s, t = 1e-20 + 0 * F, 2e-9
    if ok:
        assert bf.cmp_sigma(F, g, s, s, 0 * s, t).sigma > 0
    else:
        with pytest.raises(BenchError):
            bf.cmp_sigma(F, g, s, s, 0 * s, t)
