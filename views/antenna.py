"""Antenna data of a cell's pins for its LEF, from the cell's CDL (build/cells/<cell>.cdl):

- ANTENNAGATEAREA of a pin: the gate area W x L of every device whose gate is the pin's net (DCVS,
  buffer and interface inputs drive gates directly).
- ANTENNADIFFAREA of a pin: W x Act.c of every device whose drain or source is the pin's net, i.e.
  the least S/D diffusion the rules allow past the gate (Act.c), never more than is drawn: the
  area that protects a gate is not overstated (DSL inputs and every output lie on diffusion).
OpenROAD's check_antennas on the routed block reads them (flow/block.tcl).
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tech import tech  # noqa: E402


def _um(tok):
    m = re.match(r"([0-9.eE+-]+)([munp]?)", tok)
    return float(m.group(1)) * {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[m.group(2)]


def pin_areas(cdl_text: str, pins: list) -> dict:
    """{pin: (gate area um2, diffusion area um2)} for the given pins."""
    act_c = tech.rule("Act.c")
    gate = {p: 0.0 for p in pins}
    diff = {p: 0.0 for p in pins}
    for line in cdl_text.splitlines():
        w = line.split()
        if not w or w[0][:1] not in "Mm":
            continue
        d, g, s = w[1], w[2], w[3]
        par = dict(x.split("=", 1) for x in w[6:] if "=" in x)
        W, L = _um(par["w"]), _um(par["l"])
        if g in gate:
            gate[g] += W * L
        for n in {d, s}:
            if n in diff:
                diff[n] += W * act_c
    return {p: (round(gate[p], 6), round(diff[p], 6)) for p in pins}
