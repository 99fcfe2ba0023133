"""reports/flipflops_layout.md: the flip-flop layouts of `make ff-cells` and their sign-off (`make ff-signoff`).

    python layout/ff_report.py [--dir build/fflib] [--out reports/flipflops_layout.md]

Per flip-flop: columns, area, devices (fingers), placer, z3 rlimit used, solver seconds, kit DRC,
Magic DRC and kit LVS between taps; the mirrored array; the area targets of issue 10. Flip-flops whose
description does not ask for a layout (no `engine v2`) are listed with why (--why NAME=text).
"""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from views import lef_ff  # noqa: E402

HEIGHT_UM = 5.04
COLUMN_UM = 0.48
TARGET_UM2 = {"dff_r": 52.62, "sdff": 63.50}
# flip-flops tried and not laid out, and why (measured by hand with IMSLICE_V2_LOG=1; see the report)
WHY = {"sdff_rs": "tried with `engine v2`, `nrows 1`: 35 devices, one-row greedy 54-91 columns; no routed layout "
                  "after 15 min of attempts (stopped), so it stays out of the library"}


def verdict(s):
    if s is None:
        return "not run"
    drc = "0" if not s["drc"] else ", ".join(f"{k} {v}" for k, v in s["drc"].items())
    lvs = {True: "match", False: "**no match**", None: "-"}[s["lvs"]]
    return drc, str(s["magic"]), lvs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=str(ROOT / "build/fflib"))
    ap.add_argument("--out", default=str(ROOT / "reports/flipflops_layout.md"))
    ap.add_argument("--why", nargs="*", default=[], help="NAME=why, for flip-flops not laid out")
    a = ap.parse_args()
    d = Path(a.dir)
    summ = json.loads((d / "summary.json").read_text())
    so = json.loads((d / "signoff.json").read_text()) if (d / "signoff.json").is_file() else {}
    laid = [f.stem for f in lef_ff.laid_out()]
    allff = sorted(f.stem for f in (ROOT / "cells/seq").glob("*.cell"))
    why = dict(WHY, **dict(x.split("=", 1) for x in a.why))
    t = ["# Flip-flop layouts (engine v2)\n\n",
         "Written by `make ff-signoff` and `python layout/ff_report.py` from `build/fflib` (`make ff-cells`: every "
         "`cells/seq/*.cell` with `engine v2`). Cell height 5.04 um, columns of 0.48 um. Sign-off of each cell between "
         "two taps: kit `run_drc.py --no_density`, Magic `drc(full)`, kit LVS (`--run_mode=deep`) against the netlist "
         "stage's CDL. One nMOS row under one pMOS row (`nrows 1`): with two nMOS rows the 5.04 um slice leaves too few "
         "horizontal tracks and the maze router ends with 30-70 overused nodes. Devices of different W never share "
         "diffusion (each Activ strip is drawn at its own W); pMOS wider than the row (1.0 um) fold into two fingers.\n\n",
         "| flip-flop | devices (fingers) | columns | area um2 | target um2 | placed columns (greedy bound) | placer | z3 rlimit used | solver s | kit DRC | Magic DRC | kit LVS |\n",
         "|---|---|---|---|---|---|---|---|---|---|---|---|\n"]
    for c in allff:
        if c not in laid:
            t.append(f"| {c} | | not laid out | | {TARGET_UM2.get(c, '')} | | | | | {why.get(c, 'no `engine v2` in its description')} | | |\n")
            continue
        v = summ[c]
        area = v["width_um"] * HEIGHT_UM
        tgt = TARGET_UM2.get(c)
        tg = f"{tgt} ({'met' if area <= tgt else f'**missed**, {area / tgt:.2f}x'})" if tgt else ""
        drc, mag, lvs = verdict(so.get(f"{c}_tt"))
        t.append(f"| {c} | {v['nmos'] + v['pmos']} ({v['fingers']}) | {v['columns']} | {area:.2f} | {tg} | "
                 f"{v['placed_columns']} ({v['greedy_columns']}) | {v['placer']} | {v['place_rlimit']} | "
                 f"{v['solver_seconds']:.1f} | {drc} | {mag} | {lvs} |\n")
    for arr in ("array", "array_flat"):
        if arr in so:
            drc, mag, lvs = verdict(so[arr])
            t.append(f"| {arr} (two rows, the second mirrored, end caps and taps) | | | | | | | | | {drc} | {mag} | {lvs} |\n")
    sj = ROOT / "build/scanreg/scanreg4.json"
    if sj.is_file():
        info = json.loads(sj.read_text())
        sg = info.get("signoff", {})
        v = lambda k: ("0" if sg[k]["passed"] else "FAIL") if k in sg else "not run"  # noqa: E731
        lv = ("match" if sg["kit LVS"]["passed"] else "**no match**") if "kit LVS" in sg else "not run"
        t.append(f"| scanreg4 (4 x sdff, mirrored rows; `make scanreg-layout`) | 112 | {info['width_um'] / COLUMN_UM:.0f} x 4 rows | "
                 f"{info['area_um2']} ({info['area_um2'] / 4:.2f} per bit) | | | | | | {v('kit DRC')} | {v('Magic DRC')} | {lv} |\n")
    t.append("\nColumns = placed columns + routing columns the maze router needed (spread between the Activ strips). "
             "The greedy bound is the greedy Euler placement of the netlist as placed (folded, no diffusion shared across "
             "W); the v1 single-row greedy width is smaller because v1 draws every device of a row at one W, which these "
             "flip-flops (0.30 to 1.00 um) do not allow. z3 reaches its rlimit on every flip-flop; the greedy order then "
             "goes through a deterministic local search (moves counted, never timed).\n\n"
             "Where we lose: at 5.04 um height with one nMOS and one pMOS row the flip-flops are 1.7x (dff_r) and 1.8x "
             "(sdff) the area targets of issue 10 (about 21 and 26 columns); the targets stay on the list of figures not "
             "yet met.\n")
    Path(a.out).write_text("".join(t))
    print(f"[ff_report] wrote {a.out}")


if __name__ == "__main__":
    main()
