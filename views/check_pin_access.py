"""Check that the block router can reach every signal pin of a LEF on the grid flow/block.tcl makes.

    python -m views.check_pin_access --lef views/lib/imslice.lef [--cells a b]
flow/block.tcl lays Metal2 tracks on the column grid (x = column.offset + i * column.pitch) and
Metal3 tracks every track.pitch.y (y = track.offset.y + k * track.pitch.y, k = 1 .. 11 inside a
row); Metal3 track vref.track carries the Vref stripe in every row of a block with a VREF pin.
A signal pin on Metal2 is reachable when a Via2 centred on a column and on a Metal3 track that is
not the Vref track fits inside the pin with the Metal2 enclosure of Via2 (Vn.a cut, Vn.c at the
sides, Vn.c1 at the ends). Two ways a pin was not, both seen on this library:
  - engine v2 pins one track edge long, clustered on neighbouring columns: OpenROAD's detailed
    router found no repair and its stubborn-tile iterations ran for many minutes;
  - a pin centred on the Vref track (its only access under the Vref stripe): off-grid Metal3
    escapes 0.20 um from the stripe (Mn.b 0.21) that the router could not repair.
One line per pin with no access, naming cell and pin; exit 1 when there is any. No OpenROAD run.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tech import tech  # noqa: E402
from views.check_lef import parse_lef  # noqa: E402

DBU = 0.001
POWER = ("VDD", "VSS", "VREF")


def _nm(v: float) -> int:
    return int(round(v / DBU))


def _pin_region(shapes) -> db.Region:
    r = db.Region()
    for kind, nums in shapes:
        if kind == "RECT":
            r.insert(db.Box(*[_nm(v) for v in nums]))
        else:
            r.insert(db.Polygon([db.Point(_nm(nums[i]), _nm(nums[i + 1])) for i in range(0, len(nums), 2)]))
    return r.merged()


def grid():
    """Columns, tracks and the Via2 landing (half width, half height) on Metal2, in nm."""
    t = tech.template
    cut = _nm(tech.rule("Vn.a")) // 2
    half_w = cut + _nm(tech.rule("Vn.c"))      # side enclosure across the column
    half_h = cut + _nm(tech.rule("Vn.c1"))     # end cap along the column (Metal2 is vertical)
    tracks = int(round(t("slice.height") / t("track.pitch.y")))
    ys = [_nm(t("track.offset.y") + k * t("track.pitch.y")) for k in range(1, tracks)]
    vref_y = _nm(tech.track_y(int(t("vref.track"))))
    return _nm(t("column.offset")), _nm(t("column.pitch")), ys, vref_y, half_w, half_h


def access_points(region: db.Region, width_nm: int):
    """(x, y) of every Via2 landing on the grid inside the pin region, the Vref track included."""
    off, pitch, ys, _, hw, hh = grid()
    pts = []
    x = off
    while x < width_nm:
        for y in ys:
            pad = db.Region(db.Box(x - hw, y - hh, x + hw, y + hh))
            if (pad - region).is_empty():
                pts.append((x, y))
        x += pitch
    return pts


def check_macro(name: str, m: dict) -> list[str]:
    errs = []
    width = _nm(m["size"][0]) if m["size"] else 0
    vref_y = grid()[3]
    for pin, layers in m["pins"].items():
        if pin in POWER:
            continue
        if "Metal2" not in layers:
            errs.append(f"{name} pin {pin}: no Metal2 shape (signal pins are Metal2 on the column grid)")
            continue
        pts = access_points(_pin_region(layers["Metal2"]), width)
        if not pts:
            errs.append(f"{name} pin {pin}: off the grid: no Via2 fits on a column (x = column.offset + "
                        f"i * column.pitch) and a Metal3 track inside the pin")
        elif all(y == vref_y for _, y in pts):
            errs.append(f"{name} pin {pin}: its only Via2 access is on the Vref track "
                        f"(y = {vref_y * DBU:g} um), under the block's Vref stripe")
    return errs


def check(lef_text: str, cells=None) -> list[str]:
    macros = parse_lef(lef_text)
    errs = []
    for name in sorted(macros):
        if cells and name not in cells:
            continue
        errs += check_macro(name, macros[name])
    return errs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--cells", nargs="*")
    a = ap.parse_args(argv)
    errs = check(Path(a.lef).read_text(), a.cells)
    for e in errs:
        print(f"{a.lef}: {e}")
    n = len(parse_lef(Path(a.lef).read_text()))
    print(f"pin access: {n} macros, {len(errs)} pin(s) without access" + ("" if errs else ": PASS"))
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
