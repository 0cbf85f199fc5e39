"""The correlator's bench (signoff bench `corr`): compiles rtl/pw_corr.sv with
the SystemVerilog bench tb/pw_corr_tb.sv in Icarus, runs it, and prints the
bench's case lines and its `failures = N`.

    python3 -m puffwake.corrbench

It works in $SIGNOFF_DIR when signoff runs it (else a temporary folder), and
exits non-zero when the bench can't be built or run, or prints no
`failures =` line: a bench that did not run never reads as a pass.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "pw_corr.sv", ROOT / "tb" / "pw_corr_tb.sv"]
TIMEOUT_S = 900


def run(workdir: Path) -> int:
    vvp = workdir / "pw_corr_tb.vvp"
    c = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)],
                       capture_output=True, text=True, timeout=TIMEOUT_S)
    if c.returncode != 0 or not vvp.is_file():
        print(f"corrbench: iverilog failed:\n{c.stdout}{c.stderr}", file=sys.stderr)
        return 2
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                       timeout=TIMEOUT_S, cwd=workdir)
    out = r.stdout
    lines = [ln for ln in out.splitlines() if ln.startswith(("case ", "FAIL "))]
    for ln in lines:
        print(ln)
    m = re.findall(r"^failures = (\d+)\s*$", out, flags=re.M)
    if r.returncode != 0 or len(m) != 1:
        print(f"corrbench: the bench did not finish with one 'failures =' line "
              f"(exit {r.returncode}):\n{out[-2000:]}{r.stderr[-2000:]}", file=sys.stderr)
        return 2
    print(f"failures = {m[0]}")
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
