"""ngspice benches of one DSL gate against Vref: DC levels, delay, static current after an edge,
maximum toggle rate. Used by characterisation/dsl_datasheet.py (the sweep) and its tests.

The bench (same for schematic and extracted netlists; any subckt with the CDL's pins):

    CMOS source -> cmos2diff -> A/A_N -> [gate under test] -> Y/Y_N -> dsl_load -> Z/Z_N
    (one cmos2diff per input)            (own supply VDUT)    (the thesis's end load)

The gate under test has a supply of its own (VDUT): its current is the current of its input
loads (the cross-coupled nMOS-pMOS pairs fed by the previous stage) as in a chain. The DSL pair is
read at Y/Y_N (the gate's open drains, held up by the load's cascodes); the differential signal is
V(Y) - V(Y_N). One input switches; the others hold the values that make Y depend on it.
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402

SLEW = 30e-12        # CMOS source edges into cmos2diff
T0 = 1e-9            # first edge
HOLD = 30e-9         # slow bench: each input state held 30 ns (the cascode nodes creep for ns)
AFTER = (5e-9, 25e-9)  # static current read this long after each edge (mean over +-0.25 ns)
WIN = 0.25e-9
CYCLES = 4           # toggle bench: cycles simulated; the last one is measured
RATE_FRACTION = 0.8  # max toggle rate: swing stays >= 80 % of its slow-rate value
P_SLOW, P_FAST = 10e-9, 0.05e-9   # toggle period search interval
BISECT = 7
MIN_SWING = 0.15     # a DSL pair closer than this (V) does not count as a logic value (dc_bench.MIN_SWING)
IMSLICE = ROOT / "build/bin/imslice"


# ---------------------------------------------------------------------------------------------
# netlists and functions

@dataclass
class Subckt:
    name: str
    pins: list[str]
    text: str
    note: str


def subckt_from(path: Path | str, cell: str, note: str = "") -> Subckt:
    """An extracted netlist (extraction/pex.py: pins in CDL order) or a CDL (M cards -> X calls)."""
    from signoff.common import cdl_to_spice
    from extraction.pex import subckt_pins
    text = Path(path).read_text(errors="replace")
    if Path(path).suffix == ".cdl":
        text = cdl_to_spice(text)
    first = Path(path).read_text(errors="replace").splitlines()[0]
    return Subckt(cell, subckt_pins(text, cell), text, note or first.lstrip("* ").strip())


def cell_file(cell: str) -> Path:
    return ROOT / "cells" / f"{cell}.cell"


def function_of(cell: str) -> tuple[list[str], list[int]]:
    """(inputs, truth) of a DSL cell, from its cell file through the generator's own parser:
    truth[m] with m = sum(bit_i << i), input 0 = bit 0."""
    inputs, func = None, None
    for n, raw in enumerate(cell_file(cell).read_text().splitlines(), 1):
        w = raw.split("#")[0].split()
        if w[:1] == ["inputs"]:
            inputs = w[1:]
        elif w[:1] == ["function"]:
            func = "".join(w[1:])
    if not inputs or not func:
        raise ValueError(f"{cell_file(cell)}: {cell}: no 'inputs' or 'function' line")
    r = subprocess.run([str(IMSLICE), "synth", "--expr", func], capture_output=True, text=True)
    m = re.search(r"truth table ([01][01 ]*) \(minterm (\d+) first\)", r.stdout)  # grouped by 4 beyond 2 inputs
    if r.returncode != 0 or not m:
        raise ValueError(f"{cell_file(cell)}: {cell}: imslice synth cannot read '{func}': {r.stderr.strip()}")
    s = m.group(1).replace(" ", "")
    return inputs, [int(s[len(s) - 1 - k]) for k in range(len(s))]


def value(truth: list[int], bits: dict[str, int], inputs: list[str]) -> int:
    return truth[sum(bits[x] << i for i, x in enumerate(inputs))]


def sensitise(truth: list[int], inputs: list[str], sw: str) -> tuple[dict[str, int], bool] | None:
    """Values of the other inputs that make the output depend on `sw`; (values, inverting)."""
    others = [x for x in inputs if x != sw]
    for vals in itertools.product((1, 0), repeat=len(others)):
        b = dict(zip(others, vals))
        lo, hi = value(truth, {**b, sw: 0}, inputs), value(truth, {**b, sw: 1}, inputs)
        if lo != hi:
            return b, hi == 0
    return None


# ---------------------------------------------------------------------------------------------
# decks

def _circuit(cells: dict[str, Subckt], gate: str, corner: spice.Corner, vref: float, src: dict[str, str],
             with_load: bool, title: str) -> str:
    g = cells[gate]
    deck = spice.header(corner, title)
    deck += "".join(cells[k].text + "\n" for k in sorted(set([gate, "cmos2diff", "dsl_load"])))
    deck += f"Vdd vdd 0 {corner.vdd:g}\nVdut vdut 0 {corner.vdd:g}\nVref vref 0 {vref:g}\n"
    conn = {"Y": "y", "Y_N": "y_n", "VREF": "vref", "VDD": "vdut", "VSS": "0"}
    c2d = cells["cmos2diff"]
    for x, s in src.items():
        deck += f"V{x} in_{x.lower()} 0 {s}\n"
        cc = {"A": f"in_{x.lower()}", "Y": x.lower(), "Y_N": x.lower() + "_n", "VDD": "vdd", "VSS": "0"}
        deck += f"Xd{x} " + " ".join(cc[p] for p in c2d.pins) + " cmos2diff\n"
        conn[x], conn[x + "_N"] = x.lower(), x.lower() + "_n"
    deck += "Xg " + " ".join(conn[p] for p in g.pins) + f" {g.name}\n"
    if with_load:
        lc = {"A": "y", "A_N": "y_n", "Y": "z", "Y_N": "z_n", "VREF": "vref", "VDD": "vdd", "VSS": "0"}
        deck += "Xl " + " ".join(lc[p] for p in cells["dsl_load"].pins) + " dsl_load\n"
    deck += "Bdout dout 0 V=v(y)-v(y_n)\n"
    return deck


def dc_levels(cells, gate, inputs, truth, corner, vref, run_dir, with_load=True) -> list[dict]:
    """.op at every input vector: V(Y), V(Y_N), V(Z), V(Z_N), the gate's supply current."""
    v = corner.vdd
    src = {x: "dc 0" for x in inputs}
    deck = _circuit(cells, gate, corner, vref, src, with_load, f"{gate} DC levels")
    deck += ".control\n"
    vecs = list(itertools.product((0, 1), repeat=len(inputs)))
    for bits in vecs:
        for x, b in zip(inputs, bits):
            deck += f"alter V{x} dc = {v if b else 0:g}\n"
        deck += "op\n" + 'echo "@vec ' + "".join(map(str, bits)) + '"\n'
        deck += "print v(y) v(y_n) v(z) v(z_n) i(vdut)\n" if with_load else "print v(y) v(y_n) i(vdut)\n"
    deck += ".endc\n.end\n"
    r = spice.run(deck, run_dir, "dc")
    rows = []
    for block in r.log.split("@vec ")[1:]:
        bits = tuple(int(c) for c in block.split()[0])
        got = {}
        for k in ("y", "y_n", "z", "z_n"):
            m = re.search(rf"^v\({k}\)\s*=\s*([-+0-9.eE]+)", block, re.M)
            got[k] = float(m.group(1)) if m else None
        m = re.search(r"^i\(vdut\)\s*=\s*([-+0-9.eE]+)", block, re.M)
        got["i"] = -float(m.group(1)) if m else None
        want = value(truth, dict(zip(inputs, bits)), inputs)
        ok = got["y"] is not None and got["y_n"] is not None
        got["swing"] = (got["y"] - got["y_n"]) * (1 if want else -1) if ok else None
        rows.append(dict(bits=bits, want=want, **got))
    if len(rows) != len(vecs):
        rows += [dict(bits=b, want=None, y=None, y_n=None, swing=None, i=None) for b in vecs[len(rows):]]
    return rows


def slow_edges(cells, gate, inputs, truth, sw, corner, vref, run_dir, with_load=True) -> dict:
    """Input `sw` rises at T0 and falls at T0 + HOLD (others sensitised): delay of each output edge
    (differential zero crossing of the input pair to that of the output pair), the gate's supply
    current 5 ns and 25 ns after each edge, and the pair's differential voltage at the end of each
    state (the slow-rate swing)."""
    v = corner.vdd
    sens, inv = sensitise(truth, inputs, sw)
    src = {x: f"dc {v * sens[x]:g}" for x in inputs if x != sw}
    src[sw] = f"pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {HOLD - SLEW:.4g} {2 * HOLD:.4g})"
    deck = _circuit(cells, gate, corner, vref, src, with_load, f"{gate} edges on {sw}")
    deck += f"Bdin din 0 V=v({sw.lower()})-v({sw.lower()}_n)\n"
    meas = []
    for k, te in (("r", T0), ("f", T0 + HOLD)):      # k: edge of the input
        meas.append(f".meas tran td_{k} trig v(din) val=0 cross=1 td={te - 0.1e-9:.4g} "
                    f"targ v(dout) val=0 cross=1 td={te - 0.1e-9:.4g}")
        for a in AFTER:
            t = te + a
            meas.append(f".meas tran i{k}_{a * 1e9:.0f} avg i(vdut) from={t - WIN:.4g} to={t + WIN:.4g}")
        meas.append(f".meas tran d{k} find v(dout) at={te + HOLD - 0.05e-9:.4g}")
    deck += f".tran 5p {T0 + 2 * HOLD:.4g} 0 20p\n" + "\n".join(meas) + "\n.end\n"
    r = spice.run(deck, run_dir, "edges")
    out = {"input": sw, "inverting": inv, "sens": sens, "rc": r.rc}
    for k in ("r", "f"):
        td = r[f"td_{k}"]
        out[f"td_{k}"] = td if td is not None and 0 < td < HOLD / 2 else None
        for a in AFTER:
            i = r[f"i{k}_{a * 1e9:.0f}"]
            out[f"i{k}_{a * 1e9:.0f}"] = None if i is None else -i
    # after the rising input edge the output is 0 when inverting, 1 otherwise (d > 0 means Y high)
    want_r = 0 if inv else 1
    dr, df = r["dr"], r["df"]
    out["swing_r"] = None if dr is None else dr * (1 if want_r else -1)
    out["swing_f"] = None if df is None else df * (-1 if want_r else 1)
    return out


def toggle_swing(cells, gate, inputs, truth, sw, corner, vref, period, run_dir, with_load=True) -> float | None:
    """Input `sw` toggles with `period` for CYCLES cycles: min(max dout, -min dout) over the last
    cycle (the differential swing both ways; negative when the pair no longer changes sign)."""
    v = corner.vdd
    sens, _ = sensitise(truth, inputs, sw)
    src = {x: f"dc {v * sens[x]:g}" for x in inputs if x != sw}
    src[sw] = f"pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {period / 2 - SLEW:.4g} {period:.4g})"
    deck = _circuit(cells, gate, corner, vref, src, with_load, f"{gate} toggling {sw} at {1e-9 / period:.3f} GHz")
    t1, t2 = T0 + (CYCLES - 1) * period, T0 + CYCLES * period
    deck += (f".tran {min(2e-12, period / 200):.3g} {t2:.4g} 0 {period / 100:.3g}\n"
             f".meas tran hi max v(dout) from={t1:.4g} to={t2:.4g}\n"
             f".meas tran lo min v(dout) from={t1:.4g} to={t2:.4g}\n.end\n")
    r = spice.run(deck, run_dir, "toggle")
    if r["hi"] is None or r["lo"] is None:
        return None
    return min(r["hi"], -r["lo"])


def max_toggle(cells, gate, inputs, truth, sw, corner, vref, slow_swing, run_dir, with_load=True):
    """Highest toggle frequency (1/period, Hz) at which the swing stays >= RATE_FRACTION of the
    slow-rate swing, by bisection in log(period) between P_SLOW and P_FAST. None when even P_SLOW fails."""
    if slow_swing is None or slow_swing <= 0:
        return None, []
    need = RATE_FRACTION * slow_swing
    tried = []

    def ok(p):
        s = toggle_swing(cells, gate, inputs, truth, sw, corner, vref, p, Path(run_dir) / f"p{p * 1e12:.0f}", with_load)
        tried.append((p, s))
        return s is not None and s >= need
    if not ok(P_SLOW):
        return None, tried
    lo, hi = P_FAST, P_SLOW     # hi passes; lo assumed to fail (checked last)
    if ok(P_FAST):
        return 1 / P_FAST, tried
    for _ in range(BISECT):
        mid = math.sqrt(lo * hi)
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return 1 / hi, tried
