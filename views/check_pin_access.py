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
A third way, seen on dcvs_maj3_x4 (pins C, C_N): pins boxed in along Metal2 (other Metal2 closer
than Mn.b one track above and below and one column either side, so the router cannot leave them
along Metal2) whose landings off the Vref track cannot all be used at once. C and C_N each held
one, on the same track of neighbouring columns, where two Via2 Metal3 pads (Vn.a + 2 Mn.c1 = 0.29
along Metal3) are 0.19 apart (Mn.b 0.21) and the kit's other Via2 (0.29 across Metal3) comes within
Mn.b of the Vref stripe on the tracks beside it. In the every-cell block OpenROAD's detailed router
made no progress for 10 minutes; in a six-cell block with a Vref stripe (tests/cases/block_maj3_x4.v)
it ended after 147 s with one Metal3 spacing violation, 0.19 um, between the nets of C and C_N on
that track. So a cell also fails when some group of boxed-in pins has no choice of one landing and
one Via2 orientation per pin whose Metal3 pads keep Mn.b from each other and from the Vref stripe.
One line per pin (or group of pins) with no access, naming cell and pins; exit 1 when there is any.
No OpenROAD run.
"""
from __future__ import annotations

import argparse
import itertools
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


def via2_pads(x: int, y: int) -> list[db.Box]:
    """Metal3 pads of a Via2 centred at (x, y), in nm: the kit's Via2 long along Metal3 (horizontal:
    Mn.c1 end caps in x, Mn.c at the sides) and long across it; only those that keep Mn.b from the
    block's Vref stripe (Mn.a wide on the Vref track)."""
    cut = _nm(tech.rule("Vn.a")) // 2
    side, end, space = _nm(tech.rule("Mn.c")), _nm(tech.rule("Mn.c1")), _nm(tech.rule("Mn.b"))
    vref_y = grid()[3]
    stripe_h = _nm(tech.rule("Mn.a")) // 2
    pads = []
    for hx, hy in ((cut + end, cut + side), (cut + side, cut + end)):
        if abs(y - vref_y) - hy - stripe_h >= space:
            pads.append(db.Box(x - hx, y - hy, x + hx, y + hy))
    return pads


def _box_gap(a: db.Box, b: db.Box) -> float:
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return (dx * dx + dy * dy) ** 0.5


def metal2_escape(region: db.Region, others: db.Region, width: int) -> bool:
    """Can the router leave the pin along Metal2? True when Mn.b holds to every other Metal2 shape
    that does not touch the pin (a shape touching it is its own net), Mn.b/2 to the cell's edges
    (neighbours abut there), for the pin lengthened one track along its column (up or down), or for
    a jog from one of its landings off the Vref track to the next column (Metal2 Mn.a wide with a
    Via2 end cap there, as OpenROAD leaves a pin boxed in above and below)."""
    t = tech.template
    space, trk, height = _nm(tech.rule("Mn.b")), _nm(t("track.pitch.y")), _nm(t("slice.height"))
    off, pitch, _, vref_y, _, _ = grid()
    cut = _nm(tech.rule("Vn.a")) // 2
    jx, jy = cut + _nm(tech.rule("Vn.c1")), max(_nm(tech.rule("Mn.a")) // 2, cut + _nm(tech.rule("Vn.c")))
    far = db.Region()
    for poly in others.each():
        if (db.Region(poly) & region.sized(1)).is_empty():
            far.insert(poly)
    edge = (space + 1) // 2
    bb = region.bbox()
    exts = [db.Box(bb.left, bb.top, bb.right, bb.top + trk), db.Box(bb.left, bb.bottom - trk, bb.right, bb.bottom)]
    for x, y in access_points(region, width):
        if y != vref_y:
            exts += [db.Box(x - pitch - jx, y - jy, x, y + jy), db.Box(x, y - jy, x + pitch + jx, y + jy)]
    for ext in exts:
        if ext.bottom < edge or ext.top > height - edge or ext.left < edge or ext.right > width - edge:
            continue
        e = db.Region(ext)
        if (e & far).is_empty() and e.separation_check(far, space).is_empty():
            return True
    return False


def pattern_errors(name: str, pins: dict, obs: db.Region, width: int) -> list[str]:
    """Groups of boxed-in pins (no Metal2 escape) whose landings off the Vref track cannot all
    take a Via2 at once: no choice of one landing and one Via2 orientation per pin keeps every two
    Metal3 pads Mn.b apart. Pins whose options never come near each other are judged apart."""
    _, _, _, vref_y, _, _ = grid()
    space = _nm(tech.rule("Mn.b"))
    opts = {}
    for pin, region in pins.items():
        others = obs.dup()
        for p2, r2 in pins.items():
            if p2 != pin:
                others += r2
        if metal2_escape(region, others.merged(), width):
            continue
        opts[pin] = [(x, y, pad) for x, y in access_points(region, width) if y != vref_y for pad in via2_pads(x, y)]
    def clash(a, b):
        return _box_gap(a[2], b[2]) < space
    # pins linked when some of their options clash; each linked group is judged on its own
    names = sorted(opts)
    link = {p: {q for q in names if q != p and any(clash(a, b) for a in opts[p] for b in opts[q])} for p in names}
    seen, errs = set(), []
    for p in names:
        if p in seen or not link[p]:
            continue
        group, todo = [], [p]
        while todo:
            q = todo.pop()
            if q in seen:
                continue
            seen.add(q)
            group.append(q)
            todo += sorted(link[q])
        group.sort()
        if any(all(not clash(a, b) for a, b in itertools.combinations(choice, 2))
               for choice in itertools.product(*[opts[q] for q in group])):
            continue
        lands = ", ".join(f"{q} ({', '.join(sorted({f'{x * DBU:g}, {y * DBU:g}' for x, y, _ in opts[q]}))})" for q in group)
        errs.append(f"{name} pins {', '.join(group)}: boxed in along Metal2 and no Via2 pattern: their landings "
                    f"off the Vref track cannot all take a Via2 at once (Metal3 pads closer than Mn.b = "
                    f"{space * DBU:g} um, or within Mn.b of the Vref stripe): {lands}")
    return errs


def check_macro(name: str, m: dict) -> list[str]:
    errs = []
    width = _nm(m["size"][0]) if m["size"] else 0
    vref_y = grid()[3]
    reachable = {}
    for pin, layers in m["pins"].items():
        if pin in POWER:
            continue
        if "Metal2" not in layers:
            errs.append(f"{name} pin {pin}: no Metal2 shape (signal pins are Metal2 on the column grid)")
            continue
        region = _pin_region(layers["Metal2"])
        pts = access_points(region, width)
        if not pts:
            errs.append(f"{name} pin {pin}: off the grid: no Via2 fits on a column (x = column.offset + "
                        f"i * column.pitch) and a Metal3 track inside the pin")
        elif all(y == vref_y for _, y in pts):
            errs.append(f"{name} pin {pin}: its only Via2 access is on the Vref track "
                        f"(y = {vref_y * DBU:g} um), under the block's Vref stripe")
        else:
            reachable[pin] = region
    obs = _pin_region(m["obs"]["Metal2"]) if m.get("obs", {}).get("Metal2") else db.Region()
    return errs + pattern_errors(name, reachable, obs, width)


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
    print(f"pin access: {n} macros, {len(errs)} pin(s) or pin group(s) without access" + ("" if errs else ": PASS"))
    return 1 if errs else 0


if __name__ == "__main__":
    sys.exit(main())
