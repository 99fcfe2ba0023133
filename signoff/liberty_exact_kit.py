"""Calibration of the exact layer's bench (signoff/liberty_exact_bench.py) on kit cells, against a
Liberty no one here wrote: the kit's own typ Liberty (sg13g2_stdcell_typ_1p20V_25C.lib).

    python -m signoff.liberty_exact_kit [--jobs N] [--write-cache]    # prints the report section

- cells: sg13g2_inv_1, sg13g2_nand2_1, sg13g2_xor2_1, sg13g2_a21oi_1, each extracted alone from the
  kit's GDS by Magic, C only, with the kit's CDL (extraction/pex.py, as the project's own cells);
- corner: the kit Liberty's (mos_tt, 25 C, 1.2 V) as Corner "kit_typ" (not one of spice.CORNERS);
  delay and slew thresholds read from the kit Liberty's header;
- points: 7 of each 7x7 table (the four corners, the centre, (1,1) and (5,5)) of every timing group;
  a conditional group against its own vector, a default group against the largest value over the
  sensitising vectors (the ratio to the smallest is stated beside it: the kit's characteriser may
  have taken another vector for its default);
- compared: kit / bench per entry, spread per table kind; and the rise/fall ratio per point,
  ln(kit cell_rise / kit cell_fall) against ln(bench rise / bench fall), as the kit's tables stand and
  as they would stand swapped (the ratio swap check).
The two sides differ by design: the kit's numbers come from a commercial characteriser (its own
driver and RC extraction); the bench's from an ideal ramp into the Magic-C cell with a lumped load.
The spread says how far an independent bench lands from a characteriser that is not ours.

Simulations are cached in signoff/sim_cache/kit_typ.json (signoff/simcache.py Cache, keyed by
liberty_exact_bench.cache_key); the result, as JSON, in signoff/sim_cache/kit_typ_result.json so a
report can be written without simulating. Both are written only with --write-cache.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from extraction import pex  # noqa: E402
from signoff import liberty_exact as lx  # noqa: E402
from signoff import liberty_exact_bench as xb  # noqa: E402
from signoff import common, simcache  # noqa: E402
from signoff.liberty_check_lib import TABLES, Table  # noqa: E402
from views import libparse  # noqa: E402

KIT_STD = spice.KIT / "libs.ref/sg13g2_stdcell"
KIT_GDS = KIT_STD / "gds/sg13g2_stdcell.gds"
KIT_CDL = KIT_STD / "cdl/sg13g2_stdcell.cdl"
KIT_LIB = KIT_STD / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1", "sg13g2_a21oi_1")
# the kit typ Liberty's operating conditions (its header: 25 C, 1.2 V; process typical)
CORNER = spice.Corner("kit_typ", "mos_tt", 25.0, 1.2)
# (index_1, index_2) positions taken from every 7x7 table: corners, centre, two inner points
POINTS = ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (1, 1), (5, 5))
CACHE_DIR = REPO / "signoff" / "sim_cache"
CACHE_NAME = "kit_typ.json"
RESULT_NAME = "kit_typ_result.json"
RUN_ROOT = spice.run_dir_for("liberty_exact_kit")
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition"}
SWAP_PAIRS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


class KitError(RuntimeError):
    """The kit side cannot be read or does not fit the bench; the message says which file and why."""


# ---------------------------------------------------------------------------------------------- function syntax

_BTOK = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!&*|+^()']))")


def boolean(text: str):
    """A Liberty boolean expression (function, when) -> (names, f(values) -> 0|1).
    Operators: ! and postfix ' (not), ^ (xor), & * and a space (and), | + (or); in that precedence,
    highest first (Liberty reference manual); parentheses group."""
    toks, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _BTOK.match(text, pos)
        if not m or m.end() == pos:
            raise KitError(f"function {text!r}: cannot read at {text[pos:]!r}")
        toks.append(("n", m.group(1)) if m.group(1) else ("c", int(m.group(2))) if m.group(2) else ("o", m.group(3)))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    names = []
    k = 0

    def peek():
        return toks[k] if k < len(toks) else (None, None)

    def take(op):
        nonlocal k
        if peek() != ("o", op):
            raise KitError(f"function {text!r}: expected {op!r} at token {k}")
        k += 1

    def atom():
        nonlocal k
        t, v = peek()
        if t == "o" and v == "!":
            k += 1
            a = atom()
            return lambda e: 1 - a(e)
        if t == "o" and v == "(":
            k += 1
            a = p_or()
            take(")")
        elif t == "n":
            k += 1
            if v not in names:
                names.append(v)
            a = (lambda n: lambda e: int(e[n]))(v)
        elif t == "c":
            k += 1
            a = (lambda c: lambda e: c)(v)
        else:
            raise KitError(f"function {text!r}: unexpected {v!r} at token {k}")
        while peek() == ("o", "'"):
            k += 1
            a = (lambda b: lambda e: 1 - b(e))(a)
        return a

    def p_xor():
        nonlocal k
        a = atom()
        while peek() == ("o", "^"):
            k += 1
            a = (lambda x, y: lambda e: x(e) ^ y(e))(a, atom())
        return a

    def p_and():
        nonlocal k
        a = p_xor()
        while True:
            t, v = peek()
            if t == "o" and v in "&*":
                k += 1
            elif not (t in ("n", "c") or (t == "o" and v in "!(")):   # juxtaposition is AND
                return a
            a = (lambda x, y: lambda e: x(e) & y(e))(a, p_xor())

    def p_or():
        nonlocal k
        a = p_and()
        while peek()[0] == "o" and peek()[1] in "|+":
            k += 1
            a = (lambda x, y: lambda e: x(e) | y(e))(a, p_and())
        return a

    f = p_or()
    if k != len(toks):
        raise KitError(f"function {text!r}: trailing {toks[k][1]!r}")
    return names, f


# ---------------------------------------------------------------------------------------------- the kit's Liberty

@dataclass
class KitArc:
    related: str
    pin: str
    when: str | None          # the kit's `when` text; None = the default group
    sense: str
    tables: dict = field(default_factory=dict)   # cell_rise ... -> liberty_check_lib.Table (s, F)

    @property
    def label(self) -> str:
        return f"when {self.when}" if self.when is not None else "default"


@dataclass
class KitCell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: list


@dataclass
class Kit:
    path: str
    revision: str
    thresholds: dict          # input / output / slew_lower / slew_upper, %
    conditions: dict          # temperature, voltage
    cells: dict


def read_kit(path=KIT_LIB, cells=CELLS) -> Kit:
    """The kit Liberty's header, and each named cell's function and timing tables (SI units).
    Read with views/libparse.py (liberty_check_lib.read wants 1nW leakage; the kit's is 1pW)."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit Liberty not found: {path} (the calibration cannot run without it)")
    root = libparse.parse(path.read_text())
    if (root.attr("time_unit") or "").replace(" ", "") != "1ns":
        raise KitError(f"{path.name}: time_unit {root.attr('time_unit')!r}, this reader takes 1ns")
    cap = root.attr("capacitive_load_unit")
    if not cap or [c.lower() for c in cap] != ["1", "pf"]:
        raise KitError(f"{path.name}: capacitive_load_unit {cap}, this reader takes (1, pf)")
    th = {}     # as liberty_check_lib.read reads them (that reader refuses the kit's 1pW leakage unit)
    for key, attr in (("input", "input_threshold_pct_rise"), ("output", "output_threshold_pct_rise"),
                      ("slew_lower", "slew_lower_threshold_pct_rise"), ("slew_upper", "slew_upper_threshold_pct_rise")):
        v = root.attr(attr)
        if v is None or root.attr(attr.replace("_rise", "_fall")) != v:
            raise KitError(f"{path.name}: {attr} missing or different for rise and fall")
        th[key] = float(v)
    oc = root.sub("operating_conditions")
    cond = {k: float(oc[0].attr(k)) for k in ("temperature", "voltage")} if oc else {}
    rev = re.sub(r"[^0-9.]", "", root.attr("revision") or "") or "?"
    found = {g.args[0]: g for g in root.sub("cell")}
    out = {}
    for name in cells:
        if name not in found:
            raise KitError(f"{path.name}: no cell {name}")
        out[name] = _kit_cell(found[name], path.name)
    return Kit(str(path), rev, th, cond, out)


def _kit_cell(g, where) -> KitCell:
    inputs = tuple(p.args[0] for p in g.sub("pin") if p.attr("direction") == "input")
    outs = [p for p in g.sub("pin") if p.attr("direction") == "output" and p.attr("function")]
    if len(outs) != 1:
        raise KitError(f"{where}: {g.args[0]} has {len(outs)} outputs with a function; the bench takes one")
    op = outs[0]
    arcs = []
    for t in op.sub("timing"):
        a = KitArc(t.attr("related_pin"), op.args[0], t.attr("when"), t.attr("timing_sense") or "")
        for k in TABLES:
            sub = t.sub(k)
            if not sub:
                raise KitError(f"{where}: {g.args[0]} {a.related}->{a.pin} {a.label}: no {k} table")
            i1 = [x * 1e-9 for x in libparse.floats(sub[0].attr("index_1"))[0]]
            i2 = [x * 1e-12 for x in libparse.floats(sub[0].attr("index_2"))[0]]
            vals = [[x * 1e-9 for x in r] for r in libparse.floats(sub[0].attr("values"))]
            if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
                raise KitError(f"{where}: {g.args[0]} {a.related} {k}: values are not {len(i1)} x {len(i2)}")
            a.tables[k] = Table(i1, i2, vals)
        arcs.append(a)
    return KitCell(g.args[0], inputs, op.args[0], op.attr("function"), arcs)


def dut_of(kc: KitCell, netlist_text: str) -> xb.Dut:
    """The bench's view of a kit cell: single-ended inputs, one output of polarity 1, truth from the
    kit's function."""
    names, f = boolean(kc.function)
    if set(names) - set(kc.inputs):
        raise KitError(f"{kc.name}: function {kc.function!r} names {set(names) - set(kc.inputs)}, not inputs")
    pins = tuple(pex.subckt_pins(netlist_text, kc.name))
    return xb.Dut(kc.name, netlist_text, pins, kc.inputs, False, ((kc.output, 1),), xb.truth_of(kc.inputs, f))


def vector_of(arc: KitArc, vectors: list) -> dict | None:
    """The sensitising vector of a conditional group (its `when` holds for exactly one); None for the
    default group."""
    if arc.when is None:
        return None
    _, f = boolean(arc.when)
    hit = [v for v in vectors if f({**v, arc.related: 0}) and f({**v, arc.related: 1})]
    if len(hit) != 1:
        raise KitError(f"{arc.related}->{arc.pin} when {arc.when!r} holds for {len(hit)} sensitising vectors "
                       f"of {[xb.vec_text(v) for v in vectors]}")
    return hit[0]


# ---------------------------------------------------------------------------------------------- bench side

def _extract_one(task):
    cell, out = task
    p = pex.extract(KIT_GDS, cell, "magic", "C", cdl=KIT_CDL, out=Path(out) / f"{cell}.spice",
                    run_dir=Path(out) / "runs" / cell)
    caps = pex.net_caps(p, cell)
    return cell, Path(p).read_text(), pex.extractor_of(p), caps


def points_of(kc: KitCell, x: str) -> list:
    """The (slew, load) points of POINTS over every table of the groups related to x."""
    pts = []
    for a in kc.arcs:
        if a.related != x:
            continue
        for t in a.tables.values():
            for i, j in POINTS:
                p = (t.index_1[i], t.index_2[j])
                if p not in pts:
                    pts.append(p)
    return pts


def measure(jobs=None, cache_dir=CACHE_DIR, write_cache=False, lib_path=KIT_LIB, run_root=RUN_ROOT, log=print):
    """(kit, liberty_exact.Measured, info): every point of every kit cell, from the cache where its
    digest is there, else simulated. info: extractor, output caps, cache misses, retries, time."""
    t0 = time.time()
    kit = read_kit(lib_path)
    for f in (KIT_GDS, KIT_CDL):
        if not f.is_file():
            raise KitError(f"kit file not found: {f}")
    run_root = Path(run_root)
    log(f"[kit] 1 of 3: Magic C extraction of {len(kit.cells)} kit cells")
    got = pool.run_all(_extract_one, [(c, str(run_root / "pex")) for c in kit.cells], jobs, "kit pex")
    nets = {c: (text, ver, caps) for c, text, ver, caps in got}
    meas = lx.Measured(CORNER.name)
    cache = simcache.Cache(Path(cache_dir) / CACHE_NAME if cache_dir else None)
    duts = [(dut_of(kc, nets[name][0]), lambda x, kc=kc: points_of(kc, x)) for name, kc in kit.cells.items()]
    lx.measure_points(meas, duts, CORNER, kit.thresholds, cache, run_root, jobs, "kit exact", None, log)
    if write_cache and cache.path:
        cache.save()
    meas.seconds = time.time() - t0
    info = {"extractor": sorted({v for _, v, _ in nets.values()}),
            "output_cap_fF": {c: round(nets[c][2].get(kc.output, 0.0), 4) for c, kc in kit.cells.items()},
            "points": meas.points, "hits": meas.hits, "misses": cache.misses, "sims": meas.sims,
            "seconds": round(meas.seconds, 1)}
    log(f"[kit] 3 of 3: compared ({meas.seconds:.0f} s)")
    return kit, meas, info


# ---------------------------------------------------------------------------------------------- comparison

def copied_vector(kc: KitCell, a: KitArc, vectors: list) -> dict | None:
    """The vector of the conditional group whose four tables the default group `a` repeats exactly
    (the kit's characteriser writes its default as a copy of one condition), else None."""
    for b in kc.arcs:
        if b.related == a.related and b.when is not None and all(
                b.tables[k].values == a.tables[k].values for k in TABLES):
            return vector_of(b, vectors)
    return None


def compare(kit: Kit, meas) -> list:
    """One entry per (cell, group, table, point): kit and bench value and their ratio (kit / bench).
    A default group over several vectors: bench = the largest; beside it the smallest
    (ratio_smallest) and, where the default repeats a conditional group, that group's vector
    (ratio_copied)."""
    out = []
    for name, kc in kit.cells.items():
        for a in kc.arcs:
            x = a.related
            vecs = meas.vectors.get((name, x), [])
            vec = vector_of(a, vecs)
            cv = copied_vector(kc, a, vecs) if vec is None and len(vecs) > 1 else None
            for key in TABLES:
                t = a.tables[key]
                for i, j in POINTS:
                    s, c = t.index_1[i], t.index_2[j]
                    e = {"cell": name, "arc": f"{x}->{a.pin}", "group": a.label, "table": key, "i": i, "j": j,
                         "slew_ns": s * 1e9, "load_fF": c * 1e15, "kit": t.values[i][j]}
                    try:
                        if vec is not None:
                            e["bench"] = lx.value(meas, name, x, vec, s, c, a.pin, key)
                            e["vector"] = xb.vec_text(vec)
                        else:
                            vals = {xb.vec_text(v): lx.value(meas, name, x, v, s, c, a.pin, key) for v in vecs}
                            hi, lo = max(vals, key=vals.get), min(vals, key=vals.get)
                            e["bench"], e["vector"] = vals[hi], hi
                            if len(vals) > 1:
                                e["bench_smallest"], e["vector_smallest"] = vals[lo], lo
                            if cv is not None:
                                e["vector_copied"] = xb.vec_text(cv)
                                e["bench_copied"] = vals[e["vector_copied"]]
                    except (KeyError, ValueError) as err:
                        e["error"] = str(err)
                        out.append(e)
                        continue
                    r = meas.results[(name, x, e["vector"], s, c)]
                    e["factor"] = r.get("factor", 1)
                    if e["kit"] > 0 and e["bench"] > 0:
                        e["ratio"] = e["kit"] / e["bench"]
                        for k in ("smallest", "copied"):
                            if e.get(f"bench_{k}", 0) > 0:
                                e[f"ratio_{k}"] = e["kit"] / e[f"bench_{k}"]
                    out.append(e)
    return out


def spread(vals) -> dict:
    if not vals:
        return {"count": 0}
    v = np.asarray(vals, float)
    return {"count": int(v.size), "min": float(v.min()), "p5": float(np.percentile(v, 5)),
            "median": float(np.median(v)),
            "p95": float(np.percentile(v, 95)), "max": float(v.max())}


def swap_check(entries, limit=None, default="largest") -> dict:
    """Per kind (delay: cell_rise/cell_fall; transition: rise_/fall_transition) and per point, the
    distance between ln(kit rise / kit fall) and ln(bench rise / bench fall) as the kit stands (d0)
    and with its two tables exchanged (d1 = |ln kit ratio + ln bench ratio|).
    limit: None = the largest d0 over every point of every group (calibration: the unswapped
    spread), else a {kind: limit} from a calibration. A group is flagged as it stands when its
    largest d0 exceeds the limit, and would be flagged swapped when its largest d1 does. A group whose
    kit tables differ by more than the limit somewhere (|ln kit ratio| > limit) is resolvable: there
    d1 >= 2 |ln kit ratio| - d0 > limit, so a swap of its tables is always flagged.
    default: the bench value a default group over several vectors is held to: 'largest' (the rule),
    or 'copied' (the vector of the conditional group the kit's default repeats, where there is one)."""
    out = {}
    for kind, (kr, kf) in SWAP_PAIRS.items():
        by = {}
        for e in entries:
            if e["table"] in (kr, kf) and "error" not in e:
                by.setdefault((e["cell"], e["arc"], e["group"]), {}).setdefault((e["i"], e["j"]), {})[e["table"]] = e
        groups, skipped = [], 0
        for (cell, arc, grp), pts in by.items():
            d0, d1, sep = [], [], []
            for p in pts.values():
                r, f = p.get(kr), p.get(kf)
                br, bf = (None, None) if not (r and f) else (
                    (r.get("bench_copied", r["bench"]), f.get("bench_copied", f["bench"])) if default == "copied"
                    else (r["bench"], f["bench"]))
                if br is None or min(r["kit"], f["kit"], br, bf) <= 0:
                    skipped += 1
                    continue
                lk, lb = math.log(r["kit"] / f["kit"]), math.log(br / bf)
                d0.append(abs(lk - lb))
                d1.append(abs(lk + lb))
                sep.append(abs(lk))
            if d0:
                groups.append({"cell": cell, "arc": arc, "group": grp, "points": len(d0), "kit_sep": max(sep),
                               "unswapped_max": max(d0), "unswapped_mean": sum(d0) / len(d0),
                               "swapped_max": max(d1), "swapped_mean": sum(d1) / len(d1)})
        lim = max((g["unswapped_max"] for g in groups), default=0.0) if limit is None else limit[kind]
        for g in groups:
            g["flagged_as_is"] = g["unswapped_max"] > lim
            g["flagged_if_swapped"] = g["swapped_max"] > lim
            g["resolvable"] = g["kit_sep"] > lim
        out[kind] = {"limit": lim, "default": default, "groups": groups, "skipped_points": skipped,
                     "flagged_as_is": sum(g["flagged_as_is"] for g in groups),
                     "flagged_if_swapped": sum(g["flagged_if_swapped"] for g in groups),
                     "resolvable": sum(g["resolvable"] for g in groups),
                     "mean_separates": sum(g["swapped_mean"] > g["unswapped_mean"] for g in groups),
                     "swapped_min": min((g["swapped_max"] for g in groups), default=0.0)}
    return out


def swapped(kit: Kit, kind="delay") -> Kit:
    """A copy of the kit data with each group's two tables of `kind` exchanged (a planted swap)."""
    kr, kf = SWAP_PAIRS[kind]
    cells = {}
    for n, kc in kit.cells.items():
        arcs = [KitArc(a.related, a.pin, a.when, a.sense, {**a.tables, kr: a.tables[kf], kf: a.tables[kr]})
                for a in kc.arcs]
        cells[n] = KitCell(kc.name, kc.inputs, kc.output, kc.function, arcs)
    return Kit(kit.path, kit.revision, kit.thresholds, kit.conditions, cells)


def summarise(kit: Kit, meas, info: dict, entries: list) -> dict:
    """The plain-JSON result: what was run, spreads, swap check, and what was odd."""
    ok = [e for e in entries if "ratio" in e]
    res = {"what": {"cells": list(kit.cells), "kit_liberty": kit.path.replace(spice.PDK_ROOT, "$PDK_ROOT"),
                    "kit_revision": kit.revision, "kit_conditions": kit.conditions,
                    "corner": {"name": CORNER.name, "lib": CORNER.lib, "temp": CORNER.temp, "vdd": CORNER.vdd},
                    "thresholds": kit.thresholds, "points": [list(p) for p in POINTS],
                    "groups": sum(len(kc.arcs) for kc in kit.cells.values()),
                    "functions": {n: kc.function for n, kc in kit.cells.items()},
                    "vectors": {f"{c} {x}": [xb.vec_text(v) for v in vs] for (c, x), vs in meas.vectors.items()},
                    "commit": run_commit(),
                    # the bench's text feeds every cache key: its digest says which bench the cache is for
                    "bench_sha256": hashlib.sha256(Path(xb.__file__).read_bytes()).hexdigest()[:16]},
           "runs": info,
           "spread": {k: spread([e["ratio"] for e in ok if e["table"] == k]) for k in TABLES},
           # a default group over several vectors held to the vector of the conditional group it repeats
           "spread_copied": {k: spread([e.get("ratio_copied", e["ratio"]) for e in ok if e["table"] == k])
                             for k in TABLES},
           "spread_copied_1fF": {k: spread([e.get("ratio_copied", e["ratio"]) for e in ok
                                            if e["table"] == k and e["j"] == 0]) for k in TABLES},
           "spread_copied_other_loads": {k: spread([e.get("ratio_copied", e["ratio"]) for e in ok
                                                    if e["table"] == k and e["j"] != 0]) for k in TABLES},
           "spread_1fF": {k: spread([e["ratio"] for e in ok if e["table"] == k and e["j"] == 0]) for k in TABLES},
           "spread_other_loads": {k: spread([e["ratio"] for e in ok if e["table"] == k and e["j"] != 0])
                                  for k in TABLES},
           "default_several_vectors": {k: {"largest": spread([e["ratio"] for e in ok if e["table"] == k
                                                               and "ratio_smallest" in e]),
                                           "smallest": spread([e["ratio_smallest"] for e in ok if e["table"] == k
                                                                and "ratio_smallest" in e]),
                                           "copied": spread([e["ratio_copied"] for e in ok if e["table"] == k
                                                             and "ratio_copied" in e])} for k in TABLES},
           "default_copies": _copies(kit, meas),
           "swap": {"largest": swap_check(entries), "copied": swap_check(entries, default="copied")},
           "odd": {"errors": [f"{e['cell']} {e['arc']} {e['group']} {e['table']} ({e['i']},{e['j']}): {e['error']}"
                              for e in entries if "error" in e],
                   "nonpositive": [f"{e['cell']} {e['arc']} {e['group']} {e['table']} ({e['i']},{e['j']}): kit "
                                   f"{e['kit'] * 1e12:.2f} ps, bench {e['bench'] * 1e12:.2f} ps"
                                   for e in entries if "error" not in e and "ratio" not in e],
                   "retried": sorted({f"{e['cell']} {e['arc']} {e['vector']} ({e['i']},{e['j']}) window x{e['factor']}"
                                      for e in entries if e.get("factor", 1) != 1})},
           "entries": [{k: (float(f"{v:.6g}") if isinstance(v, float) else v) for k, v in e.items()} for e in entries]}
    return res


def _copies(kit: Kit, meas) -> dict:
    """{'cell x': the conditional group each default over several vectors repeats ('' when none)}."""
    out = {}
    for name, kc in kit.cells.items():
        for a in kc.arcs:
            vecs = meas.vectors.get((name, a.related), [])
            if a.when is None and len(vecs) > 1:
                cv = copied_vector(kc, a, vecs)
                b = [b for b in kc.arcs if cv is not None and b.related == a.related and b.when is not None
                     and vector_of(b, vecs) == cv]
                out[f"{name} {a.related}"] = b[0].label if b else ""
    return out


def run_commit() -> str:
    """The commit a run was made at (+work tree when signoff/ has changes), for the report."""
    return common.run_commit(("signoff", ":!signoff/sim_cache"), mark="+work tree")


def run(jobs=None, cache_dir=CACHE_DIR, write_cache=False, lib_path=KIT_LIB, run_root=RUN_ROOT, log=print) -> dict:
    """Measure (cache first), compare, summarise; with write_cache the cache and the result JSON are written."""
    kit, meas, info = measure(jobs, cache_dir, write_cache, lib_path, run_root, log)
    res = summarise(kit, meas, info, compare(kit, meas))
    if write_cache and cache_dir:
        # one line per top-level key and per entry: small, and a diff shows which entry moved
        body = [f" {json.dumps(k)}: {json.dumps(v, separators=(',', ':'))}" for k, v in res.items() if k != "entries"]
        body.append(' "entries": [\n' + ",\n".join("  " + json.dumps(e, separators=(",", ":"))
                                                 for e in res["entries"]) + "\n ]")
        (Path(cache_dir) / RESULT_NAME).write_text("{\n" + ",\n".join(body) + "\n}\n")
    return res


def stored(cache_dir=CACHE_DIR) -> dict:
    """The last written result (no simulation)."""
    p = Path(cache_dir) / RESULT_NAME
    if not p.is_file():
        raise KitError(f"no stored result {p}: run python -m signoff.liberty_exact_kit --write-cache")
    return json.loads(p.read_text())


# ---------------------------------------------------------------------------------------------- report

def _sp(s: dict, fmt="{:.2f}") -> str:
    return f"{fmt.format(s['min'])}-{fmt.format(s['max'])}" if s.get("count") else "-"


def section(result: dict) -> str:
    """Markdown: what was run, the kit / bench spread per table kind, the rise/fall-ratio swap check."""
    w, r = result["what"], result["runs"]
    caps = ", ".join(f"{c.replace('sg13g2_', '')} {v:.2f}" for c, v in r["output_cap_fF"].items())
    n_ent = sum(s.get("count", 0) for s in result["spread"].values())
    L = ["### Calibration on kit cells", "",
         f"`make liberty-check` (or `python -m signoff.liberty_exact_kit --write-cache`; signoff/liberty_exact_kit.py) "
         f"at commit {w['commit']}. Four kit cells ({', '.join(w['cells'])}), each extracted alone from the kit's GDS by "
         f"Magic, C only ({'; '.join(r['extractor'])}), through this bench at the kit Liberty's typ corner "
         f"({w['corner']['lib']}, {w['corner']['temp']:g} C, {w['corner']['vdd']:g} V; thresholds from its header: "
         f"delay {w['thresholds']['input']:g} % -> {w['thresholds']['output']:g} %, transition "
         f"{w['thresholds']['slew_lower']:g}-{w['thresholds']['slew_upper']:g} %), 7 points of each 7x7 table "
         "(the four corners, the centre, (1,1), (5,5)) of every timing group "
         f"({w['groups']} groups, {n_ent} entries; {r['points']} bench points: {r['sims']} simulated, "
         f"{r['hits']} from the cache, {r['seconds']:.0f} s).", "",
         f"Kit side: {Path(w['kit_liberty']).name} rev {w['kit_revision']}, made by the kit's own (commercial) "
         "characteriser with its own input driver and RC extraction. Bench side: this bench on the Magic-C cell "
         "alone: an ideal linear ramp, a lumped load, the other inputs at rails. A conditional (`when`) group is "
         "held to its own vector; a default group to the largest value over the sensitising vectors. "
         "Ratio = kit / bench.", "",
         "| table | entries | min | 5 % | median | 95 % | max | defaults at the repeated vector | of which 1 fF "
         "(median) | 23.4-300 fF (median) |", "|---|---|---|---|---|---|---|---|---|---|"]
    med = lambda d: f"{_sp(d, '{:.3f}')} ({d['median']:.3f})" if d.get("count") else "-"  # noqa: E731
    for k in TABLES:
        s = result["spread"][k]
        if not s.get("count"):
            L.append(f"| {k} | 0 | - | - | - | - | - | - | - | - |")
            continue
        L.append(f"| {k} | {s['count']} | {s['min']:.3f} | {s['p5']:.3f} | {s['median']:.3f} | {s['p95']:.3f} | "
                 f"{s['max']:.3f} | {_sp(result['spread_copied'][k], '{:.3f}')} | "
                 f"{med(result['spread_copied_1fF'][k])} | {med(result['spread_copied_other_loads'][k])} |")
    m1 = [result["spread_copied_1fF"][k]["median"] for k in TABLES if result["spread_copied_1fF"][k].get("count")]
    m2 = [result["spread_copied_other_loads"][k]["median"] for k in TABLES
          if result["spread_copied_other_loads"][k].get("count")]
    L += ["", "Min to max hold each default group to the bench's largest vector (the rule); the last three columns "
          "to the vector of the conditional group the kit's default repeats (below), which takes the kit's choice "
          "of vector out of the comparison.", "",
          f"Magic's C on the output node (every C card touching it, fF): {caps}. At the kit's 1 fF index that "
          "self-load is most of the load, and the kit's characteriser has its own extraction of it, so the 1 fF "
          "column compares self-loads as much as the cell: median kit / bench "
          f"{min(m1):.2f}-{max(m1):.2f} there against {min(m2):.2f}-{max(m2):.2f} from 23.4 fF up, where the "
          "self-load is a few per cent of the load."]
    dv, cp = result["default_several_vectors"], result["default_copies"]
    if any(dv[k]["largest"].get("count") for k in TABLES):
        L += ["", "Default groups over several sensitising vectors: the kit writes each as an exact copy of one of "
              "its conditional groups (" + "; ".join(f"{c.replace('sg13g2_', '')}: {g or 'none'}"
                                                      for c, g in cp.items())
              + "), not always the bench's largest. Kit / bench against the largest, the smallest and the repeated "
              "vector:", "",
              "| table | entries | kit / largest | kit / smallest | kit / repeated vector |", "|---|---|---|---|---|"]
        L += [f"| {k} | {dv[k]['largest']['count']} | {_sp(dv[k]['largest'], '{:.3f}')} | "
              f"{_sp(dv[k]['smallest'], '{:.3f}')} | {_sp(dv[k]['copied'], '{:.3f}')} |"
              for k in TABLES if dv[k]["largest"].get("count")]
    L += ["", "Rise/fall-ratio swap check: per point, d = |ln(kit rise / kit fall) - ln(bench rise / bench fall)| "
          "as the kit stands (unswapped) and with its two tables exchanged (swapped); limit = the largest unswapped d "
          "over every point of every group; a group is flagged when its largest swapped d exceeds the limit, and "
          "resolvable (a swap always flagged) when its kit tables differ by more than the limit somewhere.", "",
          "| kind | defaults held to | groups | limit: largest unswapped d | smallest swapped d (largest per group) | "
          "flagged if swapped | resolvable | mean swapped d > mean unswapped d |", "|---|---|---|---|---|---|---|---|"]
    for mode, per in result["swap"].items():
        for kind, s in per.items():
            n = len(s["groups"])
            L.append(f"| {kind} | {'largest vector' if mode == 'largest' else 'repeated vector'} | {n} | "
                     f"{s['limit']:.3f} (x{math.exp(s['limit']):.3f}) | {s['swapped_min']:.3f} "
                     f"(x{math.exp(s['swapped_min']):.3f}) | {s['flagged_if_swapped']} of {n} | {s['resolvable']} of "
                     f"{n} | {s['mean_separates']} of {n} |")
    for mode, per in result["swap"].items():
        low = [(kind, g) for kind, s in per.items() for g in s["groups"] if not g["resolvable"]]
        if low:
            L += ["", f"Below resolution, defaults held to the {mode} vector (kit rise/fall closer than the limit "
                  "everywhere; flagged or not depends on the bench's side): "
                  + "; ".join(f"{kind} {g['cell'].replace('sg13g2_', '')} {g['arc']} {g['group']} "
                              f"(kit |ln r/f| <= {g['kit_sep']:.3f}, {'flagged' if g['flagged_if_swapped'] else 'not flagged'})"
                              for kind, g in low)]
    odd = result["odd"]
    notes = []
    if odd["errors"]:
        notes.append(f"{len(odd['errors'])} entries without a bench value (first: {odd['errors'][0]})")
    if odd["nonpositive"]:
        notes.append(f"{len(odd['nonpositive'])} entries with a delay <= 0, left out of the ratios "
                     f"(e.g. {odd['nonpositive'][0]})")
    if odd["retried"]:
        notes.append(f"{len(odd['retried'])} bench points needed the longer window (e.g. {odd['retried'][0]})")
    L += ["", "Odd: " + ("; ".join(notes) if notes else "no bench errors, no delay <= 0 (the largest input slew "
                         "included), every point settled in its first window.")]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--write-cache", action="store_true")
    ap.add_argument("--cache-dir", default=str(CACHE_DIR))
    a = ap.parse_args(argv)
    res = run(a.jobs, a.cache_dir, a.write_cache)
    print(section(res))
    return 0


if __name__ == "__main__":
    sys.exit(main())
