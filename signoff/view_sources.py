"""What the committed views were made from: views/lib/sources.json holds, per cell, the digest of its
schematic netlist (device lines of build/cells/NAME.cdl: models, nets, W, L) and of its layout
(build/cells/NAME.gds, deterministic). `make views` / `make views-char` rewrite it; the tests rebuild
the cells and compare, so a device W changed in cells/*.cell (or a generator change) without the
views, data and reports regenerated is caught, for every style: DCVS, DSL and the interface cells
(whose LEF and Liberty would not change with a W and so could not show it).

    python -m signoff.view_sources --write [--cells build/cells]    # after regenerating the views
    python -m signoff.view_sources --check [--cells build/cells]    # exit 1 naming each stale cell
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "views/lib/sources.json"


def netlist_digest(cdl_text):
    """Digest of the device lines (comments and blank lines dropped; card names kept)."""
    lines = [l.strip() for l in cdl_text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def digests(cells_dir, name):
    d = Path(cells_dir)
    cdl, gds = d / f"{name}.cdl", d / f"{name}.gds"
    out = {"gds": hashlib.sha256(gds.read_bytes()).hexdigest() if gds.is_file() else None}
    out["netlist"] = netlist_digest(cdl.read_text()) if cdl.is_file() else None
    return out


def cell_names():
    return sorted(f.stem for f in (ROOT / "cells").glob("*.cell"))


def write(cells_dir, manifest=MANIFEST):
    data = {n: digests(cells_dir, n) for n in cell_names()}
    missing = [n for n, v in data.items() if v["gds"] is None]
    if missing:
        raise SystemExit(f"[view_sources] {cells_dir} lacks {' '.join(missing)}: run `make cells`")
    Path(manifest).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def check(cells_dir, manifest=MANIFEST, names=None):
    data = json.loads(Path(manifest).read_text())
    bad = []
    for n in names or cell_names():
        now = digests(cells_dir, n)
        if n not in data:
            bad.append(f"cell {n}: not in {Path(manifest).name}: its views were never made (run `make views`)")
            continue
        if now["netlist"] != data[n]["netlist"]:
            bad.append(f"cell {n}: its netlist (devices, W, L) changed since the views were made "
                       f"(cells/{n}.cell or the generator): run `make views` (and `make char` for timing data)")
        elif now["gds"] != data[n]["gds"]:
            bad.append(f"cell {n}: its layout changed since the views were made: run `make views`")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", default=str(ROOT / "build/cells"))
    ap.add_argument("--manifest", default=str(MANIFEST))
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--write", action="store_true")
    g.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)
    if a.write:
        n = len(write(a.cells, a.manifest))
        print(f"[view_sources] wrote {a.manifest} ({n} cells)")
        return 0
    bad = check(a.cells, a.manifest)
    for b in bad:
        print(f"[view_sources] {b}")
    print(f"[view_sources] {'FAIL' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
