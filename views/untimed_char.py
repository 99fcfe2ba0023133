"""Input capacitance and leakage of the DSL cells (DSL gates, dsl_load, cmos2diff), vref_bias and
vref_trim, from ngspice on the same Magic C extraction that views/characterise.py uses -> the
"pins" and "leakage" of views/chardata/<corner>/<cell>.json (views/dsl_arcs.py adds the arcs).

    python views/untimed_char.py [--gds-dir build/cells] [--corners typ slow fast] [--only CELL..] [--jobs N]

Every DSL number holds at the one operating point the Liberty header states: VREF = the corner's
nominal Vref (views/dsl_arcs.py's nominal_vref: vref_bias's DC level, 0.814 V typ, 0.738 V slow,
0.894 V fast) and the DSL pair levels of dsl_levels() at that Vref (the arcs' levels).

Benches (every number at the corner's VDD; the cell under test on its own supply):
- Leakage, DSL input pairs (DSL gates, dsl_load): one DC operating point per input vector, every
  input pair driven by a real DSL driver, a cmos2diff (own supply) whose CMOS input sets the bit,
  as the DSL datasheet's DC bench does; never a floating pin. DSL outputs carry a dsl_load (own
  supply and VREF source). value = VDD x I(VDD) + VREF x I(VREF) of the cell alone (nW); I(VREF)
  is the cascode gates' leakage (pA). The high pin of a pair sits where the driver's off nMOS and
  the cell's cascode balance (0.71 V at typ): its pMOS load (gated by the high pin) sets the
  standing current. A leakier driver (a DSL gate's tree) holds it lower and the cell draws more:
  the same point with ideal sources at the dsl_levels() levels (the leakiest gate's high level) is
  kept in "leakage_at_pair_levels" (not in Liberty).
- Leakage, cmos2diff: A at 0 / VDD, outputs on a dsl_load; vref_bias: one point, VREF left to
  the cell (its standing current). vref_trim: pins only (its standing current per trim code comes
  from characterisation/vref_trim.py, views/chardata/standing_current.json).
- Pin capacitance, DSL pins: X / X_N ramp complementarily between the DSL low and high levels
  (RAMP_NS, held HOLD_NS each way), the other pairs at the levels of one state; C = charge into the
  pin over the edge / the swing, less the static current of the state before the edge up to the
  ramp's middle and of the state after from there (the pair's two states draw different standing
  currents). X and X_N each measured; rise_capacitance and fall_capacitance are each the largest
  over every state of the other inputs, capacitance the larger of the two. Outputs as for leakage.
- Pin capacitance, full-swing pins (cmos2diff A, vref_trim's bits): 0 -> VDD -> 0, the same
  charge rule, largest over every state of the other bits.
"""
from __future__ import annotations

import itertools
import json
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from views import dsl_arcs  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.characterise import char_args  # noqa: E402

UNTIMED_STYLES = ("dsl", "dsl_load", "cmos2diff", "vref_bias", "vref_trim")
CAP_ONLY_STYLES = ("vref_trim",)
RAMP_NS = 0.1
HOLD_NS = 2.0
STATIC_NS = 0.2    # a state's static current: its mean over this long (before an edge / at the end)


def _dsl_pins(spec):
    return spec.style in ("dsl", "dsl_load")


def _states(spec, x) -> list:
    """Every vector of the other inputs."""
    others = [o for o in spec.inputs if o != x]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def _common(spec, subs, corner, vref, conn, lines):
    """Supplies, the cell's VREF on its own source, and the output termination (DSL outputs on a
    dsl_load with its own supply and VREF; dsl_load's full-swing outputs: 1 fF)."""
    v = corner.vdd
    conn.update({"VDD": "vdd", "VSS": "0", "VREF": "vref"})
    lines += [f"Vdd vdd 0 {v:g}", f"Vref vref 0 {vref:.6g}", f"Vaux vaux 0 {v:g}", f"Vrefa vrefa 0 {vref:.6g}"]
    names = {spec.name}
    if spec.style in ("dsl", "dsl_load", "cmos2diff"):
        conn[spec.outputs[0]], conn[spec.outputs[1]] = "y", "yn"
        if spec.style == "dsl_load":
            lines += ["Cy y 0 1f", "Cyn yn 0 1f"]
        else:
            lc = {"A": "y", "A_N": "yn", "Y": "z", "Y_N": "zn", "VREF": "vrefa", "VDD": "vaux", "VSS": "0"}
            lines.append("Xl " + " ".join(lc[p] for p in subs["dsl_load"].pins) + " dsl_load")
            names.add("dsl_load")
    return names


def _deck(spec, subs, corner, title, conn, lines, names, tail):
    dut = subs[spec.name]
    missing = [p for p in dut.pins if p not in conn]
    if missing:
        raise ViewError(f"{spec.where()}: netlist pins {missing} not handled by the bench")
    return (spice.header(corner, title) + "".join(subs[n].text + "\n" for n in sorted(names))
            + "\n".join(lines) + "\n" + "Xdut " + " ".join(conn[p] for p in dut.pins) + f" {dut.name}\n" + tail)


def cap_deck(spec, subs, corner, vref, levels, x, state):
    """Deck for pin x (and x_N) with the other inputs at `state`; returns (deck, swing)."""
    v = corner.vdd
    lo, hi = levels if _dsl_pins(spec) else (0.0, v)
    conn, lines = {}, []
    names = _common(spec, subs, corner, vref, conn, lines)
    r, w = RAMP_NS * 1e-9, HOLD_NS * 1e-9
    t1, t2 = 0.3e-9, 0.3e-9 + r + w
    lines.append(f"Vx px 0 pulse({lo:g} {hi:g} {t1:.4g} {r:.4g} {r:.4g} {w:.4g} 1)")
    conn[x] = "px"
    if _dsl_pins(spec):
        lines.append(f"Vxn pxn 0 pulse({hi:g} {lo:g} {t1:.4g} {r:.4g} {r:.4g} {w:.4g} 1)")
        conn[x + "_N"] = "pxn"
        for o, b in state.items():
            conn[o], conn[o + "_N"] = f"h_{o}", f"h_{o}_n"
            lines += [f"Vh_{o} h_{o} 0 {hi if b else lo:g}", f"Vh_{o}_n h_{o}_n 0 {lo if b else hi:g}"]
    else:
        for o, b in state.items():
            conn[o] = "vdd" if b else "0"
    meas = []
    srcs = ("vx", "vxn") if _dsl_pins(spec) else ("vx",)
    s = STATIC_NS * 1e-9
    for tag, t0 in (("r", t1), ("f", t2)):
        end = t0 + r + w - 0.05e-9
        meas.append(f".meas tran w_{tag} param='{end - t0:.4g}'")
        for src in srcs:
            meas += [f".meas tran q{src}_{tag} integ i({src}) from={t0:.4g} to={end:.4g}",
                     f".meas tran b{src}_{tag} avg i({src}) from={t0 - s:.4g} to={t0:.4g}",
                     f".meas tran a{src}_{tag} avg i({src}) from={end - s:.4g} to={end:.4g}"]
    tail = f".tran 1p {t2 + r + w:.4g}\n" + "\n".join(meas) + "\n.end\n"
    return _deck(spec, subs, corner, f"input capacitance {spec.name} {x} at {state}", conn, lines, names, tail), hi - lo


def pin_charges(me, swing, dsl) -> dict:
    """{pin suffix: {"rise": C, "fall": C}} (pF) from one cap run: the charge into the pin over each
    of its edges less each state's static current (split at the ramp's middle), / swing."""
    r = RAMP_NS * 1e-9
    out = {}
    for src, suffix in (("vx", ""), ("vxn", "_N"))[:2 if dsl else 1]:
        q = {}
        for tag in ("r", "f"):
            # i(V) flows from the source's + node into the source: into the pin is -i
            dyn = me[f"q{src}_{tag}"] - me[f"b{src}_{tag}"] * r / 2 - me[f"a{src}_{tag}"] * (me[f"w_{tag}"] - r / 2)
            q[tag] = -dyn
        pin_rises = {"r": src == "vx", "f": src == "vxn"}
        c = {}
        for tag in ("r", "f"):
            if pin_rises[tag]:
                c["rise"] = q[tag] / swing
            else:
                c["fall"] = -q[tag] / swing
        out[suffix] = {k: val * 1e12 for k, val in c.items()}
    return out


def leak_deck(spec, subs, corner, vref, vec, levels=None):
    """DC point at input vector `vec`: DSL pairs driven by cmos2diff (or, with levels, ideal
    sources at the DSL low / high levels); CMOS inputs at 0 / VDD."""
    v = corner.vdd
    conn, lines = {}, []
    names = _common(spec, subs, corner, vref, conn, lines) if spec.style != "vref_bias" else {spec.name}
    if spec.style == "vref_bias":
        conn.update({"VDD": "vdd", "VSS": "0", "VREF": "vref"})
        lines.append(f"Vdd vdd 0 {v:g}")
    for x, b in vec.items():
        if not _dsl_pins(spec):
            conn[x] = "vdd" if b else "0"
            continue
        conn[x], conn[x + "_N"] = f"d_{x}", f"d_{x}_n"
        if levels:
            lo, hi = levels
            lines += [f"Vd_{x} d_{x} 0 {hi if b else lo:g}", f"Vd_{x}_n d_{x}_n 0 {lo if b else hi:g}"]
        else:   # cmos2diff: Y = A, Y_N = !A, on the drivers' own supply
            cc = {"A": "vaux" if b else "0", "Y": f"d_{x}", "Y_N": f"d_{x}_n", "VDD": "vaux", "VSS": "0"}
            lines.append(f"Xd_{x} " + " ".join(cc[p] for p in subs["cmos2diff"].pins) + " cmos2diff")
            names.add("cmos2diff")
    tail = (".control\nop\nprint i(vdd)\n" + ("print i(vref)\n" if "VREF" in subs[spec.name].pins and
                                                spec.style != "vref_bias" else "")
            + ".endc\n.end\n")
    return _deck(spec, subs, corner, f"leakage {spec.name} {vec}", conn, lines, names, tail)


def _run(task):
    kind, deck, run_dir = task
    r = spice.run(deck, run_dir, kind)
    out = {"rc": r.rc, "dir": str(run_dir), "meas": r.meas}
    for n in ("vdd", "vref"):
        m = re.search(rf"^i\({n}\)\s*=\s*([-+0-9.eE]+)", r.log, re.M)
        out["i_" + n] = -float(m.group(1)) if m else None
    return out


def vectors(spec):
    if not spec.inputs:
        return [{}]
    return [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]


def measure(specs, corners, gds_dir, source="extracted", jobs=None, run_root=None) -> dict:
    """specs: [CellSpec] -> {(cell, corner): {"pins", "leakage", "leakage_at_pair_levels", "vref",
    "levels", "netlists_sha256"}}."""
    run_root = Path(run_root or spice.run_dir_for("untimed"))
    subs = dsl_arcs.subckts(gds_dir, dsl_arcs.bench_cells(gds_dir, [s.name for s in specs]), source)
    gates = dsl_arcs.dsl_gates(gds_dir)
    tasks, meta, ops = [], [], {}
    for cn in corners:
        c = spice.CORNERS[cn]
        vref, levels = ops[cn] = dsl_arcs.operating_point(subs, gates, c, run_root / cn / "op")
        print(f"[untimed] {cn}: VREF {vref:.4f} V (vref_bias), DSL levels {levels[0]:.4f} / {levels[1]:.4f} V", flush=True)
        for spec in specs:
            for x in spec.inputs:
                for k, st in enumerate(_states(spec, x)):
                    deck, swing = cap_deck(spec, subs, c, vref, levels, x, st)
                    tasks.append(("cap", deck, run_root / cn / spec.name / f"cap_{x}_{k}"))
                    meta.append(("cap", spec, cn, x, swing))
            if spec.style in CAP_ONLY_STYLES:
                continue
            for k, vec in enumerate(vectors(spec)):
                tasks.append(("leak", leak_deck(spec, subs, c, vref, vec), run_root / cn / spec.name / f"leak{k}"))
                meta.append(("leak", spec, cn, vec, None))
                if _dsl_pins(spec):
                    tasks.append(("leak", leak_deck(spec, subs, c, vref, vec, levels),
                                  run_root / cn / spec.name / f"leak_levels{k}"))
                    meta.append(("leak_levels", spec, cn, vec, None))
    print(f"[untimed] {len(tasks)} ngspice runs for {len(specs)} cells x {len(corners)} corners", flush=True)
    res = pool.run_all(_run, tasks, jobs, label="untimed")
    out = {}
    sha = {n: s.sha256 for n, s in sorted(subs.items())}
    for (kind, spec, cn, x, swing), r in zip(meta, res):
        vref, levels = ops[cn]
        d = out.setdefault((spec.name, cn), {"pins": {}, "leakage": [], "leakage_at_pair_levels": [],
                                             "vref": vref, "levels": levels, "netlists_sha256": sha})
        v = spice.CORNERS[cn].vdd
        if kind == "cap":
            me = r["meas"]
            if r["rc"] != 0 or any(val is None for val in me.values()):
                raise ViewError(f"{spec.file}:0: {spec.name}: capacitance run failed in {r['dir']}")
            for suffix, c in pin_charges(me, swing, _dsl_pins(spec)).items():
                if min(c.values()) <= 0:
                    raise ViewError(f"{spec.file}:0: {spec.name}: pin {x}{suffix} takes no charge "
                                    f"({c} pF) in {r['dir']}")
                p = d["pins"].setdefault(x + suffix, {"rise_capacitance": 0.0, "fall_capacitance": 0.0})
                p["rise_capacitance"] = max(p["rise_capacitance"], c["rise"])
                p["fall_capacitance"] = max(p["fall_capacitance"], c["fall"])
        else:
            if r["rc"] != 0 or r["i_vdd"] is None:
                raise ViewError(f"{spec.file}:0: {spec.name}: leakage operating point failed in {r['dir']}")
            p = r["i_vdd"] * v + (r["i_vref"] or 0.0) * vref
            d["leakage" if kind == "leak" else "leakage_at_pair_levels"].append({"when": x, "value": round(p * 1e9, 6)})
    for d in out.values():
        d["pins"] = {p: {"capacitance": round(max(c.values()), 7), **{k: round(val, 7) for k, val in c.items()}}
                     for p, c in d["pins"].items()}
    return out


def used_netlists(spec, gds_dir) -> list:
    """The netlists a cell's benches read (their digests go into its data)."""
    if spec.style == "vref_bias":
        return [spec.name]
    if spec.style == "vref_trim":
        return [spec.name, "vref_bias"]
    if spec.style == "cmos2diff":
        return [spec.name, "dsl_load", "vref_bias"]
    return dsl_arcs.bench_cells(gds_dir, [spec.name])   # the DSL levels: every DSL gate


def source_text(spec, cn, vref, levels) -> str:
    base = f"views/untimed_char.py: ngspice on the Magic C extraction at {cn}"
    if spec.style == "vref_bias":
        return f"{base}; leakage = VDD x I(VDD), VREF left to the cell (its standing current)"
    if spec.style == "vref_trim":
        return (f"{base}; trim bits: full-swing ramps, largest over every state of the other bits, "
                f"VREF held at {vref:.4f} V (vref_bias)")
    at = f"VREF {vref:.4f} V (vref_bias at {cn})"
    if spec.style == "cmos2diff":
        return (f"{base}, {at}; A: full-swing ramps; leakage = VDD x I(VDD) with A at 0 / VDD, "
                f"outputs on a dsl_load (own supply)")
    return (f"{base}, {at}; DSL pin capacitance: ramps between the DSL levels {levels[0]:.4f} / "
            f"{levels[1]:.4f} V, largest over every state of the other inputs; leakage = VDD x I(VDD) + "
            f"VREF x I(VREF) (I(VREF): the cascode gates' leakage, pA) with every DSL pair driven by a "
            f"cmos2diff; leakage_at_pair_levels: the pairs held by ideal sources at the DSL levels "
            f"instead (the leakiest DSL gate's high level), not in Liberty")


def update_chardata(out_dir, results, specs, gds_dir):
    """Merge the measured pins/leakage into the data files written by build_views."""
    by_name = {s.name: s for s in specs}
    for (name, cn), m in sorted(results.items()):
        f = Path(out_dir) / cn / f"{name}.json"
        if not f.is_file():
            raise ViewError(f"{f}:0: {name}: no data file (run views/build_views.py --physical-data first)")
        d = json.loads(f.read_text())
        c = spice.CORNERS[cn]
        spec = by_name[name]
        d["pins"] = m["pins"]
        if m["leakage"]:
            d["leakage"] = m["leakage"]
        if m["leakage_at_pair_levels"]:
            d["leakage_at_pair_levels"] = m["leakage_at_pair_levels"]
        d["conditions"] = {"process": c.lib, "temperature": c.temp, "voltage": c.vdd}
        src = d.setdefault("source", {})
        src["pins_leakage"] = source_text(spec, cn, m["vref"], m["levels"])
        src["pins_leakage_netlists_sha256"] = {n: m["netlists_sha256"][n] for n in used_netlists(spec, gds_dir)}
        f.write_text(json.dumps(d, indent=1) + "\n")
        print(f"[untimed] wrote {f}", flush=True)


def main(argv=None):
    a = char_args(__doc__).parse_args(argv)
    try:
        specs = []
        for f in sorted(Path(a.cells).glob("*.cell")):
            spec = read_cell(f)
            if spec.style in UNTIMED_STYLES and (not a.only or spec.name in a.only):
                specs.append(spec)
        t0 = time.time()
        update_chardata(a.out, measure(specs, a.corners, a.gds_dir, a.source, a.jobs), specs, a.gds_dir)
        print(f"[untimed] done in {time.time() - t0:.0f} s", flush=True)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
