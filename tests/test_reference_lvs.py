"""LVS against references that were not derived from the layout path (issue 14).

Every cell with devices is compared, between taps (NAME_tt from `make cells`), with a transistor
netlist written from its function by signoff/reference.py (a BDD tree builder that shares no code with
netlists/, synthesis/ or views/), by the kit's KLayout LVS and by Magic + netgen.

Real damage, each caught for its named reason:
  * the latch pMOS made diode-connected in netlists/netlist.cpp (a copy of the sources is rebuilt):
    the cell still matches the CDL the same generator writes, and fails against the reference;
  * two inputs of a structurally asymmetric cell swapped (dcvs_nand2_x1 A/B: A sits next to the
    output, B next to VSS; dcvs_maj3_x1 A/C): both tools name the two pins;
  * the Via1s that join output Y's Metal2 pin to its Metal1 removed: both tools fail on net Y.
"""
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import common as so  # noqa: E402
from signoff import reference as ref  # noqa: E402

BUILT = ROOT / "build" / "cells"
OUT = ROOT / "build" / "test_reference"
CELLS = sorted(f.stem for f in (ROOT / "cells").glob("*.cell") if ref.has_reference(f))


def _ref_cdl(cell, d, cell_file=None):
    p = Path(d) / f"{cell}_tt.ref.cdl"
    p.write_text(ref.cdl(ref.read_cell(cell_file or ROOT / "cells" / f"{cell}.cell"), f"{cell}_tt"))
    return p


def _both(gds, top, cdl, d):
    return so.lvs(gds, top, cdl, Path(d) / "lvs"), so.magic_lvs(gds, top, cdl, Path(d) / "netgen")


def netgen_pin_mismatches(run_dir):
    """Pin names netgen pairs with a different name ('B | A **Mismatch**'), from netgen.out."""
    out = (Path(run_dir) / "netgen.out").read_text()
    return sorted({tuple(sorted((a.strip(), b.strip()))) for a, b in
                   re.findall(r"^(\S+)\s+\|(\S+) \*\*Mismatch\*\*", out, re.M)})


@pytest.fixture(scope="session")
def clean_runs():
    """Every cell against its reference, both tools, two runs side by side."""
    missing = [c for c in CELLS if not (BUILT / f"{c}_tt.gds").is_file()]
    assert not missing, f"build/cells lacks {missing}: run `make cells`"
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    jobs = {}
    for c in CELLS:
        d = OUT / c
        d.mkdir()
        cdl = _ref_cdl(c, d)
        jobs[(c, "kit")] = (so.lvs, BUILT / f"{c}_tt.gds", f"{c}_tt", cdl, d / "lvs")
        jobs[(c, "netgen")] = (so.magic_lvs, BUILT / f"{c}_tt.gds", f"{c}_tt", cdl, d / "netgen")
    with ThreadPoolExecutor(2) as ex:
        futs = {k: ex.submit(*v) for k, v in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_every_logic_cell_has_a_reference():
    kinds = {ref.read_cell(ROOT / "cells" / f"{c}.cell")["style"] for c in CELLS}
    assert {"dcvs", "dsl", "cmos2diff", "diff2cmos", "dsl_load", "vref_bias"} <= kinds
    assert len(CELLS) >= 12


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_its_independent_reference_kit_lvs(clean_runs, cell):
    r = clean_runs[(cell, "kit")]
    assert r.passed and r.reason == "netlists match", r.reason


@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_its_independent_reference_netgen(clean_runs, cell):
    r = clean_runs[(cell, "netgen")]
    assert r.passed, r.reason


# ---- the reference route itself: its trees realise f, by switch-level evaluation of its own devices

def _conducts(devs, vec, a, b):
    """True when nodes a and b are joined through nMOS whose gate is on under vec."""
    on = lambda g: vec[g[:-2]] == 0 if g.endswith("_N") else vec[g] == 1   # noqa: E731
    seen, todo = {a}, [a]
    while todo:
        n = todo.pop()
        for _, model, d, g, s, _ in devs:
            if model == "sg13_lv_nmos" and on(g):
                for x, y in ((d, s), (s, d)):
                    if x == n and y not in seen:
                        seen.add(y)
                        todo.append(y)
    return b in seen


@pytest.mark.parametrize("cell", [c for c in CELLS if c.startswith("dcvs_")])
def test_reference_trees_realise_the_function(cell):
    c = ref.read_cell(ROOT / "cells" / f"{cell}.cell")
    f = ref.parse(c["function"], c["inputs"])
    devs = ref.bdd_trees(f, c["inputs"])
    for k in range(1 << len(c["inputs"])):
        v = {x: (k >> i) & 1 for i, x in enumerate(c["inputs"])}
        assert _conducts(devs, v, "VSS", "Y_N") == (f(v) == 1), (cell, v)
        assert _conducts(devs, v, "VSS", "Y") == (f(v) == 0), (cell, v)


def test_reference_parser_precedence_and_errors():
    f = ref.parse("A&B|A&C|B&C", ["A", "B", "C"])
    assert [f({"A": a, "B": b, "C": c}) for a in (0, 1) for b in (0, 1) for c in (0, 1)] == [0, 0, 0, 1, 0, 1, 1, 1]
    g = ref.parse("A^B&C", ["A", "B", "C"])          # & binds tighter than ^
    assert g({"A": 1, "B": 1, "C": 0}) == 1
    with pytest.raises(ref.RefError, match="'D' is not an input"):
        ref.parse("A&D", ["A", "B"])


def test_fault_function_changed_in_the_description(tmp_path):
    """The cell file says A|B while the layout is still nand2: A|B is nand2 of the complements, so the
    reference's trees are the layout's with every input pair crossed, and LVS names each pair."""
    f = tmp_path / "dcvs_nand2_x1.cell"
    f.write_text((ROOT / "cells/dcvs_nand2_x1.cell").read_text().replace("!(A&B)", "A|B"))
    cdl = _ref_cdl("dcvs_nand2_x1", tmp_path, f)
    r = so.lvs(BUILT / "dcvs_nand2_x1_tt.gds", "dcvs_nand2_x1_tt", cdl, tmp_path / "lvs")
    assert not r.passed, r.reason
    for x in ("A", "B"):
        assert f"pin layout {x} / schematic {x}_N: port mismatch" in r.reason, r.reason


# ---- layout damage in copies (from the cell's .rects) --------------------------------------------

def _faulted(cell, d, edit, control=False):
    from layout import build_cells
    from layout import write_gds as wg
    d = Path(d)
    d.mkdir(parents=True, exist_ok=True)
    for f in ("tap.gds", f"{cell}.cdl"):
        shutil.copy(BUILT / f, d / f)
    lines = (BUILT / f"{cell}.rects").read_text().splitlines()
    new = edit(lines)
    assert control or new != lines, "the fault changed nothing"
    (d / f"{cell}.rects").write_text("\n".join(new) + "\n")
    ly = wg.new_layout()
    wg.read_rects(d / f"{cell}.rects", ly)
    wg.save(ly, d / f"{cell}.gds")
    build_cells.wrapper(d, cell)
    return _both(d / f"{cell}_tt.gds", f"{cell}_tt", _ref_cdl(cell, d), d)


def _swap_labels(a, b):
    def edit(lines):
        out = []
        for line in lines:
            w = line.split()
            if w[0] == "T" and w[1] == "Metal2.text" and w[4] in (a, b):
                w[4] = b if w[4] == a else a
            out.append(" ".join(w))
        return out
    return edit


@pytest.mark.parametrize("cell,a,b", [("dcvs_nand2_x1", "A", "B"), ("dcvs_maj3_x1", "A", "C")])
def test_fault_asymmetric_inputs_swapped(tmp_path, cell, a, b):
    kit, netgen = _faulted(cell, tmp_path, _swap_labels(a, b))
    assert not kit.passed
    assert f"pin layout {a} / schematic {b}: port mismatch" in kit.reason, kit.reason
    assert f"pin layout {b} / schematic {a}: port mismatch" in kit.reason, kit.reason
    assert not netgen.passed and "pin matching failed" in netgen.reason, netgen.reason
    assert netgen_pin_mismatches(netgen.run_dir) == [(a, b)], netgen_pin_mismatches(netgen.run_dir)


def _remove_output_via1(pin):
    """Every Via1 under the pin's Metal2 island (its rects merged: engine v2 draws a pin as a Metal2
    strap that may join two Metal1 pieces through two Via1s), so the pin floats."""
    def edit(lines):
        import klayout.db as db
        (t,) = [w for w in map(str.split, lines) if w[:2] == ["T", "Metal2.text"] and w[4] == pin]
        x, y = int(t[2]), int(t[3])
        m2 = db.Region()
        for w in map(str.split, lines):
            if w[:2] == ["R", "Metal2"]:
                m2.insert(db.Box(*map(int, w[2:6])))
        island = db.Region([p for p in m2.merged().each() if p.inside(db.Point(x, y))])

        def inside(w):
            return not (db.Region(db.Box(*map(int, w[2:6]))) - island).count()
        vias = [l for l in lines if l.split()[:2] == ["R", "Via1"] and inside(l.split())]
        assert vias, f"no Via1 under the {pin} pin"
        return [l for l in lines if l not in vias]
    return edit


def test_fault_output_via1_removed(tmp_path):
    kit, netgen = _faulted("dcvs_nand2_x1", tmp_path, _remove_output_via1("Y"))
    assert not kit.passed
    # the pin floats, named; engine v2's Y pin joins no two Metal1 pieces, so net Y itself stays whole
    # and matches (engine v1's layout also split it: "schematic Y: Mismatch")
    assert "pin Y has no layout pin" in kit.reason, kit.reason
    # netgen likewise: the netlists match but pin Y of the layout has no partner, named in netgen.out
    assert not netgen.passed and "pin matching failed" in netgen.reason, netgen.reason
    out = (Path(netgen.run_dir) / "netgen.out").read_text()
    assert re.search(r"^Y\s+\|\(no matching pin\)", out, re.M), out[-2000:]


def test_unfaulted_copy_matches(tmp_path):
    """Control for the faults above: the same path with no edit matches in both tools."""
    kit, netgen = _faulted("dcvs_nand2_x1", tmp_path, lambda lines: lines, control=True)
    assert kit.passed and netgen.passed, (kit.reason, netgen.reason)


# ---- source damage: the latch pMOS made diode-connected in netlists/netlist.cpp ------------------

LATCH = 'dev("MP0", true, n.qb, n.q, "VDD", wp);'
DIODE = 'dev("MP0", true, n.q, n.q, "VDD", wp);'   # gate on its own drain


def _generator_copy(tmp, patch):
    """A copy of the generator's sources with `patch(text of netlist.cpp)`, compiled (imslice_cell only)."""
    src = Path(tmp) / "src"
    for d in ("synthesis", "netlists", "placement", "routing", "layout", "tech", "cells"):
        shutil.copytree(ROOT / d, src / d, ignore=shutil.ignore_patterns("__pycache__"))
    # -O0: this copy builds one small cell once, so compile time is all that counts (about 40 % less CPU)
    (src / "CMakeLists.txt").write_text((ROOT / "CMakeLists.txt").read_text().replace("-O2", "-O0"))
    nc = src / "netlists/netlist.cpp"
    nc.write_text(patch(nc.read_text()))
    import z3
    z3root = Path(z3.__file__).parent
    for cmd in (["cmake", "-S", str(src), "-B", str(src / "build"), f"-DZ3_ROOT={z3root}", "-DCMAKE_BUILD_TYPE=None"],
                ["cmake", "--build", str(src / "build"), "-j", "2", "--target", "imslice_cell"]):
        r = subprocess.run(cmd, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    return src


def test_fault_latch_pmos_diode_connected_in_the_generator(tmp_path):
    text = (ROOT / "netlists/netlist.cpp").read_text()
    assert text.count(LATCH) == 1, "the latch line moved: update LATCH"
    src = _generator_copy(tmp_path, lambda t: t.replace(LATCH, DIODE))
    out = tmp_path / "cells"
    r = subprocess.run([sys.executable, str(src / "layout/build_cells.py"), "--out", str(out), "--no-png",
                        "--only", "dcvs_nand2_x1", "tap"], capture_output=True, text=True, cwd=src)
    assert r.returncode == 0, r.stdout + r.stderr
    cdl = (out / "dcvs_nand2_x1.cdl").read_text()
    assert re.search(r"^MP0 Y Y VDD VDD sg13_lv_pmos", cdl, re.M), cdl   # the damage reached the netlist
    gds, top = out / "dcvs_nand2_x1_tt.gds", "dcvs_nand2_x1_tt"
    # the old proof: the layout matches the CDL written by the same (damaged) generator
    own = so.lvs(gds, top, out / f"{top}.cdl", tmp_path / "own_lvs")
    assert own.passed, own.reason
    # the reference was written from the function: the diode pMOS cannot match the latch
    kit, netgen = _both(gds, top, _ref_cdl("dcvs_nand2_x1", tmp_path), tmp_path / "ref")
    assert not kit.passed and "NoMatch" in kit.reason, kit.reason
    assert re.search(r"device layout \S+\[L=0.13,W=0.4\] / schematic \S+\[L=0.13,W=0.4\]: Mismatch|"
                     r"net layout Y_?N? / schematic Y_?N?: Mismatch", kit.reason), kit.reason
    assert not netgen.passed and "Netlists do not match" in netgen.reason, netgen.reason
