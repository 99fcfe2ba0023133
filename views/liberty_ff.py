"""Liberty of the flip-flops (cells/seq/*.cell) from views/chardata_ff/<corner>/<cell>.json.

    python -m views.liberty_ff --corner typ --out views/lib/imslice_ff_typ.lib

A separate library from imslice_<corner>.lib. Each cell's numbers come from what its chardata JSON
says (`netlist`): the Magic-extracted (C) layout for every laid-out flip-flop, whose area is the
layout's; a flip-flop with no layout is characterised from its schematic, area 0 and a comment
saying so. Each cell has an ff (IQ, IQN) group whose
next_state is the cell's `function` (Q read as IQ), clocked_on CLK, clear "!RESET_B" / preset
"!SET_B" (clear wins: clear_preset_var1 L, clear_preset_var2 H). Data pins X and X_N carry the same
setup/hold tables (the pair switches together). SE has no constraint table (not characterised).
CLK carries min_pulse_width_high: Q is driven only while CLK is high.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from views.liberty import num  # noqa: E402
from characterisation.ffbench import worst_edge  # noqa: E402
from characterisation.ffcheck import cell_keys  # noqa: E402

CELLS = ["dff_r", "dff_s", "dff_rs", "edff", "sdff", "sdff_rs"]
# typ and slow hold every flip-flop (a cell with no layout from its schematic); fast (the corner
# flow/block.py's STA also times) holds the laid-out flip-flops only, each Magic-extracted
FAST_ONLY_LAID_OUT = True


def cells_for(corner: str) -> list[str]:
    if corner == "fast" and FAST_ONLY_LAID_OUT:
        return [c for c in CELLS if keys(c).get("engine") == ["v2"]]
    return CELLS


def keys(cell: str) -> dict:
    """The flip-flop's description, read by the one Python reader of cells/seq (ffcheck.cell_keys)."""
    return cell_keys(ROOT / "cells/seq" / f"{cell}.cell")


def lib_function(expr: str) -> str:
    """Cell function (! & | ^, pins and Q) -> Liberty (! * + ^, IQ for Q)."""
    e = re.sub(r"\bQ\b", "IQ", expr)
    return e.replace("&", "*").replace("|", "+")


def table(name: str, tmpl: str, idx1, idx2, vals, ind: str) -> str:
    rows = ", \\\n".join(f'{ind}    "' + ", ".join(num(v) for v in r) + '"' for r in vals)
    return (f"{ind}{name} ({tmpl}) {{\n{ind}  index_1 (\"{', '.join(num(x) for x in idx1)}\");\n"
            f"{ind}  index_2 (\"{', '.join(num(x) for x in idx2)}\");\n{ind}  values ( \\\n{rows});\n{ind}}}\n")


def check_table(cell, what, vals):
    flat = [v for r in vals for v in (r if isinstance(r, list) else [r])]
    if any(v is None for v in flat):
        raise SystemExit(f"views/chardata_ff: {cell}: {what} has a missing entry (measurement failed)")


def cell_text(cell: str, d: dict) -> str:
    k = keys(cell)
    inputs = k["inputs"]
    reset = k.get("reset", [None])[0]
    setp = k.get("set", [None])[0]
    fn = lib_function("".join(k["function"]))
    sl, ld = d["index_slew_ns"], d["index_load_pf"]
    clk1 = [d["clk_slew_ns"]]
    I = "    "
    area = d.get("area_um2")
    area_line = (f"{I}area : {num(area)}; /* {d['netlist']} */\n" if area else
                 f"{I}area : 0; /* no layout yet: schematic characterisation ({d['netlist']}) */\n")
    o = [f"  cell ({cell}) {{\n", area_line,
         f"{I}dont_touch : true;\n",
         f"{I}pg_pin (VDD) {{\n{I}  voltage_name : VDD;\n{I}  pg_type : primary_power;\n{I}}}\n",
         f"{I}pg_pin (VSS) {{\n{I}  voltage_name : VSS;\n{I}  pg_type : primary_ground;\n{I}}}\n"]
    leak = d.get("leakage_nw", {})
    if leak:
        o.append(f"{I}cell_leakage_power : {num(sum(leak.values()) / len(leak))};\n")
    o.append(f"{I}ff (IQ, IQN) {{\n{I}  next_state : \"{fn}\";\n{I}  clocked_on : \"CLK\";\n")
    if reset:
        o.append(f"{I}  clear : \"!{reset}\";\n")
    if setp:
        o.append(f"{I}  preset : \"!{setp}\";\n")
    if reset and setp:
        o.append(f"{I}  clear_preset_var1 : L;\n{I}  clear_preset_var2 : H;\n")
    o.append(f"{I}}}\n")
    caps = d["caps_pf"]

    def inpin(p, body=""):
        return (f"{I}pin ({p}) {{\n{I}  direction : input;\n{I}  related_power_pin : VDD;\n{I}  related_ground_pin : VSS;\n"
                f"{I}  capacitance : {num(caps[p])};\n" + body + f"{I}}}\n")

    for p in inputs:
        body = ""
        cons = d["constraints"].get(p)
        if cons:
            for kind in ("setup", "hold"):
                r, f = cons[f"{kind}/rise"], cons[f"{kind}/fall"]
                check_table(cell, f"{p} {kind}", [r, f])
                body += (f"{I}  timing () {{\n{I}    related_pin : \"CLK\";\n{I}    timing_type : {kind}_rising;\n"
                         + table("rise_constraint", "constraint_template_2x1", sl, clk1, [[x] for x in r], I + "    ")
                         + table("fall_constraint", "constraint_template_2x1", sl, clk1, [[x] for x in f], I + "    ")
                         + f"{I}  }}\n")
        o.append(inpin(p, body))
        o.append(inpin(p + "_N", body))
    clk_body = f"{I}  clock : true;\n"
    mh = d["constraints"].get("CLK", {})
    if mh:   # the SR latch drives Q only while CLK is high
        check_table(cell, "CLK min_pulse_width_high", [[mh["min_high/rise"], mh["min_high/fall"]]])
        clk_body += f"{I}  min_pulse_width_high : {num(worst_edge(mh['min_high/rise'], mh['min_high/fall']))};\n"
    o.append(inpin("CLK", clk_body))
    for p in (reset, setp):
        if not p:
            continue
        c = d["constraints"][p]
        check_table(cell, f"{p} recovery/removal", [[c["recovery"], c["removal"]]])
        body = ""
        for kind in ("recovery", "removal"):
            body += (f"{I}  timing () {{\n{I}    related_pin : \"CLK\";\n{I}    timing_type : {kind}_rising;\n"
                     + table("rise_constraint", "constraint_template_1x1", [sl[0]], clk1, [[c[kind]]], I + "    ")
                     + f"{I}  }}\n")
        o.append(inpin(p, body))
    for out, fnc in (("Q", "IQ"), ("Q_N", "IQN")):
        body = (f"{I}  direction : output;\n{I}  function : \"{fnc}\";\n{I}  related_power_pin : VDD;\n{I}  related_ground_pin : VSS;\n"
                f"{I}  max_capacitance : {num(ld[-1])};\n")   # the tables' largest load: STA flags a net past it
        arcs = [("CLK", "rising_edge", "non_unate")]
        if reset:
            arcs.append((reset, "clear" if out == "Q" else "preset", "positive_unate" if out == "Q" else "negative_unate"))
        if setp:
            arcs.append((setp, "preset" if out == "Q" else "clear", "negative_unate" if out == "Q" else "positive_unate"))
        for rel, ttype, sense in arcs:
            a = d["arcs"][rel]
            body += f"{I}  timing () {{\n{I}    related_pin : \"{rel}\";\n{I}    timing_type : {ttype};\n{I}    timing_sense : {sense};\n"
            for edge in ("rise", "fall"):
                key = f"{out}/{edge}"
                if key not in a:
                    continue
                check_table(cell, f"{rel}->{key}", a[key]["delay"])
                check_table(cell, f"{rel}->{key} transition", a[key]["transition"])
                body += table(f"cell_{edge}", "delay_template_2x3", sl, ld, a[key]["delay"], I + "    ")
                body += table(f"{edge}_transition", "delay_template_2x3", sl, ld, a[key]["transition"], I + "    ")
            body += f"{I}  }}\n"
        o.append(f"{I}pin ({out}) {{\n" + body + f"{I}}}\n")
    o.append("  }\n")
    return "".join(o)


def write(corner: str, chardata: Path, cells: list[str]) -> str:
    ds = {c: json.loads((chardata / corner / f"{c}.json").read_text()) for c in cells}
    c0 = next(iter(ds.values()))["conditions"]
    head = f"""/* imslice flip-flops {corner}: written by views/liberty_ff.py from views/chardata_ff/{corner}; do not edit.
   ngspice on the Magic-extracted (C) layouts; a cell without a layout is characterised from its
   schematic and says so in its area comment. */
library (imslice_ff_{corner}) {{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 0.32;
  nom_process : 1;
  nom_temperature : {num(c0['temperature'])};
  nom_voltage : {num(c0['voltage'])};
  voltage_map (VDD, {num(c0['voltage'])});
  voltage_map (VSS, 0);
  operating_conditions ({corner}) {{
    process : 1;
    temperature : {num(c0['temperature'])};
    voltage : {num(c0['voltage'])};
  }}
  default_operating_conditions : {corner};
  lu_table_template (delay_template_2x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }}
  lu_table_template (constraint_template_2x1) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1");
  }}
  lu_table_template (constraint_template_1x1) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1");
    index_2 ("1");
  }}
"""
    return head + "".join(cell_text(c, ds[c]) for c in cells) + "}\n"


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--chardata", default=str(ROOT / "views/chardata_ff"))
    ap.add_argument("--cells", default=None, help="default: cells_for(corner)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    cells = a.cells.split(",") if a.cells else cells_for(a.corner)
    Path(a.out).write_text(write(a.corner, Path(a.chardata), cells))
    print(f"[liberty_ff] wrote {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
