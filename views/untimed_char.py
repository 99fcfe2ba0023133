"""Input capacitance and leakage of the cells that have no timing arcs in Liberty (the DSL gates,
dsl_load, cmos2diff, vref_bias), from ngspice on the same Magic C extraction that
views/characterise.py uses -> the "pins" and "leakage" of views/chardata/<corner>/<cell>.json.

    python views/untimed_char.py [--gds-dir build/cells] [--corners typ slow fast] [--only CELL..] [--jobs N]

Their delays stay in the DSL datasheet; what STA and power need from Liberty is the load they put
on their drivers and their standing current (vref_bias: its diode stack's current, 89 nA at typ).

Benches (every number at the corner's VDD; VREF from an ideal source at VREF_V, the DSL datasheet's
operating point):
- CMOS input (cmos2diff A): a ramp 0 -> VDD -> 0 (RAMP_NS), C = charge the source delivers over the
  edge, less the static current times the window, / VDD; mean of the rising and falling edges.
- DSL input pair X / X_N (DSL gates, dsl_load): complementary ramps between 0 and DSL_HI (a DSL
  high level, about Vref - Vthn); C(X) = charge into X over the edges / DSL_HI, as above; the other
  pairs are held (X = 0, X_N = DSL_HI). Open-drain outputs are held at DSL_HI by a source, the
  dsl_load's full-swing outputs carry 1 fF.
- Leakage: one DC operating point per input vector: the low pin of every DSL pair at 0 V, the
  high pin left to the cell (only its own load sets it), CMOS inputs at 0 / VDD; value = VDD x
  the current drawn from VDD plus VREF x the current drawn from VREF (nW). vref_bias: one point,
  VREF left to the cell.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import pool, spice  # noqa: E402
from views.cellspec import ViewError, read_cell  # noqa: E402
from views.characterise import netlist_for, ngspice_subckt  # noqa: E402

UNTIMED_STYLES = ("dsl", "dsl_load", "cmos2diff", "vref_bias", "vref_trim")
# vref_trim: pin capacitance only; its standing current per trim code comes from characterisation/vref_trim.py
# (views/chardata/standing_current.json), measured with VREF loaded as in use, not forced as here
CAP_ONLY_STYLES = ("vref_trim",)
VREF_V = 0.80      # DSL operating point (reports/layout.md: DSL cells need Vref >= 0.70 V at typ)
DSL_HI = 0.40      # a DSL high level for the capacitance bench (about Vref - Vthn)
RAMP_NS = 0.1
HOLD_NS = 2.0


def _dsl_pins(spec):
    return spec.style in ("dsl", "dsl_load")


def _outputs(spec, conn, lines):
    """Open drains (DSL gates, cmos2diff) held at DSL_HI; dsl_load's full-swing outputs: 1 fF."""
    for k, o in enumerate(spec.outputs):
        node = f"out{k}"
        conn[o] = node
        if spec.style == "dsl_load":
            lines.append(f"C{node} {node} 0 1f")
        else:
            lines.append(f"V{node} {node} 0 {DSL_HI}")


def cap_deck(spec, sub_text, sub, pins, corner, x):
    v = corner.vdd
    hi = DSL_HI if _dsl_pins(spec) else v
    conn = {"VDD": "vdd", "VSS": "0", "VREF": "vref"}
    lines = [f"Vdd vdd 0 {v:g}", f"Vref vref 0 {VREF_V:g}"]
    _outputs(spec, conn, lines)
    r, w = RAMP_NS * 1e-9, HOLD_NS * 1e-9
    t1, t2 = 0.2e-9, 0.2e-9 + r + w
    lines.append(f"Vx px 0 pulse(0 {hi:g} {t1:.4g} {r:.4g} {r:.4g} {w:.4g} 1)")
    conn[x] = "px"
    if _dsl_pins(spec):
        lines.append(f"Vxn pxn 0 pulse({hi:g} 0 {t1:.4g} {r:.4g} {r:.4g} {w:.4g} 1)")
        conn[x + "_N"] = "pxn"
        for o in spec.inputs:
            if o != x:
                conn[o], conn[o + "_N"] = "0", f"h_{o}"
                lines.append(f"Vh_{o} h_{o} 0 {DSL_HI:g}")
    else:
        for o in spec.inputs:   # the other CMOS inputs (vref_trim's trim bits) held low
            conn.setdefault(o, "0")
    missing = [p for p in pins if p not in conn]
    if missing:
        raise ViewError(f"{spec.where()}: netlist pins {missing} not handled by the capacitance bench")
    meas = []
    for tag, t0 in (("r", t1), ("f", t2)):
        end = t0 + r + w - 0.05e-9
        meas += [f".meas tran q_{tag} integ i(vx) from={t0:.4g} to={end:.4g}",
                 f".meas tran i_{tag} avg i(vx) from={end - 0.3e-9:.4g} to={end:.4g}",
                 f".meas tran w_{tag} param='{end - t0:.4g}'"]
    return (spice.header(corner, f"input capacitance {spec.name} {x}") + sub_text + "\n".join(lines) + "\n"
            + "Xdut " + " ".join(conn[p] for p in pins) + f" {sub}\n"
            + f".tran 1p {t2 + r + w:.4g}\n" + "\n".join(meas) + "\n.end\n"), hi


def leak_deck(spec, sub_text, sub, pins, corner, vec):
    v = corner.vdd
    conn = {"VDD": "vdd", "VSS": "0", "VREF": "vref"}
    lines = [f"Vdd vdd 0 {v:g}"]
    if spec.style != "vref_bias":
        lines.append(f"Vref vref 0 {VREF_V:g}")
        _outputs(spec, conn, lines)
    for x, b in vec.items():
        if _dsl_pins(spec):
            low, high = (x + "_N", x) if b else (x, x + "_N")
            conn[low] = "0"
            conn[high] = f"fl_{high}"
            lines.append(f"C{high} fl_{high} 0 1f")
        else:
            conn[x] = "vdd" if b else "0"
    missing = [p for p in pins if p not in conn]
    if missing:
        raise ViewError(f"{spec.where()}: netlist pins {missing} not handled by the leakage bench")
    return (spice.header(corner, f"leakage {spec.name} {vec}") + sub_text + "\n".join(lines) + "\n"
            + "Xdut " + " ".join(conn[p] for p in pins) + f" {sub}\n"
            + ".control\nop\nprint i(vdd)\n" + ("print i(vref)\n" if spec.style != "vref_bias" else "")
            + ".endc\n.end\n")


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


def measure(items, corners, jobs=None, run_root=None) -> dict:
    """items: [(spec, netlist)] -> {(cell, corner): {"pins": {...}, "leakage": [...]}}."""
    run_root = Path(run_root or spice.run_dir_for("untimed"))
    tasks, meta = [], []
    for spec, net in items:
        text, sub, pins = ngspice_subckt(Path(net).read_text())
        for cn in corners:
            c = spice.CORNERS[cn]
            for x in spec.inputs:
                deck, hi = cap_deck(spec, text, sub, pins, c, x)
                tasks.append(("cap", deck, run_root / cn / spec.name / f"cap_{x}"))
                meta.append(("cap", spec, cn, x, hi))
            for k, vec in enumerate([] if spec.style in CAP_ONLY_STYLES else vectors(spec)):
                tasks.append(("leak", leak_deck(spec, text, sub, pins, c, vec), run_root / cn / spec.name / f"leak{k}"))
                meta.append(("leak", spec, cn, vec, None))
    print(f"[untimed] {len(tasks)} ngspice runs for {len(items)} cells x {len(corners)} corners", flush=True)
    res = pool.run_all(_run, tasks, jobs, label="untimed")
    out = {}
    for (kind, spec, cn, x, hi), r in zip(meta, res):
        d = out.setdefault((spec.name, cn), {"pins": {}, "leakage": []})
        v = spice.CORNERS[cn].vdd
        if kind == "cap":
            me = r["meas"]
            if r["rc"] != 0 or any(val is None for val in me.values()):
                raise ViewError(f"{spec.file}:0: {spec.name}: capacitance run failed in {r['dir']}")
            qr = abs(me["q_r"] - me["i_r"] * me["w_r"]) / hi
            qf = abs(me["q_f"] - me["i_f"] * me["w_f"]) / hi
            d["pins"][x] = {"capacitance": round((qr + qf) / 2 * 1e12, 7),
                            "rise_capacitance": round(qr * 1e12, 7), "fall_capacitance": round(qf * 1e12, 7)}
            if _dsl_pins(spec):
                d["pins"][x + "_N"] = dict(d["pins"][x])  # the pair is symmetric by construction
        else:
            if r["rc"] != 0 or r["i_vdd"] is None:
                raise ViewError(f"{spec.file}:0: {spec.name}: leakage operating point failed in {r['dir']}")
            p = r["i_vdd"] * v + (r["i_vref"] or 0.0) * VREF_V
            d["leakage"].append({"when": x, "value": round(p * 1e9, 6)})
    return out


def update_chardata(out_dir, results, corners):
    """Merge the measured pins/leakage into the geometry-only data files written by build_views."""
    for (name, cn), m in sorted(results.items()):
        f = Path(out_dir) / cn / f"{name}.json"
        if not f.is_file():
            raise ViewError(f"{f}:0: {name}: no data file (run views/build_views.py --physical-data first)")
        d = json.loads(f.read_text())
        c = spice.CORNERS[cn]
        d["pins"] = m["pins"]
        if m["leakage"]:
            d["leakage"] = m["leakage"]
        d["conditions"] = {"process": c.lib, "temperature": c.temp, "voltage": c.vdd}
        d.setdefault("source", {})["pins_leakage"] = (
            f"views/untimed_char.py: ngspice on the Magic C extraction, VREF {VREF_V} V, DSL high {DSL_HI} V")
        f.write_text(json.dumps(d, indent=1) + "\n")
        print(f"[untimed] wrote {f}", flush=True)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=str(REPO / "cells"))
    ap.add_argument("--gds-dir", default=str(REPO / "build/cells"))
    ap.add_argument("--corners", nargs="+", default=list(spice.CORNERS))
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--source", choices=("extracted", "schematic"), default="extracted")
    ap.add_argument("--jobs", type=int)
    ap.add_argument("--out", default=str(REPO / "views/chardata"))
    a = ap.parse_args(argv)
    try:
        items = []
        for f in sorted(Path(a.cells).glob("*.cell")):
            spec = read_cell(f)
            if spec.style in UNTIMED_STYLES and (not a.only or spec.name in a.only):
                items.append((spec, netlist_for(spec, a.gds_dir, a.source)))
        t0 = time.time()
        update_chardata(a.out, measure(items, a.corners, a.jobs), a.corners)
        print(f"[untimed] done in {time.time() - t0:.0f} s", flush=True)
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
