"""Antenna check: the kit's KLayout antenna deck on a drawn block.

    python3 -m puffwake.antenna GDS --top CELL --work DIR

signoff runs no antenna rules; this is the project's own check in its place.
It runs the kit's deck (rule_decks/antenna.drc) on one thread, reads the
report and the deck's log, prints the items of each rule and
`antenna_violations = N`, and exits 1 unless N is 0. A report that is
missing, garbled, for another cell or without the deck's rules is an error.
"""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
# rules that the deck must report, met or not (IHP SG13G2 rules, section 7.1)
RULES = ("Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.b_Metal5", "Ant.d_Via1",
         "Ant.g", "Ant.h", "Ant.i")


class ReportError(Exception):
    """The deck's report or log can't be read as a finished run."""


def read_report(path, top):
    """{rule: items} from a KLayout report database of the antenna deck."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        raise ReportError(f"{path}: not a report database ({e})") from e
    if root.tag != "report-database":
        raise ReportError(f"{path}: root is <{root.tag}>, not <report-database>")
    cell = root.findtext("top-cell")
    if cell != top:
        raise ReportError(f"{path}: top cell {cell!r}, expected {top!r}")
    cats = root.find("categories")
    if cats is None:
        raise ReportError(f"{path}: no categories")
    counts = {}
    for c in cats.findall("category"):
        name = c.findtext("name")
        if not name:
            raise ReportError(f"{path}: a category without a name")
        counts[name.strip("'")] = 0
    missing = [r for r in RULES if r not in counts]
    if missing:
        raise ReportError(f"{path}: rules not reported: {', '.join(missing)}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip("'")
        if cat not in counts:
            raise ReportError(f"{path}: an item of unknown rule {cat!r}")
        counts[cat] += 1
    return counts


def read_log(path):
    """The polygon count that the deck logged; an error if it did not finish."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ReportError(f"{path}: no log ({e})") from e
    m = re.search(r"Total no\. of polygons in the design is (\d+)", text)
    if not m:
        raise ReportError(f"{path}: the deck logged no polygon count")
    if int(m.group(1)) == 0:
        raise ReportError(f"{path}: the deck read no polygons")
    if "Ant.i" not in text:
        raise ReportError(f"{path}: the deck stopped before its last rule")
    return int(m.group(1))


def run(gds, top, work):
    """Run the deck; return (polygons, {rule: items})."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ReportError("PDK_ROOT is not set")
    deck = Path(pdk) / DECK
    if not deck.is_file():
        raise ReportError(f"no antenna deck at {deck}")
    if not Path(gds).is_file():
        raise ReportError(f"no layout at {gds}")
    work = Path(work).resolve()
    gds = Path(gds).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rep, log = work / f"{top}_antenna.lyrdb", work / f"{top}_antenna.log"
    for f in (rep, log):
        if f.exists():
            f.unlink()
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
           "-rd", f"report={rep}", "-rd", f"log={log}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        raise ReportError(f"klayout exited {p.returncode}: {p.stderr.strip()[-400:]}")
    return read_log(log), read_report(rep, top)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", required=True)
    ap.add_argument("--work", required=True)
    a = ap.parse_args(argv)
    try:
        polys, counts = run(a.gds, a.top, a.work)
    except (ReportError, subprocess.TimeoutExpired) as e:
        print(f"antenna: {e}", file=sys.stderr)
        return 2
    n = sum(counts.values())
    print(f"antenna: {a.top} ({a.gds}), {polys} polygons, {len(counts)} rules of the kit's deck")
    for rule, k in counts.items():
        if k:
            print(f"  {rule}: {k}")
    print(f"antenna_violations = {n}")
    return 0 if n == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
