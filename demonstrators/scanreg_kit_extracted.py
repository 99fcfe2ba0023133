"""The kit's side of the extracted scan register: four sg13g2_sdfbbp_1 (scan chain SI -> Q0 -> ... ->
Q3 through SCD, CLK and SCE shared, RESET_B and SET_B held high) placed and routed by OpenROAD as one
block (flow/kit_block.py), merged with the kit's GDS, signed off and Magic-extracted (C) as one flat
cell: the same terms as our block (demonstrators/scanreg_extracted.py), on the same bench and pattern
(demonstrators/scanreg.py, tests/cases/scan_pattern.txt), typ and slow, shortest period by bisection
to 1 ps.

    python -m demonstrators.scanreg_kit_extracted [--jobs 2]
        -> reports/scanreg_kit_extracted.md, reports/scanreg_kit_extracted.json

Planted fault (tests only): build(fault="se_bit2_low") ties bit 2's SCE to a sg13g2_tielo instead of SE:
bit 2 never selects SCD, so the shifted pattern never reaches Q3 and the shift check fails.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterisation import ffbench, pool, spice  # noqa: E402
from demonstrators import scanreg as sr  # noqa: E402

REPO = spice.REPO
TOP = "scanreg4_kit"
CELL = "sg13g2_sdfbbp_1"
OUT = REPO / "build/kit/scanreg"
REPORT = REPO / "reports/scanreg_kit_extracted.md"
JSON = REPO / "reports/scanreg_kit_extracted.json"
OURS = REPO / "reports/scanreg_extracted.json"
ROW = "4 x sg13g2_sdfbbp_1, routed block, extracted"


def netlist(fault=None):
    ports = [(p, "input") for p in ["SI", "SE", "CLK", "RESET_B", "SET_B"] + [f"D{i}" for i in range(sr.BITS)]]
    ports += [(f"Q{i}", "output") for i in range(sr.BITS)] + [(f"Q{i}_N", "output") for i in range(sr.BITS)]
    insts = []
    for i in range(sr.BITS):
        se = "se2_lo" if fault == "se_bit2_low" and i == 2 else "SE"
        insts.append((CELL, f"bit{i}", {"D": f"D{i}", "SCD": "SI" if i == 0 else f"Q{i - 1}", "SCE": se,
                                        "CLK": "CLK", "RESET_B": "RESET_B", "SET_B": "SET_B",
                                        "Q": f"Q{i}", "Q_N": f"Q{i}_N"}))
    if fault == "se_bit2_low":
        insts.append(("sg13g2_tielo", "tie_se2", {"L_LO": "se2_lo"}))
    elif fault:
        raise ValueError(f"{TOP}: unknown fault {fault!r}")
    return ports, insts


def build(out=OUT, signoff=True, fault=None) -> dict:
    from flow import kit_block
    ports, insts = netlist(fault)
    return kit_block.run(TOP, ports, insts, Path(out), util=50, density=0.6, signoff=signoff)


def block_nets():
    m = {"SI": "si", "SE": "se", "CLK": "clk", "RESET_B": "vdd", "SET_B": "vdd", "VDD": "vdd", "VSS": "0"}
    for i in range(sr.BITS):
        m.update({f"D{i}": f"d{i}", f"Q{i}": f"q{i}", f"Q{i}_N": f"qn{i}"})
    return m


def deck(extracted, pins, corner, period, shift, par):
    """demonstrators/scanreg.deck with the four bit instances replaced by the extracted block."""
    dummy = ffbench.FFModel(name="scanreg4_kit extracted", subckt="unused", text="",
                            pins=["D", "SI", "SE", "CLK", "Q", "Q_N", "VDD", "VSS"])
    d, expect = sr.deck(dummy, corner, period, shift, par)
    lines = [ln for ln in d.splitlines() if not ln.startswith("Xb")]
    nets = block_nets()
    missing = [p for p in pins if p not in nets]
    if missing:
        raise ValueError(f"{extracted}: {TOP}: no bench net for pins {missing}")
    blk = [f'.include "{extracted}"', "Xblk " + " ".join(nets[p] for p in pins) + f" {TOP}"]
    k = next(i for i, ln in enumerate(lines) if ln.startswith(".tran"))
    return "\n".join(lines[:k] + blk + lines[k:]) + "\n", expect


def shift_ok(extracted, pins, corner, period, shift=None, par=None):
    if shift is None:
        shift, par = sr.read_pattern()
    d, expect = deck(extracted, pins, corner, period, shift, par)
    return sr.run_and_check(d, expect, corner, "scanreg_kit_extracted", corner.name)


def fmax_task(task):
    extracted, pins, cname = task
    c = spice.CORNERS[cname]
    ok2, bad = shift_ok(extracted, pins, c, 2e-9)
    if not ok2:
        return {"ok_2ns": False, "fails": bad, "tmin_s": None, "fmax_hz": None}
    lo, hi, n = 50e-12, 2e-9, 0
    while hi - lo > 1e-12:
        mid = (lo + hi) / 2
        n += 1
        print(f"[scanreg_kit_extracted] {cname}: bisection step {n}, {mid * 1e12:.0f} ps", flush=True)
        if shift_ok(extracted, pins, c, mid)[0]:
            hi = mid
        else:
            lo = mid
    return {"ok_2ns": True, "fails": [], "tmin_s": hi, "fmax_hz": 1 / hi}


def fmt(r):
    tmin = "–" if r["tmin_s"] is None else f"{r['tmin_s'] * 1e12:.0f}"
    fmax = "–" if r["fmax_hz"] is None else f"{r['fmax_hz'] / 1e9:.2f}"
    return ("correct" if r["ok_2ns"] else "WRONG: " + "; ".join(r["fails"][:3])), tmin, fmax


def write_report(blk: dict, data: dict):
    ours = json.loads(OURS.read_text())
    sch = json.loads((REPO / "reports/scanreg.json").read_text())
    shift, par = sr.read_pattern()
    lvs = blk.get("lvs", {})
    out = ["# 4-bit scan register of kit cells, routed and Magic-extracted\n\n",
           "Written by `python -m demonstrators.scanreg_kit_extracted` (`make kit-register`; numbers: "
           "`reports/scanreg_kit_extracted.json`). Four sg13g2_sdfbbp_1 (SCD of bit i on Q of bit i-1, CLK and SCE "
           "shared, RESET_B and SET_B held high) placed and routed by OpenROAD on the kit's CoreSite rows "
           "(`flow/kit_block.py`: kit LEF and Liberty, Metal2-Metal5, Metal1 follow-pins and a Metal4/Metal5 ring), "
           f"core {blk['core_um'][0]} x {blk['core_um'][1]} um, cells {blk['cell_area_um2']:.1f} um2; routing DRC "
           f"{blk['route_drc']}, kit DRC {blk.get('drc', {}).get('count', '–')} items, kit LVS "
           f"{'match' if lvs.get('passed') else 'NO MATCH: ' + str(lvs.get('reason'))}. Merged with the kit's GDS and "
           "extracted flat by Magic (C), as `make scanreg-extracted` extracts our block. Same bench and pattern as "
           "`reports/scanreg.md` (shift " + " ".join(map(str, shift)) + ", parallel " + " ".join(map(str, par))
           + "; 18.6 ps edges, Q3 loaded by four sg13g2_inv_1, 50 % duty, bisection to 1 ps).\n\n",
           "| register | corner | pattern at 2 ns | shortest period (ps) | max shift frequency (GHz) |\n|---|---|---|---|---|\n"]
    for cn in spice.CORNERS:
        if cn not in data:
            continue
        out.append(f"| {ROW} | {cn} | " + " | ".join(fmt(data[cn])) + " |\n")
        if cn in ours:
            out.append(f"| 4 x sdff, extracted block | {cn} | " + " | ".join(fmt(ours[cn])) + " |\n")
        k = sch.get(f"{CELL}/{cn}")
        if k:
            out.append(f"| 4 x {CELL}, schematic | {cn} | " + " | ".join(fmt(k)) + " |\n")
    out.append("\n")
    for cn in spice.CORNERS:
        if cn not in data or cn not in ours:
            continue
        a, b = data[cn].get("fmax_hz"), ours[cn].get("fmax_hz")
        if a and b:
            out.append(f"- {cn}: our extracted register shifts at {b / 1e9:.2f} GHz, the kit's extracted at "
                       f"{a / 1e9:.2f} GHz: ours is {b / a:.2f} x the kit's"
                       + (" (we lose)" if b < a else " (we win)") + ".\n")
    out.append("\nBoth blocks are extracted the same way (Magic C, flat, wires included); the kit block is "
               "routed by OpenROAD, ours by its own Metal4/Metal5 scan-chain and clock straps "
               "(`demonstrators/scanreg_layout.py`).\n")
    REPORT.write_text("".join(out))
    print("".join(out))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from the committed JSON")
    a = ap.parse_args(argv)
    if a.report_only:
        d = json.loads(JSON.read_text())
        write_report(d.pop("block"), d)
        return 0
    blk = build()
    ext = Path(blk["netlist"])
    tasks = [(ext, blk["pins"], cn) for cn in spice.CORNERS]
    res = pool.run_all(fmax_task, tasks, jobs=a.jobs, label="scanreg_kit_extracted")
    data = {cn: r for (_, _, cn), r in zip(tasks, res)}
    keep = {k: blk.get(k) for k in ("route_drc", "pg", "cell_area_um2", "core_um", "drc", "lvs", "cells")}
    JSON.write_text(json.dumps({"block": keep, **data}, indent=1, sort_keys=True) + "\n")
    write_report(keep, data)
    return 0 if all(r["ok_2ns"] for r in data.values()) and (blk.get("lvs") or {}).get("passed") else 1


if __name__ == "__main__":
    sys.exit(main())
