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
    import klayout.db as db
    r = subprocess.run([str(TOOL), str(ROOT / "cells/fill_1.cell"), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    ly = wg.new_layout()
    wg.read_rects(tmp_path / "fill_1.rects", ly)
    for c in ["tap"] + cells:
        ly.read(str(built / f"{c}.gds"))
    top = ly.create_cell("offset_array")
    h = 5040
    n = len(cells)
    for row in range(4):
        # a cell at the row's left end (nothing left of it), r fill_1 (taps r columns off the
        # neighbours'), tap | cell | tap ..., and a cell at the right end (nothing right of it)
        seq = [ly.cell(cells[row % n])] + [ly.cell("fill_1")] * row + [ly.cell("tap")]
        for c in cells:
            seq += [ly.cell(c), ly.cell("tap")]
        seq.append(ly.cell(cells[(row + 1) % n]))
        x = 0
        for c in seq:
            w = wg.cell_width(c)
            tr = db.Trans(db.Trans.M0, x, (row + 1) * h) if row % 2 else db.Trans(x, row * h)
            top.insert(db.CellInstArray(c.cell_index(), tr))
            x += w
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(top.cell_index())
    ly.write(str(tmp_path / "offset_array.gds"), opt)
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
