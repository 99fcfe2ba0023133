"""Ten-stage NAND chains after the thesis (section 4.2, fig. 4.1), at corners typ and slow.

Each gate has one input tied high (for DCVS the complement tied low) and the other input on the
previous gate's output. Delay is measured from the first gate's output to the ninth's (8 gate
delays), both edges, at VDD/2; static power is that of all ten gates, from their own supply, in
the two quiet states of the chain. Styles:

- static: the kit's sg13g2_nand2_1 (and sg13g2_nand2_2), .include'd from the kit's spice netlist;
- dcvs: dcvs_nand2 at the chosen x1 / x2 sizes (characterisation/dcvs_sizes.json), schematic by
  default, or any netlist given with --dcvs-netlist/--dcvs-subckt/--dcvs-pins (e.g. an
  extracted layout netlist).

    python -m demonstrators.chains [--jobs N] [--dcvs-netlist F --dcvs-subckt S --dcvs-pins "A A_N ..."]
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterisation import spice  # noqa: E402
from characterisation.cells import (STDCELL_SPICE, GateModel, dcvs_extracted,  # noqa: E402
                                    dcvs_schematic)
from characterisation.pool import jobs_default, run_all  # noqa: E402

N = 10
T0 = 0.5e-9
HALF = 5e-9           # input held 5 ns in each state: the chain settles, then leakage is measured
QUIET = 1e-9          # static power averaged over the last 1 ns of each state
# ... once the whole chain has settled: a state whose last stage (gate 10) is not within 10 % of its
# rail over that whole 1 ns is re-run twice, then four times as long (the slow extracted DCVS chain
# needs about 4.7 ns to gate 10, so its last 1 ns of a 5 ns state held gate 10's edge: 14 uW "static")
HALF_FACTORS = (1, 2, 4)
SLEW = 30e-12
REPORT = spice.REPO / "reports" / "chains.md"
OUT = spice.BUILD / "char" / "chains"
SIZES_JSON = spice.REPO / "characterisation" / "dcvs_sizes.json"

# Thesis tables 4.1 and 4.2 (1.5 um CMOS, 5 V, spice3e level 2): t_d in ns, P_ss in nW.
THESIS = {
    "static": [("Wn=Wp=2", 1.99, 0.795), ("Wn=5, Wp=4", 1.86, 0.795)],
    "dcvs": [("Wn=Wp=2", 4.17, 1.14), ("Wn=5, Wp=4", 4.45, 1.45)],
}


def kit_nand(name: str = "sg13g2_nand2_1") -> GateModel:
    return GateModel(name, ["Y", "A", "B", "VDD", "VSS"], include=STDCELL_SPICE,
                     note=f"kit {name} (stdcell spice)")


def chain_deck(models: list[GateModel], corner: spice.Corner, style: str, half: float = HALF) -> str:
    """models[i] is gate i+1 (a broken stage is planted by passing a faulty model); half: state length."""
    HALF = half  # noqa: N806
    v = corner.vdd
    defs, seen = "", set()
    for m in models:
        if m.subckt not in seen:
            seen.add(m.subckt)
            defs += m.definition()
    per = 2 * HALF
    L = [f"Vdd vdd 0 {v:g}", f"Vch vch 0 {v:g}",
         f"Vin o0 0 pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {HALF - SLEW:.4g} {per:.4g})"]
    if style == "dcvs":
        L.append(f"Vinb o0b 0 pulse({v:g} 0 {T0:g} {SLEW:g} {SLEW:g} {HALF - SLEW:.4g} {per:.4g})")
    body = ""
    for i, m in enumerate(models, 1):
        if style == "static":
            conn = {"Y": f"o{i}", "A": f"o{i - 1}", "B": "vdd", "VDD": "vch", "VSS": "0"}
        else:
            conn = {"A": f"o{i - 1}", "A_N": f"o{i - 1}b", "B": "vdd", "B_N": "0",
                    "Q": f"o{i}", "QB": f"o{i}b", "VDD": "vch", "VSS": "0"}
        body += m.instance(f"g{i}", conn)
    h = v / 2
    # o1 falls after the input rises (T0) and rises after it falls (T0 + HALF); o9 follows o1.
    meas = []
    for name, d, td in (("td_fall", "fall", T0), ("td_rise", "rise", T0 + HALF)):
        meas.append(f".meas tran {name} trig v(o1) val={h:g} {d}=1 td={td:.4g} "
                    f"targ v(o9) val={h:g} {d}=1 td={td:.4g}")
    for k, t_end in (("a", T0 + HALF), ("b", T0 + 2 * HALF)):
        meas += [f".meas tran i_{k} avg i(vch) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}",
                 f".meas tran vo_{k} find v(o9) at={t_end - 0.01e-9:.4g}",
                 f".meas tran vmin_{k} min v(o9) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}",
                 f".meas tran vmax_{k} max v(o9) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}",
                 f".meas tran wmin_{k} min v(o{N}) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}",
                 f".meas tran wmax_{k} max v(o{N}) from={t_end - QUIET:.4g} to={t_end - 0.01e-9:.4g}"]
    return (spice.header(corner, f"{N}-stage {style} NAND chain ({models[0].note})") + defs
            + "\n".join(L) + "\n" + body
            + f".tran 5p {T0 + 2 * HALF:.4g}\n" + "\n".join(meas) + "\n.end\n")


@dataclass
class ChainResult:
    td: float | None        # mean of rise and fall, o1 -> o9
    td_rise: float | None
    td_fall: float | None
    p_static: float | None  # W, all ten gates, mean of the two quiet states
    v_low: float | None
    v_high: float | None
    ok: bool
    half: float = HALF      # state length used (longer when the chain had not settled)


def settled(res, v) -> bool:
    """Gate 10 within 10 % of one rail over the whole quiet window of both states (no edge in it)."""
    for k in ("a", "b"):
        lo, hi = res[f"wmin_{k}"], res[f"wmax_{k}"]
        if lo is None or hi is None or not (hi <= 0.1 * v or lo >= 0.9 * v):
            return False
    return True


def measure(models: list[GateModel] | None, corner: spice.Corner, style: str, run_dir: Path,
            deck=None) -> ChainResult:
    """deck: half -> a ready deck of this bench (e.g. demonstrators/kit_chain.py's extracted row) instead of models."""
    v = corner.vdd
    for f in HALF_FACTORS:
        half = HALF * f
        res = spice.run(deck(half) if deck else chain_deck(models, corner, style, half), Path(run_dir) / f"half{f}",
                        "chain")
        if res.rc == 0 and settled(res, v):
            break
    tr, tf = res["td_rise"], res["td_fall"]
    ok_t = all(x is not None and 0 < x < half for x in (tr, tf))
    td = (tr + tf) / 2 if ok_t else None
    ia, ib = res["i_a"], res["i_b"]
    p = None if ia is None or ib is None else -(ia + ib) / 2 * v
    lv = [res[k] for k in ("vo_a", "vo_b")]
    ok_v = all(x is not None for x in lv)
    v_low = min(lv) if ok_v else None
    v_high = max(lv) if ok_v else None
    # every gate inverts: with the input high (state a) o9 must be low, with it low o9 high,
    # each within 10 % of its rail
    ok_v = ok_v and lv[0] <= 0.1 * v and lv[1] >= 0.9 * v
    # a power read while gate 10 still switches is no static power
    return ChainResult(td, tr if ok_t else None, tf if ok_t else None, p if settled(res, v) else None, v_low, v_high,
                       res.rc == 0 and ok_t and ok_v and settled(res, v), half)


def _task(t):
    label, style, model, corner = t
    r = measure([model] * N, spice.CORNERS[corner], style, OUT / corner / label.replace(" ", "_"))
    return dict(label=label, style=style, corner=corner, note=model.note, **r.__dict__)


def dcvs_models(args) -> list[tuple[str, GateModel]]:
    if args.dcvs_netlist:
        return [("dcvs_nand2 (given netlist)",
                 dcvs_extracted("dcvs_nand2", args.dcvs_netlist, args.dcvs_subckt, args.dcvs_pins.split()))]
    sizes = json.loads(SIZES_JSON.read_text())["cells"]["dcvs_nand2"]
    return [(f"dcvs_nand2 {s}", dcvs_schematic("dcvs_nand2", sizes[s]["wn"], sizes[s]["wp"], tag=f"_{s}"))
            for s in ("x1", "x2")]


def ns(x):
    """A delay in ns for the chain reports (this file, dsl_chain.py): 'none' when not measured."""
    return "none" if x is None else f"{x * 1e9:.3f}"


def v3(x):
    return "-" if x is None else f"{x:.3f}"


def scaled(k):
    """A formatter of x * k with two decimals ('-' when not measured): power in nW (1e9), uW (1e6)."""
    return lambda x: "-" if x is None else f"{x * k:.2f}"


def report(rows: list[dict], path: Path = REPORT, source: str = ""):
    nw = scaled(1e9)
    L = ["# Ten-stage NAND chains (thesis section 4.2, fig. 4.1)", "",
         "Written by `python -m demonstrators.chains` (`make char`). "
         + (f"DCVS netlist: `{source}` (its first line names the extractor); static: the kit's schematic."
            if source else "Schematic level: no layout parasitics (the extracted chain is in "
            "reports/chains_extracted.md, from `--dcvs-netlist`)."), "",
         "## Method", "",
         "- Ten gates in a row; each has input B tied high (DCVS: B to VDD, B_N to VSS) and input A "
         "on the previous gate's output (DCVS: A/A_N on Q/QB). Gate 1 is driven by an ideal source "
         "(30 ps edges, DCVS: a complementary pair); gate 10 is unloaded, as in the thesis.",
         "- Delay t_d: from gate 1's output to gate 9's output at VDD/2 (8 gate delays), mean of the "
         "rising and falling edge (each also shown). DCVS: the true output Q.",
         f"- Static power P_ss: the ten gates have their own supply; its mean current over the last "
         f"{QUIET * 1e9:g} ns of each {HALF * 1e9:g} ns input state, averaged over the two states, "
         "times VDD (leakage only), read only once the whole chain has settled: when gate 10 is not within 10 % of "
         "its rail over that whole window the states are made 2x, then 4x as long (column 'state'); a chain that "
         "never settles has no P_ss.",
         "- V_l, V_h: gate 9's output at the end of the two quiet states; a chain counts only if "
         "gate 9 is low with the input high and high with it low, each within 10 % of its rail.",
         "- Static: sg13g2_nand2_1 / sg13g2_nand2_2 from the kit's spice netlist, signal on A (the "
         "nMOS next to the output). DCVS: dcvs_nand2 at the sizes of characterisation/dcvs_sizes.json.",
         "- Corners: " + ", ".join(f"{c.name} = {c.lib} {c.temp:g} C {c.vdd:g} V" for c in spice.CORNERS.values()) + ".",
         "", "## Results (this work, SG13G2 sg13_lv, " + ("DCVS from the given netlist" if source else "schematic") + ")", "",
         "| corner | style | cell | t_d (ns) | t_d rise | t_d fall | P_ss (nW) | state (ns) | V_l (V) | V_h (V) | ok |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['corner']} | {r['style']} | {r['label']} | {ns(r['td'])} | {ns(r['td_rise'])} | "
                 f"{ns(r['td_fall'])} | {nw(r['p_static'])} | {r.get('half', HALF) * 1e9:g} | {v3(r['v_low'])} | "
                 f"{v3(r['v_high'])} | {'yes' if r['ok'] else 'NO'} |")
    L += ["", "## Beside the thesis (trends only, never pass marks)", "",
          "Thesis: 1.5 um n-well CMOS, 5 V, spice3e level-2 models, 27 C (tables 4.1 and 4.2).", "",
          "| source | static t_d (ns) | DCVS t_d (ns) | DCVS/static delay | static P_ss (nW) | DCVS P_ss (nW) | DCVS/static power |",
          "|---|---|---|---|---|---|---|"]
    for (ls, ts, ps_), (ld, td, pd) in zip(THESIS["static"], THESIS["dcvs"]):
        L.append(f"| thesis, {ls} | {ts} | {td} | {td / ts:.2f} | {ps_} | {pd} | {pd / ps_:.2f} |")
    for corner in spice.CORNERS:
        st = [r for r in rows if r["corner"] == corner and r["style"] == "static"]
        dc = [r for r in rows if r["corner"] == corner and r["style"] == "dcvs"]
        for s, d in zip(st, dc):
            rd = "-" if not (s["td"] and d["td"]) else f"{d['td'] / s['td']:.2f}"
            rp = "-" if not (s["p_static"] and d["p_static"]) else f"{d['p_static'] / s['p_static']:.2f}"
            L.append(f"| this work {corner}, {s['label']} vs {d['label']} | {ns(s['td'])} | {ns(d['td'])} | "
                     f"{rd} | {nw(s['p_static'])} | {nw(d['p_static'])} | {rp} |")
    L += ["", "Reading: the thesis found static DCVS about 2.1 to 2.4 times slower than static CMOS "
          "with comparable static power (1.4 to 1.8 times). The ratios above are the same "
          "comparison on this kit; they are reported as found. Each chain gate drives one input "
          "only, so the DCVS gate's own latch and second output dominate its load; at fan-out 4 "
          "the gap is smaller (reports/sizing.md: dcvs_nand2 x1 against sg13g2_nand2_1 + "
          "sg13g2_inv_1).", ""]
    L += area_section()
    path.write_text("\n".join(L) + "\n")


def lef_area(lef: Path, macro: str) -> float | None:
    """SIZE W BY H of one MACRO in a LEF file, as um2 (None if the macro is not there)."""
    inside = False
    for line in lef.read_text().splitlines():
        t = line.split()
        if t[:2] == ["MACRO", macro]:
            inside = True
        elif inside and t[:1] == ["SIZE"]:
            return float(t[1]) * float(t[3])
        elif inside and t[:2] == ["END", macro]:
            return None
    return None


def area_section() -> list[str]:
    """Area per chain stage: the kit's LEF SIZE against ours (a DCVS stage gives both polarities)."""
    kit = spice.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    ours = spice.REPO / "views/lib/imslice.lef"
    rows = [("static", "sg13g2_nand2_1", kit), ("static", "sg13g2_nand2_2", kit),
            ("dcvs", "dcvs_nand2_x1", ours), ("dcvs", "dcvs_nand2_x2", ours)]
    L = ["## Area per stage (LEF SIZE; taps not counted: one tap of 3 columns serves up to 80 columns)", "",
         "| style | cell | area um2 | ten stages um2 |", "|---|---|---|---|"]
    for style, cell, lef in rows:
        a = lef_area(lef, cell) if lef.is_file() else None
        L.append(f"| {style} | {cell} | {'-' if a is None else f'{a:.2f}'} | "
                 f"{'-' if a is None else f'{10 * a:.1f}'} |")
    return L + [""]


def main(argv=None):
    ap = argparse.ArgumentParser(description="ten-stage NAND chains (thesis fig. 4.1)")
    ap.add_argument("--jobs", type=int, default=jobs_default())
    ap.add_argument("--dcvs-netlist", help="SPICE file holding a dcvs_nand2 subckt (e.g. extracted)")
    ap.add_argument("--dcvs-subckt", default="dcvs_nand2")
    ap.add_argument("--dcvs-pins", default="A A_N B B_N Q QB VDD VSS",
                    help="the subckt's pin order in logical names")
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--kit-extracted", action="store_true",
                    help="add the kit nand2_1 chain Magic-extracted: the cell alone and one abutted row (demonstrators/kit_chain.py)")
    ap.add_argument("--dsl-row", action="store_true",
                    help="add the ten-stage DSL chain, one abutted row extracted whole (demonstrators/dsl_chain.py)")
    a = ap.parse_args(argv)
    tasks = []
    for corner in spice.CORNERS:
        tasks.append(("sg13g2_nand2_1", "static", kit_nand("sg13g2_nand2_1"), corner))
        tasks.append(("sg13g2_nand2_2", "static", kit_nand("sg13g2_nand2_2"), corner))
        for label, m in dcvs_models(a):
            tasks.append((label, "dcvs", m, corner))
    rows = run_all(_task, tasks, a.jobs, "chains")
    kit_info = None
    if a.kit_extracted:
        from demonstrators import kit_chain
        kit_rows, kit_info = kit_chain.run()
        rows = sorted(rows + kit_rows, key=lambda r: list(spice.CORNERS).index(r["corner"]))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(rows, indent=1))
    report(rows, a.report, a.dcvs_netlist or "")
    bad = [r["label"] + "@" + r["corner"] for r in rows if not r["ok"]]
    if kit_info:
        text = a.report.read_text()
        cut = text.index("## Beside the thesis")
        a.report.write_text(text[:cut] + "\n".join(kit_chain.section(kit_info)) + "\n" + text[cut:])
        bad += [f"kit row sign-off ({kit_info['signoff']})"] if not (kit_info["signoff"]["drc_pass"] and kit_info["signoff"]["lvs"]) else []
    if a.dsl_row:
        from demonstrators import dsl_chain
        d = dsl_chain.run()
        dsl_chain.JSON.write_text(json.dumps(d, indent=1) + "\n")
        text = a.report.read_text()
        cut = text.index("## Beside the thesis")
        a.report.write_text(text[:cut] + "\n".join(dsl_chain.section(d, rows)) + "\n" + text[cut:])
        bad += [f"dsl row@{r['corner']} Vref {r['vref']:g}" for r in d["rows"] if not r["ok"]]
    print(f"[chains] wrote {a.report}")
    if bad:
        print("[chains] no valid result for: " + ", ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
