"""Kit KLayout DRC of many small cells in one run_drc.py run.

Why: one run_drc.py run of a small cell costs about 40 s, nearly all of it fixed (two decks, main
and sg13g2_maximal, each parsed and set up once); 24 cells cost 16 min one by one and about one
run together. The cells are copied, each with its whole hierarchy and under names of its own, into
one layout, on a grid whose gaps are wider than twice the longest reach of any rule of the deck
(LU.a / LU.b: 20 um to a tie), so no rule sees two cells at once and each cell is checked as it would
be alone. Every marker of the report is handed back to the cell it lies in: by the cell of the item
(a marker inside a copied sub-cell belongs to the one target that owns that copy), or by position
for markers in the batch top cell. A marker that lies in no cell's area fails every cell of the batch
(named "unattributed"), never drops silently.

    from signoff import drc_batch
    res = drc_batch.drc_many([(gds, cell), ...], run_dir)   # {cell: signoff.common.Result}
    res = drc_batch.drc_many([(gds, cell, key), ...], run_dir)  # {key: ...}: one cell name twice
"""
from __future__ import annotations

import time
from pathlib import Path

from signoff import common as so

GAP_UM = 50.0      # > 2 x 20 um (LU.a, LU.b: the longest reach of the deck with --no_density)
TOP = "imslice_drc_batch"


def merge(items, gds_out):
    """Write every (gds, cell[, key]) of items into gds_out under one top cell; returns
    [(key, owned cell names, box in dbu)] in the order of items (key: the cell name by default)."""
    import klayout.db as kdb
    out = kdb.Layout()
    top = None
    placed = []
    x = 0
    gap = None
    for gds, cell, *key in items:
        src = kdb.Layout()
        src.read(str(so.check_gds(gds, cell)))
        if top is None:
            out.dbu = src.dbu
            top = out.create_cell(TOP)
            gap = int(round(GAP_UM / out.dbu))
        elif abs(src.dbu - out.dbu) > 1e-12:
            raise so.SignoffError(f"{gds}: cell {cell}: database unit {src.dbu} differs from {out.dbu} of the batch")
        before = {c.cell_index() for c in out.each_cell()}
        dst = out.create_cell(f"{TOP}_slot{len(placed)}")
        dst.copy_tree(src.cell(cell))
        owned = {c.name for c in out.each_cell() if c.cell_index() not in before}
        bb = dst.bbox()
        t = kdb.Trans(x - bb.left, -bb.bottom)
        top.insert(kdb.CellInstArray(dst.cell_index(), t))
        placed.append((key[0] if key else cell, owned, bb.transformed(t)))
        x += bb.width() + gap
    out.write(str(gds_out))
    return placed, gap


def _item_boxes(item):
    import klayout.db as kdb
    boxes = []
    for v in item.each_value():
        for getter in ("box", "polygon", "edge", "edge_pair", "path"):
            o = getattr(v, getter)() if getattr(v, f"is_{getter}")() else None
            if o is not None:
                b = o.bbox()
                boxes.append(b if isinstance(b, kdb.DBox) else kdb.DBox(b))
                break
    return boxes


def attribute(lyrdb, placed, gap, dbu):
    """{cell: Counter(rule)} from the merged report: each item goes to the target that owns the
    item's cell, or, for items of the top cell, to the target whose area (grown by half a gap)
    holds the marker; anything else is counted as 'unattributed' against every target."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    from collections import Counter
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    owner = {}
    for cell, names, _ in placed:
        for n in names:
            owner[n] = cell
    counts = {cell: Counter() for cell, _, _ in placed}
    half = gap // 2
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        rule = cat.name().strip("'\"") if cat is not None else "?"
        rc = db.cell_by_id(item.cell_id())
        name = rc.name() if rc is not None else ""
        hits = []
        if name in owner:
            hits = [owner[name]]
        else:
            for b in _item_boxes(item):
                c = b.center()
                p = kdb.Point(int(round(c.x / dbu)), int(round(c.y / dbu)))
                hits += [cell for cell, _, box in placed if box.enlarged(half, half).contains(p)]
        hits = sorted(set(hits))
        if len(hits) == 1:
            counts[hits[0]][rule] += 1
        else:
            for cell in counts:
                counts[cell][f"unattributed ({rule} in {name or '?'})"] += 1
    return counts


def drc_many(items, rundir, mp=1):
    """Kit DRC (--no_density) of every (gds, cell) of items in one run: {cell: Result}. A tool
    error fails every cell with the reason of signoff.common.drc."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    names = [it[2] if len(it) > 2 else it[1] for it in items]
    if len(set(names)) != len(names):
        raise so.SignoffError(f"drc_many: a cell name is given twice (give keys): "
                              f"{sorted(set(n for n in names if names.count(n) > 1))}")
    t0 = time.time()
    gds = rundir / f"{TOP}.gds"
    placed, gap = merge(items, gds)
    r = so.drc(gds, TOP, rundir / "drc", mp=mp)
    secs = time.time() - t0
    if r.count < 0:   # tool error: no verdict for anyone
        return {c: so.Result("DRC", c, False, -1, {}, r.reason, r.run_dir, secs) for c in names}
    import klayout.db as kdb
    dbu = kdb.Layout()
    dbu.read(str(gds))
    db = sorted((rundir / "drc").glob(f"*_{TOP}_full.lyrdb"))[0]
    counts = attribute(db, placed, gap, dbu.dbu)
    if sum(sum(c.values()) for c in counts.values()) < r.count:
        raise RuntimeError(f"{db}: {r.count} items but fewer attributed")
    out = {}
    for c in names:
        n = sum(counts[c].values())
        reason = "0 errors" if n == 0 else ", ".join(f"{k} x{v}" for k, v in sorted(counts[c].items()))
        out[c] = so.Result("DRC", c, n == 0, n, dict(counts[c]), reason + f" (batch of {len(names)})", r.run_dir, secs)
    return out
