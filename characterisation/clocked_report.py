"""reports/clocked.md from the data the long runs left (reports/clocked/*.json, views/chardata_clocked,
build/clocked/cells/*.place.json and signoff.json). `make clocked-report`."""
from __future__ import annotations

import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
DATA = REPO / "reports/clocked"
CHAR = REPO / "views/chardata_clocked"
CELLS = REPO / "build/clocked/cells"
OUT = REPO / "reports/clocked.md"


def j(path):
    p = Path(path)
    return json.loads(p.read_text()) if p.is_file() else None


def ps(x):
    return "-" if x is None else f"{x * 1e12:.0f}"


def keys(f):
    k = {}
    for ln in f.read_text().splitlines():
        w = ln.split("#")[0].split()
        if w:
            k[w[0]] = w[1:]
    return k


def cells_section():
    o = ["## Cells", "",
         "| cell | function | foot | wn / wp (um) | devices | width (um) | placer | kit DRC | Magic DRC | kit LVS |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    so = j(CELLS / "signoff.json") or {}
    for f in sorted((REPO / "cells/clocked").glob("*.cell")):
        k = keys(f)
        pj = j(CELLS / f"{f.stem}.place.json")
        s = so.get(f"{f.stem}_tt", {})
        drc = "-" if not s else (sum(s["drc"].values()) if s["drc"] else 0)
        if pj:
            row = (f"| {f.stem} | {''.join(k['function']).replace('|', chr(92) + '|')} | {k['foot'][0]} | {k['wn'][0]} / {k['wp'][0]} | "
                   f"{pj['nmos']} n + {pj['pmos']} p | {pj['width_um']} | {pj['placer']} | {drc} | "
                   f"{s.get('magic', '-')} | {s.get('lvs', '-')} |")
        else:
            row = (f"| {f.stem} | {''.join(k['function']).replace('|', chr(92) + '|')} | {k['foot'][0]} | {k['wn'][0]} / {k['wp'][0]} | - | "
                   "not built | - | - | - | - |")
        o.append(row)
    if "array_flat" in so:
        a = so["array_flat"]
        o += ["", f"Array of every clocked cell in two rows (the second mirrored), flat: kit DRC "
              f"{sum(a['drc'].values()) if a['drc'] else 0}, Magic DRC {a['magic']}, kit LVS {a['lvs']}."]
    return o


def sizing_section():
    rows = j(DATA / "sizing.json")
    if not rows:
        return []
    o = ["## Sizing (maj3, the carry cell)", "",
         "Schematic (the generator's netlist of clk_maj3_x1, every nMOS at wn and every pMOS at wp), an input",
         "arriving in evaluate to the output at 50 %, worst over the 8 vectors, each output loaded by two",
         "copies of the same cell. `characterisation.clocked_run sizing`.", "",
         "| wn \\ wp | " + " | ".join(f"{wp:g} typ / slow (ps)" for wp in sorted({r['wp'] for r in rows})) + " |",
         "|---|" + "---|" * len({r['wp'] for r in rows})]
    for wn in sorted({r["wn"] for r in rows}):
        cells = []
        for wp in sorted({r["wp"] for r in rows}):
            t = next(r for r in rows if r["wn"] == wn and r["wp"] == wp and r["corner"] == "typ")
            s = next(r for r in rows if r["wn"] == wn and r["wp"] == wp and r["corner"] == "slow")
            cells.append(f"{t['worst_ps']:.0f} / {s['worst_ps']:.0f}" + ("" if t["ok"] and s["ok"] else " FAIL"))
        o.append(f"| {wn:g} | " + " | ".join(cells) + " |")
    return o


def char_section():
    o = ["## Timing (Liberty data, Magic-C extracted cells)", "",
         "Load 2 fF / 8 fF on each output, 30 ps input edges. clk->Y: CLK rise to the rising output",
         "(inputs set up; footless cells: inputs rise with CLK). in->Y: an input rising 150 ps into",
         "evaluate to the output. Precharge: CLK fall to the fallen dynamic node back at 90 % VDD and the",
         "output below 10 % (Liberty min_pulse_width_low). Setup: how long a static input that was high",
         "through the precharge must have fallen before CLK rises (negative: it may fall after the edge).", "",
         "| cell | corner | clk->Y (ps) | in->Y (ps) | CLK fall->Y fall (ps) | precharge (ps) | evaluate min (ps) | setup (ps) | C(CLK) fF |",
         "|---|---|---|---|---|---|---|---|---|"]
    found = False
    for c in ("typ", "slow"):
        for f in sorted((CHAR / c).glob("*.json")) if (CHAR / c).is_dir() else []:
            d = j(f)
            found = True
            su = ", ".join(f"{k} {v * 1e12:.0f}" for k, v in d["setup"].items()) or "footless: none"
            o.append(f"| {d['cell']} | {c} | {ps(d['clk_rise'][0])} / {ps(d['clk_rise'][1])} | "
                     f"{ps(d['in_rise'][0])} / {ps(d['in_rise'][1])} | {ps(d['clk_fall'][0])} / {ps(d['clk_fall'][1])} | "
                     f"{ps(d['min_pulse_low'])} | {ps(d['min_pulse_high'])} | {su} | {d['cap']['CLK'] * 1e15:.2f} |")
    return o if found else []


def share_section():
    rows = j(DATA / "share.json")
    if not rows:
        return []
    o = ["## Charge sharing in the maj3 tree", "",
         "Every ordered pair of input vectors (u, then v: the tree nodes u discharged are still low when v",
         "evaluates), on the Magic-C extracted cell. Worst droop: the lowest voltage of the dynamic node",
         "that must stay high. Margin: that voltage minus the output inverter's trip point (DC sweep of",
         "the cell's own inverter devices); the output must stay below 10 % VDD (worst glitch).", "",
         "| cell | corner | pairs right | worst droop (V) | at pair (u -> v) | internal nodes then (V) | trip (V) | margin (V) | worst glitch (V) |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        pair = " -> ".join("".join(str(v) for v in p.values()) for p in r["pair"])
        nodes = ", ".join(f"{k} {v:.2f}" for k, v in sorted(r["internal"].items()) if k.startswith("n_"))
        o.append(f"| {r['cell']} | {r['corner']} | {'all' if r['ok'] else 'NO: ' + '; '.join(r['failures'][:2])} | "
                 f"{r['worst_droop']:.3f} | {pair} (ABC) | {nodes} | {r['trip']:.3f} | {r['margin']:.3f} | "
                 f"{r['worst_glitch']:.3f} |")
    return o


def hold_section():
    rows = j(DATA / "hold.json")
    if not rows:
        return []
    o = ["## Keeper: hold check", "",
         f"clk_maj3_x1 (schematic) held in evaluate for {rows[0]['hold_ns'] / 1000:g} us after A=1 B=0 C=0 (dp must",
         "stay high; it shares charge with the tree nodes the vector before discharged, then leaks). Pass: the",
         "output that must stay low is below 10 % VDD at the end.", "",
         "| corner | keeper MPK0 | low output at the end (mV) | hold check |", "|---|---|---|---|"]
    for r in rows:
        o.append(f"| {r['corner']} | {'removed' if r['dropped'] else 'present'} | {r['hold_v'] * 1e3:.1f} | "
                 f"{'pass' if r['ok'] else 'FAIL'} |")
    return o


def adder_section():
    d = j(DATA / "adder8.json")
    if not d:
        return []
    o = ["## 8-bit carry slice beside the kit-cell adder", "",
         f"Bench: {d['adds']} adds from `{d['vectors']}` (0xFF + 0x01 among them), every sum bit and the carry",
         "checked at typ and slow; then cin -> cout with a = 0xFF, b = 0x00 (all bits propagate) and",
         "a0 -> s7 with a = 0xFE | a0, b = 0x01, both output edges (the worse is in the table).",
         f"Clocked: precharge {d['pre_ns']:g} ns, evaluate {d['eval_ns']:g} ns (the adds; the operands rise with CLK).",
         f"Timing decks: the timed input (cin, or a0) rises {d.get('late_ns', 0.2):g} ns into evaluate, when every other",
         "signal (the lookahead's G and P too) has settled, so 'excluded' is the delay of that path alone;",
         "'included' adds the clocked cells' precharge time (the largest Liberty",
         "min_pulse_width_low of the x1 cells), which every add must also wait for. The kit adder has no",
         "precharge: both columns are its delay. Energy per add: VDD x charge from VDD over the whole",
         "vector run, divided by the adds (same period for both). Area: the cells' LEF sizes (kit LEF for",
         "the kit adder); the clocked slice needs taps besides (one per row).", ""]
    for bk, what in (("block", "ripple carry"), ("la_block", "2-bit lookahead carry")):
        if not d.get(bk):
            continue
        b = d[bk]
        drc, lvs = b.get("drc") or {}, b.get("lvs") or {}
        core = b.get("core") or ("?", "?")
        o += [f"Block, {what} (OpenROAD, one bit per row, flow/slice_rows.tcl): kit DRC {drc.get('reason')}, kit LVS "
              f"{lvs.get('reason')}, routing DRC {(b.get('openroad') or {}).get('route_drc')}; core {core[0]} x {core[1]} um, "
              f"cell area {b.get('logic_area')} um2. Flow report: reports/clocked_block{'' if bk == 'block' else '_lookahead'}.md "
              "(and .png). Extracted as one block with Magic (C) for the bench.", ""]
    pre = {}
    for c in ("typ", "slow"):
        vals = [j(f) for f in sorted((CHAR / c).glob("*_x1.json"))] if (CHAR / c).is_dir() else []
        pre[c] = max(v["min_pulse_low"] for v in vals) if vals else None
    o += ["| adder (netlist) | corner | adds right | cin->cout (ps) | per bit excl. / incl. precharge (ps) | "
          "a0->s7 (ps) | a0->s7 incl. precharge (ps) | energy/add (fJ) | cell area (um2) |",
          "|---|---|---|---|---|---|---|---|---|"]
    names = {"block": "clocked, ripple (block, Magic C)", "cells": "clocked, ripple (cells Magic C, no wires)",
             "schematic": "clocked, ripple (schematic)", "kit": "kit cells (cells Magic C, no wires)",
             "la_block": "clocked, 2-bit lookahead (block, Magic C)",
             "la_cells": "clocked, 2-bit lookahead (cells Magic C, no wires)"}
    for key, r in d["runs"].items():
        src, c = key.rsplit("_", 1)
        cc = max(x for x in r["cin_cout"] if x) if any(r["cin_cout"]) else None
        a7 = max(x for x in r["a0_s7"] if x) if any(r["a0_s7"]) else None
        p = 0.0 if src == "kit" else (pre.get(c) or 0.0)
        area = d["area_cells_um2"].get("kit" if src == "kit" else ("la_clocked" if src.startswith("la_") else "clocked"))
        wrong = len({b.split(":")[0] for b in r["bad"]})
        o.append(f"| {names.get(src, src)} | {c} | {r['adds'] - wrong} of {r['adds']} | {ps(cc)} | "
                 f"{ps(cc / 8 if cc else None)} / {ps((cc + p) / 8 if cc else None)} | {ps(a7)} | "
                 f"{ps(a7 + p if a7 else None)} | {r['energy_fj']:.0f} | {area:.1f} |" if area else "")
    sta = [(k, v) for k, v in (("ripple", d.get("sta")), ("2-bit lookahead", d.get("la_sta"))) if v]
    if sta:
        o += ["", "OpenSTA on each routed block with the clocked Liberty (views/lib_clocked data), CLK as the clock",
              f"(low {d['pre_ns']:g} ns, high {d['eval_ns']:g} ns), OpenROAD's parasitics (SPEF), inputs arriving at the",
              "evaluate edge: arrival after that edge. It reads every cell with no warning and checks the",
              "precharge and evaluate minimum pulse widths; its delays come from single cells at 2-8 fF and",
              "are shorter than the bench on the Magic-extracted block.", "",
              "| slice | corner | cin->cout STA (ps) | a0->s7 STA (ps) | warnings | pulse-width or timing violations |",
              "|---|---|---|---|---|---|"]
        for name, v in sta:
            for c, r in v.items():
                o.append(f"| {name} | {c} | {ps((r['cin_cout_ns'] or 0) * 1e-9)} | {ps((r['a0_s7_ns'] or 0) * 1e-9)} | "
                         f"{len(r['warnings'])} | {'yes' if r['violations'] else 'none'} |")
    return o


def main():
    o = ["# Clocked (precharged) DCVS cells and the 8-bit carry slice", "",
         "Domino-style clocked DCVS (thesis 2.3.2): precharge pMOS on both dynamic nodes, the synthesised",
         "nMOS trees, a clocked nMOS foot (left out in maj3: its inputs come from clocked cells, low in",
         "precharge), cross-coupled pMOS keepers (off while both nodes are high, so they never fight the",
         "falling side), and output inverters so that outputs are low in precharge and feed the next",
         "clocked cell. Sources: netlists/clocked.cpp, cells/clocked/*.cell, characterisation/clocked.py.",
         "Regenerate: `make clocked-cells clocked-signoff clocked-char carry-slice clocked-report`.", ""]
    for sec in (cells_section, sizing_section, char_section, share_section, hold_section, adder_section):
        s = sec()
        if s:
            o += s + [""]
    notes = DATA / "notes.md"
    if notes.is_file():
        o += notes.read_text().splitlines()
    OUT.write_text("\n".join(o).rstrip() + "\n")
    print(f"[clocked report] {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
