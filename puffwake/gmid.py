"""gm/ID tables of the kit's sg13_lv devices, from ngspice DC sweeps.

For each device and gate length the deck sweeps VGS at a fixed |VDS| (half
the supply) and VSB = 0 on a W = 10 um, one-finger device, and records per
point:  gm/ID (1/V), ID/W (A/m), gm/gds, fT = gm / (2 pi Cgg) (Hz) and
Cgg/W (F/m).  The table is a CSV that the sizing reads by (gm/ID, L).

    python3 -m puffwake.gmid [--corner tt|ss|ff] [--out data/gmid]

The models are the kit's own (cornerMOSlv.lib under $PDK_ROOT); ngspice runs
on one thread in a temporary folder of its own.
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# Corner settings of the specification (process, VDD, temperature).
CORNERS = {"tt": ("mos_tt", 1.20, 27.0),
           "ss": ("mos_ss", 1.08, -20.0),
           "ff": ("mos_ff", 1.32, 85.0)}
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0, 4.0]
W_UM = 10.0
DEVICES = ("nmos", "pmos")


def kit_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's models can't be found")
    p = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (p / "models" / "cornerMOSlv.lib").is_file():
        raise RuntimeError(f"no cornerMOSlv.lib under {p}/models")
    return p


def deck(dev: str, lib: str, vdd: float, temp: float, l_um: float, kit: Path) -> str:
    sign = 1.0 if dev == "nmos" else -1.0
    inst = f"n.xm.nsg13_lv_{dev}"
    vds = sign * vdd / 2
    return f"""gmid sweep sg13_lv_{dev} L={l_um}u
.lib {kit}/models/cornerMOSlv.lib {lib}
.temp {temp}
.option numdgt=8
VD d 0 {vds}
VG g 0 0
XM d g 0 0 sg13_lv_{dev} w={W_UM}u l={l_um}u ng=1
.save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg] v(g)
.control
set num_threads=1
dc VG 0 {sign * vdd} {sign * 0.005}
wrdata out.txt v(g) @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg]
.endc
.end
"""


def spiceinit(kit: Path) -> str:
    osdi = kit / "osdi"
    return "\n".join(["set ng_nomodcheck", "set num_threads=1"] +
                     [f"osdi {osdi / n}" for n in
                      ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n"


def sweep(dev: str, corner: str, l_um: float, kit: Path) -> list[dict]:
    lib, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory(prefix="gmid.") as tmp:
        t = Path(tmp)
        (t / ".spiceinit").write_text(spiceinit(kit))
        (t / "run.sp").write_text(deck(dev, lib, vdd, temp, l_um, kit))
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=t, capture_output=True,
                           text=True, timeout=600)
        out = t / "out.txt"
        if r.returncode != 0 or not out.is_file():
            raise RuntimeError(f"ngspice failed on {dev} L={l_um}u at {corner}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
        rows = []
        for line in out.read_text().split("\n"):
            f = line.split()
            if not f:
                continue
            # wrdata writes (scale, value) pairs for each vector
            vals = [float(x) for x in f]
            vgs, ids, gm, gds, cgg = vals[1], vals[3], vals[5], vals[7], vals[9]
            ids, vgs = abs(ids), abs(vgs)
            if ids <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
                continue
            rows.append({"dev": dev, "corner": corner, "l_um": l_um, "vgs": round(vgs, 4),
                         "gm_id": gm / ids, "id_w": ids / (W_UM * 1e-6),
                         "gm_gds": gm / gds, "ft_hz": gm / (2 * math.pi * cgg),
                         "cgg_w": cgg / (W_UM * 1e-6)})
        if not rows:
            raise RuntimeError(f"no usable points for {dev} L={l_um}u at {corner}")
        return rows


def lookup(table: list[dict], dev: str, l_um: float, gm_id: float) -> dict:
    """The row of device dev at length l_um nearest to the wanted gm/ID (weak
    to moderate inversion side, where gm/ID falls with VGS)."""
    rows = [r for r in table if r["dev"] == dev and abs(r["l_um"] - l_um) < 1e-9]
    if not rows:
        raise KeyError(f"no rows for {dev} at L = {l_um} um")
    return min(rows, key=lambda r: abs(r["gm_id"] - gm_id))


def read(path: str | Path) -> list[dict]:
    with open(path) as f:
        rd = csv.DictReader(line for line in f if not line.startswith("#"))
        return [{k: (v if k in ("dev", "corner") else float(v)) for k, v in r.items()} for r in rd]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m puffwake.gmid", description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--out", default="data/gmid")
    a = ap.parse_args(argv)
    try:
        kit = kit_models()
        rows = [r for dev in DEVICES for l in LENGTHS_UM for r in sweep(dev, a.corner, l, kit)]
    except (RuntimeError, subprocess.TimeoutExpired) as e:
        print(f"gmid: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    dest = out / f"sg13_lv_{a.corner}.csv"
    lib, vdd, temp = CORNERS[a.corner]
    with open(dest, "w", newline="") as f:
        f.write(f"# generated by: python3 -m puffwake.gmid --corner {a.corner} --out {a.out}\n")
        f.write(f"# kit cornerMOSlv.lib {lib}, |VDS| = {vdd / 2} V, VSB = 0, T = {temp} C, W = {W_UM} um, ng = 1\n")
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v) for k, v in r.items()})
    print(f"wrote {dest}: {len(rows)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
