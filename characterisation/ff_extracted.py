"""clk->Q and setup of the laid-out flip-flops, Magic-extracted (C), on the study's bench (18.6 ps
slews, Q loaded by four sg13g2_inv_1), typ and slow -> reports/flipflops_extracted.md and .json.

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
    a = ap.parse_args()
    lib = Path(a.lib)
    cells = a.cells.split(",")
    models = {c: model(lib, c) for c in cells}
    models.update({KIT[c]: kit_model(lib, KIT[c]) for c in cells if c in KIT})
    tasks, spans = [], []
    for c, m in models.items():
        for cn in spice.CORNERS:
            t = ffbench.tasks_for(m, cn, full=False)
            spans.append((c, cn, len(tasks), len(t)))
            tasks += t
    t0 = time.time()
    res = pool.run_all(ffbench.measure_task, tasks, jobs=a.jobs, label="ff_extracted")
    print(f"[ff_extracted] {len(tasks)} tasks in {time.time() - t0:.0f} s", flush=True)
    data = {}
    for c, cn, i, n in spans:
        r = ffbench.assemble(models[c], cn, res[i:i + n])
        data.setdefault(c, {})[cn] = {k: (None if isinstance(v, float) and math.isnan(v) else v)
                                      for k, v in r.__dict__.items() if k not in ("cell", "corner", "e0", "e1", "leak")}
    (REPO / "reports/flipflops_extracted.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    study = json.loads((REPO / "reports/flipflops_study.json").read_text())
    summ = json.loads((lib / "summary.json").read_text())
    ps = lambda x: "–" if x is None else f"{x * 1e12:.0f}"  # noqa: E731
    out = ["# Flip-flops after layout (Magic-extracted)\n\n",
           "Written by `python -m characterisation.ff_extracted` (numbers: `reports/flipflops_extracted.json`): the "
           "engine v2 layouts of `make ff-cells`, Magic-extracted (C), on the bench of `reports/flipflops_study.md` "
           "(18.6 ps slews, Q loaded by four sg13g2_inv_1, clk->Q 50 %/50 %, setup where clk->Q grows 10 %). "
           "The kit flip-flop's own layout (kit GDS) is extracted the same way (Magic, C) and run on the same bench: the "
           "bold rows compare on equal terms. Schematic rows from `reports/flipflops_study.json`.\n\n"]
    for cn in spice.CORNERS:
        out += [f"## {cn}\n\n", "| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |\n",
                "|---|---|---|---|---|---|---|\n"]
        for c in cells:
            e = data[c][cn]
            mx = lambda a, b: None if a is None or b is None else max(a, b)  # noqa: E731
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
                scq = max(s["clkq_rise"], s["clkq_fall"])
                ssu = max(s["setup_rise"], s["setup_fall"])
                sho = max(s["hold_rise"], s["hold_fall"])
                ar = study[name].get("area_um2")
                out.append(f"| {name} | {kind} | {ps(s['clkq_rise'])} / {ps(s['clkq_fall'])} | {ps(ssu)} | {ps(sho)} | "
                           f"{ps(scq + ssu)} | {'' if ar is None else f'{ar:.2f}'} |\n")
        out.append("\n")
    (REPO / "reports/flipflops_extracted.md").write_text("".join(out))
    print("".join(out))


if __name__ == "__main__":
    main()
