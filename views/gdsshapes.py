"""Pin and obstruction shapes of one cell GDS (klayout.db), shared by the LEF writer and checker.

Conventions (the cell layout generator's, layout/): signal pins are Metal2.pin rectangles labelled on
Metal2.text (or Metal2.pin); the rails VDD/VSS are Metal1, labelled on Metal1.text/.pin; VREF is
Metal3. A pin is the set of <layer>.pin shapes that contain its label; where no .pin shape
contains the label, it is the merged drawing polygon under the label. Layer numbers come from
tech/layers.tech; coordinates are returned in the GDS's own database units relative to the
lower-left corner of prBoundary.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tech import tech  # noqa: E402

from .cellspec import ViewError  # noqa: E402

PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
OBS_LAYERS = ("Metal1", "Metal2", "Metal3")


@dataclass
class CellShapes:
    name: str
    dbu: float
    width: int           # dbu
    height: int          # dbu
    pins: dict = field(default_factory=dict)   # net -> {layer: [db.Polygon]} (merged, sorted)
    obs: dict = field(default_factory=dict)    # layer -> [db.Polygon]


def _li(layout, name):
    ln, dt = tech.layer(name)
    return layout.find_layer(ln, dt)


def _sorted_polys(region):
    polys = [p for p in region.merged().each()]
    polys.sort(key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top, str(p)))
    return polys


def read_shapes(gds, cell_name: str) -> CellShapes:
    gds = Path(gds)
    if not gds.is_file():
        raise ViewError(f"{gds}:0: {cell_name}: GDS not found")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    if top is None:
        raise ViewError(f"{gds}:0: {cell_name}: no cell of that name in the GDS")
    bnd_li = _li(layout, "prBoundary")
    bnd = db.Region()
    if bnd_li is not None:
        bnd = db.Region(top.begin_shapes_rec(bnd_li))
    if bnd.is_empty():
        raise ViewError(f"{gds}:0: {cell_name}: no prBoundary shape")
    box = bnd.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    out = CellShapes(cell_name, layout.dbu, box.width(), box.height())

    def region(name):
        li = _li(layout, name)
        if li is None:
            return db.Region()
        r = db.Region(top.begin_shapes_rec(li))
        return r.transformed(shift).merged()

    def labels(layer):
        found = []
        for dt_name in (layer + ".text", layer + ".pin"):
            li = _li(layout, dt_name)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans()).transformed(shift)
                    found.append((t.string, db.Point(t.x, t.y)))
                it.next()
        return found

    pin_area = {}
    for layer in PIN_LAYERS:
        pin_shapes = region(layer + ".pin")
        drawn = region(layer)
        for net, pt in labels(layer):
            probe = db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
            hit = pin_shapes.interacting(probe)
            if hit.is_empty():
                hit = drawn.interacting(probe)
            if hit.is_empty():
                raise ViewError(f"{gds}:0: {cell_name}: label '{net}' on {layer} lies on no {layer} shape")
            cur = out.pins.setdefault(net, {}).setdefault(layer, db.Region())
            cur += hit
        for net in out.pins:
            if layer in out.pins[net]:
                pin_area.setdefault(layer, db.Region())
                pin_area[layer] += out.pins[net][layer]
    for net in out.pins:
        for layer in list(out.pins[net]):
            out.pins[net][layer] = _sorted_polys(out.pins[net][layer])
    for layer in OBS_LAYERS:
        rest = region(layer) - pin_area.get(layer, db.Region())
        if not rest.is_empty():
            out.obs[layer] = _sorted_polys(rest)
    return out
