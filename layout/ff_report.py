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
WHY = {}
# sizing tried for area on dff_r (cells/seq/dff_r.cell variants, measured by hand with build/bin/imslice_cell)
SIZE_TRIES = [("as described (wdp 1.00 folds into 2 x 0.50, wpre/wk 0.30)", "37"),
              ("wdp 0.98 (one finger per SR-latch pull-up)", "37"),
              ("wdp 0.98, wpre 0.40 (precharge shares diffusion with the 0.40 pMOS)", "36"),
              ("wdp 0.98, wpre 0.40, wk 0.40", "36"),
              ("wdp 0.98, wpre 0.40, wt 0.74 (tail as the tree)", "40"),
              ("wdp 0.80, wpre 0.40, wk 0.40, wcp 0.40", "no route (gate of rst unreachable)"),
              ("`nrows 2` (two nMOS rows), sizes as described", "greedy 40: the pMOS row alone is 40 columns")]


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
             "flip-flops (0.30 to 1.00 um) do not allow. z3 reaches its rlimit on every flip-flop it runs on; the greedy "
             "order then goes through a deterministic local search (moves counted, never timed). sdff_rs (40 fingers: z3 "
             "not run) says `placer segments`: the local search, then segment moves (see How sdff_rs routes).\n\n"
             "Where we lose: at 5.04 um height with one nMOS and one pMOS row the flip-flops are 1.7x (dff_r) and 1.8x "
             "(sdff) the area targets of issue 10 (about 21 and 26 columns); the targets stay on the list of figures not "
             "yet met.\n\n"
             "## Why the area targets cannot be met by these netlists in this slice\n\n"
             "A device takes a gate column, and a row of n devices in one unbroken diffusion strip (every neighbour "
             "shares a node, all at one W) is at least 2n + 1 columns. dff_r has 14 nMOS and 13 pMOS, two of them "
             "(the 1.0 um SR-latch pull-ups) folded in two: 15 pMOS fingers in the one pMOS row of the slice, at least "
             "31 columns (74.9 um2) in any placement, with one nMOS row (at least 29 columns) or two. The target, "
             "52.62 um2, is 21.7 columns: the netlist would need at most 10 pMOS fingers. sdff: 14 pMOS fingers, at "
             "least 29 columns (70.2 um2) against 63.50 um2 (26.2 columns). The sizes "
"were tried within the description (each rebuilt and routed):\n\n"
             "| dff_r variant | columns |\n|---|---|\n"
             + "".join(f"| {v} | {c} |\n" for v, c in SIZE_TRIES) +
             "\nOne column (2.7 %) is not worth new sizes: they would change the study's timing and every view; "
             "the sizes stay those of reports/flipflops_study.md.\n\n"
             "## How sdff_rs routes\n\n"
             "sdff_rs is sdff (routes at 40 columns) plus the asynchronous block of dff_rs: the RESET_B and SET_B "
             "inverters, the rb pull-down and the series set pair (1.48 um each, the study's size). Measured with "
             "`IMSLICE_V2_LOG=1` and one option at a time (`IMSLICE_V2_WN`, `IMSLICE_V2_COLS`, `IMSLICE_V2_PLAN`, "
             "`IMSLICE_V2_CAND`, `IMSLICE_V2_PV`), `nrows 1`:\n\n"
             "| placement, nMOS fold (wn_max) | columns | result |\n|---|---|---|\n"
             "| engine search as for the other five (z3 not run past 30 fingers: greedy, local search, clustered), every fold | 51-91 | "
             "routes only folded in three (0.495 um), at 91 columns after 163 s: kit DRC LU.a 4 / LU.b 1 and Magic DRC 13 "
             "(the same latch-up rules: 43.68 um between two taps puts the middle more than 20 um from a tie) and kit LVS "
             "no match (1480 nm does not split in three on the 5 nm grid; each Activ strip is drawn at its widest finger: "
             "1.485 um set pair, 1.005 um tail) |\n"
             "| local search, 0.74 um, router patience 100-150 rounds, up to 1500 rounds (`IMSLICE_MAZE_PATIENCE`) | 61-73 | "
             "best 10 nodes still overused (69 columns), 14-35 elsewhere; the nets on them: SI, SI_N, D, D_N, SE_N, SET_B, "
             "RESET_B, set, rst, x1, t_n2 - the asynchronous nets cross the tree's columns, where the six data pins sit |\n"
             "| segment moves, 1.48 um (unfolded) | 51-65 | 1-5 nodes still overused at best (2 with router patience 100: Q, "
             "x1); in other band plans the gates of set / RESET_B reach no grid node (the 1.48 um band) |\n"
             "| **segment moves, 0.74 um (`placer segments`)** | **57** | **legal after 7 rounds (0.06 s); the whole build (every fold tried first) 15 s on a quiet core, 22-26 s at load 12** |\n\n"
             "Segment moves (`place2::improve_segments`): a run of up to 6 consecutive devices of a row, kept or "
             "reversed, moved to any other slot of its row, kept when no row grows past the local search's width and the "
             "net spans shrink. A run moves a diffusion-sharing chain whole (the series set pair with its fingers, an "
             "inverter pair), which single-device moves cannot do without first breaking the chain and widening the row. "
             "They put the asynchronous block (both inverters and the set pair) at the left end beside the sb/rb latch, "
             "the SR latch next, and the tree with its six data pins at the right end: total net span 339 -> 248 columns "
             "at the same 57. The maze router now names the nets on the overused nodes in its status "
             "(`routing/maze_route.cpp`). The sizes stay: a fold of 0.74 um draws the set pair as two 0.74 fingers and "
             "the tail as two 0.50 (same W in the netlist, LVS matches). Its Liberty comes from this layout Magic-extracted "
             "(`reports/flipflops_liberty.md`): clk->Q 491 / 464 ps at typ against sdff's 409 / 425 (17 columns more "
             "wire), hold 367 ps typ and 780 ps slow (sdff: 301 / 466).\n\n"
             "Next to an empty site: a flip-flop wider than about 40 columns cannot end a row with a tap on one side "
             "only (its far pMOS Activ more than 20 um from a tie: LU.a; measured at a row end of the offset array of "
             "`tests/test_engine2.py` (`_offset_array`), one marker each for dff_rs (42 columns) and sdff_rs); `tests/test_fflayout.py` checks sdff_rs next "
             "to empty sites with its row's outer ends tied by the staggered taps of the mirrored row sharing its "
             "NWell: kit DRC 0 (planted: one of those taps left out fires LU.a).\n")
    Path(a.out).write_text("".join(t))
    print(f"[ff_report] wrote {a.out}")


if __name__ == "__main__":
    main()
