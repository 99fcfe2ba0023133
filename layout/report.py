"""reports/layout.md from build/cells/summary.json and signoff.json, with kit cell areas from the kit LEF."""
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# What a user would otherwise need from the kit for both polarities of each function.
KIT_EQUIV = {
    "nand2": (["sg13g2_nand2_1", "sg13g2_inv_1"], "nand2_1 + inv_1"),
    "xor2": (["sg13g2_xor2_1", "sg13g2_xnor2_1"], "xor2_1 + xnor2_1"),
    # maj = nand2(nand2(a,b), o21ai(a,b,c)); o21ai: !((A1|A2)&B1) with A1=a, A2=b, B1=c; inv_1 gives !maj
    "maj3": (["sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_inv_1"], "2 nand2_1 + o21ai_1 + inv_1"),
}


def lef_sizes():
    sizes, cur = {}, None
    for line in LEF.read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            cur = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and cur:
            sizes[cur] = (float(m.group(1)), float(m.group(2)))
    return sizes


def dc_section(out):
    """Vref bias DC and DSL swing against Vref (schematic level, netlists/dc_bench.py)."""
    need = ["vref_bias", "cmos2diff", "dsl_load", "diff2cmos"]
    gates = {"dsl_nand2_x1": lambda x: 1 - (x[0] & x[1]), "dsl_xor2_x1": lambda x: x[0] ^ x[1]}
    if not all((out / f"{k}.cdl").exists() for k in need):
        return []
    sys.path.insert(0, str(ROOT))
    from characterisation import spice
    from netlists import dc_bench as b
    run = ROOT / "build/dc_bench"
    L = ["", "## Vref bias and DSL cells: DC at schematic level (netlists/dc_bench.py, tests/test_dsl.py)", "",
         "| corner | V(VREF) of vref_bias | window (VDD/2+0.10 .. VDD-0.20) | static current |", "|---|---|---|---|"]
    cdl = (out / "vref_bias.cdl").read_text()
    for c in ("typ", "slow"):
        v, i = b.vref_dc(cdl, "vref_bias", c, run / f"vb_{c}", current=True)
        lo, hi = b.vref_window(spice.CORNERS[c])
        L.append(f"| {c} | {v:.3f} V | {lo:.2f} .. {hi:.2f} V | {i * 1e9:.0f} nA |")
    L += ["", "DSL chain per input vector: cmos2diff per input -> gate -> dsl_load -> diff2cmos. Swing = DSL output",
          "pair high minus low (worst vector); full = load outputs beyond 80 % / 20 % of VDD; logic = diff2cmos output.", "",
          "| gate | corner | Vref V | worst DSL swing V | worst high level V | all vectors pass |", "|---|---|---|---|---|---|"]
    cd = {k: (out / f"{k}.cdl").read_text() for k in need}
    for g, f in gates.items():
        if not (out / f"{g}.cdl").exists():
            continue
        cd[g] = (out / f"{g}.cdl").read_text()
        for c in ("typ", "slow"):
            vdd = spice.CORNERS[c].vdd
            for vr in sorted({round(vdd / 2, 2), 0.60, 0.65, 0.70, 0.80, 0.90, 1.00, vdd}):
                if vr > vdd + 1e-9:
                    continue
                res = b.dsl_chain(cd, g, ["A", "B"], c, vr, run / f"{g}_{c}_{vr:.2f}")
                bad = b.check_dsl(res, f, vdd)
                sw = min(abs(r["y"] - r["y_n"]) for r in res if r["y"] is not None)
                hi = min(max(r["y"], r["y_n"]) for r in res if r["y"] is not None)
                L.append(f"| {g} | {c} | {vr:.2f} | {sw:.3f} | {hi:.3f} | {'yes' if not bad else 'NO (' + str(len(bad)) + ' failures)'} |")
    L += ["", "The DSL high level is about Vref - Vthn: at Vref = VDD/2 it is too low to turn the next load's pMOS",
          "off, so the logic fails there; the cells are stated to work from Vref = 0.70 V (typ) / 0.65 V (slow)",
          "up to VDD, and the vref_bias cell sits inside that range at both corners.", "",
          "Not in the library yet: dsl_maj3_x1 (12 + 8 nMOS, 6 pMOS: the router proves no solution on tracks 3..9",
          "at widths 36..40 even with the per-column track bound) and the DSL x2 cells (wn 0.7..1.0 leaves tracks",
          "4..9: unroutable for dsl_nand2/xor2). They need a second Metal2 routing layer or two-row DSL cells."]
    return L


def sizes_section():
    """Device sizes of every cell with wn/wp, and the reason written above them in its cell file."""
    L = ["", "## Device sizes and why (from the cell files; sweep in reports/sizing.md)", "",
         "| cell | Wn um | Wp um | why |", "|---|---|---|---|"]
    for f in sorted((ROOT / "cells").glob("*.cell")):
        kv, why = {}, []
        for line in f.read_text().splitlines():
            if line.startswith("#") and not kv.get("wn"):
                why.append(line.lstrip("# ").strip())
            elif line.split() and line.split()[0] in ("wn", "wp"):
                kv[line.split()[0]] = line.split()[1]
        reason = " ".join(w for w in why[2:] if w)  # lines 1-2 are the cell's title and pin note
        if "wn" in kv:
            L.append(f"| {f.stem} | {kv['wn']} | {kv.get('wp', '-')} | {reason or '-'} |")
    return L


def main(out=ROOT / "build/cells"):
    s = json.loads((out / "summary.json").read_text())
    so = json.loads((out / "signoff.json").read_text()) if (out / "signoff.json").exists() else {}
    sizes = lef_sizes()
    L = ["# Layout generator: cells, widths, solvers, sign-off", "",
         "Generated by `layout/report.py` from `build/cells/summary.json` and `build/cells/signoff.json`",
         "(`make cells`, then `.venv/bin/python layout/signoff_cells.py`). Cell height 5.04 um (slice template).",
         "Placement columns are 0.48 um. `z3` = z3 C++ API optimum found within the budget (columns first, then",
         "wiring = sum of net column spans); a budget hit falls back to the greedy Euler placement and says so.",
         "For the non-DCVS styles (DSL, interfaces, Vref bias) the z3 placement also bounds the nets crossing a",
         "column by the free tracks and stops on z3's deterministic resource limit (`z3(resource limit: best found)`).",
         "", "## Logic cells: greedy Euler vs z3 placement, area beside the kit cells for both polarities", "",
         "| cell | nMOS/pMOS | stack | greedy cols (wiring) | z3 cols (wiring) | solver | place s | route s | width um | area um2 | kit cells for Y and Y_N | kit area um2 | ratio |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for k in sorted(s):
        v = s[k]
        if "nmos" not in v:
            continue
        parts = k.split("_")
        fn = parts[1] if len(parts) > 1 and parts[0] in ("dcvs", "dsl") else ""
        cells, desc = KIT_EQUIV.get(fn, ([], "-"))
        ka = sum(sizes[c][0] * sizes[c][1] for c in cells)
        a = v["width_um"] * v["height_um"]
        ratio = f"{a / ka:.2f}" if ka else "-"
        kas = f"{ka:.2f}" if ka else "-"
        L.append(f"| {k} | {v['nmos']}/{v['pmos']} | {v['levels']} | {v['greedy_columns']} ({v['greedy_wiring']}) | "
                 f"{v['placed_columns']} ({v['placed_wiring']}) | {v['placer']} | {v['place_seconds']:.2f} | "
                 f"{v['route_seconds']:.2f} | {v['width_um']:.2f} | {a:.2f} | {desc} | {kas} | {ratio} |")
    L += ["", "Kit areas are LEF SIZE (3.78 um rows). Our cells are 5.04 um tall and take true and complement",
          "inputs, so a DCVS cell replaces both polarities of a function; the x1 cells are not smaller than the kit's.",
          "Final cell width may exceed the placement width when the router needs an extra column (columns = width/0.48).",
          "", "## Sign-off (kit KLayout DRC --no_density, Magic drc(full), kit KLayout LVS)", "",
          "Logic cells are checked as NAME_tt (tap | cell | tap, flattened): the cells carry no well ties.",
          "Checked alone (no neighbours, no tap) the kit deck reports LU.a / LU.b (no ties, by design) and LVS fails",
          "(floating NWell). Every cell keeps its pMOS Activ NW.c (0.31 um) inside its own NWell edge (engine v1 kept",
          "0.105 um and relied on the neighbour's NWell/pSD: NW.c and pSD.c next to an empty site), so a cell with",
          "nothing beside it is clean: `tests/test_engine2.py` places every library cell at both ends of a row, unmirrored",
          "and mirrored, beside every cell (an Euler circuit of all ordered pairs, MX rows, taps at other columns",
          "from row to row) and in a seeded random-order row, all in one kit DRC run: 0 errors.",
          "`array` is every cell side by side in two rows (second row mirrored about x, sharing VDD), between",
          "end caps, with a tap after each cell; `array_flat` is the same flattened with per-instance pin names for LVS.", "",
          "| target | kit DRC errors | Magic DRC errors | LVS |", "|---|---|---|---|"]
    for k in sorted(so):
        v = so[k]
        drc = sum(v["drc"].values())
        det = f" {v['drc']}" if drc else ""
        lvs = {True: "match", False: "MISMATCH", None: "-"}[v["lvs"]]
        L.append(f"| {k} | {drc}{det} | {v['magic']} | {lvs} |")
    L += sizes_section()
    L += dc_section(out)
    (ROOT / "reports/layout.md").write_text("\n".join(L) + "\n")
    print("wrote reports/layout.md")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/cells")
