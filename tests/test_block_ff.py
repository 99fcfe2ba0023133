"""Laid-out flip-flops in an OpenROAD block (flow/block.py): the library LEF views/lib/imslice_ff.lef
joins imslice.lef, a flip-flop wider than the end segment of a row (dff_r, 17.76 um) is floorplanned
between two taps, and tests/cases/block_ff2.v (two dff_r in a shift chain) goes through the whole flow with every check
passing but those on the list of figures not yet met (about 45 s; `make block-ff` writes reports/block_ff2.md).
Planted faults: the flip-flop LEF left out of the views names the missing cell; a cell wider than two
tap segments stops the floorplan with its width."""
import json
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "flow"))
import block  # noqa: E402
from _shared import listed_limit_failures  # noqa: E402

NETLIST = REPO / "tests/cases/block_ff2.v"
VIEWS = REPO / "views/lib"
FFLIB = REPO / "build/fflib"


def _sizes():
    text = (VIEWS / "imslice.lef").read_text() + (VIEWS / "imslice_ff.lef").read_text()
    return block.lef_sizes(text)[0]


def test_wide_flipflop_floorplans_between_two_taps():
    sizes = _sizes()
    pitch = block.tech.template("column.pitch")
    spacing = block.tech.template("tap.max.spacing")
    insts = [("dff_r", "f0", {}), ("dff_r", "f1", {})]
    core_w, _, _, _, rows, widest = block.floorplan(insts, sizes, 0, 0.5)
    ntap = -(-core_w // spacing)
    end_seg = core_w / ntap / 2 - sizes["tap"][0] / 2 - sizes["endcap_left"][0]
    assert widest == sizes["dff_r"][0] and end_seg < widest + pitch   # no end segment can hold dff_r
    assert ntap >= 2 and core_w / ntap - sizes["tap"][0] >= widest + pitch


def test_fault_cell_wider_than_a_tap_segment_is_named():
    sizes = dict(_sizes(), wide=(40.0, 5.04))
    with pytest.raises(block.FlowError, match=r"widest cell \(40.0 um\) does not fit between two taps"):
        block.floorplan([("wide", "w", {})], sizes, 0, 0.5)


def test_block_of_two_flipflops_passes_every_check(tmp_path):
    """`make block-ff` as CI runs it (about 45 s): place, route, power grid, antenna, taps, STA typ/slow/fast
    with the flip-flop Liberty, merged kit DRC, kit and netgen LVS: every verdict PASS but those the list
    of figures not yet met holds (dff_r's constraint tables end below the slews the block drives; its
    Liberty has no min_pulse_width_low: reports/unmet.md), exit 1 while it holds any."""
    assert (FFLIB / "dff_r.gds").is_file(), "run make ff-cells"
    out = tmp_path / "ff2"
    rc = block.main(["--netlist", str(NETLIST), "--out", str(out)])
    res = json.loads((out / "result.json").read_text())
    failed = {k: v for k, v in res["checks"].items() if v[0] == "FAIL"}
    assert set(failed) == listed_limit_failures("block_ff2"), failed
    assert rc == (1 if failed else 0)
    for c in ("typ", "slow", "fast"):
        assert res["checks"][f"STA {c} pulse width"][0] == "PASS", res["checks"][f"STA {c} pulse width"]
    for c in ("typ", "slow", "fast"):   # the timing spec at every corner: setup, hold (the flops' weak point), limits
        for k in ("setup", "hold", "limits", "constraints", "applied = spec"):
            assert res["checks"][f"STA {c} {k}"][0] == "PASS", res["checks"][f"STA {c} {k}"]
        assert res["sta"][c]["hold"]["wns"] >= 0 and res["sta"][c]["values"]["clock.port"] == "CLK"
    assert res["cell_counts"]["dff_r"] == 2


def test_fault_flipflop_lef_missing_names_the_cell(tmp_path):
    v = tmp_path / "views"
    shutil.copytree(VIEWS, v)
    (v / "imslice_ff.lef").unlink()
    out = tmp_path / "ff2"
    assert block.main(["--netlist", str(NETLIST), "--out", str(out), "--views", str(v), "--stop-after-pg"]) == 1
    res = json.loads((out / "result.json").read_text())
    assert "cells ['dff_r'] are not in the library" in res["error"], res.get("error")
