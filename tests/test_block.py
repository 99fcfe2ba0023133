"""OpenROAD block flow (flow/block.py): the whole flow once, then planted faults that each check
must catch. About 3 min on 2 cores (one routing run, three kit DRC/LVS runs)."""
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "flow"))
import block  # noqa: E402
from _shared import listed_limit_failures  # noqa: E402

OUT = REPO / "build" / "test_block"
NETLIST = REPO / "tests" / "cases" / "block_mixed.v"  # every cell of the library
TOP = "block_mixed"
# Optional overrides (defaults: build/cells and the committed views/lib, as `make block` uses)
import os  # noqa: E402
CELLS = os.environ.get("BLOCK_CELLS", str(REPO / "build" / "cells"))
VIEWS = os.environ.get("BLOCK_VIEWS", str(REPO / "views" / "lib"))
# every cell in one block, long nets between unrelated cells: a loose floorplan (8 rows, 25 %) routes in
# about 2 min with 0 DRC; at the default 50 % detailed routing took 13 min and left 1 violation
COMMON = ["--cells", CELLS, "--views", VIEWS, "--util", "0.25", "--rows", "8"]

needs_tools = pytest.mark.requires(not (Path(block.OPENROAD).exists() and (Path(CELLS) / "tap.gds").is_file()),
                                 reason="openroad or build/cells missing (run `make cells`)")


@pytest.fixture(scope="module")
def flow():
    shutil.rmtree(OUT, ignore_errors=True)
    # no post-layout simulation here (`make block` runs it on tests/cases/block_mixed.vec: about 4 min on
    # 2 cores); tests/test_blocks.py simulates the adder and the DSL datapath
    rc = block.main(["--netlist", str(NETLIST), "--out", str(OUT), "--sim-corners"] + COMMON)
    res = json.loads((OUT / "result.json").read_text())
    return rc, res


@needs_tools
def test_block_flow_clean(flow):
    rc, res = flow
    assert "error" not in res, res.get("error")
    assert res["openroad"]["route_drc"] == 0
    assert res["openroad"]["pg"] == {"VDD": "PASS", "VSS": "PASS", "VREF": "PASS"}
    for c in block.CORNERS:
        assert res["sta"][c]["wns"] is not None and not res["sta"][c]["warnings"]
        # the every-cell block meets setup and hold at every corner of the timing spec, as applied
        for k in ("setup", "hold", "constraints", "applied = spec"):
            assert res["checks"][f"STA {c} {k}"][0] == "PASS", res["checks"][f"STA {c} {k}"]
    assert res["sta"]["slow"]["arrival"] > res["sta"]["typ"]["arrival"]
    assert res["drc"]["passed"], res["drc"]["reason"]
    assert res["lvs"]["passed"], res["lvs"]["reason"]
    assert res["checks"]["taps aligned"][0] == "PASS"
    # one tap in every row, every physical cell kind placed
    for kind in ("tap", "endcap_left", "endcap_right"):
        assert res["cell_counts"][kind] >= 6
    # every check passes but the limits the list of figures not yet met holds (DSL pin charge and x4 input
    # pins beyond the 16 fF tables: reports/unmet.md)
    failed = {k for k, (s, _) in res["checks"].items() if s == "FAIL"}
    assert failed == listed_limit_failures(TOP), failed
    assert rc == (1 if failed else 0)


def _every_cell_check(netlist, figures=None):
    """(library cells missing from the netlist and not listed as block.<cell>, listed cells that are in it);
    figures: the list's figures (default reports/targets.json)."""
    _, ports, insts = block.parse_netlist(netlist)
    lef = Path(VIEWS) / "imslice.lef"
    if not lef.is_file():
        pytest.fail("no committed views/lib/imslice.lef")
    _, classes = block.lef_sizes(lef.read_text())
    logic = {c for c, k in classes.items() if k == "CORE"}
    assert logic
    used = {c for c, _, _ in insts}
    # a cell not yet proven in a block is on the list of figures not yet met (block.<cell>), never
    # silently missing; a listed cell that is in the netlist is a stale row
    if figures is None:
        figures = json.loads((REPO / "reports" / "targets.json").read_text())["figures"]
    listed = {f["id"][len("block."):] for f in figures
              if f["id"].startswith("block.") and f["unmet"] and f["id"][len("block."):] in logic}
    return sorted(logic - listed - used), sorted(listed & used), insts


def test_netlist_uses_every_logic_cell_true_to_true():
    missing, stale, insts = _every_cell_check(NETLIST)
    assert missing == [] and stale == [], (missing, stale)
    assert block.check_pairs_true_to_true(insts) == []


def test_fault_cell_dropped_or_listed_cell_used_is_caught(tmp_path):
    f = tmp_path / "dropped.v"
    f.write_text("".join(ln for ln in NETLIST.read_text().splitlines(True) if "dsl_maj3_x1 u_dm" not in ln))
    assert _every_cell_check(f)[0] == ["dsl_maj3_x1"]
    # a cell listed as not yet routed in a block (a row block.dcvs_xor2_x4 added to the list) that the
    # netlist uses: a stale row; dropped from the netlist as well, it is an allowed absence
    figs = json.loads((REPO / "reports" / "targets.json").read_text())["figures"]
    figs = figs + [{"id": "block.dcvs_xor2_x4", "unmet": True}]
    assert _every_cell_check(NETLIST, figs)[1] == ["dcvs_xor2_x4"]
    f.write_text(NETLIST.read_text().replace("dcvs_xor2_x4 xp3 ", "dcvs_xor2_x1 xp3 "))
    assert _every_cell_check(f, figs)[:2] == ([], [])
    assert _every_cell_check(f)[0] == ["dcvs_xor2_x4"]


def test_fault_pair_crossed_is_caught(tmp_path):
    text = NETLIST.read_text().replace(".A(p[0]), .A_N(p_n[0]), .B(cin)", ".A(p_n[0]), .A_N(p[0]), .B(cin)")
    assert text != NETLIST.read_text()
    f = tmp_path / "crossed.v"
    f.write_text(text)
    _, _, insts = block.parse_netlist(f)
    assert any("p_n[0]" in b for b in block.check_pairs_true_to_true(insts))


@needs_tools
def test_fault_vref_stripe_floating_fails_power_grid(flow):
    out = OUT / "fault_vref_float"
    block.main(["--netlist", str(NETLIST), "--out", str(out), "--fault", "vref_float", "--stop-after-pg"] + COMMON)
    res = json.loads((out / "result.json").read_text())
    assert res["openroad"]["pg"]["VREF"] == "FAIL"
    assert res["openroad"]["pg"]["VDD"] == "PASS"


def _views_with_tap_vref_pin(flow, dst):
    """The views themselves when a cell already has a VREF pin; otherwise a TEST-ONLY copy of the views in which the tap carries a Metal3 VREF pin on track 6 (what a
    Vref-carrying tap or bias cell will have). No library cell has a VREF pin yet; this copy only
    proves that the flow connects such pins and that check_power_grid catches a misplaced stripe."""
    _, res = flow
    src = Path(res["views"]) if Path(res["views"]).is_absolute() else REPO / res["views"]
    if res["vref_pin_cells"]:
        return src
    shutil.copytree(src, dst)
    lef = dst / "imslice.lef"
    text = lef.read_text()
    m = re.search(r"MACRO tap\b.*?SIZE ([\d.]+) BY", text, re.S)
    y = block.tech.track_y(int(block.tech.template("vref.track")))
    w = block.tech.rule("Mn.a") / 2
    pin = (f"  PIN VREF\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER Metal3 ;\n"
           f"        RECT 0 {y - w:.3f} {m.group(1)} {y + w:.3f} ;\n    END\n  END VREF\n")
    i = text.index("  END VSS\n", m.start()) + len("  END VSS\n")
    lef.write_text(text[:i] + pin + text[i:])
    return dst


@needs_tools
@pytest.mark.parametrize("fault,expect", [(None, "PASS"), ("vref_off", "FAIL")])
def test_vref_pins_connect_and_stripe_off_track_fails(flow, tmp_path, fault, expect):
    v = _views_with_tap_vref_pin(flow, tmp_path / "views")
    out = tmp_path / "run"
    block.main(["--netlist", str(NETLIST), "--out", str(out), "--views", str(v), "--stop-after-pg",
                "--cells", CELLS]
               + (["--fault", fault] if fault else []))
    res = json.loads((out / "result.json").read_text())
    assert res["vref_pin_cells"]
    assert res["openroad"]["pg"]["VREF"] == expect
    assert res["openroad"]["pg"]["VDD"] == "PASS"


def _faulty_gds(fault):
    g = OUT / f"{TOP}_{fault}.gds"
    block.label(OUT / f"{TOP}.gds", g, TOP, OUT / f"{TOP}.def", fault, flat=False)
    return g


@needs_tools
def test_fault_cut_net_fails_lvs(flow):
    from signoff import common as so
    r = so.lvs(_faulty_gds("cut_net"), TOP, OUT / f"{TOP}_lvs.cdl", OUT / "lvs_cut_net")
    # a mismatch the deck ran to (not a tool error), naming what the cut separated: the nets it could
    # not pair, or the output pin the cut wire fed
    assert not r.passed and "netlists don't match" in r.reason, r.reason
    assert "net layout" in r.reason or "has no layout pin" in r.reason, r.reason


@needs_tools
def test_fault_metal2_gap_fails_drc(flow):
    from signoff import common as so
    r = so.drc(_faulty_gds("m2_short_gap"), TOP, OUT / "drc_m2_gap")
    assert not r.passed and any(k.startswith("M2.b") for k in r.details), r.reason


@needs_tools
def test_fault_liberty_cell_missing_fails_sta(flow, tmp_path):
    v = tmp_path / "views"
    _, res = flow
    src = Path(res["views"]) if Path(res["views"]).is_absolute() else REPO / res["views"]
    shutil.copytree(src, v)
    for c in ("typ",):
        lib = v / f"imslice_{c}.lib"
        text = lib.read_text()
        a = text.index("  cell (dcvs_maj3_x1)")
        b = text.index("  cell (", a + 5)
        lib.write_text(text[:a] + text[b:])
    shutil.copy(OUT / f"{TOP}.routed.v", tmp_path / f"{TOP}.routed.v")
    s = block.sta(tmp_path, TOP, v, "typ", None)
    assert s["warnings"], "STA accepted a netlist with a cell missing from the Liberty"
    res = {"openroad": {"route_drc": 0, "pg": {}}, "sta": {"typ": s}, "drc": {"passed": True},
           "lvs": {"passed": True}}
    v_ = block.verdict(res)["STA typ constraints"]
    assert v_[0] == "FAIL" and "dcvs_maj3_x1" in v_[1], v_


def test_fault_routing_violation_fails_verdict():
    """The routing-DRC count is read from the router's report; one violation fails the block."""
    res = {"openroad": {"route_drc": 1, "pg": {"VDD": "PASS", "VSS": "PASS", "VREF": "PASS"}},
           "sta": {}, "drc": {"passed": True}, "lvs": {"passed": True}}
    assert block.verdict(res)["routing DRC"][0] == "FAIL"
