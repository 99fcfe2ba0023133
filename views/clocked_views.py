"""Views of the clocked (precharged) DCVS cells: LEF (from the GDS) and Liberty (from ngspice).

    python -m views.clocked_views --cells build/clocked/cells --chardata views/chardata_clocked --out DIR
        [--only clk_xor2_x1 clk_maj3_x1]

Writes DIR/imslice.lef (the clocked cells and the tap/fill/end-cap cells), DIR/imslice_site.lef and
DIR/imslice_<corner>.lib, the names the OpenROAD block flow (flow/block.py --views DIR) reads.
The Liberty of a clocked cell (characterisation/clocked.py gives the numbers, one JSON per cell and
corner in --chardata) holds what a precharged cell needs to be timed:
  CLK   clock pin; min_pulse_width_low = precharge time (the fallen dynamic node back at 90 % VDD and
        the output below 10 %), min_pulse_width_high = evaluate time (CLK to the output at 90 %);
  Y/Y_N rising_edge arc from CLK: clock to output at evaluate (inputs set up before the edge);
        falling_edge arc from CLK: the reset to low at precharge;
        positive_unate arcs from every input pin: an input rising in evaluate to the output rising
        (domino inputs only rise in evaluate; the fall is the CLK arc);
  inputs setup_rising to CLK on footed cells (an input that is high through the precharge must fall
        this long before evaluate, else the wrong side discharges). Footless cells have no setup: their
        inputs must be low in precharge (driven by clocked cells), which the Liberty cannot express
        and the cell description states.
Tables: one input slew (the bench's 30 ps edge) by two output loads (cell_rise etc. over
total_output_net_capacitance).
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import spice  # noqa: E402
from views import build_views, lef  # noqa: E402
from views.cellspec import CellSpec, read_cell, to_text  # noqa: E402
from views.gdsshapes import read_shapes  # noqa: E402

CORNERS = ("typ", "slow", "fast")   # the three the block flow (flow/block.py) times
PHYSICAL = ("tap", "fill_1", "fill_2", "fill_4", "endcap_left", "endcap_right")


class ClockedSpec(CellSpec):
    """A clocked cell description: the CLK pin is an input besides the data pairs."""

    @property
    def input_pins(self):
        return [p for x in self.inputs for p in (x, x + "_N")] + ["CLK"]


def clocked_spec(path) -> ClockedSpec:
    s = read_cell(path)
    c = ClockedSpec(**{k: getattr(s, k) for k in ("file", "name", "style", "function", "inputs", "outputs",
                                                   "keys", "line_of", "expr")})
    return c


def n(x):
    return f"{x:.6g}"


def ns(x):
    return n(x * 1e9)


def table(kind, vals, ind):
    return f'{ind}{kind} (clk_load_2) {{\n{ind}  values ("' + ", ".join(ns(v) for v in vals) + f'");\n{ind}}}\n'


def header(corner):
    c = spice.CORNERS[corner]
    proc = {"typ": 1, "slow": 1.2, "fast": 0.8}[corner]
    return (f"/* imslice clocked {corner}: written by views/clocked_views.py from views/chardata_clocked/{corner}"
            f" (ngspice, characterisation/clocked.py); do not edit. */\n"
            f"library (imslice_clocked_{corner}) {{\n  technology (cmos);\n  delay_model : table_lookup;\n"
            '  time_unit : "1ns";\n  voltage_unit : "1V";\n  current_unit : "1mA";\n'
            '  pulling_resistance_unit : "1kohm";\n  leakage_power_unit : "1nW";\n  capacitive_load_unit (1, pf);\n'
            "  input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n"
            "  output_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n"
            "  slew_lower_threshold_pct_rise : 20;\n  slew_lower_threshold_pct_fall : 20;\n"
            "  slew_upper_threshold_pct_rise : 80;\n  slew_upper_threshold_pct_fall : 80;\n"
            "  slew_derate_from_library : 1;\n  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n"
            "  default_inout_pin_cap : 0;\n  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n"
            "  default_max_transition : 0.32;\n"
            f"  nom_process : {proc};\n  nom_temperature : {c.temp:g};\n  nom_voltage : {c.vdd:g};\n"
            f"  voltage_map (VDD, {c.vdd:g});\n  voltage_map (VSS, 0);\n"
            f"  operating_conditions ({corner}) {{\n    process : {proc};\n    temperature : {c.temp:g};\n"
            f"    voltage : {c.vdd:g};\n  }}\n  default_operating_conditions : {corner};\n")


def lut_template(loads_ff):
    return ("  lu_table_template (clk_load_2) {\n    variable_1 : total_output_net_capacitance;\n"
            '    index_1 ("' + ", ".join(n(x * 1e-3) for x in loads_ff) + '");\n  }\n')


PG = ("    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n"
      "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n")


def rails_of(spec: ClockedSpec, true_out: bool) -> list:
    """Input rails whose rise can make the output rise in evaluate: X when the output's function
    needs X = 1 for some vector, X_N when it needs X = 0 (Y follows f, Y_N follows !f)."""
    out = []
    for x in spec.inputs:
        for rail, val in ((x, 1), (x + "_N", 0)):
            for vec, _ in spec.truth_table():
                if vec[x] != val:
                    continue
                f1 = bool(spec.evaluate(vec)) == true_out
                f0 = bool(spec.evaluate(dict(vec, **{x: 1 - val}))) == true_out
                if f1 and not f0:
                    out.append(rail)
                    break
    return out


def cell_lib(spec: ClockedSpec, d: dict, area: float) -> str:
    o = [f"  cell ({spec.name}) {{\n", f"    area : {n(area)};\n", PG]
    clk = d["cap"]["CLK"]
    o.append(f"    pin (CLK) {{\n      direction : input;\n      clock : true;\n      related_power_pin : VDD;\n"
             f"      related_ground_pin : VSS;\n      capacitance : {n(clk * 1e12)};\n"
             f"      min_pulse_width_low : {ns(d['min_pulse_low'])};\n"
             f"      min_pulse_width_high : {ns(d['min_pulse_high'])};\n    }}\n")
    for p in [q for x in spec.inputs for q in (x, x + "_N")]:
        o.append(f"    pin ({p}) {{\n      direction : input;\n      related_power_pin : VDD;\n"
                 f"      related_ground_pin : VSS;\n      capacitance : {n(d['cap'][p] * 1e12)};\n")
        x = p[:-2] if p.endswith("_N") else p
        if x in d["setup"]:
            s = d["setup"][x]
            o.append('      timing () {\n        related_pin : "CLK";\n        timing_type : setup_rising;\n'
                     f'        rise_constraint (scalar) {{\n          values ("{ns(s)}");\n        }}\n'
                     f'        fall_constraint (scalar) {{\n          values ("{ns(s)}");\n        }}\n      }}\n')
        o.append("    }\n")
    for k, out in enumerate(spec.outputs):
        fn = to_text(spec.expr, "liberty")
        fn = fn if k == 0 else f"!({fn})"
        o.append(f"    pin ({out}) {{\n      direction : output;\n      related_power_pin : VDD;\n"
                 f"      related_ground_pin : VSS;\n      function : \"{fn}\";\n")
        o.append('      timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
                 + table("cell_rise", d["clk_rise"], "        ") + table("rise_transition", d["clk_rise_slew"], "        ")
                 + "      }\n")
        o.append('      timing () {\n        related_pin : "CLK";\n        timing_type : falling_edge;\n'
                 + table("cell_fall", d["clk_fall"], "        ") + table("fall_transition", d["clk_fall_slew"], "        ")
                 + "      }\n")
        for p in rails_of(spec, k == 0):
            o.append(f'      timing () {{\n        related_pin : "{p}";\n        timing_sense : positive_unate;\n'
                     + table("cell_rise", d["in_rise"], "        ") + table("rise_transition", d["in_rise_slew"], "        ")
                     + "      }\n")
        o.append("    }\n")
    o.append("  }\n")
    return "".join(o)


def physical_lib(name, area):
    return (f"  cell ({name}) {{\n    area : {n(area)};\n    is_physical_only : true;\n    dont_touch : true;\n"
            f"    dont_use : true;\n{PG}  }}\n")


def build(cells_dir, chardata, out, only=None):
    cells_dir, out = Path(cells_dir), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    specs = [clocked_spec(f) for f in sorted((REPO / "cells/clocked").glob("*.cell"))]
    if only:
        specs = [s for s in specs if s.name in only]
    macros, areas = [], {}
    phys = [read_cell(REPO / f"cells/{p}.cell") for p in PHYSICAL]
    for s in specs + phys:
        sh = read_shapes(cells_dir / f"{s.name}.gds", s.name)
        macros.append(build_views.lef_macro(s, cells_dir / f"{s.name}.gds", sh))   # antenna areas from the CDL
        areas[s.name] = sh.width * sh.dbu * sh.height * sh.dbu
    (out / "imslice.lef").write_text(lef.library_lef(macros))
    (out / "imslice_site.lef").write_text(lef.site_lef())
    for c in CORNERS:
        data = {s.name: json.loads((Path(chardata) / c / f"{s.name}.json").read_text()) for s in specs}
        loads = {tuple(d["loads_ff"]) for d in data.values()}
        if len(loads) != 1:
            raise ValueError(f"{chardata}/{c}: cells characterised at different loads {loads}")
        text = header(c) + lut_template(list(loads)[0])
        text += "".join(cell_lib(s, data[s.name], areas[s.name]) for s in specs)
        text += "".join(physical_lib(p.name, areas[p.name]) for p in phys) + "}\n"
        (out / f"imslice_{c}.lib").write_text(text)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=str(REPO / "build/clocked/cells"))
    ap.add_argument("--chardata", default=str(REPO / "views/chardata_clocked"))
    ap.add_argument("--out", default=str(REPO / "build/clocked/views"))
    ap.add_argument("--only", nargs="*")
    a = ap.parse_args(argv)
    build(a.cells, a.chardata, a.out, a.only)
    print(f"[clocked views] {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
