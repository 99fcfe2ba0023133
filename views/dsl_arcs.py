"""Liberty arcs of the DSL cells (dsl gates, dsl_load, cmos2diff) at the library's nominal Vref
-> "arcs", "index_1", "index_2", "dsl" of views/chardata/<corner>/<cell>.json (pins and leakage
stay those of views/untimed_char.py).

    python views/dsl_arcs.py [--gds-dir build/cells] [--corners typ slow fast] [--only CELL..] [--jobs N]
    python views/dsl_arcs.py --check views/lib/imslice_typ.lib --corners typ   # one point per cell, 10 %

Nominal Vref: the level the library's vref_bias cell makes at the corner (a DC operating point of
its Magic extraction; 0.81 V typ). The DSL datasheet (reports/dsl_datasheet.md) stays the source for
any other Vref; these arcs hold only at this one.

Benches: the DSL datasheet's (characterisation/dsl_bench.py): the same extracted netlists, corners,
the cell's own supply VDUT and the thesis's end load dsl_load on every DSL output pair. Where the
datasheet drives inputs through cmos2diff, the arcs use ideal complementary ramps of the input pair
between the DSL levels (the datasheet's DC low and high level of a loaded pair at this Vref), so the
input slew is the table's index_1; the other inputs sit at the sensitising levels.

What the numbers mean on DSL pins (the thresholds of the Liberty header hold for full-swing pins):
- a DSL pair's event is its differential zero crossing, V(X) - V(X_N) = 0 (the mid point of the
  pair's swing); its transition is the 20-80 % time of V(X) - V(X_N) between its levels before and
  after the edge, and index_1 on a DSL input is that same transition (ramp 0-100 % = slew / 0.6);
- a CMOS pin (cmos2diff A, dsl_load Y / Y_N): 50 % of VDD and 20-80 % of VDD, as every other cell.
So a table chains with the next: dsl gate -> dsl gate -> dsl_load -> diff2cmos.
Energy: VDUT's charge over the edge less its static current over the window (the DSL supply keeps
creeping for ns: the static current is read at the window's end), less c V^2 on a rising
full-swing output; half to each output's arc. DSL outputs are charged by the next stage's supply.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import dsl_bench, pool, spice  # noqa: E402
from views.cellspec import ViewError, read_cell, unateness  # noqa: E402
from views.characterise import LOADS_PF, SLEWS_NS, THRESH, netlist_for, sensitise  # noqa: E402

ARC_STYLES = ("dsl", "dsl_load", "cmos2diff")
SLEWS_DSL_NS = [0.03, 0.12, 0.48]   # 20-80 % of a DSL pair's differential swing (its edges are slower)
TD = 0.3e-9
WINDOW = 6e-9          # per edge, plus WINDOW_PER_PF x load: open drains rise through the load's cascode
WINDOW_PER_PF = 500e-9
RETRIES = (1, 3)       # window factors: an edge that has not settled is re-run 3x longer, then an error
MIN_SWING = dsl_bench.MIN_SWING


# --------------------------------------------------------------------------------- operating point

def vref_deck(vb, corner):
    conn = {"VREF": "vref", "VDD": "vdd", "VSS": "0"}
    return (spice.header(corner, "vref_bias output") + vb.text + "\n" + f"Vdd vdd 0 {corner.vdd:g}\n"
            + "Xvb " + " ".join(conn[p] for p in vb.pins) + f" {vb.name}\n"
            + ".control\nop\nprint v(vref)\n.endc\n.end\n")


def nominal_vref(vb, corner, run_dir) -> float:
    """V(VREF) of the extracted vref_bias at `corner` (no DC load: VREF drives gates only)."""
    import re
    r = spice.run(vref_deck(vb, corner), run_dir, "vref")
    m = re.search(r"^v\(vref\)\s*=\s*([-+0-9.eE]+)", r.log, re.M)
    if r.rc != 0 or not m:
        raise ViewError(f"cells/vref_bias.cell:0: vref_bias: no operating point at {corner.name} ({run_dir})")
    return float(m.group(1))


def dsl_levels(subs, gates, corner, vref, run_dir) -> tuple[float, float]:
    """(low, high) of a loaded DSL pair at `vref`: the datasheet's DC bench (cmos2diff -> gate ->
    dsl_load) over every vector of every gate: the highest low level and the lowest high level."""
    lo, hi = 0.0, corner.vdd
    for g in gates:
        inputs, truth = dsl_bench.function_of(g)
        for r in dsl_bench.dc_levels(subs, g, inputs, truth, corner, vref, Path(run_dir) / g):
            if r["y"] is None or r["swing"] is None or r["swing"] < MIN_SWING:
                raise ViewError(f"cells/{g}.cell:0: {g}: DC levels fail at Vref {vref:.3f} V, {corner.name} "
                                f"(swing {r['swing']}) in {run_dir}")
            lo, hi = max(lo, min(r["y"], r["y_n"])), min(hi, max(r["y"], r["y_n"]))
    return lo, hi


# --------------------------------------------------------------------------------- arc decks

def _ramp(v0, v1, tr, width):
    """PWL: v0 until TD, ramp to v1 over tr, hold `width`, back to v0 over tr."""
    t1, t2 = TD + tr, TD + tr + width
    return f"pwl(0 {v0:g} {TD:.5g} {v0:g} {t1:.5g} {v1:g} {t2:.5g} {v1:g} {t2 + tr:.5g} {v0:g})"


def arc_deck(spec, subs, corner, vref, levels, x, slew_ns, load_pf, factor=1):
    """Deck for one input `x`, slew, load: X rises at TD, falls after the window. Returns
    (deck, window, tr, f0, f1, wave file name)."""
    v = corner.vdd
    lo, hi = levels
    others, f0, f1 = sensitise(spec, x)
    tr = slew_ns * 1e-9 / 0.6
    width = (WINDOW + WINDOW_PER_PF * load_pf) * factor
    tstop = TD + 2 * tr + 2 * width
    dut = subs[spec.name]
    names = sorted({spec.name, "dsl_load"})
    deck = spice.header(corner, f"DSL arc {spec.name} {x} slew {slew_ns}n load {load_pf}p vref {vref:.4g}")
    deck += "".join(subs[n].text + "\n" for n in names)
    deck += f"Vdd vdd 0 {v:g}\nVdut vdut 0 {v:g}\nVref vref 0 {vref:.6g}\n"
    conn = {"VDD": "vdut", "VSS": "0", "VREF": "vref", spec.outputs[0]: "y", spec.outputs[1]: "yn"}
    if spec.style == "cmos2diff":
        deck += f"Vx x 0 {_ramp(0, v, tr, width)}\nBxn xn 0 V={v:g}-v(x)\n"
        conn[x] = "x"
    else:
        deck += f"Vx x 0 {_ramp(lo, hi, tr, width)}\nVxn xn 0 {_ramp(hi, lo, tr, width)}\n"
        conn[x], conn[x + "_N"] = "x", "xn"
        for o, b in others.items():
            conn[o], conn[o + "_N"] = f"s_{o}", f"s_{o}_n"
            deck += f"Vs_{o} s_{o} 0 {hi if b else lo:g}\nVs_{o}_n s_{o}_n 0 {lo if b else hi:g}\n"
    missing = [p for p in dut.pins if p not in conn]
    if missing:
        raise ViewError(f"{spec.where()}: netlist pins {missing} not handled by the DSL arc bench")
    deck += "Xdut " + " ".join(conn[p] for p in dut.pins) + f" {dut.name}\n"
    deck += f"Cy y 0 {load_pf}p\nCyn yn 0 {load_pf}p\n"
    if spec.style != "dsl_load":   # DSL output pair: the thesis's end load holds it up
        lc = {"A": "y", "A_N": "yn", "Y": "z", "Y_N": "z_n", "VREF": "vref", "VDD": "vdd", "VSS": "0"}
        deck += "Xl " + " ".join(lc[p] for p in subs["dsl_load"].pins) + " dsl_load\n"
    wave = "wave.txt"
    deck += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             f"tran {max(0.5e-12, tr / 50):.4g} {tstop:.5g}\n"
             f"wrdata {wave} v(x) v(xn) v(y) v(yn) i(vdut)\n.endc\n.end\n")
    return deck, width, tr, f0, f1, wave


# --------------------------------------------------------------------------------- waveform reading

def read_wave(path):
    rows = Path(path).read_text().splitlines()
    head = rows[0].split()
    data = np.loadtxt(rows[1:], ndmin=2)
    return {h: data[:, k] for k, h in enumerate(head)}


def _at(t, y, when):
    return float(np.interp(when, t, y))


def _cross(t, y, val, t0, t1, rising):
    """First time in [t0, t1] that y crosses val in the given direction (linear interpolation)."""
    k0, k1 = max(1, int(np.searchsorted(t, t0))), int(np.searchsorted(t, t1, side="right"))
    a, b = y[k0 - 1:k1 - 1] - val, y[k0:k1] - val
    hit = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if not len(hit):
        return None
    k = hit[0]
    return float(t[k0 - 1 + k] + (t[k0 + k] - t[k0 - 1 + k]) * (a[k] / (a[k] - b[k]) if a[k] != b[k] else 0.0))


def _integ(t, y, t0, t1):
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([_at(t, y, t0)], y[inside], [_at(t, y, t1)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (yy[1:] + yy[:-1]) / 2))


def measure(spec, w, corner, width, tr, f0, f1, load_pf):
    """Per edge ('r': X rises, 'f': X falls): delay, transition of each output, energy; or a
    reason why the edge did not happen / settle."""
    v = corner.vdd
    t = w["time"]
    din = w["v(x)"] - w["v(xn)"]
    dout = w["v(y)"] - w["v(yn)"]
    cmos_out = spec.style == "dsl_load"
    out = {}
    for tag, t0 in (("r", TD), ("f", TD + tr + width)):
        end = t0 + tr + width - 0.05e-9
        y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
        t_in = _cross(t, din, 0.0, t0, end, tag == "r")
        if t_in is None:
            return None, f"input pair did not cross after X {tag}"
        e = {}
        if cmos_out:
            for node, rises in (("y", y_rises), ("yn", not y_rises)):
                yv = w[f"v({node})"]
                yend = _at(t, yv, end)
                if not (yend > 0.9 * v if rises else yend < 0.1 * v):
                    return None, f"{node} = {yend:.3f} V, not settled after X {tag}"
                tc = _cross(t, yv, 0.5 * v, t0, end, rises)
                a, b = (0.2 * v, 0.8 * v) if rises else (0.8 * v, 0.2 * v)
                ta, tb = _cross(t, yv, a, t0, end, rises), _cross(t, yv, b, t0, end, rises)
                if None in (tc, ta, tb):
                    return None, f"{node} did not cross after X {tag}"
                e[f"d_{node}"], e[f"t_{node}"] = tc - t_in, tb - ta
        else:
            d0, d1 = _at(t, dout, t0), _at(t, dout, end)
            if not ((d1 >= MIN_SWING) if y_rises else (d1 <= -MIN_SWING)):
                return None, f"output pair {d1:.3f} V after X {tag}, not beyond {MIN_SWING} V the right way"
            tc = _cross(t, dout, 0.0, t0, end, y_rises)
            ta = _cross(t, dout, d0 + 0.2 * (d1 - d0), t0, end, y_rises)
            tb = _cross(t, dout, d0 + 0.8 * (d1 - d0), t0, end, y_rises)
            if None in (tc, ta, tb):
                return None, f"output pair did not cross after X {tag}"
            e["d_y"] = e["d_yn"] = tc - t_in
            e["t_y"] = e["t_yn"] = tb - ta
        idd = -w["i(vdut)"]
        q = _integ(t, idd, t0, end)
        i_static = _integ(t, idd, end - 0.3e-9, end) / 0.3e-9
        energy = (q - i_static * (end - t0)) * v - (load_pf * 1e-12 * v * v if cmos_out else 0.0)
        e["e"] = energy
        out[tag] = e
    return out, ""


# --------------------------------------------------------------------------------- runs

def _run(task):
    spec, subs, corner, vref, levels, x, s, c, run_dir = task
    why = ""
    for factor in RETRIES:
        deck, width, tr, f0, f1, wave = arc_deck(spec, subs, corner, vref, levels, x, s, c, factor)
        r = spice.run(deck, run_dir, "arc")
        if r.rc != 0 or not (Path(run_dir) / wave).is_file():
            why = f"ngspice rc {r.rc}"
            continue
        m, why = measure(spec, read_wave(Path(run_dir) / wave), corner, width, tr, f0, f1, c)
        if m is not None:
            return {"m": m, "f0": f0, "f1": f1, "dir": str(run_dir), "factor": factor}
    return {"m": None, "why": why, "dir": str(run_dir)}


def slews_for(spec):
    return SLEWS_NS if spec.style == "cmos2diff" else SLEWS_DSL_NS


def subckts(gds_dir, names):
    """Extracted netlists (extraction/pex.py, Magic C) of the cells the benches need."""
    out = {}
    for n in names:
        spec = read_cell(REPO / "cells" / f"{n}.cell")
        path = netlist_for(spec, gds_dir)
        out[n] = dsl_bench.subckt_from(path, n)
        out[n].path = str(path)
    return out


def characterise(specs, gds_dir, corners, jobs=None, run_root=None) -> dict:
    """{(cell, corner): {"arcs", "index_1", "index_2", "thresholds", "dsl"}} for the DSL cells."""
    run_root = Path(run_root or spice.run_dir_for("dsl_arcs"))
    gates = sorted(s.name for s in specs if s.style == "dsl")
    gates_all = sorted(f.stem for f in (REPO / "cells").glob("dsl_*_x*.cell") if (Path(gds_dir) / f"{f.stem}.gds").is_file())
    subs = subckts(gds_dir, sorted(set([s.name for s in specs] + gates_all + ["dsl_load", "cmos2diff", "vref_bias"])))
    ops = {}
    tasks, meta = [], []
    for cn in corners:
        corner = spice.CORNERS[cn]
        vref = nominal_vref(subs["vref_bias"], corner, run_root / cn / "vref")
        levels = dsl_levels(subs, gates_all, corner, vref, run_root / cn / "levels")
        ops[cn] = (vref, levels)
        print(f"[dsl-arcs] {cn}: vref_bias {vref:.4f} V, DSL pair levels {levels[0]:.3f} / {levels[1]:.3f} V", flush=True)
        for spec in specs:
            for x in spec.inputs:
                for i, s in enumerate(slews_for(spec)):
                    for j, c in enumerate(LOADS_PF):
                        tasks.append((spec, subs, corner, vref, levels, x, s, c,
                                      run_root / cn / spec.name / f"{x}_s{i}_c{j}"))
                        meta.append((spec.name, cn, x, i, j))
    print(f"[dsl-arcs] {len(tasks)} ngspice runs for {len(specs)} cells x {len(corners)} corners", flush=True)
    results = pool.run_all(_run, tasks, jobs, label="dsl-arcs")
    bad = [(m, r) for m, r in zip(meta, results) if r["m"] is None]
    if bad:
        (n, cn, x, i, j), r = bad[0]
        raise ViewError(f"cells/{n}.cell:0: {n}: arc {x} slew {i} load {j} at {cn}: {r['why']} ({r['dir']}); "
                        f"{len(bad)} runs failed")
    res = dict(zip(meta, results))
    out = {}
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "non_unate"}
    ns = lambda g: [[round(val * 1e9, 6) for val in row] for row in g]       # noqa: E731
    pj = lambda g: [[round(val * 1e12 / 2, 7) for val in row] for row in g]  # noqa: E731
    for spec in specs:
        n1, n2 = len(slews_for(spec)), len(LOADS_PF)
        for cn in corners:
            arcs = []
            for x in spec.inputs:
                tab = {k: [[None] * n2 for _ in range(n1)] for k in
                       ("y_r", "y_f", "yn_r", "yn_f", "ty_r", "ty_f", "tyn_r", "tyn_f", "e_r", "e_f")}
                for i in range(n1):
                    for j in range(n2):
                        r = res[(spec.name, cn, x, i, j)]
                        for tag in ("r", "f"):
                            y_rises = (r["f1"] > r["f0"]) if tag == "r" else (r["f0"] > r["f1"])
                            m = r["m"][tag]
                            tab["y_r" if y_rises else "y_f"][i][j] = m["d_y"]
                            tab["yn_f" if y_rises else "yn_r"][i][j] = m["d_yn"]
                            tab["ty_r" if y_rises else "ty_f"][i][j] = m["t_y"]
                            tab["tyn_f" if y_rises else "tyn_r"][i][j] = m["t_yn"]
                            tab["e_r" if y_rises else "e_f"][i][j] = m["e"]
                sense = unateness(spec, x)
                for out_pin, key in ((spec.outputs[0], "y"), (spec.outputs[1], "yn")):
                    sn = sense if key == "y" else flip[sense]
                    er, ef = (tab["e_r"], tab["e_f"]) if key == "y" else (tab["e_f"], tab["e_r"])
                    pins = ((x, sn),) if spec.single_ended_inputs else ((x, sn), (x + "_N", flip[sn]))
                    for pin, s in pins:
                        arcs.append({"related_pin": pin, "pin": out_pin, "timing_sense": s,
                                     "cell_rise": ns(tab[f"{key}_r"]), "cell_fall": ns(tab[f"{key}_f"]),
                                     "rise_transition": ns(tab[f"t{key}_r"]), "fall_transition": ns(tab[f"t{key}_f"]),
                                     "rise_power": pj(er), "fall_power": pj(ef)})
            vref, (lo, hi) = ops[cn]
            out[(spec.name, cn)] = {
                "arcs": arcs, "index_1": slews_for(spec), "index_2": LOADS_PF, "thresholds": THRESH,
                "netlists_sha256": {n: hashlib.sha256(Path(sub.path).read_bytes()).hexdigest()
                                    for n, sub in sorted(subs.items())},
                "dsl": {"vref": round(vref, 4), "vref_source": "vref_bias (Magic C extraction), DC operating point",
                        "pair_low": round(lo, 4), "pair_high": round(hi, 4),
                        "bench": "views/dsl_arcs.py: ideal complementary ramps between the DSL levels on DSL "
                                 "inputs, dsl_load on DSL outputs; DSL pins: differential zero crossing, "
                                 "20-80 % of the differential swing"}}
    return out


def update_chardata(out_dir, data):
    """Merge the arcs into the data files (pins, leakage from views/untimed_char.py stay)."""
    for (name, cn), d in sorted(data.items()):
        f = Path(out_dir) / cn / f"{name}.json"
        if not f.is_file():
            raise ViewError(f"{f}:0: {name}: no data file (run views/build_views.py --physical-data first)")
        old = json.loads(f.read_text())
        if "pins" not in old:
            raise ViewError(f"{f}:0: {name}: no input capacitance (run views/untimed_char.py first)")
        old.pop("untimed", None)
        d = dict(d)
        old.setdefault("source", {})["arcs_netlists_sha256"] = d.pop("netlists_sha256")
        old.update(d)
        c = spice.CORNERS[cn]
        old["conditions"] = {"process": c.lib, "temperature": c.temp, "voltage": c.vdd}
        old.setdefault("source", {})["arcs"] = (f"views/dsl_arcs.py: ngspice on the Magic C extraction at "
                                                f"VREF {d['dsl']['vref']} V (vref_bias at {cn})")
        f.write_text(json.dumps(old, indent=1) + "\n")
        print(f"[dsl-arcs] wrote {f}", flush=True)


def dsl_specs(only=None):
    out = []
    for f in sorted((REPO / "cells").glob("*.cell")):
        s = read_cell(f)
        if s.style in ARC_STYLES and (not only or s.name in only):
            out.append(s)
    return out


# --------------------------------------------------------------------------------- re-simulation

def check(lib, corner_name, gds_dir, only=None, tol=0.10, run_root=None, jobs=None) -> list:
    """Re-simulate one point of every DSL cell (first input, centre of the table) from scratch
    (fresh extraction, vref_bias's operating point, the pair levels) and compare the Liberty's
    Y delay and transition both ways, and its VREF, within tol. Returns the differences."""
    import re
    from views.check_resim import lib_tables
    text = Path(lib).read_text()
    tabs = lib_tables(text)
    corner = spice.CORNERS[corner_name]
    run_root = Path(run_root or spice.run_dir_for("dsl_arcs_resim"))
    specs = dsl_specs(only)
    gates_all = sorted(f.stem for f in (REPO / "cells").glob("dsl_*_x*.cell") if (Path(gds_dir) / f"{f.stem}.gds").is_file())
    subs = subckts(gds_dir, sorted(set([s.name for s in specs] + gates_all + ["dsl_load", "cmos2diff", "vref_bias"])))
    vref = nominal_vref(subs["vref_bias"], corner, run_root / corner_name / "vref")
    diffs = []
    m = re.search(r"voltage_map \(VREF, ([-+0-9.eE]+)\)", text)
    if not m or abs(float(m.group(1)) - vref) > tol * vref:
        diffs.append(f"VREF {m.group(1) if m else 'absent'} V in the Liberty, vref_bias makes {vref:.4f} V")
    levels = dsl_levels(subs, gates_all, corner, vref, run_root / corner_name / "levels")
    tasks, meta = [], []
    for spec in specs:
        x, out = spec.inputs[0], spec.outputs[0]
        key = (spec.name, out, x, "cell_rise")
        if key not in tabs:
            diffs.append(f"{spec.name}: no {x}->{out} arc in {lib}")
            continue
        i1, i2, _ = tabs[key]
        mi, mj = len(i1) // 2, len(i2) // 2
        tasks.append((spec, subs, corner, vref, levels, x, i1[mi], i2[mj], run_root / corner_name / spec.name))
        meta.append((spec, x, out, mi, mj))
    for (spec, x, out, mi, mj), r in zip(meta, pool.run_all(_run, tasks, jobs, "dsl-resim")):
        if r["m"] is None:
            diffs.append(f"{spec.name}: re-simulation failed: {r['why']} ({r['dir']})")
            continue
        for tag in ("r", "f"):
            rises = (r["f1"] > r["f0"]) if tag == "r" else (r["f0"] > r["f1"])
            for kind, k in ((("cell_rise" if rises else "cell_fall"), "d_y"),
                            (("rise_transition" if rises else "fall_transition"), "t_y")):
                table = tabs[(spec.name, out, x, kind)][2][mi][mj]
                sim = r["m"][tag][k] * 1e9
                ok = abs(table - sim) <= tol * abs(sim)
                print(f"[dsl-resim] {spec.name} {x}->{out} {kind}: table {table:.4g} ns, sim {sim:.4g} ns "
                      f"({(table - sim) / sim * 100:+.1f} %) {'ok' if ok else 'OUT OF BOUND'}", flush=True)
                if not ok:
                    diffs.append(f"{spec.name}: {x}->{out} {kind} table {table:.4g} ns vs re-simulated "
                                 f"{sim:.4g} ns (> {tol * 100:g} %)")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", default=str(REPO / "views/chardata"))
    ap.add_argument("--check", metavar="LIB", help="re-simulate one point per cell against LIB (one corner)")
    a = ap.parse_args(argv)
    if a.check:
        try:
            d = check(a.check, a.corners[0], a.gds_dir, a.only, jobs=a.jobs)
        except ViewError as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
        for x in d:
            print(f"dsl_arcs check: {x}", file=sys.stderr)
        print(f"dsl_arcs check: {len(d)} difference(s)")
        return 1 if d else 0
    try:
        specs = [s for s in dsl_specs(a.only) if (Path(a.gds_dir) / f"{s.name}.gds").is_file()]
        t0 = time.time()
        update_chardata(a.out, characterise(specs, a.gds_dir, a.corners, a.jobs))
        print(f"[dsl-arcs] done in {time.time() - t0:.0f} s", flush=True)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
