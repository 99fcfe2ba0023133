"""Liberty data of the DSL cells (views/dsl_arcs.py, views/untimed_char.py): arcs on every
sensitising vector at the library's nominal Vref (vref_bias's level at each corner).

- every corner's Liberty has arcs for every DSL arc cell, a VREF voltage_map equal to the Vref in
  their data, and OpenSTA reads it with no warning;
- the header's VREF equals vref_bias's DC level from a fresh extraction within 1 % (planted: 1.1 %
  off either way is caught by name);
- every DSL cell's data records the sha256 of every extracted netlist its benches used, equal to
  today's extraction (planted: one changed digest is named);
- no negative internal energy in any DSL cell's data at any corner (planted: one negative entry);
- dsl_nand2_x1's Liberty leakage (each state, and cell_leakage_power against the mean) agrees
  within 10 % with the DSL datasheet's own DC bench (characterisation/dsl_bench.dc_levels:
  cmos2diff -> cell -> dsl_load, VDD x the cell's supply current) run at the Liberty's VREF; that
  bench lies between reports/dsl_datasheet.json's DC currents at the 0.05 V Vref points around it.
  Planted: the Liberty at 1.101 x and 0.899 x the bench fails with its reason, 1.099 x / 0.901 x pass;
- OpenSTA finds a timed path through the DSL datapath (tests/cases/block_dsl4.v) at each corner;
- the real-driver tables: every DSL output transition at a corner lies inside the DSL cells' index_1
  (a chain stays in its tables; planted: one transition past the top is named), index_1 runs from
  just below the fastest edge the real driver made at the cell's pins to the corner's top, and the
  resampling onto index_1 is exact on measured points, linear between and beyond them, and refuses
  slews that do not grow with the wire;
- DSL pin capacitance: each DSL cell's data states the one definition (the reference driver cmos2diff
  alone, X up from rest and down one DSL window of the lightest load later, outputs at the largest
  table load, largest over the states; signoff/liberty_check.py measures the same with its own
  bench), keeps no per-driver maximum, and its capacitance is the larger of rise and fall.
VIEWS_LIB_DIR=dir reads the Liberty from another directory (default views/lib).
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views import dsl_arcs  # noqa: E402

LIB = Path(os.environ.get("VIEWS_LIB_DIR", REPO / "views" / "lib"))
CHARDATA = REPO / "views" / "chardata"
CELLS = REPO / "build" / "cells"
ARC_CELLS = [s.name for s in dsl_arcs.dsl_specs()]
DSL = ("cmos2diff", "dsl_load", "dsl_nand2_x1", "dsl_xor2_x1")   # the cells of tests/cases/block_dsl4.v
CORNERS = ("typ", "slow", "fast")
STA = shutil.which("sta") or "/usr/local/bin/sta"


def _sta(tcl_text, tmp_path, name):
    tcl = tmp_path / f"{name}.tcl"
    tcl.write_text(tcl_text + "\nexit\n")
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def _lib(corner):
    return (LIB / f"imslice_{corner}.lib").read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_every_corner_has_dsl_arcs_at_vref_bias_level_and_reads_clean(corner, tmp_path):
    text = _lib(corner)
    vref = dsl_arcs.lib_vref(text)
    for c in ARC_CELLS:
        body = re.search(rf"^  cell \({c}\) \{{(.*?)^  \}}", text, re.S | re.M).group(1)
        assert "timing ()" in body, c
        assert ("pg_pin (VREF)" in body) == (c != "cmos2diff"), c
        d = json.loads((CHARDATA / corner / f"{c}.json").read_text())
        assert d["dsl"]["vref"] == pytest.approx(vref) and "untimed" not in d
        assert f"VREF {d['dsl']['vref']:.4f} V" in d["source"]["pins_leakage"], (c, "pins/leakage at another Vref")
    rc, out = _sta(f"read_liberty {LIB / f'imslice_{corner}.lib'}", tmp_path, "read")
    assert rc == 0 and not re.search(r"warning|error", out, re.I), out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_times_the_dsl_datapath(corner, tmp_path):
    """Through cmos2diff, four dsl_xor2, dsl_load and diff2cmos: a real path, not 'No paths found'. Where the
    routed, extracted block was simulated (typ, slow: reports/dsl_sta.md), the arrival is at least its slowest
    vector (STA never optimistic) and at most twice it; fast: a path between 0.3 ns and the 10 ns clock."""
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
    assert sta_within_simulation(arr, _slowest_simulated(corner)), (corner, arr, _slowest_simulated(corner))


def sta_within_simulation(arr, slowest) -> bool:
    """STA arrival against the extracted block's slowest vector: never below it (not optimistic), at most
    twice it; where no simulation exists (fast), a path between 0.3 ns and the 10 ns clock."""
    if slowest is None:
        return 0.3 < arr < 10
    return slowest <= arr <= 2 * slowest


def test_sta_bound_just_inside_passes_just_outside_fails():
    s = 3.008
    assert sta_within_simulation(s * 1.001, s) and sta_within_simulation(2 * s * 0.999, s)
    assert not sta_within_simulation(s * 0.999, s) and not sta_within_simulation(2 * s * 1.001, s)
    assert sta_within_simulation(0.31, None) and sta_within_simulation(9.99, None)
    assert not sta_within_simulation(0.29, None) and not sta_within_simulation(10.01, None)


def _slowest_simulated(corner):
    """The slowest vector of the extracted block_dsl4 at `corner` (reports/dsl_sta.md), or None."""
    rows = re.findall(rf"^\| {corner} \| (?:rise|fall) \| [0-9.]+ / ([0-9.]+) \|", (REPO / "reports/dsl_sta.md").read_text(), re.M)
    return max(map(float, rows)) if rows else None


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_vref_is_vref_bias_level(corner, tmp_path):
    assert (CELLS / "vref_bias.gds").is_file(), "run `make cells` first"
    lib = LIB / f"imslice_{corner}.lib"
    assert dsl_arcs.vref_header_check(lib, corner, CELLS, run_root=tmp_path) == []
    if corner != "typ":
        return
    # planted: the header's VREF 1.1 % above and below vref_bias's level
    want = json.loads((CHARDATA / corner / "dsl_nand2_x1.json").read_text())["dsl"]["vref"]
    for f in (1.011, 0.989):
        bad = re.sub(r"voltage_map \(VREF, [-+0-9.eE]+\)", f"voltage_map (VREF, {want * f:.5f})", lib.read_text())
        (tmp_path / "bad.lib").write_text(bad)
        diffs = dsl_arcs.vref_header_check(tmp_path / "bad.lib", corner, CELLS, run_root=tmp_path)
        assert len(diffs) == 1 and diffs[0].startswith(f"VREF {want * f:.5f} V in the Liberty, vref_bias makes") \
            and "beyond 1 %" in diffs[0], diffs


def test_dsl_data_made_from_todays_extraction(tmp_path):
    assert dsl_arcs.stale_netlists(CHARDATA, CORNERS, CELLS, tmp_path / "pex") == []
    # planted: one cell's recorded digest of dsl_load's netlist changed
    bad = tmp_path / "chardata"
    shutil.copytree(CHARDATA / "typ", bad / "typ")
    f = bad / "typ" / "dsl_xor2_x1.json"
    d = json.loads(f.read_text())
    d["source"]["arcs_netlists_sha256"]["dsl_load"] = "0" * 64
    f.write_text(json.dumps(d))
    diffs = dsl_arcs.stale_netlists(bad, ["typ"], CELLS, tmp_path / "pex")
    assert diffs == ["dsl_xor2_x1 typ: dsl_load's extracted netlist changed since its data was made "
                     "(arcs_netlists_sha256)"], diffs


def test_no_negative_internal_energy_in_dsl_data(tmp_path):
    assert dsl_arcs.negative_energies(CHARDATA, CORNERS) == []
    bad = tmp_path / "chardata"
    shutil.copytree(CHARDATA / "slow", bad / "slow")
    f = bad / "slow" / "dsl_load.json"
    d = json.loads(f.read_text())
    d["arcs"][0]["fall_power"][1][2] = -0.0001
    f.write_text(json.dumps(d))
    diffs = dsl_arcs.negative_energies(bad, ["slow"])
    assert len(diffs) == 1 and diffs[0].startswith("dsl_load slow: A->") \
        and "fall_power negative internal energy -0.0001 pJ" in diffs[0], diffs


def _set_leakage(text, cell, inputs, value_of, mean):
    """The Liberty text with `cell`'s leakage_power values (value_of[bits of its when]) and
    cell_leakage_power replaced."""
    m = re.search(rf"^  cell \({cell}\) \{{.*?^  \}}", text, re.S | re.M)
    body = re.sub(r"cell_leakage_power : [-+0-9.eE]+;", f"cell_leakage_power : {mean!r};", m.group(0))

    def one(g):
        terms = g.group(2).split("&")
        bits = tuple(int(x in terms) for x in inputs)   # 'A' (1) or '!A' (0); X_N terms ignored
        return f"{g.group(1)}{value_of[bits]!r};"
    body = re.sub(r"(leakage_power \(\) \{\s*when : \"([^\"]*)\";\s*value : )[-+0-9.eE]+;", one, body)
    return text[:m.start()] + body + text[m.end():]


@pytest.mark.parametrize("corner", CORNERS)
def test_dsl_nand2_x1_leakage_matches_the_datasheet_dc_bench(corner, tmp_path):
    cell, inputs = "dsl_nand2_x1", ["A", "B"]
    text = _lib(corner)
    vref = dsl_arcs.lib_vref(text)
    ref = dsl_arcs.datasheet_leakage(cell, corner, vref, CELLS, tmp_path / "ds")
    assert dsl_arcs.leakage_vs_datasheet(text, cell, ref, inputs) == []
    # the bench is the datasheet's: its current lies between the committed datasheet's at the
    # Vref points around the Liberty's VREF (the DC current falls with Vref)
    rows = [r for r in json.loads((REPO / "reports/dsl_datasheet.json").read_text())["rows"]
            if r["cell"] == cell and r["corner"] == corner]
    below = max((r for r in rows if r["vref"] <= vref), key=lambda r: r["vref"])
    above = min((r for r in rows if r["vref"] > vref), key=lambda r: r["vref"])
    vdd = below["vdd"]
    i_bench = max(ref.values()) / vdd * 1e-9
    assert above["i_dc"] <= i_bench <= below["i_dc"], (below["vref"], below["i_dc"], i_bench, above["vref"], above["i_dc"])
    if corner != "typ":
        return
    # planted: just past 10 % each way fails, naming the state and the cell leakage; just inside passes
    states = list(ref)
    mean = sum(ref.values()) / len(ref)
    for f, fails in ((1.101, True), (0.899, True), (1.099, False), (0.901, False)):
        bad = _set_leakage(text, cell, inputs, {s: ref[s] * f for s in states}, mean * f)
        assert bad != text
        diffs = dsl_arcs.leakage_vs_datasheet(bad, cell, ref, inputs)
        if not fails:
            assert diffs == [], (f, diffs)
            continue
        sign = "+" if f > 1 else "-"
        assert len(diffs) == len(states) + 1, (f, diffs)
        assert all(f"({sign}10.1 %, beyond 10 %)" in d for d in diffs), (f, diffs)
        assert sum(d.startswith(f"{cell}: leakage when ") for d in diffs) == len(states), diffs
        assert diffs[-1].startswith(f"{cell}: cell_leakage_power "), diffs


def test_dsl_liberty_without_dsl_arcs_fails_block_sta(tmp_path):
    """Planted: the DSL cells' timing groups removed from the typ Liberty: the block flow's STA on
    the DSL datapath finds no timed path and its verdict names the cells without arcs."""
    sys.path.insert(0, str(REPO / "flow"))
    import block
    text = _lib("typ")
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
        shutil.copy(LIB / "imslice_ff_typ.lib", d / "views")   # the spec's typ corner reads both
        (d / "block_dsl4.routed.v").write_text((REPO / "tests/cases/block_dsl4.v").read_text())
    good = block.sta(tmp_path / "good", "block_dsl4", tmp_path / "good" / "views", "typ", None)
    bad = block.sta(tmp_path / "no_dsl_arcs", "block_dsl4", tmp_path / "no_dsl_arcs" / "views", "typ", None)
    assert not good["no_paths"] and good["arrival"] > 1.0 and not good["warnings"], good
    assert bad["no_paths"], bad
    pg = {"openroad": {"route_drc": 0, "pg": {"VDD": "PASS", "VSS": "PASS"}}, "untimed_cells": list(DSL)}
    v = block.verdict(dict(pg, sta={"typ": bad}))["STA typ setup"]
    assert v[0] == "FAIL" and "no timed path" in v[1] and "dsl_xor2_x1" in v[1], v


@pytest.mark.parametrize("corner", CORNERS)
def test_dsl_tables_hold_every_dsl_edge(corner):
    specs = {s.name: s for s in dsl_arcs.dsl_specs()}
    data = {n: json.loads((CHARDATA / corner / f"{n}.json").read_text()) for n in specs}
    top = dsl_arcs.SLEW_TOP_NS[corner]
    assert dsl_arcs.uncovered_edges(data, specs, top) == []
    for n, d in data.items():
        if specs[n].style == "cmos2diff":
            assert d["index_1"] == dsl_arcs.SLEWS_NS
            continue
        fastest = d["dsl"]["fastest_edge_ns"][0]
        assert d["index_1"][-1] == top and len(d["index_1"]) == dsl_arcs.N_INDEX_1, (n, d["index_1"])
        assert fastest * 0.9 < d["index_1"][0] <= fastest * dsl_arcs.INDEX_1_FLOOR, (n, d["index_1"], fastest)
        assert d["index_1"] == sorted(d["index_1"]) and "cmos2diff" in d["dsl"]["bench"], n
    # planted: one DSL output transition just past the top
    a = data["dsl_xor2_x1"]["arcs"][0]
    a["fall_transition"][-1][-1] = top * 1.01
    over = dsl_arcs.uncovered_edges(data, specs, top)
    assert len(over) == 1 and over[0].startswith(f"dsl_xor2_x1 {a['related_pin']}->{a['pin']} fall_transition"), over


def test_resample_onto_index_1():
    s, v = [0.1e-9, 0.2e-9, 0.4e-9], [1.0, 2.0, 3.0]
    got = dsl_arcs.resample(s, v, [0.05e-9, 0.1e-9, 0.15e-9, 0.4e-9, 0.6e-9], "t")
    assert got == pytest.approx([0.5, 1.0, 1.5, 3.0, 4.0])
    with pytest.raises(dsl_arcs.ViewError, match="do not grow with the wire"):
        dsl_arcs.resample([0.1e-9, 0.1e-9, 0.3e-9], v, [0.2e-9], "t")


@pytest.mark.parametrize("corner", CORNERS)
def test_dsl_pin_capacitance_states_its_definition(corner):
    for spec in dsl_arcs.dsl_specs(styles=("dsl", "dsl_load")):
        d = json.loads((CHARDATA / corner / f"{spec.name}.json").read_text())
        assert "pins_by_driver" not in d, spec.name
        src = d["source"]["pins_leakage"]
        for words in ("reference driver (cmos2diff alone, no wire)", "X rises from the DC state and falls 6.5 ns later",
                      "largest table load (16 fF)", "largest over every state of the other inputs"):
            assert words in src, (spec.name, words)
        assert set(d["pins"]) == set(spec.input_pins), spec.name
        for pin, c in d["pins"].items():
            assert c["capacitance"] == max(c["rise_capacitance"], c["fall_capacitance"]) > 0, (spec.name, pin)
