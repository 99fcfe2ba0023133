"""Liberty (NLDM) writer from characterisation data, and the comparison the checks share.

Characterisation data: one JSON file per cell and corner, views/chardata/<corner>/<cell>.json:
  {"cell": NAME, "corner": "typ", "area": um2,
   "conditions": {"process": "mos_tt", "temperature": 27, "voltage": 1.2},
   "thresholds": {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80},
   "index_1": [input slews, ns], "index_2": [output loads, pF],
   "pins": {"A": {"capacitance": pF, "rise_capacitance": pF, "fall_capacitance": pF}, ...},
   "leakage": [{"when": {"A": 1, "B": 0}, "value": nW}, ...],
   "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
             "cell_rise": [[ns]], "cell_fall": .., "rise_transition": .., "fall_transition": ..,
             "rise_power": [[pJ]], "fall_power": [[pJ]]}, ...],
   "source": {...}}                       # free text: netlist, tool, date
Physical-only cells (tap, fill, end caps) have {"cell", "corner", "area", "physical_only": true}.
Cells with no characterisation (DSL gates, dsl_load, cmos2diff, diff2cmos, vref_bias: the DSL cells
get a datasheet instead) have {"cell", "corner", "area", "untimed": true, "pg_pins": [...]}: the
Liberty then carries area, pg_pins (VREF as pg_type internal_power), pin directions and the
function, and no timing, power or capacitance number, so a block flow can place them untimed.
Units: time 1ns, capacitance 1pF, voltage 1V, leakage 1nW, internal energy 1pJ.
Functions come from the cell description (cells/*.cell), never from the data file.

    python -m views.liberty --cells cells --chardata views/chardata --corner typ --out lib.lib
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from views import libparse  # noqa: E402
from views.arcs import sdf_cond_text, when_text  # noqa: E402
from views.cellspec import CellSpec, ViewError, read_cell, to_text  # noqa: E402

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
LIB_PREFIX = "imslice"


def num(x) -> str:
    """Shortest text that reads back as the same float (the Liberty holds the data exactly)."""
    s = repr(float(x))
    if s.endswith(".0"):
        s = s[:-2]
    return "0" if s == "-0" else s


def load_chardata(path) -> dict:
    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise ViewError(f"{path}:{getattr(e, 'lineno', 0)}: ?: cannot read characterisation data: {e}") from None
    d["_file"] = str(path)
    name = d.get("cell", "?")
    for k in ("cell", "corner", "area"):
        if k not in d:
            raise ViewError(f"{path}:0: {name}: missing '{k}'")
    if d.get("physical_only"):
        return d
    if d.get("untimed"):
        if "pg_pins" not in d:
            raise ViewError(f"{path}:0: {name}: missing 'pg_pins'")
        return d
    for k in ("conditions", "thresholds", "index_1", "index_2", "pins", "arcs", "leakage"):
        if k not in d:
            raise ViewError(f"{path}:0: {name}: missing '{k}'")
    n1, n2 = len(d["index_1"]), len(d["index_2"])
    for i, arc in enumerate(d["arcs"]):
        for t in TABLES + POWER_TABLES:
            tab = arc.get(t)
            if tab is None:
                raise ViewError(f"{path}:0: {name}: arc {i} ({arc.get('related_pin')}->{arc.get('pin')}) has no {t}")
            if len(tab) != n1 or any(len(r) != n2 for r in tab):
                raise ViewError(f"{path}:0: {name}: arc {i} {t} is not {n1}x{n2}")
    return d


def _table(kind, tmpl, i1, i2, values, ind):
    rows = ", \\\n".join(f'{ind}    "' + ", ".join(num(v) for v in r) + '"' for r in values)
    return (f"{ind}{kind} ({tmpl}) {{\n"
            f'{ind}  index_1 ("' + ", ".join(num(v) for v in i1) + '");\n'
            f'{ind}  index_2 ("' + ", ".join(num(v) for v in i2) + '");\n'
            f"{ind}  values ( \\\n{rows});\n{ind}}}\n")


def _pg_pins():
    return ("    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
            "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n")


PG_TYPE = {"VDD": "primary_power", "VSS": "primary_ground", "VREF": "internal_power"}


def _untimed(spec: CellSpec, d: dict) -> str:
    o = [f"  cell ({spec.name}) {{\n", f"    area : {num(d['area'])};\n", "    dont_touch : true;\n"]
    for pg in d["pg_pins"]:
        if pg not in PG_TYPE:
            raise ViewError(f"{d['_file']}:0: {spec.name}: unknown supply pin {pg}")
        o.append(f"    pg_pin ({pg}) {{\n      voltage_name : {pg};\n      pg_type : {PG_TYPE[pg]};\n    }}\n")
    # standing current (views/untimed_char.py; the Vref bias cells' from views/chardata/standing_current.json)
    # and input capacitance (no arcs)
    leak = d.get("leakage") or []
    if leak:
        o.append(f"    cell_leakage_power : {num(sum(x['value'] for x in leak) / len(leak))};\n")
        for x in leak:
            if x["when"]:
                o.append(f"    leakage_power () {{\n      when : \"{when_text(spec, x['when'])}\";\n"
                         f"      value : {num(x['value'])};\n      related_pg_pin : VDD;\n    }}\n")
    caps = d.get("pins") or {}
    for p in spec.input_pins:
        if caps and p not in caps:
            raise ViewError(f"{d['_file']}:0: {spec.name}: no capacitance for input {p}")
        o.append(f"    pin ({p}) {{\n      direction : input;\n"
                 f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if p in caps and k in caps[p]:
                o.append(f"      {k} : {num(caps[p][k])};\n")
        o.append("    }\n")
    fn = to_text(spec.expr, "liberty") if spec.expr else None
    for k, out in enumerate(spec.outputs):
        o.append(f"    pin ({out}) {{\n      direction : output;\n")
        if fn:
            o.append(f"      function : \"{fn if k == 0 else '!(' + fn + ')'}\";\n")
        o.append("      related_power_pin : VDD;\n      related_ground_pin : VSS;\n    }\n")
    o.append("  }\n")
    return "".join(o)


def _dsl_max_transition(d, limit):
    """A DSL cell's pins hold other slews than the library's default_max_transition (the static cells'
    tables' top), which would otherwise be their limit: an input up to its own tables' last index_1; a DSL
    output (a pair that DSL inputs take) up to the DSL inputs' range, `limit` (1.7 / 4.5 / 1.2 ns typ /
    slow / fast: DSL pairs swing slowly)."""
    return f"      max_transition : {num(limit)};\n" if "dsl" in d else ""


def dsl_slew_top(pairs):
    """The largest input transition a DSL gate's tables hold (dsl_* cells), or None."""
    tops = [d["index_1"][-1] for s, d in pairs if "dsl" in d and s.name.startswith("dsl_")]
    return max(tops) if tops else None


def cell_liberty(spec: CellSpec, d: dict, dsl_top=None) -> str:
    o = [f"  cell ({spec.name}) {{\n", f"    area : {num(d['area'])};\n"]
    if d.get("physical_only"):
        o += ["    is_physical_only : true;\n", "    dont_touch : true;\n", "    dont_use : true;\n",
              _pg_pins(), "  }\n"]
        return "".join(o)
    if d.get("untimed"):
        return _untimed(spec, d)
    if not spec.is_logic and "dsl" not in d:   # DSL cells: arcs at the nominal Vref (views/dsl_arcs.py)
        raise ViewError(f"{spec.where('style')}: characterisation data {d['_file']} for a cell of style {spec.style}")
    n1, n2 = len(d["index_1"]), len(d["index_2"])
    dt, pt = f"delay_template_{n1}x{n2}", f"energy_template_{n1}x{n2}"
    leak = d["leakage"]
    avg = sum(x["value"] for x in leak) / len(leak) if leak else 0.0
    o.append(f"    cell_leakage_power : {num(avg)};\n")
    o.append(_pg_pins())
    if "VREF" in d.get("pg_pins", []):
        o.append("    pg_pin (VREF) {\n      voltage_name : VREF;\n      pg_type : internal_power;\n    }\n")
    for x in leak:
        missing = [i for i in spec.inputs if i not in x["when"]]
        if missing:
            raise ViewError(f"{d['_file']}:0: {spec.name}: leakage state lacks inputs {' '.join(missing)}")
        o.append(f"    leakage_power () {{\n      when : \"{when_text(spec, x['when'])}\";\n"
                 f"      value : {num(x['value'])};\n      related_pg_pin : VDD;\n    }}\n")
    for p in spec.input_pins:
        if p not in d["pins"]:
            raise ViewError(f"{d['_file']}:0: {spec.name}: no capacitance for input {p}")
        c = d["pins"][p]
        o.append(f"    pin ({p}) {{\n      direction : input;\n"
                 f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n{_dsl_max_transition(d, d['index_1'][-1])}"
                 f"      capacitance : {num(c['capacitance'])};\n")
        for k in ("rise_capacitance", "fall_capacitance"):
            if k in c:
                o.append(f"      {k} : {num(c[k])};\n")
        o.append("    }\n")
    fn = to_text(spec.expr, "liberty")
    funcs = {spec.out_true: fn, **({spec.out_comp: f"!({fn})"} if spec.out_comp else {})}
    if "dsl" in d:
        o.insert(1, f"    /* arcs at VREF {num(d['dsl']['vref'])} V ({d['dsl']['vref_source']}); DSL pins: "
                    f"differential zero crossing, 20-80 % of the pair's swing "
                    f"({num(d['dsl']['pair_low'])} .. {num(d['dsl']['pair_high'])} V) */\n")
    known = set(spec.input_pins)
    for arc in d["arcs"]:
        if arc["pin"] not in funcs or arc["related_pin"] not in known:
            raise ViewError(f"{d['_file']}:0: {spec.name}: arc {arc['related_pin']}->{arc['pin']} "
                            f"does not match the cell's pins")
    for out in funcs:
        o.append(f"    pin ({out}) {{\n      direction : output;\n      function : \"{funcs[out]}\";\n"
                 f"      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
                 f"      max_capacitance : {num(d['index_2'][-1])};\n{_dsl_max_transition(d, dsl_top or d['index_1'][-1])}")
        for arc in [a for a in d["arcs"] if a["pin"] == out]:
            o.append(f"      timing () {{\n        related_pin : \"{arc['related_pin']}\";\n")
            if "when" in arc:   # one sensitising vector of the other inputs (views/arcs.py)
                o.append(f"        sdf_cond : \"{sdf_cond_text(spec, arc['when'])}\";\n")
            o.append(f"        timing_sense : {arc['timing_sense']};\n        timing_type : combinational;\n")
            if "when" in arc:
                o.append(f"        when : \"{when_text(spec, arc['when'])}\";\n")
            for t in TABLES:
                o.append(_table(t, dt, d["index_1"], d["index_2"], arc[t], "        "))
            o.append("      }\n")
        # internal power: the default arcs' (largest over the vectors), one group per related pin
        for arc in [a for a in d["arcs"] if a["pin"] == out and "when" not in a]:
            o.append(f"      internal_power () {{\n        related_pin : \"{arc['related_pin']}\";\n"
                     f"        related_pg_pin : VDD;\n")
            for t in POWER_TABLES:
                o.append(_table(t, pt, d["index_1"], d["index_2"], arc[t], "        "))
            o.append("      }\n")
        o.append("    }\n")
    o.append("  }\n")
    return "".join(o)


def library(corner: str, pairs: list) -> str:
    """Liberty text for one corner; pairs = [(CellSpec, chardata dict)], sorted by cell name."""
    logic = [d for _, d in pairs if not d.get("physical_only") and not d.get("untimed")]
    if not logic:
        raise ViewError(f"views/chardata/{corner}:0: ?: no characterised logic cell for corner {corner}")
    ref = logic[0]
    for d in logic[1:]:
        for k in ("conditions", "thresholds"):
            if d[k] != ref[k]:
                raise ViewError(f"{d['_file']}:0: {d['cell']}: {k} differ from {ref['_file']}")
    for _, d in pairs:
        if d["corner"] != corner:
            raise ViewError(f"{d['_file']}:0: {d['cell']}: corner '{d['corner']}' in a {corner} directory")
    c, t = ref["conditions"], ref["thresholds"]
    dims = sorted({(len(d["index_1"]), len(d["index_2"])) for d in logic})
    o = [f"/* imslice {corner}: written by views/liberty.py from views/chardata/{corner}; do not edit. */\n",
         "/* Arcs: one conditional timing group per sensitising vector of the other inputs (when, sdf_cond) and a\n"
         "   default group, no condition, whose every entry is the largest over the vectors. internal_power: the\n"
         "   event's energy from VDD over its settling window, less the static power and less C_load VDD^2 for each\n"
         "   full-swing output that rises, shared equally by the cell's outputs (the outputs' entries sum to the\n"
         "   event); a negative event's deficit is carried by the other event of the same input cycle, so no entry\n"
         "   is negative; the largest over the vectors. Method: views/arcs.py. Full-swing cells (DCVS, dcvs_buf,\n"
         "   cmos2dcvs, diff2cmos): every edge from rest (the cell's DC state at the vector), an ideal ramp on the\n"
         "   input (and its complement), the index_2 load lumped on each output (views/characterise.py). */\n",
         f"library ({LIB_PREFIX}_{corner}) {{\n",
         "  technology (cmos);\n  delay_model : table_lookup;\n",
         '  time_unit : "1ns";\n  voltage_unit : "1V";\n  current_unit : "1mA";\n',
         '  pulling_resistance_unit : "1kohm";\n  leakage_power_unit : "1nW";\n',
         "  capacitive_load_unit (1, pf);\n",
         f"  input_threshold_pct_rise : {num(t['input'])};\n  input_threshold_pct_fall : {num(t['input'])};\n",
         f"  output_threshold_pct_rise : {num(t['output'])};\n  output_threshold_pct_fall : {num(t['output'])};\n",
         f"  slew_lower_threshold_pct_rise : {num(t['slew_lower'])};\n  slew_lower_threshold_pct_fall : {num(t['slew_lower'])};\n",
         f"  slew_upper_threshold_pct_rise : {num(t['slew_upper'])};\n  slew_upper_threshold_pct_fall : {num(t['slew_upper'])};\n",
         "  slew_derate_from_library : 1;\n",
         "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n",
         "  default_inout_pin_cap : 0;\n  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n",
         "  default_leakage_power_density : 0;\n",
         f"  default_max_transition : {num(max(d['index_1'][-1] for d in logic if 'dsl' not in d))};\n",
         "  nom_process : 1;\n",
         f"  nom_temperature : {num(c['temperature'])};\n  nom_voltage : {num(c['voltage'])};\n",
         f"  voltage_map (VDD, {num(c['voltage'])});\n  voltage_map (VSS, 0);\n",
         f"  operating_conditions ({corner}) {{\n    process : 1;\n"
         f"    temperature : {num(c['temperature'])};\n    voltage : {num(c['voltage'])};\n  }}\n",
         f"  default_operating_conditions : {corner};\n"]
    vrefs = sorted({d["dsl"]["vref"] for _, d in pairs if "dsl" in d})
    if len(vrefs) > 1:
        raise ViewError(f"views/chardata/{corner}:0: ?: DSL arcs at different Vref {vrefs}")
    if vrefs:   # the DSL cells' arcs hold at this one Vref; the DSL datasheet covers the others
        o.insert(1, f"/* DSL cells (dsl_*, dsl_load, cmos2diff): arcs at the library's nominal VREF = {num(vrefs[0])} V, "
                    f"the level of vref_bias at this corner; other Vref: reports/dsl_datasheet.md. On DSL pins a "
                    f"delay runs between differential zero crossings and a transition is 20-80 % of the pair's "
                    f"differential swing (views/dsl_arcs.py). DSL pin capacitance: the charge through the pin "
                    f"from cmos2diff alone, X up from rest and down one DSL window later, the cell's "
                    f"outputs at the largest table load, largest over the states (views/untimed_char.py). */\n")
        o.append(f"  voltage_map (VREF, {num(vrefs[0])});\n")
    for n1, n2 in dims:
        for tmpl, v1 in ((f"delay_template_{n1}x{n2}", "input_net_transition"),
                         (f"energy_template_{n1}x{n2}", "input_transition_time")):
            kind = "lu_table_template" if tmpl.startswith("delay") else "power_lut_template"
            o.append(f"  {kind} ({tmpl}) {{\n    variable_1 : {v1};\n"
                     f"    variable_2 : total_output_net_capacitance;\n"
                     f'    index_1 ("' + ", ".join(str(k + 1) for k in range(n1)) + '");\n'
                     f'    index_2 ("' + ", ".join(str(k + 1) for k in range(n2)) + '");\n  }\n')
    dsl_top = dsl_slew_top(pairs)
    for spec, d in sorted(pairs, key=lambda p: p[0].name):
        o.append(cell_liberty(spec, d, dsl_top))
    o.append("}\n")
    return "".join(o)


def gather(cells_dir, chardata_dir, corner) -> list:
    """(CellSpec, chardata) for every data file of `corner`; each must have a cell description."""
    specs = {}
    for f in sorted(Path(cells_dir).glob("*.cell")):
        s = read_cell(f)
        specs[s.name] = s
    pairs = []
    for f in sorted((Path(chardata_dir) / corner).glob("*.json")):
        d = load_chardata(f)
        if d["cell"] not in specs:
            raise ViewError(f"{f}:0: {d['cell']}: no cell description {d['cell']} in {cells_dir}")
        if f.stem != d["cell"]:
            raise ViewError(f"{f}:0: {d['cell']}: file name does not match the cell name")
        pairs.append((specs[d["cell"]], d))
    return pairs


# ------------------------------------------------------------------ comparison
def when_of(group):
    """A timing group's `when` as {input: 0/1} (the X_N terms are the complements, skipped), or None."""
    w = group.attr("when")
    if w is None:
        return None
    out = {}
    for term in w.replace("(", "").replace(")", "").replace("*", "&").split("&"):
        term = term.strip()
        name = term.lstrip("!")
        if name and not name.endswith("_N"):
            out[name] = 0 if term.startswith("!") else 1
    return out


def compare_liberty(lib, chardata, rel_tol: float = 0.0, abs_tol: float = 1e-9) -> list:
    """Differences between a Liberty file (path or text) and characterisation data (a list of
    chardata dicts or JSON paths). Every table value, pin capacitance, leakage value and area
    is compared: |lib - data| <= max(rel_tol * |data|, abs_tol). Returns [] when they agree.
    The re-simulation check passes its own data and tolerance (e.g. rel_tol=0.10)."""
    text = Path(lib).read_text() if isinstance(lib, Path) or (isinstance(lib, str) and "\n" not in lib
                                                              and Path(lib).is_file()) else lib
    root = libparse.parse(text)
    cells = {g.args[0]: g for g in root.sub("cell")}
    diffs = []

    def close(a, b):
        return abs(a - b) <= max(rel_tol * abs(b), abs_tol)

    for d in chardata:
        if not isinstance(d, dict):
            d = load_chardata(d)
        name = d["cell"]
        cg = cells.get(name)
        if cg is None:
            diffs.append(f"{name}: no cell in the Liberty")
            continue
        if not close(float(cg.attr("area", "nan")), d["area"]):
            diffs.append(f"{name}: area {cg.attr('area')} vs {d['area']}")
        if d.get("physical_only") or (d.get("untimed") and "pins" not in d):
            continue
        for p, caps in d["pins"].items():
            pg = cg.sub("pin", p)
            if not pg:
                diffs.append(f"{name}: pin {p} missing")
                continue
            for k, v in caps.items():
                got = pg[0].attr(k)
                if got is None or not close(float(got), v):
                    diffs.append(f"{name}: pin {p} {k} {got} vs {v}")
        leaks = [float(g.attr("value")) for g in cg.sub("leakage_power")]
        want = [x["value"] for x in d["leakage"] if x["when"] or not d.get("untimed")]
        if d.get("untimed") and d["leakage"]:
            avg = sum(x["value"] for x in d["leakage"]) / len(d["leakage"])
            if not close(float(cg.attr("cell_leakage_power", "nan")), avg):
                diffs.append(f"{name}: cell_leakage_power {cg.attr('cell_leakage_power')} vs {avg}")
        if len(leaks) != len(want) or not all(close(a, b) for a, b in zip(leaks, want)):
            diffs.append(f"{name}: leakage {leaks} vs {want}")
        for arc in d.get("arcs", []):
            pg = cg.sub("pin", arc["pin"])
            cond = arc.get("when")
            tag = f"{name}: {arc['related_pin']}->{arc['pin']}" + (f" when {cond}" if cond is not None else "")
            tg = [g for g in (pg[0].sub("timing") if pg else [])
                  if g.attr("related_pin") == arc["related_pin"] and when_of(g) == cond]
            ig = [g for g in (pg[0].sub("internal_power") if pg else []) if g.attr("related_pin") == arc["related_pin"]
                  and when_of(g) is None]
            if len(tg) != 1 or len(ig) != 1:
                diffs.append(f"{tag}: arc missing or duplicated")
                continue
            if tg[0].attr("timing_sense") != arc["timing_sense"]:
                diffs.append(f"{tag}: timing_sense {tg[0].attr('timing_sense')} vs {arc['timing_sense']}")
            # a conditional arc's internal power is not written (the default arc's, the largest, is)
            for t in TABLES + (POWER_TABLES if cond is None else ()):
                grp = (tg if t in TABLES else ig)[0].sub(t)
                if len(grp) != 1:
                    diffs.append(f"{tag}: {t} missing")
                    continue
                g = grp[0]
                i1, i2 = libparse.floats(g.attr("index_1"))[0], libparse.floats(g.attr("index_2"))[0]
                if not (len(i1) == len(d["index_1"]) and all(close(a, b) for a, b in zip(i1, d["index_1"]))
                        and len(i2) == len(d["index_2"]) and all(close(a, b) for a, b in zip(i2, d["index_2"]))):
                    diffs.append(f"{tag}: {t} index differs")
                vals = libparse.floats(g.attr("values"))
                for r, (row, wrow) in enumerate(zip(vals, arc[t])):
                    for c, (a, b) in enumerate(zip(row, wrow)):
                        if not close(a, b):
                            diffs.append(f"{tag}: {t}[{r}][{c}] = {a:g} in the Liberty, {b:g} in the data")
                if len(vals) != len(arc[t]) or any(len(x) != len(y) for x, y in zip(vals, arc[t])):
                    diffs.append(f"{tag}: {t} table shape differs")
    return diffs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--chardata", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        Path(a.out).write_text(library(a.corner, gather(a.cells, a.chardata, a.corner)))
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
