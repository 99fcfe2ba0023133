"""Every signal pin of the library LEFs can be reached by OpenROAD on the grid of flow/block.tcl
(views/check_pin_access.py, no OpenROAD run): a Via2 on a column and on a Metal3 track other than
the Vref track fits inside it, and pins boxed in along Metal2 can all take their Via2 at once.
Planted faults, each named for its cell and pin: a pin moved off the column grid, a pin cut down to
the Vref track only, a pin that lost its Metal2; dcvs_maj3_x4 as it stalled OpenROAD (pins C, C_N),
the same boxed-in pair drawn by code into dcvs_xor2_x4, and sdff's Metal2 jog out of SI blocked."""
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views import check_pin_access as cpa  # noqa: E402

LEF = REPO / "views/lib/imslice.lef"
FF_LEF = REPO / "build/fflib/imslice_ff.lef"
FF_LEF_LIB = REPO / "views/lib/imslice_ff.lef"
OLD_MAJ3_X4 = REPO / "tests/cases/pin_access/dcvs_maj3_x4_boxed.lef"
OLD_SDFF = REPO / "tests/cases/pin_access/sdff_before_resize.lef"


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


def _add_obs_m2(text, cell, rects):
    """Add Metal2 OBS rectangles (x1, y1, x2, y2) to one macro."""
    m = _macro(text, cell)
    body = m.group(0)
    i = body.index("  OBS\n") + len("  OBS\n")
    add = "    LAYER Metal2 ;\n" + "".join(f"      RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;\n" for x1, y1, x2, y2 in rects)
    return text[:m.start()] + body[:i] + add + body[i:] + text[m.end():]


BOXED = ("pins {}: boxed in along Metal2 and no Via2 pattern: their landings off the Vref track cannot all "
         "take a Via2 at once")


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


def test_fault_old_maj3_x4_boxed_pair():
    """dcvs_maj3_x4 as the library had it when OpenROAD stalled in pin access in the every-cell block
    (tests/cases/pin_access): C and C_N boxed in, one landing each, y = 2.1 on columns 6.48 / 6.96."""
    errs = cpa.check(OLD_MAJ3_X4.read_text())
    assert errs == [f"dcvs_maj3_x4 {BOXED.format('C, C_N')} (Metal3 pads closer than Mn.b = 0.21 um, or "
                    f"within Mn.b of the Vref stripe): C (6.48, 2.1), C_N (6.96, 2.1)"], errs


def test_fault_boxed_pair_drawn_by_code():
    """dcvs_xor2_x4 A / A_N (columns 4.08, 4.56) cut to the landings y = 2.1 and the Vref track, as
    dcvs_maj3_x4's C / C_N were, then boxed in: Metal2 0.13 above and below both pins, and on the
    columns either side of the pair. Cut alone they still pass (the router leaves them along Metal2);
    boxed in they fail as a pair, by name."""
    text = LEF.read_text()
    for pin in ("A", "A_N"):
        text = _edit_pin_rect(text, "dcvs_xor2_x4", pin, lambda x1, y1, x2, y2: (x1, 1.955, x2, 2.665))
    assert [e for e in cpa.check(text, ["dcvs_xor2_x4"])] == []
    boxed = _add_obs_m2(text, "dcvs_xor2_x4", [(3.975, 1.535, 4.665, 1.825), (3.975, 2.795, 4.665, 3.085),
                                               (3.495, 1.535, 3.705, 3.085), (4.935, 1.535, 5.145, 3.085)])
    errs = cpa.check(boxed, ["dcvs_xor2_x4"])
    assert len(errs) == 1 and errs[0].startswith(f"dcvs_xor2_x4 {BOXED.format('A, A_N')}"), errs


def test_fault_sdff_jog_blocked():
    """sdff before its re-sizing (tests/cases/pin_access): SI / SI_N hold one landing each, y = 2.94 on
    neighbouring columns, boxed in above and below: OpenROAD leaves SI by a Metal2 jog to the next column
    west (measured in a block with a Vref stripe), so the check passes it. Metal2 on that column beside
    the jog takes the way out: the pair fails."""
    text = OLD_SDFF.read_text()
    assert cpa.check(text, ["sdff"]) == []
    errs = cpa.check(_add_obs_m2(text, "sdff", [(3.495, 2.795, 3.705, 3.085)]), ["sdff"])
    assert len(errs) == 1 and errs[0].startswith(f"sdff {BOXED.format('SI, SI_N')}"), errs
