"""Behavioural Verilog with specify blocks, from the cell descriptions (cells/*.cell).

Model of a differential cell (documented choice): Y = f(true inputs), Y_N = !f (dcvs, dsl;
cmos2diff: Y = A, Y_N = !A from the single-ended A; diff2cmos: Y = A from the pair A/A_N). The complement
inputs are checked, not used for the function: when any pair X/X_N is not complementary (equal,
X or Z) both outputs go to X, so a testbench that drives a pair inconsistently sees it at once.
Specify paths run from every input pin (X and X_N) to both outputs; delays (rise, fall) are the
centre entry of the typ Liberty tables (views/chardata/typ) when data exists, otherwise unit
delays of 0.1 ns (marked as such in the file). Where the Liberty has conditional arcs (one per
sensitising vector of the other inputs), each is an `if (...)` path whose condition is the arc's
sdf_cond, and the worst-case default arc is the `ifnone` path. Physical cells (tap, fill, end caps) get empty
modules so a netlist that instantiates them elaborates. Analog cells with no logic function
(dsl_load, vref_bias) get their ports only, outputs undriven, and say so in the file.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from views.arcs import sdf_cond_text  # noqa: E402
from views.cellspec import CellSpec, ViewError, find_cells, read_cell, to_text  # noqa: E402

UNIT_DELAY = 0.1


def _centre(tab):
    return tab[len(tab) // 2][len(tab[0]) // 2]


def module(spec: CellSpec, chardata: dict | None = None) -> str:
    if spec.is_physical:
        return f"// {spec.name}: physical cell ({spec.style}), no logic\nmodule {spec.name} ();\nendmodule\n"
    if not spec.expr:
        ports = spec.inputs + spec.outputs
        return (f"// {spec.name}: style {spec.style} has no behavioural model yet (outputs undriven)\n"
                f"module {spec.name} ({', '.join(ports)});\n"
                + (f"  input {', '.join(spec.inputs)};\n" if spec.inputs else "")
                + (f"  output {', '.join(spec.outputs)};\n" if spec.outputs else "") + "endmodule\n")
    ins = spec.input_pins
    yt, yc = spec.out_true, spec.out_comp
    outs = [yt] + ([yc] if yc else [])
    ports = ", ".join(ins + outs)
    fn = to_text(spec.expr, "verilog")
    delays, cond = {}, {}
    if chardata:
        for arc in chardata.get("arcs", []):
            rf = (_centre(arc["cell_rise"]), _centre(arc["cell_fall"]))
            if "when" in arc:   # one sensitising vector: `if (...)`, the condition of the Liberty's sdf_cond
                cond.setdefault((arc["related_pin"], arc["pin"]), []).append((sdf_cond_text(spec, arc["when"]), rf))
            else:               # the default arc, the worst over the vectors: unconditional, or `ifnone`
                delays[(arc["related_pin"], arc["pin"])] = rf
        src = f"centre entry of the {chardata.get('corner', 'typ')} Liberty tables"
    else:
        src = f"unit delays ({UNIT_DELAY} ns): no characterisation data"
    what = f"{yt} = {spec.function or fn}" + (f", {yc} = its complement" if yc else "")
    o = [f"// {spec.name} ({spec.style}): {what}; delays: {src}\n",
         f"module {spec.name} ({ports});\n",
         f"  input {', '.join(ins)};\n", f"  output {', '.join(outs)};\n",
         f"  wire f = {fn};\n"]
    if spec.single_ended_inputs:
        o.append("  wire pairs_ok = 1'b1;  // single-ended inputs\n")
    else:
        ok = " & ".join(f"({x} ^ {x}_N)" for x in spec.inputs)
        o.append(f"  wire pairs_ok = {ok};  // every X/X_N pair complementary\n")
    o.append(f"  assign {yt} = (pairs_ok === 1'b1) ? f : 1'bx;\n")
    if yc:
        o.append(f"  assign {yc} = (pairs_ok === 1'b1) ? ~f : 1'bx;\n")
    o.append("  specify\n")
    for out in outs:
        for p in ins:
            for c, (r, f) in cond.get((p, out), []):
                o.append(f"    if ({c}) ({p} => {out}) = ({r:.4g}, {f:.4g});\n")
            r, f = delays.get((p, out), (UNIT_DELAY, UNIT_DELAY))
            o.append(f"    {'ifnone ' if (p, out) in cond else ''}({p} => {out}) = ({r:.4g}, {f:.4g});\n")
    o.append("  endspecify\nendmodule\n")
    return "".join(o)


def library(specs: list, chardata_dir=None, corner: str = "typ") -> str:
    o = ["// imslice behavioural models: written by views/verilog.py from cells/*.cell; do not edit.\n",
         "`timescale 1ns/1ps\n\n"]
    for spec in sorted(specs, key=lambda s: s.name):
        d = None
        if chardata_dir:
            f = Path(chardata_dir) / corner / f"{spec.name}.json"
            if f.is_file():
                d = json.loads(f.read_text())
        o.append("`celldefine\n" + module(spec, d) + "`endcelldefine\n\n")
    return "".join(o)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", required=True, help="directory of *.cell")
    ap.add_argument("--chardata", help="views/chardata (typ delays)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        specs = [read_cell(f) for f in find_cells(a.cells)]
        Path(a.out).write_text(library(specs, a.chardata))
    except ViewError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
