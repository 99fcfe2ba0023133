"""Every signal pin of the library LEFs can be reached by OpenROAD on the grid of flow/block.tcl
(views/check_pin_access.py, no OpenROAD run): a Via2 on a column and on a Metal3 track other than
the Vref track fits inside it. Planted faults, each named for its cell and pin: a pin moved off the
column grid, a pin cut down to the Vref track only, a pin that lost its Metal2."""
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views import check_pin_access as cpa  # noqa: E402

LEF = REPO / "views/lib/imslice.lef"
FF_LEF = REPO / "build/fflib/imslice_ff.lef"


def _macro(text, cell):
    m = re.search(rf"MACRO {cell}\n.*?END {cell}\n", text, re.S)
    assert m, cell
    return m


def _edit_pin_rect(text, cell, pin, fn):
    """Apply fn(x1, y1, x2, y2) -> (x1, y1, x2, y2) to the first RECT of one pin."""
    m = _macro(text, cell)
    body = m.group(0)
    p = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", body, re.S)
    assert p, (cell, pin)
    r = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", p.group(0))
    assert r, f"{cell} {pin}: pin is not a RECT"
    new = fn(*map(float, r.groups()))
    pin_new = p.group(0).replace(r.group(0), "RECT " + " ".join(f"{v:.3f}" for v in new) + " ;", 1)
    return text[:m.start()] + body.replace(p.group(0), pin_new) + text[m.end():]


def test_library_pins_reachable():
    errs = cpa.check(LEF.read_text())
    assert errs == [], "\n".join(errs)


def test_flipflop_pins_reachable():
    if not FF_LEF.is_file():
        pytest.fail(f"{FF_LEF} missing: run `make cells` (it builds the flip-flop LEF)")
    errs = cpa.check(FF_LEF.read_text())
    assert errs == [], "\n".join(errs)


def test_fault_pin_off_grid():
    """dcvs_xor2_x1 pin A moved 0.12 um right (a quarter column): off the Metal2 grid."""
    text = _edit_pin_rect(LEF.read_text(), "dcvs_xor2_x1", "A",
                          lambda x1, y1, x2, y2: (x1 + 0.12, y1, x2 + 0.12, y2))
    errs = cpa.check(text)
    assert len(errs) == 1, errs
    assert errs[0].startswith("dcvs_xor2_x1 pin A: off the grid"), errs


def test_fault_pin_only_on_vref_track():
    """dcvs_maj3_x2 pin Y cut to one Via2 landing on the Vref track (as v1 drew some stubs)."""
    vy = cpa.grid()[3] * cpa.DBU
    text = _edit_pin_rect(LEF.read_text(), "dcvs_maj3_x2", "Y",
                          lambda x1, y1, x2, y2: (x1, vy - 0.36, x2, vy + 0.36))
    errs = cpa.check(text, ["dcvs_maj3_x2"])
    assert errs == ["dcvs_maj3_x2 pin Y: its only Via2 access is on the Vref track (y = 2.52 um), "
                    "under the block's Vref stripe"], errs


def test_fault_pin_too_short():
    """dcvs_nand2_x2 pin B cut to 0.2 um: no Via2 (0.29 um with its end caps) fits anywhere."""
    text = _edit_pin_rect(LEF.read_text(), "dcvs_nand2_x2", "B",
                          lambda x1, y1, x2, y2: (x1, y1, x2, y1 + 0.2))
    errs = cpa.check(text, ["dcvs_nand2_x2"])
    assert errs and errs[0].startswith("dcvs_nand2_x2 pin B: off the grid"), errs
