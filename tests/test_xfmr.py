"""The transformer solver against the specification's known answers and errors."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from puffwake import xfmr

HERE = Path(__file__).parent
ROOT = HERE.parent
PAPER = json.loads((HERE / "fixtures" / "beyond_the_smith_chart.json").read_text())["cases"]
CASES = json.loads((HERE / "cases" / "xfmr_cases.json").read_text())


def cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "puffwake.xfmr", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("case", PAPER, ids=[c["name"] for c in PAPER])
def test_known_answers_cli_json(case):
    r = cli("solve", "--f", str(case["f"]), "--k", str(case["k"]), "--zs", case["zs"],
            "--zl", case["zl"], "--json")
    assert r.returncode == 0, r.stderr
    roots = json.loads(r.stdout)["roots"]
    assert len(roots) == 2
    assert roots[0]["l1_h"] < roots[1]["l1_h"]
    for want, got in zip(case["roots"], roots):
        for key, v in want.items():
            if key.startswith("q_"):
                assert round(got[key], 2) == pytest.approx(v, abs=1e-9), key
            else:
                assert got[key] == pytest.approx(v, rel=0.01), key


@pytest.mark.parametrize("case", CASES["solvable"], ids=[c["name"] for c in CASES["solvable"]])
@pytest.mark.parametrize("coil_q", [None, 10.0, 20.0])
def test_network_presents_conjugate(case, coil_q):
    zs, zl = xfmr.parse_z(case["zs"]), xfmr.parse_z(case["zl"])
    if coil_q and case.get("lossy") is False:
        with pytest.raises(xfmr.XfmrError, match="no real root"):
            xfmr.solve(case["f"], case["k"], zs, zl, coil_q)
        return
    sols = xfmr.solve(case["f"], case["k"], zs, zl, coil_q)
    assert sols
    for s in sols:
        z = xfmr.presented(case["f"], case["k"], zs, zl, s)
        assert abs(z - zs.conjugate()) <= 0.02 * abs(zs), (s, z)
        if coil_q:
            w = 2 * math.pi * case["f"]
            assert s.r1_ohm == pytest.approx(w * s.l1_h / coil_q, rel=1e-6)
            assert s.r2_ohm == pytest.approx(w * s.l2_h / coil_q, rel=1e-6)
            assert s.iterations >= 2


@pytest.mark.parametrize("case", CASES["equalisable"], ids=[c["name"] for c in CASES["equalisable"]])
@pytest.mark.parametrize("coil_q", [None, 10.0])
def test_equalised(case, coil_q):
    zs, zl = xfmr.parse_z(case["zs"]), xfmr.parse_z(case["zl"])
    s = xfmr.equalise(case["f"], case["k"], zs, zl, case["by"], coil_q)
    assert s.l1_h == pytest.approx(s.l2_h, rel=1e-6)
    if coil_q is None:
        # the paper's options A and B: L1 = L2 = 410 pH and 240 pH
        assert s.l1_h == pytest.approx(case["l_h"], rel=0.02)
    z = xfmr.presented(case["f"], case["k"], zs, zl, s)
    assert abs(z - zs.conjugate()) <= 0.02 * abs(zs)


def test_equalise_cli_json():
    r = cli("solve", "--f", "60e9", "--k", "0.8", "--zs", "100-300j", "--zl", "50-100j",
            "--equalise", "--json")
    assert r.returncode == 0, r.stderr
    (root,) = json.loads(r.stdout)["roots"]
    assert root["l1_h"] == pytest.approx(root["l2_h"], rel=1e-6)
    assert root["equalised_by"] == "load-c"


def test_finite_q_moves_the_inductors():
    zs, zl = 50 + 0j, 633 - 3119j
    ideal = xfmr.solve(2.45e9, 0.8, zs, zl)[0]
    lossy = xfmr.solve(2.45e9, 0.8, zs, zl, 10.0)[0]
    assert lossy.l2_h != pytest.approx(ideal.l2_h, rel=0.01)


@pytest.mark.parametrize("case", CASES["errors"], ids=[c["name"] for c in CASES["errors"]])
def test_errors_cli(case, tmp_path):
    r = cli("solve", *case["args"])
    assert r.returncode != 0
    assert r.stdout == ""
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and case["says"] in lines[0], r.stderr
    out = tmp_path / "pw_xfmr.spice"
    r = cli("netlist", *case["args"], "--out", str(out))
    assert r.returncode != 0 and r.stdout == ""
    assert not out.exists()


@pytest.mark.parametrize("zs,zl,says", [
    (0j, 50 - 100j, "non-positive resistance"),
    (50 + 0j, 50 - 10j, "no real root"),
    (50 + 20j, 50 + 100j, "inductive pair"),
])
def test_errors_library(zs, zl, says):
    with pytest.raises(xfmr.XfmrError, match=says):
        xfmr.solve(1e9, 0.8, zs, zl)


def test_garbled_library():
    with pytest.raises(xfmr.XfmrError, match="garbled"):
        xfmr.parse_z("1O0-3j")


def test_netlist_written_with_header(tmp_path):
    out = tmp_path / "x.spice"
    r = cli("netlist", "--f", "2.45e9", "--k", "0.8", "--zs", "50", "--zl", "633-3119j",
            "--coil-q", "10", "--out", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "Generated file" in text and "python3 -m puffwake.xfmr netlist" in text
    assert ".subckt pw_xfmr RFIN RFP RFN VCT" in text
    s = xfmr.solve(2.45e9, 0.8, 50 + 0j, 633 - 3119j, 10.0)[0]
    assert f"{s.l1_h:.6g}" in text


def test_s11_from_scikit_rf_is_matched():
    zs, zl = 100 - 300j, 50 - 100j
    s = xfmr.solve(60e9, 0.8, zs, zl)[0]
    ntw = xfmr.s11([60e9], 0.8, zs, lambda f: zl, s)
    assert ntw.s_db[0, 0, 0] < -60


def test_self_c_is_solved_as_part_of_the_load(tmp_path):
    zs, zl, c = 50 + 0j, 710.02 - 3295.8j, 10e-15
    zlc = xfmr.with_self_c(2.45e9, zl, c)
    assert 1 / zlc - 1 / zl == pytest.approx(1j * 2 * math.pi * 2.45e9 * c, rel=1e-9)
    plain = xfmr.solve(2.45e9, 0.8, zs, zl, 10.0)[0]
    s = xfmr.solve(2.45e9, 0.8, zs, zlc, 10.0)[0]
    # more C across the winding: a smaller secondary, still matched with it
    assert s.l2_h < 0.9 * plain.l2_h
    assert abs(xfmr.presented(2.45e9, 0.8, zs, zlc, s) - zs.conjugate()) <= 0.02 * abs(zs)
    out = tmp_path / "x.spice"
    r = cli("netlist", "--f", "2.45e9", "--k", "0.8", "--zs", "50", "--zl", "710.02-3295.8j",
            "--coil-q", "10", "--coil-c", "10e-15", "--out", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "CSELF RFP RFN 1e-14\n.ends pw_xfmr" in text
    assert f"L1  RFIN n1 {s.l1_h:.6g}" in text and "--coil-c 10e-15" in text


def test_self_c_negative_is_refused():
    r = cli("solve", "--f", "2.45e9", "--k", "0.8", "--zs", "50", "--zl", "710-3296j",
            "--coil-c", "-1e-15")
    assert r.returncode != 0 and r.stdout == ""
    assert "self-capacitance must be positive" in r.stderr


def test_committed_netlist_is_the_generators():
    # spice/pw_xfmr.spice is made by the command in its header (no self-C)
    text = (ROOT / "spice" / "pw_xfmr.spice").read_text()
    cmd = text.splitlines()[2].lstrip("* ").split()
    assert cmd[:3] == ["python3", "-m", "puffwake.xfmr"]
    a = xfmr._args(cmd[3:])
    s = xfmr.solve(a.f, a.k, xfmr.parse_z(a.zs), xfmr.parse_z(a.zl), a.coil_q)[a.root - 1]
    assert xfmr.netlist_text(a.f, a.k, s, " ".join(cmd)) == text
    assert "CSELF" not in text
