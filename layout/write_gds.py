"""Rectangle lists (from build/bin/imslice_cell) to GDS with klayout.db; wrappers, array and PNGs.

A .rects file holds `CELL name width height`, `R layer x1 y1 x2 y2` and `T layer x y text` lines
(nm, layer names from tech/layers.tech).
"""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tech import tech  # noqa: E402

DBU = 0.001


def new_layout():
    ly = db.Layout()
    ly.dbu = DBU
    return ly


def lidx(ly, name):
    l, d = tech.layer(name)
    return ly.layer(l, d)


def read_rects(path, ly):
    """Add the cell of one .rects file to layout ly; returns the cell."""
    cell = None
    for no, raw in enumerate(Path(path).read_text().splitlines(), 1):
        w = raw.split()
        if not w:
            continue
        if w[0] == "CELL":
            cell = ly.create_cell(w[1])
        elif w[0] == "R":
            cell.shapes(lidx(ly, w[1])).insert(db.Box(int(w[2]), int(w[3]), int(w[4]), int(w[5])))
        elif w[0] == "T":
            t = db.Text(" ".join(w[4:]), db.Trans(int(w[2]), int(w[3])))
            cell.shapes(lidx(ly, w[1])).insert(t)
        else:
            raise ValueError(f"{path}:{no}: bad line {raw!r}")
    return cell


def save(ly, path, top=None):
    """GDS2 of the layout, or of `top` and the cells under it only."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False  # same source, same bytes
    if top is not None:
        opt.select_cell(top.cell_index())
    ly.write(str(path), opt)


def cell_width(cell):
    return cell.dbbox().width() if False else cell.bbox_per_layer(cell.layout().layer(*tech.layer("prBoundary"))).width()


def flat_row(ly, name, cells, flip=False):
    """A new cell `name` with `cells` placed side by side from x=0 (optionally mirrored about x)."""
    top = ly.create_cell(name)
    x = 0
    for c in cells:
        w = cell_width(c)
        tr = db.Trans(db.Trans.M0, x, 0) if flip else db.Trans(x, 0)
        top.insert(db.CellInstArray(c.cell_index(), tr))
        x += w
    return top, x


def png(gds, cell, out, size=800, aspect=0.8):
    """PNG of a GDS with the kit's layer colours (cells here, the routed block in flow/)."""
    import klayout.lay as lay
    v = lay.LayoutView()
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.load_layout(str(gds), True)
    lyp = Path(tech_dir_kit()) / "sg13g2.lyp"
    if lyp.exists():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    v.save_image(str(out), size, int(size * aspect))


def tech_dir_kit():
    import os
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
