"""reports/cells.json: one row per built cell with devices, from each build folder's summary.json
(placement/routing facts) and signoff.json (kit DRC, Magic DRC, kit LVS between taps).

Row: width and area (prBoundary = LEF SIZE), devices, engine, solver, solver seconds and z3 rlimit,
kit DRC errors, Magic DRC errors, LVS verdict, and the area of the kit cells a user needs for both
polarities of the same function (x1 cells; issue 9's targets), with met / not met.
    python layout/cells_report.py --dir build/cells --dir build/engine_v2 --out reports/cells.json
"""
import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.report import lef_sizes  # noqa: E402

# issue 9: the kit cells giving both polarities (nand2_1 + inv_1, xor2_1 + inv_1, 2 nand2_1 + o21ai_1 + inv_1)
KIT_BOTH = {
    "nand2": ["sg13g2_nand2_1", "sg13g2_inv_1"],
    "xor2": ["sg13g2_xor2_1", "sg13g2_inv_1"],
    "maj3": ["sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_inv_1"],
}


def kit_area(name, sizes):
    m = re.match(r"dcvs_(nand2|xor2|maj3)_x1(_v2)?$", name)
    if not m:
        return None, None
    cells = KIT_BOTH[m.group(1)]
    return round(sum(sizes[c][0] * sizes[c][1] for c in cells), 2), " + ".join(c.replace("sg13g2_", "") for c in cells)


def rows(dirs):
    sizes = lef_sizes()
    out = {}
    for d in dirs:
        d = Path(d)
        summ = json.loads((d / "summary.json").read_text())
        so = json.loads((d / "signoff.json").read_text()) if (d / "signoff.json").exists() else {}
        for name, v in sorted(summ.items()):
            if "nmos" not in v:
                continue
            s = so.get(f"{name}_tt", {})
            area = round(v["width_um"] * v["height_um"], 2)
            ka, kwhat = kit_area(name, sizes)
            out[name] = {
                "engine": v.get("engine", "v1"), "width_um": v["width_um"], "area_um2": area,
                "devices": v["nmos"] + v["pmos"], "fingers": v.get("fingers", v["nmos"] + v["pmos"]),
                "rows": v.get("rows", 2), "columns": v["columns"], "greedy_columns": v["greedy_columns"],
                "solver": v["placer"] + " + " + ("maze" if v.get("engine") == "v2" else "z3 router"),
                "solver_seconds": round(v.get("solver_seconds", v.get("place_seconds", 0) + v.get("route_seconds", 0)), 3),
                "place_rlimit": v.get("place_rlimit"),
                "kit_drc_errors": sum(s["drc"].values()) if "drc" in s else None,
                "magic_drc_errors": s.get("magic"), "lvs": s.get("lvs"),
                "kit_area_um2": ka, "kit_cells": kwhat,
                "area_met": None if ka is None else area <= ka,
            }
    return out


def markdown(r):
    head = ("| cell | engine | columns | area um2 | kit both polarities um2 | met | devices (fingers) | rows | solver | "
            "solver s | kit DRC | Magic DRC | LVS |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    lines = []
    for k, v in sorted(r.items()):
        ka = "" if v["kit_area_um2"] is None else f"{v['kit_area_um2']} ({v['kit_cells']})"
        met = "" if v["area_met"] is None else ("yes" if v["area_met"] else "**no**")
        lines.append(f"| {k} | {v['engine']} | {v['columns']} | {v['area_um2']} | {ka} | {met} | {v['devices']} ({v['fingers']}) | "
                     f"{v['rows']} | {v['solver']} | {v['solver_seconds']} | {v['kit_drc_errors']} | {v['magic_drc_errors']} | "
                     f"{'match' if v['lvs'] else v['lvs']} |")
    return ("# Cells: area, solver, sign-off\n\nFrom reports/cells.json (`make report`). Rows counts device rows "
            "(nMOS rows + the pMOS row); solver seconds are wall time of placement + routing (budgets are z3 rlimit counts, "
            "the maze router's are rounds). Kit DRC / Magic DRC / LVS: the cell between two taps.\n\n" + head + "\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", action="append", required=True)
    ap.add_argument("--out", default=str(ROOT / "reports/cells.json"))
    a = ap.parse_args()
    r = rows(a.dir)
    Path(a.out).write_text(json.dumps(r, indent=1, sort_keys=True) + "\n")
    Path(a.out).with_suffix(".md").write_text(markdown(r))
    miss = [f"{k}: {v['area_um2']} > {v['kit_area_um2']}" for k, v in r.items() if v["area_met"] is False]
    print(f"[cells_report] {len(r)} cells -> {a.out}; area not met: {miss}")


if __name__ == "__main__":
    main()
