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
- Pin capacitance, DSL pins. ONE definition, which signoff/liberty_check.py states and measures
  with its own bench and code: the charge through the pin from the reference DSL driver, X up from
  rest and down one DSL window later, at the largest load the cell's tables hold, the largest over
  the other inputs' states.
  * Driver: cmos2diff, the library's DSL input cell, alone on the pair (no wire, no other load), its
    CMOS input an ideal ramp at the library's fastest CMOS slew (DRIVER_SLEW_NS, 20-80 %); each cell
    pin behind a 0 V source; the other pairs held by cmos2diff at every state of the other inputs.
  * Cell outputs at the largest table load C (LOADS_PF[-1], 16 fF): a DSL pair on dsl_load (its
    outputs open) + C on each line, dsl_load's own outputs on C. The pin charge grows with the load
    through the cell's cascode (dsl_load A fall 24 fF at 1 fF, 46 fF at 16 fF).
  * Edges: the arcs' sequence (views/dsl_arcs.py): from the DC state X rises, and falls one DSL
    window of the tables' lightest load later (6 ns + 0.5 ns/fF x 1 fF = 6.5 ns: no sooner than a
    DSL cell answers; the arcs space theirs by their load's window + 1 ns, 7.5-15 ns); both measured.
  * Per edge and pin: the charge through the pin's source from the edge start to PIN_WINDOW_NS after
    the pin's mid point (between its level at the edge start and at the next edge), less the standing
    current of the state before (its mean over STATIC_NS before the edge) up to the mid point and of
    the state after (its mean over the STATIC_NS before the window's end) from there, / the pin's swing
    over that span. rise/fall_capacitance: the largest over the states; capacitance: the larger.
  Why this is what STA needs. STA adds the pin capacitances on a net to its wire and looks the
  driver's tables up there. A DSL output's tables already hold one DSL load (a real dsl_load;
  index_2 = C beyond it, views/README.md) and a DSL line carries one load, so the receiver's pin
  capacitance comes on top of a load the tables hold already: an upper bound, kept one at the
  largest load and the worst state. The edges follow the arcs' sequence, so the load STA adds to a
  delay is what the pin takes on the edge history the delays hold: X_N falls from rest as on the
  arcs' X-rise edge, X falls after the shortest DSL window (more charge than the arcs' later fall).
  A pin that falls sooner after its last edge takes more (X_N falling 6.5 ns after a rise instead of
  from rest: dsl_nand2_x1 A_N 28 fF, not 19, at typ), a history the tables' delays do not hold;
  measured so, it also agreed with the cross-check, but STA on the DSL datapath (block_dsl4, typ)
  then exceeded twice its slowest simulated vector. A falling pin is the load its driver sees: the
  driver sinks the pin's charge and the receiver's cascode current beyond its standing current
  (18-46 fF at typ). A slower driver makes it up to 16 % more (the cascode conducts longer; any DSL
  gate driving, any corner), well inside the one DSL load the tables count twice. A RISING pin is
  not driven: the driver lets go and the receiver's own cascode pulls the line up, charging the
  driver's own output node (cmos2diff 1.3-4.2 fF; the largest over the library's DSL gates as
  drivers was up to 8 fF, slow). A DSL gate's node is in that gate's own tables (characterised into
  a dsl_load that pulls it up the same way), so the rise is stated with one reference driver, the
  library's DSL input cell, as a Liberty pin capacitance is always measured with a stated driver.
  capacitance is the fall in every cell (3x the rise or more).
- Pin capacitance, full-swing pins (cmos2diff A, vref_trim's bits): 0 -> VDD -> 0, the same
  charge rule, largest over every state of the other bits. vref_trim's VREF is its own output, on
  VREF_LOAD_F (the gate load of the VREF net it feeds), as in use: a forced VREF hid 7-14 % of T2's
  charge.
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
from views.arcs import other_states  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.characterise import LOADS_PF, char_args  # noqa: E402

UNTIMED_STYLES = ("dsl", "dsl_load", "cmos2diff", "vref_bias", "vref_trim")
CAP_ONLY_STYLES = ("vref_trim",)
RAMP_NS = 0.1      # full-swing pins: ideal ramps, held HOLD_NS each way
HOLD_NS = 2.0
STATIC_NS = 0.2    # a state's static current: its mean over this long (before an edge / at the end)
PIN_WINDOW_NS = 2.0   # a DSL pin's charge: up to this long after its mid point (the line creeps for tens of ns)
PIN_EDGES = 2         # DSL pins: the arcs' edges, X rises from the DC state and falls one window later
T_FIRST = 0.3e-9
VREF_LOAD_F = 20e-15  # vref_trim: VREF is its own output, on the gate load of the VREF net it feeds


def _dsl_pins(spec):
    return spec.style in ("dsl", "dsl_load")


def _common(spec, subs, corner, vref, conn, lines, load_pf=None):
    """Supplies, the cell's VREF on its own source, and the output termination (DSL outputs on a
    dsl_load with its own supply and VREF, plus load_pf beyond it if given; dsl_load's full-swing
    outputs: load_pf, else 1 fF)."""
    v = corner.vdd
    conn.update({"VDD": "vdd", "VSS": "0", "VREF": "vref"})
    lines += [f"Vdd vdd 0 {v:g}", f"Vref vref 0 {vref:.6g}", f"Vaux vaux 0 {v:g}", f"Vrefa vrefa 0 {vref:.6g}"]
    names = {spec.name}
    if spec.style in ("dsl", "dsl_load", "cmos2diff"):
        conn[spec.outputs[0]], conn[spec.outputs[1]] = "y", "yn"
        if load_pf is not None or spec.style == "dsl_load":
            lines += [f"Cy y 0 {load_pf or 0.001}p", f"Cyn yn 0 {load_pf or 0.001}p"]
        if spec.style != "dsl_load":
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


def cap_deck(spec, subs, corner, vref, x, state):
    """Full-swing pin x (cmos2diff A, a vref_trim bit): ideal 0 -> VDD -> 0 ramps, the other inputs at
    `state`; vref_trim's VREF is its own output on VREF_LOAD_F (its gate load in use), not forced.
    Returns (deck, swing)."""
    v = corner.vdd
    conn, lines = {}, []
    names = _common(spec, subs, corner, vref, conn, lines)
    if spec.style == "vref_trim":
        conn["VREF"] = "vt"
        lines.append(f"Cvref vt 0 {VREF_LOAD_F:g}")
    r, w = RAMP_NS * 1e-9, HOLD_NS * 1e-9
    t1, t2 = 0.3e-9, 0.3e-9 + r + w
    lines.append(f"Vx px 0 pulse(0 {v:g} {t1:.4g} {r:.4g} {r:.4g} {w:.4g} 1)")
    conn[x] = "px"
    for o, b in state.items():
        conn[o] = "vdd" if b else "0"
    meas = []
    s = STATIC_NS * 1e-9
    for tag, t0 in (("r", t1), ("f", t2)):
        end = t0 + r + w - 0.05e-9
        meas += [f".meas tran w_{tag} param='{end - t0:.4g}'",
                 f".meas tran qvx_{tag} integ i(vx) from={t0:.4g} to={end:.4g}",
                 f".meas tran bvx_{tag} avg i(vx) from={t0 - s:.4g} to={t0:.4g}",
                 f".meas tran avx_{tag} avg i(vx) from={end - s:.4g} to={end:.4g}"]
    tail = f".tran 1p {t2 + r + w:.4g}\n" + "\n".join(meas) + "\n.end\n"
    return _deck(spec, subs, corner, f"input capacitance {spec.name} {x} at {state}", conn, lines, names, tail), v


def pin_charges(me, swing) -> dict:
    """{"": {"rise": C, "fall": C}} (pF) of a full-swing pin from one cap run: the charge into the pin
    over each of its edges less each state's static current (split at the ramp's middle), / swing."""
    r = RAMP_NS * 1e-9
    c = {}
    for tag, key in (("r", "rise"), ("f", "fall")):
        # i(V) flows from the source's + node into the source: into the pin is -i
        dyn = me[f"qvx_{tag}"] - me[f"bvx_{tag}"] * r / 2 - me[f"avx_{tag}"] * (me[f"w_{tag}"] - r / 2)
        c[key] = abs(dyn) / swing * 1e12
    return {"": c}


def dsl_cap_deck(spec, subs, corner, vref, x, state):
    """DSL pair x / x_N driven by cmos2diff alone (ideal CMOS ramp in, no wire), each pin behind a
    0 V source; the other pairs held by cmos2diff at `state`; the cell's outputs at the tables'
    largest load (DSL pairs on dsl_load + C, dsl_load's own outputs on C: they load its input through
    its cascode). The arcs' sequence: from the DC state X rises, and falls one DSL window of the
    lightest load later. Returns (deck, [(edge start, next edge less GUARD, X rises)])."""
    v = corner.vdd
    conn, lines = {}, []
    names = _common(spec, subs, corner, vref, conn, lines, LOADS_PF[-1]) | {dsl_arcs.DRIVER}
    tr, h = dsl_arcs.DRIVER_SLEW_NS * 1e-9 / 0.6, dsl_arcs.window(LOADS_PF[0])
    starts = [T_FIRST + k * (tr + h) for k in range(PIN_EDGES)]
    pts = ["0 0"] + [f"{a:.5g} {v * (k % 2):g} {a + tr:.5g} {v * (1 - k % 2):g}" for k, a in enumerate(starts)]
    lines.append(f"Vin in 0 pwl({' '.join(pts)})")
    c2d = subs[dsl_arcs.DRIVER].pins
    dc = {"A": "in", "Y": "dx", "Y_N": "dxn", "VDD": "vaux", "VSS": "0"}   # Y follows A: X follows the ramp
    lines.append("Xdrv " + " ".join(dc[p] for p in c2d) + f" {dsl_arcs.DRIVER}")
    lines += ["Vpx dx px 0", "Vpxn dxn pxn 0"]
    conn[x], conn[x + "_N"] = "px", "pxn"
    for o, b in state.items():
        hc = {"A": "vaux" if b else "0", "Y": f"h_{o}", "Y_N": f"h_{o}_n", "VDD": "vaux", "VSS": "0"}
        lines.append(f"Xh_{o} " + " ".join(hc[p] for p in c2d) + f" {dsl_arcs.DRIVER}")
        conn[o], conn[o + "_N"] = f"h_{o}", f"h_{o}_n"
    tstop = starts[-1] + tr + h
    tail = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {dsl_arcs.TSTEP} {tstop:.5g}\nwrdata wave.txt v(px) v(pxn) i(vpx) i(vpxn)\n.endc\n.end\n")
    nxt = starts[1:] + [tstop]
    edges = [(starts[k], nxt[k] - dsl_arcs.GUARD, k % 2 == 0) for k in range(PIN_EDGES)]
    return _deck(spec, subs, corner, f"DSL input charge {spec.name} {x} at {state}, driven by {dsl_arcs.DRIVER}",
                 conn, lines, names, tail), edges


def dsl_pin_caps(w, edges) -> dict:
    """{pin suffix: {"rise": C, "fall": C}} (pF, the largest over the run's edges): per edge and pin,
    the charge through the pin's 0 V source up to PIN_WINDOW after the pin's mid point, less the
    standing current of the state before (up to the mid point) and after (from there), / the
    pin's swing over that span."""
    t = w["time"]
    s = STATIC_NS * 1e-9
    out = {"": {}, "_N": {}}
    for k, (a, nxt, x_rises) in enumerate(edges):
        for suffix, node, src in (("", "v(px)", "i(vpx)"), ("_N", "v(pxn)", "i(vpxn)")):
            y, i = w[node], w[src]
            rises = x_rises == (suffix == "")
            tm = dsl_arcs._cross(t, y, (dsl_arcs._at(t, y, a) + dsl_arcs._at(t, y, nxt)) / 2, a, nxt, rises)
            if tm is None or tm + PIN_WINDOW_NS * 1e-9 > nxt:
                raise ValueError(f"pin{suffix} edge {k}: no mid point, or its window reaches the next edge")
            pe = tm + PIN_WINDOW_NS * 1e-9
            sw = dsl_arcs._at(t, y, pe) - dsl_arcs._at(t, y, a)
            before = dsl_arcs._integ(t, i, a - s, a) / s
            after = dsl_arcs._integ(t, i, pe - s, pe) / s
            q = dsl_arcs._integ(t, i, a, pe) - before * (tm - a) - after * (pe - tm)
            key = "rise" if rises else "fall"
            out[suffix][key] = max(out[suffix].get(key, 0.0), abs(q / sw) * 1e12)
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
    kind, deck, run_dir, *edges = task
    if kind == "dslcap":
        (Path(run_dir) / "wave.txt").unlink(missing_ok=True)
    r = spice.run(deck, run_dir, kind)
    out = {"rc": r.rc, "dir": str(run_dir), "meas": r.meas}
    if kind == "dslcap":
        try:
            out["caps"] = dsl_pin_caps(dsl_arcs.read_wave(Path(run_dir) / "wave.txt"), edges[0])
        except (OSError, ValueError) as e:
            out["caps"], out["why"] = None, str(e)
    for n in ("vdd", "vref"):
        m = re.search(rf"^i\({n}\)\s*=\s*([-+0-9.eE]+)", r.log, re.M)
        out["i_" + n] = -float(m.group(1)) if m else None
    return out


def vectors(spec):
    if not spec.inputs:
        return [{}]
    return [dict(zip(spec.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(spec.inputs))]


def largest_over_states(held: dict | None, c: dict) -> dict:
    """A pin's rise/fall capacitance (pF) after one more state of the other inputs, c = {"rise", "fall"}:
    each edge the larger of what was held and c. Liberty gives a pin one capacitance for every state,
    so it is the state that loads the driver most; a smaller one makes the driving arc optimistic."""
    held = held or {"rise_capacitance": 0.0, "fall_capacitance": 0.0}
    return {"rise_capacitance": max(held["rise_capacitance"], c["rise"]),
            "fall_capacitance": max(held["fall_capacitance"], c["fall"])}


def liberty_pins(pins: dict) -> dict:
    """{pin: {"rise_capacitance", "fall_capacitance"}} (pF) -> the data's pin entries, rounded, with
    "capacitance" the larger of rise and fall: a timer that reads only `capacitance` must not see the
    lighter edge's load."""
    return {p: {"capacitance": round(max(c.values()), 7), **{k: round(val, 7) for k, val in c.items()}}
            for p, c in pins.items()}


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
                for k, st in enumerate(other_states(spec, x)):
                    if _dsl_pins(spec):
                        deck, edges = dsl_cap_deck(spec, subs, c, vref, x, st)
                        tasks.append(("dslcap", deck, run_root / cn / spec.name / f"cap_{x}_{k}", edges))
                        meta.append(("dslcap", spec, cn, x, None))
                    else:
                        deck, swing = cap_deck(spec, subs, c, vref, x, st)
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
        if kind in ("cap", "dslcap"):
            me = r["meas"]
            if r["rc"] != 0 or any(val is None for val in me.values()) or r.get("caps", {}) is None:
                raise ViewError(f"{spec.file}:0: {spec.name}: capacitance run failed in {r['dir']} "
                                f"{r.get('why', '')}")
            for suffix, c in (r["caps"] if kind == "dslcap" else pin_charges(me, swing)).items():
                if min(c.values()) <= 0:
                    raise ViewError(f"{spec.file}:0: {spec.name}: pin {x}{suffix} takes no charge "
                                    f"({c} pF) in {r['dir']}")
                d["pins"][x + suffix] = largest_over_states(d["pins"].get(x + suffix), c)
        else:
            if r["rc"] != 0 or r["i_vdd"] is None:
                raise ViewError(f"{spec.file}:0: {spec.name}: leakage operating point failed in {r['dir']}")
            p = r["i_vdd"] * v + (r["i_vref"] or 0.0) * vref
            d["leakage" if kind == "leak" else "leakage_at_pair_levels"].append({"when": x, "value": round(p * 1e9, 6)})
    for d in out.values():
        d["pins"] = liberty_pins(d["pins"])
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
                f"VREF its own output on {VREF_LOAD_F * 1e15:g} fF")
    at = f"VREF {vref:.4f} V (vref_bias at {cn})"
    if spec.style == "cmos2diff":
        return (f"{base}, {at}; A: full-swing ramps; leakage = VDD x I(VDD) with A at 0 / VDD, "
                f"outputs on a dsl_load (own supply)")
    return (f"{base}, {at}; DSL pin capacitance: the charge through the pin from the reference driver "
            f"(cmos2diff alone, no wire) to {PIN_WINDOW_NS:g} ns after the pin's mid point, less each state's "
            f"standing current, over the swing; X rises from the DC state and falls "
            f"{dsl_arcs.window(LOADS_PF[0]) * 1e9:g} ns later (the DSL window of the lightest table load); "
            f"outputs at the largest table load ({LOADS_PF[-1] * 1e3:g} fF), largest over every state of the "
            f"other inputs; leakage = VDD x I(VDD) + "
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
        d.pop("pins_by_driver", None)   # no longer measured: another driver adds its own node (docstring)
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
