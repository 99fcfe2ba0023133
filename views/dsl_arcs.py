"""Liberty arcs of the DSL cells (dsl gates, dsl_load, cmos2diff) at the library's nominal Vref
-> "arcs", "index_1", "index_2", "dsl" of views/chardata/<corner>/<cell>.json (pins and leakage
stay those of views/untimed_char.py, which runs first).

    python views/dsl_arcs.py [--gds-dir build/cells] [--corners typ slow fast] [--only CELL..] [--jobs N]
    python views/dsl_arcs.py --check-vref views/lib/imslice_typ.lib --corners typ   # header VREF, 1 %

Nominal Vref: the level the library's vref_bias cell makes at the corner (a DC operating point of
its Magic extraction; 0.814 V typ, 0.738 V slow, 0.894 V fast). The DSL datasheet
(reports/dsl_datasheet.md) stays the source for any other Vref; these arcs hold only at this one.

Bench (the active-driver method). A DSL gate in use is driven by an open-drain driver (cmos2diff or
another DSL gate): the driver only pulls a line down; the line it releases is pulled up by the
receiving cell's own cascode and creeps for tens of ns, and the cell's standing current with it. An
ideal source would hold the line and hide that, so every DSL input pair is driven by a real
cmos2diff, the library's DSL input cell (its CMOS input an ideal DRIVER_SLEW_NS ramp, on its own
supply), each cell pin behind a 0 V source; the other pairs are held by cmos2diff at the vector's
values; the cell on its own supply VDUT; dsl_load + C on a DSL output pair (index_2 = C beyond that
one DSL load), C on dsl_load's full-swing outputs. Every arc on EVERY sensitising vector of the
other inputs (views/arcs.py): one conditional arc per vector ("when") and the worst-case default.
cmos2diff itself (CMOS input) keeps ideal ramps on A (index_1 the library's CMOS slews).

index_1 on a DSL input is the MEASURED edge at the cell's pins: 20-80 % of V(X) - V(X_N) between its
level at the edge start and at the end of the driver's window (6 ns + 0.5 ns/fF of its wire), as the
driver's own table reads its output transition, so tables chain. The knob is a wire on each line of
the driven pair (WIRES_PF). One real edge is not one number for every case: the same wire gives each
(input, vector, load) and each edge its own slew (the first edge leaves the settled state, the
second one window of creep later), 0.10-0.34 ns apart at typ with no wire. So each quantity of each
case is resampled, per edge, onto the cell's index_1: linear in the measured slew between the
wires' points; below the case's fastest edge (no driver makes that case faster) the line through
its two fastest points goes on, so the table interpolates to the measured value wherever the case
can be; above its slowest edge likewise (dsl_load at slow: beyond 80 fF its outputs do not settle
even in 3 windows, so its top rows continue its line; the data lists such cases). index_1 per cell
and corner (N_INDEX_1 geometric points): from INDEX_1_FLOOR x the fastest edge measured at its pins
to SLEW_TOP_NS[corner], which holds every DSL output transition of the library's tables at that
corner, the top rows' included (uncovered_edges): a chain of DSL cells stays inside its tables. A
DSL output's transition grows with its input's (slope 0.3-0.9), so that top is where the chain stops
growing: 1.7 ns typ, 4.5 ns slow (x1 gates at 16 fF), 1.2 ns fast.

Windows: an edge's window (outputs, energy) is the DSL window of its load, 6 ns + 0.5 ns/fF, from the
input pair's zero crossing (a cell cannot answer sooner; at the fastest edge the crossing is 0.1-0.4
ns after the driver's ramp starts); edges are spaced by the longer of that window + SLACK and the
driver's window. An edge whose outputs have not settled is re-run with a 3x window (RETRIES).

What the numbers mean on DSL pins (the thresholds of the Liberty header hold for full-swing pins):
- a DSL pair's event is its differential zero crossing, V(X) - V(X_N) = 0 (the mid point of the
  pair's swing); its transition is the 20-80 % time of V(X) - V(X_N) between its levels before and
  after the edge (after: at the end of its window), and index_1 on a DSL input is that same transition;
- a CMOS pin (cmos2diff A, dsl_load Y / Y_N): 50 % of VDD and 20-80 % of VDD, as every other cell.
So a table chains with the next: dsl gate -> dsl gate -> dsl_load -> diff2cmos.

Internal energy of an event (views/arcs.py's method): VDUT's charge over the window [t0, end] less
each state's static current, times VDD, less C_load VDD^2 for a loaded full-swing output that rises
(dsl_load's Y or Y_N: one of them on every edge; DSL open drains and cmos2diff's outputs are charged
by the next stage's supply, so nothing is taken off for them). The two DSL states draw different
standing currents, so the static part is split at the output pair's differential zero crossing t_x:
the state before the edge (VDUT's mean over the 0.25 ns before t0) over [t0, t_x], the state after
(its mean over the window's last 0.3 ns) over [t_x, end]. With a real driver the rising input line
is pulled up by this cell's cascode from VDUT and is measured there, creep included (the previous
ideal-ramp bench added the charge its rising source pushed in; there is no such source now). The
bench's wire is not the cell's: what VDUT puts into the wire of the rising line (its current
through a 0 V source) is taken off, as a power tool books a net's charge as switching power; with no
wire (the fastest edge) nothing is. A negative event carries its deficit to the other event of the
same input cycle (carry_deficit); build_arcs gives each output the event energy / 2.

Checks kept here (the re-simulation of Liberty points is signoff/liberty_check.py's): the
Liberty's voltage_map (VREF) against vref_bias's extracted DC level (1 %), the sha256 of every
extracted netlist a DSL cell's data was made from against today's extraction, no negative internal
energy, and dsl_nand2_x1's leakage against the datasheet's own DC bench at the Liberty's VREF.
"""
from __future__ import annotations

import argparse
import hashlib
import math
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
DRIVER = "cmos2diff"   # the real open-drain driver of every DSL input pair (and the holder of the others)
DRIVER_SLEW_NS = SLEWS_NS[0]   # 20-80 % of the ideal CMOS ramp into it: the library's fastest CMOS edge
# the knob: a wire on each line of the driven pair, per corner, up to what reaches SLEW_TOP_NS
WIRES_PF = {"typ": [0.0, 0.005, 0.015, 0.04, 0.08, 0.14], "slow": [0.0, 0.005, 0.015, 0.04, 0.08, 0.14, 0.22],
            "fast": [0.0, 0.005, 0.015, 0.04, 0.08, 0.14]}
N_INDEX_1 = 5
INDEX_1_FLOOR = 0.95   # index_1[0]: this much below the fastest measured edge (another bench's may be a hair faster)
# the slowest DSL edge the tables hold: above the largest DSL output transition they give for an input
# edge this slow (typ 1.67, slow 4.41, fast 1.17 ns), so a chain of DSL cells stays inside its tables
SLEW_TOP_NS = {"typ": 1.7, "slow": 4.5, "fast": 1.2}
TSTEP = "5p"           # ngspice's largest step on the DSL benches: pin charges within 0.2 % of 1 ps steps
GUARD = 0.05e-9        # a window ends this much before the next edge
SLACK = 1e-9           # edge spacing beyond the window: a DSL window runs from the input pair's crossing
TD = 0.3e-9
BEFORE = 0.25e-9       # the state before an edge: VDUT's mean over this long before it
AFTER = 0.3e-9         # the state after: its mean over the window's last AFTER
WINDOW = 6e-9          # per edge, plus WINDOW_PER_PF x load: open drains rise through the load's cascode
WINDOW_PER_PF = 500e-9
BENCH_TEXT = ("views/dsl_arcs.py: every DSL input pair driven by a real cmos2diff (its CMOS input an ideal ramp), "
              "a wire on each line of the driven pair as the knob; index_1 = the measured 20-80 % of the pair's "
              "differential swing (level at the driver's window end), each case resampled per edge onto it; the "
              "other pairs held by cmos2diff at every sensitising vector; dsl_load on DSL outputs; DSL pins: "
              "differential zero crossing, 20-80 % of the differential swing")
BENCH_TEXT_CMOS2DIFF = ("views/dsl_arcs.py: ideal ramps on the CMOS input A (index_1: the library's CMOS slews), "
                        "dsl_load on the DSL outputs; DSL pins: differential zero crossing, 20-80 % of the "
                        "differential swing")
ENERGY_TEXT = ("VDUT energy over the window less each state's static current over its part (split at the output "
               "pair's crossing), less what VDUT puts into the bench's wire on the rising input line, less C VDD^2 "
               "for dsl_load's rising output; deficits carried within the input cycle")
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
            lo, hi = narrower_levels(lo, hi, r["y"], r["y_n"])
    return lo, hi


def narrower_levels(lo: float, hi: float, y: float, y_n: float) -> tuple[float, float]:
    """The pair levels (low, high) held so far, narrowed by one DC point's outputs: the higher low
    and the lower high. The library states one pair of levels (each DSL cell's Liberty comment, and
    untimed_char's leakage_at_pair_levels holds pairs there), so it is the narrowest any gate gives:
    its weakest 0 and 1."""
    return max(lo, min(y, y_n)), min(hi, max(y, y_n))


def operating_point(subs, gates, corner, run_dir) -> tuple[float, tuple[float, float]]:
    """(nominal Vref, (DSL low, DSL high)) at `corner`: what every DSL bench of the library uses."""
    vref = nominal_vref(subs["vref_bias"], corner, Path(run_dir) / "vref")
    return vref, dsl_levels(subs, gates, corner, vref, Path(run_dir) / "levels")


def dsl_gates(gds_dir) -> list:
    """Every DSL logic cell with a cell file and a GDS (the levels are the worst over all of them)."""
    return sorted(f.stem for f in (REPO / "cells").glob("dsl_*_x*.cell") if (Path(gds_dir) / f"{f.stem}.gds").is_file())


# --------------------------------------------------------------------------------- arc decks

def window(c_pf) -> float:
    """The DSL window of an edge whose pair carries c_pf beyond its one DSL load (s)."""
    return WINDOW + WINDOW_PER_PF * c_pf


def _ramp(v0, v1, tr, width):
    """PWL: v0 until TD, ramp to v1 over tr, hold `width`, back to v0 over tr."""
    t1, t2 = TD + tr, TD + tr + width
    return f"pwl(0 {v0:g} {TD:.5g} {v0:g} {t1:.5g} {v1:g} {t2:.5g} {v1:g} {t2 + tr:.5g} {v0:g})"


def _inst(subs, name, cell, conn):
    miss = [p for p in subs[cell].pins if p not in conn]
    if miss:
        raise ViewError(f"cells/{cell}.cell:0: {cell}: netlist pins {miss} not handled by the DSL arc bench")
    return f"X{name} " + " ".join(conn[p] for p in subs[cell].pins) + f" {cell}\n"


def _holder(subs, o, b):
    """A DSL pair held at bit b by a real driver (cmos2diff, its CMOS input at a rail)."""
    return _inst(subs, f"h_{o}", DRIVER, {"A": "vdd" if b else "0", "Y": f"s_{o}", "Y_N": f"s_{o}_n",
                                          "VDD": "vdd", "VSS": "0"})


def arc_deck(spec, subs, corner, vref, x, vector, knob, load_pf, factor=1):
    """Deck for input `x` at one sensitising vector (others, f0, f1), knob and load: X rises at TD
    and falls one edge spacing later. DSL inputs: the driver's CMOS input ramps (DRIVER_SLEW_NS),
    its pair carries the wire `knob` (pF) on each line behind a 0 V source (its current), each DUT pin
    behind a 0 V source; cmos2diff: `knob` is the slew of the ideal ramp on A (ns).
    The cell's window (its load's: outputs, energy) runs from the input pair's crossing (it cannot
    answer sooner; a slow edge crosses late); the input pair's level is read at the end of the
    driver's window (its wire's), as the driver's own table reads its output transition.
    Returns (deck, {'r'|'f': (start, window, input level read, next edge)}, wave file)."""
    v = corner.vdd
    dsl_in = spec.style != "cmos2diff"
    tr = (DRIVER_SLEW_NS if dsl_in else knob) * 1e-9 / 0.6
    dut_win = window(load_pf) * factor
    in_win = window(knob if dsl_in else 0.0)   # the driver's: a retry does not change the input's reading
    width = max(dut_win + SLACK, in_win) if dsl_in else dut_win   # the edge spacing: both windows fit
    tstop = TD + 2 * tr + 2 * width
    names = sorted({spec.name, "dsl_load", DRIVER})
    what = f"wire {knob * 1e3:g} fF" if dsl_in else f"slew {knob}n"
    deck = spice.header(corner, f"DSL arc {spec.name} {x} at {vector[0]} {what} load {load_pf}p vref {vref:.4g}")
    deck += "".join(subs[n].text + "\n" for n in names)
    deck += f"Vdd vdd 0 {v:g}\nVdut vdut 0 {v:g}\nVref vref 0 {vref:.6g}\nVin in 0 {_ramp(0, v, tr, width)}\n"
    conn = {"VDD": "vdut", "VSS": "0", "VREF": "vref", spec.outputs[0]: "y", spec.outputs[1]: "yn"}
    probes = "v(x) v(xn) v(y) v(yn) i(vdut)"
    if dsl_in:   # cmos2diff Y = A: X rises with the ramp
        deck += _inst(subs, "drv", DRIVER, {"A": "in", "Y": "dx", "Y_N": "dxn", "VDD": "vdd", "VSS": "0"})
        deck += "Vpx dx x 0\nVpxn dxn xn 0\n"
        if knob:
            deck += f"Vwx dx wx 0\nCwx wx 0 {knob}p\nVwxn dxn wxn 0\nCwxn wxn 0 {knob}p\n"
            probes += " i(vwx) i(vwxn)"
        conn[x], conn[x + "_N"] = "x", "xn"
        for o, b in vector[0].items():
            deck += _holder(subs, o, b)
            conn[o], conn[o + "_N"] = f"s_{o}", f"s_{o}_n"
    else:   # cmos2diff: the ideal ramp on its CMOS input
        conn[x] = "in"
        probes = probes.replace("v(x) v(xn)", "v(in)")
    deck += _inst(subs, "dut", spec.name, conn)
    deck += f"Cy y 0 {load_pf}p\nCyn yn 0 {load_pf}p\n"
    if spec.style != "dsl_load":   # DSL output pair: the thesis's end load holds it up
        deck += _inst(subs, "l", "dsl_load", {"A": "y", "A_N": "yn", "Y": "z", "Y_N": "z_n", "VREF": "vref",
                                              "VDD": "vdd", "VSS": "0"})
    wave = "wave.txt"
    deck += (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             f"tran {TSTEP if dsl_in else f'{max(0.5e-12, tr / 50):.4g}'} {tstop:.5g}\n"
             f"wrdata {wave} {probes}\n.endc\n.end\n")
    edges = {}   # per edge: start, the cell's window, input level read, next edge
    for tag, a in (("r", TD), ("f", TD + tr + width)):
        edges[tag] = (a, dut_win, a + tr + in_win - GUARD, a + tr + width - GUARD)
    return deck, edges, wave


# --------------------------------------------------------------------------------- waveform reading

def read_wave(path):
    rows = Path(path).read_text().splitlines()
    head = rows[0].split()
    data = np.loadtxt(rows[1:], ndmin=2)
    return {h.lower(): data[:, k] for k, h in enumerate(head)}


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


def _pair_edge(t, d, t0, end, level_at, rises):
    """(zero crossing, 20-80 % time) of a differential pair d between its level at t0 and at
    level_at; None where it does not cross."""
    d0, d1 = _at(t, d, t0), _at(t, d, level_at)
    tc = _cross(t, d, 0.0, t0, end, rises)
    ta = _cross(t, d, d0 + 0.2 * (d1 - d0), t0, end, rises)
    tb = _cross(t, d, d0 + 0.8 * (d1 - d0), t0, end, rises)
    return (None, None) if None in (tc, ta, tb) else (tc, tb - ta)


def measure(spec, w, corner, edges, f0, f1, load_pf):
    """Per edge ('r': X rises, 'f': X falls): input slew, delay and transition of each output, event
    energy; or a reason why the edge did not happen / settle."""
    v = corner.vdd
    t = w["time"]
    din = w["v(x)"] - w["v(xn)"] if "v(xn)" in w else None
    dout = w["v(y)"] - w["v(yn)"]
    cmos_out = spec.style == "dsl_load"
    out = {}
    for tag, (t0, win, in_end, nxt) in edges.items():
        y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
        if spec.style == "cmos2diff":
            t_in = _cross(t, w["v(in)"], 0.5 * v, t0, nxt, tag == "r")
            slew = None
        else:   # the pair's transition as the driver's own table reads it (level at its window end)
            t_in, slew = _pair_edge(t, din, t0, nxt, in_end, tag == "r")
        if t_in is None:
            return None, f"input pair did not cross after X {tag}"
        end = nxt if spec.style == "cmos2diff" else t_in + win - GUARD   # cmos2diff: as before
        if end > nxt:
            return None, f"the window after the input crossing reaches the next edge (X {tag})"
        e = {"slew": slew}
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
            d1 = _at(t, dout, end)
            if not ((d1 >= MIN_SWING) if y_rises else (d1 <= -MIN_SWING)):
                return None, f"output pair {d1:.3f} V after X {tag}, not beyond {MIN_SWING} V the right way"
            t_x, tran = _pair_edge(t, dout, t0, end, end, y_rises)
            if t_x is None:
                return None, f"output pair did not cross after X {tag}"
            e["d_y"] = e["d_yn"] = t_x - t_in
            e["t_y"] = e["t_yn"] = tran
        if t_x is None:
            return None, f"output pair did not cross after X {tag}"
        # the DUT's supply less what it puts into the bench's wire on the input line that rises (the
        # net's own charge, a power tool's switching power), less C VDD^2 of dsl_load's rising output
        i = -w["i(vdut)"]
        wire = "i(vwx)" if tag == "r" else "i(vwxn)"
        if wire in w:
            i = i - w[wire]
        e["e"] = _dynamic(t, i, t0, t_x, end) * v - (load_pf * 1e-12 * v * v if cmos_out else 0.0)
        out[tag] = e
    return out, ""


# --------------------------------------------------------------------------------- runs

def _run(task):
    spec, subs, corner, vref, x, vector, knob, c, run_dir = task
    why = ""
    _, f0, f1 = vector
    for factor in RETRIES:
        deck, edges, wave = arc_deck(spec, subs, corner, vref, x, vector, knob, c, factor)
        r = spice.run(deck, run_dir, "arc")
        if r.rc != 0 or not (Path(run_dir) / wave).is_file():
            why = f"ngspice rc {r.rc}"
            continue
        m, why = measure(spec, read_wave(Path(run_dir) / wave), corner, edges, f0, f1, c)
        if m is not None:
            return {"m": m, "dir": str(run_dir), "factor": factor}
    return {"m": None, "why": why, "dir": str(run_dir)}


def knobs_for(spec, cn):
    """cmos2diff: the ideal CMOS slews (ns) = index_1; DSL inputs: the wires on the driven pair (pF)."""
    return SLEWS_NS if spec.style == "cmos2diff" else WIRES_PF[cn]


def resample(slews, values, targets, where) -> list:
    """values measured at slews (one per knob, increasing) -> values at the target slews: linear
    between the measured points; below the first (a driver cannot make this case's edge faster) and
    above the last, the line through the two nearest points."""
    s = np.asarray(slews, float)
    if np.any(np.diff(s) <= 0):
        raise ViewError(f"{where}: measured input slews {[round(x * 1e9, 4) for x in s]} ns do not grow with the wire")
    out = []
    for x in targets:
        k = min(max(int(np.searchsorted(s, x)) - 1, 0), len(s) - 2)
        out.append(float(values[k] + (values[k + 1] - values[k]) * (x - s[k]) / (s[k + 1] - s[k])))
    return out


def index_1_for(fastest, top_ns) -> list:
    """A DSL cell's index_1 (ns): from just below the fastest edge the real driver makes at its pins
    (INDEX_1_FLOOR of it, to 1 ps) to top_ns, N_INDEX_1 points in geometric steps."""
    lo = math.floor(fastest * 1e9 * INDEX_1_FLOOR * 1000) / 1000
    r = (top_ns / lo) ** (1 / (N_INDEX_1 - 1))
    return [round(lo * r ** k, 3) for k in range(N_INDEX_1 - 1)] + [top_ns]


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


def wires_used(res, case, j, top_ns) -> int:
    """How many of WIRES_PF a case (cell, corner, input, vector) at load j uses: up to the first wire
    whose edges (both) reach top_ns, or up to the last before a run that failed (the slowest edges
    may not settle in the cell's window at all: dsl_load at slow; resample continues the line through
    the two slowest points). The no-wire run and one more must have succeeded."""
    wires = WIRES_PF[case[1]]
    for i in range(len(wires)):
        r = res[case + (i, j)]
        if r["m"] is None:
            if i < 2:
                raise ViewError(f"cells/{case[0]}.cell:0: {case[0]}: arc {case[2]} vector {case[3]} wire "
                                f"{wires[i]} pF load {LOADS_PF[j]} pF at {case[1]}: {r['why']} ({r['dir']})")
            return i
        if i and min(r["m"][tag]["slew"] for tag in ("r", "f")) >= top_ns * 1e-9:
            return i + 1
    return len(wires)


def _tables(spec, cn, res, index_1):
    """Per input: [(others, f0, f1, tabs)] on index_1 x LOADS_PF; DSL inputs resampled per edge from
    the knob sweep onto index_1. Also the spread: how far each case's fastest edge sits above index_1[0]."""
    knobs = knobs_for(spec, cn)
    keys = ("y_r", "y_f", "yn_r", "yn_f", "ty_r", "ty_f", "tyn_r", "tyn_f", "e_r", "e_f")
    per_input, lowest, above = {}, [], []
    for x in spec.inputs:
        per_vector = []
        for k, (others, f0, f1) in enumerate(sensitising_vectors(spec, x)):
            tab = {key: [[None] * len(LOADS_PF) for _ in index_1] for key in keys}
            for j in range(len(LOADS_PF)):
                n = len(knobs) if spec.style == "cmos2diff" else wires_used(res, (spec.name, cn, x, k), j, index_1[-1])
                for tag in ("r", "f"):
                    ms = [res[(spec.name, cn, x, k, i, j)]["m"][tag] for i in range(n)]
                    y_rises = (f1 > f0) if tag == "r" else (f0 > f1)
                    where = f"{spec.where()}: {x} at {others}, load {LOADS_PF[j]} pF, X {tag}, {cn}"
                    col = {"d_y": "y_r" if y_rises else "y_f", "d_yn": "yn_f" if y_rises else "yn_r",
                           "t_y": "ty_r" if y_rises else "ty_f", "t_yn": "tyn_f" if y_rises else "tyn_r",
                           "e": "e_r" if y_rises else "e_f"}   # energy keyed by Y's edge
                    if spec.style == "cmos2diff":
                        vals = {m: [ms[i][m] for i in range(len(knobs))] for m in col}
                    else:
                        slews = [m["slew"] for m in ms]
                        lowest.append(slews[0])
                        if slews[-1] < index_1[-1] * 1e-9:
                            above.append(f"{x} {others} {LOADS_PF[j]} pF X {tag}: {slews[-1] * 1e9:.3f} ns")
                        vals = {m: resample(slews, [q[m] for q in ms], [s * 1e-9 for s in index_1], where)
                                for m in col}
                    for m, key in col.items():
                        for i in range(len(index_1)):
                            tab[key][i][j] = vals[m][i]
            tab["e_r"], tab["e_f"] = carry_deficit(tab["e_r"], tab["e_f"], f"{spec.where()}: {x} at {others}, {cn}")
            per_vector.append((others, f0, f1, tab))
        per_input[x] = per_vector
    return per_input, lowest, above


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
                    for i, s in enumerate(knobs_for(spec, cn)):
                        for j, c in enumerate(LOADS_PF):
                            tasks.append((spec, subs, corner, vref, x, vector, s, c,
                                          run_root / cn / spec.name / f"{x}_v{k}_k{i}_c{j}"))
                            meta.append((spec.name, cn, x, k, i, j))
    print(f"[dsl-arcs] {len(tasks)} ngspice runs for {len(specs)} cells x {len(corners)} corners "
          f"(every sensitising vector; DSL inputs: a wire sweep on the driven pair)", flush=True)
    results = pool.run_all(_run, tasks, jobs, label="dsl-arcs")
    bad = [(m, r) for m, r in zip(meta, results) if r["m"] is None]
    for (n, cn, x, k, i, j), r in bad:   # an error where a table needs it (wires_used)
        print(f"[dsl-arcs] {n} {x} vector {k} wire {WIRES_PF[cn][i]} pF load {LOADS_PF[j]} pF at {cn}: {r['why']}",
              flush=True)
    if any(s.style == "cmos2diff" for s in specs if any(m[0] == s.name for m, _ in bad)):
        raise ViewError(f"cells/cmos2diff.cell:0: cmos2diff: {len(bad)} arc runs failed")
    retried = sum(1 for r in results if r.get("factor", 1) > 1)
    print(f"[dsl-arcs] {retried} runs needed a {RETRIES[-1]}x window", flush=True)
    res = dict(zip(meta, results))
    out = {}
    ns = lambda g: [[round(val * 1e9, 6) for val in row] for row in g]    # noqa: E731
    pj = lambda g: [[round(val * 1e12, 7) for val in row] for row in g]   # noqa: E731  (build_arcs divides by 2)
    for spec in specs:
        for cn in corners:
            if spec.style == "cmos2diff":
                index_1 = SLEWS_NS
            else:
                first = [(spec.name, cn, x, k) for x in spec.inputs for k in range(len(sensitising_vectors(spec, x)))]
                for case in first:   # every run a table needs has succeeded
                    for j in range(len(LOADS_PF)):
                        wires_used(res, case, j, SLEW_TOP_NS[cn])
                fastest = min(res[case + (0, j)]["m"][tag]["slew"] for case in first
                              for j in range(len(LOADS_PF)) for tag in ("r", "f"))
                index_1 = index_1_for(fastest, SLEW_TOP_NS[cn])
            per_input, lowest, above = _tables(spec, cn, res, index_1)
            arcs = []
            for x in spec.inputs:
                arcs += build_arcs(spec, x, per_input[x], [(spec.outputs[0], "y"), (spec.outputs[1], "yn")], ns, pj)
            vref, (lo, hi) = ops[cn]
            dsl = {"vref": round(vref, 4), "vref_source": "vref_bias (Magic C extraction), DC operating point",
                   "pair_low": round(lo, 4), "pair_high": round(hi, 4), "energy": ENERGY_TEXT,
                   "bench": BENCH_TEXT_CMOS2DIFF if spec.style == "cmos2diff" else BENCH_TEXT}
            if lowest:
                dsl["fastest_edge_ns"] = [round(min(lowest) * 1e9, 4), round(max(lowest) * 1e9, 4)]
                dsl["wires_pf"] = list(WIRES_PF[cn])
                dsl["slowest_edge_short_of_top"] = above   # these cases' top rows continue a line
                for a in above:
                    print(f"[dsl-arcs] {spec.name} {cn} {a}: short of index_1's {index_1[-1]} ns", flush=True)
            out[(spec.name, cn)] = {
                "arcs": arcs, "index_1": index_1, "index_2": LOADS_PF, "thresholds": THRESH,
                "netlists_sha256": {n: sub.sha256 for n, sub in sorted(subs.items())}, "dsl": dsl}
    for cn in corners:
        over = uncovered_edges({s.name: out[(s.name, cn)] for s in specs}, {s.name: s for s in specs}, SLEW_TOP_NS[cn])
        if over:
            raise ViewError(f"views/dsl_arcs.py:0: {over[0]} at {cn}: beyond the DSL tables' index_1 "
                            f"({SLEW_TOP_NS[cn]} ns; raise SLEW_TOP_NS); {len(over)} such entries")
        print(f"[dsl-arcs] {cn}: every DSL output transition within the DSL tables' {SLEW_TOP_NS[cn]} ns", flush=True)
    return out


def uncovered_edges(data: dict, specs: dict, top_ns) -> list:
    """Every DSL output transition (dsl gates, cmos2diff) above top_ns, the slowest edge a DSL input's
    table holds: a chain of DSL cells must stay inside its tables. data: {cell: chardata}."""
    out = []
    for name, d in sorted(data.items()):
        if specs[name].style not in ("dsl", "cmos2diff"):
            continue
        for a in d["arcs"]:
            for key in ("rise_transition", "fall_transition"):
                worst = max(v for row in a[key] for v in row)
                if worst > top_ns:
                    out.append(f"{name} {a['related_pin']}->{a['pin']} {key} {worst:.3f} ns")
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
