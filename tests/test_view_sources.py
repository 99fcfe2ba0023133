"""The committed views were made from today's cells (signoff/view_sources.py, views/lib/sources.json).

Real damage: a tree device's W changed in cells/*.cell without regenerating the views, for a DCVS and
a DSL cell (the DSL cell's LEF and Liberty do not change with W, so only this check can see it).
The changed cell is rebuilt from a copy of its description; the check must name the cell and the netlist.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import view_sources as vs  # noqa: E402

BUILT = ROOT / "build/cells"


def test_committed_views_were_made_from_todays_cells():
    assert vs.check(BUILT) == []


def _rebuilt(tmp_path, cell, edit):
    src = tmp_path / "cells"
    src.mkdir()
    f = src / f"{cell}.cell"
    text = (ROOT / "cells" / f"{cell}.cell").read_text()
    f.write_text(edit(text))
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, str(ROOT / "layout/build_cells.py"), "--cells", str(src), "--out", str(out),
                        "--no-png"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def _wn(old, new):
    def edit(text):
        lines = text.splitlines()
        (i,) = [k for k, l in enumerate(lines) if l.split()[:2] == ["wn", old]]
        lines[i] = lines[i].replace(old, new, 1)
        return "\n".join(lines) + "\n"
    return edit


@pytest.mark.parametrize("cell,old,new", [("dcvs_nand2_x1", "0.74", "0.80"), ("dsl_nand2_x1", "0.50", "0.60")])
def test_fault_tree_w_changed_without_regenerating_views(tmp_path, cell, old, new):
    out = _rebuilt(tmp_path, cell, _wn(old, new))
    assert f"w={float(new) * 1000:.2f}n" in (out / f"{cell}.cdl").read_text()   # the W reached the netlist
    (p,) = vs.check(out, names=[cell])
    assert p.startswith(f"cell {cell}: its netlist (devices, W, L) changed since the views were made"), p


def test_unchanged_copy_is_current(tmp_path):
    """Control: the same description rebuilt in another folder gives the same digests (netlist and GDS)."""
    out = _rebuilt(tmp_path, "dcvs_nand2_x1", lambda t: t)
    assert vs.check(out, names=["dcvs_nand2_x1"]) == []
