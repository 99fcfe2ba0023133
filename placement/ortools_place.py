"""OR-Tools CP-SAT fallback placement, used by layout/build_cells.py when z3 reports a budget hit.

Reads the netlist-stage CDL of one cell, orders the nMOS devices (same column model as the C++
placers: a gate takes a column, a contacted diffusion a column, a shared node touching only the two
abutting devices none, a break two) to minimise columns, never above the greedy bound; the pMOS latch
keeps the greedy order. Writes `nrow MN3:0 MN1:1 ...`, `prow ...`, `poffset 0` for
`imslice_cell --placement FILE`, which re-checks the result (place::check) before using it.
"""
import argparse
import sys
from pathlib import Path

from ortools.sat.python import cp_model


def read_cdl(path):
    pins, devs = [], []
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == ".SUBCKT":
            pins = w[2:]
        elif w[0].startswith("M"):
            devs.append({"name": w[0], "d": w[1], "g": w[2], "s": w[3], "pmos": "pmos" in w[5]})
    return pins, devs


def needs_contact(net, pins, devs):
    if net in ("VDD", "VSS") or net in pins:
        return True
    if any(d["g"] == net for d in devs):
        return True
    return sum((d["d"] == net) + (d["s"] == net) for d in devs) != 2


def place_row(row, pins, devs, bound, seconds):
    n = len(row)
    m = cp_model.CpModel()
    y = {(s, i, f): m.NewBoolVar(f"y{s}_{i}_{f}") for s in range(n) for i in range(n) for f in (0, 1)}
    for s in range(n):
        m.AddExactlyOne(y[s, i, f] for i in range(n) for f in (0, 1))
    for i in range(n):
        m.AddExactlyOne(y[s, i, f] for s in range(n) for f in (0, 1))

    def ends(i, f):
        d = row[i]
        return (d["s"], d["d"]) if f else (d["d"], d["s"])

    b = [m.NewIntVar(0, 2, f"b{s}") for s in range(n - 1)]
    for s in range(n - 1):
        for i in range(n):
            for f in (0, 1):
                r = ends(i, f)[1]
                for j in range(n):
                    if j == i:
                        continue
                    for g in (0, 1):
                        l = ends(j, g)[0]
                        c = (1 if needs_contact(r, pins, devs) else 0) if r == l else 2
                        if c:
                            m.Add(b[s] >= c).OnlyEnforceIf([y[s, i, f], y[s + 1, j, g]])
    m.Add(2 + n + sum(b) <= bound)
    m.Minimize(sum(b))
    solver = cp_model.CpSolver()
    # deterministic work units, never wall-clock time: the same cell on a loaded machine
    solver.parameters.max_deterministic_time = seconds
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    st = solver.Solve(m)
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None, solver.StatusName(st)
    seq = []
    for s in range(n):
        for i in range(n):
            for f in (0, 1):
                if solver.Value(y[s, i, f]):
                    seq.append(f"{row[i]['name']}:{f}")
    return seq, solver.StatusName(st)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cdl")
    ap.add_argument("--bound", type=int, required=True, help="greedy columns: never wider")
    ap.add_argument("--pseq", required=True, help="pMOS row as NAME:flip,... (kept)")
    ap.add_argument("--seconds", type=float, default=20, help="CP-SAT deterministic time budget (work units, not wall-clock)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    pins, devs = read_cdl(a.cdl)
    nrow = [d for d in devs if not d["pmos"]]
    seq, status = place_row(nrow, pins, devs, a.bound, a.seconds)
    if seq is None:
        print(f"ortools: no placement within {a.bound} columns ({status})", file=sys.stderr)
        return 1
    Path(a.out).write_text(f"nrow {' '.join(seq)}\nprow {' '.join(a.pseq.split(','))}\npoffset 0\nstatus {status}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
