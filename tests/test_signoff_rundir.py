"""signoff.common.lvs in a reused run folder: the old outputs are cleared first (issue 13 loose end).

The wrapper reads the text of every *.log in its folder ("Netlists match" / "don't match") and falls
back to any *.lvsdb: an old mismatch log or lvsdb left by an earlier run must not decide a later one.
Planted: a folder holding an old mismatch log and an old lvsdb of another cell; a clean cell's LVS
in it must pass, and the same cell against a wrong netlist must still fail for its own reason.
"""
import shutil
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from signoff import common as so  # noqa: E402

CELLS = REPO / "build" / "cells"
CELL = "dsl_load_tt"   # dsl_load between taps (layout/build_cells.py wrapper), as the cells are signed off


def _plant(d):
    d.mkdir(parents=True, exist_ok=True)
    (d / "old_run.log").write_text("INFO : Netlists don't match\n")
    (d / "other_cell.lvsdb").write_text("#%lvsdb-klayout\n")
    return d


def test_lvs_reused_folder_with_old_mismatch_log_passes_a_clean_cell(tmp_path):
    assert (CELLS / f"{CELL}.gds").is_file(), "run `make cells` first"
    d = _plant(tmp_path / "lvs")
    r = so.lvs(CELLS / f"{CELL}.gds", CELL, CELLS / f"{CELL}.cdl", rundir=d)
    assert r.passed, r.reason
    assert not (d / "old_run.log").exists() and not (d / "other_cell.lvsdb").exists()


def test_lvs_reused_folder_still_fails_a_wrong_netlist(tmp_path):
    """The clearing does not turn a real mismatch into a pass: a W changed in the netlist fails."""
    d = _plant(tmp_path / "lvs")
    cdl = (CELLS / f"{CELL}.cdl").read_text()
    bad = cdl.replace("w=500.00n", "w=700.00n", 1)
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    r = so.lvs(CELLS / f"{CELL}.gds", CELL, tmp_path / "bad.cdl", rundir=d)
    assert not r.passed and "don't match" in r.reason and "parameters differ" in r.reason, r.reason
