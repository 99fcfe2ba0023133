"""Kit DRC of many cells in one run (signoff/drc_batch.py): each marker goes back to its own cell.

The real run with a planted fault is in tests/test_signoff.py (three clean kit cells, a clean
abutted array and the same array with a cross-hierarchy M1.b cut, in one batch: only the cut array
fails, on M1.b). Here: the attribution of markers that lie in the batch's own top cell (by
position, or 'unattributed' against every cell) on a report written here, and a name given twice."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import common as so  # noqa: E402
from signoff import drc_batch  # noqa: E402

CELLS = ROOT / "build/cells"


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


def test_signoff_cells_reads_the_batch_verdict_per_target(tmp_path, monkeypatch, capsys):
    """layout/signoff_cells.py's record of a target: the batch's rule table, and a DRC that did not
    run is a failure ({'tool error': 1}), never an empty (clean) table."""
    from concurrent.futures import Future
    from layout import signoff_cells
    monkeypatch.setattr(so, "magic_drc", lambda *a, **k: so.Result("MAGIC-DRC", "x", True, 0))
    fut = Future()
    fut.set_result({"bad": so.Result("DRC", "bad", False, 1, {"M1.b": 1}, "M1.b x1"),
                    "dead": so.Result("DRC", "dead", False, -1, {}, "tool error (exit 139)"),
                    "good": so.Result("DRC", "good", True, 0, {}, "0 errors")})
    got = {n: signoff_cells.one(tmp_path, n, False, fut)[1]["drc"] for n in ("bad", "dead", "good")}
    assert got == {"bad": {"M1.b": 1}, "dead": {"tool error": 1}, "good": {}}
    assert "[signoff] bad: DRC 1 {'M1.b': 1}" in capsys.readouterr().out
