"""Independent cross-check of the Liberty (views/lib/imslice_<corner>.lib) against ngspice with REAL
drivers and loads (issue 17, part 1 of 12).

    python -m signoff.liberty_check --corners typ slow fast [--report reports/liberty_check.md]
        [--gds-dir build/cells] [--lib-dir views/lib] [--jobs N] [--only CELL ...]

Shares no measurement or stimulus code with the characterisers (views/characterise.py, views/arcs.py,
views/dsl_arcs.py, views/untimed_char.py, characterisation/dsl_bench.py): decks, stimulus, windows,
crossings, charges and bookkeeping are signoff/liberty_check_bench.py's; the Liberty reader is
signoff/liberty_check_lib.py (over views/libparse.py). Shared: characterisation/spice.py (corners,
header, run: one thread per ngspice), characterisation/pool.py, extraction/pex.py (the Magic C
extraction the characteriser simulates too), views/cellspec.py (functions).

What this layer proves: the tables hold where real drivers and receivers put a cell in use (two or
three lookups between the index points, every vector), and every entry kind besides the tables (sense,
pin capacitance, leakage, internal energy, VREF). Its tolerances (below) are wide: a swapped table or a
best vector in a default can hide inside them. The exact layer (signoff/liberty_exact.py) holds every
timing-table point of the full-swing cells to an ideal-ramp bench at the table's own index points,
tightly enough to see those; signoff/liberty_xcheck.py runs both into reports/liberty_check.md.
Both layers cache their benches by the digest of everything that feeds them (signoff/simcache.py:
the bench's arguments, every netlist, the tools, the bench file) in signoff/sim_cache; `make
liberty-check` writes it, the tests read it, a changed input misses it and is simulated.

Coverage: typ: every cell with arcs (and every arc-style cell file), every input, EVERY sensitising
vector of the other inputs, two table points (three for the full-swing cells); slow and fast: dcvs_nand2_x1, dcvs_maj3_x2, dsl_nand2_x1.
Leakage: every state. Pin capacitance: every state of the other inputs (full-swing pins: the
non-sensitising ones get a short transient at S; DSL pins: the bench of their definition, below).
vref_bias: its DC level against voltage_map (VREF) and its standing power; vref_trim: its bits'
capacitance (VREF loaded by 20 fF, its own output as in use).

Points (liberty_check_bench.POINTS), each a real driver fed by an ideal ramp and real receivers:
  S  dcvs_buf_x4 (DCVS pair) / kit sg13g2_buf_1 (CMOS pin) / cmos2diff (DSL pair), nothing else on the
     driven pins; one fanout: a dcvs_nand2_x1 A pair (diff2cmos after dsl_load), a cmos2dcvs A after
     diff2cmos, dsl_load + 1.5 fF on a DSL output.
  W  dcvs_buf_x2 + 11 fF on each pin / buf_1 + three cmos2dcvs + 3 fF / dsl_nand2_x2 as an inverter (at
     slow S's cmos2diff: a DSL gate's own edge there, 0.42-0.59 ns, is beyond the DSL tables' 0.48 ns);
     four fanouts + 1 fF (two cmos2dcvs + 4 fF after diff2cmos; DSL: a dsl_nand2_x1 input pair + 6 fF,
     a DSL line holds one load). Other DSL pairs are held by cmos2diff, never floating.
  H  (full-swing cells only: the static tables reach 1.28 ns and 64 fF, views/characterise.py STATIC_*)
     dcvs_buf_x2 + three dcvs_nand2_x1 + 30 fF on each pin / buf_1 + six cmos2dcvs + 20 fF; four fanouts
     + 30 fF on each output (three cmos2dcvs + 25 fF after diff2cmos): about 41-42 fF, past the 16 fF the
     tables stopped at before; measured delay ratios 0.86 .. 1.04, transitions 0.75 .. 1.07 at typ.
Lookup point = (measured slew, measured load): DCVS pair: its RISING pin's 50 % time and 20-80 % slew
(that pin turns the tree on; real pairs are skewed 60-180 ps, the falling pin first); DSL pair: the
differential zero crossing and 20-80 % of its differential swing, as the Liberty header states (levels
at the edge start and 6 ns later, where a DSL driver's own table reads them: the line creeps for tens of
ns, so a later read would stretch the slew); load = the charge into the output's net through a 0 V
source / the swing. A DSL output's tables hold the pair's one DSL load already (views/README.md), and a
DSL receiver is an active load, so its lookup load is the charge beyond the receiver (the wire). A point
outside a table's index range fails. VREF: the voltage_map value from an ideal source (the DSL arcs
are stated at it; a lone vref_bias, 89 nA, would bounce with every edge).

Entries and gates (gate(): one pure function of Liberty value, independent value, kind):
- delay, transition: the vector's conditional group at the vector's point; the default group at the
  worst vector's point against the worst vector. timing_sense from the simulated edges (a vector's; the
  default: the vectors' common sense, else non_unate). Missing conditional groups fail.
- rise/fall_capacitance, full-swing pins: the largest over every state and point of the charge into the
  pin from its driver / its swing; DSL pins: the definition below. capacitance against the larger.
- leakage_power per `when`: DC, the power the cell takes in through every pin (VDD, VREF and each input
  from its own source: an input's gate current is the cell's).
- internal power: event energy = the DUT supply's charge over the window less its standing current
  (the state before the edge up to the first output's crossing, the state after from there) times VDD,
  less C_load VDD^2 per rising full-swing output (C measured). A negative event moves its deficit to the
  other event of its input cycle. The Liberty's event = the sum over the outputs of each one's
  rise/fall_power. Gated: the cycle (worst Y-up + worst Y-down event over the vectors) and each event.
Windows per edge: DCVS family 1.5 ns (S) / 3 ns (W) / 5 ns (H) (x1.7 slow, x0.8 fast), an output not within 10 %
of its rail is re-run 3x longer once; DSL family the Liberty's DSL window, 6 ns + 0.5 ns per fF.

Tolerances (TOL) and why: the spread of this real-driver bench against the characterisers' ideal-ramp
benches on the full-swing cells (DCVS, dcvs_buf, cmos2dcvs, diff2cmos; every vector, both points, typ,
slow, fast: 1376 delays and transitions at S and W), which includes the bilinear interpolation of a table:
  delay 30 %        measured 0.78 .. 1.16 (5-95 %: 0.84 .. 1.08): the pair's skew and edge shape. Catches
                    x2 and /2, a swapped cell_rise/cell_fall (dcvs_nand2_x1 B->Y: 1.8x) and the best
                    vector in the default arc (dcvs_maj3_x2 B->Y_N: 0.6x at S).
  transition 40 %   measured 0.65 .. 1.23 (0.82 .. 1.17): dcvs_buf_x4's fall copies the shape of its real
                    input (a -0.26 V undershoot, then a fast rise) that a linear ramp of the same 20-80 %
                    time does not have. Catches x2, /2 and dcvs_maj3_x2's best-vector fall (2.4x).
  capacitance 5 %   measured 0.98 .. 1.04 (the same charge from a real edge; DSL pins 0.997 .. 1.001). The
                    Liberty's full-swing edges start from rest, this bench's a window after the last edge:
                    a DCVS tree's floating inner nodes make X_N's rise from rest take up to 4 % more
                    (dcvs_maj3_x1 B_N 6.69 fF against 6.43 fF).
  leakage 10 %      measured 1.000 .. 1.003 (the same DC point; DSL: cmos2diff drives, as the Liberty's).
  energy_cycle 25 % measured 0.83 .. 1.13; energy_event 30 % or 2 fJ: 0.82 .. 1.13. The split between an
                    input's two events is bookkeeping (the Miller charge from the driver lands on
                    either), the cycle is not: events get more room and a floor for the small ones.
  vref 1 %, standing 10 %: the same DC operating point (exact).
DSL cells are held to the same gates. Their Liberty comes from a real open-drain driver too
(views/dsl_arcs.py: cmos2diff on every DSL pair; a released DSL line is pulled up by the receiving
cell's own cascode and creeps for tens of ns, which ideal ramps hid).

DSL pin capacitance: ONE definition, stated here and in views/untimed_char.py, each side measuring it with
its own bench and code (here liberty_check_bench.dsl_cap_bench / dsl_pin_charge): the charge through the
pin from the reference DSL driver, X up from rest and down one DSL window later, at the largest load the
cell's tables hold, the largest over the other inputs' states. The condition is read from the Liberty
under check (dsl_cap_condition): cmos2diff alone on the pair (no wire), its CMOS input an ideal ramp at
the fastest slew of cmos2diff's own tables (20 ps); the other pairs held by cmos2diff at every state; each
output on the largest index_2 of the cell's tables (16 fF; a DSL pair also on its one dsl_load, whose
outputs are open); from the DC state X rises, and falls one DSL window of the tables' smallest load (6 ns
+ 0.5 ns/fF x 1 fF = 6.5 ns) later, the DSL arcs' sequence at the shortest DSL window; both edges count.
Per edge and pin: the charge through the pin from the edge to 2 ns after its mid point (between its levels
at the edge and at the next edge), less each state's standing current (before the edge up to the mid
point, the window's end from there), over its swing; 5 ps step.
Why: STA adds a net's pin capacitances to its wire and looks the driver's tables up there; a DSL output's
tables already hold its one DSL load (views/README.md), so a DSL pin capacitance comes on top of a load
the tables hold: an upper bound, kept one at the largest load (the pin charge grows with the cell's output
load through its cascode, dsl_load A 24 -> 46 fF from 1 to 16 fF) and the worst state, on the edge history
the tables' delays hold (a pin falling sooner after its last edge takes more, a history those delays do
not hold). A falling pin is the load its driver pulls down (18-46 fF at typ; a slower driver adds up to
16 %, inside the one DSL load counted twice). A rising pin is pulled up by the receiver's own cascode, not by
its driver: the charge is the driver's own node (1.3-4.2 fF from cmos2diff), which a DSL driver's own
tables hold; one reference driver makes it one number. Before this definition the Liberty took the largest
over every DSL driver of the library and this bench its two points (other drivers, a 2.8-9 ns hold, a
1.5-6 fF load): up to 3.7x apart. The S and W points still drive every timing and energy entry; their DSL
pin charges are not this definition and are not gated.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from extraction import pex  # noqa: E402
from signoff import liberty_check_bench as bench  # noqa: E402
from signoff import liberty_check_lib as libm  # noqa: E402
from signoff import simcache  # noqa: E402
from views.cellspec import read_cell  # noqa: E402

TOL = {"delay": 0.30, "transition": 0.40, "capacitance": 0.05, "leakage": 0.10, "energy_cycle": 0.25,
       "energy_event": 0.30, "vref": 0.01, "standing": 0.10}
FLOOR = {"energy_event": 2e-15}     # J
UNIT = {"delay": (1e9, "ns"), "transition": (1e9, "ns"), "capacitance": (1e15, "fF"), "leakage": (1e9, "nW"),
        "energy_cycle": (1e15, "fJ"), "energy_event": (1e15, "fJ"), "vref": (1, "V"), "standing": (1e9, "nW")}
# why each tolerance (measured spread of this bench against the characterisers' on the full-swing cells)
WHY = {"delay": "measured 0.78-1.16: real pairs are skewed 60-180 ps; x2, /2, rise/fall swap (1.8x), "
                "best vector (0.6x) fail",
       "transition": "measured 0.65-1.23: a fast buffer copies its real input's shape; x2, /2, best vector (2.4x) fail",
       "capacitance": "measured 0.98-1.04 (DSL pins 0.997-1.001): the same charge from a real edge; the Liberty's "
                      "edges start from rest, this bench's a window after the last one (up to 4 % on X_N of maj3)",
       "leakage": "measured 1.000-1.003: the same DC operating point",
       "energy_cycle": "measured 0.83-1.13: the cycle total does not depend on the edge bookkeeping",
       "energy_event": "measured 0.82-1.13: the Miller charge lands on either event, by driver",
       "vref": "the same DC operating point of vref_bias", "standing": "the same DC operating point"}
SMALL_SET = ("dcvs_nand2_x1", "dcvs_maj3_x2", "dsl_nand2_x1")   # checked at slow and fast
ARC_STYLES = tuple(bench.OUT_KIND)
RUN_ROOT = spice.run_dir_for("liberty_check")
CACHE_DIR = REPO / "signoff" / "sim_cache"
FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


# ---------------------------------------------------------------------------------------------- gates

@dataclass(frozen=True)
class Where:
    corner: str
    cell: str
    pin: str          # 'B->Y_N', an input pin, or 'state !A&A_N'
    entry: str        # cell_rise, rise_capacitance, leakage_power, ...
    group: str = ""   # 'when ...' or 'default'
    point: str = ""   # the table point (measured slew, load) and vector

    def __str__(self):
        g = f" [{self.group}]" if self.group else ""
        p = f" at {self.point}" if self.point else ""
        return f"{self.cell} {self.pin} {self.entry}{g}{p} ({self.corner})"


@dataclass
class Row:
    where: Where
    kind: str
    lib: object
    ind: object
    ok: bool
    msg: str

    @property
    def ratio(self):
        if isinstance(self.lib, (int, float)) and isinstance(self.ind, (int, float)) and self.ind:
            return self.lib / self.ind
        return None


def gate(lib, ind, kind: str, where: Where) -> Row:
    """One entry: the Liberty value against the independent one, by its kind's tolerance."""
    if kind == "sense":
        ok = lib == ind
        return Row(where, kind, lib, ind, ok, f"{where}: Liberty {lib}, simulated edges give {ind}"
                   + ("" if ok else " -- FAIL"))
    tol = TOL[kind]
    room = max(tol * abs(ind), FLOOR.get(kind, 0.0))
    ok = abs(lib - ind) <= room
    s, u = UNIT[kind]
    dev = f"{(lib - ind) / ind * 100:+.1f} %" if ind else "n/a"
    floor = f" or {FLOOR[kind] * s:g} {u}" if kind in FLOOR else ""
    return Row(where, kind, lib, ind, ok, f"{where}: Liberty {lib * s:.4g} {u}, independent {ind * s:.4g} {u} "
               f"({dev}; tolerance {tol * 100:g} %{floor})" + ("" if ok else " -- FAIL"))


def fail(where: Where, kind: str, why: str) -> Row:
    """A check that could not be made (missing group, point outside a table, bench error) fails."""
    return Row(where, kind, None, None, False, f"{where}: {why} -- FAIL")


# ---------------------------------------------------------------------------------------------- what to run

def cells_to_check(lib: libm.Library, corner: str, cells_dir=REPO / "cells") -> tuple[list, list]:
    """(specs with arcs to simulate, rows for cells that cannot be checked). typ: every cell with timing
    arcs in the Liberty and every arc-style cell file; slow/fast: SMALL_SET."""
    rows, specs = [], []
    files = {f.stem: read_cell(f) for f in sorted(Path(cells_dir).glob("*.cell"))}
    want = {n for n, c in lib.cells.items() if c.timing}
    want |= {n for n, s in files.items() if s.style in ARC_STYLES}
    if corner != "typ":
        want = set(SMALL_SET)
    for n in sorted(want):
        w = Where(corner, n, "-", "cell")
        if n not in files:
            rows.append(fail(w, "structure", "timing arcs in the Liberty but no cells/<name>.cell"))
        elif files[n].style not in ARC_STYLES:
            rows.append(fail(w, "structure", f"style {files[n].style} has no bench here"))
        elif n not in lib.cells or not lib.cells[n].timing:
            rows.append(fail(w, "structure", "no timing arcs in the Liberty"))
            specs.append(files[n])
        else:
            specs.append(files[n])
    return specs, rows


def other_states(spec, x) -> list:
    others = [i for i in spec.inputs if i != x]
    return [dict(zip(others, b)) for b in itertools.product((0, 1), repeat=len(others))]


@dataclass
class Measured:
    corner: str
    events: list = field(default_factory=list)     # run_event results (sensitising vectors)
    caps: list = field(default_factory=list)       # run_event results of the other states (pins only)
    dslcaps: list = field(default_factory=list)    # run_dsl_cap results (DSL pins, every state)
    leak: list = field(default_factory=list)       # run_leak results
    vref: dict = field(default_factory=dict)       # run_vref result
    trim: list = field(default_factory=list)       # run_trim_cap results
    sims: int = 0          # ngspice benches run this time (cache misses)
    hits: int = 0          # benches read from the cache
    seconds: float = 0.0


def dsl_cap_condition(lib: libm.Library, name: str) -> dict | None:
    """The condition of the DSL pin capacitance definition for cell `name`, read from the Liberty:
    load = the largest index_2 of the cell's tables, hold = the DSL window of their smallest, ramp =
    the fastest slew (index_1) of cmos2diff's tables (the library's CMOS slews). None when the
    Liberty has no such tables."""
    cell, drv = lib.cells.get(name), lib.cells.get("cmos2diff")
    i2 = [x for a in (cell.timing if cell else []) for t in a.tables.values() for x in t.index_2]
    i1 = [x for a in (drv.timing if drv else []) for t in a.tables.values() for x in t.index_1]
    if not i2 or not i1:
        return None
    return {"load": max(i2), "hold": bench.DSL_WINDOW + bench.DSL_WINDOW_PER_F * min(i2), "ramp": min(i1)}


def _cond_text(cond) -> str:
    return (f"cmos2diff ({cond['ramp'] * 1e12:.3g} ps in), X up from rest, down {cond['hold'] * 1e9:.3g} ns "
            f"later, outputs {cond['load'] * 1e15:.3g} fF, largest over every state")


def simulate(corners, gds_dir, lib_dir, run_root=None, jobs=None, log=print, only=None, cache_dir=CACHE_DIR,
             write_cache=False) -> dict:
    """Every bench of every corner -> {corner: Measured}: from the cache (signoff/simcache.py) where a run's
    digest is there, else simulated; run_root is emptied first. write_cache: each corner's cache file
    then holds what this run used."""
    run_root = Path(run_root or RUN_ROOT / "cli")
    if run_root.exists():
        shutil.rmtree(run_root)
    libs = {c: libm.read((Path(lib_dir) / f"imslice_{c}.lib").read_text()) for c in corners}
    plan = {c: [s for s in cells_to_check(libs[c], c)[0] if not only or s.name in only] for c in corners}
    need = {s.name for ss in plan.values() for s in ss} | bench.bench_cells() | {"vref_bias", "vref_trim"}
    t0 = time.time()
    log(f"[liberty-check] extracting {len(need)} cells (Magic C)")
    got = pool.run_all(bench.extract_one, [(n, gds_dir, run_root / "pex") for n in sorted(need)], jobs, "pex")
    subs = {n: bench.subckt_info(p) for n, p in got}
    subs[bench.KIT_BUF] = (bench.kit_subckt(bench.KIT_BUF), ["X", "A", "VDD", "VSS"])
    tasks, kinds = [], []
    for c in corners:
        corner, lib = spice.CORNERS[c], libs[c]
        for spec in plan[c]:
            vref = lib.vref if "VREF" in subs[spec.name][1] or spec.style == "cmos2diff" else None
            cond = dsl_cap_condition(lib, spec.name) if bench.IN_KIND[spec.style] == "dsl" else None
            for x in spec.inputs:
                sens = bench.sensitising(spec, x)
                for vec in sens:
                    for pt in bench.points_for(spec.style):
                        tasks.append((bench.run_event, (spec, subs, corner, lib.vref, x, vec, pt,
                                                        run_root / c / spec.name / f"{x}_{bench.vec_text(vec)}_{pt}",
                                                        lib.thresholds)))
                        kinds.append((c, "events"))
                for vec in other_states(spec, x):
                    if bench.IN_KIND[spec.style] == "dsl":   # DSL pins: their own bench, at every state
                        if cond:
                            rd = run_root / c / spec.name / f"{x}_{bench.vec_text(vec)}_dslcap"
                            tasks.append((bench.run_dsl_cap, (spec, subs, corner, lib.vref, x, vec, cond, rd)))
                            kinds.append((c, "dslcaps"))
                    elif vec not in sens:
                        tasks.append((bench.run_event, (spec, subs, corner, lib.vref, x, vec, "S",
                                                        run_root / c / spec.name / f"{x}_{bench.vec_text(vec)}_cap",
                                                        lib.thresholds)))
                        kinds.append((c, "caps"))
            states = [dict(zip(spec.inputs, b)) for b in itertools.product((0, 1), repeat=len(spec.inputs))]
            tasks.append((bench.run_leak, (spec, subs, corner, vref, states, run_root / c / spec.name / "leak")))
            kinds.append((c, "leak"))
        tasks.append((bench.run_vref, (subs, corner, run_root / c / "vref_bias")))
        kinds.append((c, "vref"))
        if c == "typ":
            trim = read_cell(REPO / "cells" / "vref_trim.cell")
            for x in trim.inputs:
                for st in other_states(trim, x):
                    tasks.append((bench.run_trim_cap, (trim, subs, corner, x, st,
                                                       run_root / c / "vref_trim" / f"{x}_{bench.vec_text(st)}")))
                    kinds.append((c, "trim"))
    caches = {c: simcache.Cache(Path(cache_dir) / f"real_{c}.json" if cache_dir else None) for c in corners}
    fp = simcache.digest(simcache.tools_digest(), Path(bench.__file__).read_text(), _subs_digest(subs))
    keys = [simcache.digest(fp, _canon(t)) for t in tasks]
    res = [caches[c].get(k) for (c, _), k in zip(kinds, keys)]
    todo = [i for i, r in enumerate(res) if r is None]
    simulated = set(todo)
    log(f"[liberty-check] {len(tasks)} benches ({', '.join(f'{c} {sum(1 for k in kinds if k[0] == c)}' for c in corners)}): "
        f"{len(tasks) - len(todo)} from the cache, {len(todo)} ngspice runs")
    for i, r in zip(todo, pool.run_all(_call, [tasks[i] for i in todo], jobs, "liberty-check") if todo else []):
        res[i] = r
        if "error" not in r:
            caches[kinds[i][0]].put(keys[i], {k: v for k, v in r.items() if k != "dir"})
    out = {c: Measured(c) for c in corners}
    for i, ((c, k), r) in enumerate(zip(kinds, res)):
        m = out[c]
        m.sims += i in simulated
        m.hits += i not in simulated
        if k == "vref":
            m.vref = r
        else:
            getattr(m, k).append(r)
    for c, m in out.items():
        m.seconds = time.time() - t0
        if write_cache and caches[c].path:
            caches[c].save(keep_unused=bool(only))
    return out


def _subs_digest(subs) -> str:
    """Every netlist a bench may instantiate (the cells', the kit buffer's), in one digest."""
    return simcache.digest(*(f"{n}\n{t}\n{' '.join(p)}" for n, (t, p) in sorted(subs.items())))


def _canon(task) -> str:
    """A bench task as text for its digest: the function, and every argument but the run folder and the
    netlists (those are in _subs_digest); a cell by its description, a corner by its fields."""
    fn, args = task
    parts = [fn.__name__]
    for a in args:
        if isinstance(a, Path) or (isinstance(a, dict) and a and all(isinstance(v, tuple) for v in a.values())):
            continue
        if hasattr(a, "style") and hasattr(a, "function"):
            a = {"cell": a.name, "style": a.style, "function": a.function, "inputs": a.inputs, "outputs": a.outputs}
        elif isinstance(a, spice.Corner):
            a = vars(a)
        parts.append(json.dumps(a, sort_keys=True, default=str))
    return "\n".join(parts)


def _call(task):
    fn, args = task
    return fn(args)


# ---------------------------------------------------------------------------------------------- comparison

def _vec_of_when(arc, x, spec):
    """The true-input vector of a conditional group, or None when its terms contradict each other."""
    out = {}
    for name, b in arc.when.items():
        base, val = (name[:-2], 1 - b) if name.endswith("_N") else (name, b)
        if out.get(base, val) != val:
            return None
        out[base] = val
    return out


def _pins_of(spec, x):
    return [x] if spec.style in ("cmos2dcvs", "cmos2diff", "vref_trim") else [x, x + "_N"]


def _pt(e, od, vec, point):
    v = bench.vec_text(vec)
    return (f"{point}: slew {e['slew'] * 1e9:.4f} ns, load {od['C'] * 1e15:.2f} fF"
            + (f", vector {v}" if v != "-" else ""))


def compare(lib: libm.Library, meas: Measured, only=None) -> list:
    """Every entry of the Liberty against the measurements of one corner -> [Row]."""
    corner = meas.corner
    specs_l, rows = cells_to_check(lib, corner)
    if only:
        rows = [r for r in rows if r.where.cell in only]
    specs = {s.name: s for s in specs_l if not only or s.name in only}
    if any(s.style in bench.DSL_FAMILY for s in specs.values()) and not lib.dsl_convention:
        rows.append(fail(Where(corner, "library", "-", "header"), "structure",
                         "no header comment stating the DSL pin convention (differential zero crossing)"))
    by_cell = {}
    for r in meas.events:
        by_cell.setdefault(r["meta"]["cell"], []).append(r)
    for name, spec in specs.items():
        cell = lib.cells.get(name)
        if cell is None:
            continue
        rows += _timing_rows(spec, cell, by_cell.get(name, []), corner)
        rows += _power_rows(spec, cell, by_cell.get(name, []), corner)
        if bench.IN_KIND[spec.style] == "dsl":
            rows += _dsl_cap_rows(spec, cell, [r for r in meas.dslcaps if r["cell"] == name],
                                  dsl_cap_condition(lib, name), corner)
        else:
            rows += _cap_rows(spec, cell, by_cell.get(name, []) + [r for r in meas.caps if r["meta"]["cell"] == name],
                              corner)
    for lr in meas.leak:
        if lr["cell"] in lib.cells and lr["cell"] in specs:
            rows += _leak_rows(specs[lr["cell"]], lib.cells[lr["cell"]], lr, corner)
    rows += _vref_rows(lib, meas)
    if corner == "typ" and "vref_trim" in lib.cells:
        rows += _trim_rows(lib.cells["vref_trim"], meas.trim, corner)
    return rows


def _timing_rows(spec, cell, events, corner):
    rows, worst, senses, seen, vecs = [], {}, {}, set(), {}
    multi = len(spec.inputs) > 1
    if not events:
        return [fail(Where(corner, spec.name, "-", "arcs"), "structure", "no simulation of this cell")]
    for r in events:
        m = r["meta"]
        x, vec, point = m["x"], m["vec"], m["point"]
        vecs.setdefault(x, []).append(vec)
        if "error" in r:
            rows.append(fail(Where(corner, spec.name, x, "bench", "", f"{point}, vector {bench.vec_text(vec)}"),
                             "bench", r["error"]))
            continue
        for tag, e in r["edges"].items():
            x_rises = tag == "r"
            for o, od in e["outs"].items():
                for q in _pins_of(spec, x):
                    q_rises = x_rises if q == x else not x_rises
                    sense = "positive_unate" if od["rises"] == q_rises else "negative_unate"
                    arcs = [a for a in cell.timing if a.pin == o and a.related == q]
                    dflt = [a for a in arcs if a.when is None]
                    cond = [a for a in arcs if a.when is not None and _vec_of_when(a, x, spec) == vec]
                    pt = _pt(e, od, vec, point)
                    arcname = f"{q}->{o}"
                    senses.setdefault((o, q), set()).add(sense)
                    if multi and not cond and ("cond", o, q, bench.vec_text(vec)) not in seen:
                        seen.add(("cond", o, q, bench.vec_text(vec)))
                        rows.append(fail(Where(corner, spec.name, arcname, "timing", f"when {bench.vec_text(vec)}"),
                                         "structure", "no conditional timing group for this sensitising vector"))
                    if len(dflt) != 1 and ("dflt", o, q) not in seen:
                        seen.add(("dflt", o, q))
                        rows.append(fail(Where(corner, spec.name, arcname, "timing", "default"), "structure",
                                         f"{len(dflt)} default timing groups, not 1"))
                    for kind, key, ind in (("delay", "cell_rise" if od["rises"] else "cell_fall", od["delay"]),
                                           ("transition", "rise_transition" if od["rises"] else "fall_transition",
                                            od["tran"])):
                        for a in cond[:1]:
                            rows.append(_lookup_gate(a, key, e["slew"], od["C"], ind, kind,
                                                     Where(corner, spec.name, arcname, key, a.label, pt)))
                        if dflt:
                            try:
                                lv = dflt[0].tables[key].lookup(e["slew"], od["C"])
                            except (KeyError, libm.OutOfRange) as ex:
                                rows.append(fail(Where(corner, spec.name, arcname, key, "default", pt), "range",
                                                 f"no lookup: {ex}"))
                                continue
                            k = (o, q, key, kind, point)
                            if k not in worst or ind > worst[k][0]:
                                worst[k] = (ind, lv, pt)
                    for a in cond[:1]:   # once per vector and sense seen (both edges, both points)
                        if (o, q, a.label, sense) not in seen:
                            seen.add((o, q, a.label, sense))
                            rows.append(gate(a.sense, sense, "sense", Where(
                                corner, spec.name, arcname, "timing_sense", a.label, f"vector {bench.vec_text(vec)}")))
    for (o, q, key, kind, point), (ind, lv, pt) in sorted(worst.items()):
        rows.append(gate(lv, ind, kind, Where(corner, spec.name, f"{q}->{o}", key, "default", f"worst vector, {pt}")))
    for a in cell.timing:   # a conditional group for no sensitising vector of a simulated input
        x = a.related[:-2] if a.related.endswith("_N") and a.related[:-2] in vecs else a.related
        if a.when is not None and x in vecs and _vec_of_when(a, x, spec) not in vecs[x]:
            rows.append(fail(Where(corner, spec.name, f"{a.related}->{a.pin}", "timing", a.label), "structure",
                             "condition is not a sensitising vector of the other inputs"))
    for (o, q), ss in sorted(senses.items()):
        want = ss.pop() if len(ss) == 1 else "non_unate"
        for a in cell.timing:
            if a.pin == o and a.related == q and a.when is None:
                rows.append(gate(a.sense, want, "sense", Where(corner, spec.name, f"{q}->{o}", "timing_sense",
                                                               "default", "every vector")))
    return rows


def _lookup_gate(arc, key, slew, load, ind, kind, where):
    try:
        return gate(arc.tables[key].lookup(slew, load), ind, kind, where)
    except KeyError:
        return fail(where, "structure", f"no {key} table")
    except libm.OutOfRange as ex:
        return fail(where, "range", f"measured point outside the table: {ex}")


def _power_rows(spec, cell, events, corner):
    """Event energies: the cycle (worst Y-up + worst Y-down event over the vectors) and each event."""
    rows, acc = [], {}
    first = spec.outputs[0]
    for r in events:
        if "error" in r:
            continue
        m = r["meta"]
        x, vec, point = m["x"], m["vec"], m["point"]
        er, ef = r["edges"]["r"]["energy"], r["edges"]["f"]["energy"]
        if er < 0:          # my carry: the cycle's total is kept, neither event below zero
            er, ef = 0.0, ef + er
        elif ef < 0:
            er, ef = er + ef, 0.0
        for tag, ind in (("r", er), ("f", ef)):
            e = r["edges"][tag]
            y_up = e["outs"][first]["rises"]
            for q in _pins_of(spec, x):
                groups = {o: [a for a in cell.power if a.pin == o and a.related == q
                              and (a.when is None or _vec_of_when(a, x, spec) == vec)] for o in spec.outputs}
                pt = _pt(e, e["outs"][first], vec, point)
                w = Where(corner, spec.name, f"{q}->{'+'.join(spec.outputs)}", "internal_power", "", pt)
                if any(not g for g in groups.values()):
                    rows.append(fail(w, "structure", "no internal_power group for every output"))
                    continue
                try:
                    lv = sum(sorted(g, key=lambda a: a.when is None)[0]
                             .tables["rise_power" if e["outs"][o]["rises"] else "fall_power"]
                             .lookup(e["slew"], e["outs"][o]["C"]) for o, g in groups.items())
                except (KeyError, libm.OutOfRange) as ex:
                    rows.append(fail(w, "range", f"no lookup: {ex}"))
                    continue
                k = (q, point, y_up)
                if k not in acc or ind > acc[k][0]:
                    acc[k] = (ind, lv, pt)
    arcname = lambda q: f"{q}->{'+'.join(spec.outputs)}"  # noqa: E731
    for (q, point, y_up), (ind, lv, pt) in sorted(acc.items()):
        edge = f"{first} rises" if y_up else f"{first} falls"
        rows.append(gate(lv, ind, "energy_event", Where(corner, spec.name, arcname(q), f"internal energy, {edge}",
                                                        "default", f"worst vector, {pt}")))
    for (q, point, y_up) in sorted(k for k in acc if k[2]):
        up, dn = acc[(q, point, True)], acc.get((q, point, False))
        w = Where(corner, spec.name, arcname(q), "internal energy, cycle", "default", f"{point}, worst vectors")
        rows.append(gate(up[1] + dn[1], up[0] + dn[0], "energy_cycle", w) if dn
                    else fail(w, "bench", f"no {first}-falling event measured"))
    return rows


def _cap_rows(spec, cell, results, corner):
    rows, got = [], {}
    for r in results:
        if "error" in r:
            if not r["meta"].get("sensitising", True):
                rows.append(fail(Where(corner, spec.name, r["meta"]["x"], "pin capacitance"), "bench", r["error"]))
            continue
        for e in r["edges"].values():
            for p, pd in e["pins"].items():
                if pd["C"] is None:
                    continue
                k = (p, "rise_capacitance" if pd["rises"] else "fall_capacitance")
                got[k] = max(got.get(k, 0.0), pd["C"])
    return rows + _pin_gates(spec, cell, got, corner, "largest over every state and point")


def _dsl_cap_rows(spec, cell, results, cond, corner):
    """DSL pins: the defined condition's bench (run_dsl_cap), largest over every state."""
    if cond is None:
        return [fail(Where(corner, spec.name, "-", "pin capacitance"), "structure",
                     "no DSL tables to read the capacitance condition from")]
    rows, got = [], {}
    for r in results:
        if "error" in r:
            rows.append(fail(Where(corner, spec.name, r["x"], "pin capacitance"), "bench", r["error"]))
            continue
        for p, c in r["pins"].items():
            for edge, val in c.items():
                k = (p, f"{edge}_capacitance")
                got[k] = max(got.get(k, 0.0), val)
    return rows + _pin_gates(spec, cell, got, corner, _cond_text(cond))


def _pin_gates(spec, cell, got, corner, point):
    """Each input pin's rise / fall capacitance against got[(pin, key)], capacitance against the larger."""
    rows = []
    for p in spec.input_pins:
        lp = cell.pins.get(p)
        if lp is None:
            rows.append(fail(Where(corner, spec.name, p, "pin"), "structure", "no input pin in the Liberty"))
            continue
        for key in ("rise_capacitance", "fall_capacitance"):
            if (p, key) not in got or key not in lp:
                rows.append(fail(Where(corner, spec.name, p, key), "structure", "not measured or not in the Liberty"))
                continue
            rows.append(gate(lp[key], got[(p, key)], "capacitance", Where(corner, spec.name, p, key, "", point)))
        if "capacitance" in lp and (p, "rise_capacitance") in got and (p, "fall_capacitance") in got:
            rows.append(gate(lp["capacitance"], max(got[(p, "rise_capacitance")], got[(p, "fall_capacitance")]),
                             "capacitance", Where(corner, spec.name, p, "capacitance", "", "larger of rise and fall")))
    return rows


def _leak_rows(spec, cell, lr, corner):
    if "error" in lr:
        return [fail(Where(corner, spec.name, "-", "leakage_power"), "bench", lr["error"])]
    rows = []
    mine = {tuple(sorted(s.items())): v for s, v in zip(lr["states"], lr["values"])}
    seen = set()
    for when, text, val in cell.leakage:
        st = {}
        for name, b in when.items():
            base, bit = (name[:-2], 1 - b) if name.endswith("_N") else (name, b)
            st[base] = bit
        k = tuple(sorted(st.items()))
        w = Where(corner, spec.name, f"state {text}", "leakage_power", "", "DC")
        if k not in mine:
            rows.append(fail(w, "structure", "state not among the cell's input vectors"))
            continue
        seen.add(k)
        rows.append(gate(val, mine[k], "leakage", w))
    for k in sorted(set(mine) - seen):
        rows.append(fail(Where(corner, spec.name, f"state {dict(k)}", "leakage_power"), "structure",
                         "no leakage_power group for this state"))
    return rows


def _vref_rows(lib, meas):
    c, r = meas.corner, meas.vref
    if not r or "error" in r:
        return [fail(Where(c, "vref_bias", "VREF", "operating point"), "bench", r.get("error", "not run"))]
    rows = []
    w = Where(c, "library", "VREF", "voltage_map", "", "vref_bias DC operating point")
    rows.append(gate(lib.vref, r["vref"], "vref", w) if lib.vref else fail(w, "structure", "no voltage_map (VREF)"))
    vb = lib.cells.get("vref_bias")
    w = Where(c, "vref_bias", "-", "cell_leakage_power", "", "DC, VREF unloaded")
    rows.append(gate(vb.cell_leakage, r["power"], "standing", w) if vb and vb.cell_leakage is not None
                else fail(w, "structure", "no vref_bias cell_leakage_power"))
    return rows


def _trim_rows(cell, trim, corner):
    rows, got = [], {}
    for r in trim:
        if "error" in r:
            rows.append(fail(Where(corner, "vref_trim", "-", "pin capacitance"), "bench", r["error"]))
            continue
        for tag, cval in r["C"].items():
            k = (r["pin"], "rise_capacitance" if tag == "r" else "fall_capacitance")
            got[k] = max(got.get(k, 0.0), cval)
    for (p, key), v in sorted(got.items()):
        lv = cell.pins.get(p, {}).get(key)
        w = Where(corner, "vref_trim", p, key, "", "largest over the other bits' states, VREF 20 fF")
        rows.append(gate(lv, v, "capacitance", w) if lv is not None else fail(w, "structure", "not in the Liberty"))
    return rows


# ---------------------------------------------------------------------------------------------- report

def _merged(rows):
    """Report rows: the X and X_N arcs of one event (same tables by construction) in one row where
    their lookup, value and verdict agree."""
    out = {}
    for r in rows:
        w = r.where
        key = (w.cell, re.sub(r"^([A-Z][0-9]*)_N->", r"\1->", w.pin), w.entry, w.group, w.point,
               r.msg.split(": ", 1)[-1].replace(w.pin, ""), r.ok)
        out.setdefault(key, []).append(r)
    return list(out.values())


def _compact(point: str) -> str:
    return (point.replace("worst vector, ", "worst; ").replace("slew ", "").replace("load ", "")
            .replace(", vector ", ", "))


def report(rows_by_corner: dict, meas: dict, path, note: str = "") -> str:
    """Markdown: the benches and tolerances, per corner a summary by kind and one row per entry."""
    lines = ["# Liberty cross-check (signoff/liberty_check.py)", "",
             "Every entry of views/lib/imslice_<corner>.lib against an independent ngspice bench on the Magic C "
             "extraction: real drivers (S: dcvs_buf_x4 / sg13g2_buf_1 / cmos2diff, one fanout; W: dcvs_buf_x2 + "
             "11 fF / buf_1 + 3 cmos2dcvs / dsl_nand2_x2 (slow: cmos2diff), four fanouts plus "
             "wire; H, full-swing cells: dcvs_buf_x2 + 3 fanouts + 30 fF / buf_1 + 6 cmos2dcvs + 20 fF, four fanouts "
             "+ 30 fF, about 42 fF), every sensitising vector, lookup at the measured (input slew, load); DSL pin capacitance at "
             "its one definition (cmos2diff alone, X up from rest and down one DSL window later, outputs at the "
             "largest table load, every state). Why each tolerance is what it is, and every convention: the "
             "docstring of signoff/liberty_check.py. Ratio = Liberty / independent.",
             "", f"{sum(m.sims + m.hits for m in meas.values())} benches "
             f"({', '.join(f'{c} {m.sims + m.hits}' for c, m in meas.items())}): {sum(m.sims for m in meas.values())} "
             f"ngspice runs this time, {sum(m.hits for m in meas.values())} from the cache (signoff/sim_cache, keyed by "
             f"the digest of everything that feeds a bench), {max(m.seconds for m in meas.values()):.0f} s."
             f"{' ' + note if note else ''}",
             "", "| entry kind | tolerance | why |", "|---|---|---|"]
    for k, t in TOL.items():
        fl = f" or {FLOOR[k] * UNIT[k][0]:g} {UNIT[k][1]}" if k in FLOOR else ""
        lines.append(f"| {k} | {t * 100:g} %{fl} | {WHY[k]} |")
    lines += ["| sense | equal | from the simulated edges |", ""]
    # one line per corner: the figures reports/targets.json reads (liberty.xcheck.<corner>)
    lines += ["| corner | cells | entries | fail |", "|---|---|---|---|"]
    for c, rows in rows_by_corner.items():
        lines.append(f"| {c} | {len({r.where.cell for r in rows})} | {len(rows)} | {sum(not r.ok for r in rows)} |")
    lines.append("")
    for c, rows in rows_by_corner.items():
        m = meas[c]
        bad = [r for r in rows if not r.ok]
        groups = sorted(_merged(rows), key=lambda g: (g[0].ok, g[0].where.cell, g[0].where.pin, g[0].where.entry,
                                                        g[0].where.group, g[0].where.point))
        lines += [f"## {c}: {len(rows) - len(bad)} of {len(rows)} entries pass, {len(bad)} fail "
                  f"({m.sims + m.hits} benches; {len(groups)} rows below)", ""]
        lines += ["| kind | entries | fail | worst ratio |", "|---|---|---|---|"]
        for k in sorted({r.kind for r in rows}):
            rs = [r for r in rows if r.kind == k]
            rat = [r.ratio for r in rs if r.ratio]
            wr = max(rat, key=lambda x: abs(x - 1)) if rat else None
            lines.append(f"| {k} | {len(rs)} | {sum(not r.ok for r in rs)} | {f'{wr:.3f}' if wr else '-'} |")
        if bad:
            lines += ["", "Failing entries by cell and kind:", "", "| cell | kind | fail | worst ratio |",
                      "|---|---|---|---|"]
            for cell, k in sorted({(r.where.cell, r.kind) for r in bad}):
                rs = [r for r in bad if r.where.cell == cell and r.kind == k]
                rat = [r.ratio for r in rs if r.ratio]
                wr = max(rat, key=lambda x: abs(x - 1)) if rat else None
                lines.append(f"| {cell} | {k} | {len(rs)} | {f'{wr:.3f}' if wr else '-'} |")
        lines += ["", "| cell | arc / pin / state | entry | when | point | Liberty | independent | ratio | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for g in groups:
            r, w = g[0], g[0].where
            pin = ", ".join(x.where.pin.split("->")[0] for x in g)
            pin += "->" + w.pin.split("->")[1] if "->" in w.pin else ""
            if r.kind in UNIT and r.lib is not None:
                s, u = UNIT[r.kind]
                lv, iv = f"{r.lib * s:.4g} {u}", f"{r.ind * s:.4g} {u}"
            else:
                lv, iv = ("-" if r.lib is None else str(r.lib)), ("-" if r.ind is None else str(r.ind))
            rat = f"{r.ratio:.3f}" if r.ratio else "-"
            verdict = "pass" if r.ok else "**FAIL**" + ("" if r.lib is not None else f": {r.msg.split(': ', 1)[-1]}")
            lines.append(f"| {w.cell} | {pin} | {w.entry} | {w.group.replace('when ', '')} | {_compact(w.point)} "
                         f"| {lv} | {iv} | {rat} | {verdict} |")
        lines.append("")
    text = "\n".join(lines) + "\n"
    if path:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    return text


def check_text(lib_text: str, meas: Measured) -> list:
    """The comparison alone, on any Liberty text (planted copies in the tests)."""
    return compare(libm.read(lib_text), meas)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", nargs="+", default=["typ", "slow", "fast"], choices=list(spice.CORNERS))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--lib-dir", default=str(REPO / "views/lib"))
    ap.add_argument("--report", help="write the Markdown report here")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--only", nargs="*", help="these cells only (a partial check: the report says so)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        meas = simulate(a.corners, a.gds_dir, a.lib_dir, jobs=a.jobs, only=a.only)
        rows = {c: compare(libm.read((Path(a.lib_dir) / f"imslice_{c}.lib").read_text()), meas[c], only=a.only)
                for c in a.corners}
    except (pex.PexError, libm.LibError, OSError) as e:
        print(f"[liberty-check] error: {e}", file=sys.stderr)
        return 2
    if a.report:
        report(rows, meas, a.report, f"Partial check: {' '.join(a.only)} only." if a.only else "")
        print(f"[liberty-check] wrote {a.report}")
    nbad = 0
    for c, rs in rows.items():
        bad = [r for r in rs if not r.ok]
        nbad += len(bad)
        print(f"[liberty-check] {c}: {len(rs) - len(bad)} of {len(rs)} entries pass ({meas[c].sims + meas[c].hits} benches, {meas[c].sims} ngspice runs)")
        for r in bad[:40]:
            print(f"  {r.msg}")
        if len(bad) > 40:
            print(f"  ... and {len(bad) - 40} more")
    print(f"[liberty-check] {time.time() - t0:.0f} s")
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
