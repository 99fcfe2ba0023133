"""DC benches of the cells with no Liberty model: the Vref bias cell and the DSL cells.

Schematic level (the netlist stage's CDL), or any SPICE subckt with the same pins (e.g. the
KLayout LVS extraction of a layout, to catch a cut strap). ngspice runs through
characterisation/spice.py (kit models, corners typ/slow).

- vref_dc(subckt_text, cell, corner) -> V(VREF); VREF_WINDOW(corner) is the pass window.
- dsl_chain(cdls, gate, corner, vref, ...) -> per input vector: the full chain
  cmos2diff (one per input) -> DSL gate -> dsl_load -> diff2cmos, as the thesis's NAND chain
  (fig 4.1, 4.5: nMOS drivers into the open-source inputs, an extra load after the last gate).
  check_dsl() turns that into a list of failures (logic of the CMOS output, swing at the DSL
  output pair, full swing at the load's outputs).
"""
from __future__ import annotations

import itertools
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402

# Stated DC window of the Vref bias: VDD/2 + 0.10 V .. VDD - 0.20 V (the DSL optimum is about
# VDD/2 + Vthn; thesis 3.3.2).
VREF_LO_ABOVE_HALF = 0.10
VREF_HI_BELOW_VDD = 0.20
# DSL pass marks: the load outputs (full swing) beyond 80 % / below 20 % of VDD; the DSL output
# pair (low swing) apart by at least MIN_SWING.
FULL_HI, FULL_LO = 0.8, 0.2
MIN_SWING = 0.15


def vref_window(corner):
    return corner.vdd / 2 + VREF_LO_ABOVE_HALF, corner.vdd - VREF_HI_BELOW_VDD


def to_spice(text: str) -> str:
    """CDL (netlist stage) or KLayout-extracted subckt -> ngspice X calls of the kit devices."""
    out = []
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    for s in lines:
        s = s.strip()
        if not s or s.startswith("*"):
            continue
        s = s.replace("\\$", "n_").replace("$", "_")
        tok = s.split()
        if tok[0][0].upper() == "M":
            params = [p for p in tok[6:] if p.split("=")[0].lower() in ("w", "l")]
            out.append(" ".join(["X" + tok[0], *tok[1:6], *params]))
        elif tok[0].upper().startswith(".ENDS"):
            out.append(".ENDS")
        else:
            out.append(s)
    return "\n".join(out) + "\n"


def pins_of(text: str, cell: str) -> list[str]:
    for line in text.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].upper() == ".SUBCKT" and w[1] == cell:
            return w[2:]
    raise ValueError(f"no subckt {cell}")


def _op(deck: str, run_dir: Path, names: list[str], currents: list[str] = ()) -> dict:
    deck += ".control\nop\n" + "".join(f"print v({n})\n" for n in names)
    deck += "".join(f"print i({n})\n" for n in currents) + ".endc\n.end\n"
    r = spice.run(deck, run_dir, "dc")
    got = {}
    for n in names:
        m = re.search(rf"^v\({re.escape(n.lower())}\)\s*=\s*([-+0-9.eE]+)", r.log, re.M)
        got[n] = float(m.group(1)) if m else None
    for n in currents:
        m = re.search(rf"^i\({re.escape(n.lower())}\)\s*=\s*([-+0-9.eE]+)", r.log, re.M)
        got["i_" + n] = -float(m.group(1)) if m else None
    return got


def vref_dc(text: str, cell: str, corner_name: str, run_dir: Path, current: bool = False, meter_ohm=None):
    """V(VREF) of the bias cell (schematic or extracted subckt `cell`) at a corner;
    current=True: (V(VREF), static supply current in A). meter_ohm: a resistor from VREF to VSS, as a
    voltmeter would load it, so that a VREF cut off from the divider reads 0 V instead of leaving the
    simulation with a floating node."""
    c = spice.CORNERS[corner_name]
    pins = pins_of(text, cell)
    conn = {"VDD": "vdd", "VSS": "0", "VREF": "vref"}
    deck = spice.header(c, f"{cell} DC") + to_spice(text)
    deck += "Vdd vdd 0 {vdd}\n"
    deck += "X1 " + " ".join(conn.get(p, f"nc_{p}") for p in pins) + f" {cell}\n"
    if meter_ohm:
        deck += f"Rmeter vref 0 {meter_ohm:g}\n"
    got = _op(deck, run_dir, ["vref"], currents=["vdd"] if current else [])
    return (got["vref"], got.get("i_vdd")) if current else got["vref"]


def dsl_chain(cdls: dict, gate: str, inputs: list[str], corner_name: str, vref: float, run_dir: Path,
              with_load: bool = True) -> list[dict]:
    """cdls: cell name -> CDL text (gate, cmos2diff, dsl_load, diff2cmos). One .op per vector."""
    c = spice.CORNERS[corner_name]
    subckts = "".join(to_spice(cdls[k]) for k in (gate, "cmos2diff", "dsl_load", "diff2cmos"))
    res = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        deck = spice.header(c, f"{gate} DSL chain") + subckts + "Vdd vdd 0 {vdd}\n" + f"Vref vref 0 {vref}\n"
        gate_conn = {"VDD": "vdd", "VSS": "0", "VREF": "vref", "Y": "y", "Y_N": "y_n"}
        for x, b in zip(inputs, bits):
            deck += f"V{x} in_{x} 0 {c.vdd if b else 0}\n"
            deck += f"Xd{x} in_{x} {x.lower()} {x.lower()}_n vdd 0 cmos2diff\n"
            gate_conn[x], gate_conn[x + "_N"] = x.lower(), x.lower() + "_n"
        deck += "Xg " + " ".join(gate_conn[p] for p in pins_of(cdls[gate], gate)) + f" {gate}\n"
        if with_load:
            deck += "Xl y y_n z z_n vref vdd 0 dsl_load\n"
        deck += "Xo z z_n out vdd 0 diff2cmos\n"
        v = _op(deck, Path(run_dir) / ("v" + "".join(map(str, bits))), ["y", "y_n", "z", "z_n", "out"])
        v["bits"] = bits
        res.append(v)
    return res


def check_dsl(res: list[dict], f, vdd: float) -> list[str]:
    """Failures of one dsl_chain result against the function f(bits) -> 0/1."""
    bad = []
    for v in res:
        b = v["bits"]
        want = f(b)
        if any(v[k] is None for k in ("y", "y_n", "z", "z_n", "out")):
            bad.append(f"{b}: no operating point")
            continue
        hi, lo = (v["y"], v["y_n"]) if want else (v["y_n"], v["y"])
        if hi - lo < MIN_SWING:
            bad.append(f"{b}: DSL output swing {hi - lo:.3f} V < {MIN_SWING} V")
        zt, zc = (v["z"], v["z_n"]) if want else (v["z_n"], v["z"])
        if zt < FULL_HI * vdd or zc > FULL_LO * vdd:
            bad.append(f"{b}: load outputs {zt:.3f}/{zc:.3f} V not full swing")
        if (v["out"] > 0.5 * vdd) != bool(want):
            bad.append(f"{b}: CMOS output {v['out']:.3f} V, expected {want}")
    return bad
