"""Layout engine v2 (issue 9) on the cells of tests/cases/engine_v2: each cell between taps passes the
kit DRC (--no_density), Magic full DRC and kit LVS (folded fingers add up to the netlist's W); no
cell is wider than the greedy Euler placement; a rebuild gives the same GDS; a planted fault (one
Via1 removed) makes LVS fail; a bad `engine` key is one clear error."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout import build_cells  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from signoff import common as so  # noqa: E402

PY = sys.executable
TOOL = ROOT / "build/bin/imslice_cell"
CASES = ROOT / "tests/cases/engine_v2"
V2 = sorted(f.stem for f in CASES.glob("*.cell") if f.stem != "tap")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("v2")
    r = subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--cells", str(CASES), "--out", str(out), "--no-png"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


@pytest.fixture(scope="module")
def signoff(built):
    sys.path.insert(0, str(ROOT / "tests"))
    import _shared
    return _shared.signoff(built)


@pytest.mark.parametrize("cell", V2)
def test_v2_cell_clean(signoff, cell):
    r = signoff[f"{cell}_tt"]
    assert r["drc"] == {}, f"kit DRC: {r['drc']}"
    assert r["magic"] == 0, f"Magic full DRC: {r['magic']} errors"
    assert r["lvs"] is True, "kit LVS does not match the CDL"


def test_v2_cells_are_v2_and_folded(built):
    s = json.loads((built / "summary.json").read_text())
    assert all(s[c]["engine"] == "v2" for c in V2)
    # the real x2 carries twice the x1 tree W in folded fingers (LVS above adds the fingers up)
    assert any(s[c]["fingers"] > s[c]["nmos"] + s[c]["pmos"] for c in V2), "no v2 cell folds a device"
    w = [float(l.split("w=")[1].split()[0].rstrip("u")) for l in (built / "dcvs_xor2_x2_v2.cdl").read_text().splitlines()
         if l.startswith("MN")]
    assert all(abs(x - 1.48) < 1e-6 for x in w), w


def _wider_than_greedy(summary):
    return [k for k, v in summary.items() if "nmos" in v and v["columns"] > v["greedy_columns"]]


def test_v2_never_wider_than_greedy(built):
    s = json.loads((built / "summary.json").read_text())
    assert len(V2) >= 5 and _wider_than_greedy(s) == []


def test_width_check_catches_a_wider_cell():
    assert _wider_than_greedy({"c": {"nmos": 4, "columns": 10, "greedy_columns": 9}}) == ["c"]


def test_v2_rebuild_is_deterministic(built, tmp_path):
    r = subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--cells", str(CASES), "--out", str(tmp_path), "--no-png"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    diff = [c for c in V2 if (tmp_path / f"{c}.gds").read_bytes() != (built / f"{c}.gds").read_bytes()]
    assert diff == []


def test_v2_fault_via_removed_fails_lvs(built, tmp_path):
    cell = "dcvs_nand2_x1_v2"
    for f in ("tap.gds", f"{cell}.cdl"):
        shutil.copy(built / f, tmp_path / f)
    lines = (built / f"{cell}.rects").read_text().splitlines()
    # control: unfaulted copy matches
    (tmp_path / f"{cell}.rects").write_text("\n".join(lines) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / f"{cell}.rects", ly)
    wg.save(ly, tmp_path / f"{cell}.gds")
    build_cells.wrapper(tmp_path, cell)
    assert so.lvs(tmp_path / f"{cell}_tt.gds", f"{cell}_tt", tmp_path / f"{cell}_tt.cdl", tmp_path / "lvs0").passed
    # fault: every Via1 gone (Metal2 pins and straps float)
    lines = [l for l in lines if not l.startswith("R Via1 ")]
    (tmp_path / f"{cell}.rects").write_text("\n".join(lines) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / f"{cell}.rects", ly)
    wg.save(ly, tmp_path / f"{cell}.gds")
    build_cells.wrapper(tmp_path, cell)
    assert not so.lvs(tmp_path / f"{cell}_tt.gds", f"{cell}_tt", tmp_path / f"{cell}_tt.cdl", tmp_path / "lvs1").passed


def test_bad_engine_is_one_clear_error(tmp_path):
    f = ROOT / "tests/cases/layout_bad_engine.cell"
    r = subprocess.run([str(TOOL), str(f), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    err = r.stderr.strip()
    line = [i for i, l in enumerate(f.read_text().splitlines(), 1) if l.startswith("engine")][0]
    assert len(err.splitlines()) == 1 and f"{f}:{line}:" in err and "engine must be v1 or v2" in err


@pytest.mark.parametrize("case,what", [("layout_bad_placer", "placer takes 'segments'"),
                                       ("layout_placer_v1", "placer segments needs engine v2")])
def test_bad_placer_is_one_clear_error(tmp_path, case, what):
    """`placer segments` (engine v2's segment-move placement, used by sdff_rs): any other value, or
    the key under engine v1, stops with one line naming file, line and the reason."""
    f = ROOT / f"tests/cases/{case}.cell"
    r = subprocess.run([str(TOOL), str(f), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    err = r.stderr.strip()
    line = [i for i, l in enumerate(f.read_text().splitlines(), 1) if l.startswith("placer")][0]
    assert len(err.splitlines()) == 1 and f"{f}:{line}:" in err and what in err, err


def _offset_array(built, tmp_path, cells):
    """Four rows (odd rows mirrored, so rows share VDD and VSS in pairs); row r has r fill_1 cells
    before its first tap, so its taps sit r columns off the neighbours'; each row starts and ends with
    a logic cell that has nothing beside it (an empty site)."""
    r = subprocess.run([str(TOOL), str(ROOT / "cells/fill_1.cell"), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    ly = wg.new_layout()
    wg.read_rects(tmp_path / "fill_1.rects", ly)
    for c in ["tap"] + cells:
        ly.read(str(built / f"{c}.gds"))
    n = len(cells)
    # a cell at the row's left end (nothing left of it), r fill_1 (taps r columns off the
    # neighbours'), tap | cell | tap ..., and a cell at the right end (nothing right of it)
    rows = [[cells[row % n]] + ["fill_1"] * row + ["tap"] + [x for c in cells for x in (c, "tap")]
            + [cells[(row + 1) % n]] for row in range(4)]
    top, _ = _place(ly, "offset_array", rows)
    wg.save(ly, tmp_path / "offset_array.gds", top)
    return tmp_path / "offset_array.gds"


def _nw_c_fault(gds):
    """Planted fault: a pMOS Activ sliver 0.1 um from the NWell edge of a lone cell must fire NW.c."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("offset_array")
    bb = db.Box(0, 0, max(i.bbox().right for i in top.each_inst() if i.trans.disp.y == 0), 5040)
    act, psd = ly.layer(1, 0), ly.layer(14, 0)
    # a P+ Activ inside row 0's last cell's NWell, 0.10 um from the cell (= NWell) edge
    top.shapes(act).insert(db.Box(bb.right - 400, 3300, bb.right - 100, 3600))
    top.shapes(psd).insert(db.Box(bb.right - 600, 3100, bb.right, 3800))
    ly.write(str(gds))
    return gds


@pytest.fixture(scope="module")
def offset_drc(built, tmp_path_factory):
    """The clean offset array and the one with the planted fault in one kit DRC run (signoff/drc_batch.py)."""
    from signoff import drc_batch
    clean = _offset_array(built, tmp_path_factory.mktemp("offset"), V2)
    fault = _nw_c_fault(_offset_array(built, tmp_path_factory.mktemp("offset_fault"), V2[:1]))
    return drc_batch.drc_many([(clean, "offset_array", "clean"), (fault, "offset_array", "fault")],
                              tmp_path_factory.mktemp("offset_drc"))


def test_taps_at_any_offset_and_cells_next_to_empty_sites(offset_drc):
    res = offset_drc["clean"]
    assert res.passed and res.details == {}, res.line()


def test_offset_array_check_catches_a_fault(offset_drc):
    res = offset_drc["fault"]
    assert not res.passed and any(k.startswith("NW.c") for k in res.details), res.line()


MSREG = ROOT / "tests/cases/engine_v2_msreg3.cdl"


def _msreg(out):
    r = subprocess.run([str(TOOL), str(MSREG), "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr[-2000:]
    return json.loads((out / "engine_v2_msreg3.place.json").read_text())


def test_v2_44_devices_route_clean_and_deterministic(tmp_path):
    """Issue 9: a netlist of at least 40 devices (three clocked DCVS master-slave latch pairs and a
    clock inverter) places and routes; between taps it is kit DRC 0, Magic DRC 0, kit LVS match; a
    second run gives the same rectangles."""
    info = _msreg(tmp_path)
    assert info["nmos"] + info["pmos"] >= 40, info
    assert info["route_status"].startswith("maze: legal"), info["route_status"]
    again = tmp_path / "again"
    again.mkdir()
    _msreg(again)
    assert (again / "engine_v2_msreg3.rects").read_bytes() == (tmp_path / "engine_v2_msreg3.rects").read_bytes()
    r = subprocess.run([str(TOOL), str(CASES / "tap.cell"), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for name in ("tap", "engine_v2_msreg3"):
        ly = wg.new_layout()
        wg.read_rects(tmp_path / f"{name}.rects", ly)
        wg.save(ly, tmp_path / f"{name}.gds")
    build_cells.wrapper(tmp_path, "engine_v2_msreg3")
    cell = "engine_v2_msreg3_tt"
    gds = tmp_path / f"{cell}.gds"
    drc = so.drc(gds, cell, tmp_path / "drc")
    assert drc.passed and drc.details == {}, drc.line()
    assert so.magic_drc(gds, cell, tmp_path / "magic").count == 0
    assert so.lvs(gds, cell, tmp_path / f"{cell}.cdl", tmp_path / "lvs").passed


def test_pin_access_rejects_boxed_pins_and_library_cell_passes(tmp_path):
    """Engine v2 judges every routed attempt's pins as views/check_pin_access.py judges the LEF. Fault:
    dcvs_maj3_x4 held to the attempt the library once kept (34 columns, band plan [270 4000], pin
    columns variant 2), whose pins C and C_N were boxed in with one landing each on the same track of
    neighbouring columns (OpenROAD stalled in pin access): that attempt now fails, naming both pins.
    Free, the engine keeps the next attempt at the same 34 columns, whose LEF passes the check."""
    import os
    from views import build_views, check_pin_access as cpa  # noqa: E402
    cell = ROOT / "cells/dcvs_maj3_x4.cell"
    env = dict(os.environ, IMSLICE_V2_COLS="34", IMSLICE_V2_PLAN="2704000", IMSLICE_V2_PV="2")
    r = subprocess.run([str(TOOL), str(cell), "--out", str(tmp_path / "held")], capture_output=True, text=True, env=env)
    assert r.returncode != 0
    assert "pins 2: pin access: boxed-in pins without a Via2 pattern off the Vref track: {C C_N}" in r.stderr, r.stderr
    out = tmp_path / "free"
    r = subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--out", str(out), "--only", "dcvs_maj3_x4", "--no-png"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert json.loads((out / "dcvs_maj3_x4.place.json").read_text())["columns"] == 34
    from views.cellspec import read_cell
    lef = build_views.lef_macro(read_cell(cell), out / "dcvs_maj3_x4.gds")
    assert "MACRO dcvs_maj3_x4" in lef and cpa.check(lef) == []


# ---- every library cell (build/cells) next to empty sites, next to every cell, in random order -----
# Issue 9, Done when: "every cell ... kit DRC 0 between taps and next to an empty site ... random-order
# single rows, mirrored (MX) multi-row arrays with taps at any column offset, and every ordered pair of
# cells abutted: 0 errors". One kit DRC run (signoff/drc_batch.py) checks four layouts made from the
# built library and a planted fault:
#   ends    every cell at the left and at the right end of a row (nothing beside it: an empty site),
#           unmirrored and mirrored (MX), 2 x N rows sharing rails in pairs; 0..2 fill_1 before each
#           row's tap, so no row has its tap at the column of the row below
#   pairs   the cells along an Euler circuit of the complete directed graph on the N cells (loops
#           included: a cell beside its own copy), so every ordered pair (a, b) is abutted, a on the
#           left (MX rows too: mirroring about x keeps left and right); cut into segments between taps
#           no longer than tap.max.spacing (tech/slice_template.tech), each segment starting with the
#           last cell of the one before, segments into MX rows whose ends are empty sites
#   random  one row of the N cells in an order shuffled with a fixed seed, endcap_left ... endcap_right,
#           taps as above
#   caps    endcap_left | cell k | tap | cell k+1 | endcap_right for every k (MX rows)
#   fault   a copy of dcvs_nand2_x1 whose leftmost pMOS Activ reaches back to 0.105 um from the cell
#           edge (engine v1's distance), at a row end: NW.c must be named
# 25 cells, 625 ordered pairs, about 1430 placements in 117 rows; the batch costs about 170-200 s of one
# worker (the two decks on the 180 x 210 um pair array dominate), measured on 2 busy cores.
sys.path.insert(0, str(ROOT / "tests"))
import _shared  # noqa: E402
import klayout.db as db  # noqa: E402
from tech import tech  # noqa: E402

LIB = sorted(f.stem for f in (ROOT / "cells").glob("*.cell"))
NOT_IN_ROWS = ("tap", "endcap_left", "endcap_right")
ROW_CELLS = [c for c in LIB if c not in NOT_IN_ROWS]
SEED = 9
H = int(round(tech.template("slice.height") * 1000))   # row height in dbu (nm)


def euler_circuit(nodes):
    """Hierholzer on the complete directed graph with loops: a closed walk using every (a, b) once."""
    out = {a: list(reversed(nodes)) for a in nodes}   # pop() takes them in order
    stack, walk = [nodes[0]], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def _limits(widths):
    """(interior, end) segment widths in dbu: taps at most tap.max.spacing apart; a row end at most half
    of it from its tap (LU.a / LU.b: every Activ near a tie)."""
    span = int(round(tech.template("tap.max.spacing") * 1000))
    return span - widths["tap"], span // 2 - widths["tap"]


def cut_rows(walk, widths, segs_per_row=6):
    """The walk cut into segments that share their boundary cell, segments into rows:
    [[seg, seg, ...], ...]; in a row the first and last segment are row ends (shorter limit)."""
    inner, end = _limits(widths)
    rows, row, seg, i = [], [], [walk[0]], 1
    while i < len(walk):
        lim = end if len(row) in (0, segs_per_row - 1) else inner
        if sum(widths[c] for c in seg) + widths[walk[i]] <= lim:
            seg.append(walk[i])
            i += 1
            continue
        # a row end that holds only the cell carried over: it stays alone, and the next segment starts
        # with it again (a wide pair fits between two taps only)
        assert len(seg) > 1 or lim == end, f"{seg[0]} and {walk[i]} do not fit between two taps"
        row.append(seg)
        seg = [seg[-1]]
        if len(row) == segs_per_row:
            rows.append(row)
            row = []
    # the walk's last segment is a row end too: split it where it passes the row-end limit
    while sum(widths[c] for c in seg) > end:
        k = 2
        while sum(widths[c] for c in seg[k - 1:]) > end:
            k += 1
        row.append(seg[:k])
        seg = seg[k - 1:]
    row.append(seg)
    rows.append(row)
    return rows


def _lib_layout(cells_dir):
    ly = wg.new_layout()
    for c in LIB:
        ly.read(str(cells_dir / f"{c}.gds"))
    return ly


def _place(ly, name, rows):
    """Rows of cell names placed from x = 0, y = 0 up, odd rows mirrored about x (MX: rows share VDD
    and VSS in pairs). Returns the top cell and, per row, [(name, x0, x1)]."""
    top = ly.create_cell(name)
    h = H
    placed = []
    for r, seq in enumerate(rows):
        x, line = 0, []
        for c in seq:
            cell = ly.cell(c)
            w = wg.cell_width(cell)
            tr = db.Trans(db.Trans.M0, x, (r + 1) * h) if r % 2 else db.Trans(x, r * h)
            top.insert(db.CellInstArray(cell.cell_index(), tr))
            line.append((c, x, x + w))
            x += w
        placed.append(line)
    return top, placed


def _abutted_pairs(placed):
    return {(a[0], b[0]) for line in placed for a, b in zip(line, line[1:]) if a[1] < a[2] == b[1]}


def _row_ends(placed):
    return [(line[0][0], r % 2, "left") for r, line in enumerate(placed)] + \
           [(line[-1][0], r % 2, "right") for r, line in enumerate(placed)]


def _taps(line):
    return {x0 for c, x0, _ in line if c == "tap"}


def library_layouts(cells_dir, out):
    """The four layouts and the fault, each its own GDS in out: {key: (gds, top, placed)}."""
    import random
    import re
    ly = _lib_layout(cells_dir)
    widths = {c: wg.cell_width(ly.cell(c)) for c in LIB}
    n = len(ROW_CELLS)
    made = {}
    # ends: rows 2k (R0) and 2k+1 (MX) both put cell k at the left end and cell k+1 at the right end
    ends, last = [], None
    for k in range(n):
        for _ in range(2):
            # 0..2 fill_1 before the tap: the first count that moves it off the row below's tap column
            f = next(f for f in ((len(ends) + i) % 3 for i in range(3))
                     if widths[ROW_CELLS[k]] + f * widths["fill_1"] != last)
            last = widths[ROW_CELLS[k]] + f * widths["fill_1"]
            ends.append([ROW_CELLS[k]] + ["fill_1"] * f + ["tap", ROW_CELLS[(k + 1) % n]])
    # pairs: the Euler walk, segments between taps, rows of segments
    walk = euler_circuit(ROW_CELLS)
    rows = []
    for row in cut_rows(walk, widths):
        seq = list(row[0])
        for seg in row[1:]:
            seq += ["tap"] + seg
        rows.append(seq)
    # random: one row, seeded order, end caps, a tap where the next cell would pass the limit
    order = list(ROW_CELLS)
    random.Random(SEED).shuffle(order)
    inner, end = _limits(widths)
    segs, seg = [], ["endcap_left"]
    for c in order:
        if sum(widths[x] for x in seg) + widths[c] > (end if not segs else inner):
            segs.append(seg)
            seg = []
        seg.append(c)
    seg.append("endcap_right")
    while sum(widths[x] for x in seg) > end:   # the last segment is a row end too
        k = 1
        while sum(widths[x] for x in seg[k:]) > end:
            k += 1
        segs.append(seg[:k])
        seg = seg[k:]
    segs.append(seg)
    rnd = segs[0]
    for s in segs[1:]:
        rnd = rnd + ["tap"] + s
    caps = [["endcap_left", ROW_CELLS[k], "tap", ROW_CELLS[(k + 1) % n], "endcap_right"] for k in range(n)]
    for key, rws in (("ends", ends), ("pairs", rows), ("random", [rnd]), ("caps", caps)):
        top, placed = _place(ly, f"lib_{key}", rws)
        g = out / f"lib_{key}.gds"
        wg.save(ly, g, top)
        made[key] = (g, top.name, placed)
    # fault: dcvs_nand2_x1's leftmost pMOS Activ (above the pSD edge) reaches back to 0.105 um
    fly = _lib_layout(cells_dir)
    c = fly.cell("dcvs_nand2_x1")
    act = fly.layer(*tech.layer("Activ"))
    ymin = int(round(tech.template("psd.y") * 1000))
    pm = [s for s in c.shapes(act).each() if s.box.bottom >= ymin]
    s = min(pm, key=lambda s: s.box.left)
    assert s.box.left >= 310, f"dcvs_nand2_x1: pMOS Activ {s.box.left} nm from the edge"
    b = s.box
    s.box = db.Box(105, b.bottom, b.right, b.top)
    top, placed = _place(fly, "lib_fault", [["dcvs_nand2_x1", "tap", "fill_1"]])
    g = out / "lib_fault.gds"
    wg.save(fly, g, top)
    made["fault"] = (g, top.name, placed)
    return made


def _markers_where(drcdir, key, placed):
    """Each marker of one batch item as 'rule at row r x: cell|cell' (the instances it touches), for the message."""
    import klayout.rdb as rdb
    lyrdb = sorted((Path(drcdir) / "drc").glob("*_full.lyrdb"))
    if not lyrdb:
        return []
    rep = rdb.ReportDatabase("")
    rep.load(str(lyrdb[0]))
    batch = db.Layout()
    batch.read(str(Path(drcdir) / "imslice_drc_batch.gds"))
    slot = batch.cell(f"imslice_drc_batch_slot{list(KEYS).index(key)}")
    t = [i.trans for i in batch.top_cell().each_inst() if i.cell_index == slot.cell_index()][0]
    bb = slot.bbox().transformed(t)
    msgs = []
    for item in rep.each_item():
        rule = rep.category_by_id(item.category_id()).name()
        for v in item.each_value():
            for get in ("box", "polygon", "edge", "edge_pair"):
                if getattr(v, f"is_{get}")():
                    c = getattr(v, get)().bbox().center()
                    p = db.Point(int(round(c.x / batch.dbu)), int(round(c.y / batch.dbu)))
                    if bb.contains(p):
                        q = t.inverted() * p
                        r = q.y // H
                        near = [nm for nm, x0, x1 in placed[r] if x0 - 200 <= q.x <= x1 + 200] if r < len(placed) else []
                        msgs.append(f"{rule} at row {r} x {q.x / 1000:.2f}: {'|'.join(near)}")
                    break
    return sorted(set(msgs))


KEYS = ("ends", "pairs", "random", "caps", "fault")


@pytest.fixture(scope="module")
def library_drc(tmp_path_factory):
    from signoff import drc_batch
    import time
    cells = _shared.prebuilt(_shared.CELLS, [f"{c}.gds" for c in LIB], "cells")
    out = tmp_path_factory.mktemp("library_rows")
    t0 = time.time()
    made = library_layouts(cells, out)
    res = drc_batch.drc_many([(made[k][0], made[k][1], k) for k in KEYS], out / "drc")
    print(f"library rows: {len(ROW_CELLS)} cells, {sum(len(l) for m in made.values() for l in m[2])} placements, "
          f"kit DRC batch {time.time() - t0:.0f} s")
    return made, res, out / "drc"


def test_library_rows_cover_every_pair_end_and_offset(library_drc):
    """The layouts hold what the check claims: every ordered pair abutted, every cell at both row ends
    in both orientations, taps at other columns in neighbouring rows, every library cell placed."""
    made, _, _ = library_drc
    n = len(ROW_CELLS)
    assert n >= 25
    assert {(a, b) for a in ROW_CELLS for b in ROW_CELLS} <= _abutted_pairs(made["pairs"][2])
    assert {(c, o, s) for c in ROW_CELLS for o in (0, 1) for s in ("left", "right")} <= set(_row_ends(made["ends"][2]))
    for key in ("ends", "pairs"):
        rows = made[key][2]
        assert len(rows) >= 4
        assert all(_taps(a) != _taps(b) for a, b in zip(rows, rows[1:])), f"{key}: two neighbouring rows share tap columns"
    placed = {c for m in made.values() for line in m[2] for c, _, _ in line}
    assert set(LIB) <= placed
    span = int(round(tech.template("tap.max.spacing") * 1000))
    for key in KEYS:
        for line in made[key][2]:
            taps = sorted(_taps(line))
            assert taps and taps[0] <= span // 2 and line[-1][2] - taps[-1] <= span // 2, f"{key}: a row end far from a tap"
            assert all(b - a <= span for a, b in zip(taps, taps[1:])), f"{key}: taps more than tap.max.spacing apart"
    rnd = [c for c, _, _ in made["random"][2][0] if c not in NOT_IN_ROWS]
    assert sorted(rnd) == sorted(ROW_CELLS) and rnd != ROW_CELLS


@pytest.mark.parametrize("key", KEYS[:4])
def test_library_rows_kit_drc_clean(library_drc, key):
    made, res, drcdir = library_drc
    r = res[key]
    assert r.passed and r.details == {}, r.line() + "\n" + "\n".join(_markers_where(drcdir, key, made[key][2])[:40])


def test_library_rows_fault_pmos_activ_at_the_edge(library_drc):
    """Planted fault: engine v1's pMOS Activ 0.105 um from the cell edge, with nothing beside the cell."""
    _, res, _ = library_drc
    r = res["fault"]
    assert not r.passed and any(k.startswith("NW.c") for k in r.details), r.line()
