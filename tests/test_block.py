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

OUT = REPO / "build" / "test_block"
NETLIST = REPO / "tests" / "cases" / "block_adder8.v"
TOP = "block_adder8"

needs_tools = pytest.mark.skipif(not (Path(block.OPENROAD).exists() and (REPO / "build/cells/tap.gds").is_file()),
                                 reason="openroad or build/cells missing (run `make cells`)")


@pytest.fixture(scope="module")
def flow():
    shutil.rmtree(OUT, ignore_errors=True)
    rc = block.main(["--netlist", str(NETLIST), "--out", str(OUT)])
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
    assert res["sta"]["slow"]["arrival"] > res["sta"]["typ"]["arrival"]
    assert res["drc"]["passed"], res["drc"]["reason"]
    assert res["lvs"]["passed"], res["lvs"]["reason"]
    assert res["unused_cells"] == []
    # one tap in every row, every physical cell kind placed
    for kind in ("tap", "endcap_left", "endcap_right"):
        assert res["cell_counts"][kind] >= 6
    assert rc == 0


def test_netlist_uses_every_logic_cell_true_to_true():
    _, ports, insts = block.parse_netlist(NETLIST)
    lef = REPO / "views/lib/imslice.lef"
    if not lef.is_file():
        pytest.skip("no committed views/lib/imslice.lef")
    _, classes = block.lef_sizes(lef.read_text())
    logic = {c for c, k in classes.items() if k == "CORE"}
    assert logic and logic <= {c for c, _, _ in insts}
    assert block.check_pairs_true_to_true(insts) == []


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
    block.main(["--netlist", str(NETLIST), "--out", str(out), "--fault", "vref_float", "--skip-signoff"])
    res = json.loads((out / "result.json").read_text())
    assert res["openroad"]["pg"]["VREF"] == "FAIL"
    assert res["openroad"]["pg"]["VDD"] == "PASS"


@needs_tools
def test_fault_vref_stripe_off_track_fails_power_grid(flow):
    _, res = flow
    if not res["vref_pin_cells"]:
        pytest.skip("no cell has a VREF pin yet: a stripe off its track touches no pin to miss "
                    "(the floating-stripe fault above is the VREF check that bites today)")
    out = OUT / "fault_vref_off"
    block.main(["--netlist", str(NETLIST), "--out", str(out), "--fault", "vref_off", "--skip-signoff"])
    res = json.loads((out / "result.json").read_text())
    assert res["openroad"]["pg"]["VREF"] == "FAIL"


def _faulty_gds(fault):
    g = OUT / f"{TOP}_{fault}.gds"
    block.label(OUT / f"{TOP}.gds", g, TOP, OUT / f"{TOP}.def", fault)
    return g


@needs_tools
def test_fault_cut_net_fails_lvs(flow):
    from signoff import common as so
    r = so.lvs(_faulty_gds("cut_net"), TOP, OUT / f"{TOP}.cdl", OUT / "lvs_cut_net")
    assert not r.passed, r.reason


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
    assert any("STA typ" in b for b in block.verdict(res))


def test_fault_routing_violation_fails_verdict():
    """The routing-DRC count is read from the router's report; one violation fails the block."""
    res = {"openroad": {"route_drc": 1, "pg": {"VDD": "PASS", "VSS": "PASS", "VREF": "PASS"}},
           "sta": {}, "drc": {"passed": True}, "lvs": {"passed": True}}
    assert any("routing DRC" in b for b in block.verdict(res))
