"""The committed views (views/lib) equal what their sources regenerate; OpenSTA reads the
committed Liberty with no warning; the LEF pins sit on their GDS shapes; the characterisation data
is current (netlist hash, area). Planted faults on copies of the committed files: a delay halved, a
LEF pin moved off its shape. The Liberty's numbers against an independent simulation:
tests/test_liberty_check.py (signoff/liberty_check.py).

Liberty needs only cells/ and views/chardata. LEF, the freshness and re-simulation checks need the
built cells (build/cells, `make cells`); without them those tests fail and say so."""
import json
import os
import hashlib
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "tests"))

from views import build_views, check_lef, lef, liberty, verilog  # noqa: E402
from views.cellspec import read_cell  # noqa: E402
from views.characterise import netlist_for  # noqa: E402
from test_views import sta_messages  # noqa: E402

LIB = REPO / "views/lib"
CHAR = REPO / "views/chardata"
CELLS = REPO / "cells"
BUILT = Path(os.environ.get("VIEWS_BUILT_CELLS", REPO / "build/cells"))  # where `make cells` wrote the GDS/CDL
CORNERS = ("typ", "slow", "fast")
SPECS = [read_cell(f) for f in sorted(CELLS.glob("*.cell"))]
DCVS = [s for s in SPECS if s.style == "dcvs"]


def need_build():
    missing = [s.name for s in SPECS if not (BUILT / f"{s.name}.gds").is_file()]
    if missing:
        pytest.fail(f"build/cells lacks {' '.join(missing[:4])}...: run `make cells`")


@pytest.mark.parametrize("corner", CORNERS)
def test_every_dcvs_cell_has_data(corner):
    for s in DCVS:
        assert (CHAR / corner / f"{s.name}.json").is_file(), f"no {corner} data for {s.name}: run `make char`"
    for s in SPECS:
        if s.is_physical:
            assert (CHAR / corner / f"{s.name}.json").is_file(), f"no physical data for {s.name}"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_regenerates_byte_equal(corner):
    want = liberty.library(corner, liberty.gather(CELLS, CHAR, corner))
    assert (LIB / f"imslice_{corner}.lib").read_text() == want, \
        f"views/lib/imslice_{corner}.lib differs from views/chardata: run `make views`"


def test_verilog_and_site_lef_regenerate_byte_equal():
    assert (LIB / "imslice.v").read_text() == verilog.library(SPECS, CHAR)
    assert (LIB / "imslice_site.lef").read_text() == lef.site_lef()


def test_sta_reads_committed_liberty_without_warning(tmp_path):
    assert sta_messages([LIB / f"imslice_{c}.lib" for c in CORNERS], tmp_path) == []


def test_committed_liberty_matches_data_and_catches_halved_delay(tmp_path):
    lib = LIB / "imslice_typ.lib"
    data = sorted((CHAR / "typ").glob("*.json"))
    assert liberty.compare_liberty(lib, data) == []
    text = lib.read_text()
    m = re.search(r"cell_fall \(delay_template_\d+x\d+\) \{.*?values \( \\\n\s+\"([0-9.e-]+), ([0-9.e-]+)", text, re.S)
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:m.start(2)] + liberty.num(float(m.group(2)) / 2) + text[m.end(2):])
    d = liberty.compare_liberty(bad, data, rel_tol=0.10)
    assert len(d) == 1 and "cell_fall[0][1]" in d[0], d


def test_lef_regenerates_byte_equal_and_pins_on_shapes():
    need_build()
    macros = [build_views.lef_macro(s, BUILT / f"{s.name}.gds") for s in SPECS]
    assert (LIB / "imslice.lef").read_text() == lef.library_lef(macros), \
        "views/lib/imslice.lef differs from the built GDS: run `make views`"
    assert check_lef.check(LIB / "imslice.lef", BUILT) == []


def test_committed_lef_planted_pin_moved_is_caught(tmp_path):
    need_build()
    text = (LIB / "imslice.lef").read_text()
    m = re.search(r"MACRO (dcvs_\w+).*?PIN A\n.*?RECT ([0-9.-]+) ", text, re.S)
    x = float(m.group(2))
    bad = tmp_path / "moved.lef"
    bad.write_text(text[:m.start(2)] + f"{x + 0.48:g}" + text[m.end(2):])
    d = check_lef.check(bad, BUILT, [m.group(1)])
    assert any("pin A on Metal2" in s for s in d), d


@pytest.mark.parametrize("corner", CORNERS)
def test_chardata_is_current(corner, tmp_path):
    need_build()
    for s in SPECS:
        f = CHAR / corner / f"{s.name}.json"
        if not f.is_file():
            continue
        d = json.loads(f.read_text())
        sh = build_views.read_shapes(BUILT / f"{s.name}.gds", s.name)
        assert abs(d["area"] - sh.width * sh.dbu * sh.height * sh.dbu) < 1e-6, f"{s.name}: area is stale"
        if s.is_logic:   # DCVS, dcvs_buf, cmos2dcvs, diff2cmos (the DSL cells: tests/test_dsl_arcs.py)
            src = "schematic" if d["source"]["netlist"].startswith("schematic") else "extracted"
            net = netlist_for(s, BUILT, src, pex_dir=tmp_path)
            sha = hashlib.sha256(net.read_bytes()).hexdigest()
            assert d["source"]["netlist_sha256"] == sha, \
                f"{s.name}: {src} netlist changed since characterisation: run `make char`"


def test_sta_times_a_chain_through_differential_pins(tmp_path):
    """nand2 -> xor2 on the committed typ Liberty: a constrained path exists through both cells."""
    (tmp_path / "chain.v").write_text(
        "module chain (a, a_n, b, b_n, y, y_n);\n  input a, a_n, b, b_n; output y, y_n;\n  wire m, m_n;\n"
        "  dcvs_nand2_x1 u1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(m), .Y_N(m_n));\n"
        "  dcvs_xor2_x1 u2 (.A(m), .A_N(m_n), .B(b), .B_N(b_n), .Y(y), .Y_N(y_n));\nendmodule\n")
    (tmp_path / "t.tcl").write_text(
        f"read_liberty {LIB / 'imslice_typ.lib'}\nread_verilog {tmp_path / 'chain.v'}\nlink_design chain\n"
        "create_clock -name v -period 2\nset_input_transition 0.08 [all_inputs]\nset_load 0.004 [all_outputs]\n"
        "set_input_delay 0 -clock v [all_inputs]\nset_output_delay 0 -clock v [all_outputs]\n"
        "report_checks -path_delay max\nexit\n")
    import subprocess
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / "t.tcl")],
                         capture_output=True, text=True, timeout=120).stdout
    assert "u1/" in out and "u2/" in out and "slack (MET)" in out, out
    assert not re.search(r"warning|error", out, re.I), out


def test_committed_verilog_matches_every_description(tmp_path):
    """Exhaustive truth table of every differential cell in views/lib/imslice.v against cells/*.cell."""
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not installed")
    tb = ["`timescale 1ns/1ps", "module tb;"]
    body = []
    for k, s in enumerate(x for x in SPECS if x.expr):
        ins = s.inputs
        tb.append(f"  reg [{len(ins) - 1}:0] v{k}; wire y{k}, yn{k};")
        if s.single_ended_inputs:
            conn = ", ".join(f".{x}(v{k}[{i}])" for i, x in enumerate(ins))
        else:
            conn = ", ".join(f".{x}(v{k}[{i}]), .{x}_N(~v{k}[{i}])" for i, x in enumerate(ins))
        outs = f".{s.out_true}(y{k})" + (f", .{s.out_comp}(yn{k})" if s.out_comp else "")
        tb.append(f"  {s.name} u{k} ({conn}, {outs});")
        for vec, f in s.truth_table():
            bits = sum(vec[x] << i for i, x in enumerate(ins))
            comp = f" || yn{k} !== 1'b{1 - f}" if s.out_comp else ""
            body.append(f"    v{k} = {bits}; #5; if (y{k} !== 1'b{f}{comp}) "
                        f"$display(\"FAIL {s.name} {vec} %b %b\", y{k}, yn{k});")
    tb += ["  initial begin"] + body + ["    $display(\"DONE\");", "    $finish;", "  end", "endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb) + "\n")
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(LIB / "imslice.v"),
                    str(tmp_path / "tb.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    assert "DONE" in out and "FAIL" not in out, out


def test_openroad_reads_committed_lef_and_liberty(tmp_path):
    import subprocess
    from test_views import KIT_TECH_LEF
    if shutil.which("openroad") is None or not KIT_TECH_LEF.is_file():
        pytest.fail("openroad or the kit tech LEF not installed")
    (tmp_path / "r.tcl").write_text(
        f"read_lef {KIT_TECH_LEF}\nread_lef {LIB / 'imslice_site.lef'}\nread_lef {LIB / 'imslice.lef'}\n"
        + "".join(f"read_liberty {LIB / f'imslice_{c}.lib'}\n" for c in CORNERS) + "exit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tmp_path / "r.tcl")],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and f"created {len(SPECS)} library cells" in out, out
    assert not re.search(r"warning|error", out, re.I), out


# ------------------------------------------------------------------ conditional arcs (issue 17)
def _cell_block(text, cell):
    m = re.search(rf"^  cell \({cell}\) \{{.*?^  \}}\n", text, re.S | re.M)
    return m.start(), m.end()


def _timing_groups(block, out, pin):
    """(start, end, has_when) of each timing group of `pin` -> `out` inside a cell's text."""
    p = re.search(rf"^    pin \({out}\) \{{.*?^    \}}\n", block, re.S | re.M)
    res = []
    for m in re.finditer(r"^      timing \(\) \{\n.*?^      \}\n", p.group(0), re.S | re.M):
        if f'related_pin : "{pin}";' in m.group(0):
            res.append((p.start() + m.start(), p.start() + m.end(), "when :" in m.group(0)))
    return res


@pytest.mark.parametrize("corner", CORNERS)
def test_default_arc_is_the_worst_vector_and_every_vector_has_its_arc(corner):
    from views.arcs import check_liberty_arcs
    text = (LIB / f"imslice_{corner}.lib").read_text()
    assert check_liberty_arcs(text, SPECS, corner) == []
    # the carry path of the issue: dcvs_maj3_x2 B -> Y_N's two vectors differ about 2x at the first point
    import views.libparse as lp
    cg = [g for g in lp.parse(text).sub("cell") if g.args[0] == "dcvs_maj3_x2"][0]
    groups = [g for g in cg.sub("pin", "Y_N")[0].sub("timing") if g.attr("related_pin") == "B"]
    falls = sorted(lp.floats(g.sub("cell_fall")[0].attr("values"))[0][0] for g in groups)
    assert len(groups) == 3 and falls[-1] > 1.5 * falls[0], falls


def test_best_vector_written_where_the_worst_belongs_is_caught(tmp_path):
    from views.arcs import check_liberty_arcs
    text = (LIB / "imslice_typ.lib").read_text()
    a, b = _cell_block(text, "dcvs_maj3_x2")
    block = text[a:b]
    gs = _timing_groups(block, "Y_N", "B")
    (d0, d1, _), conds = gs[0], [g for g in gs if g[2]]
    tabs = lambda g: re.findall(r"values \( \\\n.*?\);", block[g[0]:g[1]], re.S)  # noqa: E731
    best = min(conds, key=lambda g: float(re.search(r'"([0-9.e-]+)', tabs(g)[0]).group(1)))
    dflt = block[d0:d1]
    for old, new in zip(tabs(gs[0]), tabs(best)):
        dflt = dflt.replace(old, new, 1)
    bad = text[:a] + block[:d0] + dflt + block[d1:] + text[b:]
    maj = [x for x in SPECS if x.name == "dcvs_maj3_x2"]
    assert check_liberty_arcs(text, maj, "typ") == []
    d = check_liberty_arcs(bad, maj, "typ")
    assert d and all(x.startswith("dcvs_maj3_x2: B->Y_N (typ) default:") for x in d), d
    assert any("cell_fall" in x and "the worst vector's is" in x for x in d), d
    # a conditional arc's sense flipped is named too
    c0, c1, _ = conds[0]
    flipped = block[c0:c1].replace("timing_sense : negative_unate", "timing_sense : positive_unate")
    bad2 = text[:a] + block[:c0] + flipped + block[c1:] + text[b:]
    d2 = check_liberty_arcs(bad2, maj, "typ")
    assert any(x.startswith("dcvs_maj3_x2: B->Y_N (typ) when") and "timing_sense positive_unate" in x
               for x in d2), d2


def negative_energies(root) -> list:
    """Every negative internal-energy number under `root`: Liberty rise/fall_power tables and any number
    under a rise_power / fall_power key of a JSON data file, at any depth."""
    neg = []
    for f in sorted(Path(root).rglob("*.lib")):
        for m in re.finditer(r"(rise_power|fall_power) \([^)]*\) \{.*?values \((.*?)\);", f.read_text(), re.S):
            neg += [(f.name, m.group(1), v) for v in map(float, re.findall(r"-?[0-9.]+(?:e-?[0-9]+)?", m.group(2)))
                    if v < 0]

    def walk(x, f, key=""):
        if isinstance(x, dict):
            for k, v in x.items():
                walk(v, f, k if k in ("rise_power", "fall_power") else key)
        elif isinstance(x, list):
            for v in x:
                walk(v, f, key)
        elif key and isinstance(x, (int, float)) and x < 0:
            neg.append((f.name, key, x))
    for f in sorted(Path(root).rglob("*.json")):
        walk(json.loads(f.read_text()), f)
    return neg


def test_no_negative_internal_energy_anywhere_in_views(tmp_path):
    assert negative_energies(REPO / "views") == []
    # planted: one fall_power entry of a Liberty copy and one rise_power entry of a data copy below zero
    lib = (LIB / "imslice_typ.lib").read_text()
    m = re.search(r"fall_power \([^)]*\) \{.*?values \( \\\n\s+\"([0-9.e-]+)", lib, re.S)
    (tmp_path / "bad.lib").write_text(lib[:m.start(1)] + "-0.001" + lib[m.end(1):])
    d = json.loads((CHAR / "typ" / "dcvs_nand2_x1.json").read_text())
    d["arcs"][0]["rise_power"][1][1] = -0.002
    (tmp_path / "bad.json").write_text(json.dumps(d))
    assert sorted(negative_energies(tmp_path)) == [("bad.json", "rise_power", -0.002),
                                                  ("bad.lib", "fall_power", -0.001)]


def sdf_conds_missing_in_verilog(lib: str, v: str) -> tuple[int, list]:
    """(conditional arcs seen, those whose sdf_cond is no `if (...)` path of the Verilog model)."""
    n, missing = 0, []
    for m in re.finditer(r'^  cell \((\w+)\) \{.*?^  \}', lib, re.S | re.M):
        mod = re.search(rf"^module {m.group(1)} \(.*?^endmodule", v, re.S | re.M).group(0)
        for p in re.finditer(r'^    pin \((\w+)\) \{.*?^    \}', m.group(0), re.S | re.M):
            for t in re.finditer(r'related_pin : "(\w+)";\n\s+sdf_cond : "([^"]+)";', p.group(0)):
                n += 1
                if f"if ({t.group(2)}) ({t.group(1)} => {p.group(1)})" not in mod:
                    missing.append((m.group(1), t.group(1), p.group(1), t.group(2)))
    return n, missing


def test_verilog_conditions_are_the_liberty_sdf_conds():
    """Each conditional Liberty arc's sdf_cond is an `if (...)` path of the Verilog model, so SDF
    written against the Liberty annotates the model. Planted: one `if` path of dcvs_maj3_x2 dropped."""
    lib = (LIB / "imslice_typ.lib").read_text()
    v = (LIB / "imslice.v").read_text()
    n, missing = sdf_conds_missing_in_verilog(lib, v)
    assert n > 100 and missing == [], (n, missing[:5])
    line = re.search(r"^    if \(A == .*?\(B => Y_N\).*\n", re.search(r"^module dcvs_maj3_x2 .*?^endmodule", v,
                                                                         re.S | re.M).group(0), re.M).group(0)
    _, missing = sdf_conds_missing_in_verilog(lib, v.replace(line, "", 1))
    assert [m[:3] for m in missing] == [("dcvs_maj3_x2", "B", "Y_N")], missing
