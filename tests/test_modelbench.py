"""Model bench: report readers and parameter fits."""
import math

import numpy as np
import pytest

from puffwake import modelbench as mb


# ---------------------------------------------------------------- readers

def test_read_values_known():
    t = "noise\nrf det0_v 0.35\nrf a_tr_mv 355.04\nlin det0_v 9\n"
    assert mb.read_values(t, "rf", ["det0_v", "a_tr_mv"]) == {"det0_v": 0.35, "a_tr_mv": 355.04}


@pytest.mark.parametrize("text", [
    "rf det0_v 0.35\n",                          # a_tr_mv missing
    "rf det0_v 0.35\nrf a_tr_mv\n",              # no value
    "rf det0_v 0.35\nrf a_tr_mv abc\n",          # garbled
    "rf det0_v 0.35\nrf a_tr_mv nan\n",          # not finite
    "rf det0_v 0.35\nrf a_tr_mv 1\nrf a_tr_mv 2\n",  # twice
])
def test_read_values_bad(text):
    with pytest.raises(mb.BenchError):
        mb.read_values(text, "rf", ["det0_v", "a_tr_mv"])


def test_read_ac_bad(tmp_path):
    p = tmp_path / "lin_ac.txt"
    p.write_text("1 1 1 2\n2 2 2 3\n")
    with pytest.raises(mb.BenchError):
        mb.read_ac(p)
    p.write_text("garbled\n")
    with pytest.raises(mb.BenchError):
        mb.read_ac(p)
    with pytest.raises(mb.BenchError):
        mb.read_ac(tmp_path / "missing.txt")


def test_read_ac_columns(tmp_path):
    f = np.logspace(2, 8, 60)
    cols = np.column_stack([f, f, f, 1 + 0 * f, f, 2 + 0 * f, f, 3 + 0 * f])
    np.savetxt(tmp_path / "a.txt", cols)
    ff, h1, hc, h2 = mb.read_ac(tmp_path / "a.txt")
    assert np.allclose(ff, f) and h1[0] == 1 and hc[0] == 2 and h2[0] == 3


# ---------------------------------------------------------------- fits

F = np.logspace(2, 8, 241)


@pytest.mark.parametrize("g,tau,f0,q", [(9.9, 2.5e-6, 12e6, 0.5), (10.8, 1.2e-6, 5.5e6, 0.8)])
def test_fit_stage_known(g, tau, f0, q):
    s = mb.fit_stage(F, mb.stage_mag(F, g, tau, f0, q))
    assert s.g == pytest.approx(g, rel=0.01)
    assert s.tau == pytest.approx(tau, rel=0.02)
    assert s.f0 == pytest.approx(f0, rel=0.03)
    assert s.q == pytest.approx(q, rel=0.05)


def test_fit_stage_tau_doubles():
    a = mb.fit_stage(F, mb.stage_mag(F, 10, 2e-6, 8e6, 0.7))
    b = mb.fit_stage(F, mb.stage_mag(F, 10, 4e-6, 8e6, 0.7))
    assert b.tau / a.tau == pytest.approx(2, rel=0.02)


def test_fit_stage_rejects():
    with pytest.raises(mb.BenchError):
        mb.fit_stage(F, np.ones_like(F))              # no shelf
    with pytest.raises(mb.BenchError):
        mb.fit_stage(F, -mb.stage_mag(F, 10, 2e-6, 8e6, 0.7))


def test_fit_cpl_known():
    hc, tau = mb.fit_cpl(F, mb.cpl_mag(F, 0.987, 98e-6))
    assert hc == pytest.approx(0.987, rel=0.005)
    assert tau == pytest.approx(98e-6, rel=0.02)


def test_ln_i0():
    # series and asymptote meet; square law at small z
    assert mb.ln_i0(12.0) == pytest.approx(mb.ln_i0(12.0 + 1e-9), rel=1e-4)
    assert mb.ln_i0(0.01) == pytest.approx(0.01**2 / 4, rel=1e-3)
    assert mb.ln_i0(1.0) == pytest.approx(math.log(1.2660658777520082), rel=1e-9)


def test_fit_n_known():
    ut = 0.02585
    for n in (1.2, 1.46, 2.0):
        a = 0.0217
        dv = n * ut * mb.ln_i0(a / (n * ut))
        assert mb.fit_n(a, dv, ut) == pytest.approx(n, rel=1e-4)
    # square law: twice the step halves n
    a = 0.005
    n1 = mb.fit_n(a, a * a / (4 * 1.4 * ut), ut)
    n2 = mb.fit_n(a, 2 * a * a / (4 * 1.4 * ut), ut)
    assert n1 / n2 == pytest.approx(2, rel=0.01)


def test_fit_n_rejects():
    with pytest.raises(mb.BenchError):
        mb.fit_n(0.02, -1e-3, 0.0258)                 # DET rose
    with pytest.raises(mb.BenchError):
        mb.fit_n(0.02, 0.5, 0.0258)                   # no n in range


def test_fit_sr_known():
    n, ut, lo, hi = 1.43, 0.02585, 0.005, 0.35
    for sr in (3.5e6, 7e6):
        t = mb.recovery_10_90(sr, n * ut / sr, lo, hi)
        assert mb.fit_sr(t, n, ut, lo, hi) == pytest.approx(sr, rel=0.01)
    # slew-limited: twice the time, about half the rate
    t1 = mb.recovery_10_90(7e6, n * ut / 7e6, lo, hi)
    assert mb.fit_sr(2 * t1, n, ut, lo, hi) < 0.6 * 7e6


def test_fit_sr_rejects():
    with pytest.raises(mb.BenchError):
        mb.fit_sr(-1e-9, 1.4, 0.0258, 0.0, 0.35)
    with pytest.raises(mb.BenchError):
        mb.fit_sr(40e-9, 1.4, 0.0258, 0.35, 0.36)     # no step


def test_noise_sigma_scales():
    s1 = mb.StageFit(10, 2.5e-6, 12e6, 0.5, 0)
    s2 = mb.StageFit(10, 2.5e-6, 6e6, 0.8, 0)
    d1, sg1 = mb.noise_sigma(0.01, s1, 0.99, 1e-4, s2)
    d2, sg2 = mb.noise_sigma(0.02, s1, 0.99, 1e-4, s2)
    assert d2 / d1 == pytest.approx(4, rel=1e-9)
    assert sg2 / sg1 == pytest.approx(2, rel=1e-9)
    assert sg1 == pytest.approx(math.sqrt(d1 / (2 * mb.DT)))
    # about 100 x gain over ~6 MHz: a density near vn^2 / (1e4 * 6e6)
    assert 0.3 < d1 / (0.01**2 / (1e4 * 6e6)) < 3
    with pytest.raises(mb.BenchError):
        mb.noise_sigma(0.0, s1, 0.99, 1e-4, s2)


def test_pole_pair_step():
    """Critically damped pair: y = 1 - (1 + w0 t) exp(-w0 t)."""
    f0, dt = 10e6, 2.5e-9
    c = mb.pole_pair(f0, 0.5, dt)
    y = yd = 0.0
    w0 = 2 * math.pi * f0
    for k in range(1, 41):
        y, yd = c["A11"] * y + c["A12"] * yd + c["B1"], c["A21"] * y + c["A22"] * yd + c["B2"]
        t = k * dt
        assert y == pytest.approx(1 - (1 + w0 * t) * math.exp(-w0 * t), abs=1e-9)


# ---------------------------------------------------------------- the model's report

REPORT = """amp_mv 320.400
level -40.0 frames 12 errors 0 biterr 0 bits 96
level -35.0 frames 12 errors 1 biterr 3 bits 96
level -30.0 frames 12 errors 0 biterr 0 bits 96
level -25.0 frames 12 errors 0 biterr 0 bits 96
level -20.0 frames 12 errors 0 biterr 0 bits 96
level -15.0 frames 12 errors 2 biterr 9 bits 96
level -10.0 frames 12 errors 0 biterr 0 bits 96
ber -45.0 frames 100 errors 1 biterr 2 bits 1600
stray_wakes 1
done
"""


def test_read_model_known():
    c = mb.read_model(REPORT)
    assert c.amp_mv == 320.4
    assert mb.addr_errors(c) == 4                      # 1 + 2 in frames, 1 stray
    assert mb.ber(c) == pytest.approx(2 / 1600)


def test_read_model_rejects():
    with pytest.raises(mb.BenchError):
        mb.read_model(REPORT.replace("stray_wakes 1\n", ""))
    c = mb.read_model(REPORT.replace("level -10.0 frames 12 errors 0 biterr 0 bits 96\n", ""))
    with pytest.raises(mb.BenchError):
        mb.addr_errors(c)                              # a level missing
    c = mb.read_model(REPORT.replace("ber -45.0 frames 100 errors 1 biterr 2 bits 1600\n", ""))
    with pytest.raises(mb.BenchError):
        mb.ber(c)


def test_amp_err_both_orders():
    assert mb.amp_err_pct(320.0, 400.0) == pytest.approx(20.0)
    assert mb.amp_err_pct(480.0, 400.0) == pytest.approx(20.0)
    assert mb.amp_err_pct(400.0, 200.0) == pytest.approx(100.0)   # a factor of 2
    with pytest.raises(mb.BenchError):
        mb.amp_err_pct(300.0, 0.0)


def _stage_params():
    p = {"G1": 9.9, "TAU1": 2.5e-6, "LO1": 0.014, "HI1": 1.16, "VCLP1": 0.6, "VCLN1": -0.24,
         "SRR1": 19e6, "SRF1": -47e6}
    p.update({f"{k}_1": v for k, v in mb.pole_pair(12e6, 0.5).items()})
    return p


def test_trec_fit_known():
    """A stage run with a known hold is fitted back; none gives zero."""
    p = _stage_params()
    t = np.arange(0, 2e-6, mb.DT)
    vin = np.where((t > 0.3e-6) & (t < 1.3e-6), 0.005, 0.35)
    for trec in (20e-9, 60e-9):
        vout = mb.stage_run(vin, p, 1, trec)
        assert mb.fit_trec(t, vin, vout, p, 1, 1.3e-6, 0.35) == pytest.approx(trec, abs=mb.DT)
    assert mb.fit_trec(t, vin, mb.stage_run(vin, p, 1, 0.0), p, 1, 1.3e-6, 0.35) == 0.0


def test_stage_run_railed_shelf_holds():
    """A railed output opens the loop: Cg moves by (out - vg)/G, not by the input step."""
    p = _stage_params()
    t = np.arange(0, 2e-6, mb.DT)
    vin = np.where((t > 0.3e-6) & (t < 0.8e-6), 0.005, 0.35)
    y = mb.stage_run(vin, p, 1, 0.0)
    assert y[np.searchsorted(t, 0.7e-6)] == pytest.approx(p["LO1"], abs=2e-3)
    # after release: ~0.17 V over rest (Cg kept its charge), against the
    # clamp's 0.6 V had the loop stayed closed
    assert 0.35 + 0.1 < y[t > 0.8e-6].max() < 0.35 + 0.25


def test_trec_fit_rejects_stuck_output():
    p = _stage_params()
    t = np.arange(0, 2e-6, mb.DT)
    vin = np.full_like(t, 0.35)
    with pytest.raises(mb.BenchError):
        mb.fit_trec(t, vin, np.full_like(t, p["LO1"]), p, 1, 1.0e-6, 0.35)
