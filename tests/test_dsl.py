"""DC tests of the cells with no Liberty model (netlists/dc_bench.py), with planted faults.

- vref_bias: V(VREF) within the stated window at typ and slow, on the netlist-stage CDL and on the
  KLayout extraction of its layout; planted: divider pMOS removed from the netlist, the output
  strap (Via2 to the Metal3 VREF track) cut in a copy of the layout.
- DSL gates: every input vector through cmos2diff -> gate -> dsl_load -> diff2cmos at typ and slow,
  Vref at 0.70 V (typ) / 0.65 V (slow), at the bias cell's own Vref and at VDD: logic right, DSL pair
  apart by the stated swing, load outputs full swing. Planted: the end load (dsl_load) removed.
"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402
from layout import build_cells  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from netlists import dc_bench as b  # noqa: E402
from signoff import common as so  # noqa: E402

PY = sys.executable
CELLS = ["vref_bias", "dsl_nand2_x1", "dsl_xor2_x1", "dsl_load", "cmos2diff", "diff2cmos", "tap"]
GATES = {"dsl_nand2_x1": (["A", "B"], lambda x: 1 - (x[0] & x[1])),
         "dsl_xor2_x1": (["A", "B"], lambda x: x[0] ^ x[1])}
VREF_MIN = {"typ": 0.70, "slow": 0.65}   # lowest Vref at which the DSL cells are stated to work


@pytest.fixture(scope="module")
def built():
    """build/cells as `make cells` built it (`make test` runs it first; not built twice)."""
    sys.path.insert(0, str(ROOT / "tests"))
    import _shared
    return _shared.prebuilt(_shared.CELLS, [f"{c}{x}" for c in CELLS for x in (".gds", ".cdl", ".rects")], "cells")


def _cdl(built, name):
    return (built / f"{name}.cdl").read_text()


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_vref_bias_dc_schematic(built, tmp_path, corner):
    v = b.vref_dc(_cdl(built, "vref_bias"), "vref_bias", corner, tmp_path)
    lo, hi = b.vref_window(spice.CORNERS[corner])
    assert v is not None and lo <= v <= hi, (v, lo, hi)


def test_vref_bias_fault_divider_removed(built, tmp_path):
    text = "\n".join(l for l in _cdl(built, "vref_bias").splitlines() if not l.startswith("MP0 "))
    assert text != _cdl(built, "vref_bias")
    v = b.vref_dc(text, "vref_bias", "typ", tmp_path, meter_ohm=1e9)
    lo, hi = b.vref_window(spice.CORNERS["typ"])
    # the simulation ran, and with no pull-up VREF falls below the window (not a failed run)
    assert v is not None and v < lo, (v, lo)


def _extracted_vref(built, tmp_path, cut):
    """Kit LVS extraction of vref_bias between taps (optionally with the Via2 strap removed) ->
    (LVS passed, V(VREF) read through a 1 GOhm meter, extracted netlist text)."""
    rects = (built / "vref_bias.rects").read_text().splitlines()
    if cut:
        n = len(rects)
        rects = [l for l in rects if not l.endswith(" vref_via2")]
        assert len(rects) == n - 1
    d = tmp_path / "cells"
    d.mkdir(parents=True)
    (d / "vref_bias.rects").write_text("\n".join(rects) + "\n")
    ly = wg.new_layout()
    wg.read_rects(d / "vref_bias.rects", ly)
    wg.save(ly, d / "vref_bias.gds")
    for f in ("tap.gds", "vref_bias.cdl"):
        (d / f).write_bytes((built / f).read_bytes())
    build_cells.wrapper(d, "vref_bias")
    run = tmp_path / "lvs"
    res = so.lvs(d / "vref_bias_tt.gds", "vref_bias_tt", d / "vref_bias_tt.cdl", run)
    cir = next(run.glob("*_extracted.cir")).read_text()
    return res, b.vref_dc(cir, "vref_bias_tt", "typ", tmp_path / "dc", meter_ohm=1e9), cir


def _vref_devices(cir):
    """Device cards of the extracted netlist that touch net VREF."""
    return [l for l in cir.splitlines() if l[:1] in "MX" and not l.startswith(".") and " VREF " in f" {l} "]


def test_vref_bias_dc_layout_and_strap_cut(built, tmp_path):
    lo, hi = b.vref_window(spice.CORNERS["typ"])
    res, v, cir = _extracted_vref(built, tmp_path / "good", cut=False)
    assert res.passed and v is not None and lo <= v <= hi, (res.reason, v)
    assert _vref_devices(cir)
    res, v, cir = _extracted_vref(built, tmp_path / "cut", cut=True)
    # the simulation ran and read VREF, and VREF fails because it floats: no device reaches the pin
    assert v is not None, "the DC simulation of the cut cell did not run"
    assert v < 0.05 < lo, f"VREF reads {v} V through the meter: it is not floating"
    assert _vref_devices(cir) == [], _vref_devices(cir)
    assert not res.passed and "VREF" in res.reason, res.reason   # LVS names the net too


def _vrefs(built, tmp_path, corner):
    vdd = spice.CORNERS[corner].vdd
    vb = b.vref_dc(_cdl(built, "vref_bias"), "vref_bias", corner, tmp_path / "vb")
    return [VREF_MIN[corner], round(vb, 3), vdd]


@pytest.mark.parametrize("gate", sorted(GATES))
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_dsl_gate_all_vectors(built, tmp_path, gate, corner):
    ins, f = GATES[gate]
    cdls = {k: _cdl(built, k) for k in (gate, "cmos2diff", "dsl_load", "diff2cmos")}
    for vr in _vrefs(built, tmp_path, corner):
        res = b.dsl_chain(cdls, gate, ins, corner, vr, tmp_path / f"v{vr}")
        bad = b.check_dsl(res, f, spice.CORNERS[corner].vdd)
        assert not bad, (vr, bad)


def test_dsl_fault_end_load_removed(built, tmp_path):
    gate = "dsl_nand2_x1"
    ins, f = GATES[gate]
    cdls = {k: _cdl(built, k) for k in (gate, "cmos2diff", "dsl_load", "diff2cmos")}
    res = b.dsl_chain(cdls, gate, ins, "typ", 0.9, tmp_path, with_load=False)
    bad = b.check_dsl(res, f, 1.2)
    assert any("swing" in x for x in bad), bad


def _vref_pin_problems(gds, cell):
    """'' when the cell's VREF pin is a Metal3 pin shape across the cell on the template Vref track,
    labelled VREF on Metal3 and nowhere else; else what is wrong."""
    import klayout.db as db
    from tech import tech
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    y = round(tech.track_y(int(tech.template("vref.track"))) * 1000)
    half = round(tech.rule("Mn.a") * 1000) // 2
    width = c.bbox_per_layer(ly.layer(*tech.layer("prBoundary"))).width()
    pins = [s.box for s in c.shapes(ly.layer(*tech.layer("Metal3.pin"))).each() if s.is_box()]
    if not any(b.left <= 0 and b.right >= width and b.bottom <= y - half and b.top >= y + half for b in pins):
        return f"no Metal3 pin across the cell on y = {y} nm"
    for name in ("Metal1.text", "Metal2.text"):
        if any(s.is_text() and s.text.string == "VREF" for s in c.shapes(ly.layer(*tech.layer(name))).each()):
            return f"VREF labelled on {name}"
    if not any(s.is_text() and s.text.string == "VREF" and abs(s.text.y - y) <= half
               for s in c.shapes(ly.layer(*tech.layer("Metal3.text"))).each()):
        return "no VREF label on the Metal3 track"
    return ""


@pytest.mark.parametrize("cell", ["vref_bias", "dsl_nand2_x1", "dsl_xor2_x1", "dsl_load"])
def test_vref_pin_on_metal3_track(built, cell):
    assert "VREF" in b.pins_of(_cdl(built, cell), cell)
    assert _vref_pin_problems(built / f"{cell}.gds", cell) == ""


def test_vref_pin_check_catches_a_moved_strap(built, tmp_path):
    """Planted fault: the strap and its pin one track up (a copy of the rectangles)."""
    lines = []
    for l in (built / "dsl_load.rects").read_text().splitlines():
        w = l.split()
        if w[0] == "R" and w[1] in ("Metal3", "Metal3.pin"):
            w[3], w[5] = str(int(w[3]) + 420), str(int(w[5]) + 420)
        lines.append(" ".join(w))
    (tmp_path / "dsl_load.rects").write_text("\n".join(lines) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / "dsl_load.rects", ly)
    wg.save(ly, tmp_path / "dsl_load.gds")
    assert "no Metal3 pin" in _vref_pin_problems(tmp_path / "dsl_load.gds", "dsl_load")
