"""`make pex`: extract every build/cells/dcvs_*.gds with Magic (C, R+C) and klayout-pex (2.5D C, R+C)
in a process pool, check the extracted devices against the CDL, and write reports/extraction.md.

    python extraction/run_all.py [--cells build/cells] [--report reports/extraction.md] [-j N]
        [--func]   also run the functional check (typ, slow) on every extracted netlist

Exit 1 when any extraction fails or any device check fails. A missing extractor is a failure too: klayout-pex
is an install step of `make pex` (`make kpex-setup`), so its rows say 'missing' and the run exits 1. Numbers in the report are trends named by extractor,
never pass marks; the device check and the functional check are real checks.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from extraction import pex  # noqa: E402

CONFIGS = [("magic", "C"), ("magic", "RC"), ("kpex", "C"), ("kpex", "RC")]
ENGINE_NAME = {"magic": "Magic", "kpex": "klayout-pex 2.5D", "schematic": "schematic"}


def one(gds: str, cell: str, engine: str, mode: str, func: bool) -> dict:
    t0 = time.time()
    r = {"cell": cell, "engine": engine, "mode": mode, "status": "ok", "why": ""}
    try:
        p = pex.extract(gds, cell, engine, mode)
    except pex.PexUnavailable as e:   # an install step not done: a failure, said as such
        r.update(status="missing", why=str(e), seconds=time.time() - t0)
        return r
    except pex.PexError as e:
        r.update(status="error", why=str(e), seconds=time.time() - t0)
        return r
    cdl = Path(gds).with_suffix(".cdl")
    ok, why = pex.check_devices(p, cdl, cell)
    devs = pex.devices(p, cell)
    caps = pex.net_caps(p, cell)
    r.update(path=str(p), extractor=pex.extractor_of(p), dev_ok=ok, dev_why=why, n_dev=len(devs),
             sizes=sorted({(m, round(w, 3), round(l_, 3)) for m, *_x, w, l_ in devs}),
             caps={k: caps.get(k) for k in ("Y", "Y_N")},
             gnd={k: pex.pair_cap(p, cell, k, "VSS") for k in ("Y", "Y_N")},
             n_r=sum(1 for l_ in Path(p).read_text().splitlines() if l_.startswith("R")),
             n_c=sum(1 for l_ in Path(p).read_text().splitlines() if l_.startswith("C")))
    if not ok:
        r["status"] = "device mismatch"
    if func:
        r["func"] = {}
        for corner in ("typ", "slow"):
            fok, rows = pex.functional(p, cell, corner)
            r["func"][corner] = (fok, len(rows))
            if not fok:
                r["status"] = "functional FAIL"
    r["seconds"] = time.time() - t0
    return r


def schematic(gds: str, cell: str) -> dict:
    t0 = time.time()
    r = {"cell": cell, "engine": "schematic", "mode": "-", "status": "ok", "why": "", "func": {}}
    for corner in ("typ", "slow"):
        ok, rows = pex.functional_schematic(Path(gds).with_suffix(".cdl"), cell, corner)
        r["func"][corner] = (ok, len(rows))
        if not ok:
            r["status"] = "functional FAIL (schematic)"
    r["seconds"] = time.time() - t0
    return r


def timing(gds: str, cell: str, engine: str, mode: str) -> dict:
    """FO4 delay trend at typ (characterisation/benches.py's dcvs_fo4: every stage, driver and loads is the same netlist)."""
    from characterisation import benches, spice
    t0 = time.time()
    r = {"cell": cell, "engine": engine, "mode": mode, "kind": "fo4", "status": "ok", "why": ""}
    try:
        if engine == "schematic":
            m = pex.schematic_model(Path(gds).with_suffix(".cdl"), cell)
        else:
            m = pex.gate_model(pex.OUT / f"{engine}_{mode}" / f"{cell}.spice", cell)
        tm = benches.dcvs_fo4(m, spice.CORNERS["typ"], pex.OUT / "fo4" / f"{engine}_{mode}" / cell)
        r.update(avg=tm.avg, ok=tm.ok, power=tm.power, vmin=tm.vmin, vmax=tm.vmax)
    except (pex.PexError, OSError) as e:
        r.update(status="error", why=str(e))
    r["seconds"] = time.time() - t0
    return r


def fmt_sizes(sizes):
    out = []
    for m, w, l_ in sizes:
        out.append(f"{'n' if 'nmos' in m else 'p'} {w:g}/{l_:g}")
    return ", ".join(out)


def report(results, path: Path, func: bool, secs: float, fo4=()):
    cells = sorted({r["cell"] for r in results})
    by = {(r["cell"], r["engine"], r["mode"]): r for r in results}
    L = ["# Parasitic extraction of the DCVS cells",
         "",
         "Written by `make pex` (extraction/run_all.py, extraction/pex.py). Every number names its extractor:",
         "**Magic** (kit magicrc; C = `ext2spice cthresh 0`, R+C = `extresist all` + `ext2spice extresist on`) and",
         "**klayout-pex 2.5D** (kpex `--2.5D --mode CC` or `RC`). Capacitances are *trends*, never pass marks:",
         "the two engines model different field solvers and do not agree (Magic counts the substrate/well",
         "area caps in R+C mode to global node 0, which pex.py maps to VSS, so its R+C totals are larger).",
         "The device check (extracted devices vs the CDL in count, W and L, grouped by model and gate net)",
         "is a real check" + (", as is the functional check (every input vector, Q and QB within 10 % of the rails, typ and slow)." if func else "."),
         "",
         "C(Y), C(Y_N): total capacitance in fF on the output net (every C card touching the net or one of its",
         "resistor sub-nodes, couplings counted in full; wells tied to their rail, substrate = VSS).",
         "",
         "C(Y,VSS): the part of C(Y) that goes to VSS (substrate and ground). Magic R+C lumps much more here than",
         "Magic C does (its extresist sub-node caps to node 0), so Magic R+C totals run high: read them with care.",
         "",
         "| cell | extractor | mode | devices | sizes W/L (um) | device check | C(Y) fF | C(Y_N) fF | C(Y,VSS) fF | R cards | C cards |"
         + (" functional typ / slow |" if func else ""),
         "|---|---|---|---|---|---|---|---|---|---|---|" + ("---|" if func else "")]
    notes = []
    for c in cells:
        rs = by.get((c, "schematic", "-"))
        if rs is not None:
            f = rs["func"]
            L.append(f"| {c} | schematic (CDL, no parasitics) | - | | | | | | | | | "
                     + " / ".join(("pass" if f[k][0] else "FAIL") + f" ({f[k][1]} windows)" for k in ("typ", "slow")) + " |")
        for e, m in CONFIGS:
            r = by.get((c, e, m))
            if r is None:
                continue
            name = ENGINE_NAME[e]
            mode = "C" if m == "C" else "R+C"
            if r["status"] in ("missing", "error"):
                L.append(f"| {c} | {name} | {mode} | {r['status']} | | | | | | | |" + (" |" if func else ""))
                notes.append(f"- {c} {name} {mode}: {r['status']}: {r['why']}")
                continue
            cy, cyn = r["caps"]["Y"], r["caps"]["Y_N"]
            dc = "match" if r["dev_ok"] else "MISMATCH"
            if not r["dev_ok"]:
                notes.append(f"- {c} {name} {mode}: device mismatch: " + "; ".join(r["dev_why"]))
            row = (f"| {c} | {name} | {mode} | {r['n_dev']} | {fmt_sizes(r['sizes'])} | {dc} | "
                   f"{cy:.3f} | {cyn:.3f} | {r['gnd']['Y']:.3f} | {r['n_r']} | {r['n_c']} |")
            if func:
                f = r.get("func", {})
                row += " " + " / ".join(("pass" if f[k][0] else "FAIL") + f" ({f[k][1]} windows)" for k in ("typ", "slow")) + " |"
            L.append(row)
    if fo4:
        fb = {(r["cell"], r["engine"], r["mode"]): r for r in fo4}
        heads = [("schematic", "-")] + CONFIGS
        L += ["", "## FO4 delay trend at typ (mos_tt, 27 C, 1.2 V)", "",
              "characterisation/benches.dcvs_fo4: ideal source -> two stages -> DUT at fan-out 4 (3 dummies) -> 4 loads,",
              "every instance the same netlist; average of the four Q/QB edges, in ps. The schematic has no parasitics",
              "and no junction areas (the CDL carries no ad/as), so it is the lower bound. A trend, not a pass mark.", "",
              "| cell | " + " | ".join("schematic" if e == "schematic" else f"{ENGINE_NAME[e]} {'C' if m == 'C' else 'R+C'}"
                                       for e, m in heads) + " |",
              "|---|" + "---|" * len(heads)]
        for c in sorted({r["cell"] for r in fo4}):
            cellv = []
            for e, m in heads:
                r = fb.get((c, e, m))
                if r is None:
                    cellv.append("-")
                elif not r.get("avg"):
                    sw = (f" (DUT output {r['vmin']:.2f}..{r['vmax']:.2f} V)"
                          if r.get("vmin") is not None and r.get("vmax") is not None else "")
                    cellv.append("no switching" + sw)
                else:
                    cellv.append(f"{r['avg'] * 1e12:.1f}" + ("" if r.get("ok") else " (not full swing)"))
            L.append(f"| {c} | " + " | ".join(cellv) + " |")
    ratios = []
    for c in cells:
        a_, b_ = by.get((c, "kpex", "C")), by.get((c, "magic", "C"))
        if a_ and b_ and a_.get("caps") and b_.get("caps"):
            ratios += [a_["caps"][k] / b_["caps"][k] for k in ("Y", "Y_N") if b_["caps"][k]]
    if ratios:
        L += ["", f"klayout-pex 2.5D C / Magic C on the output nets: {min(ratios):.2f} to {max(ratios):.2f} "
              f"(mean {sum(ratios) / len(ratios):.2f}, {len(ratios)} nets): the engines disagree by this much."]
    L += ["", f"{len(results)} extractions of {len(cells)} cells in {secs:.0f} s."]
    if notes:
        L += ["", "## Notes", ""] + notes
    L += ["", "Extracted netlists: build/extraction/<engine>_<mode>/<cell>.spice (not committed).", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=str(ROOT / "build/cells"))
    ap.add_argument("--report", default=str(ROOT / "reports/extraction.md"))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--func", action="store_true", help="also run the functional check at typ and slow")
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from build/extraction/results.json of the last run")
    ap.add_argument("--timing", action="store_true",
                    help="also an FO4 delay trend at typ for the cells without _tt (after the extractions)")
    a = ap.parse_args(argv)
    saved = pex.OUT / "results.json"
    if a.report_only:
        d = json.loads(saved.read_text())
        report(d["results"], Path(a.report), d["func"], d["seconds"], d["fo4"])
        print(f"pex: wrote {a.report} from {saved}")
        return 0
    # the DCVS logic cells (a gate spec in characterisation.cells: function, trees); dcvs_buf_x2/x4 are
    # buffers, characterised with the interface cells (views/characterise.py)
    from characterisation import cells as chcells
    gdss = [g for g in sorted(Path(a.cells).glob("dcvs_*.gds")) if pex.dcvs_kind(g.stem) in chcells.DCVS]
    if not gdss:
        print(f"pex: no dcvs_*.gds in {a.cells} (run `make cells`)", file=sys.stderr)
        return 2
    ok, why = pex.kpex_available()
    if not ok:
        print(f"pex: klayout-pex MISSING (its rows fail): {why}", flush=True)
    jobs = [(str(g), g.stem, e, m) for g in gdss for e, m in CONFIGS]
    if a.func:
        jobs += [(str(g), g.stem, "schematic", "-") for g in gdss]
    n, t0, results = len(jobs), time.time(), []
    print(f"pex: {len(gdss)} cells x {len(CONFIGS)} extractions = {n} jobs, {a.jobs} at a time", flush=True)
    with ProcessPoolExecutor(max_workers=a.jobs) as ex:
        futs = {(ex.submit(schematic, *j[:2]) if j[2] == "schematic" else ex.submit(one, *j, a.func)): j
                for j in jobs}
        for k, f in enumerate(as_completed(futs), 1):
            r = f.result()
            results.append(r)
            extra = ""
            if r["engine"] == "schematic":
                extra = " functional typ/slow " + "/".join("pass" if r["func"][k][0] else "FAIL" for k in ("typ", "slow"))
            elif r["status"] not in ("missing", "error"):
                extra = f" C(Y)={r['caps']['Y']:.3f} fF C(Y_N)={r['caps']['Y_N']:.3f} fF devices {r['n_dev']}"
            print(f"[{k} of {n}, {time.time() - t0:.1f} s] {r['cell']} {r['engine']} {r['mode']}: {r['status']}"
                  f"{extra} ({r['seconds']:.1f} s)" + (f" -- {r['why']}" if r["why"] and r["status"] == "error" else ""),
                  flush=True)
    fo4 = []
    if a.timing:
        tj = [(str(g), g.stem, e, m) for g in gdss if not g.stem.endswith("_tt")
              for e, m in [("schematic", "-")] + CONFIGS]
        done = {(r["cell"], r["engine"], r["mode"]) for r in results if r["status"] not in ("missing", "error")}
        tj = [j for j in tj if j[2] == "schematic" or (j[1], j[2], j[3]) in done]
        print(f"pex: FO4 delay trend at typ, {len(tj)} runs", flush=True)
        with ProcessPoolExecutor(max_workers=a.jobs) as ex:
            futs = [ex.submit(timing, *j) for j in tj]
            for k, f in enumerate(as_completed(futs), 1):
                r = f.result()
                fo4.append(r)
                v = f"{r['avg'] * 1e12:.1f} ps" if r.get("avg") else f"none ({r['why']})"
                print(f"[fo4 {k} of {len(tj)}, {time.time() - t0:.1f} s] {r['cell']} {r['engine']} {r['mode']}: "
                      f"avg delay {v} ({r['seconds']:.1f} s)", flush=True)
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps({"results": results, "func": a.func, "seconds": time.time() - t0, "fo4": fo4},
                                indent=1, default=str))
    report(results, Path(a.report), a.func, time.time() - t0, fo4)
    print(f"pex: wrote {a.report}")
    fails = [r for r in results if r.get("func") and not all(v[0] for v in r["func"].values())]
    if fails:
        path = Path(a.report)
        L = path.read_text().splitlines()
        L += ["", "## Functional failures", "",
              "The functional check is a real check (every input vector, each after one of the opposite output,",
              "held 1.5 ns; Q and QB within 10 % of the rails). It failed on:", ""]
        for r in sorted(fails, key=lambda r: (r["cell"], r["engine"], r["mode"])):
            bad_c = [k for k, v in r["func"].items() if not v[0]]
            L.append(f"- {r['cell']} {ENGINE_NAME.get(r['engine'], r['engine'])} {r['mode']}: {', '.join(bad_c)}")
        L += ["", "Where the schematic row fails too, the cause is the cell's sizing (the latch pMOS against the",
              "nMOS stack at that corner), not the layout's parasitics.", ""]
        path.write_text("\n".join(L))
    bad = [r for r in results if r["status"] != "ok"]
    for r in bad:
        print(f"pex: FAIL {r['cell']} {r['engine']} {r['mode']}: {r['status']} {r.get('why', '')} {r.get('dev_why', '')}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
