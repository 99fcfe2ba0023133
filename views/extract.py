"""Magic extraction with parasitic capacitance (no resistance) of a cell GDS, as an ngspice subckt
the characterisation can simulate in place of the schematic CDL.

    python views/extract.py --gds build/cells/X.gds --cell X --cdl build/cells/X.cdl --out X_pex.spice

Magic (kit magicrc) runs `extract all` + `ext2spice cthresh 0`; the flat result is wrapped in
`.subckt X <pins in the CDL's order>`. A cell without its own tie has floating wells: non-port nodes
used only as a pMOS bulk are tied to VDD and those used only as an nMOS bulk to VSS (the tap does
this in a row). Magic's "**FLOATING" remarks are dropped; capacitors (listed by Magic in an order that varies from
run to run) are sorted and renumbered, so the output is the same for the same GDS.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views.cellspec import ViewError  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC = os.environ.get("MAGIC", "magic")


def cdl_pins(cdl_text: str, cell: str) -> list:
    for line in cdl_text.splitlines():
        p = line.split()
        if len(p) > 1 and p[0].upper() == ".SUBCKT" and p[1] == cell:
            return p[2:]
    raise ViewError(f"no .SUBCKT {cell} in the CDL")


def wrap(flat: str, cell: str, pins: list) -> str:
    cards = []
    for line in flat.splitlines():
        s = line.split("**")[0].rstrip()
        if not s or s.startswith("*") or s.lower().startswith(".end"):
            continue
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:].strip()
        else:
            cards.append(s)
    bulk = {}
    other = set()
    for c in cards:
        t = c.split()
        if t[0][:1] in "Xx" and len(t) > 5 and t[5] in ("sg13_lv_pmos", "sg13_lv_nmos"):
            other.update(t[1:4])
            bulk.setdefault(t[4], set()).add("VDD" if t[5] == "sg13_lv_pmos" else "VSS")
    tie = {}
    for node, kinds in bulk.items():
        if node in pins or node in other:
            continue
        if len(kinds) != 1:
            raise ViewError(f"{cell}: well node {node} is the bulk of both nMOS and pMOS")
        tie[node] = kinds.pop()
    out = [f"* {cell}: Magic extraction (C only) wrapped by views/extract.py; wells tied: "
           + (", ".join(f"{k}->{v}" for k, v in sorted(tie.items())) or "none"),
           f".subckt {cell} " + " ".join(pins)]
    caps = []
    for c in cards:
        t = [tie.get(x, x) for x in c.split()]
        if t[0][:1] in "Cc" and len(t) == 4:
            caps.append((*sorted(t[1:3]), t[3]))
        else:
            out.append(" ".join(t))
    # Magic lists the same capacitors in a varying order: sort and renumber them
    out += [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(caps))]
    out.append(".ends")
    return "\n".join(out) + "\n"


def extract(gds, cell, cdl, out) -> Path:
    gds, cdl, out = Path(gds).resolve(), Path(cdl), Path(out)
    if shutil.which(MAGIC) is None:
        raise ViewError(f"{gds}:0: {cell}: magic not installed")
    pins = cdl_pins(cdl.read_text(), cell)
    with tempfile.TemporaryDirectory(prefix="views_pex_") as d:
        d = Path(d)
        (d / "run.tcl").write_text(
            f"gds read {{{gds}}}\nload {{{cell}}}\nselect top cell\nextract do local\nextract all\n"
            f"ext2spice cthresh 0\next2spice -o {{{cell}_flat.spice}}\nquit -noprompt\n")
        p = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"], cwd=d,
                           capture_output=True, text=True, timeout=300)
        flat = d / f"{cell}_flat.spice"
        if p.returncode != 0 or not flat.is_file():
            raise ViewError(f"{gds}:0: {cell}: magic extraction failed (exit {p.returncode}): "
                            + (p.stdout + p.stderr)[-400:])
        text = wrap(flat.read_text(), cell, pins)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        extract(a.gds, a.cell, a.cdl, a.out)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
