"""NLDM characterisation of the DCVS cells with ngspice -> views/chardata/<corner>/<cell>.json.

    python views/characterise.py [--cells cells] [--gds-dir build/cells] [--corners typ slow]
        [--only dcvs_nand2_x1 ...] [--netlist CELL=path.spice ...] [--jobs N] [--out views/chardata]

The netlist (--source) is by default the Magic extraction of the cell's GDS with parasitic
capacitance (extraction/pex.py, written to build/char/pex/<cell>_pex.spice); --source schematic uses
the schematic CDL (build/cells/<cell>.cdl); --netlist CELL=file names any other netlist with the
same subckt name and pins. The data file records which, with the netlist's sha256. Decks go through characterisation/spice.py (the corners, model library and
.spiceinit); every simulation runs on a process pool with progress lines.

Bench (one transient per input X, sensitising vector of the other inputs, slew s, load c): the other
inputs hold EVERY vector that makes the output depend on X (views/arcs.py); X and X_N are ideal
complementary ramps (0-100 % time = s / 0.6, so s is the 20-80 % slew); Y and Y_N each carry c. X
rises in one copy of the cell and falls in another, each from rest (its DC state). Measured per edge: delay 50 % X -> 50 % output, output 20-80 % transition,
supply energy over the edge less static leakage and less c V^2 for each loaded output that rises
(internal energy; views/arcs.py carries a negative event's deficit and shares it over the outputs),
and the charge the X source delivers (input capacitance at the centre point of the grid, the largest
over every state of the other inputs: the states where X does not reach the output get a short run
of their own). Liberty gets a conditional arc per vector and the worst-case default arc; arcs from
X_N are the same events seen from the complement pin: same tables, opposite timing_sense. Leakage:
supply current at every input vector, held static.
Each run checks the output levels against the cell's function before any number is kept.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from views.arcs import build_arcs, carry_deficit, other_states, sensitising_vectors  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from extraction import pex  # noqa: E402
from views.gdsshapes import read_shapes  # noqa: E402

SLEWS_NS = [0.02, 0.08, 0.32]       # 20-80 % input slew of the DSL cells' CMOS side (views/dsl_arcs.py: cmos2diff)
LOADS_PF = [0.001, 0.004, 0.016]    # the DSL tables' loads beyond one dsl_load (views/dsl_arcs.py, untimed_char.py)
# The static cells' tables (this file): wider than the DSL ones, because the block timing's limits hold a
# cell to its tables: an x1 carry chain reaches 0.49 ns slews at slow (block_add8_io), dcvs_maj3_x4's B pin
# is 24 fF (block_maj3_x4); both were past the old 0.32 ns / 16 fF tops.
STATIC_SLEWS_NS = [0.02, 0.08, 0.32, 1.28]
STATIC_LOADS_PF = [0.001, 0.004, 0.016, 0.064]
CAP_POINT = (0.08, 0.004)           # (slew ns, load pF) at which the input charge is read, as before the wider tables
TD = 0.3e-9
SETTLE = 2.5e-9                     # plus SETTLE_PER_PF x load: the slow x1 latch needs ~2.3 ns at 16 fF
SETTLE_PER_PF = 400e-9
# ngspice's largest time step. Without it the step was the print step, tr / 50 (43 ps at a 1.28 ns ramp),
# and a 1 fF output edge of 60-70 ps came out 20-40 % slow (dcvs_nand2_x1 at (1.28 ns, 1 fF): Y_N rise
# 85.7 ps against 71.6 ps). Measured on that deck and on (0.02 ns, 64 fF) and dcvs_buf_x4 at (0.02 ns, 1 fF):
# 1 ps moves no delay or transition by more than 0.05 % from 0.25 ps (4 ps: up to 0.5 %).
TMAX = 1e-12
THRESH = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}


def ngspice_subckt(cdl_text: str) -> tuple[str, str, list]:
    """CDL (M cards on the kit's subckt models) -> ngspice text (X cards), name, pins."""
    out, name, pins = [], None, []
    for line in cdl_text.splitlines():
        s = line.strip()
        if s.upper().startswith(".SUBCKT"):
            parts = s.split()
            name, pins = parts[1], parts[2:]
            out.append(s)
        elif s[:1] in ("M", "m"):
            out.append("X" + s)
        elif s.upper().startswith(".ENDS"):
            out.append(".ends")
        elif s.startswith("*") or not s:
            continue
        else:
            out.append(s)
    if name is None:
        raise ViewError("no .SUBCKT in netlist")
    return "\n".join(out) + "\n", name, pins


def describe(netlist) -> str:
    """How a netlist was made, for the data file: 'extracted', 'schematic' or its path."""
    first = Path(netlist).read_text().splitlines()[:1]
    if first and "extracted by magic (C only)" in first[0]:
        return "extracted: extraction/pex.py (Magic, C only) of build/cells/<cell>.gds"
    if Path(netlist).suffix == ".cdl":
        return "schematic: build/cells/<cell>.cdl"
    return str(netlist)


def _outs(spec):
    """Output pin -> bench node: Y -> y, and Y_N -> yn where the cell has a complement output."""
    return {spec.out_true: "y", **({spec.out_comp: "yn"} if spec.out_comp else {})}


def _inst(pins, conn, sub):
    return "Xdut " + " ".join(conn[p] for p in pins) + f" {sub}\n"


def arc_deck(spec, sub_text, sub, pins, corner, x, slew_ns, load_pf, vector, settle_factor=1):
    """X rises and X falls with the other inputs at `vector` = (others, f0, f1), one of
    views.arcs.sensitising_vectors; with f0 == f1 (a state where X does not reach the output) only
    the input charge is measured. Each edge starts from rest: two copies of the cell in the deck, each
    on its own supply and input sources, X rising in copy r and falling in copy f from their DC states.
    (A falling edge a few ns after a rising one is another edge: a DCVS tree's floating inner nodes
    settle for tens of ns, and dcvs_xor2_x1's Y_N rise at (0.02 ns, 1 fF) took 91 ps with 1.5 ns since
    the last edge, 130 ps with 3 ns and 122 ps from rest.)"""
    v = corner.vdd
    others, f0, f1 = vector
    tr = slew_ns * 1e-9 / 0.6
    pw = (SETTLE + SETTLE_PER_PF * load_pf) * settle_factor
    tstop = TD + tr + pw
    lo, hi, mid = 0.2 * v, 0.8 * v, 0.5 * v
    src, insts, meas = [], [], []
    for tag, xd in (("r", "rise"), ("f", "fall")):
        a, b = (0, v) if tag == "r" else (v, 0)
        conn = {"VDD": f"vdd_{tag}", "VSS": "0", **{p: f"{n}_{tag}" for p, n in _outs(spec).items()}, x: f"x_{tag}"}
        src += [f"Vdd_{tag} vdd_{tag} 0 {v:g}",
                f"Vx_{tag} x_{tag} 0 pwl(0 {a:g} {TD:.5g} {a:g} {TD + tr:.5g} {b:g})",
                f"Vxn_{tag} xn_{tag} 0 pwl(0 {b:g} {TD:.5g} {b:g} {TD + tr:.5g} {a:g})"]
        if not spec.single_ended_inputs:
            conn[x + "_N"] = f"xn_{tag}"
        for o, val in others.items():
            conn[o] = f"vdd_{tag}" if val else "0"
            if not spec.single_ended_inputs:
                conn[o + "_N"] = "0" if val else f"vdd_{tag}"
        missing = [q for q in pins if q not in conn]
        if missing:
            raise ViewError(f"{spec.where()}: netlist pins {missing} are not cell pins")
        insts.append(f"Xdut_{tag} " + " ".join(conn[q] for q in pins) + f" {sub}")
        insts += [f"Cy_{tag} y_{tag} 0 {load_pf}p", f"Cyn_{tag} yn_{tag} 0 {load_pf}p"]
        y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
        for node, rises in (("y", y_rises), ("yn", not y_rises))[:len(_outs(spec)) if f0 != f1 else 0]:
            d = "rise" if rises else "fall"
            lv, hv = (lo, hi) if rises else (hi, lo)
            meas.append(f".meas tran d_{node}_{tag} trig v(x_{tag}) val={mid:g} {xd}=1 td={TD:.5g} "
                        f"targ v({node}_{tag}) val={mid:g} {d}=1 td={TD:.5g}")
            meas.append(f".meas tran t_{node}_{tag} trig v({node}_{tag}) val={lv:g} {d}=1 td={TD:.5g} "
                        f"targ v({node}_{tag}) val={hv:g} {d}=1 td={TD:.5g}")
        w_end = tstop - 0.1e-9
        meas.append(f".meas tran q_{tag} integ i(vdd_{tag}) from={TD:.5g} to={w_end:.5g}")
        meas.append(f".meas tran ql_{tag} avg i(vdd_{tag}) from={w_end - 0.3e-9:.5g} to={w_end:.5g}")
        meas.append(f".meas tran qx_{tag} integ i(vx_{tag}) from={TD:.5g} to={w_end:.5g}")
        meas.append(f".meas tran qxn_{tag} integ i(vxn_{tag}) from={TD:.5g} to={w_end:.5g}")
        meas.append(f".meas tran y_{tag} find v(y_{tag}) at={w_end:.5g}")
        meas.append(f".meas tran w_{tag} param='{w_end - TD:.5g}'")
    deck = (spice.header(corner, f"NLDM arc {spec.name} {x} slew {slew_ns}n load {load_pf}p")
            + sub_text + "\n".join(src) + "\n" + "\n".join(insts) + "\n"
            + f".tran {max(0.5e-12, tr / 50):.4g} {tstop:.5g} 0 {TMAX:g}\n" + "\n".join(meas) + "\n.end\n")
    return deck, f0, f1


def leak_deck(spec, sub_text, sub, pins, corner, vec):
    v = corner.vdd
    conn = {"VDD": "vdd", "VSS": "0", **_outs(spec)}
    for o, val in vec.items():
        conn[o] = "vdd" if val else "0"
        if not spec.single_ended_inputs:
            conn[o + "_N"] = "0" if val else "vdd"
    return (spice.header(corner, f"leakage {spec.name} {vec}") + sub_text + f"Vdd vdd 0 {v:g}\n"
            + _inst(pins, conn, sub)
            + ".tran 10p 3n\n.meas tran il avg i(vdd) from=2n to=3n\n"
            + ".meas tran vy find v(y) at=3n\n" + (".meas tran vyn find v(yn) at=3n\n" if spec.out_comp else "")
            + ".end\n")


SETTLE_RETRIES = (1, 3, 9)   # window factors: an edge that has not settled is re-run with a longer window


def settled(me, f0, f1, v) -> bool:
    """Every measurement made and Y at the end of each window within 10 % of the rail it must reach."""
    if any(val is None for val in me.values()):
        return False
    return all((me[f"y_{tag}"] > 0.9 * v) if want else (me[f"y_{tag}"] < 0.1 * v)
               for tag, want in (("r", f1), ("f", f0)))


def _run(task):
    kind, name, corner_name, deck, run_dir = task
    if kind == "arc":    # deck = arc_deck arguments; lengthen the window until the edges settle
        args = deck
        for factor in SETTLE_RETRIES:
            text, f0, f1 = arc_deck(*args, settle_factor=factor)
            res = spice.run(text, run_dir, kind)
            if res.rc == 0 and settled(res.meas, f0, f1, args[4].vdd):
                break
        return {"meas": res.meas, "rc": res.rc, "dir": str(run_dir), "settle_factor": factor}
    res = spice.run(deck, run_dir, kind)
    return {"meas": res.meas, "rc": res.rc, "dir": str(run_dir)}


def characterise(spec, cdl_path, gds_path, corner_name, jobs=None, run_root=None) -> dict:
    """Tasks for one cell and corner -> chardata dict (raises ViewError on a failed run)."""
    return characterise_many([(spec, cdl_path, gds_path)], [corner_name], jobs, run_root)[(spec.name, corner_name)]


def characterise_many(items, corners, jobs=None, run_root=None) -> dict:
    run_root = Path(run_root or spice.run_dir_for("views"))
    tasks, meta = [], []
    subs = {}
    ci, cj = STATIC_SLEWS_NS.index(CAP_POINT[0]), STATIC_LOADS_PF.index(CAP_POINT[1])   # the input charge's point
    for spec, cdl, gds in items:
        subs[spec.name] = ngspice_subckt(Path(cdl).read_text())
        for cn in corners:
            corner = spice.CORNERS[cn]
            text, sub, pins = subs[spec.name]
            for x in spec.inputs:
                vectors = sensitising_vectors(spec, x)
                for k, vector in enumerate(vectors):
                    for i, s in enumerate(STATIC_SLEWS_NS):
                        for j, c in enumerate(STATIC_LOADS_PF):
                            tasks.append(("arc", spec.name, cn, (spec, text, sub, pins, corner, x, s, c, vector),
                                          run_root / cn / spec.name / f"{x}_v{k}_s{i}_c{j}"))
                            meta.append(("arc", spec, cn, x, k, i, j))
                # states where x does not reach the output: its input charge only (largest over all states)
                sens = [v[0] for v in vectors]
                for k, o in enumerate(o for o in other_states(spec, x) if o not in sens):
                    f = int(spec.evaluate(dict(o, **{x: 0})))
                    tasks.append(("arc", spec.name, cn, (spec, text, sub, pins, corner, x, STATIC_SLEWS_NS[ci],
                                                         STATIC_LOADS_PF[cj], (o, f, f)),
                                  run_root / cn / spec.name / f"{x}_quiet{k}"))
                    meta.append(("quiet", spec, cn, x, k, ci, cj))
            for k, (vec, f) in enumerate(spec.truth_table()):
                tasks.append(("leak", spec.name, cn, leak_deck(spec, text, sub, pins, corner, vec),
                              run_root / cn / spec.name / f"leak{k}"))
                meta.append(("leak", spec, cn, vec, f))
    print(f"[char] {len(tasks)} ngspice runs for {len(items)} cells x {len(corners)} corners", flush=True)
    results = pool.run_all(_run, tasks, jobs, label="char")
    out = {}
    n1, n2 = len(STATIC_SLEWS_NS), len(STATIC_LOADS_PF)
    grid = lambda: [[None] * n2 for _ in range(n1)]  # noqa: E731
    for spec, cdl, gds in items:
        shapes = read_shapes(gds, spec.name)
        area = round(shapes.width * shapes.dbu * shapes.height * shapes.dbu, 6)
        outs = _outs(spec)
        for cn in corners:
            corner = spice.CORNERS[cn]
            v = corner.vdd
            vecs = {x: sensitising_vectors(spec, x) for x in spec.inputs}
            tabs = {(x, k): {key: grid() for key in ("y_r", "y_f", "yn_r", "yn_f", "ty_r", "ty_f", "tyn_r",
                                                       "tyn_f", "e_r", "e_f")}
                    for x in spec.inputs for k in range(len(vecs[x]))}
            caps = {p: {"rise_capacitance": 0.0, "fall_capacitance": 0.0} for p in spec.input_pins}
            leak = []
            for (kind, *m), r in zip(meta, results):
                if m[0].name != spec.name or m[1] != cn:
                    continue
                me = r["meas"]
                bad = [k for k, val in me.items() if val is None]
                if r["rc"] != 0 or bad:
                    raise ViewError(f"{spec.file}:0: {spec.name}: ngspice {kind} run failed "
                                    f"(rc {r['rc']}, no {bad}) in {r['dir']}")
                if kind == "leak":
                    vec, f = m[2], m[3]
                    vyn = me.get("vyn", v - me["vy"])  # single-ended output: Y alone
                    ok = (me["vy"] > 0.9 * v and vyn < 0.1 * v) if f else (me["vy"] < 0.1 * v and vyn > 0.9 * v)
                    if not ok:
                        raise ViewError(f"{spec.file}:0: {spec.name}: outputs wrong at {vec} ({r['dir']})")
                    leak.append({"when": vec, "value": round(-me["il"] * v * 1e9, 6)})
                    continue
                x, k, i, j = m[2:]
                if i == ci and j == cj:   # input charge over each edge: X and (X_N the other way)
                    c = caps[x]
                    c["rise_capacitance"] = max(c["rise_capacitance"], abs(me["qx_r"]) / v * 1e12)
                    c["fall_capacitance"] = max(c["fall_capacitance"], abs(me["qx_f"]) / v * 1e12)
                    if not spec.single_ended_inputs:
                        cn_ = caps[x + "_N"]   # X_N rises when X falls
                        cn_["rise_capacitance"] = max(cn_["rise_capacitance"], abs(me["qxn_f"]) / v * 1e12)
                        cn_["fall_capacitance"] = max(cn_["fall_capacitance"], abs(me["qxn_r"]) / v * 1e12)
                if kind == "quiet":
                    continue
                others, f0, f1 = vecs[x][k]
                want = {"r": f1, "f": f0}
                for tag in ("r", "f"):
                    y_end = me[f"y_{tag}"]
                    if not (y_end > 0.9 * v if want[tag] else y_end < 0.1 * v):
                        raise ViewError(f"{spec.file}:0: {spec.name}: Y = {y_end:.3g} V, not settled to "
                                        f"{want[tag]} after X {tag} even with a window x{SETTLE_RETRIES[-1]} ({r['dir']})")
                t = tabs[(x, k)]
                for tag in ("r", "f"):
                    y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
                    # output edge direction -> which table
                    t["y_r" if y_rises else "y_f"][i][j] = me[f"d_y_{tag}"]
                    t["ty_r" if y_rises else "ty_f"][i][j] = me[f"t_y_{tag}"]
                    if spec.out_comp:
                        t["yn_f" if y_rises else "yn_r"][i][j] = me[f"d_yn_{tag}"]
                        t["tyn_f" if y_rises else "tyn_r"][i][j] = me[f"t_yn_{tag}"]
                    # the supply's C V^2 into each loaded output that rises (switching power, booked by the tool)
                    rising = int(y_rises) + int(bool(spec.out_comp) and not y_rises)
                    c = STATIC_LOADS_PF[j] * 1e-12
                    e = -me[f"q_{tag}"] * v + me[f"ql_{tag}"] * v * me[f"w_{tag}"] - rising * c * v * v
                    t["e_r" if y_rises else "e_f"][i][j] = e   # event energy, keyed by Y's edge
            ns = lambda g: [[round(val * 1e9, 6) for val in row] for row in g]   # noqa: E731
            pj = lambda g: [[round(val * 1e12, 7) for val in row] for row in g]  # noqa: E731
            arcs = []
            for x in spec.inputs:
                per_vector = []
                for k, (others, f0, f1) in enumerate(vecs[x]):
                    t = tabs[(x, k)]
                    t["e_r"], t["e_f"] = carry_deficit(t["e_r"], t["e_f"], f"{spec.file}:0: {spec.name}: "
                                                       f"{x} at {others}, {cn}")
                    per_vector.append((others, f0, f1, t))
                arcs += build_arcs(spec, x, per_vector, list(outs.items()), ns, pj)
            capsr = {p: {"capacitance": round(max(c.values()), 7), **{k: round(val, 7) for k, val in c.items()}}
                     for p, c in caps.items()}
            out[(spec.name, cn)] = {
                "cell": spec.name, "corner": cn, "area": area,
                "conditions": {"process": corner.lib, "temperature": corner.temp, "voltage": corner.vdd},
                "thresholds": THRESH, "index_1": STATIC_SLEWS_NS, "index_2": STATIC_LOADS_PF,
                "pins": {p: capsr[p] for p in spec.input_pins}, "leakage": leak, "arcs": arcs,
                "source": {"netlist_sha256": hashlib.sha256(Path(cdl).read_bytes()).hexdigest(),
                           "netlist": describe(cdl),
                           "tool": "ngspice via characterisation/spice.py; views/characterise.py",
                           "bench": "ideal complementary ramps, equal load on Y and Y_N; every sensitising "
                                    "vector; input capacitance the largest over every state of the other inputs"}}
    return out


def netlist_for(spec, gds_dir, source="extracted", given=None, pex_dir=None) -> Path:
    """The netlist to simulate for `spec`: given, the schematic CDL, or a fresh Magic extraction."""
    if given:
        return Path(given)
    cdl = Path(gds_dir) / f"{spec.name}.cdl"
    if not cdl.is_file():
        raise ViewError(f"{spec.file}:0: {spec.name}: no netlist {cdl} (run `make cells`)")
    if source == "schematic":
        return cdl
    pex_dir = Path(pex_dir or spice.run_dir_for("pex"))
    try:
        return pex.extract(Path(gds_dir) / f"{spec.name}.gds", spec.name, "magic", "C", cdl=cdl,
                           out=pex_dir / f"{spec.name}_pex.spice", run_dir=pex_dir / "runs" / spec.name)
    except pex.PexError as e:
        raise ViewError(f"{spec.file}:0: {spec.name}: extraction failed: {e}") from e


def is_stale(spec, netlist, gds, corners, out_dir) -> bool:
    sha = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    sh = read_shapes(gds, spec.name)
    area = round(sh.width * sh.dbu * sh.height * sh.dbu, 6)
    for cn in corners:
        f = Path(out_dir) / cn / f"{spec.name}.json"
        if not f.is_file():
            return True
        d = json.loads(f.read_text())
        if d.get("source", {}).get("netlist_sha256") != sha or abs(d.get("area", -1) - area) > 1e-6:
            return True
    return False


def char_args(doc):
    """The options every characterisation CLI of views/ takes (this file, untimed_char.py)."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=str(REPO / "cells"))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--source", choices=("extracted", "schematic"), default="extracted")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", default=str(REPO / "views/chardata"))
    return ap


def main(argv=None):
    ap = char_args(__doc__)
    ap.add_argument("--netlist", nargs="*", default=[], help="CELL=path: simulate this netlist instead")
    ap.add_argument("--stale", action="store_true",
                    help="only cells whose data is missing or whose netlist sha256 or area changed")
    a = ap.parse_args(argv)
    try:
        over = dict(x.split("=", 1) for x in a.netlist)
        items = []
        for f in sorted(Path(a.cells).glob("*.cell")):
            spec = read_cell(f)
            if not spec.is_logic or (a.only and spec.name not in a.only):
                continue
            cdl = netlist_for(spec, a.gds_dir, a.source, over.get(spec.name))
            gds = Path(a.gds_dir) / f"{spec.name}.gds"
            if a.stale and not is_stale(spec, cdl, gds, a.corners, a.out):
                print(f"[char] {spec.name}: data current, skipped", flush=True)
                continue
            items.append((spec, cdl, gds))
        if not items:
            print("[char] nothing to do", flush=True)
            return 0
        t0 = time.time()
        data = characterise_many(items, a.corners, a.jobs)
        for (name, cn), d in sorted(data.items()):
            p = Path(a.out) / cn / f"{name}.json"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(json.dumps(d, indent=1) + "\n")
            print(f"[char] wrote {p}", flush=True)
        print(f"[char] done in {time.time() - t0:.0f} s", flush=True)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
