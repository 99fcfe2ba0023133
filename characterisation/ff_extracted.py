"""clk->Q, setup, hold, energy per cycle and leakage of the laid-out flip-flops, Magic-extracted (C), on the
study's bench (18.6 ps slews, Q loaded by four sg13g2_inv_1), typ and slow -> reports/flipflops_extracted.md
and .json.

    python -m characterisation.ff_extracted [--lib build/fflib] [--cells dff_r,sdff] [--jobs 2]

Beside each: the kit flip-flop's own layout extracted the same way on the same bench (equal terms), and
the schematic numbers of both (reports/flipflops_study.json).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from characterisation import ffbench, pool, spice  # noqa: E402

REPO = spice.REPO
KIT = {"dff_r": "sg13g2_dfrbp_1", "sdff": "sg13g2_sdfbbp_1"}
HEIGHT_UM = 5.04


def model(lib: Path, cell: str) -> ffbench.FFModel:
    from extraction import pex
    ext = pex.extract(lib / f"{cell}.gds", cell, "magic", "C", cdl=lib / f"{cell}.cdl",
                      out=lib / f"{cell}.magic_C.spice")
    pins = pex.subckt_pins(ext.read_text(), cell)
    return ffbench.extracted_model(ext, cell, pins, "Magic-extracted (C) layout of engine v2")


def kit_model(lib: Path, cell: str) -> ffbench.FFModel:
    """The kit flip-flop's own layout (kit GDS, kit CDL pins), Magic-extracted the same way as ours."""
    from extraction import pex
    k = spice.KIT / "libs.ref/sg13g2_stdcell"
    ext = pex.extract(k / "gds/sg13g2_stdcell.gds", cell, "magic", "C", cdl=k / "cdl/sg13g2_stdcell.cdl",
                      out=lib / f"{cell}.magic_C.spice", run_dir=lib / "pex_runs" / cell)
    pins = [{"SCD": "SI", "SCE": "SE"}.get(p, p) for p in pex.subckt_pins(ext.read_text(), cell)]
    return ffbench.extracted_model(ext, cell, pins, "kit layout, Magic-extracted (C)")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=str(REPO / "build/fflib"))
    ap.add_argument("--cells", default="dff_r,sdff")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from the committed JSON")
    a = ap.parse_args()
    corners = a.corners.split(",")
    lib = Path(a.lib)
    cells = a.cells.split(",")
    if a.report_only:
        write_report(json.loads((REPO / "reports/flipflops_extracted.json").read_text()), cells, corners, lib)
        return
    models = {c: model(lib, c) for c in cells}
    models.update({KIT[c]: kit_model(lib, KIT[c]) for c in cells if c in KIT})
    tasks, spans = [], []
    for c, m in models.items():
        for cn in corners:
            t = ffbench.tasks_for(m, cn, full=True)
            spans.append((c, cn, len(tasks), len(t)))
            tasks += t
    t0 = time.time()
    res = pool.run_all(ffbench.measure_task, tasks, jobs=a.jobs, label="ff_extracted")
    print(f"[ff_extracted] {len(tasks)} tasks in {time.time() - t0:.0f} s", flush=True)
    data = {}
    for c, cn, i, n in spans:
        r = ffbench.assemble(models[c], cn, res[i:i + n])
        data.setdefault(c, {})[cn] = {k: (None if isinstance(v, float) and math.isnan(v) else v)
                                      for k, v in r.__dict__.items() if k not in ("cell", "corner")}
    (REPO / "reports/flipflops_extracted.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    write_report(data, cells, corners, lib)


def write_report(data, cells, corners, lib):
    study = json.loads((REPO / "reports/flipflops_study.json").read_text())
    summ = json.loads((lib / "summary.json").read_text())
    ps = lambda x: "–" if x is None else f"{x * 1e12:.0f}"  # noqa: E731
    out = ["# Flip-flops after layout (Magic-extracted)\n\n",
           "Written by `python -m characterisation.ff_extracted` (numbers: `reports/flipflops_extracted.json`): the "
           "engine v2 layouts of `make ff-cells`, Magic-extracted (C), on the bench of `reports/flipflops_study.md` "
           "(18.6 ps slews, Q loaded by four sg13g2_inv_1, clk->Q 50 %/50 %, setup where clk->Q grows 10 %). "
           "The kit flip-flop's own layout (kit GDS) is extracted the same way (Magic, C) and run on the same bench: the "
           "bold rows compare on equal terms. Schematic rows from `reports/flipflops_study.json`.\n\n"]
    for cn in corners:
        out += [f"## {cn}\n\n", "| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |\n",
                "|---|---|---|---|---|---|---|\n"]
        for c in cells:
            e = data[c][cn]
            mx = lambda a, b: None if a is None or b is None else ffbench.worst_edge(a, b)  # noqa: E731
            cq, su, ho = mx(e["clkq_rise"], e["clkq_fall"]), mx(e["setup_rise"], e["setup_fall"]), mx(e["hold_rise"], e["hold_fall"])
            area = summ[c]["width_um"] * HEIGHT_UM
            out.append(f"| {c} | extracted | {ps(e['clkq_rise'])} / {ps(e['clkq_fall'])} | {ps(su)} | {ps(ho)} | "
                       f"**{ps(None if cq is None or su is None else cq + su)}** | {area:.2f} |\n")
            if c in KIT:
                k = data[KIT[c]][cn]
                kcq, ksu, kho = mx(k["clkq_rise"], k["clkq_fall"]), mx(k["setup_rise"], k["setup_fall"]), mx(k["hold_rise"], k["hold_fall"])
                out.append(f"| {KIT[c]} | kit, extracted | {ps(k['clkq_rise'])} / {ps(k['clkq_fall'])} | {ps(ksu)} | {ps(kho)} | "
                           f"**{ps(None if kcq is None or ksu is None else kcq + ksu)}** | {study[KIT[c]]['area_um2']:.2f} |\n")
            for name, kind in ((c, "schematic"), (KIT.get(c), "kit, schematic")):
                s = study.get(name, {}).get(cn) if name else None
                if not s:
                    continue
                scq = ffbench.worst_edge(s["clkq_rise"], s["clkq_fall"])
                ssu = ffbench.worst_edge(s["setup_rise"], s["setup_fall"])
                sho = ffbench.worst_edge(s["hold_rise"], s["hold_fall"])
                ar = study[name].get("area_um2")
                out.append(f"| {name} | {kind} | {ps(s['clkq_rise'])} / {ps(s['clkq_fall'])} | {ps(ssu)} | {ps(sho)} | "
                           f"{ps(scq + ssu)} | {'' if ar is None else f'{ar:.2f}'} |\n")
        out.append("\n")
        out += [f"Energy and leakage at {cn}, extracted both sides (the study's bench: energy per 2 ns cycle from VDD at "
                "activity 0 and 1, leakage in the four CLK/Q states):\n\n",
                "| flip-flop | netlist | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) |\n",
                "|---|---|---|---|\n"]
        for c in cells:
            for name, kind in ((c, "extracted"), (KIT.get(c), "kit, extracted")):
                if not name or name not in data:
                    continue
                e = data[name][cn]
                fj = lambda x: "–" if x is None else f"{x * 1e15:.1f}"  # noqa: E731
                lk = " / ".join(f"{v * 1e9:.2f}" for _, v in sorted((e.get("leak") or {}).items())) or "–"
                out.append(f"| {name} | {kind} | {fj(e.get('e0'))} / {fj(e.get('e1'))} | {lk} |\n")
        out.append("\n")
        for c in cells:
            o, k = data[c][cn], data.get(KIT.get(c), {}).get(cn)
            if k and o.get("e0") and k.get("e0") and o.get("leak") and k.get("leak"):
                out.append(f"- {c} against {KIT[c]} at {cn}: energy {o['e0'] / k['e0']:.2f} x (a=0) and "
                           f"{o['e1'] / k['e1']:.2f} x (a=1), worst-state leakage {max(o['leak'].values()) / max(k['leak'].values()):.1f} x"
                           " (ours leaks with CLK low: the precharged sense stage).\n")
        out.append("\n")
    (REPO / "reports/flipflops_extracted.md").write_text("".join(out))
    print("".join(out))


if __name__ == "__main__":
    main()
