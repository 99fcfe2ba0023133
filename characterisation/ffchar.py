"""Liberty characterisation of the flip-flops (ngspice, typ and slow) -> views/chardata_ff/<corner>/<cell>.json.

    python -m characterisation.ffchar [--cells dff_r,...] [--corners typ,slow] [--jobs 2]

Netlists: every flip-flop laid out by engine v2 (its cells/seq/*.cell says `engine v2`; `make ff-cells`
puts the GDS in build/fflib) is characterised Magic-extracted (C), as the combinational cells; one
without a layout falls back to the netlist stage's CDL (schematic, ad/as/pd/ps per device), and its
JSON and Liberty entry say so.
Tables (ns, pF):
  CLK -> Q / Q_N (rising_edge) and RESET_B / SET_B -> Q / Q_N (clear / preset): index_1 = input
  transition (CLK or the async pin) SLEWS, index_2 = load on Q and Q_N LOADS;
  setup / hold of every data pin against CLK: index_1 = the data pin's transition SLEWS, index_2 =
  CLK transition (one value, 18.6 ps); recovery / removal of RESET_B / SET_B: one entry each.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import ffbench, ffcheck, ffvariants, pool, spice

REPO = spice.REPO
OUT = REPO / "views/chardata_ff"
LAYOUT = REPO / "build/fflib"        # make ff-cells
HEIGHT_UM = 5.04
SLEWS = [18.6e-12, 100e-12]          # 20-80 %
LOADS = [2e-15, 10e-15, 30e-15]
CLK_SLEW = 18.6e-12
CELLS = ["dff_r", "dff_s", "dff_rs", "edff", "sdff", "sdff_rs"]


def laid_out(cell: str) -> bool:
    """The cell's description asks for a layout (engine v2): it must then be characterised extracted."""
    return ffcheck.cell_keys(REPO / "cells/seq" / f"{cell}.cell").get("engine") == ["v2"]


def extracted_path(cell: str, lib: Path = LAYOUT) -> Path:
    return Path(lib) / f"{cell}.magic_C.spice"


def prepare(cells: list[str], lib: Path = LAYOUT) -> None:
    """Magic-extract (C) every laid-out cell whose extraction is missing or older than its GDS, once,
    before the workers start (a file lock keeps parallel test workers from extracting together)."""
    import fcntl
    from extraction import pex
    lib = Path(lib)
    need = [c for c in cells if laid_out(c)]
    if not need:
        return
    for c in need:
        if not (lib / f"{c}.gds").is_file():
            raise RuntimeError(f"cells/seq/{c}.cell: says `engine v2` but {lib / (c + '.gds')} is missing (run make ff-cells)")
    lib.mkdir(parents=True, exist_ok=True)
    with open(lib / ".extract.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        for c in need:
            gds, ext = lib / f"{c}.gds", extracted_path(c, lib)
            if ext.is_file() and ext.stat().st_mtime >= gds.stat().st_mtime:
                continue
            print(f"[ffchar] Magic-extracting {c} (C) from {gds}", file=sys.stderr, flush=True)
            pex.extract(gds, c, "magic", "C", cdl=lib / f"{c}.cdl", out=ext, run_dir=lib / "pex_char" / c)


def area_um2(cell: str, lib: Path = LAYOUT) -> float | None:
    s = Path(lib) / "summary.json"
    if not laid_out(cell) or not s.is_file():
        return None
    e = json.loads(s.read_text()).get(cell)
    return round(e["width_um"] * HEIGHT_UM, 4) if e else None


def model_for(cell: str) -> ffbench.FFModel:
    """Magic-extracted layout (prepare() made it) if the cell is laid out, else the schematic CDL."""
    if laid_out(cell):
        from extraction import pex
        ext = extracted_path(cell)
        if not ext.is_file():
            raise RuntimeError(f"{cell}: no extracted netlist {ext} (ffchar.prepare() extracts it)")
        pins = pex.subckt_pins(ext.read_text(), cell)
        return ffbench.extracted_model(ext, cell, pins, "Magic-extracted (C) layout of engine v2 (build/fflib)")
    return ffbench.cdl_model(ffvariants.netlist(REPO / "cells/seq" / f"{cell}.cell", ffvariants.OUT / "lib"))


def netlist_note(cell: str) -> str:
    if laid_out(cell):
        return "Magic-extracted (C) layout of engine v2 (build/fflib)"
    return "schematic (netlist stage CDL, ad/as/pd/ps per device); no layout, not extracted"


def data_pins(cell: str) -> list[str]:
    return ffcheck.cell_keys(REPO / "cells/seq" / f"{cell}.cell")["inputs"]


def async_pins(cell: str) -> list[str]:
    k = ffcheck.cell_keys(REPO / "cells/seq" / f"{cell}.cell")
    return [k[x][0] for x in ("reset", "set") if x in k]


def tasks_for(cell: str, cname: str) -> list[tuple]:
    t = [(cell, cname, "clk", (e, s, l)) for e in ("rise", "fall") for s in SLEWS for l in LOADS]
    for p in async_pins(cell):
        t += [(cell, cname, "async", (p, s, l)) for s in SLEWS for l in LOADS]
        t += [(cell, cname, "recovery", (p,)), (cell, cname, "removal", (p,))]
    for p in data_pins(cell):
        if p == "SE":
            continue   # SE's constraint is not characterised (said in the Liberty): it selects SI over D
        for kind in ("setup", "hold"):
            t += [(cell, cname, kind, (p, e, s)) for e in ("rise", "fall") for s in SLEWS]
    t += [(cell, cname, "minhigh", (e,)) for e in ("rise", "fall")]
    t += [(cell, cname, "caps", ()), (cell, cname, "leak", ())]
    return t


def run_task(task):
    try:
        return _run_task(task)
    except RuntimeError as e:
        print(f"[ffchar] {task[:3]}: {e}", file=sys.stderr, flush=True)
        return None


def _run_task(task):
    cell, cname, kind, args = task
    m, c = model_for(cell), spice.CORNERS[cname]
    if kind == "clk":
        e, s, l = args
        return ffbench.clk_arc(m, c, e, ffbench.Cond(s, CLK_SLEW, l))
    if kind == "async":
        p, s, l = args
        return ffbench.async_arc(m, c, p, ffbench.Cond(CLK_SLEW, s, l))
    if kind == "recovery":
        return ffbench.recovery_time(m, c, args[0])
    if kind == "removal":
        return ffbench.removal_time(m, c, args[0])
    if kind in ("setup", "hold"):
        p, e, s = args
        cond = ffbench.Cond(CLK_SLEW, s, None)
        nom = ffbench.clkq(m, c, e, cond=cond, pin=p)
        if nom is None:
            return float("nan")
        f = ffbench.setup_time if kind == "setup" else ffbench.hold_time
        return f(m, c, e, nom, cond=cond, pin=p)
    if kind == "minhigh":
        return ffbench.min_high(m, c, args[0])
    if kind == "caps":
        return ffbench.pin_caps(m, c)
    if kind == "leak":
        return ffbench.leakage(m, c)
    raise ValueError(kind)


def assemble(cell: str, cname: str, tasks: list, res: list) -> dict:
    c = spice.CORNERS[cname]
    ns = lambda x: None if x is None or (isinstance(x, float) and math.isnan(x)) else round(x * 1e9, 6)  # noqa: E731
    d = {"cell": cell, "corner": cname,
         "conditions": {"process": c.lib, "temperature": c.temp, "voltage": c.vdd},
         "netlist": netlist_note(cell), "area_um2": area_um2(cell),
         "index_slew_ns": [s * 1e9 for s in SLEWS], "index_load_pf": [l * 1e12 for l in LOADS],
         "clk_slew_ns": CLK_SLEW * 1e9, "arcs": {}, "constraints": {}}
    for (cl, cn, kind, args), r in zip(tasks, res):
        if kind == "clk":
            e, s, l = args
            a = d["arcs"].setdefault("CLK", {})
            for out in ("q", "qn"):
                edge = e if out == "q" else ("fall" if e == "rise" else "rise")
                key = f"{'Q' if out == 'q' else 'Q_N'}/{edge}"
                a.setdefault(key, {"delay": [[None] * len(LOADS) for _ in SLEWS], "transition": [[None] * len(LOADS) for _ in SLEWS]})
                i, j = SLEWS.index(s), LOADS.index(l)
                a[key]["delay"][i][j] = ns(r[out]) if r else None
                a[key]["transition"][i][j] = ns(r[out + "_tran"]) if r else None
        elif kind == "async":
            p, s, l = args
            a = d["arcs"].setdefault(p, {})
            qe = "fall" if p == "RESET_B" else "rise"
            for out in ("q", "qn"):
                edge = qe if out == "q" else ("rise" if qe == "fall" else "fall")
                key = f"{'Q' if out == 'q' else 'Q_N'}/{edge}"
                a.setdefault(key, {"delay": [[None] * len(LOADS) for _ in SLEWS], "transition": [[None] * len(LOADS) for _ in SLEWS]})
                i, j = SLEWS.index(s), LOADS.index(l)
                a[key]["delay"][i][j] = ns(r[out]) if r else None
                a[key]["transition"][i][j] = ns(r[out + "_tran"]) if r else None
        elif kind in ("recovery", "removal"):
            d["constraints"].setdefault(args[0], {})[kind] = ns(r)
        elif kind in ("setup", "hold"):
            p, e, s = args
            t = d["constraints"].setdefault(p, {}).setdefault(f"{kind}/{e}", [None] * len(SLEWS))
            t[SLEWS.index(s)] = ns(r)
        elif kind == "minhigh":
            d["constraints"].setdefault("CLK", {})[f"min_high/{args[0]}"] = ns(r)
        elif kind == "caps":
            d["caps_pf"] = {p: round(v * 1e12, 7) for p, v in r.items()}
        elif kind == "leak":
            d["leakage_nw"] = {k: round(v * 1e9, 5) for k, v in r.items()}
    return d   # transitions: 20-80 % times as measured (slew thresholds 20/80 in the Liberty)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", help="measure only this kind (e.g. minhigh) and update the existing JSON")
    a = ap.parse_args()
    cells, corners = a.cells.split(","), a.corners.split(",")
    tasks, spans = [], []
    for cell in cells:
        for cn in corners:
            t = [x for x in tasks_for(cell, cn) if not a.only or x[2] == a.only]
            spans.append((cell, cn, len(tasks), len(t)))
            tasks += t
    print(f"[ffchar] {len(cells)} cells x {len(corners)} corners: {len(tasks)} measurement tasks", file=sys.stderr)
    prepare(cells)
    t0 = time.time()
    res = pool.run_all(run_task, tasks, jobs=a.jobs, label="ffchar")
    for cell, cn, s, n in spans:
        d = assemble(cell, cn, tasks[s:s + n], res[s:s + n])
        p = OUT / cn / f"{cell}.json"
        if a.only:   # merge the new measurements into the existing data
            old = json.loads(p.read_text())
            for k, v in d["constraints"].items():
                old["constraints"].setdefault(k, {}).update(v)
            if a.only == "clk":
                old["arcs"]["CLK"] = d["arcs"]["CLK"]
            d = old
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(d, indent=1) + "\n")
        print(f"[ffchar] wrote {p}", file=sys.stderr)
    print(f"[ffchar] done in {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
