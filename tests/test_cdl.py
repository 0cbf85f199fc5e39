"""CDL writer: the kit's rppd value, the macro's netlist, errors."""
from pathlib import Path

import pytest

from puffwake import cdl

ROOT = Path(__file__).parent.parent


def test_rppd_value_is_the_kits():
    # the kit's own CDL: l=20u w=1u -> 5.239K
    assert cdl.rppd_ohm(1.0, 20.0) == pytest.approx(5239, abs=1)


def test_cmim_value_near_the_kits():
    # the kit's LVS reader's example: w=l=6.99u -> 74.620f
    assert cdl.cmim_f(6.99, 6.99) == pytest.approx(74.62e-15, rel=0.01)


def test_pw_rx_netlist():
    text = cdl.cdl(ROOT / "spice" / "pw_rx.spice", "pw_rx", "test")
    subs = [ln.split()[1] for ln in text.splitlines() if ln.startswith(".SUBCKT")]
    assert subs[-1] == "pw_rx" and set(subs) >= {"pw_core", "pw_cmp", "pw_bias", "pw_det", "pw_ota"}
    assert "*.PININFO RFP:I RFN:I VCT:O CLK:I DOUT:O VDD:B VSS:B" in text
    # every device line of the sources is in it, once
    src = []
    for f in ("pw_rx", "pw_core", "pw_cmp", "pw_bias", "pw_det", "pw_ota", "pw_bbamp"):
        src += [ln for ln in (ROOT / "spice" / f"{f}.spice").read_text().splitlines()
                if ln and ln[0] in "xX"]
    out = [ln for ln in text.splitlines() if ln and ln[0] in "MRCDX"]
    assert len(out) == len(src)
    assert "XRIP" not in text and "RRIP INP GP" in text


def test_unknown_device(tmp_path):
    p = tmp_path / "a.spice"
    p.write_text(".subckt a X Y\nXQ X Y foo w=1u\n.ends\n")
    with pytest.raises(cdl.CdlError):
        cdl.cdl(p, "a", "test")


def test_missing_include(tmp_path):
    p = tmp_path / "a.spice"
    p.write_text(".include nothere.spice\n.subckt a X\n.ends\n")
    with pytest.raises(cdl.CdlError):
        cdl.cdl(p, "a", "test")


def test_number_garbled():
    with pytest.raises(cdl.CdlError):
        cdl.number("2uu")
