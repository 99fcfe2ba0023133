"""Liberty arcs of the DSL cells (dsl gates, dsl_load, cmos2diff) at the library's nominal Vref
-> "arcs", "index_1", "index_2", "dsl" of views/chardata/<corner>/<cell>.json (pins and leakage
stay those of views/untimed_char.py, which runs first).

    python views/dsl_arcs.py [--gds-dir build/cells] [--corners typ slow fast] [--only CELL..] [--jobs N]
    python views/dsl_arcs.py --check-vref views/lib/imslice_typ.lib --corners typ   # header VREF, 1 %

Nominal Vref: the level the library's vref_bias cell makes at the corner (a DC operating point of
its Magic extraction; 0.814 V typ, 0.738 V slow, 0.894 V fast). The DSL datasheet
(reports/dsl_datasheet.md) stays the source for any other Vref; these arcs hold only at this one.

Benches: the DSL datasheet's (characterisation/dsl_bench.py): the same extracted netlists, corners,
the cell's own supply VDUT and the thesis's end load dsl_load on every DSL output pair. Where the
datasheet drives inputs through cmos2diff, the arcs use ideal complementary ramps of the input pair
between the DSL levels (`dsl_levels`: the datasheet's DC low and high level of a loaded pair at this
Vref, worst over every gate), so the input slew is the table's index_1. Every arc is run on EVERY
sensitising vector of the other inputs (views/arcs.py), the other pairs held at the DSL levels:
one conditional arc per vector ("when") and the worst-case default arc (build_arcs).

What the numbers mean on DSL pins (the thresholds of the Liberty header hold for full-swing pins):
- a DSL pair's event is its differential zero crossing, V(X) - V(X_N) = 0 (the mid point of the
  pair's swing); its transition is the 20-80 % time of V(X) - V(X_N) between its levels before and
  after the edge, and index_1 on a DSL input is that same transition (ramp 0-100 % = slew / 0.6);
- a CMOS pin (cmos2diff A, dsl_load Y / Y_N): 50 % of VDD and 20-80 % of VDD, as every other cell.
So a table chains with the next: dsl gate -> dsl gate -> dsl_load -> diff2cmos.

Internal energy of an event (views/arcs.py's method): VDUT's energy over the window [t0, end] less
the static power, less C_load VDD^2 for a loaded full-swing output that rises (dsl_load's Y or
Y_N: one of them on every edge; DSL open drains and cmos2diff's outputs are charged by the next
stage's supply, so nothing is taken off for them). The two DSL states draw different standing
currents (and the supply creeps for ns), so the static part is split at the output pair's
differential zero crossing t_x: the state before the edge (VDUT's mean over the 0.25 ns before t0)
over [t0, t_x], the state after (its mean over the window's last 0.3 ns) over [t_x, end].
A DSL input pin that rises is, in a chain, pulled up by this cell's own cascode from its own
supply (the driver's tree only pulls down); the ideal ramp pushes that charge in instead, and
through the cascode into the cell's nodes (dsl_load's rising Y at 16 fF took it: its cycle came
out below zero, -0.6 fJ typ, -1.4 fJ fast). So the charge the rising pin's source delivers into
the cell (static-corrected the same way; none when the cell pulls the pin up faster than the ramp)
is counted at VDD with VDUT's. A negative event carries its deficit to the other event of the
same input cycle (carry_deficit); build_arcs gives each output the event energy / 2.

Checks kept here (the re-simulation of Liberty points is signoff/liberty_check.py's): the
Liberty's voltage_map (VREF) against vref_bias's extracted DC level (1 %), the sha256 of every
extracted netlist a DSL cell's data was made from against today's extraction, no negative internal
energy, and dsl_nand2_x1's leakage against the datasheet's own DC bench at the Liberty's VREF.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import dsl_bench, pool, spice  # noqa: E402
from views.arcs import build_arcs, carry_deficit, sensitising_vectors  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.characterise import LOADS_PF, SLEWS_NS, THRESH, netlist_for  # noqa: E402

ARC_STYLES = ("dsl", "dsl_load", "cmos2diff")
DSL_DATA_STYLES = ARC_STYLES + ("vref_bias", "vref_trim")   # the data files this file and untimed_char own
SLEWS_DSL_NS = [0.03, 0.12, 0.48]   # 20-80 % of a DSL pair's differential swing (its edges are slower)
TD = 0.3e-9
BEFORE = 0.25e-9       # the state before an edge: VDUT's mean over this long before it
AFTER = 0.3e-9         # the state after: its mean over the window's last AFTER
WINDOW = 6e-9          # per edge, plus WINDOW_PER_PF x load: open drains rise through the load's cascode
WINDOW_PER_PF = 500e-9
RETRIES = (1, 3)       # window factors: an edge that has not settled is re-run 3x longer, then an error
MIN_SWING = dsl_bench.MIN_SWING
VREF_TOL = 0.01        # the Liberty header's VREF against vref_bias's level
LEAK_TOL = 0.10        # Liberty leakage against the datasheet's DC bench


# --------------------------------------------------------------------------------- operating point

def vref_deck(vb, corner):
    conn = {"VREF": "vref", "VDD": "vdd", "VSS": "0"}
    return (spice.header(corner, "vref_bias output") + vb.text + "\n" + f"Vdd vdd 0 {corner.vdd:g}\n"
            + "Xvb " + " ".join(conn[p] for p in vb.pins) + f" {vb.name}\n"
            + ".control\nop\nprint v(vref)\n.endc\n.end\n")


def nominal_vref(vb, corner, run_dir) -> float:
    """V(VREF) of the extracted vref_bias at `corner` (no DC load: VREF drives gates only)."""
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


def operating_point(subs, gates, corner, run_dir) -> tuple[float, tuple[float, float]]:
    """(nominal Vref, (DSL low, DSL high)) at `corner`: what every DSL bench of the library uses."""
    vref = nominal_vref(subs["vref_bias"], corner, Path(run_dir) / "vref")
    return vref, dsl_levels(subs, gates, corner, vref, Path(run_dir) / "levels")


def dsl_gates(gds_dir) -> list:
    """Every DSL logic cell with a cell file and a GDS (the levels are the worst over all of them)."""
    return sorted(f.stem for f in (REPO / "cells").glob("dsl_*_x*.cell") if (Path(gds_dir) / f"{f.stem}.gds").is_file())


# --------------------------------------------------------------------------------- arc decks

def _ramp(v0, v1, tr, width):
    """PWL: v0 until TD, ramp to v1 over tr, hold `width`, back to v0 over tr."""
    t1, t2 = TD + tr, TD + tr + width
    return f"pwl(0 {v0:g} {TD:.5g} {v0:g} {t1:.5g} {v1:g} {t2:.5g} {v1:g} {t2 + tr:.5g} {v0:g})"


def arc_deck(spec, subs, corner, vref, levels, x, vector, slew_ns, load_pf, factor=1):
    """Deck for one input `x` at one sensitising vector (others, f0, f1), slew, load: X rises at
    TD, falls after the window. Returns (deck, window, tr, wave file name)."""
    v = corner.vdd
    lo, hi = levels
    others = vector[0]
    tr = slew_ns * 1e-9 / 0.6
    width = (WINDOW + WINDOW_PER_PF * load_pf) * factor
    tstop = TD + 2 * tr + 2 * width
    dut = subs[spec.name]
    names = sorted({spec.name, "dsl_load"})
    deck = spice.header(corner, f"DSL arc {spec.name} {x} at {others} slew {slew_ns}n load {load_pf}p vref {vref:.4g}")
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
             f"wrdata {wave} v(x) v(xn) v(y) v(yn) i(vdut){'' if spec.style == 'cmos2diff' else ' i(vx) i(vxn)'}\n"
             ".endc\n.end\n")
    return deck, width, tr, wave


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


def _dynamic(t, i, t0, t_x, end) -> float:
    """Charge of current i over [t0, end] less each state's static current over its part."""
    i_before = _integ(t, i, t0 - BEFORE, t0) / BEFORE
    i_after = _integ(t, i, end - AFTER, end) / AFTER
    return _integ(t, i, t0, end) - i_before * (t_x - t0) - i_after * (end - t_x)


def event_energy(t, idd, t0, t_x, end, v, c_rise, i_pin=None) -> float:
    """VDD x (the supply's dynamic charge + what the rising DSL input's source pushed into the cell,
    if any) less c_rise V^2 (see the module doc)."""
    q = _dynamic(t, idd, t0, t_x, end)
    if i_pin is not None:
        q += max(0.0, _dynamic(t, i_pin, t0, t_x, end))
    return q * v - c_rise * v * v


def measure(spec, w, corner, width, tr, f0, f1, load_pf):
    """Per edge ('r': X rises, 'f': X falls): delay, transition of each output, event energy; or a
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
            t_x = _cross(t, dout, 0.0, t0, end, y_rises)
        else:
            d0, d1 = _at(t, dout, t0), _at(t, dout, end)
            if not ((d1 >= MIN_SWING) if y_rises else (d1 <= -MIN_SWING)):
                return None, f"output pair {d1:.3f} V after X {tag}, not beyond {MIN_SWING} V the right way"
            t_x = _cross(t, dout, 0.0, t0, end, y_rises)
            ta = _cross(t, dout, d0 + 0.2 * (d1 - d0), t0, end, y_rises)
            tb = _cross(t, dout, d0 + 0.8 * (d1 - d0), t0, end, y_rises)
            if None in (t_x, ta, tb):
                return None, f"output pair did not cross after X {tag}"
            e["d_y"] = e["d_yn"] = t_x - t_in
            e["t_y"] = e["t_yn"] = tb - ta
        if t_x is None:
            return None, f"output pair did not cross after X {tag}"
        # dsl_load: one of Y / Y_N rises on every edge, from the cell's own supply; a DSL input
        # pair: the pin that rises is, in a chain, pulled up by this cell (its driver only pulls down)
        rising_pin = None if spec.style == "cmos2diff" else -w["i(vx)" if tag == "r" else "i(vxn)"]
        e["e"] = event_energy(t, -w["i(vdut)"], t0, t_x, end, v, load_pf * 1e-12 if cmos_out else 0.0, rising_pin)
        out[tag] = e
    return out, ""


# --------------------------------------------------------------------------------- runs

def _run(task):
    spec, subs, corner, vref, levels, x, vector, s, c, run_dir = task
    why = ""
    _, f0, f1 = vector
    for factor in RETRIES:
        deck, width, tr, wave = arc_deck(spec, subs, corner, vref, levels, x, vector, s, c, factor)
        r = spice.run(deck, run_dir, "arc")
        if r.rc != 0 or not (Path(run_dir) / wave).is_file():
            why = f"ngspice rc {r.rc}"
            continue
        m, why = measure(spec, read_wave(Path(run_dir) / wave), corner, width, tr, f0, f1, c)
        if m is not None:
            return {"m": m, "dir": str(run_dir), "factor": factor}
    return {"m": None, "why": why, "dir": str(run_dir)}


def slews_for(spec):
    return SLEWS_NS if spec.style == "cmos2diff" else SLEWS_DSL_NS


def subckts(gds_dir, names, source="extracted", pex_dir=None):
    """Netlists (by default extraction/pex.py's Magic C extraction) of the cells the benches need;
    each carries its path and sha256."""
    out = {}
    for n in names:
        spec = read_cell(REPO / "cells" / f"{n}.cell")
        path = netlist_for(spec, gds_dir, source, pex_dir=pex_dir)
        out[n] = dsl_bench.subckt_from(path, n)
        out[n].path = str(path)
        out[n].sha256 = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return out


def bench_cells(gds_dir, names=()) -> list:
    """Every cell a DSL bench reads: the DSL gates (levels), dsl_load, cmos2diff, vref_bias, names."""
    return sorted(set(list(names) + dsl_gates(gds_dir) + ["dsl_load", "cmos2diff", "vref_bias"]))


def characterise(specs, gds_dir, corners, jobs=None, run_root=None) -> dict:
    """{(cell, corner): {"arcs", "index_1", "index_2", "thresholds", "dsl"}} for the DSL cells."""
    run_root = Path(run_root or spice.run_dir_for("dsl_arcs"))
    subs = subckts(gds_dir, bench_cells(gds_dir, [s.name for s in specs]))
    gates_all = dsl_gates(gds_dir)
    ops = {}
    tasks, meta = [], []
    for cn in corners:
        corner = spice.CORNERS[cn]
        vref, levels = ops[cn] = operating_point(subs, gates_all, corner, run_root / cn)
        print(f"[dsl-arcs] {cn}: vref_bias {vref:.4f} V, DSL pair levels {levels[0]:.3f} / {levels[1]:.3f} V", flush=True)
        for spec in specs:
            for x in spec.inputs:
                for k, vector in enumerate(sensitising_vectors(spec, x)):
                    for i, s in enumerate(slews_for(spec)):
                        for j, c in enumerate(LOADS_PF):
                            tasks.append((spec, subs, corner, vref, levels, x, vector, s, c,
                                          run_root / cn / spec.name / f"{x}_v{k}_s{i}_c{j}"))
                            meta.append((spec.name, cn, x, k, i, j))
    print(f"[dsl-arcs] {len(tasks)} ngspice runs for {len(specs)} cells x {len(corners)} corners "
          f"(every sensitising vector)", flush=True)
    results = pool.run_all(_run, tasks, jobs, label="dsl-arcs")
    bad = [(m, r) for m, r in zip(meta, results) if r["m"] is None]
    if bad:
        (n, cn, x, k, i, j), r = bad[0]
        raise ViewError(f"cells/{n}.cell:0: {n}: arc {x} vector {k} slew {i} load {j} at {cn}: {r['why']} "
                        f"({r['dir']}); {len(bad)} runs failed")
    res = dict(zip(meta, results))
    out = {}
    ns = lambda g: [[round(val * 1e9, 6) for val in row] for row in g]    # noqa: E731
    pj = lambda g: [[round(val * 1e12, 7) for val in row] for row in g]   # noqa: E731  (build_arcs divides by 2)
    for spec in specs:
        n1, n2 = len(slews_for(spec)), len(LOADS_PF)
        for cn in corners:
            arcs = []
            for x in spec.inputs:
                per_vector = []
                for k, (others, f0, f1) in enumerate(sensitising_vectors(spec, x)):
                    tab = {key: [[None] * n2 for _ in range(n1)] for key in
                           ("y_r", "y_f", "yn_r", "yn_f", "ty_r", "ty_f", "tyn_r", "tyn_f", "e_r", "e_f")}
                    for i in range(n1):
                        for j in range(n2):
                            r = res[(spec.name, cn, x, k, i, j)]
                            for tag in ("r", "f"):
                                y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
                                m = r["m"][tag]
                                tab["y_r" if y_rises else "y_f"][i][j] = m["d_y"]
                                tab["yn_f" if y_rises else "yn_r"][i][j] = m["d_yn"]
                                tab["ty_r" if y_rises else "ty_f"][i][j] = m["t_y"]
                                tab["tyn_f" if y_rises else "tyn_r"][i][j] = m["t_yn"]
                                tab["e_r" if y_rises else "e_f"][i][j] = m["e"]   # keyed by Y's edge
                    tab["e_r"], tab["e_f"] = carry_deficit(tab["e_r"], tab["e_f"],
                                                           f"{spec.where()}: {x} at {others}, {cn}")
                    per_vector.append((others, f0, f1, tab))
                arcs += build_arcs(spec, x, per_vector, [(spec.outputs[0], "y"), (spec.outputs[1], "yn")], ns, pj)
            vref, (lo, hi) = ops[cn]
            out[(spec.name, cn)] = {
                "arcs": arcs, "index_1": slews_for(spec), "index_2": LOADS_PF, "thresholds": THRESH,
                "netlists_sha256": {n: sub.sha256 for n, sub in sorted(subs.items())},
                "dsl": {"vref": round(vref, 4), "vref_source": "vref_bias (Magic C extraction), DC operating point",
                        "pair_low": round(lo, 4), "pair_high": round(hi, 4),
                        "bench": "views/dsl_arcs.py: ideal complementary ramps between the DSL levels on DSL "
                                 "inputs, every sensitising vector of the other inputs (held at the DSL levels), "
                                 "dsl_load on DSL outputs; DSL pins: differential zero crossing, 20-80 % of the "
                                 "differential swing",
                        "energy": "VDUT energy over the window less each state's static current over its part "
                                  "(split at the output pair's crossing) less C VDD^2 for dsl_load's rising "
                                  "output; deficits carried within the input cycle"}}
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


def dsl_specs(only=None, styles=ARC_STYLES):
    out = []
    for f in sorted((REPO / "cells").glob("*.cell")):
        s = read_cell(f)
        if s.style in styles and (not only or s.name in only):
            out.append(s)
    return out


# --------------------------------------------------------------------------------- cheap checks

def lib_vref(text) -> float | None:
    m = re.search(r"voltage_map \(VREF, ([-+0-9.eE]+)\)", text)
    return float(m.group(1)) if m else None


def vref_header_check(lib, corner_name, gds_dir, tol=VREF_TOL, run_root=None) -> list:
    """The Liberty header's voltage_map (VREF, v) against vref_bias's DC level from a fresh Magic
    extraction at that corner, within tol. Returns the differences ([] when it holds)."""
    run_root = Path(run_root or spice.run_dir_for("dsl_vref_check")) / corner_name
    got = lib_vref(Path(lib).read_text())
    vb = subckts(gds_dir, ["vref_bias"], pex_dir=run_root / "pex")["vref_bias"]
    want = nominal_vref(vb, spice.CORNERS[corner_name], run_root / "vref")
    if got is None:
        return [f"VREF: no voltage_map (VREF, ...) in {lib}"]
    if abs(got - want) > tol * want:
        return [f"VREF {got:g} V in the Liberty, vref_bias makes {want:.4f} V at {corner_name} "
                f"({(got - want) / want * 100:+.2f} %, beyond {tol * 100:g} %)"]
    return []


def stale_netlists(chardata_dir, corners, gds_dir, pex_dir, only=None) -> list:
    """Every DSL cell's data against today's extraction (made fresh into pex_dir): each netlist whose
    sha256 the data records (arcs and pins/leakage benches) must equal it. Returns the differences."""
    out, fresh = [], {}
    for corner in corners:
        for spec in dsl_specs(only, DSL_DATA_STYLES):
            f = Path(chardata_dir) / corner / f"{spec.name}.json"
            src = json.loads(f.read_text()).get("source", {})
            keys = [k for k in ("arcs_netlists_sha256", "pins_leakage_netlists_sha256") if k in src]
            if not keys:
                out.append(f"{spec.name} {corner}: no extracted netlist sha256 in {f}")
            for key in keys:
                for n, sha in sorted(src[key].items()):
                    if n not in fresh:
                        fresh[n] = subckts(gds_dir, [n], pex_dir=pex_dir)[n].sha256
                    if sha != fresh[n]:
                        out.append(f"{spec.name} {corner}: {n}'s extracted netlist changed since its data "
                                   f"was made ({key})")
    return out


def negative_energies(chardata_dir, corners) -> list:
    """Every negative internal energy entry of the DSL cells' data (there must be none)."""
    out = []
    for corner in corners:
        for spec in dsl_specs(None, ARC_STYLES):
            d = json.loads((Path(chardata_dir) / corner / f"{spec.name}.json").read_text())
            for a in d.get("arcs", []):
                for key in ("rise_power", "fall_power"):
                    neg = [v for row in a[key] for v in row if v < 0]
                    if neg:
                        out.append(f"{spec.name} {corner}: {a['related_pin']}->{a['pin']} "
                                   f"{'when ' + str(a['when']) + ' ' if 'when' in a else ''}{key} "
                                   f"negative internal energy {min(neg):g} pJ")
    return out


def datasheet_leakage(cell, corner_name, vref, gds_dir, run_dir) -> dict:
    """The DSL datasheet's own DC bench (characterisation/dsl_bench.dc_levels: cmos2diff -> cell ->
    dsl_load, the cell on its own supply VDUT) at `vref`: {input bits: VDD x I(VDUT) in nW}, the
    supply the datasheet's "DC current" counts."""
    corner = spice.CORNERS[corner_name]
    subs = subckts(gds_dir, [cell, "cmos2diff", "dsl_load"], pex_dir=Path(run_dir) / "pex")
    inputs, truth = dsl_bench.function_of(cell)
    rows = dsl_bench.dc_levels(subs, cell, inputs, truth, corner, vref, Path(run_dir) / "dc")
    if any(r["i"] is None for r in rows):
        raise ViewError(f"cells/{cell}.cell:0: {cell}: datasheet DC bench failed at Vref {vref:.4f} V ({run_dir})")
    return {tuple(r["bits"]): corner.vdd * r["i"] * 1e9 for r in rows}


def leakage_vs_datasheet(lib_text, cell, ref, inputs, tol=LEAK_TOL) -> list:
    """A cell's Liberty leakage (each leakage_power state, and cell_leakage_power against the mean
    over states) against `ref` = datasheet_leakage(...), within tol. Returns the differences."""
    from views import libparse
    from views.liberty import when_of
    root = libparse.parse(lib_text)
    cg = [g for g in root.sub("cell") if g.args[0] == cell]
    if not cg:
        return [f"{cell}: not in the Liberty"]
    out = []
    seen = set()
    for g in cg[0].sub("leakage_power"):
        w = when_of(g)
        bits = tuple(w.get(x) for x in inputs) if w else None
        if bits not in ref:
            out.append(f"{cell}: leakage_power when {w}: no such state in the datasheet bench")
            continue
        seen.add(bits)
        got, want = float(g.attr("value")), ref[bits]
        if abs(got - want) > tol * want:
            out.append(f"{cell}: leakage when {w} {got:.4g} nW in the Liberty, datasheet DC bench "
                       f"{want:.4g} nW ({(got - want) / want * 100:+.1f} %, beyond {tol * 100:g} %)")
    if seen != set(ref):
        out.append(f"{cell}: Liberty leakage states {sorted(seen)} differ from every input vector")
    mean = sum(ref.values()) / len(ref)
    got = float(cg[0].attr("cell_leakage_power", "nan"))
    if not abs(got - mean) <= tol * mean:
        out.append(f"{cell}: cell_leakage_power {got:.4g} nW in the Liberty, datasheet DC bench mean "
                   f"{mean:.4g} nW ({(got - mean) / mean * 100:+.1f} %, beyond {tol * 100:g} %)")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", default=str(REPO / "views/chardata"))
    ap.add_argument("--check-vref", metavar="LIB", help="the header VREF of LIB against vref_bias (first corner)")
    a = ap.parse_args(argv)
    try:
        if a.check_vref:
            d = vref_header_check(a.check_vref, a.corners[0], a.gds_dir)
            for x in d:
                print(f"dsl_arcs check-vref: {x}", file=sys.stderr)
            print(f"dsl_arcs check-vref {a.corners[0]}: {len(d)} difference(s)")
            return 1 if d else 0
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
