"""Liberty arcs of the DSL cells (views/dsl_arcs.py), issue 13: characterised at the library's
nominal Vref (vref_bias's level at each corner), re-simulated at one point, read by OpenSTA.

- every corner's Liberty has arcs for dsl_nand2_x1, dsl_xor2_x1, dsl_load and cmos2diff, a VREF
  voltage_map equal to the Vref recorded in their data, and OpenSTA reads it with no warning;
- one point per DSL cell (first input, table centre) re-simulated at typ from a fresh extraction is
  within 10 % of the committed Liberty, as is VREF. Planted: a DSL table scaled by 1.3 is caught by
  name, and a Liberty whose VREF is not vref_bias's is caught;
- OpenSTA finds a timed path through the DSL datapath (tests/cases/block_dsl4.v) at each corner.
"""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views import dsl_arcs  # noqa: E402

LIB = REPO / "views" / "lib"
CELLS = REPO / "build" / "cells"
DSL = ("cmos2diff", "dsl_load", "dsl_nand2_x1", "dsl_xor2_x1")
CORNERS = ("typ", "slow", "fast")
STA = shutil.which("sta") or "/usr/local/bin/sta"


def _sta(tcl_text, tmp_path, name):
    tcl = tmp_path / f"{name}.tcl"
    tcl.write_text(tcl_text + "\nexit\n")
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_has_dsl_arcs_at_vref_bias_level_and_reads_clean(corner, tmp_path):
    text = (LIB / f"imslice_{corner}.lib").read_text()
    vref = float(re.search(r"voltage_map \(VREF, ([-+0-9.eE]+)\)", text).group(1))
    for c in DSL:
        body = re.search(rf"^  cell \({c}\) \{{(.*?)^  \}}", text, re.S | re.M).group(1)
        assert "timing ()" in body, c
        assert ("pg_pin (VREF)" in body) == (c != "cmos2diff"), c
        d = json.loads((REPO / "views" / "chardata" / corner / f"{c}.json").read_text())
        assert d["dsl"]["vref"] == pytest.approx(vref) and "untimed" not in d
    rc, out = _sta(f"read_liberty {LIB / f'imslice_{corner}.lib'}", tmp_path, "read")
    assert rc == 0 and not re.search(r"warning|error", out, re.I), out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_the_dsl_datapath(corner, tmp_path):
    """Through cmos2diff, four dsl_xor2, dsl_load and diff2cmos: a real path, not 'No paths found'."""
    rc, out = _sta(f"read_liberty {LIB / f'imslice_{corner}.lib'}\n"
                   f"read_verilog {REPO / 'tests/cases/block_dsl4.v'}\nlink_design block_dsl4\n"
                   "create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [all_inputs]\n"
                   "set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition 0.05 [all_inputs]\n"
                   "set_load 0.005 [all_outputs]\nreport_checks -path_delay max -digits 3", tmp_path, "path")
    assert rc == 0 and "No paths found" not in out, out
    assert not re.search(r"warning|error", out, re.I), out
    for inst in ("g1/", "g4/", "ld/", "oy/"):
        assert inst in out, (inst, out)
    arr = float(re.search(r"^\s*(\S+)\s+data arrival time", out, re.M).group(1))
    assert 0.3 < arr < 10, arr


@pytest.fixture(scope="module")
def resim_typ(tmp_path_factory):
    """One fresh re-simulation at typ serves the check and the planted faults."""
    return tmp_path_factory.mktemp("dslresim")


def test_one_point_per_dsl_cell_resimulates_within_10_percent(resim_typ, tmp_path):
    assert (CELLS / "vref_bias.gds").is_file(), "run `make cells` first"
    good = dsl_arcs.check(LIB / "imslice_typ.lib", "typ", CELLS, run_root=resim_typ, jobs=2)
    assert good == [], good
    # the data were made from today's extraction of every cell the benches use (check() re-extracted them)
    import hashlib
    from characterisation import spice
    for corner in CORNERS:
        for c in DSL:
            d = json.loads((REPO / "views" / "chardata" / corner / f"{c}.json").read_text())
            for n, sha in d["source"]["arcs_netlists_sha256"].items():
                now = hashlib.sha256((spice.run_dir_for("pex") / f"{n}_pex.spice").read_bytes()).hexdigest()
                assert sha == now, f"{c} {corner}: {n}'s extracted netlist changed since `make dsl-arcs`"
    # planted: dsl_xor2_x1's A -> Y delay tables 1.3 x; VREF written as 0.70 V
    text = (LIB / "imslice_typ.lib").read_text()
    cell = re.search(r"^  cell \(dsl_xor2_x1\) \{.*?^  \}", text, re.S | re.M)

    def scale(m):
        vals = re.sub(r"[-0-9.eE]+", lambda v: f"{float(v.group(0)) * 1.3:.6g}", m.group(2))
        return m.group(1) + vals
    body = re.sub(r"(cell_(?:rise|fall) \(delay_template_3x3\) \{\s*index_1 \([^)]*\);\s*index_2 \([^)]*\);\s*values \()"
                  r"([^;]*)", scale, cell.group(0))
    bad = text[:cell.start()] + body + text[cell.end():]
    bad = re.sub(r"voltage_map \(VREF, [-+0-9.eE]+\)", "voltage_map (VREF, 0.70)", bad)
    assert bad != text
    (tmp_path / "bad.lib").write_text(bad)
    diffs = dsl_arcs.check(tmp_path / "bad.lib", "typ", CELLS, only=["dsl_xor2_x1"], run_root=resim_typ, jobs=2)
    assert any(d.startswith("dsl_xor2_x1: A->Y cell_") and "re-simulated" in d for d in diffs), diffs
    assert any(d.startswith("VREF 0.70 V in the Liberty") for d in diffs), diffs


def test_dsl_liberty_without_dsl_arcs_fails_block_sta(tmp_path):
    """Planted: the DSL cells' timing groups removed from the typ Liberty: the block flow's STA on
    the DSL datapath finds no timed path and its verdict names the cells without arcs."""
    sys.path.insert(0, str(REPO / "flow"))
    import block
    text = (LIB / "imslice_typ.lib").read_text()
    out = text
    for c in DSL:
        m = re.search(rf"^  cell \({c}\) \{{.*?^  \}}\n", out, re.S | re.M)
        body = re.sub(r"^      (timing|internal_power) \(\) \{.*?^      \}\n", "", m.group(0), flags=re.S | re.M)
        out = out[:m.start()] + body + out[m.end():]
    assert out != text
    for name, lib in (("good", text), ("no_dsl_arcs", out)):
        d = tmp_path / name
        (d / "views").mkdir(parents=True)
        (d / "views" / "imslice_typ.lib").write_text(lib)
        (d / "block_dsl4.routed.v").write_text((REPO / "tests/cases/block_dsl4.v").read_text())
    good = block.sta(tmp_path / "good", "block_dsl4", tmp_path / "good" / "views", "typ", None)
    bad = block.sta(tmp_path / "no_dsl_arcs", "block_dsl4", tmp_path / "no_dsl_arcs" / "views", "typ", None)
    assert not good["no_paths"] and good["arrival"] > 1.0 and not good["warnings"], good
    assert bad["no_paths"], bad
    pg = {"openroad": {"route_drc": 0, "pg": {"VDD": "PASS", "VSS": "PASS"}}, "untimed_cells": list(DSL)}
    v = block.verdict(dict(pg, sta={"typ": bad}))
    assert v["STA typ"][0] == "FAIL" and "no timed path" in v["STA typ"][1] and "dsl_xor2_x1" in v["STA typ"][1], v
