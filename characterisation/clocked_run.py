"""The clocked cells' long runs, each writing its data under reports/clocked/ (small JSON, committed) or
views/chardata_clocked/ (Liberty data); `report` renders reports/clocked.md from them.

    python -m characterisation.clocked_run sizing   # maj3 W sweep, typ and slow (schematic)
    python -m characterisation.clocked_run char     # Magic-C extraction of every built clocked cell, Liberty data
    python -m characterisation.clocked_run share    # maj3 charge sharing: every ordered vector pair, typ and slow
    python -m characterisation.clocked_run hold     # keeper: 10 us evaluate hold at slow, with and without MPK0
    python -m characterisation.clocked_run report   # reports/clocked.md
Options: --jobs N (default 2). Progress: one line per run (n of N, what, seconds).
"""
from __future__ import annotations

import argparse
import itertools
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import clocked as ck  # noqa: E402
from characterisation import spice  # noqa: E402

CELLS = REPO / "build/clocked/cells"
DATA = REPO / "reports/clocked"
CHARDATA = REPO / "views/chardata_clocked"
SWEEP_WN = (0.5, 0.6, 0.8, 1.0)
SWEEP_WP = (0.3, 0.5, 0.8)
HOLD_NS = 10000.0
T0 = time.time()


def log(msg):
    print(f"[clocked {time.time() - T0:6.1f} s] {msg}", flush=True)


def cell_files():
    return sorted((REPO / "cells/clocked").glob("*.cell"))


def keys(cell_file):
    """The description's keys as lists of words, read by the one reader of cell files (views/cellspec)."""
    from characterisation.ffcheck import cell_keys
    return cell_keys(cell_file)


def footed(cell_file):
    return keys(cell_file)["foot"][0] == "clocked"


def schematic(cell: str) -> Path:
    """The generator's CDL of a built cell as an ngspice subckt (X calls to the kit models)."""
    return ck.cdl_as_spice(CELLS / f"{cell}.cdl", REPO / f"build/clocked/sch/{cell}.spice")


def extracted(cell: str) -> Path:
    from extraction import pex
    p = pex.extract(CELLS / f"{cell}.gds", cell, "magic", "C", cdl=CELLS / f"{cell}.cdl",
                    out=REPO / f"build/clocked/magic_C/{cell}.spice")
    ok, why = pex.check_devices(p, CELLS / f"{cell}.cdl", cell)
    if not ok:
        raise RuntimeError(f"{cell}: extracted devices differ from the CDL: {why}")
    return ck.name_nodes(p, CELLS / f"{cell}.cdl", cell, p)


def pmap(fn, items, jobs):
    out = []
    with ThreadPoolExecutor(jobs) as ex:
        for k, r in enumerate(ex.map(fn, items), 1):
            out.append(r)
    return out


# ------------------------------------------------------------------------------------------ sizing

def sizing(jobs):
    """maj3 (footless, the carry cell) at every (wn, wp): an input arriving in evaluate -> output,
    worst over the vectors, FO2 of the same cell; typ and slow. Structure: the generator's netlist
    of cells/clocked/clk_maj3_x1.cell, W rewritten."""
    base = schematic("clk_maj3_x1")
    cf = REPO / "cells/clocked/clk_maj3_x1.cell"
    runs = [(wn, wp, c) for wn in SWEEP_WN for wp in SWEEP_WP for c in ("typ", "slow")]

    def one(x):
        wn, wp, c = x
        t = time.time()
        nm = f"clk_maj3_x1_{wn:g}_{wp:g}".replace(".", "p")
        p = ck.resize(base, REPO / f"build/clocked/sizing/{nm}_{c}.spice", wn, wp, nm)
        p.write_text(p.read_text().replace(".SUBCKT clk_maj3_x1 ", f".SUBCKT {nm} "))
        c0 = ck.cell_net(cf, base)
        cn = ck.CellNet(nm, p, ck.read_pins(p, nm), c0.function, c0.inputs)
        r = ck.run_cell(cn, spice.CORNERS[c], ck.Timing(pre_ns=1, eval_ns=1.5), late=True, pairs=False, tag="_sz")
        d = [cy.delay for cy in r.cycles if cy.delay]
        log(f"sizing wn {wn} wp {wp} {c}: worst {max(d) * 1e12:.0f} ps ({time.time() - t:.1f} s)")
        return {"wn": wn, "wp": wp, "corner": c, "ok": r.ok, "worst_ps": max(d) * 1e12, "best_ps": min(d) * 1e12}
    rows = pmap(one, runs, jobs)
    DATA.mkdir(parents=True, exist_ok=True)
    (DATA / "sizing.json").write_text(json.dumps(rows, indent=1) + "\n")


# ------------------------------------------------------------------------------------------ char

def built_cells():
    return [f for f in cell_files() if (CELLS / f"{f.stem}.gds").is_file()]


def char(jobs):
    files = built_cells()
    log(f"extracting {len(files)} clocked cells with Magic (C)")
    nets = {f.stem: extracted(f.stem) for f in files}
    runs = [(f, c) for f in files for c in ("typ", "slow", "fast")]   # fast: the block flow times it too

    def one(x):
        f, c = x
        t = time.time()
        cn = ck.cell_net(f, nets[f.stem])
        d = ck.characterise(cn, spice.CORNERS[c], footed=footed(f))
        d["netlist"] = str(Path(d["netlist"]).relative_to(REPO))
        (CHARDATA / c).mkdir(parents=True, exist_ok=True)
        (CHARDATA / c / f"{f.stem}.json").write_text(json.dumps(d, indent=1) + "\n")
        log(f"char {f.stem} {c}: clk->Y {d['clk_rise'][0] * 1e12:.0f} ps, precharge {d['min_pulse_low'] * 1e12:.0f} ps "
            f"({time.time() - t:.1f} s)")
        return d
    pmap(one, runs, jobs)


# ------------------------------------------------------------------------------------------ charge sharing

def share(jobs):
    """Every ordered pair of input vectors (u then v) on the extracted maj3 cells: the lowest voltage of
    the dynamic node that must stay high, the internal nodes at that moment, and the margin left to the
    output inverter's trip point."""
    rows = []
    cells = [f for f in built_cells() if "maj3" in f.stem]
    runs = [(f, c) for f in cells for c in ("typ", "slow")]
    nets = {f.stem: extracted(f.stem) for f in cells}

    def one(x):
        f, c = x
        t = time.time()
        cn = ck.cell_net(f, nets[f.stem])
        tm = ck.Timing(setup_ps=100 if footed(f) else 0)
        r = ck.run_cell(cn, spice.CORNERS[c], tm, pairs=True, tag="_share")
        trip = ck.inverter_trip(ck.cell_net(f, schematic(f.stem)), spice.CORNERS[c])  # DC: devices only
        worst = min(r.cycles[1::2], key=lambda cy: cy.droop)
        glitch = max(cy.glitch for cy in r.cycles)
        log(f"share {f.stem} {c}: worst droop {worst.droop:.3f} V, trip {trip:.3f} V ({time.time() - t:.1f} s)")
        return {"cell": f.stem, "corner": c, "ok": r.ok, "failures": r.failures(), "vdd": spice.CORNERS[c].vdd,
                "worst_droop": worst.droop, "pair": [dict(u) for u in r.worst], "internal": r.internal,
                "trip": trip, "margin": worst.droop - trip, "worst_glitch": glitch, "cycles": len(r.cycles)}
    rows = pmap(one, runs, jobs)
    DATA.mkdir(parents=True, exist_ok=True)
    (DATA / "share.json").write_text(json.dumps(rows, indent=1) + "\n")


# ------------------------------------------------------------------------------------------ hold

HOLD_SEQ = [{"A": 1, "B": 1, "C": 0}, {"A": 1, "B": 0, "C": 0}]


def hold_check(cell_file, netlist, corner, drop=()):
    """Evaluate held HOLD_NS after a vector whose dp must stay high (maj3: A=1, B=0, C=0 after A=B=1:
    dp shares charge with the tree nodes the first vector discharged, then only the keeper MPK0 holds
    it against leakage). Returns the BenchResult (hold_ok, hold_v)."""
    p = netlist if not drop else ck.cdl_as_spice(CELLS / f"{cell_file.stem}.cdl",
                                                 REPO / f"build/clocked/faults/{cell_file.stem}_no_{'_'.join(drop)}.spice", drop)
    cn = ck.cell_net(cell_file, p)
    tm = ck.Timing(hold_ns=HOLD_NS, setup_ps=100 if footed(cell_file) else 0, tmax="1n")
    return ck.run_cell(cn, spice.CORNERS[corner], tm, seq=HOLD_SEQ, tag=f"_hold{'_'.join(drop)}")


def hold(jobs):
    f = REPO / "cells/clocked/clk_maj3_x1.cell"
    runs = [(c, d) for c in ("typ", "slow") for d in ((), ("MPK0",))]

    def one(x):
        c, d = x
        r = hold_check(f, schematic(f.stem), c, d)
        log(f"hold {f.stem} {c} {'without ' + d[0] if d else 'as built'}: low output {r.hold_v * 1e3:.1f} mV")
        return {"cell": f.stem, "corner": c, "dropped": list(d), "hold_ns": HOLD_NS, "hold_v": r.hold_v,
                "ok": r.hold_ok}
    rows = pmap(one, runs, jobs)
    DATA.mkdir(parents=True, exist_ok=True)
    (DATA / "hold.json").write_text(json.dumps(rows, indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("step", choices=("sizing", "char", "share", "hold", "report"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.step == "report":
        from characterisation import clocked_report
        return clocked_report.main()
    globals()[a.step](a.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
