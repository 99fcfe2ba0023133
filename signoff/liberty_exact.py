"""The exact layer of the Liberty cross-check: every timing table point against an ideal-ramp bench
at the table's own index points (issue "2b of 12").

    python -m signoff.liberty_exact --corners typ slow fast [--gds-dir build/cells] [--lib-dir views/lib]
        [--jobs N] [--cache-dir signoff/sim_cache] [--write-cache] [--only CELL ...]
    python -m signoff.liberty_exact --step-study [--jobs N]     # TMAX against TMAX / 2 on one cell, every point

What it proves, and what the real-driver layer (signoff/liberty_check.py) proves:
- exact (this file): each value of each cell_rise, cell_fall, rise_transition and fall_transition
  table of the full-swing cells (DCVS, dcvs_buf, cmos2dcvs, diff2cmos), default and conditional
  groups, at EVERY index point (index_1 x index_2) at typ, slow and fast, is what an ideal ramp of
  that 20-80 % time into the cell alone, from rest, gives with that lumped load on each output, within TOL: the
  table means what its header says, point by point, with no interpolation in between. A conditional
  group holds its vector's value; a default group the worst (largest) over every sensitising vector.
  So a swapped rise/fall table, a swapped transition table, the best vector written as the default
  and a factor at one point all fail wherever the two values differ by more than twice TOL; where
  they do not, the arc is listed by name (resolution()) in reports/liberty_check.md. The same run
  gates every point of every rise_power / fall_power table: the event's internal energy (the
  supply's charge over the edge's window less its standing current after the edge, times VDD, less
  C VDD^2 per rising output; a negative event's deficit carried to the other event of the cycle),
  each output holding its share.
- real-driver: the same tables looked up where real drivers and real receivers put a cell in use
  (two or three points), plus sense, pin capacitance, leakage and energy: the tables hold in use.
Not covered here: the DSL cells' tables (index_1 on a DSL input is a real driver's measured edge,
which no ideal ramp reproduces; liberty.exact.dsl on the list of figures not yet met), flip-flops and
clocked cells (their own Liberty files; their issues add them).

Independence: the bench (deck, ramp, windows, crossings) is signoff/liberty_exact_bench.py's own;
shared with the characteriser: the Magic C extraction (extraction/pex.py) and the corner's model
header (characterisation/spice.py). The Liberty is read by signoff/liberty_check_lib.py.

Simulations are cached by the digest of everything that feeds them (liberty_exact_bench.cache_key),
one file per corner in signoff/sim_cache/; `make liberty-check` writes the cache, tests read it; a
point whose deck, netlist, corner, models, ngspice or bench code changed misses and is simulated.
"""
from __future__ import annotations

import argparse
import functools
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from extraction import pex  # noqa: E402
from signoff import liberty_check_lib as libm  # noqa: E402
from signoff import liberty_exact_bench as xb  # noqa: E402
from signoff import simcache  # noqa: E402
from signoff.liberty_check import Row, Where, fail  # noqa: E402
from views.cellspec import read_cell  # noqa: E402

FULL_SWING = ("dcvs", "dcvs_buf", "cmos2dcvs", "diff2cmos")
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy"}
# Tolerance of a table value against this bench, from the measured agreement: Liberty / exact over
# every point of every table at typ, slow and fast (reports/liberty_check.md, "Exact layer") was
# delay 0.9982-1.0011, transition 0.9927-1.0017, energy 0.9947-1.0177 (smallest event 3.5 fJ); each
# tolerance is about twice the largest deviation or more. A damage is resolved where the two values it
# exchanges differ by more than twice the tolerance.
TOL = {"delay": 0.01, "transition": 0.015, "energy": 0.04}
CACHE_DIR = REPO / "signoff" / "sim_cache"
RUN_ROOT = spice.run_dir_for("liberty_exact")
STUDY_CELL = "dcvs_nand2_x1"


# ---------------------------------------------------------------------------------------------- what to run

def dut_of(spec, netlist_text: str) -> xb.Dut:
    pins = pex.subckt_pins(netlist_text, spec.name)
    outs = ((spec.out_true, 1),) + (((spec.out_comp, 0),) if spec.out_comp else ())
    return xb.Dut(spec.name, netlist_text, tuple(pins), tuple(spec.inputs), not spec.single_ended_inputs,
                  outs, xb.truth_of(spec.inputs, spec.evaluate))


@functools.lru_cache(maxsize=4)
def _full_swing_specs(cells_dir: str) -> tuple:
    return tuple(s for s in (read_cell(f) for f in sorted(Path(cells_dir).glob("*.cell"))) if s.style in FULL_SWING)


def specs_to_check(lib: libm.Library, cells_dir=REPO / "cells", only=None) -> tuple[list, list]:
    """(full-swing cell specs with timing arcs in the Liberty, rows for such cells that cannot be checked)."""
    specs, rows = [], []
    for s in _full_swing_specs(str(cells_dir)):
        if only and s.name not in only:
            continue
        if s.name not in lib.cells or not lib.cells[s.name].timing:
            rows.append(fail(Where("-", s.name, "-", "timing"), "structure", "full-swing cell without timing arcs"))
            continue
        specs.append(s)
    return specs, rows


def table_points(cell: libm.Cell) -> list:
    """Every (slew, load) index point of every timing and internal_power table of the cell, in order."""
    pts = []
    for a in cell.timing + cell.power:
        for t in a.tables.values():
            for s in t.index_1:
                for c in t.index_2:
                    if (s, c) not in pts:
                        pts.append((s, c))
    return pts


def extract(names, gds_dir, run_root, jobs):
    got = pool.run_all(_extract_one, [(n, str(gds_dir), str(run_root / "pex")) for n in sorted(names)], jobs, "pex")
    return dict(got)


def _extract_one(task):
    cell, gds_dir, out = task
    p = pex.extract(Path(gds_dir) / f"{cell}.gds", cell, "magic", "C", cdl=Path(gds_dir) / f"{cell}.cdl",
                    out=Path(out) / f"{cell}.spice", run_dir=Path(out) / "runs" / cell)
    return cell, Path(p).read_text()


@dataclass
class Measured:
    corner: str
    results: dict = field(default_factory=dict)   # (cell, x, vec text, slew, load) -> bench result
    vectors: dict = field(default_factory=dict)   # (cell, x) -> [vec dict]
    sims: int = 0          # ngspice runs this time (cache misses)
    hits: int = 0
    points: int = 0
    seconds: float = 0.0


def simulate(corners, gds_dir, lib_dir, jobs=None, cache_dir=CACHE_DIR, write_cache=False, only=None,
             run_root=RUN_ROOT, log=print, tmax=None) -> dict:
    """{corner: Measured}: every point of every full-swing cell's tables, from the cache where its digest
    is there, else simulated. write_cache: the corner's cache file then holds what this run used."""
    t0 = time.time()
    libs = {c: libm.read((Path(lib_dir) / f"imslice_{c}.lib").read_text()) for c in corners}
    plan = {c: specs_to_check(libs[c], only=only)[0] for c in corners}
    names = {s.name for ss in plan.values() for s in ss}
    log(f"[exact] extracting {len(names)} cells (Magic C)")
    nets = extract(names, gds_dir, Path(run_root), jobs)
    out = {}
    for c in corners:
        corner, lib = spice.CORNERS[c], libs[c]
        cache = simcache.Cache(Path(cache_dir) / f"{c}.json" if cache_dir else None)
        m = out[c] = Measured(c)
        duts = [(dut_of(s, nets[s.name]), lambda x, pts=table_points(lib.cells[s.name]): pts) for s in plan[c]]
        measure_points(m, duts, corner, lib.thresholds, cache, Path(run_root) / c, jobs, f"exact {c}", tmax, log)
        if write_cache and cache.path:
            cache.save(keep_unused=bool(only) or tmax is not None)
        m.seconds = time.time() - t0
    return out


def measure_points(m: Measured, duts, corner, th, cache, run_root, jobs, label, tmax=None, log=print):
    """Into m: for each (dut, points(x)) every input x, sensitising vector and (slew, load) point, from
    the cache where its digest is there, else simulated on the pool (and put in the cache)."""
    todo, keys = [], []
    for dut, points in duts:
        for x in dut.inputs:
            vecs = m.vectors[(dut.name, x)] = xb.sensitising(dut, x)
            for vec in vecs:
                for slew, load in points(x):
                    text, _ = xb.deck(dut, corner, x, vec, slew, load, th, tmax=tmax)
                    k = xb.cache_key(text)
                    key = (dut.name, x, xb.vec_text(vec), slew, load)
                    m.points += 1
                    got = cache.get(k)
                    if got is not None:
                        m.results[key] = got
                        continue
                    rd = Path(run_root) / dut.name / f"{x}_{xb.vec_text(vec)}_{slew * 1e12:.0f}p_{load * 1e18:.0f}a"
                    todo.append((dut, corner, x, vec, slew, load, th, str(rd), tmax))
                    keys.append((key, k))
    m.hits = cache.hits
    log(f"[{label}] {m.points} points, {m.hits} from the cache, {len(todo)} to simulate")
    res = pool.run_all(xb.run_point, todo, jobs, label) if todo else []
    for (key, k), r in zip(keys, res):
        m.results[key] = r
        m.sims += 1
        if "error" not in r:
            cache.put(k, r)


# ---------------------------------------------------------------------------------------------- comparison

def _vec_of_when(when: dict, x: str) -> dict:
    """The other inputs' vector of a conditional group (pair literals folded onto the true input)."""
    out = {}
    for name, b in when.items():
        base, val = (name[:-2], 1 - b) if name.endswith("_N") else (name, b)
        if base == x:
            continue
        if out.get(base, val) != val:
            return None
        out[base] = val
    return out


def _pt(slew, load, vec=None) -> str:
    v = f", vector {xb.vec_text(vec)}" if vec else ""
    return f"index ({slew * 1e9:.4g} ns, {load * 1e15:.4g} fF){v}"


def value(meas: Measured, cell: str, x: str, vec: dict, slew, load, out: str, key: str):
    """The bench's value of table `key` of output `out` at a point and vector, or raises KeyError/ValueError."""
    r = meas.results[(cell, x, xb.vec_text(vec), slew, load)]
    if "error" in r:
        raise ValueError(r["error"])
    rises = key in ("cell_rise", "rise_transition")
    for e in r["edges"].values():
        o = e["outs"][out]
        if o["rises"] == rises:
            return o["delay"] if TABLE_KIND[key] == "delay" else o["tran"]
    raise ValueError(f"{out} never {'rises' if rises else 'falls'}")


def largest(vals: list) -> tuple:
    """The (value, vector) with the largest value: a default group holds for every vector, so it must
    be the worst (the slowest edge, the most energy)."""
    return max(vals, key=lambda t: t[0])


def ratio_apart(a: float, b: float) -> float:
    """How far apart two values are, as a ratio >= 1 (which one is larger does not matter)."""
    return max(a, b) / min(a, b)


def worst(meas: Measured, cell, x, slew, load, out, key) -> tuple:
    """(largest value over every sensitising vector, its vector): what a default group must hold."""
    return largest([(value(meas, cell, x, v, slew, load, out, key), v) for v in meas.vectors[(cell, x)]])


def event_energy(meas: Measured, cell: str, x: str, vec: dict, slew, load, out: str, key: str) -> float:
    """The internal energy of the event in which `out` rises (rise_power) or falls (fall_power): the
    supply's charge over the edge's window less the standing current after it, times VDD, less
    C_load VDD^2 for each output that rises; a negative event hands its deficit to the other event of
    the input cycle (the cycle's sum kept). ValueError when the cycle's sum is below zero."""
    r = meas.results[(cell, x, xb.vec_text(vec), slew, load)]
    if "error" in r:
        raise ValueError(r["error"])
    v = spice.CORNERS[meas.corner].vdd
    e = {}
    for tag, d in r["edges"].items():
        n_up = sum(o["rises"] for o in d["outs"].values())
        e[tag] = -(d["q"] - d["i_after"] * d["span"]) * v - n_up * load * v * v
    if e["r"] + e["f"] < 0:
        raise ValueError(f"input cycle energy {(e['r'] + e['f']) * 1e15:.3g} fJ, below zero")
    if e["r"] < 0:
        e = {"r": 0.0, "f": e["r"] + e["f"]}
    elif e["f"] < 0:
        e = {"r": e["r"] + e["f"], "f": 0.0}
    rises = key == "rise_power"
    for tag, d in r["edges"].items():
        if d["outs"][out]["rises"] == rises:
            return e[tag]
    raise ValueError(f"{out} never {'rises' if rises else 'falls'}")


def gate(lib_v: float, ind: float, kind: str, where: Where) -> Row:
    tol = TOL[kind]
    ok = abs(lib_v - ind) <= tol * abs(ind)
    dev = f"{(lib_v - ind) / ind * 100:+.2f} %" if ind else "n/a"
    s, u = (1e15, "fJ") if kind == "energy" else (1e9, "ns")
    return Row(where, f"exact {kind}", lib_v, ind, ok, f"{where}: Liberty {lib_v * s:.5g} {u}, exact bench "
               f"{ind * s:.5g} {u} ({dev}; tolerance {tol * 100:g} %)" + ("" if ok else " -- FAIL"))


def base_input(spec, related: str) -> str:
    return related[:-2] if related.endswith("_N") and related[:-2] in spec.inputs else related


def compare(lib: libm.Library, meas: Measured, only=None) -> list:
    """Every point of every timing table of every full-swing cell -> [Row] (kinds 'exact delay' and
    'exact transition'); a point the bench has no value for fails."""
    corner = meas.corner
    specs, rows = specs_to_check(lib, only=only)
    for spec in specs:
        cell = lib.cells[spec.name]
        for a in cell.timing:
            x = base_input(spec, a.related)
            if x not in spec.inputs:
                rows.append(fail(Where(corner, spec.name, f"{a.related}->{a.pin}", "timing", a.label), "structure",
                                 "related pin is no input of the cell"))
                continue
            vec = None if a.when is None else _vec_of_when(a.when, x)
            if a.when is not None and vec not in meas.vectors.get((spec.name, x), []):
                rows.append(fail(Where(corner, spec.name, f"{a.related}->{a.pin}", "timing", a.label), "structure",
                                 "condition is not a sensitising vector"))
                continue
            for key in libm.TABLES:
                t = a.tables.get(key)
                if t is None:
                    rows.append(fail(Where(corner, spec.name, f"{a.related}->{a.pin}", key, a.label), "structure",
                                     f"no {key} table"))
                    continue
                for i, s in enumerate(t.index_1):
                    for j, c in enumerate(t.index_2):
                        try:
                            if vec is None:
                                ind, wv = worst(meas, spec.name, x, s, c, a.pin, key)
                                pt = _pt(s, c) + f", worst vector {xb.vec_text(wv)}"
                            else:
                                ind, pt = value(meas, spec.name, x, vec, s, c, a.pin, key), _pt(s, c)
                        except (KeyError, ValueError) as e:
                            rows.append(fail(Where(corner, spec.name, f"{a.related}->{a.pin}", key, a.label, _pt(s, c)),
                                             "bench", f"no exact value: {e}"))
                            continue
                        rows.append(gate(t.values[i][j], ind, TABLE_KIND[key],
                                         Where(corner, spec.name, f"{a.related}->{a.pin}", key, a.label, pt)))
        rows += _power_rows(spec, cell, meas)
    return rows


def _power_rows(spec, cell, meas):
    """Every point of every rise_power / fall_power table: the Liberty's value times the number of outputs
    (each output holds its share of the event) against the event's internal energy; a default group
    against the largest over the vectors."""
    rows, corner, n_out = [], meas.corner, len(cell.outputs)
    for a in cell.power:
        x = base_input(spec, a.related)
        arc = f"{a.related}->{a.pin}"
        vec = None if a.when is None else _vec_of_when(a.when, x)
        if x not in spec.inputs or (a.when is not None and vec not in meas.vectors.get((spec.name, x), [])):
            rows.append(fail(Where(corner, spec.name, arc, "internal_power", a.label), "structure",
                             "related pin or condition is not a sensitising vector of an input"))
            continue
        for key in libm.POWER_TABLES:
            t = a.tables.get(key)
            if t is None:
                rows.append(fail(Where(corner, spec.name, arc, key, a.label), "structure", f"no {key} table"))
                continue
            for i, s in enumerate(t.index_1):
                for j, c in enumerate(t.index_2):
                    try:
                        vecs = [vec] if vec is not None else meas.vectors[(spec.name, x)]
                        vals = [(event_energy(meas, spec.name, x, v, s, c, a.pin, key), v) for v in vecs]
                    except (KeyError, ValueError) as e:
                        rows.append(fail(Where(corner, spec.name, arc, key, a.label, _pt(s, c)), "bench",
                                         f"no exact value: {e}"))
                        continue
                    ind, wv = largest(vals)
                    pt = _pt(s, c) + (f", worst vector {xb.vec_text(wv)}" if vec is None else "")
                    rows.append(gate(t.values[i][j] * n_out, ind, "energy", Where(corner, spec.name, arc, key, a.label, pt)))
    return rows


# ---------------------------------------------------------------------------------------------- resolution

SWAPS = {"rise/fall swap": ("cell_rise", "cell_fall"), "transition swap": ("rise_transition", "fall_transition")}


def resolution(lib: libm.Library, meas: Measured) -> list:
    """Per timing group of the true input (X_N's groups hold the same tables) and damage kind: the
    largest ratio (>= 1) between the two values a damage would exchange, over every point, from the
    bench's values; resolvable where it exceeds 1 + 2 TOL. -> [(cell, arc, group, damage, ratio, resolvable)]"""
    out = []
    specs, _ = specs_to_check(lib)
    for spec in specs:
        cell = lib.cells[spec.name]
        for a in cell.timing:
            x = base_input(spec, a.related)
            if a.related != x:
                continue
            vec = None if a.when is None else _vec_of_when(a.when, x)
            t0 = a.tables["cell_rise"]
            pts = [(s, c) for s in t0.index_1 for c in t0.index_2]
            for dmg, (k1, k2) in SWAPS.items():
                tol = TOL[TABLE_KIND[k1]]
                best = 1.0
                for s, c in pts:
                    try:
                        if vec is None:
                            v1, v2 = worst(meas, spec.name, x, s, c, a.pin, k1)[0], worst(meas, spec.name, x, s, c, a.pin, k2)[0]
                        else:
                            v1 = value(meas, spec.name, x, vec, s, c, a.pin, k1)
                            v2 = value(meas, spec.name, x, vec, s, c, a.pin, k2)
                    except (KeyError, ValueError):
                        continue
                    best = max(best, ratio_apart(v1, v2))
                out.append((spec.name, f"{x}->{a.pin}", a.label, dmg, best, best > 1 + 2 * tol))
            if vec is None and len(meas.vectors[(spec.name, x)]) > 1:
                for key in libm.TABLES:
                    tol = TOL[TABLE_KIND[key]]
                    best = 1.0
                    for s, c in pts:
                        vals = [value(meas, spec.name, x, v, s, c, a.pin, key) for v in meas.vectors[(spec.name, x)]]
                        best = max(best, ratio_apart(max(vals), min(vals)))
                    out.append((spec.name, f"{x}->{a.pin}", a.label, f"best for worst ({key})", best,
                                best > 1 + 2 * tol))
    return out


# ---------------------------------------------------------------------------------------------- report

def spread(rows) -> dict:
    """{kind: (lowest, highest ratio, count)} over the rows that have a ratio."""
    out = {}
    for r in rows:
        if r.ratio is not None:
            lo, hi, n = out.get(r.kind, (math.inf, -math.inf, 0))
            out[r.kind] = (min(lo, r.ratio), max(hi, r.ratio), n + 1)
    return out


def report_section(rows_by_corner: dict, meas: dict, res_by_corner: dict, study: dict | None = None,
                   calibration: str = "", made_by: str = "") -> str:
    """Markdown: the exact layer's summary per corner, its spread and tolerance, the failing entries,
    the arcs below resolution."""
    L = ["## Exact layer (signoff/liberty_exact.py)", "",
         "Every point of every cell_rise / cell_fall / rise_transition / fall_transition and rise_power / fall_power "
         "table of the full-swing cells (DCVS, dcvs_buf, cmos2dcvs, diff2cmos; default and conditional groups) against an ideal-ramp bench "
         "at the table's own index points: the cell alone (Magic C), each edge from rest (its DC state), an ideal "
         "linear ramp of the index_1 20-80 % time, the other inputs at their vector's rails, a lumped index_2 "
         "capacitor on each output, ngspice step "
         f"at most {xb.TMAX * 1e12:g} ps; a default group against the largest value over every sensitising vector. "
         "What each layer proves, and what this one does not cover: the docstring of signoff/liberty_exact.py."
         + (f" Made by {made_by}." if made_by else ""), ""]
    if study:
        L += [f"Step: halving the largest step ({xb.TMAX * 1e12:g} -> {xb.TMAX * 0.5e12:g} ps) on {study['cell']} "
              f"at {study['corner']}, {study['values']} values (every point, vector, edge and output): largest change "
              f"{study['max_change'] * 100:.3f} % ({study['where']}).", ""]
    L += ["| exact corner | cells | entries | fail | delay ratio | transition ratio | energy ratio | simulated | from cache |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c, rows in rows_by_corner.items():
        sp = spread(rows)
        f = lambda k: f"{sp[k][0]:.4f}-{sp[k][1]:.4f}" if k in sp else "-"  # noqa: E731
        L.append(f"| {c} | {len({r.where.cell for r in rows})} | {len(rows)} | {sum(not r.ok for r in rows)} | "
                 f"{f('exact delay')} | {f('exact transition')} | {f('exact energy')} | {meas[c].sims} | {meas[c].hits} |")
    L += ["", "Ratio = Liberty / exact bench, lowest-highest over every entry of the corner.", "",
          "| kind | tolerance | measured spread (every corner) | margin |", "|---|---|---|---|"]
    allrows = [r for rows in rows_by_corner.values() for r in rows]
    sp = spread(allrows)
    for kind, tol in TOL.items():
        s = sp.get(f"exact {kind}")
        if s:
            dev = max(1 - s[0], s[1] - 1)
            L.append(f"| {kind} | {tol * 100:g} % | {s[0]:.4f}-{s[1]:.4f} ({s[2]} entries) | "
                     f"{tol / dev if dev > 0 else math.inf:.1f}x the largest deviation |")
    if calibration:
        L += ["", calibration]
    for c, rows in rows_by_corner.items():
        bad = [r for r in rows if not r.ok]
        if bad:
            L += ["", f"Failing entries at {c} ({len(bad)}; the first 60):", ""]
            L += [f"- {r.msg}" for r in bad[:60]]
    L += ["", "### Arcs below resolution", "",
          "A damage that exchanges two values is caught wherever they differ by more than twice the tolerance "
          f"(ratio > {1 + 2 * TOL['delay']:g} for delays, > {1 + 2 * TOL['transition']:g} for transitions); these "
          "groups are closer than that at every point, so such a damage there is below what this bench resolves "
          "(largest ratio over the points, exact values):", ""]
    for c, res in res_by_corner.items():
        low = [r for r in res if not r[5]]
        n_dmg = {}
        for r in res:
            n_dmg.setdefault(r[3].split(" (")[0], [0, 0])[0 if r[5] else 1] += 1
        L.append(f"- {c}: " + "; ".join(f"{k}: {v[0]} resolvable, {v[1]} below" for k, v in sorted(n_dmg.items())))
        if low:
            L += ["", f"| {c}: cell | arc | group | damage | largest ratio |", "|---|---|---|---|---|"]
            L += [f"| {cell} | {arc} | {grp} | {dmg} | {ratio:.4f} |" for cell, arc, grp, dmg, ratio, _ in low]
            L.append("")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------- step study

def step_study(gds_dir, lib_dir, corner="typ", cell=STUDY_CELL, jobs=None, cache_dir=CACHE_DIR / "study",
               write_cache=False):
    """Every point of `cell` at TMAX and at TMAX / 2: the largest relative change of any delay or transition."""
    a = simulate([corner], gds_dir, lib_dir, jobs, cache_dir, write_cache, only=[cell])[corner]
    b = simulate([corner], gds_dir, lib_dir, jobs, cache_dir, write_cache, only=[cell], tmax=xb.TMAX / 2,
                 run_root=RUN_ROOT / "half")[corner]
    worst_c, where, n = 0.0, "", 0
    for k, ra in a.results.items():
        rb = b.results[k]
        for tag in ("r", "f"):
            for o, va in ra["edges"][tag]["outs"].items():
                vb = rb["edges"][tag]["outs"][o]
                for q in ("delay", "tran"):
                    n += 1
                    ch = abs(va[q] - vb[q]) / abs(vb[q])
                    if ch > worst_c:
                        worst_c, where = ch, f"{k[1]} {k[2]} {_pt(k[3], k[4])} edge {tag} {o} {q}"
    return {"cell": cell, "corner": corner, "values": n, "max_change": worst_c, "where": where}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--lib-dir", default=str(REPO / "views/lib"))
    ap.add_argument("--cache-dir", default=str(CACHE_DIR))
    ap.add_argument("--write-cache", action="store_true")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--step-study", action="store_true")
    a = ap.parse_args(argv)
    if a.step_study:
        s = step_study(a.gds_dir, a.lib_dir, jobs=a.jobs, cache_dir=Path(a.cache_dir) / "study", write_cache=a.write_cache)
        print(f"[exact] step study: {s}")
        return 0 if s["max_change"] <= 0.005 else 1
    meas = simulate(a.corners, a.gds_dir, a.lib_dir, a.jobs, a.cache_dir, a.write_cache, a.only)
    nbad = 0
    for c in a.corners:
        lib = libm.read((Path(a.lib_dir) / f"imslice_{c}.lib").read_text())
        rows = compare(lib, meas[c], a.only)
        bad = [r for r in rows if not r.ok]
        nbad += len(bad)
        sp = spread(rows)
        print(f"[exact] {c}: {len(rows) - len(bad)} of {len(rows)} entries pass; "
              + ", ".join(f"{k} {v[0]:.4f}-{v[1]:.4f}" for k, v in sp.items()))
        for r in bad[:30]:
            print("  " + r.msg)
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
