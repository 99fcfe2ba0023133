"""Flip-flop layouts (issue 10) by engine v2: every cells/seq/*.cell that says `engine v2` is built as
`make ff-cells` builds it, then signed off between taps (kit DRC --no_density, Magic full DRC, kit
LVS), in a two-row mirrored array (DRC, flat LVS) and next to empty sites with taps at any column
offset (DRC; sdff_rs, too wide to end a row with one tap, next to empty sites with the taps of the
row sharing its NWell, a missing tap planted). Also: the placement is never wider than the greedy placement of the same (folded)
netlist, a rebuild gives the same GDS, the LEF has every pin, and planted faults are caught by name:
an Activ strip drawn taller than its devices' W fails LVS; a flip-flop pin missing from the GDS stops
the LEF writer."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from layout import build_cells  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from signoff import common as so  # noqa: E402
from views import lef_ff  # noqa: E402
from test_engine2 import _offset_array  # noqa: E402

PY = sys.executable
FF = [f.stem for f in lef_ff.laid_out()]
SUPPORT = [ROOT / f"cells/{c}.cell" for c in ("tap", "endcap_left", "endcap_right")]


def _build(out, only=FF):
    return subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--cells", str(ROOT / "cells/seq"), "--only", *only,
                           "--also", *map(str, SUPPORT), "--out", str(out), "--no-png"], capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    """build/fflib as `make ff-cells` built it (`make test` runs it first; not built twice)."""
    import _shared
    return _shared.prebuilt(_shared.FFLIB, [f"{c}{x}" for c in FF for x in (".gds", "_tt.gds", ".rects")]
                            + ["tap.gds", "array.gds", "summary.json"], "ff-cells")


@pytest.fixture(scope="module")
def signoff(built):
    import _shared
    return _shared.signoff(built)


def test_the_flip_flops_asked_for_are_laid_out():
    assert {"dff_r", "dff_s", "dff_rs", "edff", "sdff", "sdff_rs"} <= set(FF), FF


@pytest.mark.parametrize("target", [f"{c}_tt" for c in FF] + ["array", "array_flat"])
def test_ff_signoff_clean(signoff, target):
    r = signoff[target]
    assert r["drc"] == {}, f"kit DRC: {r['drc']}"
    assert r["magic"] == 0, f"Magic full DRC: {r['magic']} errors"
    if target != "array":
        assert r["lvs"] is True, "kit LVS does not match the CDL"


# Flip-flops wider than about 40 columns (19.2 um) cannot end a row with a tap on one side only: the
# far end's pMOS Activ is then more than 20 um from every NWell tie (LU.a; measured: dff_rs at 42
# columns and sdff_rs at 57 each leave one LU.a marker in _offset_array). Next to an empty site they
# take the tie from the row that shares their NWell (mirrored rows share VDD): the taps are staggered.
WIDE = ["dff_rs", "edff", "sdff_rs"]   # 42, 40 and 57 columns: measured LU.a at a row end with one tap (dff_rs)


def _staggered_rows(built, tmp_path, cell, drop_tap=False):
    """Two rows sharing VDD (row 1 mirrored): row 0 = cell | tap | cell, nothing left or right of it
    (both cells next to an empty site); row 1 = tap | cell | tap | cell | tap, whose first and last taps
    tie row 0's outer ends through the shared NWell. drop_tap: row 1's first tap left out (planted
    fault: row 0's left end is then more than 20 um from any tie)."""
    import klayout.db as db
    ly = wg.new_layout()
    for c in ("tap", cell):
        ly.read(str(built / f"{c}.gds"))
    top = ly.create_cell("staggered")
    h = 5040
    rows = [[cell, "tap", cell], ["tap", cell, "tap", cell, "tap"]]
    for row, seq in enumerate(rows):
        x = 0
        for k, name in enumerate(seq):
            c = ly.cell(name)
            w = wg.cell_width(c)
            if not (drop_tap and row == 1 and k == 0):
                tr = db.Trans(db.Trans.M0, x, 2 * h) if row else db.Trans(x, 0)
                top.insert(db.CellInstArray(c.cell_index(), tr))
            x += w
    gds = tmp_path / f"staggered_{cell}{'_fault' if drop_tap else ''}.gds"
    wg.save(ly, gds, top)
    return gds


@pytest.fixture(scope="module")
def ff_drc(built, scanreg, tmp_path_factory):
    """The kit DRC of the offset array, the staggered rows of the wide flip-flops (and one planted
    fault) and the scan register in one run (signoff/drc_batch.py)."""
    from signoff import drc_batch
    gds = _offset_array(built, tmp_path_factory.mktemp("offset"), ["dff_r", "dff_s", "sdff"])
    st = tmp_path_factory.mktemp("staggered")
    items = [(gds, "offset_array"), (scanreg[0] / f"{srl.NAME}.gds", srl.NAME)]
    items += [(_staggered_rows(built, st, c), "staggered", c) for c in WIDE]
    items.append((_staggered_rows(built, st, "sdff_rs", drop_tap=True), "staggered", "staggered_fault"))
    return drc_batch.drc_many(items, tmp_path_factory.mktemp("ff_drc"))


def test_ffs_next_to_empty_sites_and_offset_taps(ff_drc):
    res = ff_drc["offset_array"]
    assert res.passed and res.details == {}, res.line()


@pytest.mark.parametrize("cell", WIDE)
def test_wide_ff_next_to_empty_sites_with_staggered_taps(ff_drc, cell):
    res = ff_drc[cell]
    assert res.passed and res.details == {}, res.line()


def test_staggered_rows_catch_a_missing_tap(ff_drc):
    """Planted fault: row 1's first tap left out, row 0's left sdff_rs end has no tie within 20 um."""
    res = ff_drc["staggered_fault"]
    assert not res.passed and "LU.a" in res.details, res.line()


def _placed_wider(summary):
    return [k for k, v in summary.items() if "nmos" in v and v["placed_columns"] > v["greedy_columns"]]


def test_placement_never_wider_than_greedy(built):
    s = json.loads((built / "summary.json").read_text())
    assert all(s[c]["engine"] == "v2" for c in FF)
    assert _placed_wider(s) == []
    assert _placed_wider({"c": {"nmos": 9, "placed_columns": 41, "greedy_columns": 40}}) == ["c"]


def test_rebuild_is_deterministic(built, tmp_path):
    r = _build(tmp_path, ["dff_r", "dff_s"])  # the two quickest: a second full build costs CI time
    assert r.returncode == 0, r.stderr
    assert [c for c in ("dff_r", "dff_s") if (tmp_path / f"{c}.gds").read_bytes() != (built / f"{c}.gds").read_bytes()] == []


def test_lef_has_every_pin(built, tmp_path):
    out = tmp_path / "ff.lef"
    assert lef_ff.main(["--cells", str(built), "--out", str(out)]) == 0
    text = out.read_text()
    for f in lef_ff.laid_out():
        spec = lef_ff.ff_spec(f)
        body = text.split(f"MACRO {spec.name}\n")[1].split(f"END {spec.name}\n")[0]
        pins = set(re.findall(r"^  PIN (\S+)", body, re.M))
        assert pins == set(spec.input_pins + spec.outputs + ["VDD", "VSS"]), (spec.name, pins)


def test_committed_lef_is_current_and_on_the_gds(built, tmp_path):
    """views/lib/imslice_ff.lef (what flow/block.py reads) equals the LEF written from this build, and
    each of its pins lies on its GDS shape (views/check_lef); planted fault: dff_r's CLK pin moved one
    column in a copy is named."""
    from views import check_lef
    out = tmp_path / "ff.lef"
    assert lef_ff.main(["--cells", str(built), "--out", str(out)]) == 0
    committed = ROOT / "views/lib/imslice_ff.lef"
    assert committed.read_text() == out.read_text(), "run make ff-lef"
    assert check_lef.check(committed, built) == []
    text = committed.read_text()
    i = text.index("  PIN CLK\n", text.index("MACRO dff_r\n"))
    m = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text[i:])
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    moved = f"RECT {x1 + 0.48:.3f} {y1} {x2 + 0.48:.3f} {y2} ;"
    bad = tmp_path / "moved.lef"
    bad.write_text(text[:i] + text[i:].replace(m.group(0), moved, 1))
    diffs = check_lef.check(bad, built, ["dff_r"])
    assert any("dff_r" in d and "CLK" in d for d in diffs), diffs


def test_fault_lef_pin_missing_is_named(built, tmp_path, capsys):
    """Planted fault: dff_r's CLK label removed from its GDS; the LEF writer stops naming the pin."""
    import klayout.db as db
    for c in FF:
        ly = db.Layout()
        ly.read(str(built / f"{c}.gds"))
        if c == "dff_r":
            for li in ly.layer_indexes():
                for sh in list(ly.top_cell().shapes(li).each()):
                    if sh.is_text() and sh.text.string == "CLK":
                        ly.top_cell().shapes(li).erase(sh)
        ly.write(str(tmp_path / f"{c}.gds"))
    assert lef_ff.main(["--cells", str(tmp_path), "--out", str(tmp_path / "ff.lef")]) == 1
    assert "pins CLK have no labelled shape" in capsys.readouterr().err


def test_fault_activ_taller_than_w_fails_lvs(built, tmp_path):
    """Planted fault: the narrowest Activ strip of dff_r drawn as tall as the widest: W mismatch."""
    cell = "dff_r"
    for f in ("tap.gds", f"{cell}.cdl"):
        (tmp_path / f).write_bytes((built / f).read_bytes())
    lines = (built / f"{cell}.rects").read_text().splitlines()
    act = [(i, l.split()) for i, l in enumerate(lines) if l.startswith("R Activ ")]
    h = lambda w: int(w[5]) - int(w[3])  # noqa: E731  (R Activ x1 y1 x2 y2)
    i, w = min(act, key=lambda t: h(t[1]))
    tall = max(h(x) for _, x in act)
    assert h(w) < tall
    w[5] = str(int(w[3]) + tall)
    lines[i] = " ".join(w)
    (tmp_path / f"{cell}.rects").write_text("\n".join(lines) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / f"{cell}.rects", ly)
    wg.save(ly, tmp_path / f"{cell}.gds")
    build_cells.wrapper(tmp_path, cell)
    res = so.lvs(tmp_path / f"{cell}_tt.gds", f"{cell}_tt", tmp_path / f"{cell}_tt.cdl", tmp_path / "lvs")
    assert not res.passed and "netlists don't match" in res.reason, res.reason


# ---- the 4-bit scan register slice (four sdff, mirrored rows) -----------------------------------
from demonstrators import scanreg_layout as srl  # noqa: E402


@pytest.fixture(scope="module")
def scanreg(built, tmp_path_factory):
    out = tmp_path_factory.mktemp("scanreg")
    info = srl.build(built, out)
    return out, info


def test_scanreg_signoff_clean(scanreg, ff_drc):
    out, info = scanreg
    gds, cdl = out / f"{srl.NAME}.gds", out / f"{srl.NAME}.cdl"
    drc = ff_drc[srl.NAME]
    assert drc.passed and drc.details == {}, drc.line()
    mag = so.magic_drc(gds, srl.NAME, out / "magic")
    assert mag.passed and mag.count == 0, mag.line()
    lvs = so.lvs(gds, srl.NAME, cdl, out / "lvs")
    assert lvs.passed, lvs.reason
    assert info["height_um"] == pytest.approx(4 * 5.04)


def test_scanreg_fault_chain_via_removed_fails_lvs(scanreg, tmp_path):
    """Planted fault: one Via3 of row 1 (the highest: a chain or clock via stack) removed: LVS fails."""
    import klayout.db as db
    out, _ = scanreg
    ly = db.Layout()
    ly.read(str(out / f"{srl.NAME}.gds"))
    top = ly.cell(srl.NAME)
    via3 = ly.layer(49, 0)
    shapes = sorted((s for s in top.shapes(via3).each()), key=lambda s: (s.box.bottom, s.box.left))
    # the Via3 of row 1's chain pins (5.04 <= y < 10.08) that ends the Q1 path at row 2: the highest one
    row1 = [s for s in shapes if 5040 <= s.box.center().y < 10080]
    victim = max(row1, key=lambda s: s.box.center().y)
    top.shapes(via3).erase(victim)
    ly.write(str(tmp_path / f"{srl.NAME}.gds"))
    r = so.lvs(tmp_path / f"{srl.NAME}.gds", srl.NAME, out / f"{srl.NAME}.cdl", tmp_path / "lvs")
    assert not r.passed and "netlists don't match" in r.reason, r.reason


def test_scanreg_wire_check_names_a_clash():
    """The spacing check of the block wiring: another net 0.10 um away clashes, the same net or 0.21 um do not."""
    import klayout.db as db
    drawn = [("Metal4", db.Box(0, 0, 200, 1000), "Q0")]
    assert srl.clash(drawn, "Metal4", db.Box(300, 0, 500, 1000), "SE", 210)[2] == "Q0"
    assert srl.clash(drawn, "Metal4", db.Box(300, 0, 500, 1000), "Q0", 210) is None
    assert srl.clash(drawn, "Metal4", db.Box(410, 0, 610, 1000), "SE", 210) is None
    assert srl.clash(drawn, "Metal3", db.Box(300, 0, 500, 1000), "SE", 210) is None


def test_scanreg_extracted_shifts_at_committed_period(scanreg):
    """The extracted block shifts and loads the pattern at the committed shortest period (typ); a wrong
    expectation of the parallel load (planted) is caught by name."""
    from characterisation import spice
    from demonstrators import scanreg as sr
    from demonstrators import scanreg_extracted as sre
    from extraction import pex
    out, _ = scanreg
    ext = pex.extract(out / f"{srl.NAME}.gds", srl.NAME, "magic", "C", out=out / "ext.spice", run_dir=out / "pexrun")
    ports = pex.subckt_pins(ext.read_text(), srl.NAME)
    tmin = json.loads((ROOT / "reports/scanreg_extracted.json").read_text())["typ"]["tmin_s"]
    shift, par = sr.read_pattern()
    ok, bad = sre.shift_ok(ext, ports, spice.CORNERS["typ"], tmin, shift, par)
    assert ok, bad
    ok, bad = sre.shift_ok(ext, ports, spice.CORNERS["typ"], 2e-9, shift, par, want_par=[1 - b for b in par])
    assert not ok and all("parallel load" in b for b in bad) and len(bad) == len(par), bad


def test_no_flip_flop_equals_a_kit_cell(built, scanreg):
    """KLayout XOR of Activ, GatPoly and Metal1 against every kit cell (the check and its planted
    fault live in tests/test_layout.py), on every flip-flop and the scan register."""
    from test_layout import _equal_kit_cells, _kit_regions
    kit_regs = _kit_regions()
    assert len(kit_regs) > 50
    gds = [built / f"{c}.gds" for c in FF] + [scanreg[0] / f"{srl.NAME}.gds"]
    assert [g.stem for g in gds if _equal_kit_cells(g, kit_regs)] == []


def test_extracted_clkq_matches_committed(built):
    """One point of reports/flipflops_extracted.json re-simulated: dff_r's extracted clk->Q (rise, typ)
    within 10 %; the same check fails against a planted wrong number (half the committed value)."""
    from characterisation import ff_extracted as fx
    from characterisation import ffbench, spice
    got = ffbench.clkq(fx.model(built, "dff_r"), spice.CORNERS["typ"], "rise")
    want = json.loads((ROOT / "reports/flipflops_extracted.json").read_text())["dff_r"]["typ"]["clkq_rise"]
    near = lambda a, b: abs(a - b) <= 0.1 * b  # noqa: E731
    assert got is not None and near(got, want), (got, want)
    assert not near(got, want / 2)
