"""The kit's side of the comparisons, extracted the same way as ours (make kit-side):

- the kit nand2_1 chain as one abutted row of kit cells, Magic C (reports/chains_extracted.md);
- 4 x sg13g2_sdfbbp_1 routed by OpenROAD, Magic C (reports/scanreg_kit_extracted.md);
- the kit-cell 8-bit adder routed by OpenROAD, Magic C (reports/kit_adder_block.md).

Each committed number is re-simulated at one point on a block rebuilt from source (no sign-off here:
the make targets sign off and the reports carry the verdicts, checked below), and each bench is shown
to fail for its named reason on a planted fault.
"""
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import spice  # noqa: E402
from demonstrators import adder8, kit_adder_block as kab, kit_chain as kc, scanreg_kit_extracted as skx  # noqa: E402
from signoff import targets as t  # noqa: E402

TYP = spice.CORNERS["typ"]


def _row(md: Path, **want):
    """The first Markdown table row of md whose cells equal `want`, as {header: text}."""
    for head, rows in t.markdown_tables(md.read_text()):
        for cells in rows:
            r = dict(zip(head, cells))
            if all(r.get(k) == v for k, v in want.items()):
                return r
    raise AssertionError(f"{md}: no row {want}")


# ------------------------------------------------------------------------------- kit chain row

def test_kit_chain_row_resimulates_and_a_cut_stage_fails(tmp_path):
    md = ROOT / "reports/chains_extracted.md"
    text = md.read_text()
    assert re.search(rf"`{re.escape(kc.ROW_LABEL)}`.*kit DRC 0 items, kit LVS match", text)
    want = float(_row(md, corner="typ", style="static", cell=kc.ROW_LABEL)["t_d (ns)"]) * 1e-9
    sch = float(_row(md, corner="typ", style="static", cell=kc.CELL)["t_d (ns)"]) * 1e-9
    assert want > sch            # the parasitics cost the kit too: extracted slower than its schematic
    gds, cdl = kc.build_row(tmp_path)
    p = kc.extract_row(gds, cdl, tmp_path)
    got = kc.run_row("typ", p, tmp_path)
    assert got["ok"] and got["td"] == pytest.approx(want, rel=0.03)
    cut = kc.run_row("typ", p, tmp_path, drop_stage=5)   # gate 5's A left open: the edge stops there
    assert not cut["ok"] and cut["td"] is None


# ------------------------------------------------------------------------------- kit register

@pytest.fixture(scope="module")
def kit_register(tmp_path_factory):
    return skx.build(tmp_path_factory.mktemp("kit_register"), signoff=False)


def test_kit_register_report_and_committed_period_resimulates(kit_register):
    ref = json.loads(skx.JSON.read_text())
    assert ref["block"]["lvs"]["passed"] and ref["block"]["drc"]["passed"] and ref["block"]["route_drc"] == 0
    assert all(ref[c]["ok_2ns"] for c in spice.CORNERS)
    tmin = ref["typ"]["tmin_s"]
    row = _row(skx.REPORT, register=skx.ROW, corner="typ")
    assert float(row["shortest period (ps)"]) == pytest.approx(tmin * 1e12, abs=0.5)
    ok, bad = skx.shift_ok(Path(kit_register["netlist"]), kit_register["pins"], TYP, tmin)
    assert ok, bad                                     # the committed shortest period still shifts right


def test_kit_register_fault_one_bit_se_tied_low_fails_the_shift(kit_register, tmp_path):
    """Bit 2's SCE on a sg13g2_tielo instead of SE (rebuilt, routed, extracted): the shift check fails on
    Q3; the same short run on the good block passes (control)."""
    ref = json.loads(skx.JSON.read_text())
    period, short = 1.5 * ref["typ"]["tmin_s"], dict(shift=[1, 0, 1], par=[1, 0, 0, 1])
    ok, bad = skx.shift_ok(Path(kit_register["netlist"]), kit_register["pins"], TYP, period, **short)
    assert ok, bad
    blk = skx.build(tmp_path, signoff=False, fault="se_bit2_low")
    ok, bad = skx.shift_ok(Path(blk["netlist"]), blk["pins"], TYP, period, **short)
    assert not ok
    assert any(b.startswith("shift edge") and ": Q3 =" in b for b in bad), bad


# ------------------------------------------------------------------------------- kit adder

@pytest.fixture(scope="module")
def kit_adder(tmp_path_factory):
    return kab.build(tmp_path_factory.mktemp("kit_adder"), signoff=False)


def _cin_cout(dut, corner, tag):
    """adder8.run_kit's cin -> cout experiment alone (a = 0xFF, b = 0x00, cin 0 -> 1 -> 0)."""
    runs = [(0xFF, 0x00, 0), (0xFF, 0x00, 1), (0xFF, 0x00, 0)]
    deck, T, probe = adder8.deck_kit(dut, corner, runs)
    d = adder8.OUT / tag
    assert spice.run(deck, d, "bench", timeout=600).rc == 0
    tt, w = adder8._wave(d, probe)
    return tt, w, T, runs


def test_kit_adder_report_and_cin_cout_resimulates(kit_adder):
    ref = json.loads(kab.JSON.read_text())
    assert ref["block"]["lvs"]["passed"] and ref["block"]["drc"]["passed"] and ref["block"]["route_drc"] == 0
    assert all(not r["bad"] for r in ref["runs"].values())
    want = max(x for x in ref["runs"]["typ"]["cin_cout"] if x)
    row = _row(kab.REPORT, adder=kab.ROW, corner="typ")
    assert float(row["cin->cout (ps)"]) == pytest.approx(want * 1e12, abs=0.5)
    tt, w, T, runs = _cin_cout(kab.dut(kit_adder), TYP, "test_kitside_cin_cout")
    assert adder8.check_kit(tt, w, T, runs, TYP.vdd) == []
    ds = []
    for k in (1, 2):
        t_in = adder8.ck.cross(tt, w["cin"], TYP.vdd / 2, k * T - 1e-12, (k + 1) * T, k == 1)
        t_out = min(x for x in (adder8.ck.cross(tt, w["cout"], TYP.vdd / 2, k * T - 1e-12, (k + 1) * T, r)
                                for r in (True, False)) if x is not None)
        ds.append(t_out - t_in)
    assert max(ds) == pytest.approx(want, rel=0.03)


def test_kit_adder_fault_sum_pins_swapped_fails_the_add_check(kit_adder):
    """The block's s3 and s4 ports swapped in the bench: the adds whose s3 and s4 differ go wrong, by name."""
    f, top, pins = kab.dut(kit_adder)
    swapped = [{"s3": "s4", "s4": "s3"}.get(p, p) for p in pins]
    adds = [(0x08, 0x00, 0), (0x10, 0x00, 0)]            # s3 = 1, s4 = 0; then s3 = 0, s4 = 1
    deck, T, probe = adder8.deck_kit((f, top, swapped), TYP, adds)
    d = adder8.OUT / "test_kitside_swap"
    assert spice.run(deck, d, "bench", timeout=600).rc == 0
    tt, w = adder8._wave(d, probe)
    bad = adder8.check_kit(tt, w, T, adds, TYP.vdd)
    assert any(b.startswith("08+00+0: s3 want 1") for b in bad) and any(b.startswith("10+00+0: s4 want 1") for b in bad), bad
