"""Model bench: report readers and parameter fits."""
import math
from pathlib import Path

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
    """Critically damped pair: y = 1 - (1 + w0 t) exp(-w0 t), stepped in the deviation from u = 1."""
    f0, dt = 10e6, 2.5e-9
    c = mb.pole_pair(f0, 0.5, dt)
    y = yd = 0.0
    w0 = 2 * math.pi * f0
    for k in range(1, 41):
        e = y - 1.0
        y, yd = 1.0 + c["A11"] * e + c["A12"] * yd, c["A21"] * e + c["A22"] * yd
        t = k * dt
        assert y == pytest.approx(1 - (1 + w0 * t) * math.exp(-w0 * t), abs=1e-9)


def test_pole_pair_settled_exactly():
    """A stage at its target stays there to the bit, whatever the rounding of A."""
    c = mb.pole_pair(56e6, 0.2)
    for u in (0.014115900000000001, 0.35, 1.1936):
        e = u - u
        assert u + c["A11"] * e + c["A12"] * 0.0 == u
        assert c["A21"] * e + c["A22"] * 0.0 == 0.0


def test_k_step():
    assert mb.k_step(2.5e-9, 2.5e-9) == pytest.approx(1 - math.exp(-1), rel=1e-15)
    assert mb.k_step(1.0, 2.5e-9) == pytest.approx(2.5e-9, rel=1e-8)
    with pytest.raises(mb.BenchError):
        mb.k_step(0.0)


# ---------------------------------------------------------------- the model's report

def _report(levels=mb.ROW_LEVELS, own=25, drop=None):
    lines = ["amp_mv 320.400"]
    for o in ("rise", "fall"):
        for lv in levels:
            e = 1 if (o, lv) == ("rise", -35.0) else 2 if (o, lv) == ("fall", -15.0) else 0
            lines.append(f"level {lv:.1f} order {o} frames {own + 5} own {own} errors {e} "
                         f"biterr {3 * e} bits {16 * own}")
    lines += ["lead -10.0 before -25.0 gap_ns 5000.0 errors 1 biterr 16",
              "recovery -10.0 -40.0 gap_ns 5000.0 pairs 10 errors_lead 0 errors_weak 2",
              "ber -45.0 frames 188 errors 3 biterr 50 bits 3008",
              "stray_wakes 1", "done"]
    return "\n".join(x for x in lines if x != drop) + "\n"


def test_read_model_known():
    c = mb.read_model(_report())
    assert c.amp_mv == 320.4
    assert mb.addr_errors(c) == 5                      # 1 + 2 in levels, 1 lead, 1 stray
    assert mb.rec_errors(c) == 2
    assert mb.ber(c) == pytest.approx((50 / 3008, 3 / 188))


def test_read_model_rejects():
    with pytest.raises(mb.BenchError):
        mb.read_model(_report(drop="stray_wakes 1"))
    c = mb.read_model(_report(levels=mb.ROW_LEVELS[:-1]))
    with pytest.raises(mb.BenchError):
        mb.addr_errors(c)                              # a level missing
    with pytest.raises(mb.BenchError):
        mb.addr_errors(mb.read_model(_report(own=24)))  # 48 own frames a level
    c = mb.read_model(_report(drop="ber -45.0 frames 188 errors 3 biterr 50 bits 3008"))
    with pytest.raises(mb.BenchError):
        mb.ber(c)
    c = mb.read_model(_report(drop="recovery -10.0 -40.0 gap_ns 5000.0 pairs 10 errors_lead 0 errors_weak 2"))
    with pytest.raises(mb.BenchError):
        mb.rec_errors(c)


def test_addr_errors_needs_both_orders():
    text = "\n".join(l for l in _report().splitlines() if "order fall" not in l)
    with pytest.raises(mb.BenchError):
        mb.addr_errors(mb.read_model(text))


def test_amp_err_both_orders():
    assert mb.amp_err_pct(320.0, 400.0) == pytest.approx(20.0)
    assert mb.amp_err_pct(480.0, 400.0) == pytest.approx(20.0)
    assert mb.amp_err_pct(400.0, 200.0) == pytest.approx(100.0)   # a factor of 2
    with pytest.raises(mb.BenchError):
        mb.amp_err_pct(300.0, 0.0)


# ---------------------------------------------------------------- stages and their recovery

def _stage_params():
    p = {"G1": 9.9, "KG1": mb.k_step(2.5e-6), "LO1": 0.014, "HI1": 1.16, "VCLP1": 0.6,
         "VCLN1": -0.24, "SRR1": 19e6, "SRF1": -47e6, "BR1": 1 / 9.9, "DT": mb.DT}
    p.update({f"{k}_1": v for k, v in mb.pole_pair(12e6, 0.5).items()})
    return p


def _clip(t, t_on, t_off):
    return np.where((t > t_on) & (t < t_off), 0.005, 0.35)


def test_nrec_fit_known():
    """A stage run with a known hold is fitted back; none gives zero."""
    p = _stage_params()
    t = mb.DT * np.arange(800)
    vin = _clip(t, 0.3e-6, 1.3e-6)
    for n in (8, 24):
        target = mb.cross_time(t, mb.stage_run(vin, p, 1, n), 0.35, 1.3e-6)
        assert mb.fit_nrec(t, vin, target, p, 1, 1.3e-6, 0.35) == n
    target = mb.cross_time(t, mb.stage_run(vin, p, 1, 0), 0.35, 1.3e-6)
    assert mb.fit_nrec(t, vin, target, p, 1, 1.3e-6, 0.35) == 0


def test_hold_starts_on_release():
    """The hold counts from the target's release, not while the target sits on the rail."""
    p = _stage_params()
    t = mb.DT * np.arange(800)
    short, long_ = _clip(t, 0.3e-6, 0.6e-6), _clip(t, 0.3e-6, 1.2e-6)
    d_short = (mb.cross_time(t, mb.stage_run(short, p, 1, 20), 0.35, 0.6e-6)
               - mb.cross_time(t, mb.stage_run(short, p, 1, 0), 0.35, 0.6e-6))
    d_long = (mb.cross_time(t, mb.stage_run(long_, p, 1, 20), 0.35, 1.2e-6)
              - mb.cross_time(t, mb.stage_run(long_, p, 1, 0), 0.35, 1.2e-6))
    assert d_short == pytest.approx(20 * mb.DT, abs=1e-15)
    assert d_long == pytest.approx(20 * mb.DT, abs=1e-15)


def test_stage_run_railed_shelf_holds():
    """A railed output opens the loop: Cg moves by (out - vg)/G, not by the input step."""
    p = _stage_params()
    t = mb.DT * np.arange(800)
    vin = _clip(t, 0.3e-6, 0.8e-6)
    y = mb.stage_run(vin, p, 1, 0)
    assert y[np.searchsorted(t, 0.7e-6)] == pytest.approx(p["LO1"], abs=2e-3)
    # after release: (G - 1) x Cg's drift, BR (LO - rest) x 0.5 us / Rg Cg
    # = 9 x 6.8 mV = 61 mV over rest, against the clamp's 0.6 V had the
    # loop stayed closed
    assert 0.35 + 0.045 < y[t > 0.8e-6].max() < 0.35 + 0.07


def test_nrec_fit_rejects_stuck_output():
    p = _stage_params()
    t = mb.DT * np.arange(800)
    vin = _clip(t, 0.3e-6, 1.3e-6)
    with pytest.raises(mb.BenchError):
        mb.fit_nrec(t, vin, 1.9e-6, p, 1, 1.3e-6, 0.35)   # later than 100 steps can give


# ---------------------------------------------------------------- the parameter package

def _package():
    return {"A11_1": 0.8686494790000001, "GX": 6.8531235, "UT": 0.025864925812345678,
            "NREC1": 21, "SEED": 3, "DT": mb.DT, "RB_N": 3, "RB_D0": -0.4, "RB_DD": 0.4,
            "RB_I": [-1.2345678901234567e-9, 0.0, 3.3e-6]}


def test_params_round_trip_exact(tmp_path):
    p = _package()
    mb.write_params(p, tmp_path / "p.sv", "tt")
    q = mb.read_params(tmp_path / "p.sv")
    assert q == p and isinstance(q["NREC1"], int) and isinstance(q["GX"], float)


def test_params_rejects(tmp_path):
    p = _package() | {"GX": float("nan")}
    with pytest.raises(mb.BenchError):
        mb.write_params(p, tmp_path / "p.sv", "tt")
    with pytest.raises(mb.BenchError):
        mb.write_params(_package() | {"RB_N": 4}, tmp_path / "p.sv", "tt")
    mb.write_params(_package(), tmp_path / "p.sv", "tt")
    text = (tmp_path / "p.sv").read_text()
    for bad in (text.replace("localparam real GX = 6.8531235;", "localparam real GX = 6.85 31;"),
                text.replace("            1: return 0.0;\n", ""),
                text + "garbage\n",
                text.replace("    localparam real DT = 2.5e-09;\n", "")):
        (tmp_path / "b.sv").write_text(bad)
        with pytest.raises(mb.BenchError):
            mb.read_params(tmp_path / "b.sv")
    with pytest.raises(mb.BenchError):
        mb.read_params(tmp_path / "none.sv")


def test_perturb_known():
    p = _package()
    q = mb.perturb(p, 1e-7)
    assert q["GX"] == p["GX"] * (1 + 1e-7) and q["GX"] != p["GX"]
    assert q["RB_I"][2] == p["RB_I"][2] * (1 + 1e-7)
    assert q["DT"] == p["DT"] and q["NREC1"] == 21 and q["SEED"] == 3 and q["RB_N"] == 3


# ---------------------------------------------------------------- the replay check

def _replay_case():
    p = _stage_params()
    p.update({k[:-1] + "2": v for k, v in p.items() if k[-1] == "1" and k[0] != "A"})
    p.update({f"{k}_2": v for k, v in mb.pole_pair(12e6, 0.5).items()})
    p.update({"NREC1": 20, "NREC2": 20, "DET0": 0.35, "VREF": 0.35, "VOS2": 0.0})
    t = mb.DT * np.arange(800)
    u = _clip(t, 0.3e-6, 1.3e-6)
    r = mb.Replay(t, u, u, u, u, u, np.full_like(t, 0.40))
    y = mb.stage_run(u, p, 1, 20)
    return p, r, np.column_stack([y, y, np.full_like(t, 0.38)])


def test_check_replay_known():
    p, r, sv = _replay_case()
    c = mb.check_replay(r, sv, p, 1.3e-6)
    assert c.sv_ns == c.fit_ns
    assert c.p2_tr_mv == pytest.approx(50.0) and c.p2_model_mv == pytest.approx(30.0)
    # one step late passes, two fail
    i = int(np.nonzero((r.grid > 1.3e-6) & (sv[:, 0] > 0.35))[0][0])
    late = sv.copy()
    late[i, 0] = 0.30
    assert mb.check_replay(r, late, p, 1.3e-6).sv_ns[0] == pytest.approx(c.fit_ns[0] + 2.5)
    late[i + 1, 0] = 0.30
    with pytest.raises(mb.BenchError):
        mb.check_replay(r, late, p, 1.3e-6)


def test_read_replay_garbled(tmp_path):
    f = tmp_path / "replay_out.txt"
    f.write_text("0.1 0.2 0.3\n0.1 0.2\n")
    with pytest.raises(mb.BenchError):
        mb.read_replay(f, 2)
    f.write_text("0.1 0.2 0.3\n0.1 0.2 nan\n")
    with pytest.raises(mb.BenchError):
        mb.read_replay(f, 2)
    f.write_text("0.1 0.2 0.3\n")
    with pytest.raises(mb.BenchError):
        mb.read_replay(f, 2)
    with pytest.raises(mb.BenchError):
        mb.read_replay(tmp_path / "none.txt", 2)


# ---------------------------------------------------------------- the model in Icarus

PARAMS_TT = Path(__file__).parent / "cases" / "model" / "pw_params_tt.sv"
SHORT = ["own=3", "other=1", "lo=-40", "hi=-10", "lstep=30", "orders=2", "rec_ns=14000",
         "rec_pairs=1", "ber_frames=2", "ber_dbm=-45", "amp=0", "seed=3"]


def test_perturbation_keeps_the_counts(tmp_path):
    """A few frames (both orders, a 30 dB fall, a recovery pair, BER) on the
    committed tt package, as written and with every real moved by 1e-7."""
    p = mb.read_params(PARAMS_TT)
    moved = tmp_path / "moved.sv"
    mb.write_params(mb.perturb(p, 1e-7), moved, "tt", ", moved by 1e-7")
    assert mb.read_params(moved)["GX"] != p["GX"]
    runs = []
    for name, params in (("written", PARAMS_TT), ("moved", moved)):
        out = mb.simulate(tmp_path / name, params, SHORT)
        c = mb.read_model(out)
        assert [x[0] for x in c.levels] == [-40.0, -10.0, -10.0, -40.0]
        assert len(c.leads) == 1 and c.leads[0][2] == 14000.0 and c.recovery and c.ber
        runs.append([l for l in out.splitlines() if not l.startswith(("VCD", "$finish"))
                     and "finish called" not in l])
    assert runs[0] == runs[1]


def test_sv_stages_equal_their_mirror(tmp_path):
    """The SV stages on the written package, on a clipped DET, equal stage_run to the bit."""
    p = mb.read_params(PARAMS_TT)
    t = np.arange(0, 1.5e-6, 1e-9)
    det = np.where((t > 0.85e-6) & (t < 1.05e-6), p["DET_FLOOR"], p["DET0"])
    p2 = np.where((t > 0.85e-6) & (t < 1.05e-6), p["VREF"] - 0.3, p["VREF"] + 0.05)
    w = np.column_stack([t, det, t, det, t, p2, t, p2])
    c = mb.replay(tmp_path, PARAMS_TT, p, w, *mb.RF_WINDOW, mb.RF_RELEASE)
    assert c.sv_ns == c.fit_ns
    r = mb.replay_inputs(w, p, *mb.RF_WINDOW)
    sv = mb.read_replay(tmp_path / "replay_out.txt", len(r.grid))
    assert np.array_equal(sv[:, 0], mb.stage_run(r.u1, p, 1, p["NREC1"]))
    assert np.array_equal(sv[:, 1], mb.stage_run(r.u2, p, 2, p["NREC2"]))


# ---------------------------------------------------------------- the cmpn deck's device names

CASES = Path(__file__).parent / "cases" / "model"
ROOT = Path(__file__).parent.parent


def test_cmp_devices_schematic():
    d = mb.cmp_devices((ROOT / "spice" / "pw_cmp.spice").read_text())
    assert d == {"gp": ["xm1"], "gn": ["xm2"], "rc": ["xrip", "xrin"]}


def test_cmp_devices_extracted():
    d = mb.cmp_devices((CASES / "cmp_extracted.spice").read_text())
    assert d == {"gp": ["x2", "x10"], "gn": ["x1", "x9"], "rc": ["x0", "x18", "x19"]}


def test_cmpn_deck_filled():
    text = mb.cmpn_deck((ROOT / "benches" / "model" / "cmpn.sp").read_text(),
                        (CASES / "cmp_extracted.spice").read_text())
    assert "{" not in text.split(".control", 1)[1].replace("{vdd}", "")
    assert "let ip1 = abs(@n.xcmp.x2.nsg13_lv_pmos[ids]) + abs(@n.xcmp.x10.nsg13_lv_pmos[ids])" in text
    assert 'let s_rc = "onoise_n.xcmp.x0.nr1"^2 + "onoise_n.xcmp.x18.nr1"^2 + "onoise_n.xcmp.x19.nr1"^2' in text


@pytest.mark.parametrize("netlist", [
    ".subckt pw_core A B\n.ends\n",                                         # no comparator
    ".subckt pw_cmp INP INN\nX1 p gp tail VDD sg13_lv_pmos\n.ends\n",       # no GN device, no RC
])
def test_cmp_devices_missing(netlist):
    with pytest.raises(mb.BenchError):
        mb.cmp_devices(netlist)
