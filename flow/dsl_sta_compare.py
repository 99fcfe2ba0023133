"""DSL datapath: OpenSTA's arrival on the DSL arcs beside the extracted block's simulation, per vector.

    python flow/dsl_sta_compare.py [--out build/block/block_dsl4] [--report reports/dsl_sta.md]

Needs a finished `make block NETLIST=tests/cases/block_dsl4.v` (routed netlist, SPEF, the post-layout
simulation logs). This is a bench of the Liberty arcs against the simulation, not the block's sign-off
(which flow/block.py sets up from the timing spec, tech/timing.tech): zero input delay so that the arrival is
the path's delay from the input edge, as the simulation measures it. For every vector of tests/cases/block_dsl4.vec that toggles one input: the output's last
VDD/2 crossing after the input edge in the Magic-extracted block (flow/block_sim.py's c<k> measurement),
and OpenSTA's arrival from that input to y for the same output edge (-rise_to / -fall_to, the block's SPEF,
its Liberty at the corner). Ratio STA / simulation: below 1, STA is optimistic for that vector.
"""
from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "flow"))
import block_sim  # noqa: E402

STA = shutil.which("sta") or "/usr/local/bin/sta"
VEC = REPO / "tests/cases/block_dsl4.vec"
TOP = "block_dsl4"


def sta_arrival(out, lib, src, edge):
    tcl = out / f"dslcmp_{src}_{edge}.tcl"
    spef = out / f"{TOP}.spef"
    tcl.write_text(f"read_liberty {lib}\nread_verilog {out / (TOP + '.routed.v')}\nlink_design {TOP}\n"
                   + (f"read_spef {spef}\n" if spef.is_file() else "")
                   + "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [all_inputs]\n"
                   "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
                   f"set_load 0.005 [all_outputs]\nreport_checks -from [get_ports {src}] -{edge}_to [get_ports y] "
                   "-path_delay max -digits 3\nexit\n")
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    m = re.search(r"^\s*(\S+)\s+data arrival time", p.stdout, re.M)
    return float(m.group(1)) if m else None


def compare(out, corners=("typ", "slow")):
    res = json.loads((out / "result.json").read_text())
    ports = [(p, "input") for p in "abcde"] + [("y", "output")]
    period, ins, outs, rows = block_sim.read_vectors(VEC, ports)
    names = [n for n, _ in ins]
    table = []
    for c in corners:
        log = (out / "sim" / c / f"sim_{c}.log").read_text()
        lib = out / "views" / f"imslice_{c}.lib"   # --views build
        if not lib.is_file():
            lib = REPO / res.get("views", "views/lib") / f"imslice_{c}.lib"
        cache = {}
        for k in range(1, len(rows)):
            changed = [n for n, a, b in zip(names, rows[k - 1][0], rows[k][0]) if a != b]
            m = re.search(rf"^c{k}_p_y\s*=\s*([-+0-9.eE]+)", log, re.M)
            if len(changed) != 1 or not m:
                continue
            sim = float(m.group(1)) * 1e9 - k * period
            edge = "rise" if rows[k][1][0] else "fall"
            key = (changed[0], edge)
            if key not in cache:
                cache[key] = sta_arrival(out, lib, *key)
            table.append({"corner": c, "vector": k, "input": changed[0], "y": edge, "sim_ns": round(sim, 3),
                          "sta_ns": cache[key]})
    return table, res


def report(table, res, path):
    L = ["# DSL datapath: STA on the DSL arcs against the extracted block", "",
         "Written by `python flow/dsl_sta_compare.py` after `make block NETLIST=tests/cases/block_dsl4.v`. "
         "Simulation: the Magic-extracted routed block (flow/block_sim.py, vref_bias making VREF in the block), "
         "last VDD/2 crossing of y after the vector's input edge (10 ns per vector). STA: OpenSTA from the toggled "
         "input to the same edge of y, the block's SPEF, DSL arcs at VREF = "
         + " / ".join(f"{c} {v:g}" for c, v in res.get("dsl_vref", {}).items()) + " V (views/dsl_arcs.py).", "",
         "| corner | vector | input | y | simulated (ns) | STA (ns) | STA / sim |", "|---|---|---|---|---|---|---|"]
    for r in table:
        ratio = f"{r['sta_ns'] / r['sim_ns']:.2f}" if r["sta_ns"] and r["sim_ns"] > 0 else "-"
        L.append(f"| {r['corner']} | {r['vector']} | {r['input']} | {r['y']} | {r['sim_ns']:.3f} | {r['sta_ns']} | {ratio} |")
    L += ["", "| corner | y edge | simulated min / max (ns) | STA max over inputs (ns) | STA / worst sim |",
          "|---|---|---|---|---|"]
    for c in sorted({r["corner"] for r in table}, key=["typ", "slow", "fast"].index):
        for e in ("rise", "fall"):
            rs = [r for r in table if r["corner"] == c and r["y"] == e]
            if rs:
                lo, hi = min(r["sim_ns"] for r in rs), max(r["sim_ns"] for r in rs)
                st = max(r["sta_ns"] or 0 for r in rs)
                L.append(f"| {c} | {e} | {lo:.3f} / {hi:.3f} | {st:.3f} | {st / hi:.2f} |")
    ratios = [r["sta_ns"] / r["sim_ns"] for r in table if r["sta_ns"]]
    L += ["", f"Reading: STA / sim runs from {min(ratios):.2f} to {max(ratios):.2f} over the rows"
          + (" (never below 1: no vector is slower than STA says). " if min(ratios) >= 1 else
             " (below 1 the Liberty is optimistic for that vector's history). ")
          + "The DSL Liberty comes from a real open-drain driver on every DSL pair (views/dsl_arcs.py) and its DSL "
          "pin capacitance is the pin charge from the reference driver (cmos2diff), X up from rest and down one DSL "
          "window later, at the tables' largest load (views/untimed_char.py), which STA adds on top of tables "
          "that already hold one DSL load: pessimistic. Where y rises it is more so: the XOR arcs are "
          "non_unate, so STA takes the worse of both input edges at every stage, while a vector exercises one. "
          "The same input and edge gives different simulated delays in different vectors: a DSL pair's "
          "cascode-charged nodes keep creeping for many ns after an edge (reports/dsl_datasheet.md), so with "
          "10 ns per vector a gate's delay depends on the states before. At slow, vref_bias's 0.738 V is also "
          "below the 0.79 V from which the datasheet says dsl_xor2_x1 keeps 80 % of its swing toggling at 100 MHz.", ""]
    path.write_text("\n".join(L))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", type=Path, default=REPO / "build/block" / TOP)
    ap.add_argument("--report", type=Path, default=REPO / "reports/dsl_sta.md")
    a = ap.parse_args(argv)
    if not (a.out / "result.json").is_file():
        print(f"error: {a.out}/result.json missing: run `make block NETLIST=tests/cases/block_dsl4.v` first",
              file=sys.stderr)
        return 2
    table, res = compare(a.out)
    report(table, res, a.report)
    print(f"[dsl-sta] wrote {a.report} ({len(table)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
