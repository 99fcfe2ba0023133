"""Kit cells for sign-off proofs, and planted faults made by code in copies under build/.

    gds, cdl = extract_kit_cell("sg13g2_nand2_1", out_dir)     # never into the repository
    info = m1_spacing_cut(gds, cell, out_gds)                  # two Metal1 shapes closer than M1.b
    info = remove_only_contact(gds, cell, out_gds, "A")        # the single contact of the node under label A
    info = cut_gate(gds, cell, out_gds, "B")                   # GatPoly split between the B contact and a gate
    change_w(cdl, cell, out_cdl, "MN0", "1.00u")               # one device's W changed in the reference

Each function checks that the fault is what it claims (e.g. the contact really was the only one
of its node) and raises FaultError otherwise, so a proof cannot silently plant nothing.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff.common import KIT  # noqa: E402
from tech import tech  # noqa: E402

STDCELL_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


class FaultError(RuntimeError):
    pass


def extract_kit_cell(name, out_dir):
    """Write <out_dir>/<name>.gds (the cell and its children) and <name>.cdl (its subckt)."""
    out_dir = Path(out_dir)
    if ROOT in out_dir.resolve().parents and (ROOT / "build") not in [out_dir.resolve(), *out_dir.resolve().parents]:
        raise FaultError(f"{out_dir}: kit cells are extracted under build/ only, never into the repository")
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(STDCELL_GDS))
    if not ly.has_cell(name):
        raise FaultError(f"{STDCELL_GDS}: cell {name}: not in the kit library")
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(ly.cell(name).cell_index())
    gds = out_dir / f"{name}.gds"
    ly.write(str(gds), opt)
    m = re.search(rf"^\.SUBCKT {re.escape(name)}\s.*?^\.ENDS\b.*?$", STDCELL_CDL.read_text(), re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{STDCELL_CDL}: cell {name}: no subckt")
    cdl = out_dir / f"{name}.cdl"
    cdl.write_text(m.group(0) + "\n")
    return gds, cdl


def _load(gds, cell):
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise FaultError(f"{gds}: cell {cell}: not in the layout")
    return ly, ly.cell(cell)


def _li(ly, name):
    return ly.layer(*tech.layer(name))


def _um(ly, x):
    return int(round(x / ly.dbu))


def _label_point(ly, top, label):
    for lname in ("Metal1.text", "Metal1.pin"):
        for s in top.shapes(_li(ly, lname)).each():
            if s.is_text() and s.text_string == label:
                return s.text.trans.disp
    raise FaultError(f"cell {top.name}: no Metal1 label '{label}'")


def m1_spacing_cut(gds, cell, out_gds, gap_um=None):
    """Add a Metal1 box above the highest Metal1 shape, gap_um (default M1.b - 0.02) away:
    two Metal1 shapes closer than M1.b. The box is wide and tall enough for M1.a and M1.d."""
    gap_um = round(tech.rule("M1.b") - 0.02, 3) if gap_um is None else gap_um
    if gap_um >= tech.rule("M1.b"):
        raise FaultError(f"gap {gap_um} is not below M1.b {tech.rule('M1.b')}")
    ly, top = _load(gds, cell)
    m1 = kdb.Region(top.begin_shapes_rec(_li(ly, "Metal1"))).merged()
    if m1.is_empty():
        raise FaultError(f"{gds}: cell {cell}: no Metal1")
    hi = max(m1.each(), key=lambda p: p.bbox().top).bbox()
    cx = hi.center().x
    w = _um(ly, 0.4)
    box = kdb.Box(cx - w // 2, hi.top + _um(ly, gap_um), cx + w // 2, hi.top + _um(ly, gap_um) + w)
    top.shapes(_li(ly, "Metal1")).insert(box)
    # the gap really is below M1.b, measured
    viol = kdb.Region(top.begin_shapes_rec(_li(ly, "Metal1"))).space_check(_um(ly, tech.rule("M1.b")))
    if viol.is_empty():
        raise FaultError("planted M1 box did not make an M1.b space violation")
    ly.write(str(out_gds))
    return {"box_um": [round(v * ly.dbu, 3) for v in (box.left, box.bottom, box.right, box.top)], "gap_um": gap_um}


def remove_only_contact(gds, cell, out_gds, label):
    """Delete the poly contact of the gate node under Metal1 label `label`; it must be the only
    contact between that GatPoly island and Metal1."""
    ly, top = _load(gds, cell)
    pt = _label_point(ly, top, label)
    m1 = kdb.Region(top.shapes(_li(ly, "Metal1"))).merged()
    pin_shape = [p for p in m1.each() if p.inside(pt) or p.bbox().contains(pt)]
    if not pin_shape:
        raise FaultError(f"cell {cell}: label {label} is not on a Metal1 shape")
    pin_r = kdb.Region(pin_shape[0])
    poly = kdb.Region(top.shapes(_li(ly, "GatPoly"))).merged()
    activ = kdb.Region(top.shapes(_li(ly, "Activ")))
    cont_layer = top.shapes(_li(ly, "Cont"))
    conts = [s for s in cont_layer.each() if s.is_box()]
    gate_conts = [s for s in conts
                  if not kdb.Region(s.box).interacting(pin_r).is_empty()
                  and not kdb.Region(s.box).interacting(poly).is_empty()
                  and kdb.Region(s.box).interacting(activ).is_empty()]
    places = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in gate_conts}
    if len(places) != 1:
        raise FaultError(f"cell {cell}: node {label} has {len(places)} poly contacts, not exactly one")
    island = poly.interacting(kdb.Region(gate_conts[0].box))
    all_on_island = {(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in conts
                     if not kdb.Region(s.box).interacting(island).is_empty()}
    if all_on_island != places:
        raise FaultError(f"cell {cell}: the gate poly of {label} has other contacts {all_on_island - places}")
    b = gate_conts[0].box
    for s in gate_conts:  # the kit cell may hold the same contact twice
        cont_layer.erase(s)
    ly.write(str(out_gds))
    return {"removed_um": [round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)], "node": label}


def cut_gate(gds, cell, out_gds, label, cut_um=None):
    """Split the GatPoly of the gate node under label `label` between its contact pad and the
    Activ above it (the pMOS gate), so that gate floats. The slot is >= Gat.b tall where room allows."""
    ly, top = _load(gds, cell)
    pt = _label_point(ly, top, label)
    poly = kdb.Region(top.shapes(_li(ly, "GatPoly"))).merged()
    m1 = kdb.Region(top.shapes(_li(ly, "Metal1"))).merged()
    pin = [p for p in m1.each() if p.bbox().contains(pt)]
    conts = kdb.Region(top.shapes(_li(ly, "Cont")))
    activ = kdb.Region(top.shapes(_li(ly, "Activ")))
    pc = (conts & poly).interacting(kdb.Region(pin[0])) - activ if pin else kdb.Region()
    if pc.is_empty():
        raise FaultError(f"cell {cell}: no poly contact under label {label}")
    cb = pc.bbox()
    island = poly.interacting(pc)
    tops = [p.bbox() for p in (activ & island).each() if p.bbox().bottom > cb.top]
    if not tops:
        raise FaultError(f"cell {cell}: no gate above the {label} contact")
    gate_bottom = min(b.bottom for b in tops)
    pad = island.interacting(pc)
    lo = cb.top + _um(ly, tech.rule("Cnt.d"))  # keep the contact enclosure
    hi = gate_bottom - _um(ly, tech.rule("Gat.c")) // 2
    if hi - lo < _um(ly, 0.02):
        raise FaultError(f"cell {cell}: no room to cut the {label} gate poly")
    slot = kdb.Box(pad.bbox().left - 10, lo, pad.bbox().right + 10, hi)
    cut = poly - kdb.Region(slot)
    if len(list(cut.merged().each())) <= len(list(poly.each())):
        raise FaultError(f"cell {cell}: the slot did not split the {label} gate poly")
    li = _li(ly, "GatPoly")
    top.shapes(li).clear()
    top.shapes(li).insert(cut)
    ly.write(str(out_gds))
    return {"slot_um": [round(v * ly.dbu, 3) for v in (slot.left, slot.bottom, slot.right, slot.top)], "node": label}


def change_w(cdl, cell, out_cdl, device, new_w):
    text = Path(cdl).read_text()
    pat = re.compile(rf"^({re.escape(device)}\s.*?\bw=)(\S+)", re.M | re.I)
    if not pat.search(text):
        raise FaultError(f"{cdl}: cell {cell}: no device {device} with w=")
    new, n = pat.subn(lambda m: m.group(1) + new_w, text, count=1)
    if new == text:
        raise FaultError(f"{cdl}: cell {cell}: W of {device} already {new_w}")
    Path(out_cdl).write_text(new)
    return {"device": device, "w": new_w}


def abutted_array(gds, cell, out_gds, nx=2, ny=2, name=None):
    """An nx x ny array of `cell` abutted on its prBoundary, odd rows mirrored about x (rails
    shared), as a new top cell that instantiates the original one (hierarchy kept)."""
    ly, child = _load(gds, cell)
    bl = _li(ly, "prBoundary")
    bb = kdb.Region(child.begin_shapes_rec(bl)).bbox()
    if bb.empty():
        raise FaultError(f"{gds}: cell {cell}: no prBoundary to abut on")
    top = ly.create_cell(name or f"{cell}_array{nx}x{ny}")
    for j in range(ny):
        for i in range(nx):
            x = bb.left + i * bb.width() - bb.left
            if j % 2 == 0:
                t = kdb.Trans(kdb.Trans.R0, x, j * bb.height())
            else:
                t = kdb.Trans(kdb.Trans.M0, x, (j + 1) * bb.height())
            top.insert(kdb.CellInstArray(child.cell_index(), t))
    opt = kdb.SaveLayoutOptions()
    opt.add_cell(top.cell_index())
    ly.write(str(out_gds), opt)
    return top.name
