"""Layout of the 4-bit scan register slice: four sdff (engine v2, build/fflib), one bit per slice row,
odd rows mirrored about x so that rows share their rails, each row end cap | tap | sdff | tap | end cap.

    python demonstrators/scanreg_layout.py [--lib build/fflib] [--out build/scanreg] [--signoff]

Wiring over the cells (the cells use GatPoly, Metal1 and Metal2 only):
- CLK, SE, SE_N: the same column in every row (MX keeps x), one straight Metal5 line each through the
  four rows, a via stack (Via2 .. Via4) on each row's Metal2 pin (Metal3 is not free there: a pin of
  the chain can share a column with them);
- the scan chain Q(i) -> SI(i+1), Q_N(i) -> SI_N(i+1): Via2 + Via3 on each pin, a Metal4 L-path
  that turns beside the row edge the two rows share.
Widths, spacings and enclosures come from tech/sg13g2_rules.tech (Mn.a, Mn.b, Mn.d, Vn.a, Vn.c1);
every wire is checked against the others' spacing before it is drawn. Writes scanreg4.gds (flat,
ports labelled: SI SI_N SE SE_N CLK D<i> D<i>_N Q<i> Q<i>_N VDD VSS) and scanreg4.cdl (flat devices
of the four sdff netlists, chained as the schematic register of demonstrators/scanreg.py).
"""
import os
import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout import write_gds as wg  # noqa: E402
from tech import tech  # noqa: E402

BITS = 4
NAME = "scanreg4"


def nm(um):
    return int(round(um * 1000))


class LayoutError(Exception):
    pass


def pins_of(rects):
    """{pin: (x1, y1, x2, y2)} of the Metal2 pins of a .rects file (a pin rect holds its label)."""
    boxes, out = [], {}
    for ln in Path(rects).read_text().splitlines():
        w = ln.split()
        if w[:2] == ["R", "Metal2.pin"]:
            boxes.append(tuple(map(int, w[2:6])))
        elif w[:2] == ["T", "Metal2.text"]:
            x, y = int(w[2]), int(w[3])
            hit = [b for b in boxes if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
            if len(hit) != 1:
                raise LayoutError(f"{rects}: label {w[4]} is on {len(hit)} Metal2 pin shapes")
            out[w[4]] = hit[0]
    return out


def cdl_body(path):
    pins, devs = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith(".SUBCKT"):
            pins = line.split()[2:]
        elif line[:1] == "M":
            devs.append(line.split())
    return pins, devs


def port_name(row, pin):
    """Top-level name of a sdff pin in row `row` (None: the chain net, named by its driver)."""
    if pin in ("CLK", "SE", "SE_N", "VDD", "VSS"):
        return pin
    if pin in ("SI", "SI_N"):
        return pin if row == 0 else f"Q{row - 1}" + pin[2:]
    if pin in ("D", "D_N", "Q", "Q_N"):
        return f"{pin[0]}{row}{pin[1:]}"
    raise LayoutError(f"sdff pin {pin} has no place in the scan register")


def clash(drawn, layer, box, net, space):
    """The first (layer, box, net) of `drawn` on `layer`, of another net, closer than `space` to box."""
    for d in drawn:
        l2, b2, n2 = d[:3]
        if l2 == layer and n2 != net and box.enlarged(space - 1, space - 1).overlaps(b2):
            return (l2, b2, n2)
    return None


def build(lib: Path, out: Path):
    out.mkdir(parents=True, exist_ok=True)
    H = nm(tech.template("slice.height"))
    wm = nm(tech.rule("Mn.a"))          # Metal3/Metal4 width (Mn.a)
    v = nm(tech.rule("Vn.a"))           # Via2/Via3 (Vn.a)
    cap = nm(tech.rule("Vn.c1"))        # metal endcap past a via (Vn.c1)
    hv, hw = v // 2, wm // 2
    ly = wg.new_layout()
    cells = {}
    for c in ("endcap_left", "tap", "sdff", "endcap_right"):
        ly.read(str(lib / f"{c}.gds"))
        cells[c] = ly.cell(c)
    pins = pins_of(lib / "sdff.rects")
    seq = ["endcap_left", "tap", "sdff", "tap", "endcap_right"]
    x0 = sum(wg.cell_width(cells[c]) for c in seq[:2])
    top = ly.create_cell(NAME)
    L = {n: ly.layer(*tech.layer(n)) for n in ("Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "Metal5.text")}

    def place(row):
        x = 0
        for c in seq:
            tr = db.Trans(db.Trans.M0, x, (row + 1) * H) if row % 2 else db.Trans(x, row * H)
            inst_cell = cells[c]
            # flatten with per-row label names (only ports keep a label; chain SI labels go)
            for li in ly.layer_indexes():
                for sh in inst_cell.shapes(li).each():
                    if sh.is_text():
                        name = sh.text.string
                        if c == "sdff":
                            name = port_name(row, name)
                            if row > 0 and sh.text.string in ("SI", "SI_N"):
                                continue
                        t = sh.text.transformed(tr)
                        t.string = name
                        top.shapes(li).insert(t)
                    else:
                        top.shapes(li).insert(sh, tr)
            x += wg.cell_width(inst_cell)

    for row in range(BITS):
        place(row)

    def pin_centre(row, p):
        x1, y1, x2, y2 = pins[p]
        cx, cy = x0 + (x1 + x2) // 2, (y1 + y2) // 2
        return cx, ((row + 1) * H - cy) if row % 2 else row * H + cy

    drawn = []  # (layer, box, net): every wire of ours, checked for spacing against other nets
    space = nm(tech.rule("Mn.b"))

    def put(layer, box, net):
        hit = clash(drawn, layer, box, net, space)
        if hit:
            raise LayoutError(f"{layer} of {net} at {box} comes within {layer} spacing of {hit[2]} at {hit[1]}")
        drawn.append((layer, box, net))

    def via(layer, x, y, net):
        put(layer, db.Box(x - hv, y - hv, x + hv, y + hv), net)

    padlen = max(2 * (hv + cap), -(-int(round(tech.rule("Mn.d") * 1e6)) // wm) + 10)  # Mn.d (um2 -> nm2)
    padlen += padlen % 10  # even, on the 5 nm grid at both ends

    def pad(layer, x, y, net):  # a metal pad holding stacked vias: Mn.c1 endcaps, Mn.d area
        put(layer, db.Box(x - hw, y - padlen // 2, x + hw, y + padlen // 2), net)

    def wire(layer, x1, y1, x2, y2, net):  # horizontal or vertical, via endcaps at both ends
        e = hv + cap
        put(layer, db.Box(min(x1, x2) - (e if y1 == y2 else hw), min(y1, y2) - (hw if y1 == y2 else e),
                          max(x1, x2) + (e if y1 == y2 else hw), max(y1, y2) + (hw if y1 == y2 else e)), net)

    # CLK, SE, SE_N: Metal5 lines through the four rows; Via2, Metal3, Via3, Metal4, Via4 at each pin
    for p in ("CLK", "SE", "SE_N"):
        pts = [pin_centre(r, p) for r in range(BITS)]
        x = pts[0][0]
        for (_, y) in pts:
            via("Via2", x, y, p)
            pad("Metal3", x, y, p)
            via("Via3", x, y, p)
            pad("Metal4", x, y, p)
            via("Via4", x, y, p)
        wire("Metal5", x, min(y for _, y in pts), x, max(y for _, y in pts), p)
        top.shapes(L["Metal5.text"]).insert(db.Text(p, db.Trans(x, pts[0][1])))
    # the chain: Via2 + Metal3 pad + Via3 at each pin, a Metal4 L-path between them; Q and Q_N turn
    # at two heights beside the shared row edge
    pitch = nm(tech.template("track.pitch.y"))
    # every Q / Q_N stack first (Via2, Metal3 pad, Via3, Metal4 pad): a chain routed earlier must
    # leave room for the stacks of the rows after it
    for row in range(BITS - 1):
        for q in ("Q", "Q_N"):
            net = f"Q{row}" + q[1:]
            xa, ya = pin_centre(row, q)
            via("Via2", xa, ya, net)
            pad("Metal3", xa, ya, net)
            via("Via3", xa, ya, net)
            pad("Metal4", xa, ya, net)
    for row in range(BITS - 1):
        yb = (row + 1) * H
        # jog heights: tracks around the shared row edge, up to 11 either way
        heights = [yb + k * pitch for k in range(-11, 12)]
        # the next row's Q / Q_N columns stay free up to its upper edge (its chain leaves upwards
        # there later): reserved for this row's search, released when that row is routed
        drawn[:] = [d for d in drawn if not (len(d) > 3)]
        if row + 2 < BITS:
            for q in ("Q", "Q_N"):
                x, y = pin_centre(row + 1, q)
                drawn.append(("Metal4", db.Box(x - hw, y, x + hw, (row + 2) * H), f"Q{row + 1}" + q[1:], "reserved"))
        pairs = sorted(((a, b) for a in heights for b in heights if a != b),
                       key=lambda t: (abs(t[0] - yb) + abs(t[1] - yb), t))
        done, why = False, ""
        # the SI end: straight down/up its own column, or (where the next row's SE_N pad sits in that
        # column) down a free column dx beside it and along Metal3 at the pin's height into its pad
        cpitch = nm(tech.template("column.pitch"))
        side = 1 if pin_centre(row + 1, "SI_N")[0] > pin_centre(row + 1, "SI")[0] else -1  # SI_N side
        # (SI end Q, SI end Q_N, Q end Q, Q end Q_N) column shifts: Q's away from Q_N's, never across it
        outq = 1 if pin_centre(row, "Q_N")[0] > pin_centre(row, "Q")[0] else -1
        entries = sorted(((-side * a * cpitch, side * b * cpitch, -outq * c * cpitch, outq * d * cpitch)
                          for a in range(4) for b in range(4) for c in range(3) for d in range(3)),
                         key=lambda t: (sum(abs(v) for v in t), t))
        # cheapest first: jogs near the row edge and entries near the pin (a far jog runs the Q
        # vertical past the next row's own Q pin and blocks the next pair)
        combos = sorted(((d, p) for d in entries for p in pairs),
                        key=lambda t: (sum(abs(v) for v in t[0]) // cpitch
                                       + (abs(t[1][0] - yb) + abs(t[1][1] - yb)) // pitch, t))
        for dxs, (y_q, y_qn) in combos:
                if done:
                    break
                mark = len(drawn)
                try:
                    for q, si in (("Q", "SI"), ("Q_N", "SI_N")):
                        net = f"Q{row}" + q[1:]
                        (xa, ya), (xs, ys) = pin_centre(row, q), pin_centre(row + 1, si)
                        yj = y_q if q == "Q" else y_qn
                        via("Via2", xs, ys, net)
                        pad("Metal3", xs, ys, net)
                        dx = dxs[0] if q == "Q" else dxs[1]
                        xb = xs + dx
                        da = dxs[2] if q == "Q" else dxs[3]
                        if da:  # leave the Q stack along Metal3 to a free column first
                            put("Metal3", db.Box(min(xa, xa + da) - hw, ya - hw, max(xa, xa + da) + hw, ya + hw), net)
                            xa += da
                            pad("Metal3", xa, ya, net)
                            via("Via3", xa, ya, net)
                        if dx == 0:
                            via("Via3", xs, ys, net)
                        else:
                            # pad to pad along Metal3, no endcap beyond either (the vertical pads enclose the vias)
                            put("Metal3", db.Box(min(xs, xb) - hw, ys - hw, max(xs, xb) + hw, ys + hw), net)
                            pad("Metal3", xb, ys, net)
                            via("Via3", xb, ys, net)
                        if xa == xb:
                            wire("Metal4", xa, ya, xb, ys, net)
                            continue
                        wire("Metal4", xa, ya, xa, yj, net)
                        wire("Metal4", xa, yj, xb, yj, net)
                        wire("Metal4", xb, yj, xb, ys, net)
                    done = True
                except LayoutError as e:
                    del drawn[mark:]
                    why = str(e)
                    if os.environ.get("SCANREG_DEBUG"):
                        print(row, dxs, y_q, y_qn, why)
        if not done:
            raise LayoutError(f"no jog heights route the chain from row {row} to row {row + 1} (last: {why})")
    drawn[:] = [d for d in drawn if len(d) == 3]
    # the rails: VDD and VSS of the four rows joined by a Metal3 strap each over the end caps
    # (Via1 + Metal2 pad + Via2 on every rail of that supply), as a power grid would join them
    v1 = nm(tech.rule("V1.a")) // 2
    wtot = sum(wg.cell_width(cells[c]) for c in seq)
    for net, x, ys in (("VSS", wg.cell_width(cells["endcap_left"]) // 2, range(0, BITS + 1, 2)),
                       ("VDD", wtot - wg.cell_width(cells["endcap_right"]) // 2, range(1, BITS + 1, 2))):
        ys = [k * H for k in ys]
        for y in ys:
            put("Via1", db.Box(x - v1, y - v1, x + v1, y + v1), net)
            pad("Metal2", x, y, net)
            via("Via2", x, y, net)
        wire("Metal3", x, min(ys), x, max(ys), net)
    for (layer, box, net) in drawn:
        top.shapes(L[layer]).insert(box)
    # netlist: four sdff, flat, chained
    spins, devs = cdl_body(lib / "sdff.cdl")
    ports = ["SI", "SI_N", "SE", "SE_N", "CLK"] + [f"{p[0]}{r}{p[1:]}" for r in range(BITS) for p in ("D", "D_N")] + \
            [f"{p[0]}{r}{p[1:]}" for r in range(BITS) for p in ("Q", "Q_N")] + ["VDD", "VSS"]
    lines = [f"* {NAME}: four sdff (netlist stage), SI -> Q0 -> ... -> Q3, flat", f".SUBCKT {NAME} {' '.join(ports)}"]
    for row in range(BITS):
        for d in devs:
            nets = [port_name(row, x) if x in spins else f"r{row}_{x}" for x in d[1:5]]
            lines.append(" ".join([f"{d[0]}_r{row}"] + nets + d[5:]))
    lines.append(".ENDS")
    (out / f"{NAME}.cdl").write_text("\n".join(lines) + "\n")
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.select_cell(top.cell_index())
    ly.write(str(out / f"{NAME}.gds"), opt)
    w = wg.cell_width(cells["sdff"]) + sum(wg.cell_width(cells[c]) for c in seq if c != "sdff")
    return {"cell": NAME, "bits": BITS, "width_um": w / 1000, "height_um": BITS * H / 1000,
            "area_um2": round(w * BITS * H / 1e6, 2), "sdff_area_per_bit_um2": round(wg.cell_width(cells["sdff"]) * H / 1e6, 2)}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", default=str(ROOT / "build/fflib"))
    ap.add_argument("--out", default=str(ROOT / "build/scanreg"))
    ap.add_argument("--signoff", action="store_true", help="kit DRC, Magic DRC, kit LVS of the block")
    a = ap.parse_args()
    out = Path(a.out)
    t0 = time.time()
    try:
        info = build(Path(a.lib), out)
    except LayoutError as e:
        print(f"[scanreg_layout] error: {e}", file=sys.stderr)
        return 1
    print(f"[scanreg_layout] {NAME}: {info['width_um']} x {info['height_um']} um ({time.time() - t0:.1f}s)", flush=True)
    if a.signoff:
        from signoff import common as so
        gds, cdl = out / f"{NAME}.gds", out / f"{NAME}.cdl"
        steps = [("kit DRC", lambda: so.drc(gds, NAME, out / "signoff/drc")),
                 ("Magic DRC", lambda: so.magic_drc(gds, NAME, out / "signoff/magic")),
                 ("kit LVS", lambda: so.lvs(gds, NAME, cdl, out / "signoff/lvs"))]
        res = {}
        for i, (what, f) in enumerate(steps, 1):
            t1 = time.time()
            r = f()
            res[what] = {"passed": r.passed, "reason": r.line() if hasattr(r, "line") else str(r)}
            print(f"[scanreg_layout] {i} of {len(steps)} {what}: {'PASS' if r.passed else 'FAIL'} ({time.time() - t1:.0f}s)",
                  flush=True)
        info["signoff"] = res
    (out / f"{NAME}.json").write_text(json.dumps(info, indent=1) + "\n")
    return 0 if all(v["passed"] for v in info.get("signoff", {}).values()) else 1


if __name__ == "__main__":
    sys.exit(main())
