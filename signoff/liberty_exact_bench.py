"""The exact layer's bench (signoff/liberty_exact.py): one ideal-ramp transient at one table point.

A cell alone (its Magic C extraction), its supply an ideal source; the input under test X an ideal
linear ramp whose 20-80 % time (the Liberty header's slew thresholds) is the table's index_1 point;
X_N the same ramp the other way where the cell takes pairs; every other input held at a rail by an
ideal source (X_N of a pair at the other rail); a lumped capacitor of the table's index_2 point on
every output. Each edge starts from rest: two copies of the cell in one deck, X rising in one and
falling in the other, each from its DC state. (A falling edge a few ns after a rising one is not the
same edge: a DCVS tree's floating inner nodes settle for tens of ns, and dcvs_xor2_x1's Y_N rise at
(0.02 ns, 1 fF) took 91 ps with 1.5 ns since the last edge and 130 ps with 3 ns or more.) ngspice writes the waveforms (wrdata) and this file measures them:
delay from X's input-threshold crossing to each output's output-threshold crossing, transition
between the slew thresholds, the supply's charge per edge and its standing current before and after.

Written on purpose apart from the characterisers (views/characterise.py, views/arcs.py) and from the
real-driver layer's bench (signoff/liberty_check_bench.py): deck, ramp, windows, crossings and charges
are this file's own, so that an error in one is not repeated in the other. Shared:
characterisation/spice.py (the corner's model header and the ngspice run, one thread a run).

Results are cached by the digest of everything that feeds them (cache_key, signoff/simcache.py): the
deck text (netlist, corner, ramp, load, windows, step), the tools (ngspice's version, the kit's
ngspice files, characterisation/spice.py) and this file's own text. A changed input misses the cache
and is simulated.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from characterisation import spice
from signoff import simcache

# ngspice's largest time step. Halving it (1 ps) moves no delay or transition of the step study by more
# than the figure reports/liberty_check.md states (python -m signoff.liberty_exact --step-study).
TMAX = 2e-12
T0 = 0.2e-9                                   # the first ramp starts here (the DC state before it)
# the time an output is given after a ramp ends, before the next ramp: this + per F of load, x corner
WINDOW = 1.5e-9
WINDOW_PER_F = 0.1e-9 / 1e-15
STRETCH = {"typ": 1.0, "slow": 2.0, "fast": 0.8}
RETRIES = (1, 3)                              # window factors: an unsettled edge is re-run once, 3x longer
SETTLED = 0.05                                # an output ends within this fraction of VDD of its rail
STANDING = 0.2e-9                             # a state's standing current: the supply's mean over this long


class BenchError(RuntimeError):
    """The bench could not be built or the cell did not do what its function says."""


@dataclass(frozen=True)
class Dut:
    """A cell as the bench sees it. truth: {input bits in `inputs` order: output value of f}."""
    name: str
    text: str                 # .subckt ... .ends with X cards
    pins: tuple               # subckt pin order
    inputs: tuple             # logical inputs: A, B, ...
    pairs: bool               # each input comes as X / X_N
    outputs: tuple            # ((pin, 1 for f | 0 for !f), ...)
    truth: tuple              # ((bits, value), ...)
    supply: str = "VDD"
    ground: str = "VSS"

    def f(self, values: dict) -> int:
        bits = tuple(values[i] for i in self.inputs)
        return dict(self.truth)[bits]


def truth_of(inputs, fn) -> tuple:
    return tuple((bits, int(bool(fn(dict(zip(inputs, bits)))))) for bits in itertools.product((0, 1), repeat=len(inputs)))


def sensitising(dut: Dut, x: str) -> list:
    """The other inputs' vectors for which f depends on x, in truth-table order."""
    others = [i for i in dut.inputs if i != x]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        v = dict(zip(others, bits))
        if dut.f({**v, x: 0}) != dut.f({**v, x: 1}):
            out.append(v)
    return out


# ---------------------------------------------------------------------------------------------- deck

def ramp_time(slew: float, th: dict) -> float:
    """0-100 % time of a linear ramp whose slew_lower..slew_upper time is `slew`."""
    return slew / ((th["slew_upper"] - th["slew_lower"]) / 100.0)


def window(corner, load: float, factor: float = 1.0) -> float:
    return (WINDOW + WINDOW_PER_F * load) * STRETCH.get(corner.name, 1.0) * factor


def deck(dut: Dut, corner, x: str, vec: dict, slew: float, load: float, th: dict, factor: float = 1.0,
         tmax: float | None = None):
    """(deck text, edges): two copies of the cell, each from rest (its DC state): in copy r, X rises at
    T0; in copy f, X falls at T0. Each copy has its own supply source (its own charge), inputs and
    loads. edges = {tag: (ramp start, window end)}. tmax: ngspice's largest step (TMAX unless a step
    study halves it)."""
    tm = tmax or TMAX
    v = corner.vdd
    r = ramp_time(slew, th)
    end = T0 + r + window(corner, load, factor)
    up = f"pwl(0 0 {T0:.6g} 0 {T0 + r:.6g} {v:.6g})"
    down = f"pwl(0 {v:.6g} {T0:.6g} {v:.6g} {T0 + r:.6g} 0)"
    cards, probes = [], []
    for tag, (wave_x, wave_xn) in (("r", (up, down)), ("f", (down, up))):
        node = {dut.supply: f"vdd_{tag}", dut.ground: "0", x: f"x_{tag}"}
        cards += [f"Vdd_{tag} vdd_{tag} 0 {v:.6g}", f"Vx_{tag} x_{tag} 0 {wave_x}"]
        if dut.pairs:
            node[x + "_N"] = f"xn_{tag}"
            cards.append(f"Vxn_{tag} xn_{tag} 0 {wave_xn}")
        for o, b in vec.items():
            node[o] = f"vdd_{tag}" if b else "0"
            if dut.pairs:
                node[o + "_N"] = "0" if b else f"vdd_{tag}"
        for k, (o, _) in enumerate(dut.outputs):
            node[o] = f"o{k}_{tag}"
            cards.append(f"Cl{k}_{tag} o{k}_{tag} 0 {load:.6g}")
        miss = [q for q in dut.pins if q not in node]
        if miss:
            raise BenchError(f"{dut.name}: subckt pins {miss} are not inputs, outputs or supplies")
        cards.append(f"Xdut_{tag} " + " ".join(node[q] for q in dut.pins) + f" {dut.name}")
        probes += [f"v(x_{tag})"] + [f"v(o{k}_{tag})" for k in range(len(dut.outputs))] + [f"i(vdd_{tag})"]
    text = (spice.header(corner, f"exact layer {dut.name} {x} {vec_text(vec)} slew {slew:.6g} load {load:.6g}")
            + dut.text.rstrip() + "\n" + "\n".join(cards) + "\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            + f"tran {min(tm, r / 20):.6g} {end:.6g} 0 {tm:.6g}\nwrdata wave.txt {' '.join(probes)}\n.endc\n.end\n")
    return text, {"r": (T0, end), "f": (T0, end)}


def vec_text(vec: dict) -> str:
    return "".join(f"{k}{b}" for k, b in vec.items()) or "-"


# ---------------------------------------------------------------------------------------------- measurement

def cross(t, y, level: float, a: float, b: float, up: bool):
    """First time in [a, b] at which y passes `level` going up (up) or down; None if it does not."""
    i0 = max(int(np.searchsorted(t, a)), 1)
    i1 = int(np.searchsorted(t, b, side="right"))
    if i1 <= i0:
        return None
    d0, d1 = y[i0 - 1:i1 - 1] - level, y[i0:i1] - level
    hit = np.flatnonzero((d0 < 0) & (d1 >= 0)) if up else np.flatnonzero((d0 > 0) & (d1 <= 0))
    if hit.size == 0:
        return None
    k = hit[0]
    ta, tb = t[i0 - 1 + k], t[i0 + k]
    return float(ta + (tb - ta) * d0[k] / (d0[k] - d1[k])) if d0[k] != d1[k] else float(ta)


def integral(t, y, a: float, b: float) -> float:
    """Trapezoid integral of y over [a, b] on the simulator's own points (ends interpolated)."""
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inner], [np.interp(b, t, y)]))
    return float(np.sum(np.diff(tt) * (yy[1:] + yy[:-1]) / 2))


def mean_before(t, y, end: float) -> float:
    return integral(t, y, end - STANDING, end) / STANDING


def measure(cols: dict, dut: Dut, corner, x: str, vec: dict, th: dict, edges: dict) -> dict:
    """{'r'|'f': {'outs': {pin: {rises, delay, tran}}, 'q', 'i_before', 'i_after', 'span'}}; BenchError
    naming the edge and output when an output does not reach its rail within its window."""
    t = cols["time"]
    v = corner.vdd
    lin, lout = v * th["input"] / 100, v * th["output"] / 100
    lo, hi = v * th["slew_lower"] / 100, v * th["slew_upper"] / 100
    out = {}
    for tag, (a, end) in edges.items():
        x_up = tag == "r"
        vx, iv = cols[f"v(x_{tag})"], cols[f"i(vdd_{tag})"]
        t_in = cross(t, vx, lin, a, end, x_up)
        if t_in is None:
            raise BenchError(f"{dut.name} {x}: input never crossed {lin:.3g} V on edge {tag}")
        after = dut.f({**vec, x: 1 if x_up else 0})
        e = {"outs": {}}
        for k, (o, pol) in enumerate(dut.outputs):
            y = cols[f"v(o{k}_{tag})"]
            want = after if pol else 1 - after
            rises = want == 1
            end_v = float(np.interp(end, t, y))
            if abs(end_v - (v if rises else 0.0)) > SETTLED * v:
                raise BenchError(f"{dut.name} {x} {vec_text(vec)} edge {tag}: {o} at {end_v:.3g} V at the window end")
            t_mid = cross(t, y, lout, a, end, rises)
            t_a = cross(t, y, lo if rises else hi, a, end, rises)
            t_b = cross(t, y, hi if rises else lo, a, end, rises) if t_a is not None else None
            if t_mid is None or t_a is None or t_b is None:
                raise BenchError(f"{dut.name} {x} {vec_text(vec)} edge {tag}: {o} does not switch")
            e["outs"][o] = {"rises": rises, "delay": t_mid - t_in, "tran": t_b - t_a}
        e["q"] = integral(t, iv, a, end)
        e["i_before"], e["i_after"], e["span"] = mean_before(t, iv, a), mean_before(t, iv, end), end - a
        out[tag] = e
    return out


def read_wave(path) -> dict:
    lines = Path(path).read_text().splitlines()
    names = [s.lower() for s in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    return {n: data[:, k] for k, n in enumerate(names)}


# ---------------------------------------------------------------------------------------------- cache

def fingerprint() -> str:
    """What feeds every run besides its deck: the tools (signoff/simcache.py) and this file."""
    return simcache.digest(simcache.tools_digest(), Path(__file__).read_text())


def cache_key(deck_text: str) -> str:
    return simcache.digest(fingerprint(), deck_text)


# ---------------------------------------------------------------------------------------------- one point

def run_point(task) -> dict:
    """Pool worker: (dut, corner, x, vec, slew, load, th, run_dir, tmax) -> result (edges or error).
    Never reads the cache: signoff/liberty_exact.py does, and hands only the misses here."""
    dut, corner, x, vec, slew, load, th, run_dir, tmax = task
    why = ""
    for factor in RETRIES:
        text, edges = deck(dut, corner, x, vec, slew, load, th, factor, tmax)
        wave = Path(run_dir) / "wave.txt"
        wave.unlink(missing_ok=True)
        r = spice.run(text, run_dir, "exact", reuse=False)
        if r.rc != 0 or not wave.is_file():
            why = f"ngspice exit {r.rc} ({run_dir})"
            continue
        try:
            res = {"edges": measure(read_wave(wave), dut, corner, x, vec, th, edges), "factor": factor}
            wave.unlink(missing_ok=True)
            return res
        except BenchError as e:
            why = f"{e} ({run_dir})"
    return {"error": why}
