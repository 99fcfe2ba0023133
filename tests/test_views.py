"""Views (LEF, Verilog, Liberty) on the tiny test case tests/cases/views_tiny, with planted faults:
a LEF pin moved off its shape, a Liberty delay halved, an inconsistent differential input, a
Liberty that OpenSTA warns about, bad cell descriptions and data files."""
import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
CASE = REPO / "tests/cases/views_tiny"
sys.path.insert(0, str(CASE))

from views import build_views, check_lef, lef, liberty, verilog  # noqa: E402
from views.cellspec import ViewError, read_cell, unateness  # noqa: E402
import make_gds  # noqa: E402

KIT_TECH_LEF = Path("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


def sta_messages(libs, tmp):
    """OpenSTA's output lines that are warnings or errors while reading `libs`."""
    tcl = Path(tmp) / "read.tcl"
    tcl.write_text("".join(f"read_liberty {l}\n" for l in libs) + "exit\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    bad = [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]
    if p.returncode != 0 and not bad:
        bad = [f"sta exit {p.returncode}"]
    return bad


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("views")
    gds = make_gds.make(tmp / "gds")
    chard = tmp / "chardata"
    shutil.copytree(CASE / "chardata", chard)
    out = tmp / "lib"
    build_views.build(gds, out, CASE / "cells", chard)
    return {"tmp": tmp, "gds": gds, "out": out, "chardata": chard}


# ------------------------------------------------------------------ LEF
def test_lef_pins_on_their_shapes(built):
    text = (built["out"] / "imslice.lef").read_text()
    assert "CLASS CORE WELLTAP" in text and "SITE imslice_site" in text
    assert check_lef.check(built["out"] / "imslice.lef", built["gds"]) == []


def test_site_lef_from_template(built):
    t = (built["out"] / "imslice_site.lef").read_text()
    assert "SITE imslice_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.48 BY 5.04 ;" in t


def test_planted_lef_pin_moved_is_caught(built, tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text((built["out"] / "imslice.lef").read_text().replace(
        "RECT 1.1 1.26 1.3 3.78", "RECT 1.58 1.26 1.78 3.78", 1))   # pin B moved onto B_N's column
    d = check_lef.check(bad, built["gds"])
    assert any("pin B on Metal2" in x for x in d), d
    assert subprocess.run([sys.executable, "-m", "views.check_lef", "--lef", str(bad), "--gds-dir",
                           str(built["gds"])], cwd=REPO, capture_output=True).returncode == 1


def test_planted_gds_pin_moved_is_caught(built, tmp_path):
    gds = make_gds.make(tmp_path / "gds", pin_shift_um=0.48)   # GDS pin B moved one column
    assert check_lef.check(built["out"] / "imslice.lef", gds, ["views_tnand"])


def test_planted_lef_pin_dropped_and_size_changed(built, tmp_path):
    t = (built["out"] / "imslice.lef").read_text()
    bad = tmp_path / "bad.lef"
    bad.write_text(t.replace("SIZE 2.88 BY 5.04", "SIZE 3.36 BY 5.04"))
    assert any("SIZE" in x for x in check_lef.check(bad, built["gds"]))
    start, end = t.index("  PIN Y_N"), t.index("  END Y_N\n") + len("  END Y_N\n")
    bad.write_text(t[:start] + t[end:])
    assert any("Y_N on Metal2 missing" in x for x in check_lef.check(bad, built["gds"]))


@pytest.mark.requires(shutil.which("openroad") is None or not KIT_TECH_LEF.is_file(),
                    reason="openroad or the kit tech LEF not installed")
def test_openroad_reads_lef_and_liberty(built, tmp_path):
    o = built["out"]
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_lef {KIT_TECH_LEF}\nread_lef {o}/imslice_site.lef\nread_lef {o}/imslice.lef\n"
                   f"read_liberty {o}/imslice_typ.lib\nexit\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)], out
    assert "created 2 library cells" in out


# ------------------------------------------------------------------ Liberty
def test_sta_reads_liberty_without_warning(built, tmp_path):
    libs = [built["out"] / "imslice_typ.lib", built["out"] / "imslice_slow.lib"]
    assert sta_messages(libs, tmp_path) == []


def test_sta_warning_detection_works(built, tmp_path):
    """Planted: a table whose row is longer than its axis; the no-warning check must see it."""
    t = (built["out"] / "imslice_typ.lib").read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(t.replace('index_2 ("0.001, 0.004, 0.016");', 'index_2 ("0.001, 0.004");', 1))
    assert sta_messages([bad], tmp_path)


def test_liberty_contents(built):
    t = (built["out"] / "imslice_typ.lib").read_text()
    for s in ('time_unit : "1ns"', "capacitive_load_unit (1, pf)", "voltage_map (VDD, 1.2)",
              "pg_type : primary_power", "pg_type : primary_ground", "is_physical_only : true",
              'function : "!(A & B)"', "nom_temperature : 27", "operating_conditions (typ)"):
        assert s in t, s
    s = (built["out"] / "imslice_slow.lib").read_text()
    assert "nom_temperature : 125" in s and "nom_voltage : 1.08" in s


def test_compare_liberty_agrees_and_catches_halved_delay(built, tmp_path):
    lib = built["out"] / "imslice_typ.lib"
    data = sorted((built["chardata"] / "typ").glob("*.json"))
    assert liberty.compare_liberty(lib, data) == []
    text = lib.read_text()
    m = re.search(r"cell_rise \(delay_template_3x3\) \{.*?values \( \\\n\s+\"([0-9.e-]+)", text, re.S)
    v = float(m.group(1))
    bad = tmp_path / "halved.lib"
    bad.write_text(text[:m.start(1)] + liberty.num(v / 2) + text[m.end(1):])
    d = liberty.compare_liberty(bad, data)
    assert len(d) == 1 and "cell_rise[0][0]" in d[0], d
    assert liberty.compare_liberty(bad, data, rel_tol=0.10)   # a 10 % bound still catches 50 %
    assert liberty.compare_liberty(bad, data, rel_tol=0.6) == []   # the tolerance is the caller's


def test_regenerate_is_byte_equal(built, tmp_path):
    again = tmp_path / "again"
    build_views.build(built["gds"], again, CASE / "cells", built["chardata"])
    for f in built["out"].iterdir():
        assert (again / f.name).read_bytes() == f.read_bytes(), f.name


def test_bad_chardata_named(tmp_path):
    spec = read_cell(CASE / "cells/views_tnand.cell")
    d = json.loads((CASE / "chardata/typ/views_tnand.json").read_text())
    d["arcs"][0]["cell_rise"] = d["arcs"][0]["cell_rise"][:2]
    f = tmp_path / "views_tnand.json"
    f.write_text(json.dumps(d))
    with pytest.raises(ViewError, match=r"views_tnand.json:0: views_tnand: arc 0 cell_rise is not 3x3"):
        liberty.load_chardata(f)
    d2 = json.loads((CASE / "chardata/typ/views_tnand.json").read_text())
    d2["arcs"][0]["pin"] = "Z"
    d2["_file"] = str(f)
    with pytest.raises(ViewError, match="does not match the cell's pins"):
        liberty.cell_liberty(spec, d2)


# ------------------------------------------------------------------ cell descriptions
def test_bad_cell_description_names_file_line(tmp_path):
    f = tmp_path / "x.cell"
    f.write_text("name x\nstyle dcvs\ninputs A B\noutputs Y Y_N\nfunction A&C\n")
    with pytest.raises(ViewError, match=r"x.cell:5: x: cannot parse function 'A&C': 'C' is not an input"):
        read_cell(f)
    f.write_text("name x\nstyle dcvs\ninputs A B\ninputs A\n")
    with pytest.raises(ViewError, match=r"x.cell:4: x: 'inputs' given twice"):
        read_cell(f)
    r = subprocess.run([sys.executable, "-m", "views.verilog", "--cells", str(tmp_path), "--out",
                        str(tmp_path / "o.v")], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and "x.cell:4" in r.stderr


def test_unateness():
    spec = read_cell(CASE / "cells/views_tnand.cell")
    assert unateness(spec, "A") == "negative_unate"
    f = CASE / "cells/views_tnand.cell"
    x = read_cell(f)
    from views.cellspec import parse_expr
    x.expr = parse_expr("a^b", ["A", "B"])
    assert unateness(x, "A") == "non_unate"
    x.expr = parse_expr("ab+bc+ca", ["A", "B", "C"]) if False else parse_expr("ab+b'", ["A", "B"])
    assert unateness(x, "A") == "positive_unate"


def test_arcs_every_vector_worst_default_and_conditions():
    """views/arcs.py on a toy xor (two vectors, opposite senses) and maj3 (same sense): the default arc is
    the elementwise worst and non_unate where the senses differ; conditions are written as the kit does."""
    from views.arcs import build_arcs, carry_deficit, sdf_cond_text, sensitising_vectors, when_text
    from views.cellspec import parse_expr
    x = read_cell(CASE / "cells/views_tnand.cell")
    x.inputs, x.expr = ["A", "B"], parse_expr("a^b", ["A", "B"])
    vs = sensitising_vectors(x, "A")
    assert [(v, f0, f1) for v, f0, f1 in vs] == [({"B": 0}, 0, 1), ({"B": 1}, 1, 0)]
    assert when_text(x, {"B": 1}) == "B&!B_N" and sdf_cond_text(x, {"B": 1}) == "B == 1'b1 && B_N == 1'b0"
    t = lambda a, b: [[a, b], [b, a]]  # noqa: E731
    tabs = [{"y_r": t(1, 2), "y_f": t(3, 4), "ty_r": t(5, 6), "ty_f": t(7, 8), "yn_r": t(1, 1), "yn_f": t(2, 2),
             "tyn_r": t(1, 1), "tyn_f": t(2, 2), "e_r": t(4, 4), "e_f": t(2, 2)},
            {"y_r": t(2, 1), "y_f": t(3, 9), "ty_r": t(5, 6), "ty_f": t(7, 8), "yn_r": t(1, 1), "yn_f": t(2, 2),
             "tyn_r": t(1, 1), "tyn_f": t(2, 2), "e_r": t(6, 6), "e_f": t(2, 2)}]
    ident = lambda g: g  # noqa: E731
    arcs = build_arcs(x, "A", [(v, f0, f1, tb) for (v, f0, f1), tb in zip(vs, tabs)], [("Y", "y"), ("Y_N", "yn")],
                      ident, ident)
    d = [a for a in arcs if a["related_pin"] == "A" and a["pin"] == "Y" and "when" not in a]
    assert len(d) == 1 and d[0]["timing_sense"] == "non_unate"
    assert d[0]["cell_rise"] == [[2, 2], [2, 2]] and d[0]["cell_fall"] == [[3, 9], [9, 3]]
    assert d[0]["rise_power"] == [[3.0, 3.0], [3.0, 3.0]]          # worst event 6 J over two outputs
    cond = {a["when"]["B"]: a["timing_sense"] for a in arcs if a["related_pin"] == "A_N" and a["pin"] == "Y"
            and "when" in a}
    assert cond == {0: "negative_unate", 1: "positive_unate"}      # seen from A_N: flipped
    yn = [a for a in arcs if a["related_pin"] == "A" and a["pin"] == "Y_N" and a.get("when") == {"B": 0}][0]
    assert yn["timing_sense"] == "negative_unate" and yn["rise_power"] == [[1.0, 1.0], [1.0, 1.0]]
    # a negative event carries its deficit to the other event of the cycle; a negative cycle is an error
    r, f = carry_deficit([[-1.0, 2.0]], [[3.0, -0.5]], "here")
    assert r == [[0.0, 1.5]] and f == [[2.0, 0.0]]
    with pytest.raises(ViewError, match=r"here: internal energy of the input cycle at point \(0, 0\)"):
        carry_deficit([[-2.0]], [[1.0]], "here")


# ------------------------------------------------------------------ Verilog
TB = """module tb;
  reg A, AN, B, BN; wire Y, YN;
  views_tnand dut(.A(A), .A_N(AN), .B(B), .B_N(BN), .Y(Y), .Y_N(YN));
  integer i;
  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      {A, B} = i; AN = ~A; BN = ~B; #5;
      $display("V %0d %0d %b %b", A, B, Y, YN);
    end
    A = 1; AN = 1; #5; $display("BAD %b %b", Y, YN);
    A = 0; AN = 1; B = 1; BN = 0; #0.01; $display("EARLY %b", Y); #5; $display("LATE %b", Y);
    $finish;
  end
  views_ttap tap();
endmodule
"""


@pytest.mark.requires(shutil.which("iverilog") is None, reason="iverilog not installed")
def test_verilog_truth_table_delay_and_pair_check(built, tmp_path):
    v = (built["out"] / "imslice.v").read_text()
    assert "specify" in v and "(A => Y) = (0.074, 0.056);" in v   # centre of the typ tables
    (tmp_path / "tb.v").write_text(TB)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(built["out"] / "imslice.v"),
                    str(tmp_path / "tb.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    spec = read_cell(CASE / "cells/views_tnand.cell")
    for vec, f in spec.truth_table():
        assert f"V {vec['A']} {vec['B']} {f} {1 - f}" in out, out
    assert "BAD x x" in out            # A = A_N = 1 is not a differential input
    assert "EARLY x" in out and "LATE 1" in out   # the specify delay holds the output


def test_verilog_planted_wrong_function_fails(built, tmp_path):
    """The truth-table check above is real: a model with the function swapped fails it."""
    spec = read_cell(CASE / "cells/views_tnand.cell")
    from views.cellspec import parse_expr
    spec.expr = parse_expr("!(A|B)", spec.inputs)
    m = verilog.module(spec)
    assert "(A => Y) = (0.1, 0.1);" in m       # unit delays without data
    (tmp_path / "m.v").write_text("`timescale 1ns/1ps\n" + m + "module views_ttap(); endmodule\n")
    (tmp_path / "tb.v").write_text(TB)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "m.v"),
                    str(tmp_path / "tb.v")], check=True)
    out = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True).stdout
    good = [f"V {v['A']} {v['B']} {f} {1 - f}" in out for v, f in read_cell(CASE / "cells/views_tnand.cell").truth_table()]
    assert not all(good)


def test_build_views_missing_gds_named(tmp_path):
    (tmp_path / "gds").mkdir()
    r = subprocess.run([sys.executable, "views/build_views.py", "--cells", str(tmp_path / "gds"), "--out",
                        str(tmp_path / "out"), "--desc", str(CASE / "cells"), "--chardata", str(CASE / "chardata")],
                       cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1
    assert "views_tnand.cell:2: views_tnand: no GDS" in r.stderr, r.stderr


def test_lef_label_off_any_shape_named(tmp_path):
    import klayout.db as db
    gds = make_gds.make(tmp_path / "gds")
    ly = db.Layout()
    ly.read(str(gds / "views_tnand.gds"))
    c = ly.cell("views_tnand")
    c.shapes(ly.layer(10, 25)).insert(db.Text("Q", 100, 100))     # planted: a label on no Metal2
    ly.write(str(gds / "views_tnand.gds"))
    with pytest.raises(ViewError, match="views_tnand: label 'Q' on Metal2 lies on no Metal2 shape"):
        build_views.read_shapes(gds / "views_tnand.gds", "views_tnand")
