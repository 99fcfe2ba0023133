"""A block of the kit's own cells (sg13g2_stdcell) placed and routed by OpenROAD, merged with the
kit's GDS, signed off (kit DRC, kit LVS) and Magic-extracted (C) as one flat cell: the kit side of
every block comparison, extracted the same way as our blocks (flow/block.py, extraction/pex.py).

    from flow import kit_block
    res = kit_block.run(top, ports, insts, out)     # ports: [(name, "input"|"output")], insts: [(cell, name, {pin: net})]

Nothing of the kit is copied: the LEF, Liberty, CDL and GDS are read where they lie in $PDK_ROOT;
ORFS's ihp-sg13g2 platform gives the routing tracks (make_tracks.tcl) and def2stream.py the merge.
"""
from __future__ import annotations

import json
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from flow import block as fb  # noqa: E402

STD = fb.KIT / "libs.ref/sg13g2_stdcell"
TECH_LEF = STD / "lef/sg13g2_tech.lef"
CELL_LEF = STD / "lef/sg13g2_stdcell.lef"
LIB_TYP = STD / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CDL = STD / "cdl/sg13g2_stdcell.cdl"
GDS = STD / "gds/sg13g2_stdcell.gds"
TRACKS = fb.PLATFORM / "make_tracks.tcl"


class KitBlockError(RuntimeError):
    pass


def log(msg):
    print(f"[kit-block] {msg}", flush=True)


def verilog(top, ports, insts) -> str:
    L = [f"module {top} (" + ", ".join(p for p, _ in ports) + ");"]
    L += [f"  {d} {p};" for p, d in ports]
    nets = sorted({n for _, _, c in insts for n in c.values()} - {p for p, _ in ports})
    L += [f"  wire {n};" for n in nets]
    for cell, name, conn in insts:
        L.append(f"  {cell} {name} (" + ", ".join(f".{k}({v})" for k, v in conn.items()) + ");")
    return "\n".join(L + ["endmodule", ""])


def cdl(top, ports, insts) -> str:
    """The block's reference netlist for the kit LVS: the kit's own cell CDL, instanced by name."""
    text = CDL.read_text()
    order = {}
    for cell, _, _ in insts:
        m = re.search(rf"^\.SUBCKT {cell} (.*)$", text, re.M | re.I)
        if not m:
            raise KitBlockError(f"{top}: {cell} not in {CDL}")
        order[cell] = m.group(1).split()
    # the kit's subckts pasted from where they lie (build/ only; KLayout's CDL reader cuts an
    # .INCLUDE path at its '-')
    L = [re.search(rf"^\.SUBCKT {c} .*?^\.ENDS", text, re.M | re.S | re.I).group(0) for c in sorted(order)]
    L += [f".SUBCKT {top} " + " ".join([p for p, _ in ports] + ["VDD", "VSS"])]
    for cell, name, conn in insts:
        c = dict(conn, VDD="VDD", VSS="VSS")
        missing = [p for p in order[cell] if p not in c]
        if missing:
            raise KitBlockError(f"{top}: instance {name} ({cell}): no net for pins {missing}")
        L.append(f"X{name} " + " ".join(c[p] for p in order[cell]) + f" {cell}")
    return "\n".join(L + [".ENDS", ""])


def params(top, v, out, util, density, aspect=1.0, margin=5.0) -> str:
    P = {"tech_lef": TECH_LEF, "cell_lef": CELL_LEF, "lib": LIB_TYP, "verilog": v, "top": top, "out": out,
         "util": util, "density": density, "aspect": aspect, "margin": margin, "tracks_tcl": TRACKS}
    return "".join(f"set P({k}) {{{val}}}\n" for k, val in P.items())


def tie_floating(ext: Path, top: str) -> int:
    """Nodes Magic extracts with capacitors only (no device, no port: the lone GatPoly piece of each
    sg13g2_fill_1/2 filler, one per filler) make ngspice's matrix singular; each gets 1 Tohm to VSS (no current at 1.2 V), its
    capacitance kept. Returns how many."""
    lines = ext.read_text().splitlines()
    sub = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    ports = set(lines[sub].split()[2:])
    dev, cap = set(), set()
    for l in lines[sub + 1:]:
        t = l.split()
        if not t or t[0].startswith(("*", "+", ".")):
            continue
        if t[0][0] in "Cc":
            cap.update(t[1:3])
        else:
            dev.update(x for x in t[1:] if "=" not in x)
    floating = sorted(cap - dev - ports - {"0"})
    if floating:
        end = max(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
        lines[end:end] = [f"* {len(floating)} capacitor-only (floating) nodes tied to VSS by 1 Tohm (flow/kit_block.py)"] + \
                         [f"Rfloat{k} {n} VSS 1e12" for k, n in enumerate(floating)]
        ext.write_text("\n".join(lines) + "\n")
    return len(floating)


def run(top, ports, insts, out: Path, util=50, density=0.6, aspect=1.0, signoff=True) -> dict:
    """Place, route, merge, sign off and extract. Returns a dict (also out/result.json) with the
    extracted netlist's path, its pin order, the route DRC count, kit DRC / LVS verdicts and areas."""
    from extraction import pex
    from signoff import common as so
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    v = out / f"{top}.v"
    v.write_text(verilog(top, ports, insts))
    ref = out / f"{top}.cdl"
    ref.write_text(cdl(top, ports, insts))
    (out / "params.tcl").write_text(params(top, v, out, util, density, aspect))
    log(f"{top}: {len(insts)} kit cells, OpenROAD place and route")
    rc, text = fb.run([fb.OPENROAD, "-no_init", "-exit", REPO / "flow/kit_block.tcl"], out / "openroad.log",
                      env={"KIT_BLOCK_PARAMS": str(out / "params.tcl")})
    if rc != 0 or "] done" not in text:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise KitBlockError(f"{top}: openroad failed (exit {rc}): {tail} (log {out / 'openroad.log'})")
    res = {"top": top, "cells": len(insts)}
    res["route_drc"] = int(re.search(r"^ROUTE_DRC (\d+)", text, re.M).group(1))
    res["pg"] = {n: bool(re.search(rf"^PGCHECK {n} PASS", text, re.M)) for n in ("VDD", "VSS")}
    res["cell_area_um2"] = float(re.search(r"^CELL_AREA (\S+)", text, re.M).group(1))
    m = re.search(r"^CORE (\S+) (\S+)", text, re.M)
    res["core_um"] = [float(m.group(1)), float(m.group(2))]
    log(f"{top}: routed, {res['route_drc']} routing DRC, core {res['core_um'][0]} x {res['core_um'][1]} um "
        f"({time.time() - t0:.0f} s)")
    merged = fb.merge(out, top, [GDS], [TECH_LEF, CELL_LEF])
    gds = out / f"{top}_flat.gds"
    fb.label(merged, gds, top, out / f"{top}.def", flat=True)
    if signoff:
        d = so.drc(gds, top, out / "drc")
        l_ = so.lvs(gds, top, ref, out / "lvs")
        res["drc"] = {"count": d.count, "passed": d.passed}
        res["lvs"] = {"passed": l_.passed, "reason": l_.reason}
        log(f"{top}: kit DRC {d.count} items, kit LVS {'match' if l_.passed else 'NO MATCH: ' + str(l_.reason)}")
    ext = pex.extract(gds, top, "magic", "C", cdl=ref, out=out / f"{top}.magic_C.spice", run_dir=out / "magic")
    res["floating_nodes"] = tie_floating(ext, top)
    res["netlist"] = str(ext)
    res["pins"] = pex.subckt_pins(ext.read_text(), top)
    res["seconds"] = round(time.time() - t0, 1)
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    log(f"{top}: Magic C netlist {ext.name} ({res['seconds']} s in all)")
    return res
