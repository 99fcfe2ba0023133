"""Kit DRC of many cells in one run (signoff/drc_batch.py): each marker goes back to its own cell.

One run_drc.py run on cells of build/cells (`make cells`) with planted faults: a Metal1 pair 0.10 um
apart (M1.b = 0.18 um) drawn in the top cell of dcvs_nand2_x1_tt and inside the dcvs_xor2_x1
sub-cell of the hierarchical array, beside a clean tap: the two faulted cells get M1.b, the tap none.
The attribution of markers that lie in the batch's own top cell (by position, or 'unattributed')
is checked on a report written here."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout import write_gds as wg  # noqa: E402
from signoff import common as so  # noqa: E402
from signoff import drc_batch  # noqa: E402

CELLS = ROOT / "build/cells"


def _close_pair(ly, cell):
    """Two 0.5 um Metal1 squares 0.10 um apart, 1 um above the cell."""
    li = ly.layer(*wg.tech.layer("Metal1"))
    bb = cell.bbox()
    x, y = bb.left + 500, bb.top + 1000
    cell.shapes(li).insert(db.Box(x, y, x + 500, y + 500))
    cell.shapes(li).insert(db.Box(x + 600, y, x + 1100, y + 500))


def _faulted(src, cell, out):
    ly = db.Layout()
    ly.read(str(src))
    _close_pair(ly, ly.cell(cell))
    ly.write(str(out))
    return out


def test_batch_hands_each_marker_to_its_cell(tmp_path):
    missing = [f for f in ("dcvs_nand2_x1_tt.gds", "tap.gds", "array.gds") if not (CELLS / f).is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cells`"
    nand = _faulted(CELLS / "dcvs_nand2_x1_tt.gds", "dcvs_nand2_x1_tt", tmp_path / "nand.gds")
    arr = _faulted(CELLS / "array.gds", "dcvs_xor2_x1", tmp_path / "array.gds")
    res = drc_batch.drc_many([(nand, "dcvs_nand2_x1_tt"), (CELLS / "tap.gds", "tap"), (arr, "array")],
                             tmp_path / "run")
    assert set(res["dcvs_nand2_x1_tt"].details) == {"M1.b"}, res["dcvs_nand2_x1_tt"].line()
    assert set(res["array"].details) == {"M1.b"}, res["array"].line()   # found in a sub-cell of the array
    assert res["tap"].passed and res["tap"].details == {}, res["tap"].line()


def test_a_name_given_twice_is_refused(tmp_path):
    with pytest.raises(so.SignoffError, match="given twice.*'tap'"):
        drc_batch.drc_many([(CELLS / "tap.gds", "tap"), (CELLS / "tap.gds", "tap")], tmp_path)


def _report(path, cell, boxes):
    import klayout.rdb as rdb
    r = rdb.ReportDatabase("t")
    c = r.create_cell(cell)
    cat = r.create_category("M1.b")
    for b in boxes:
        it = r.create_item(c.rdb_id(), cat.rdb_id())
        it.add_value(db.DBox(*b))
    r.save(str(path))
    return path


def test_top_cell_markers_by_position_or_unattributed(tmp_path):
    """Slots 0 and 1 each 10 um wide, 50 um apart: a marker at x = 12 um (half a gap from slot 0)
    belongs to slot 0; one at x = 200 um lies in no slot and fails both, named."""
    placed = [("a", {"s0"}, db.Box(0, 0, 10000, 5000)), ("b", {"s1"}, db.Box(60000, 0, 70000, 5000))]
    rep = _report(tmp_path / "r.lyrdb", drc_batch.TOP, [(12, 1, 12.1, 1.1)])
    got = drc_batch.attribute(rep, placed, 50000, 0.001)
    assert got["a"] == {"M1.b": 1} and not got["b"]
    rep = _report(tmp_path / "r2.lyrdb", drc_batch.TOP, [(200, 1, 200.1, 1.1)])
    got = drc_batch.attribute(rep, placed, 50000, 0.001)
    assert list(got["a"]) == list(got["b"]) == [f"unattributed (M1.b in {drc_batch.TOP})"]
