"""The DSL family (issue 12): datasheet, extracted ten-stage row, trimmable Vref, Monte Carlo.

Each committed report is checked against one quick re-simulation of one point, and every check has a
planted fault that must fail for its named reason:
- the DSL end load removed: the datasheet's swing check fails on the extracted gate, and the chain's
  swing check fails on the extracted row;
- the Vref cell's output strap (Via2 to the Metal3 VREF track) cut in a copy of the layout: its DC
  test fails because VREF floats (the simulation runs and reads the probe's VDD/2);
- one trim bit stuck: the DC test names the bit;
- the mismatch models left out: the Monte Carlo check sees no spread.
Uses the cells of build/cells (`make` builds them before `make test`).
"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import dsl_bench as dbench  # noqa: E402
from characterisation import dsl_datasheet as ds  # noqa: E402
from characterisation import dsl_mc as mc  # noqa: E402
from characterisation import spice  # noqa: E402
from characterisation import vref_trim as vt  # noqa: E402
from demonstrators import dsl_chain as dch  # noqa: E402
from extraction import pex  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from views.liberty import num  # noqa: E402

CELLS = ROOT / "build/cells"
REPORTS = ROOT / "reports"
GATE = "dsl_nand2_x1"


def _need(*names):
    missing = [n for n in names if not (CELLS / n).is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cells` first"


@pytest.fixture(scope="module")
def netdir(tmp_path_factory):
    """Fresh Magic C extractions of the DSL cells this file uses."""
    _need(*(f"{c}.gds" for c in (GATE, "cmos2diff", "dsl_load", "vref_trim")))
    d = tmp_path_factory.mktemp("pex")
    for c in (GATE, "cmos2diff", "dsl_load", "vref_trim"):
        p = pex.extract(CELLS / f"{c}.gds", c, "magic", "C", out=d / f"{c}.spice", run_dir=d / "runs" / c)
        ok, why = pex.check_devices(p, CELLS / f"{c}.cdl", c)
        assert ok, (c, why)
    return d


# ---------------------------------------------------------------------------------------------
# datasheet

def test_datasheet_covers_every_dsl_cell_corner_and_vref():
    data = json.loads((REPORTS / "dsl_datasheet.json").read_text())
    cells = ds.dsl_cells()
    assert cells and set(cells) <= {r["cell"] for r in data["rows"]}
    for cell in cells:
        for corner, c in spice.DSL_CORNERS.items():
            vrefs = sorted(r["vref"] for r in data["rows"] if r["cell"] == cell and r["corner"] == corner)
            assert vrefs[0] == pytest.approx(c.vdd / 2) and vrefs[-1] == pytest.approx(c.vdd)
            assert max(b - a for a, b in zip(vrefs, vrefs[1:])) <= ds.STEP + 1e-9
            w = next(w for w in data["windows"] if w["cell"] == cell and w["corner"] == corner)
            assert w["lo"] is not None and w["fastest"] is not None
        assert (REPORTS / f"dsl_datasheet_{cell}.png").is_file()
        assert f"## {cell}" in (REPORTS / "dsl_datasheet.md").read_text()
    # the bias cell's standing current is in the datasheet
    assert {b["cell"] for b in data.get("bias", [])} == {"vref_trim"}


def _point(data, cell, corner, vref):
    return next(r for r in data["rows"] if r["cell"] == cell and r["corner"] == corner and r["vref"] == vref)


def test_datasheet_point_resimulates(netdir, tmp_path):
    """One point (dsl_nand2_x1, typ, its fastest Vref) against the committed JSON."""
    data = json.loads((REPORTS / "dsl_datasheet.json").read_text())
    w = next(w for w in data["windows"] if w["cell"] == GATE and w["corner"] == "typ")
    ref = _point(data, GATE, "typ", w["fastest"])
    got = ds.measure_point(GATE, "typ", w["fastest"], netdir, tmp_path, toggle=False)
    assert got["works"] and not got["problems"], got["problems"]
    for k, tol in (("dc_swing", 0.02), ("v_high", 0.02), ("slow_swing", 0.05), ("td_r", 0.10), ("td_f", 0.10),
                   ("i_dc", 0.10), ("i_5ns", 0.10)):
        assert got[k] == pytest.approx(ref[k], rel=tol), k


def test_datasheet_fault_end_load_removed(netdir, tmp_path):
    """Planted: no dsl_load after the extracted gate: the point fails for its swing."""
    data = json.loads((REPORTS / "dsl_datasheet.json").read_text())
    vr = next(w for w in data["windows"] if w["cell"] == GATE and w["corner"] == "typ")["fastest"]
    got = ds.measure_point(GATE, "typ", vr, netdir, tmp_path, with_load=False, toggle=False)
    assert not got["works"]
    assert any("swing" in p for p in got["problems"]), got["problems"]


def test_sensitise_from_the_cell_function():
    inputs, truth = dbench.function_of("dsl_xor2_x1")
    assert truth == [0, 1, 1, 0]
    assert dbench.sensitise(truth, inputs, "A") == ({"B": 1}, True)
    inputs, truth = dbench.function_of(GATE)
    assert dbench.sensitise(truth, inputs, "B") == ({"A": 1}, True)


# ---------------------------------------------------------------------------------------------
# trimmable Vref

def test_vref_trim_report_every_code_every_corner():
    data = json.loads((REPORTS / "vref_trim.json").read_text())
    assert data["signoff_ok"], data["signoff"]
    assert "DRC (--no_density) 0 items" in data["signoff"] and "LVS match" in data["signoff"]
    for corner in spice.DSL_CORNERS:
        x = next(x for x in data["codes"] if x["kind"] == "extracted" and x["corner"] == corner)
        assert len(x["rows"]) == 8 and not x["problems"], x["problems"]
        w = data["windows"][corner]
        inside = [r for r in x["rows"] if w[0] <= r["vref"] <= w[1]]
        assert len(inside) >= 2, (corner, w)   # the trim reaches into the DSL window at every corner
    for s in data["settling"]:
        assert s["ok"] and s["t_settle"] < 10e-9, s


def test_vref_trim_codes_resimulate(netdir, tmp_path):
    data = json.loads((REPORTS / "vref_trim.json").read_text())
    ref = next(x for x in data["codes"] if x["kind"] == "extracted" and x["corner"] == "typ")["rows"]
    sub = dbench.subckt_from(netdir / "vref_trim.spice", "vref_trim")
    rows = vt.dc_codes(sub, spice.DSL_CORNERS["typ"], tmp_path)
    assert vt.check_codes(rows, spice.DSL_CORNERS["typ"]) == []
    for r, e in zip(rows, ref):
        assert r["vref"] == pytest.approx(e["vref"], abs=0.005)
        assert r["i"] == pytest.approx(e["i"], rel=0.05, abs=2e-8)


def test_vref_trim_fault_strap_cut(tmp_path):
    """Planted: the Via2 from the cell's VREF wiring to the Metal3 strap removed in a copy of the
    layout. The extraction still runs, the DC test runs and reads VREF at the probe's VDD/2."""
    _need("vref_trim.rects", "vref_trim.cdl")
    rects = (CELLS / "vref_trim.rects").read_text().splitlines()
    cut = [line for line in rects if not line.endswith(" vref_via2")]
    assert len(cut) < len(rects)
    (tmp_path / "vref_trim.rects").write_text("\n".join(cut) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / "vref_trim.rects", ly)
    wg.save(ly, tmp_path / "vref_trim.gds")
    p = pex.extract(tmp_path / "vref_trim.gds", "vref_trim", "magic", "C", cdl=CELLS / "vref_trim.cdl",
                    out=tmp_path / "cut.spice", run_dir=tmp_path / "run")
    c = spice.DSL_CORNERS["typ"]
    rows = vt.dc_codes(dbench.subckt_from(p, "vref_trim"), c, tmp_path / "dc")
    assert all(r["vref"] is not None and r["rout"] is not None for r in rows)   # the simulation ran
    bad = vt.check_codes(rows, c)
    assert bad and all("VREF floats" in b for b in bad), bad
    assert all(abs(r["vref"] - c.vdd / 2) < 0.01 for r in rows)


def test_vref_trim_fault_bit_stuck(tmp_path):
    """Planted: T1 stuck at 0 (its devices' gates on VSS in a copy of the CDL)."""
    text = (CELLS / "vref_trim.cdl").read_text()
    lines = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("M") and w[2] == "T1":
            w[2] = "VSS"
        lines.append(" ".join(w))
    (tmp_path / "vref_trim.cdl").write_text("\n".join(lines) + "\n")
    good = vt.dc_codes(dbench.subckt_from(CELLS / "vref_trim.cdl", "vref_trim"), spice.DSL_CORNERS["typ"], tmp_path / "ok")
    assert vt.check_codes(good, spice.DSL_CORNERS["typ"]) == []
    rows = vt.dc_codes(dbench.subckt_from(tmp_path / "vref_trim.cdl", "vref_trim"), spice.DSL_CORNERS["typ"], tmp_path / "dc")
    bad = vt.check_codes(rows, spice.DSL_CORNERS["typ"])
    assert any(b.startswith("bit 1 stuck") for b in bad), bad
    assert not any(b.startswith(("bit 0", "bit 2")) for b in bad), bad


def test_vref_trim_leakage_in_liberty():
    standing = json.loads((ROOT / "views/chardata/standing_current.json").read_text())
    for corner in ("typ", "slow"):
        lib = (ROOT / f"views/lib/imslice_{corner}.lib").read_text()
        body = lib[lib.index("cell (vref_trim)"):]
        body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
        vals = [x["value"] for x in standing["vref_trim"][corner]]
        assert f"cell_leakage_power : {num(sum(vals) / len(vals))};" in body
        assert body.count("leakage_power ()") == 8
        assert 'when : "T0&T1&!T2"' in body


def test_vref_trim_bad_cell_file(tmp_path):
    f = tmp_path / "bad.cell"
    f.write_text("name vref_bad\nstyle vref_trim\ninputs T0 T1 T2 T3 T4\nwn 0.3\nwp 0.3\n")
    r = subprocess.run([str(ROOT / "build/bin/imslice_cell"), str(f), "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and f"{f}:3: vref_bad: style vref_trim takes 1 to 4 trim bits" in r.stderr


# ---------------------------------------------------------------------------------------------
# the extracted ten-stage DSL row

@pytest.fixture(scope="module")
def row(tmp_path_factory):
    _need(*(f"{c}.gds" for c in ("endcap_left", "endcap_right", "tap", "cmos2diff", GATE, "dsl_load")))
    d = tmp_path_factory.mktemp("dslrow")
    gds, cdl = dch.build_row(CELLS, d)
    return d, gds, cdl, dch.extract_row(gds, cdl, d)


def test_dsl_row_lvs_and_chain_resimulates(row):
    from signoff import common as so
    d, gds, cdl, p = row
    assert so.lvs(gds, dch.ROW, cdl, d / "lvs").passed
    ref = json.loads(dch.JSON.read_text())
    assert ref["signoff"]["drc_pass"] and ref["signoff"]["lvs"]
    r0 = next(r for r in ref["rows"] if r["corner"] == "typ" and r["fastest"])
    assert r0["vref"] == dch.fastest_vref("typ")      # the chain runs at the datasheet's fastest Vref
    got = dch.measure(p, "typ", r0["vref"], d / "typ")
    assert got["ok"], got["problems"]
    assert got["td"] == pytest.approx(r0["td"], rel=0.05)
    for k in ("pdc_a", "pdc_b", "p5_a", "p5_b"):
        assert got[k] == pytest.approx(r0[k], rel=0.10), k
    text = (REPORTS / "chains_extracted.md").read_text()
    assert "## DSL chain: one abutted row" in text and "| static | sg13g2_nand2_1 |" in text


def test_dsl_row_fault_end_load_removed(row):
    d, _, _, p = row
    got = dch.measure(p, "typ", dch.fastest_vref("typ"), d / "noload", with_load=False)
    assert not got["ok"]
    assert any(x.startswith("swing: gate 10") for x in got["problems"]), got["problems"]


# ---------------------------------------------------------------------------------------------
# Monte Carlo

def test_mc_report_and_resimulated_samples(tmp_path):
    data = json.loads((REPORTS / "dsl_mc.json").read_text())
    assert data["samples"] >= 200 and data["seed0"] == mc.SEED0
    assert {(r["cell"], r["corner"]) for r in data["runs"]} >= {(GATE, "typ"), (GATE, "slow")}
    for r in data["runs"]:
        assert len(r["samples"]) == data["samples"] and mc.problems(r["samples"]) == []
    run = next(r for r in data["runs"] if r["cell"] == GATE and r["corner"] == "typ")
    seeds = [s["seed"] for s in run["samples"][:3]]
    got = mc.run_batch(GATE, "typ", run["vref"], seeds, tmp_path)
    for g, e in zip(got, run["samples"][:3]):
        for k in ("io_low", "int_low", "swing"):
            assert g[k] == pytest.approx(e[k], abs=1e-4), (g["seed"], k)
    md = (REPORTS / "dsl_mc.md").read_text()
    assert f"setseed {mc.SEED0} + k" in md and f"{data['samples']} per cell and corner" in md


def test_mc_fault_no_mismatch(tmp_path):
    """Planted: the plain corner library (no _mismatch section): the check sees no spread."""
    got = mc.run_batch(GATE, "typ", 0.85, [mc.SEED0, mc.SEED0 + 1, mc.SEED0 + 2], tmp_path, mismatch=False)
    bad = mc.problems(got)
    assert any(b.startswith("no spread") for b in bad), bad
