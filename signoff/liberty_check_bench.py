"""Benches of signoff/liberty_check.py: real drivers, real loads, ngspice decks, waveform measurements.

Nothing here comes from the characterisers (views/characterise.py, views/arcs.py, views/dsl_arcs.py,
views/untimed_char.py, characterisation/dsl_bench.py): decks, stimulus, windows and the crossing /
charge arithmetic are this file's own. Shared: characterisation/spice.py (corners,
header, run), extraction/pex.py (the Magic C extraction the characteriser simulates too).

One transient per (cell, input X, vector of the other inputs, point): X rises, settles, falls, settles.
Every entry of both edges is read from its wrdata file: the input pins' 50 % times, slews and charge,
each output's 50 % time, transition and load charge, the DUT supply's energy. DSL pin capacitance has
its own transient per (cell, input, state of the other inputs), at the condition its definition states
(signoff/liberty_check.py): dsl_cap_bench, dsl_pin_charge.
"""
from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from characterisation import spice
from extraction import pex

# pin kinds by cell style: "pair" = full-swing differential pair (X, X_N), "cmos" = one full-swing pin,
# "dsl" = a DSL pair (open drains / open sources between the DSL levels)
IN_KIND = {"dcvs": "pair", "dcvs_buf": "pair", "diff2cmos": "pair", "cmos2dcvs": "cmos", "cmos2diff": "cmos",
           "vref_trim": "cmos", "dsl": "dsl", "dsl_load": "dsl"}
OUT_KIND = {"dcvs": "pair", "dcvs_buf": "pair", "cmos2dcvs": "pair", "dsl_load": "pair", "diff2cmos": "cmos",
            "dsl": "dsl", "cmos2diff": "dsl"}
DSL_FAMILY = ("dsl", "dsl_load", "cmos2diff")     # the Liberty's DSL arcs (views/README.md)
KIT_BUF = "sg13g2_buf_1"


@dataclass(frozen=True)
class Drive:
    cell: str          # driver of the DUT's input X
    ramp: float        # 20-80 % slew of the ideal ramp into the driver, s
    fanout: int        # extra receivers on the driver's output beside the DUT
    wire: float        # wire C on each driven pin, F


@dataclass(frozen=True)
class Load:
    count: int         # receivers on each DUT output
    wire: float        # wire C on each DUT output, F
    nominal: float     # planned total load, F (window length only; the lookup uses the measured load)


# Two table points per arc: S = a strong driver and one fanout; W = a loaded driver and four fanouts plus
# wire (DSL: a DSL gate driving, one DSL gate's input plus wire: a DSL line holds one load).
POINTS = {
    "S": {"pair": Drive("dcvs_buf_x4", 30e-12, 0, 0.0), "cmos": Drive(KIT_BUF, 30e-12, 0, 0.0),
          "dsl": Drive("cmos2diff", 30e-12, 0, 0.0),
          "out": {"pair": Load(1, 0.0, 3e-15), "cmos": Load(1, 0.0, 5e-15), "dsl": Load(1, 1.5e-15, 1.5e-15)}},
    "W": {"pair": Drive("dcvs_buf_x2", 150e-12, 0, 11e-15), "cmos": Drive(KIT_BUF, 150e-12, 3, 3e-15),
          "dsl": Drive("dsl_nand2_x2", 60e-12, 0, 0.0),
          "out": {"pair": Load(4, 1e-15, 13e-15), "cmos": Load(2, 4e-15, 14e-15), "dsl": Load(1, 6e-15, 6e-15)}},
    # H: the static cells' tables past 0.32 ns and 16 fF (views/characterise.py STATIC_*): a small buffer
    # with three fanouts and 30 fF of wire drives X (a slow real edge), four fanouts and 30 fF on each output
    "H": {"pair": Drive("dcvs_buf_x2", 300e-12, 3, 30e-15), "cmos": Drive(KIT_BUF, 300e-12, 6, 20e-15),
          "out": {"pair": Load(4, 30e-15, 45e-15), "cmos": Load(3, 25e-15, 40e-15)}},
}
# At slow a DSL gate's output edge (0.42-0.59 ns, 20-80 % of the pair) is beyond the DSL tables' index_1
# (0.48 ns; the Liberty's own DSL output transitions reach 0.47-1.3 ns there), and even cmos2diff's edge
# into dsl_nand2_x1 is 0.44 ns: at slow the W point keeps S's driver (cmos2diff) and differs by its load.
POINT_OVERRIDE = {("slow", "W", "dsl"): POINTS["S"]["dsl"]}


def points_for(style: str) -> tuple:
    """The table points a cell is checked at: the DSL family's tables stop at S and W's range (their
    loads count beyond one DSL load); the static cells' reach H."""
    return ("S", "W") if style in DSL_FAMILY else tuple(POINTS)


def drive_for(corner: str, point: str, kind: str) -> Drive:
    return POINT_OVERRIDE.get((corner, point, kind), POINTS[point][kind])


def load_for(point: str, kind: str) -> Load:
    return POINTS[point]["out"][kind]


# receivers (inputs of library cells of the right kind) by DUT output kind; dsl_load's full-swing
# outputs feed diff2cmos (the chain dsl gate -> dsl_load -> diff2cmos)
RECEIVER = {"pair": "dcvs_nand2_x1", "cmos": "cmos2dcvs", ("dsl", "S"): "dsl_load", ("dsl", "W"): "dsl_nand2_x1"}
RECEIVER_DSL_LOAD = "diff2cmos"
T0 = 0.2e-9            # first ideal ramp
GUARD = 10e-12         # a window ends this much before the next ramp
STATIC = 0.2e-9        # a state's standing current: its mean over this long (before an edge, at a window end)
DSL_PIN_WINDOW = 2e-9  # DSL input charge: up to this long after the pin's mid point (the standing current creeps)
# Per-edge windows. DCVS family: long enough for the x1 latch to settle into the W load (about 2.3 ns at typ);
# DSL family: the Liberty's DSL energy window, 6 ns + 0.5 ns/fF of load (views/README.md, views/dsl_arcs.py).
WINDOW = {"S": 1.5e-9, "W": 3.0e-9, "H": 5.0e-9}
CORNER_STRETCH = {"typ": 1.0, "slow": 1.7, "fast": 0.8}
DSL_WINDOW, DSL_WINDOW_PER_F = 6e-9, 0.5e-9 / 1e-15
RETRY = (1, 3)         # window factors: an edge that has not settled is re-run once 3x longer
# ngspice's largest step: DCVS delays within 0.1 ps of a 1 ps step at 10 ps; DSL delays within 1 % of
# 10 ps at 20 ps (40 ps: 7 %), over windows of 7-12 ns
TSTEP = {"dcvs": "10p", "dsl": "20p"}
# another state of the other inputs (no output edge): only the pin charge, which settles sooner (DCVS family;
# DSL pins have their own bench, dsl_cap_bench)
PIN_ONLY_WINDOW = {"dcvs": 0.8e-9, "dsl": DSL_PIN_WINDOW + 0.8e-9}
# DSL pin capacitance bench: from the DC state X rises, then falls; its step: within 0.7 % of 1 ps on every
# pin and state of dsl_nand2_x1, dsl_xor2_x1 and dsl_load at typ/slow/fast (20 ps: up to 2.7 % on a rise)
DSL_CAP_EDGES = 2
DSL_CAP_TSTEP = "5p"
SETTLE_FULL = 0.10     # a full-swing output ends within 10 % of VDD of its rail (dsl_load's low node sits ~60 mV up)
DSL_MIN_SWING = 0.15   # a DSL pair closer than this (V) at the window end is no logic value


def bench_cells() -> set:
    """Every library cell the benches instantiate beside the DUT (drivers, receivers, holders)."""
    out = {d.cell for pt in POINTS.values() for k, d in pt.items() if k != "out"} - {KIT_BUF}
    out |= {d.cell for d in POINT_OVERRIDE.values()} - {KIT_BUF}
    out |= {c for c in RECEIVER.values()} | {RECEIVER_DSL_LOAD, "cmos2diff", "cmos2dcvs", "dcvs_nand2_x1", "dsl_load"}
    return out


class BenchError(RuntimeError):
    """A bench could not be built or did not do what the function says; names cell, input, vector, point."""


# ---------------------------------------------------------------------------------------------- netlists

def kit_subckt(name: str) -> str:
    text = spice.STDCELL_SPICE.read_text()
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise BenchError(f"{name}: not in {spice.STDCELL_SPICE}")
    return m.group(0) + "\n"


def extract_one(task):
    """(cell, gds dir, out dir) -> (cell, path): the Magic C extraction, as the characteriser simulates it."""
    cell, gds_dir, out = task
    out = Path(out)
    p = pex.extract(Path(gds_dir) / f"{cell}.gds", cell, "magic", "C", cdl=Path(gds_dir) / f"{cell}.cdl",
                    out=out / f"{cell}.spice", run_dir=out / "runs" / cell)
    return cell, str(p)


def subckt_info(path) -> tuple[str, list]:
    text = Path(path).read_text()
    cell = re.search(r"^\.subckt (\S+)", text, re.M | re.I).group(1)
    return text, pex.subckt_pins(text, cell)


# ---------------------------------------------------------------------------------------------- functions

def sensitising(spec, x) -> list:
    """Vectors {other input: 0|1} of the other inputs for which the function depends on x, in truth-table order."""
    others = [i for i in spec.inputs if i != x]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if spec.evaluate({**v, x: 0}) != spec.evaluate({**v, x: 1}):
            out.append(v)
    return out


def vec_text(v: dict) -> str:
    return "".join(f"{k}{b}" for k, b in v.items()) or "-"


# ---------------------------------------------------------------------------------------------- deck

class Deck:
    """A deck under construction: subckts used, cards, nodes written by wrdata."""

    def __init__(self, subs):
        self.subs, self.used, self.cards, self.n = subs, [], [], 0

    def inst(self, cell, conn: dict, supply="vdd"):
        text, pins = self.subs[cell]
        if cell not in self.used:
            self.used.append(cell)
        full = {"VDD": supply, "VSS": "0", "VREF": "vref", **conn}
        miss = [p for p in pins if p not in full]
        if miss:
            raise BenchError(f"{cell}: pins {miss} not connected")
        self.n += 1
        self.cards.append(f"X{self.n}_{cell} " + " ".join(full[p] for p in pins) + f" {cell}")

    def node(self, tag):
        self.n += 1
        return f"{tag}{self.n}"

    def text(self, head):
        return head + "".join(self.subs[c][0] for c in self.used) + "\n".join(self.cards) + "\n"


def _pwl(v0, v1, t0, tr, t1):
    return f"pwl(0 {v0:g} {t0:.6g} {v0:g} {t0 + tr:.6g} {v1:g} {t1:.6g} {v1:g} {t1 + tr:.6g} {v0:g})"


def _static_dsl(d, value: int) -> tuple[str, str]:
    """A DSL pair held at `value` by a real driver: cmos2diff with its CMOS input at a rail."""
    t, c = d.node("s"), d.node("sn")
    d.inst("cmos2diff", {"A": "vdd" if value else "0", "Y": t, "Y_N": c})
    return t, c


def _held(d, ik: str, vec: dict) -> dict:
    """{pin: node} of inputs held at the values of `vec`: DSL pairs by cmos2diff, full-swing pins at a rail."""
    out = {}
    for o, b in vec.items():
        if ik == "dsl":
            out[o], out[o + "_N"] = _static_dsl(d, b)
        else:
            out[o] = "vdd" if b else "0"
            if ik == "pair":
                out[o + "_N"] = "0" if b else "vdd"
    return out


def _receiver_pair(d, cell, a, an):
    """One receiver of a pair (a, an): the A pair of `cell`, its other inputs at a sensitising level."""
    if cell == "dcvs_nand2_x1":
        d.inst(cell, {"A": a, "A_N": an, "B": "vdd", "B_N": "0", "Y": d.node("ry"), "Y_N": d.node("ryn")})
    elif cell == "diff2cmos":
        d.inst(cell, {"A": a, "A_N": an, "Y": d.node("ry")})
    elif cell == "dsl_load":
        d.inst(cell, {"A": a, "A_N": an, "Y": d.node("ry"), "Y_N": d.node("ryn")})
    elif cell == "dsl_nand2_x1":
        b, bn = _static_dsl(d, 1)
        y, yn = d.node("ry"), d.node("ryn")
        # its open drains on a fixed level (VREF's source): they do not act back on its inputs
        d.inst(cell, {"A": a, "A_N": an, "B": b, "B_N": bn, "Y": "vref", "Y_N": "vref"})
    else:
        raise BenchError(f"no receiver bench for {cell}")


def _driver(d, kind, drv: Drive, v, t1, pins):
    """The real driver of the DUT's input X from an ideal ramp (X rises at T0, falls at t1), with its
    extra fanout and wire; returns {DUT pin: driver node}. pins: [X] or [X, X_N]."""
    tr = drv.ramp / 0.6
    d.cards.append(f"Vin in 0 {_pwl(0, v, T0, tr, t1)}")
    out = {p: d.node("d") for p in pins}
    if kind == "cmos":
        d.inst(KIT_BUF, {"A": "in", "X": out[pins[0]]})
        for _ in range(drv.fanout):
            d.inst("cmos2dcvs", {"A": out[pins[0]], "Y": d.node("fy"), "Y_N": d.node("fyn")})
    elif kind == "pair":
        x, xn = out[pins[0]], out[pins[1]]
        if drv.cell == "cmos2dcvs":
            d.inst("cmos2dcvs", {"A": "in", "Y": x, "Y_N": xn})
        else:
            d.cards.append(f"Vinb inb 0 {_pwl(v, 0, T0, tr, t1)}")
            d.inst(drv.cell, {"A": "in", "A_N": "inb", "Y": x, "Y_N": xn})
        for _ in range(drv.fanout):
            _receiver_pair(d, "dcvs_nand2_x1", x, xn)
    else:   # dsl: a DSL line holds one load (the DUT's), so no extra fanout
        x, xn = out[pins[0]], out[pins[1]]
        if drv.cell == "cmos2diff":
            d.inst("cmos2diff", {"A": "in", "Y": x, "Y_N": xn})
        else:   # a DSL gate (nand2 with B = 1: Y = !A) fed by cmos2diff; Y -> X_N keeps X following the ramp
            a, an = d.node("ga"), d.node("gan")
            d.inst("cmos2diff", {"A": "in", "Y": a, "Y_N": an})
            b, bn = _static_dsl(d, 1)
            d.inst(drv.cell, {"A": a, "A_N": an, "B": b, "B_N": bn, "Y": xn, "Y_N": x})
    if drv.wire:
        for p in pins:
            d.cards.append(f"Cdw_{p} {out[p]} 0 {drv.wire:g}")
    return out


def event_bench(spec, subs, corner, vref, x, vec, point, factor=1.0):
    """Deck and meta of one (cell, input x, vector, point) transient."""
    v = corner.vdd
    ik, ok = IN_KIND[spec.style], OUT_KIND[spec.style]
    drv = drive_for(corner.name, point, ik)
    load = load_for(point, ok)
    fam = "dsl" if spec.style in DSL_FAMILY else "dcvs"
    sensitises = spec.evaluate({**vec, x: 0}) != spec.evaluate({**vec, x: 1})
    if not sensitises:
        win = PIN_ONLY_WINDOW[fam] * CORNER_STRETCH[corner.name] * factor
    elif fam == "dsl":
        win = (DSL_WINDOW + DSL_WINDOW_PER_F * load.nominal) * factor
    else:
        win = WINDOW[point] * CORNER_STRETCH[corner.name] * factor
    tr = drv.ramp / 0.6
    t1 = T0 + tr + win
    tstop = t1 + tr + win
    d = Deck(subs)
    pins = [x] if ik == "cmos" else [x, x + "_N"]
    dnode = _driver(d, ik, drv, v, t1, pins)
    conn = {}
    for p in pins:            # 0 V source: the charge the driver puts into the DUT pin
        conn[p] = f"p_{p}"
        d.cards.append(f"Vp_{p} {dnode[p]} p_{p} 0")
    conn.update(_held(d, ik, vec))   # the other inputs, held
    outs = list(spec.outputs)
    for o in outs:
        conn[o] = f"o_{o}"
    d.inst(spec.name, conn, supply="vdut")
    # loads: receivers and wire behind a 0 V source (DSL: the receiver on the pin, only the wire behind it)
    rcell = RECEIVER_DSL_LOAD if spec.style == "dsl_load" else RECEIVER[(ok, point)
                                                                         if ok == "dsl" else ok]
    if ok == "cmos":
        o = outs[0]
        d.cards.append(f"Vl_{o} o_{o} n_{o} 0")
        for _ in range(load.count):
            d.inst(rcell, {"A": f"n_{o}", "Y": d.node("ry"), "Y_N": d.node("ryn")})
        if load.wire:
            d.cards.append(f"Cw_{o} n_{o} 0 {load.wire:g}")
    else:
        y, yn = outs
        for o in outs:
            d.cards.append(f"Vl_{o} o_{o} n_{o} 0")
            if load.wire:
                d.cards.append(f"Cw_{o} n_{o} 0 {load.wire:g}")
        a, an = (f"o_{y}", f"o_{yn}") if ok == "dsl" else (f"n_{y}", f"n_{yn}")
        for _ in range(load.count):
            _receiver_pair(d, rcell, a, an)
    head = (spice.header(corner, f"liberty_check {spec.name} {x} {vec_text(vec)} point {point}")
            + f"Vdd vdd 0 {v:g}\nVdut vdut 0 {v:g}\n" + (f"Vref vref 0 {vref:.6g}\n" if vref else ""))
    probes = ([f"v(p_{p})" for p in pins] + [f"v(o_{o})" for o in outs] + [f"i(vp_{p})" for p in pins]
              + [f"i(vl_{o})" for o in outs] + ["i(vdut)"])
    deck = (d.text(head) + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {TSTEP[fam]} {tstop:.6g}\nwrdata wave.txt {' '.join(probes)}\n.endc\n.end\n")
    f0 = int(spec.evaluate({**vec, x: 0}))
    meta = {"cell": spec.name, "style": spec.style, "x": x, "vec": vec, "point": point, "corner": corner.name,
            "vdd": v, "pins": pins, "outs": outs, "in_kind": ik, "out_kind": ok, "f0": f0,
            "f1": int(spec.evaluate({**vec, x: 1})), "edges": {"r": (T0, T0 + tr + win), "f": (t1, t1 + tr + win)},
            "window": win, "factor": factor}
    meta["sensitising"] = meta["f0"] != meta["f1"]
    return deck, meta


# ---------------------------------------------------------------------------------------------- waveforms

class Wave(dict):
    """wrdata columns by name; ngspice lower-cases some names, so lookups ignore case."""

    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())


def read_wave(path) -> Wave:
    rows = Path(path).read_text().splitlines()
    data = np.loadtxt(rows[1:], ndmin=2)
    return Wave({h.lower(): data[:, k] for k, h in enumerate(rows[0].split())})


def crossing(t, y, level, a, b, rising):
    """First time in [a, b] that y crosses level going up (rising) or down; None if it does not."""
    k0, k1 = max(1, int(np.searchsorted(t, a))), int(np.searchsorted(t, b, side="right"))
    y0, y1 = y[k0 - 1:k1 - 1] - level, y[k0:k1] - level
    hit = np.nonzero((y0 < 0) & (y1 >= 0) if rising else (y0 > 0) & (y1 <= 0))[0]
    if not len(hit):
        return None
    k = hit[0]
    ta, tb = t[k0 - 1 + k], t[k0 + k]
    return float(ta + (tb - ta) * (y0[k] / (y0[k] - y1[k]) if y0[k] != y1[k] else 0.0))


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def charge(t, i, a, b):
    """Integral of i over [a, b] (trapezoids on the simulator's own time points)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    ii = np.concatenate(([value_at(t, i, a)], i[m], [value_at(t, i, b)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))


def static(t, i, end):
    """Mean of i over the STATIC before `end` (a state's standing current)."""
    m = (t >= end - STATIC) & (t <= end)
    return float(np.mean(i[m])) if m.any() else value_at(t, i, end)


def dynamic_charge(t, i, a, end, split):
    """Charge of i over [a, end] less each state's standing current: the state before the edge (its
    mean over the STATIC before a) up to `split`, the state after (the window's last STATIC) from
    there. A DSL cell draws different currents in its two states, and they creep for ns."""
    return charge(t, i, a, end) - static(t, i, a) * (split - a) - static(t, i, end) * (end - split)


def _edge_times(t, y, lo, hi, a, b, rising):
    """(20 % time, 80 % time) of an edge from level lo to hi (rising) or hi to lo."""
    if rising:
        return crossing(t, y, lo, a, b, True), crossing(t, y, hi, a, b, True)
    return crossing(t, y, hi, a, b, False), crossing(t, y, lo, a, b, False)


def measure(w, meta, th):
    """Every entry of both edges: {'r'|'f': edge dict} or raises BenchError naming what did not happen.
    th: the Liberty header's thresholds (%)."""
    t = w["time"]
    v = meta["vdd"]
    mid, lo, hi = v * th["input"] / 100, v * th["slew_lower"] / 100, v * th["slew_upper"] / 100
    omid = v * th["output"] / 100
    name = f"{meta['cell']} {meta['x']} vector {vec_text(meta['vec'])} point {meta['point']} {meta['corner']}"
    out = {}
    for tag, (a, b) in meta["edges"].items():
        end = b - GUARD
        x_rises = tag == "r"
        e = {"window": end - a, "pins": {}, "outs": {}}
        # input side
        pin_t, pin_s = {}, {}
        for p in meta["pins"]:
            y = w[f"v(p_{p})"]
            rises = x_rises if p == meta["x"] else not x_rises
            if meta["in_kind"] == "dsl":   # over DSL_PIN_WINDOW after the pin's mid point (the state creeps)
                tm = crossing(t, y, (value_at(t, y, a) + value_at(t, y, end)) / 2, a, end, rises)
                if tm is None:
                    raise BenchError(f"{name}: input pin {p} did not move after X {'rises' if x_rises else 'falls'}")
                pw_end = min(end, tm + DSL_PIN_WINDOW)
            else:
                pw_end = end
                tm = crossing(t, y, mid, a, end, rises)
                t20, t80 = _edge_times(t, y, lo, hi, a, end, rises)
                if None in (tm, t20, t80):
                    raise BenchError(f"{name}: input pin {p} did not cross after X {'rises' if x_rises else 'falls'}")
                pin_t[p], pin_s[p] = tm, abs(t80 - t20)
            sw = value_at(t, y, pw_end) - value_at(t, y, a)
            q = dynamic_charge(t, w[f"i(vp_{p})"], a, pw_end, tm)
            e["pins"][p] = {"rises": rises, "C": abs(q / sw) if abs(sw) > 1e-3 else None, "swing": sw}
        if not meta["sensitising"]:     # another state of the other inputs: the pin charge only
            out[tag] = e
            continue
        if meta["in_kind"] == "dsl":
            # the level after the edge is read DSL_WINDOW after it, wherever this bench's window ends: the
            # line creeps for ns, and a DSL driver's Liberty transition is read there (6 ns + 0.5 ns/fF of
            # a load of about one DSL input)
            dd = w[f"v(p_{meta['pins'][0]})"] - w[f"v(p_{meta['pins'][1]})"]
            d0, d1 = value_at(t, dd, a), value_at(t, dd, min(end, a + DSL_WINDOW))
            tc = crossing(t, dd, 0.0, a, end, x_rises)
            span = abs(d1 - d0)
            t20, t80 = _edge_times(t, dd, min(d0, d1) + th["slew_lower"] / 100 * span,
                                   min(d0, d1) + th["slew_upper"] / 100 * span, a, end, x_rises)
            if None in (tc, t20, t80):
                raise BenchError(f"{name}: input pair did not cross zero after X {'rises' if x_rises else 'falls'}")
            e["t_ref"], e["slew"], e["ref_pin"] = tc, abs(t80 - t20), meta["x"]
        else:
            # a DCVS tree turns on with its rising gate: a pair's event is its rising pin's crossing
            ref = meta["x"] if len(meta["pins"]) == 1 else next(p for p in meta["pins"] if e["pins"][p]["rises"])
            e["t_ref"], e["slew"], e["ref_pin"] = pin_t[ref], pin_s[ref], ref
            e["skew"] = max(pin_t.values()) - min(pin_t.values())
        # output side
        f_from, f_to = (meta["f0"], meta["f1"]) if x_rises else (meta["f1"], meta["f0"])
        if f_from == f_to:
            raise BenchError(f"{name}: vector does not sensitise {meta['x']}")
        outs = meta["outs"]
        if meta["out_kind"] == "dsl":
            dd = w[f"v(o_{outs[0]})"] - w[f"v(o_{outs[1]})"]
            d0, d1 = value_at(t, dd, a), value_at(t, dd, end)
            up = d1 > d0
            if abs(d1) < DSL_MIN_SWING or (d1 > 0) != bool(f_to):
                raise BenchError(f"{name}: output pair at {d1:.3f} V after X {tag}: not the function's "
                                 f"{f_to} beyond {DSL_MIN_SWING} V")
            tc = crossing(t, dd, 0.0, a, end, up)
            lo_l, hi_l = min(d0, d1), max(d0, d1)
            span = hi_l - lo_l
            t20, t80 = _edge_times(t, dd, lo_l + th["slew_lower"] / 100 * span, lo_l + th["slew_upper"] / 100 * span,
                                   a, end, up)
            if None in (tc, t20, t80):
                raise BenchError(f"{name}: output pair did not cross zero after X {tag}")
            for k, o in enumerate(outs):
                y = w[f"v(o_{o})"]
                sw = value_at(t, y, end) - value_at(t, y, a)
                q = charge(t, w[f"i(vl_{o})"], a, end)
                rises = up if k == 0 else not up
                e["outs"][o] = {"rises": rises, "t": tc, "tran": abs(t80 - t20), "C": abs(q / sw), "full": False}
        else:
            for k, o in enumerate(outs):
                y = w[f"v(o_{o})"]
                want = f_to if k == 0 else 1 - f_to
                y_end = value_at(t, y, end)
                if abs(y_end - want * v) > SETTLE_FULL * v:
                    raise BenchError(f"{name}: {o} = {y_end:.3f} V after X {tag}, not within "
                                     f"{SETTLE_FULL * 100:g} % of {want * v:g} V")
                rises = want == 1
                tc = crossing(t, y, omid, a, end, rises)
                t20, t80 = _edge_times(t, y, lo, hi, a, end, rises)
                if None in (tc, t20, t80):
                    raise BenchError(f"{name}: {o} did not cross after X {tag}")
                sw = y_end - value_at(t, y, a)
                q = charge(t, w[f"i(vl_{o})"], a, end)
                e["outs"][o] = {"rises": rises, "t": tc, "tran": abs(t80 - t20), "C": abs(q / sw), "full": True}
        for o, r in e["outs"].items():
            r["delay"] = r["t"] - e["t_ref"]
        # internal energy: the DUT supply over the window less its static power (the state before the
        # edge up to the first output's crossing, the state after from there) less C V^2 per rising
        # full-swing output (its measured load)
        i = -w["i(vdut)"]
        eng = dynamic_charge(t, i, a, end, e["outs"][outs[0]]["t"]) * v
        eng -= sum(r["C"] * v * v for r in e["outs"].values() if r["full"] and r["rises"])
        e["energy"], e["static"] = eng, static(t, i, end) * v
        out[tag] = e
    return out


def run_event(task):
    """Pool worker: one event bench -> {'meta', 'edges', 'dir'} or {'meta', 'error', 'dir'}; an edge
    that has not settled is re-run with a longer window (RETRY, by count)."""
    spec, subs, corner, vref, x, vec, point, run_dir, th = task
    why, meta = "", {"cell": spec.name, "x": x, "vec": vec, "point": point, "corner": corner.name}
    spent = 0.0
    for factor in RETRY:
        try:
            deck, meta = event_bench(spec, subs, corner, vref, x, vec, point, factor)
        except BenchError as e:
            return {"meta": meta, "error": str(e), "dir": str(run_dir)}
        wave = Path(run_dir) / "wave.txt"
        wave.unlink(missing_ok=True)
        t0 = time.time()
        r = spice.run(deck, run_dir, "event", reuse=False)
        spent += time.time() - t0
        meta["seconds"] = spent     # every attempt counts
        if r.rc != 0 or not wave.is_file():
            why = f"ngspice exit {r.rc} ({run_dir})"
            continue
        try:
            return {"meta": meta, "edges": measure(read_wave(wave), meta, th), "dir": str(run_dir)}
        except BenchError as e:
            why = f"{e} ({run_dir})"
    return {"meta": meta, "error": why, "dir": str(run_dir)}


# ---------------------------------------------------------------------------------------------- DSL pin capacitance

def dsl_cap_bench(spec, subs, corner, vref, x, state, cond):
    """The DSL pin capacitance bench (the definition: signoff/liberty_check.py): the pair x / x_N driven
    by cmos2diff alone (ideal ramp of cond['ramp'] 20-80 % into A, no wire), each pin behind a 0 V
    source; the other pairs held by cmos2diff at `state`; cond['load'] on each output (a DSL pair also
    on one dsl_load, outputs open). From the DC state X rises, and falls cond['hold'] after the end of
    that ramp; both edges measured. Returns (deck, [(edge start, next edge, X rises)])."""
    v = corner.vdd
    tr = cond["ramp"] / 0.6
    starts = [T0 + k * (tr + cond["hold"]) for k in range(DSL_CAP_EDGES)]
    tstop = starts[-1] + tr + cond["hold"]
    d = Deck(subs)
    pts = " ".join(f"{a:.6g} {v * (k % 2):g} {a + tr:.6g} {v * (1 - k % 2):g}" for k, a in enumerate(starts))
    d.cards.append(f"Vin in 0 pwl(0 0 {pts})")
    d.inst("cmos2diff", {"A": "in", "Y": "dx", "Y_N": "dxn"})   # Y = A: X follows the ramp
    pins = [x, x + "_N"]
    conn = {}
    for p, n in zip(pins, ("dx", "dxn")):
        conn[p] = f"p_{p}"
        d.cards.append(f"Vp_{p} {n} p_{p} 0")
    for o, b in state.items():
        conn[o], conn[o + "_N"] = _static_dsl(d, b)
    for o in spec.outputs:
        conn[o] = f"o_{o}"
        d.cards.append(f"Cl_{o} o_{o} 0 {cond['load']:g}")
    if OUT_KIND[spec.style] == "dsl":
        y, yn = spec.outputs
        d.inst("dsl_load", {"A": f"o_{y}", "A_N": f"o_{yn}", "Y": d.node("ry"), "Y_N": d.node("ryn")})
    d.inst(spec.name, conn, supply="vdut")
    head = (spice.header(corner, f"liberty_check {spec.name} {x} {vec_text(state)} DSL pin capacitance")
            + f"Vdd vdd 0 {v:g}\nVdut vdut 0 {v:g}\nVref vref 0 {vref:.6g}\n")
    probes = [f"v(p_{p})" for p in pins] + [f"i(vp_{p})" for p in pins]
    deck = (d.text(head) + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {DSL_CAP_TSTEP} {tstop:.6g}\nwrdata wave.txt {' '.join(probes)}\n.endc\n.end\n")
    ends = starts[1:] + [tstop]
    return deck, [(starts[k], ends[k], k % 2 == 0) for k in range(DSL_CAP_EDGES)]


def dsl_pin_charge(w, x, edges) -> dict:
    """{pin: {'rise': F, 'fall': F}}: per measured edge and pin, the charge through its source from
    the edge start to DSL_PIN_WINDOW after its mid point (between its levels at the edge start and
    at the next edge), less each state's standing current, over its swing on that span."""
    t = w["time"]
    out = {}
    for a, b, x_rises in edges:
        end = b - GUARD
        for p in (x, x + "_N"):
            y = w[f"v(p_{p})"]
            rises = x_rises == (p == x)
            tm = crossing(t, y, (value_at(t, y, a) + value_at(t, y, end)) / 2, a, end, rises)
            if tm is None or tm + DSL_PIN_WINDOW > end:
                raise BenchError(f"pin {p}: no mid point after the edge at {a * 1e9:.3g} ns, or its charge "
                                 f"window runs into the next edge")
            pw_end = tm + DSL_PIN_WINDOW
            sw = value_at(t, y, pw_end) - value_at(t, y, a)
            q = dynamic_charge(t, w[f"i(vp_{p})"], a, pw_end, tm)
            out.setdefault(p, {})["rise" if rises else "fall"] = abs(q / sw)
    return out


def run_dsl_cap(task):
    """Pool worker: one DSL pin capacitance bench -> {'cell', 'x', 'state', 'pins'} or with 'error'."""
    spec, subs, corner, vref, x, state, cond, run_dir = task
    out = {"cell": spec.name, "x": x, "state": state, "dir": str(run_dir)}
    deck, edges = dsl_cap_bench(spec, subs, corner, vref, x, state, cond)
    wave = Path(run_dir) / "wave.txt"
    wave.unlink(missing_ok=True)
    r = spice.run(deck, run_dir, "dslcap", reuse=False)
    if r.rc != 0 or not wave.is_file():
        return {**out, "error": f"{spec.name} {x} {vec_text(state)}: ngspice exit {r.rc} ({run_dir})"}
    try:
        return {**out, "pins": dsl_pin_charge(read_wave(wave), x, edges)}
    except BenchError as e:
        return {**out, "error": f"{spec.name} {x} {vec_text(state)}: {e} ({run_dir})"}


# ---------------------------------------------------------------------------------------------- DC benches

def leak_deck(spec, subs, corner, vref, states):
    """One DC operating point: a DUT per state on its own supply Vdut<k> (and Vref<k>), every input
    pin behind its own 0 V source; DSL inputs driven by cmos2diff (a real DSL driver, never floating),
    DSL outputs loaded by dsl_load. Returns (deck, {state k: [(voltage probe, current probe)]})."""
    v = corner.vdd
    d = Deck(subs)
    ik, ok = IN_KIND[spec.style], OUT_KIND[spec.style]
    lines = [f"Vdd vdd 0 {v:g}"] + ([f"Vref vref 0 {vref:.6g}"] if vref else [])
    probes = {}
    for k, st in enumerate(states):
        conn = {"VDD": f"vdut{k}", "VSS": "0", "VREF": f"vr{k}"}
        lines += [f"Vdut{k} vdut{k} 0 {v:g}", f"Vref{k} vr{k} 0 {vref or 0:.6g}"]
        probes[k] = [(f"v(vdut{k})", f"i(vdut{k})"), (f"v(vr{k})", f"i(vref{k})")]
        drive = _held(d, ik, st)
        for p, n in drive.items():   # the current the driver puts into each input pin (gate leakage, DSL load)
            conn[p] = f"l{k}_{p}"
            lines.append(f"Vi{k}_{p} {n} l{k}_{p} 0")
            probes[k].append((f"v(l{k}_{p})", f"i(vi{k}_{p})"))
        for o in spec.outputs:
            conn[o] = d.node("o")
        if ok == "dsl":
            d.inst("dsl_load", {"A": conn[spec.outputs[0]], "A_N": conn[spec.outputs[1]],
                                "Y": d.node("z"), "Y_N": d.node("zn")})
        d.inst(spec.name, conn, supply=conn["VDD"])
    head = spice.header(corner, f"liberty_check leakage {spec.name}") + "\n".join(lines) + "\n"
    names = [n for pr in probes.values() for pair in pr for n in pair]
    return d.text(head) + ".control\nop\nprint " + " ".join(names) + "\n.endc\n.end\n", probes


def read_prints(log, names) -> dict:
    out = {}
    for n in names:
        m = re.search(rf"^{re.escape(n)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        out[n] = float(m.group(1)) if m else None
    return out


def run_leak(task):
    """Leakage of every state: the DC power the cell takes in, sum over its pins of V x I into the pin
    (VDD, VREF and every input: an input's gate current is the cell's own, whoever drives it)."""
    spec, subs, corner, vref, states, run_dir = task
    deck, probes = leak_deck(spec, subs, corner, vref, states)
    r = spice.run(deck, run_dir, "leak", reuse=False)
    got = read_prints(r.log, [n for pr in probes.values() for pair in pr for n in pair])
    vals = []
    for k in range(len(states)):
        if r.rc != 0 or any(got[a] is None or got[b] is None for a, b in probes[k]):
            return {"cell": spec.name, "error": f"leakage operating point failed ({run_dir})"}
        # a voltage source's current flows from + through it: into the cell is minus i(source) for the
        # supplies (cell between node and ground), plus i(source) for the series pin sources (node -> pin)
        vals.append(sum(got[a] * (-got[b] if b.startswith(("i(vdut", "i(vref")) else got[b]) for a, b in probes[k]))
    return {"cell": spec.name, "states": states, "values": vals}


def run_vref(task):
    """vref_bias alone (VREF drives gates only: no DC load): its VREF level and standing power."""
    subs, corner, run_dir = task
    d = Deck(subs)
    d.inst("vref_bias", {"VREF": "vb"})
    deck = d.text(spice.header(corner, "liberty_check vref_bias") + f"Vdd vdd 0 {corner.vdd:g}\n")
    deck += ".control\nop\nprint v(vb) i(vdd)\n.endc\n.end\n"
    r = spice.run(deck, run_dir, "vref", reuse=False)
    got = read_prints(r.log, ["v(vb)", "i(vdd)"])
    if r.rc != 0 or None in got.values():
        return {"error": f"vref_bias operating point failed ({run_dir})"}
    return {"vref": got["v(vb)"], "power": -got["i(vdd)"] * corner.vdd}


def trim_cap_bench(spec, subs, corner, pin, state, run_dir_unused=None, vref_load=20e-15):
    """vref_trim: trim bit `pin` driven by the kit's buf_1 (ideal ramp in), the other bits held at
    `state`; VREF loaded by vref_load (the gate load of the VREF net it feeds). Rise then fall."""
    v = corner.vdd
    win = 2e-9
    drv = POINTS["S"]["cmos"]
    tr = drv.ramp / 0.6
    t1 = T0 + tr + win
    d = Deck(subs)
    d.cards.append(f"Vin in 0 {_pwl(0, v, T0, tr, t1)}")
    d.inst(KIT_BUF, {"A": "in", "X": "dp"})
    d.cards.append("Vp dp p 0")
    conn = {pin: "p", "VREF": "vt"}
    for o, b in state.items():
        conn[o] = "vdd" if b else "0"
    d.inst(spec.name, conn, supply="vdut")
    d.cards.append(f"Cvref vt 0 {vref_load:g}")
    head = spice.header(corner, f"liberty_check {spec.name} {pin} cap") + f"Vdd vdd 0 {v:g}\nVdut vdut 0 {v:g}\n"
    deck = (d.text(head) + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"tran {TSTEP['dcvs']} {t1 + tr + win:.6g}\nwrdata wave.txt v(p) i(vp)\n.endc\n.end\n")
    return deck, {"r": (T0, T0 + tr + win), "f": (t1, t1 + tr + win)}


def run_trim_cap(task):
    spec, subs, corner, pin, state, run_dir = task
    deck, edges = trim_cap_bench(spec, subs, corner, pin, state)
    wave = Path(run_dir) / "wave.txt"
    wave.unlink(missing_ok=True)
    r = spice.run(deck, run_dir, "cap", reuse=False)
    if r.rc != 0 or not wave.is_file():
        return {"error": f"{spec.name} {pin}: ngspice exit {r.rc} ({run_dir})"}
    w = read_wave(wave)
    t = w["time"]
    out = {}
    for tag, (a, b) in edges.items():
        end = b - GUARD
        y = w["v(p)"]
        sw = value_at(t, y, end) - value_at(t, y, a)
        tm = crossing(t, y, (value_at(t, y, a) + value_at(t, y, end)) / 2, a, end, tag == "r")
        q = dynamic_charge(t, w["i(vp)"], a, end, tm if tm is not None else a)
        out[tag] = abs(q / sw)
    return {"pin": pin, "state": state, "C": out}
