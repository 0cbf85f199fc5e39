"""The correlator's benches in Icarus."""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pw_corr.sv"
# bench: the figures it must print
BENCHES = {
    ROOT / "tb" / "pw_corr_tb.sv": ("failures",),
    ROOT / "tb" / "pw_corr_reset_tb.sv": ("failures", "reset_unknown"),
}
TIMEOUT_S = 900


class BenchError(RuntimeError):
    pass


def bench(workdir: Path, tb: Path, names: tuple[str, ...], rtl: Path = RTL) -> dict[str, int]:
    """Compile and run one bench; its figures, each printed once."""
    vvp = workdir / (tb.stem + ".vvp")
    c = subprocess.run(["iverilog", "-g2012", "-I", str(tb.parent), "-o", str(vvp), str(rtl), str(tb)],
                       capture_output=True, text=True, timeout=TIMEOUT_S)
    if c.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed on {tb.name}:\n{c.stdout}{c.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                       timeout=TIMEOUT_S, cwd=workdir)
    out = r.stdout
    for ln in out.splitlines():
        if ln.startswith(("case ", "FAIL ")):
            print(ln)
    figures = {}
    for name in names:
        m = re.findall(rf"^{name} = (\d+)\s*$", out, flags=re.M)
        if len(m) != 1:
            raise BenchError(f"{tb.name} did not print one '{name} =' line "
                             f"(exit {r.returncode}):\n{out[-2000:]}{r.stderr[-2000:]}")
        figures[name] = int(m[0])
    if r.returncode != 0:
        raise BenchError(f"vvp exit {r.returncode} on {tb.name}:\n{r.stderr[-2000:]}")
    return figures


def run(workdir: Path, rtl: Path = RTL) -> int:
    total: dict[str, int] = {}
    try:
        for tb, names in BENCHES.items():
            for k, v in bench(workdir, tb, names, rtl).items():
                total[k] = total.get(k, 0) + v
    except BenchError as e:
        print(f"corrbench: {e}", file=sys.stderr)
        return 2
    for k in ("failures", "reset_unknown"):
        if k not in total:
            print(f"corrbench: no bench gave {k}", file=sys.stderr)
            return 2
        print(f"{k} = {total[k]}")
    return 0


def main() -> int:
    d = os.environ.get("SIGNOFF_DIR")
    try:
        if d:
            return run(Path(d))
        with tempfile.TemporaryDirectory(prefix="corrbench.") as t:
            return run(Path(t))
    except (OSError, subprocess.TimeoutExpired) as e:
        print(f"corrbench: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
