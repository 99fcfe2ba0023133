"""Verilog models of the flip-flops (cells/seq/*.cell) with specify blocks, from the typ Liberty data.

    python -m views.verilog_ff --out views/lib/imslice_ff.v

Behaviour: Q loads the cell's `function` (Q = the present state) on the rising CLK edge; active-low
RESET_B / SET_B act at once (reset wins); a data pair that is not complementary (X_N !== ~X) loads x.
specify: CLK -> Q / Q_N and RESET_B / SET_B -> Q / Q_N delays (typ, 18.6 ps input slew, 10 fF),
$setup / $hold of every characterised data pin (and its _N), $recovery / $removal of RESET_B / SET_B,
$width of the CLK high pulse.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation.ffbench import worst_edge  # noqa: E402
from views.liberty_ff import CELLS, keys  # noqa: E402

LOAD_INDEX = 1   # 10 fF column of the delay tables


def v(x: float | None) -> str:
    return "0.000" if x is None else f"{max(x, 0.0):.3f}"


def vc(x: float | None) -> str:
    """Constraint value (ns); negative constraints are allowed in $setup/$hold only as 0 in Icarus."""
    return "0.000" if x is None else f"{max(x, 0.0):.3f}"


def module(cell: str, d: dict | None) -> str:
    k = keys(cell)
    ins = k["inputs"]
    reset = k.get("reset", [None])[0]
    setp = k.get("set", [None])[0]
    fn = re.sub(r"\bQ\b", "Q", "".join(k["function"])).replace("!", "~")
    pins = [x for p in ins for x in (p, p + "_N")] + ["CLK"] + [p for p in (reset, setp) if p] + ["Q", "Q_N"]
    o = [f"// {cell}: flip-flop (cells/seq/{cell}.cell), next state {''.join(k['function'])}; written by views/verilog_ff.py\n",
         f"module {cell} ({', '.join(pins)});\n",
         f"  input {', '.join(p for p in pins if p not in ('Q', 'Q_N'))};\n",
         "  output reg Q;\n  output Q_N;\n  assign Q_N = ~Q;\n",
         f"  wire pairs_ok = {' & '.join(f'({p}_N === ~{p})' for p in ins)};\n",
         f"  wire next_q = {fn};\n"]
    sens = ["posedge CLK"] + ([f"negedge {reset}"] if reset else []) + ([f"negedge {setp}"] if setp else [])
    o.append(f"  always @({' or '.join(sens)})\n")
    first = True
    for p, val in ((reset, "1'b0"), (setp, "1'b1")):
        if p:
            o.append(f"    {'if' if first else 'else if'} (!{p}) Q <= {val};\n")
            first = False
    o.append(f"    {'' if first else 'else '}Q <= pairs_ok ? next_q : 1'bx;\n")
    if d:
        a = d["arcs"]
        sp = ["  specify\n"]
        c = a["CLK"]
        sp.append(f"    (posedge CLK => (Q +: next_q)) = ({v(c['Q/rise']['delay'][0][LOAD_INDEX])}, {v(c['Q/fall']['delay'][0][LOAD_INDEX])});\n")
        sp.append(f"    (posedge CLK => (Q_N -: next_q)) = ({v(c['Q_N/rise']['delay'][0][LOAD_INDEX])}, {v(c['Q_N/fall']['delay'][0][LOAD_INDEX])});\n")
        for p in (reset, setp):
            if not p:
                continue
            ar = a[p]
            qe, qne = ("fall", "rise") if p == reset else ("rise", "fall")
            qv = "1'b0" if p == reset else "1'b1"
            dq = ar[f"Q/{qe}"]["delay"][0][LOAD_INDEX]
            dqn = ar[f"Q_N/{qne}"]["delay"][0][LOAD_INDEX]
            sp.append(f"    (negedge {p} => (Q +: {qv})) = ({v(dq)}, {v(dq)});\n")
            sp.append(f"    (negedge {p} => (Q_N -: {qv})) = ({v(dqn)}, {v(dqn)});\n")
            cons = d["constraints"][p]
            sp.append(f"    $recovery(posedge {p}, posedge CLK, {vc(cons['recovery'])});\n")
            sp.append(f"    $removal(posedge {p}, posedge CLK, {vc(cons['removal'])});\n")
        mh = d["constraints"].get("CLK")
        if mh:
            sp.append(f"    $width(posedge CLK, {vc(worst_edge(mh['min_high/rise'], mh['min_high/fall']))});\n")
        for p in ins:
            cons = d["constraints"].get(p)
            if not cons:
                continue
            su = worst_edge(cons["setup/rise"][0], cons["setup/fall"][0])
            ho = worst_edge(cons["hold/rise"][0], cons["hold/fall"][0])
            for q in (p, p + "_N"):
                sp.append(f"    $setup({q}, posedge CLK, {vc(su)});\n    $hold(posedge CLK, {q}, {vc(ho)});\n")
        sp.append("  endspecify\n")
        o += sp
    o.append("endmodule\n\n")
    return "".join(o)


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--chardata", default=str(ROOT / "views/chardata_ff"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    text = "// imslice flip-flops: behavioural models with specify (typ numbers). Do not edit.\n`timescale 1ns/1ps\n\n"
    for c in CELLS:
        p = Path(a.chardata) / "typ" / f"{c}.json"
        text += module(c, json.loads(p.read_text()) if p.exists() else None)
    Path(a.out).write_text(text)
    print(f"[verilog_ff] wrote {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
