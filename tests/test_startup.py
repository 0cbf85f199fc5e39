"""The startup bench's read-out: start times, the window, the held state.

The deck's own .control section runs in ngspice on stand-ins: pw_bias's
sinks are current sources with a known start, the loads resistors.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "startup.sp"

# stand-ins; ton: the sinks reach nominal (10 ns edge), tleave: they drop to 0,
# held: the share of nominal they carry before ton
STAND_INS = """
.param vdd=1.2
.subckt pw_bias VDD VSS IBD IB1 IB2 IBC VCT VREF ton=1u tleave=1 held=0
RAP ap VSS 1meg
RVI vcti VSS 1meg
RGP vgp VSS 1meg
RGN vgn VSS 1meg
RNS ns VSS 1meg
RSU su VSS 1meg
RCP cp VSS 1meg
RCA ca VSS 1meg
RCX cx VSS 1meg
RGO vgo VSS 1meg
RGR ngr VSS 1meg
RCT VCT VSS 1meg
RRF VREF VSS 1meg
RDD VDD VSS 1meg
IOD IBD VSS PWL(0 {held*0.5u} {ton} {held*0.5u} {ton+10n} 0.5u {tleave} 0.5u {tleave+10n} 0)
IO1 IB1 VSS PWL(0 {held*1u} {ton} {held*1u} {ton+10n} 1u {tleave} 1u {tleave+10n} 0)
IO2 IB2 VSS PWL(0 {held*1u} {ton} {held*1u} {ton+10n} 1u {tleave} 1u {tleave+10n} 0)
IOC IBC VSS PWL(0 {held*0.5u} {ton} {held*0.5u} {ton+10n} 0.5u {tleave} 0.5u {tleave+10n} 0)
.ends pw_bias
.subckt pw_det RFP RFN VCT DET IBD VDD VSS
RD IBD VDD 100k
RT DET VSS 1meg
.ends pw_det
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
R d s 100k
.ends sg13_lv_pmos
"""


def run_deck(tmp_path, **copies):
    """Run the bench's deck on the stand-ins; copies: s, r, k -> params."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            continue
        m = re.match(r"(XB([SRK]) .* pw_bias)\s*$", line)
        if m and m.group(2).lower() in copies:
            line = m.group(1) + " " + copies[m.group(2).lower()]
        body.append(line)
    deck = tmp_path / "startup_standin.sp"
    deck.write_text(lines[0] + "\n" + STAND_INS + "\n".join(body) + "\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    assert not re.search(r"error", p.stdout + p.stderr, re.I), p.stdout + p.stderr
    figures = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, p.stdout


def test_known_starts(tmp_path):
    f, _ = run_deck(tmp_path, s="ton=2u", r="ton=3u", k="ton=0.5u")
    assert f["start_ok"] == 1
    # in the window from 2u + 7 ns (0.35 of 0.5 uA), from release at 0.1 us
    assert f["t_start_s_us"] == pytest.approx(1.907, abs=0.01)
    assert f["t_start_r_us"] == pytest.approx(2.907, abs=0.01)
    assert f["t_stuck_us"] == pytest.approx(0.407, abs=0.01)
    assert f["held_pct"] < 0.01


def test_late_start_fails(tmp_path):
    f, out = run_deck(tmp_path, k="ton=21u")
    assert "copy k: start later than 20 us after release" in out
    assert f["t_stuck_us"] == pytest.approx(20.907, abs=0.01)
    assert f["start_ok"] == 0


def test_start_after_25_us_read_from_the_long_run(tmp_path):
    f, out = run_deck(tmp_path, k="ton=200u")
    assert "t_stuck_us" not in f
    m = re.search(r"copy k: in the window from (\S+) us on \(long run", out)
    assert m and float(m.group(1)) == pytest.approx(199.9, abs=1.0)
    assert f["start_ok"] == 0


def test_no_start_gives_no_time(tmp_path):
    f, out = run_deck(tmp_path, k="ton=1")
    assert "t_stuck_us" not in f
    assert "copy k: currents not all in the window at 25 us" in out
    assert "copy k: not in the window at 4 ms either (long run)" in out
    assert f["start_ok"] == 0


def test_leaving_the_window_in_the_long_run_fails(tmp_path):
    f, out = run_deck(tmp_path, k="tleave=1m")
    assert f["t_stuck_us"] == pytest.approx(0.907, abs=0.01)
    assert "copy k: a current outside the window between 25 us and 4 ms" in out
    assert f["start_ok"] == 0


def test_copy_not_held_fails(tmp_path):
    # garbled hold: K's sinks already at 80 % before release
    f, out = run_deck(tmp_path, k="held=0.8")
    assert f["held_pct"] == pytest.approx(80, abs=0.5)
    assert "copy k: not held in its stuck state" in out
    assert f["start_ok"] == 0
