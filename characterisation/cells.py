"""Schematic netlists of the DCVS cells used by the benches, and a pluggable netlist source.

A DCVS gate is a cross-coupled sg13_lv_pmos pair (each gate on the other output) over two
complementary nMOS trees. Q = f(inputs): the tree on Q conducts when f = 0 (pulls Q low) and
the tree on QB conducts when f = 1. Trees here are written by hand from the thesis's figures
(nand2: series on Q, parallel on QB; xor2: 6 devices, 2 levels; maj3: the thesis's 8-device
shared full-adder carry tree, 3 levels); the synthesiser's trees can replace them later.

Logical pin names: the true inputs A, B, C, their complements A_N, B_N, C_N, outputs Q, QB,
rails VDD, VSS. Every bench talks to a cell through a GateModel, which maps these logical pins
onto the subckt's own pin order, so an extracted layout netlist (Magic or klayout-pex) can
stand in for the schematic with no change to the benches.
"""
from __future__ import annotations

import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tech import tech  # noqa: E402

from .spice import STDCELL_SPICE  # noqa: E402

L_UM = 0.13
# Room for Activ in the 5.04 um slice: nMOS between 0.30 and the NWell edge less NW.d,
# pMOS between the NWell edge plus NW.c and 4.80 (below the VDD rail and its Metal1 space).
NMOS_ACTIV_Y = (0.30, tech.nmos_ymax())
PMOS_ACTIV_Y = (tech.pmos_ymin(), 4.80)
WN_FINGER_MAX = round(NMOS_ACTIV_Y[1] - NMOS_ACTIV_Y[0], 3)   # 2.33 um
WP_FINGER_MAX = round(PMOS_ACTIV_Y[1] - PMOS_ACTIV_Y[0], 3)   # 1.55 um
W_MIN = 0.15


def fingers(w: float, wmax: float) -> int:
    return max(1, math.ceil(round(w / wmax, 6)))


@dataclass(frozen=True)
class DcvsSpec:
    name: str
    inputs: tuple[str, ...]
    func: Callable[..., bool]
    # (drain, gate, source) of each nMOS; nodes Q, QB, VSS or internal names
    tree: tuple[tuple[str, str, str], ...]
    # values of the other inputs that make Q follow A (Q = A, or Q = not A): used by chains/benches
    sensitise: dict = field(default_factory=dict)
    inverting: bool = True   # Q = not A when sensitised


def f_nand2(A, B):
    return not (A and B)


def f_xor2(A, B):
    return A != B


def f_maj3(A, B, C):
    return (A + B + C) >= 2


DCVS = {
    "dcvs_nand2": DcvsSpec(
        "dcvs_nand2", ("A", "B"), f_nand2,
        (("Q", "A", "n1"), ("n1", "B", "VSS"),          # Q low when A.B
         ("QB", "A_N", "VSS"), ("QB", "B_N", "VSS")),   # QB low when not A + not B
        {"B": 1}, True),
    "dcvs_xor2": DcvsSpec(
        "dcvs_xor2", ("A", "B"), f_xor2,
        (("nb", "B", "VSS"), ("nbn", "B_N", "VSS"),     # bottom level B / B_N
         ("Q", "A", "nb"), ("Q", "A_N", "nbn"),         # Q low when A == B
         ("QB", "A_N", "nb"), ("QB", "A", "nbn")),      # QB low when A != B
        {"B": 0}, False),
    "dcvs_maj3": DcvsSpec(
        "dcvs_maj3", ("A", "B", "C"), f_maj3,
        (("nc", "C", "VSS"), ("ncn", "C_N", "VSS"),     # level 1: C
         ("QB", "B", "nc"), ("nm", "B_N", "nc"),          # level 2: B
         ("Q", "B_N", "ncn"), ("nm", "B", "ncn"),
         ("QB", "A", "nm"), ("Q", "A_N", "nm")),           # level 3: A (shared node nm)
        {"B": 1, "C": 0}, False),
}
# Trees as the synthesiser shares them (the layout cells use these): checked against the sizes.
DCVS_SHARED = {
    "dcvs_nand2_shared": DcvsSpec(
        "dcvs_nand2_shared", ("A", "B"), f_nand2,
        (("Q", "A", "n1"), ("QB", "A_N", "n1"), ("n1", "B", "VSS"),   # B shared at the bottom
         ("QB", "B_N", "VSS")),
        {"B": 1}, True),
}
ALL_DCVS = {**DCVS, **DCVS_SHARED}

# maj3 puts the switching input A at the top of the stack (nearest the outputs), as the fastest.


def comp(p: str) -> str:
    return p[:-2] if p.endswith("_N") else p + "_N"


def dcvs_pins(spec: DcvsSpec) -> list[str]:
    pins = []
    for i in spec.inputs:
        pins += [i, i + "_N"]
    return pins + ["Q", "QB", "VDD", "VSS"]


def dcvs_subckt(spec: DcvsSpec, wn: float, wp: float, name: str | None = None,
                drop: int | None = None) -> str:
    """SPICE subckt of a DCVS gate: every tree nMOS at wn, both latch pMOS at wp (um, total).
    `drop` removes tree device number `drop` (a planted fault for the tests)."""
    name = name or spec.name
    ngn, ngp = fingers(wn, WN_FINGER_MAX), fingers(wp, WP_FINGER_MAX)
    lines = [f".subckt {name} " + " ".join(dcvs_pins(spec)),
             f"* schematic: tree nMOS W={wn:g}u ng={ngn}, latch pMOS W={wp:g}u ng={ngp}, L={L_UM}u"]
    for k, (d, g, s) in enumerate(spec.tree):
        if k == drop:
            lines.append(f"* MN{k} removed (planted fault)")
            continue
        lines.append(f"XMN{k} {d} {g} {s} VSS sg13_lv_nmos w={wn:g}u l={L_UM}u ng={ngn}")
    lines.append(f"XMP0 Q QB VDD VDD sg13_lv_pmos w={wp:g}u l={L_UM}u ng={ngp}")
    lines.append(f"XMP1 QB Q VDD VDD sg13_lv_pmos w={wp:g}u l={L_UM}u ng={ngp}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@dataclass
class GateModel:
    """Where a cell's netlist comes from and how its pins are ordered.

    text: subckt text to paste into the deck, or None when `include` names a file.
    pins: the subckt's pins in order, as logical names (Q, QB, A, A_N, ..., VDD, VSS).
    """
    subckt: str
    pins: list[str]
    text: str | None = None
    include: Path | None = None
    spec: DcvsSpec | None = None
    note: str = ""

    def definition(self) -> str:
        if self.text is not None:
            return self.text
        return f'.include "{self.include}"\n'

    def instance(self, inst: str, conn: dict[str, str]) -> str:
        """X card connecting logical pin -> net; unmapped logical pins are an error."""
        missing = [p for p in self.pins if p not in conn]
        if missing:
            raise KeyError(f"{self.subckt}: no net for pins {missing}")
        return f"X{inst} " + " ".join(conn[p] for p in self.pins) + f" {self.subckt}\n"


def dcvs_schematic(cell: str, wn: float, wp: float, drop: int | None = None,
                   tag: str = "") -> GateModel:
    spec = ALL_DCVS[cell]
    name = cell + (tag or "")
    return GateModel(name, dcvs_pins(spec), text=dcvs_subckt(spec, wn, wp, name, drop), spec=spec,
                     note=f"schematic Wn={wn:g} Wp={wp:g}" + (f" (MN{drop} removed)" if drop is not None else ""))


def dcvs_extracted(cell: str, path: Path | str, subckt: str, pins: list[str]) -> GateModel:
    """An extracted layout netlist (e.g. Magic's X calls to sg13_lv_nmos/pmos) in place of the
    schematic. `pins` lists the subckt's pin order in logical names."""
    return GateModel(subckt, list(pins), include=Path(path).resolve(), spec=DCVS[cell],
                     note=f"extracted {path}")


# Kit cells, included from where they lie in the kit (never copied).
KIT_NAND2 = GateModel("sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], include=STDCELL_SPICE,
                      note="kit sg13g2_nand2_1 (stdcell spice)")
KIT_INV = GateModel("sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], include=STDCELL_SPICE,
                    note="kit sg13g2_inv_1 (stdcell spice)")


def vectors(spec: DcvsSpec):
    for bits in itertools.product((0, 1), repeat=len(spec.inputs)):
        yield dict(zip(spec.inputs, bits))
