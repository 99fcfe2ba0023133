"""Flip-flop candidates for the topology study: size variants of a cells/seq/*.cell description
(written to build/ffstudy/cells, netlisted by build/bin/imslice_netlist) and the challenger, a
StrongARM sense-amplifier front end with a symmetric SR latch (written here as SPICE: it is a
study candidate, not a library cell)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import ffbench, spice

REPO = spice.REPO
TOOL = REPO / "build/bin/imslice_netlist"
OUT = spice.BUILD / "ffstudy"


def netlist(cell_file: Path, out: Path) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(TOOL), str(cell_file), "--out", str(out)], capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"imslice_netlist {cell_file}: {r.stderr.strip()}")
    name = re.search(r"^name\s+(\S+)", Path(cell_file).read_text(), re.M).group(1)
    return out / f"{name}.cdl"


def variant(base: str, name: str, **sizes) -> ffbench.FFModel:
    """cells/seq/BASE.cell with its name and the given size keys replaced (None removes a key)."""
    src = REPO / "cells/seq" / f"{base}.cell"
    if not src.exists():
        src = REPO / "cells/seq/study" / f"{base}.cell"
    text = src.read_text()
    lines = [ln for ln in text.splitlines()]
    keys = dict(sizes)
    out = []
    for ln in lines:
        w = ln.split("#")[0].split()
        if w and w[0] == "name":
            out.append(f"name {name}")
        elif w and w[0] in keys:
            if keys[w[0]] is not None:
                out.append(f"{w[0]} {keys[w[0]]}")
            keys.pop(w[0])
        else:
            out.append(ln)
    out += [f"{k} {v}" for k, v in keys.items() if v is not None]
    f = OUT / "cells" / f"{name}.cell"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("\n".join(out) + "\n")
    m = ffbench.cdl_model(netlist(f, OUT / "cdl"), note="schematic " + " ".join(f"{k}={v}" for k, v in sizes.items()))
    return m


def strongarm(name: str = "sa_ff", wt: float = 1.0, wi: float = 0.74, wxn: float = 0.74, wxp: float = 0.4,
              wpre: float = 0.3, wdn: float = 0.74, wdp: float = 1.0, wk: float = 0.3) -> ffbench.FFModel:
    """StrongARM latch (CLK tail, D/D_N pair, cross-coupled nMOS/pMOS, precharge of outputs and of
    the pair's drains while CLK = 0) and a symmetric SR latch: Q pulled up by a pMOS gated by SB and
    down by an nMOS gated by R = !RB (and the mirror for Q_N), with minimum cross-coupled keepers.
    No reset: the study compares the data path only."""
    def x(n, d, g, s, b, pm, w):
        return f"M{n} {d} {g} {s} {b} {'sg13_lv_pmos' if pm else 'sg13_lv_nmos'} m=1 w={w * 1000:.2f}n l=130.00n ng=1"
    dev = [
        x("NT", "tail", "CLK", "VSS", "VSS", 0, wt),
        x("N1", "x1", "D", "tail", "VSS", 0, wi), x("N2", "x2", "D_N", "tail", "VSS", 0, wi),
        x("N3", "sb", "rb", "x1", "VSS", 0, wxn), x("N4", "rb", "sb", "x2", "VSS", 0, wxn),
        x("P3", "sb", "rb", "VDD", "VDD", 1, wxp), x("P4", "rb", "sb", "VDD", "VDD", 1, wxp),
        x("P5", "sb", "CLK", "VDD", "VDD", 1, wpre), x("P6", "rb", "CLK", "VDD", "VDD", 1, wpre),
        x("P7", "x1", "CLK", "VDD", "VDD", 1, wpre), x("P8", "x2", "CLK", "VDD", "VDD", 1, wpre),
        x("PI0", "s", "sb", "VDD", "VDD", 1, 0.4), x("NI0", "s", "sb", "VSS", "VSS", 0, 0.3),
        x("PI1", "r", "rb", "VDD", "VDD", 1, 0.4), x("NI1", "r", "rb", "VSS", "VSS", 0, 0.3),
        x("PQ", "Q", "sb", "VDD", "VDD", 1, wdp), x("NQ", "Q", "r", "VSS", "VSS", 0, wdn),
        x("PQN", "Q_N", "rb", "VDD", "VDD", 1, wdp), x("NQN", "Q_N", "s", "VSS", "VSS", 0, wdn),
        x("PK0", "Q", "Q_N", "VDD", "VDD", 1, wk), x("NK0", "Q", "Q_N", "VSS", "VSS", 0, wk),
        x("PK1", "Q_N", "Q", "VDD", "VDD", 1, wk), x("NK1", "Q_N", "Q", "VSS", "VSS", 0, wk),
    ]
    cdl = f".SUBCKT {name} D D_N CLK Q Q_N VDD VSS\n" + "\n".join(dev) + "\n.ENDS\n"
    text, sub, pins, n = ffbench.cdl_to_spice(cdl)
    return ffbench.FFModel(sub, sub, pins, text=text, note="StrongARM + symmetric SR latch (study only)", devices=n)
