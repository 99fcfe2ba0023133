"""Flip-flop topology study (schematic, typ and slow) on one bench with the kit's flip-flops.

    python -m characterisation.ffstudy [--jobs 2] [--report-only]

Candidates: the kit's sg13g2_dfrbp_1 and sg13g2_sdfbbp_1; master-slave flip-flops of two
clocked static DCVS latches (topology ms, the mission's form) at two sizings; the sense-amplifier
flip-flop (topology sa: precharged clocked DCVS stage with synthesised trees + symmetric SR latch)
at four sizings of dff_r and three of sdff; then the six library cells as committed in cells/seq.
Writes build/ffstudy/results.json, reports/flipflops_study.json (the numbers) and
reports/flipflops_study.md (tables and text).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import ffbench, ffvariants, pool, spice

REPO = spice.REPO
JSON_OUT = REPO / "reports/flipflops_study.json"
MD_OUT = REPO / "reports/flipflops_study.md"
LIB_CELLS = ["dff_r", "dff_s", "dff_rs", "edff", "sdff", "sdff_rs"]

SA_SIZES = {   # name: (base cell, sizes) -- the sizing candidates of the sense-amplifier flip-flop
    "sa_small": ("dff_r", dict(wt=0.74, wn=0.5, wxn=0.5, wp=0.3, wdp=0.74, wdn=0.5)),
    "sa_base": ("dff_r", dict(wt=1.0, wn=0.74, wxn=0.74, wp=0.4, wdp=1.0, wdn=0.74, wcn=0.3, wcp=0.4)),
    "sa_t15": ("dff_r", dict(wt=1.5, wn=1.0, wxn=1.0, wp=0.4, wdp=1.5, wdn=1.0, wcn=0.5, wcp=0.74)),
    "sa_t2": ("dff_r", dict(wt=2.0, wn=1.5, wxn=1.0, wp=0.4, wdp=1.5, wdn=1.0, wcn=0.5, wcp=0.74)),
    "sa_sdff_base": ("sdff", dict(wt=1.0, wn=0.74, wxn=0.74, wp=0.4, wdp=1.0, wdn=0.74, wcn=0.3, wcp=0.4)),
    "sa_sdff_t15": ("sdff", dict(wt=1.5, wn=1.0, wxn=1.0, wp=0.4, wdp=1.5, wdn=1.0, wcn=0.5, wcp=0.74)),
    "sa_sdff_t2": ("sdff", dict(wt=2.0, wn=1.5, wxn=1.0, wp=0.4, wdp=1.5, wdn=1.0, wcn=0.5, wcp=0.74)),
}
MS_SIZES = {
    "ms_base": dict(wn=0.74, wp=0.40),
    "ms_buf": dict(wn=1.0, wp=0.30, wfoot=1.5, wbn=0.74, wbp=1.0),
}


def total_w(model: ffbench.FFModel) -> float:
    import re
    return sum(float(x) for x in re.findall(r" w=([\d.]+)u", model.text or ""))


def candidates(which: str) -> list[tuple[str, ffbench.FFModel]]:
    out = []
    if which in ("all", "study"):
        out += [("kit", ffbench.kit_model("sg13g2_dfrbp_1")), ("kit", ffbench.kit_model("sg13g2_sdfbbp_1"))]
        for n, sz in MS_SIZES.items():
            out.append(("ms", ffvariants.variant("dff_r_ms", n, **sz)))
        for n, (base, sz) in SA_SIZES.items():
            out.append(("sa", ffvariants.variant(base, n, **sz)))
    if which in ("all", "cells"):
        for c in LIB_CELLS:
            out.append(("cell", ffbench.cdl_model(ffvariants.netlist(REPO / "cells/seq" / f"{c}.cell", ffvariants.OUT / "lib"))))
    return out


def run(which: str, jobs: int) -> dict:
    cands = candidates(which)
    tasks, spans = [], []
    for kind, m in cands:
        for cn in spice.CORNERS:
            t = ffbench.tasks_for(m, cn)
            spans.append((kind, m, cn, len(tasks), len(t)))
            tasks += t
    print(f"[ffstudy] {len(cands)} candidates x {len(spice.CORNERS)} corners = {len(tasks)} measurement tasks", file=sys.stderr)
    t0 = time.time()
    res = pool.run_all(ffbench.measure_task, tasks, jobs=jobs, label="ffstudy")
    print(f"[ffstudy] done in {time.time() - t0:.0f} s", file=sys.stderr)
    data = json.loads(JSON_OUT.read_text()) if JSON_OUT.exists() else {}
    for kind, m, cn, a, n in spans:
        r = ffbench.assemble(m, cn, res[a:a + n])
        d = data.setdefault(m.name, {"kind": kind, "note": m.note, "devices": m.devices,
                                      "area_um2": m.area_um2, "total_w_um": round(total_w(m), 2) if m.text else None})
        d.update(kind=kind, note=m.note, devices=m.devices)   # a re-sized cell: its total W follows
        if m.text:
            d["total_w_um"] = round(total_w(m), 2)
        d[cn] = {k: (None if isinstance(v, float) and math.isnan(v) else v) for k, v in r.__dict__.items()
                 if k not in ("cell", "corner")}
    JSON_OUT.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return data


def ps(x):
    return "–" if x is None else f"{x * 1e12:.0f}"


def fj(x):
    return "–" if x is None else f"{x * 1e15:.1f}"


def report(data: dict) -> None:
    from . import ffreport
    MD_OUT.write_text(ffreport.render(data))
    scan = REPO / "reports/scanreg.json"
    (REPO / "reports/flipflops.md").write_text(ffreport.render_cells(data, json.loads(scan.read_text()) if scan.exists() else None))
    print(f"[ffstudy] wrote {MD_OUT}", file=sys.stderr)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--which", choices=["all", "study", "cells"], default="all")
    ap.add_argument("--report-only", action="store_true")
    a = ap.parse_args()
    data = json.loads(JSON_OUT.read_text()) if a.report_only else run(a.which, a.jobs)
    report(data)


if __name__ == "__main__":
    main()
