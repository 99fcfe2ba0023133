"""Speed study of sdff in the 4-bit scan register (reports/ffspeed.md): size variants of cells/seq/sdff.cell,
each laid out by engine v2, built into the register of demonstrators/scanreg_layout.py, signed off (kit DRC,
Magic DRC, kit LVS), Magic-extracted (C) and run on the bench of demonstrators/scanreg_extracted.py
(shortest period, bisection to 1 ps); the schematic register of demonstrators/scanreg.py beside it.

    python -m demonstrators.ffspeed [--only c1,...] [--corners typ,slow] [--jobs 2]
        -> build/ffspeed/<variant>/ (cells, register, extraction), build/ffspeed/results.json

The kit register's numbers (reports/scanreg_kit_extracted.md) are the target; the bench is the register's
own, unchanged (50 % duty, Q3 loaded by four sg13g2_inv_1).
"""
from __future__ import annotations

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterisation import ffvariants, pool, spice  # noqa: E402
from demonstrators import scanreg as sr  # noqa: E402
from demonstrators import scanreg_extracted as sre  # noqa: E402
from demonstrators import scanreg_layout as srl  # noqa: E402

REPO = spice.REPO
OUT = REPO / "build/ffspeed"
BASE = {"wn": 0.74, "wp": 0.40, "wt": 1.00, "wxn": 0.74, "wpre": 0.30}   # sdff before this study
# name -> sizes replacing cells/seq/sdff.cell's (the study's rows; c1 is what sdff.cell now holds)
VARIANTS = {
    "base": dict(BASE),
    "c1": {"wt": 2.0, "wn": 1.0, "wxn": 1.0, "wp": 0.6, "wpre": 0.5},
    "c2": {"wt": 3.0, "wn": 1.25, "wxn": 1.0, "wp": 0.6, "wpre": 0.5},
    "c5": {"wt": 2.5, "wn": 1.0, "wxn": 1.0, "wp": 0.6, "wpre": 0.5},
    "c9": {"wt": 2.0, "wn": 1.0, "wxn": 1.0, "wp": 0.8, "wpre": 0.5},
    "c10": {"wt": 2.0, "wn": 1.0, "wxn": 1.0, "wp": 0.6, "wpre": 0.6},
}


def cell_text(sizes: dict) -> str:
    out = []
    for ln in (REPO / "cells/seq/sdff.cell").read_text().splitlines():
        w = ln.split("#")[0].split()
        out.append(f"{w[0]} {sizes[w[0]]}" if w and w[0] in sizes else ln)
    return "\n".join(out) + "\n"


def layout(name: str, sizes: dict) -> dict:
    """Lay out the variant and its register; sign the register off. {'columns', 'signoff', 'error'}."""
    d = OUT / name
    if d.exists():
        shutil.rmtree(d)          # a failed layout must not leave an older one in place
    (d / "cells").mkdir(parents=True)
    (d / "cells/sdff.cell").write_text(cell_text(sizes))
    py = str(REPO / ".venv/bin/python")
    r = subprocess.run([py, str(REPO / "layout/build_cells.py"), "--cells", str(d / "cells"), "--only", "sdff",
                        "--also", *(str(REPO / f"cells/{c}.cell") for c in ("tap", "endcap_left", "endcap_right")),
                        "--out", str(d / "lib"), "--jobs", "1", "--no-png"], capture_output=True, text=True, cwd=REPO)
    if r.returncode != 0 or not (d / "lib/sdff.gds").is_file():
        return {"error": "engine v2 found no routed layout"}
    place = json.loads((d / "lib/sdff.place.json").read_text())
    r = subprocess.run([py, str(REPO / "demonstrators/scanreg_layout.py"), "--lib", str(d / "lib"), "--out",
                        str(d / "reg"), "--signoff"], capture_output=True, text=True, cwd=REPO)
    info = json.loads((d / "reg" / f"{srl.NAME}.json").read_text()) if (d / "reg" / f"{srl.NAME}.json").is_file() else {}
    ok = r.returncode == 0 and all(v["passed"] for v in info.get("signoff", {}).values())
    return {"columns": place["columns"], "area_um2": round(place["width_um"] * place["height_um"], 2),
            "signoff": ok, "error": "" if ok else "register sign-off failed"}


def extract(name: str):
    """The variant's register, Magic-extracted (C) in its own run directory (variants never share one)."""
    from extraction import pex
    d = OUT / name / "reg"
    ext = pex.extract(d / f"{srl.NAME}.gds", srl.NAME, "magic", "C", out=d / f"{srl.NAME}.magic_C.spice",
                      run_dir=d / "pexrun")
    return ext, pex.subckt_pins(ext.read_text(), srl.NAME)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default=",".join(VARIANTS))
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    names, corners = a.only.split(","), a.corners.split(",")
    res = {n: layout(n, VARIANTS[n]) for n in names}
    sch = [(ffvariants.variant("sdff", f"sdff_{n}", **VARIANTS[n]), n, c) for n in names for c in corners]
    exts = {n: extract(n) for n in names if not res[n]["error"]}
    ext = [(n, c) for n in exts for c in corners]
    rs = pool.run_all(sr.fmax_task, [(m, c) for m, _, c in sch], jobs=a.jobs, label="ffspeed schematic")
    for (_, n, c), r in zip(sch, rs):
        res[n][f"schematic_{c}_ps"] = r["tmin_s"] and round(r["tmin_s"] * 1e12)
    rs = pool.run_all(sre.fmax_task, [(*exts[n], c) for n, c in ext], jobs=a.jobs, label="ffspeed extracted")
    for (n, c), r in zip(ext, rs):
        res[n][f"extracted_{c}_ps"] = r["tmin_s"] and round(r["tmin_s"] * 1e12)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(res, indent=1) + "\n")
    print(json.dumps(res, indent=1))


if __name__ == "__main__":
    main()
