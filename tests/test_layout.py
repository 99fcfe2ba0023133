"""Layout generator (issue 4): every cell and the abutment array pass the kit DRC (--no_density),
Magic full DRC and the kit LVS against the netlist-stage CDL; planted faults are caught; rebuilds
are deterministic; z3 is never wider than greedy; no cell equals a kit cell (XOR of Activ, GatPoly,
Metal1); malformed descriptions fail with one clear error."""
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
import _shared  # noqa: E402
from layout import build_cells  # noqa: E402
from signoff import common as so  # noqa: E402
from layout import write_gds as wg  # noqa: E402
from layout import signoff_cells  # noqa: E402

PY = sys.executable
TOOL = ROOT / "build/bin/imslice_cell"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

pytestmark = pytest.mark.requires(not TOOL.exists(), reason="build/bin/imslice_cell not built (run make)")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    r = subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out, r.stdout


@pytest.fixture(scope="module")
def signoff(built):
    return _shared.signoff(built[0])


def test_progress_per_cell(built):
    out, log = built
    n = len(list((ROOT / "cells").glob("*.cell")))
    lines = [l for l in log.splitlines() if l.startswith("[cells] ") and "/" in l.split()[1]]
    assert len(lines) == n and lines[0].split()[1] == f"1/{n}" and "s" in lines[0]


def test_every_cell_has_views(built):
    out, _ = built
    for f in (ROOT / "cells").glob("*.cell"):
        name = f.stem
        for ext in ("gds", "cdl", "png", "place.json"):
            assert (out / f"{name}.{ext}").exists(), f"{name}.{ext}"


def _has_devices(f):
    """Cells with devices (every style but tap, fill, end caps) are signed off between taps, with LVS."""
    import re
    m = re.search(r"^style\s+(\S+)", f.read_text(), re.M)
    return m is not None and m.group(1) not in ("tap", "fill", "endcap_left", "endcap_right")


@pytest.mark.parametrize("target", [f.stem + ("_tt" if _has_devices(f) else "")
                                    for f in sorted((ROOT / "cells").glob("*.cell"))] + ["array", "array_flat"])
def test_signoff_clean(signoff, target):
    r = signoff[target]
    assert r["drc"] == {}, f"kit DRC: {r['drc']}"
    assert r["magic"] == 0, f"Magic full DRC: {r['magic']} errors"
    if target.endswith("_tt") or target == "array_flat":
        assert r["lvs"] is True, "kit LVS does not match the CDL"


def _wider_than_greedy(summary):
    return [k for k, v in summary.items() if "nmos" in v and v["placed_columns"] > v["greedy_columns"]]


def test_z3_never_wider_than_greedy(built):
    out, _ = built
    s = json.loads((out / "summary.json").read_text())
    assert len([k for k, v in s.items() if "nmos" in v]) >= 6
    assert _wider_than_greedy(s) == []


def test_width_check_catches_a_wider_placement():
    assert _wider_than_greedy({"c": {"nmos": 4, "placed_columns": 10, "greedy_columns": 9}}) == ["c"]


def test_z3_budget_hit_falls_back_to_ortools(tmp_path):
    r = subprocess.run([PY, str(ROOT / "layout/build_cells.py"), "--cells", str(ROOT / "tests/cases/layout_budget"),
                        "--out", str(tmp_path), "--no-png"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    v = json.loads((tmp_path / "dcvs_maj3_budget.place.json").read_text())
    assert v["placer"] == "ortools (z3 budget hit)" and "(ortools" in r.stdout
    assert v["placed_columns"] <= v["greedy_columns"]


def _gds_differences(a, b):
    names = sorted(g.name for g in Path(a).glob("*.gds"))
    return [n for n in names if not (Path(b) / n).exists() or (Path(b) / n).read_bytes() != (Path(a) / n).read_bytes()]


def test_rebuild_is_deterministic(built, tmp_path):
    """This file's build (a fresh process, its own folder) gives the same GDS bytes as `make cells`
    gave in build/cells (`make test` builds it first): the two builds are compared, not built twice here."""
    out, _ = built
    made = _shared.prebuilt(_shared.CELLS, [g.name for g in out.glob("*.gds")], "cells")
    assert len(list(out.glob("*.gds"))) >= 12
    assert _gds_differences(out, made) == []
    # planted fault: one changed byte in one GDS (a copy) must be seen
    for g in out.glob("*.gds"):
        shutil.copy(g, tmp_path / g.name)
    g = sorted(tmp_path.glob("dcvs_*.gds"))[0]
    b = bytearray(g.read_bytes())
    b[len(b) // 2] ^= 1
    g.write_bytes(bytes(b))
    assert _gds_differences(out, tmp_path) == [g.name]


def _regions(layout, cell, names):
    """The layers `names` of cell, merged, moved so that their joint bounding box starts at the origin
    (shapes on other layers, e.g. an added pin, do not shift the comparison)."""
    regs = {}
    for n in names:
        li = layout.find_layer(*wg.tech.layer(n))
        regs[n] = (db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
    bb = db.Box()
    for r in regs.values():
        bb += r.bbox()
    return {n: r.moved(-bb.left, -bb.bottom) for n, r in regs.items()}


XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def _kit_regions():
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    return [(c.name, _regions(kit, c, XOR_LAYERS)) for c in kit.each_cell() if c.name.startswith("sg13g2_")]


def _equal_kit_cells(gds, kit_regs):
    """Kit cells whose Activ, GatPoly and Metal1 (each moved to the origin) XOR to nothing with the top cell of gds."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    mine = _regions(ly, top, XOR_LAYERS)
    return [k for k, kr in kit_regs if all((mine[n] ^ kr[n]).is_empty() for n in XOR_LAYERS)]


def test_no_cell_equals_a_kit_cell(built):
    out, _ = built
    kit_regs = _kit_regions()
    assert len(kit_regs) > 50
    for g in sorted(out.glob("*.gds")):
        assert _equal_kit_cells(g, kit_regs) == [], f"{g.stem} equals a kit cell"


def test_xor_check_catches_a_renamed_moved_copy(tmp_path):
    """Planted fault for the XOR test: sg13g2_nand2_1 copied under one of our names, flattened and moved
    by (3.0, -1.5) um, with a Metal2 pin added, is written to a file of its own and must be found equal
    to the kit cell it came from, and to no other."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    ly = db.Layout()
    ly.dbu = kit.dbu
    fake = ly.create_cell("dcvs_nand2_x1")
    src = kit.cell("sg13g2_nand2_1")
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        reg = db.Region(src.begin_shapes_rec(li)).moved(3000, -1500)
        fake.shapes(ly.layer(info)).insert(reg)
    fake.shapes(ly.layer(*wg.tech.layer("Metal2"))).insert(db.Box(0, 0, 200, 2000))
    g = tmp_path / "dcvs_nand2_x1.gds"
    ly.write(str(g))
    assert _equal_kit_cells(g, _kit_regions()) == ["sg13g2_nand2_1"]


@pytest.mark.parametrize("case,what", [("layout_bad_key.cell", "unknown key 'colour'"),
                                       ("layout_bad_width.cell", "'wn' needs a positive number")])
def test_bad_description_is_one_clear_error(tmp_path, case, what):
    f = ROOT / "tests/cases" / case
    r = subprocess.run([str(TOOL), str(f), "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode != 0
    err = r.stderr.strip()
    assert len(err.splitlines()) == 1 and str(f) in err and what in err
    name = [l.split()[1] for l in f.read_text().splitlines() if l.startswith("name")][0]
    assert name in err
    line = [i for i, l in enumerate(f.read_text().splitlines(), 1) if l.split() and l.split()[0] in
            ("colour", "wn")][0]
    assert f":{line}:" in err


# ---- planted faults: each must make the check fail ------------------------------------------
CELL = "dcvs_nand2_x1"


def _faulted(built, tmp_path, edit):
    """Rebuild CELL from its .rects with `edit(lines) -> lines`, wrap it between taps, return dir."""
    out, _ = built
    for f in ("tap.gds", f"{CELL}.cdl"):
        shutil.copy(out / f, tmp_path / f)
    lines = edit((out / f"{CELL}.rects").read_text().splitlines())
    (tmp_path / f"{CELL}.rects").write_text("\n".join(lines) + "\n")
    ly = wg.new_layout()
    wg.read_rects(tmp_path / f"{CELL}.rects", ly)
    wg.save(ly, tmp_path / f"{CELL}.gds")
    build_cells.wrapper(tmp_path, CELL)
    return tmp_path


def _rect(line):
    w = line.split()
    return w[1], [int(x) for x in w[2:6]], (w[6] if len(w) > 6 else "")


def _lvs(d):
    return so.lvs(d / f"{CELL}_tt.gds", f"{CELL}_tt", d / f"{CELL}_tt.cdl", d / "lvs")


def test_fault_spacing_below_rule(built, tmp_path):
    def edit(lines):
        wires = [(i, _rect(l)) for i, l in enumerate(lines) if l.startswith("R Metal1") and " wire:" in l]
        for i, (_, a, na) in wires:
            for j, (_, b, nb) in wires:
                # adjacent tracks, overlapping, two nets (one net's wires may merge through its other metal)
                if b[1] - a[3] == 210 and min(a[2], b[2]) > max(a[0], b[0]) and na != nb:
                    w = lines[i].split()
                    w[5] = str(a[3] + 50)  # 0.16 um left: below M1.b = 0.18
                    lines[i] = " ".join(w)
                    return lines
        raise AssertionError("no adjacent wires to push together")
    d = _faulted(built, tmp_path, edit)
    res = so.drc(d / f"{CELL}_tt.gds", f"{CELL}_tt", d / "drc")
    assert res.details.get("M1.b", 0) >= 1, res.line()
    magic = so.magic_drc(d / f"{CELL}_tt.gds", f"{CELL}_tt", d / "magic")
    assert not magic.passed and magic.count >= 1, "Magic full DRC missed the spacing fault"


def test_fault_only_contact_removed(built, tmp_path):
    def edit(lines):
        hits = [l for l in lines if l.endswith(" gcont:A")]
        assert hits  # input A reaches its gates (engine v2: one per finger) through these contacts only
        return [l for l in lines if l not in hits]
    r = _lvs(_faulted(built, tmp_path, edit))
    assert not r.passed and "pin A has no layout pin" in r.reason, r.reason   # A reaches its gate no more


def test_fault_inputs_swapped(built, tmp_path):
    def edit(lines):
        sw = {"A": "B", "B": "A"}
        res = []
        for l in lines:
            w = l.split()
            if w[0] == "T" and w[1] == "Metal2.text" and w[4] in sw:
                w[4] = sw[w[4]]
            res.append(" ".join(w))
        return res
    r = _lvs(_faulted(built, tmp_path, edit))
    # dcvs_nand2_x1 is asymmetric in structure (A next to Y, B next to VSS): the kit pairs the pins by
    # topology and names both
    assert not r.passed, r.reason
    assert "pin layout A / schematic B: port mismatch" in r.reason and "pin layout B / schematic A" in r.reason, r.reason


def test_fault_inner_node_cut(built, tmp_path):
    def edit(lines):
        # the inner node's Metal1 wiring between its diffusion contacts removed (engine v2 routes a net
        # as a tree of short wires: the contacts' own strips stay, the pieces no longer meet)
        gone = [l for l in lines if l.startswith("R Metal1 ") and l.endswith(" wire:n_n1")]
        assert len(gone) >= 2
        return [l for l in lines if l not in gone]
    r = _lvs(_faulted(built, tmp_path, edit))
    assert not r.passed and "schematic N_N1: Mismatch" in r.reason, r.reason   # the cut inner node, named


def test_unfaulted_copy_passes(built, tmp_path):
    """Control for the fault tests: the same path with no edit matches."""
    r = _lvs(_faulted(built, tmp_path, lambda lines: lines))
    assert r.passed, r.reason
