"""Functional check of a flip-flop (ngspice transient, typ or slow): every combination of its data
inputs is clocked in from both states of Q, and the asynchronous pins are pulsed while CLK is high
and while it is low. The expected Q comes from the cell's own `function` (cells/seq/NAME.cell), so
the check and the netlist read the same description.

Each failure is named:  "capture": Q after a rising edge is not NEXT (with the input path named,
e.g. "SE=0 path (D)"); "hold": Q changed between edges; "complement": Q_N is not !Q at full swing;
"async": RESET_B / SET_B low did not force Q (with what it did).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from views.cellspec import read_cell

from . import ffbench, spice

CHECK_PERIOD = 2e-9
SWING = 0.10


def cell_keys(cell_file: Path) -> dict:
    """The description's keys as lists of words, read by the one reader of cell files (views/cellspec)."""
    return {k: v.split() for k, v in read_cell(cell_file).keys.items()}


def next_state(cell_file: Path):
    """Predicate of NEXT(pins..., Q): the cell's `function` as views/cellspec parsed it (Q = the state)."""
    spec = read_cell(cell_file)
    return lambda env: spec.evaluate(env)


def path_name(inputs: list[str], vec: dict) -> str:
    if "SE" in inputs:
        return f"SE={vec['SE']} path ({'SI' if vec['SE'] else 'D'})"
    if "EN" in inputs:
        return f"EN={vec['EN']} path ({'D' if vec['EN'] else 'hold'})"
    return "D path"


@dataclass
class Check:
    ok: bool
    failures: list[str] = field(default_factory=list)
    cycles: int = 0

    @property
    def reasons(self) -> set[str]:
        return {f.split(":")[0] for f in self.failures}


def check(model: ffbench.FFModel, cell_file: Path, corner: spice.Corner, period: float = CHECK_PERIOD) -> Check:
    keys = cell_keys(cell_file)
    inputs = keys["inputs"]
    nxt = next_state(cell_file)
    reset = keys.get("reset", [None])[0]
    setp = keys.get("set", [None])[0]
    combos = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    seq = combos + [combos[(k * 5 + 3) % len(combos)] for k in range(len(combos))] + combos[::-1]
    v = corner.vdd
    t0 = 0.5e-9
    ncyc = len(seq)
    # async events: (cycle index, pin, while CLK 'high' or 'low')
    events = []
    if reset:
        events += [("RESET_B", "high"), ("RESET_B", "low")]
    if setp:
        events += [("SET_B", "high"), ("SET_B", "low")]
    if reset and setp:
        events += [("both", "high")]
    total = ncyc + 2 * len(events) + 1
    edges_clk = ffbench.clock_edges(total, period, t0)
    waves = {p: ([], 0) for p in inputs}
    pin_edges = {p: [] for p in inputs}
    expect = []   # (time, want Q, description)
    q = None
    for k, vec in enumerate(seq):
        t_in = t0 + k * period - period / 2 + 0.05e-9      # inputs change just after CLK falls
        for p in inputs:
            pin_edges[p].append((t_in, vec[p]))
        env = dict(vec, Q=q if q is not None else 0)
        q_new = int(nxt(env))
        if q is None and "Q" in "".join(keys["function"]) and not all(nxt(dict(vec, Q=x)) == nxt(dict(vec, Q=1 - x)) for x in (0, 1)):
            q_new = None    # the first edge cannot be predicted when NEXT depends on an unknown Q
        q = q_new
        if q is not None:
            vs = " ".join(f"{p}={vec[p]}" for p in inputs)
            expect.append((t0 + k * period + period / 2 - 0.1e-9, int(q), f"capture: edge {k} {path_name(inputs, vec)} {vs}"))
            expect.append((t0 + (k + 1) * period - 0.1e-9, int(q),
                           f"hold: Q changed while CLK low after edge {k} (inputs changed at the falling edge)"))
    # async pulses after the data cycles, one per two cycles, the data inputs frozen
    async_edges = {"RESET_B": [], "SET_B": []}
    k = ncyc
    for pin, phase in events:
        # before each event, load the opposite value with a clock edge where possible
        t_edge = t0 + k * period
        # 0.8 ns pulses inside one 1 ns CLK phase: the slow corner needs them (SET_B while CLK high
        # took 0.35 ns to bring Q past 0.76 V with four inverters on Q)
        ts = t_edge + (0.1e-9 if phase == "high" else period / 2 + 0.1e-9)
        te = ts + 0.8e-9
        pins = ["RESET_B", "SET_B"] if pin == "both" else [pin]
        for p in pins:
            async_edges[p] += [(ts, 0), (te, 1)]
        want = 0 if pin in ("RESET_B", "both") else 1
        what = "RESET_B and SET_B low (reset wins)" if pin == "both" else f"{pin} low"
        expect.append((te - 0.05e-9, want, f"async: {what} while CLK {phase}"))
        expect.append((t0 + (k + 1) * period - 0.1e-9 if phase == "high" else te + 0.3e-9, want,
                       f"async: Q kept after {what} released while CLK {phase}"))
        # next edge re-loads NEXT with the frozen inputs
        k += 2
        q = None
    for p in inputs:
        waves[p] = (pin_edges[p], 0)
    waves["CLK"] = (edges_clk if not events else
                    [e for e in edges_clk if not (e[0] > t0 + ncyc * period - period / 2)], 0)
    if events:   # after the data cycles the clock stays low except one edge between events
        extra = []
        k = ncyc
        for _ in events:
            extra += [(t0 + (k + 1) * period - ffbench.RAMP / 2, 1), (t0 + (k + 1) * period + period / 2 - ffbench.RAMP / 2, 0)]
            k += 2
        waves["CLK"] = (waves["CLK"][0] + extra, 0)
    for p in ("RESET_B", "SET_B"):
        if async_edges[p]:
            waves[p] = (sorted(async_edges[p]), 1)
    tstop = t0 + total * period
    meas = []
    for i, (t, _, _) in enumerate(expect):
        meas += [f".meas tran q{i} find v(q) at={t:.5g}", f".meas tran qn{i} find v(q_n) at={t:.5g}"]
    d = ffbench.deck(model, corner, waves, tstop, meas, f"functional check of {model.name}", tmax=10e-12)
    r = ffbench._run(d, f"check-{model.name}-{corner.name}")
    if r.rc != 0:
        return Check(False, [f"simulation: ngspice failed ({r.run_dir})"])
    fails = []
    for i, (t, want, desc) in enumerate(expect):
        qv, qn = r[f"q{i}"], r[f"qn{i}"]
        if qv is None or qn is None:
            fails.append(f"simulation: no value at {t * 1e9:.2f} ns")
            continue
        got = 1 if qv > v / 2 else 0
        if got != want:
            fails.append(f"{desc}: Q={got} ({qv:.2f} V), want {want} at {t * 1e9:.2f} ns")
        elif not ((qv >= (1 - SWING) * v and qn <= SWING * v) if want else (qv <= SWING * v and qn >= (1 - SWING) * v)):
            fails.append(f"complement: Q={qv:.2f} V, Q_N={qn:.2f} V at {t * 1e9:.2f} ns ({desc.split(':')[0]})")
    return Check(not fails, fails, ncyc)
