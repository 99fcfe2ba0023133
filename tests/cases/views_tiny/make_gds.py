"""Draws a toy GDS for the test cells (views_tnand, views_ttap) at test time: prBoundary, Metal1
rails with pin shapes and labels, Metal2 pin strips on column centres, one Metal1 and one Metal2
non-pin shape (obstructions). Not a real layout: it only exercises the LEF writer and checker."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from tech import tech  # noqa: E402


def make(out_dir, pin_shift_um=0.0):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    L = {n: ly.layer(*tech.layer(n)) for n in ("prBoundary", "Metal1", "Metal1.pin", "Metal1.text",
                                                "Metal2", "Metal2.pin", "Metal2.text")}
    u = lambda v: round(v / ly.dbu)  # noqa: E731
    H = tech.template("slice.height")
    rw = tech.template("rail.width") / 2
    for name, cols, pins in (("views_tnand", 6, ["A", "A_N", "B", "B_N", "Y", "Y_N"]),
                             ("views_ttap", 2, [])):
        c = ly.create_cell(name)
        W = cols * tech.template("column.pitch")
        c.shapes(L["prBoundary"]).insert(db.Box(0, 0, u(W), u(H)))
        for net, y in (("VSS", 0.0), ("VDD", H)):
            b = db.Box(0, u(y - rw), u(W), u(y + rw))
            c.shapes(L["Metal1"]).insert(b)
            c.shapes(L["Metal1.pin"]).insert(b)
            c.shapes(L["Metal1.text"]).insert(db.Text(net, u(W / 2), u(y)))
        for i, p in enumerate(pins):
            x = tech.column_x(i)
            b = db.Box(u(x - 0.1), u(1.26), u(x + 0.1), u(3.78))
            c.shapes(L["Metal2"]).insert(b)
            sb = b.moved(u(pin_shift_um), 0) if p == "B" else b
            c.shapes(L["Metal2.pin"]).insert(sb)
            c.shapes(L["Metal2.text"]).insert(db.Text(p, sb.center().x, sb.center().y))
        if pins:
            c.shapes(L["Metal1"]).insert(db.Box(u(0.3), u(0.8), u(2.5), u(0.96)))      # internal strap
            c.shapes(L["Metal2"]).insert(db.Box(u(2.78), u(0.5), u(2.98), u(1.0)))     # internal Metal2
            c.shapes(L["Metal1"]).insert(db.Box(u(0.6), u(4.6), u(0.76), u(5.04 - rw)))  # strap to VDD rail
        ly.write(str(out_dir / f"{name}.gds"))
        # write one GDS per cell: delete the cell again before the next one
        ly.delete_cell(c.cell_index())
    return out_dir


if __name__ == "__main__":
    make(sys.argv[1])
