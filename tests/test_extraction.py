"""Parasitic extraction (extraction/pex.py): pin order, substrate and wells, the functional check of the
extracted dcvs_nand2_x1 with both engines at typ and slow, the device check on every DCVS cell, and
planted faults that each check must catch:
  * Y's pin label removed, or moved onto Y_N's wire     -> extraction fails: CDL pin Y has no port
  * Y's nMOS drain contact removed                       -> functional check fails (Y never pulled low)
  * a W changed / a device dropped in a copy of the CDL  -> device check fails
  * A's gate stripe widened to L=0.20 um in a copy of the GDS -> device check fails (gate A, L)
  * the kpex venv missing                                -> PexUnavailable naming `make kpex-setup`
"""
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from extraction import pex  # noqa: E402

CELLS = REPO / "build" / "cells"
CELL = "dcvs_nand2_x1"
GDS, CDL = CELLS / f"{CELL}.gds", CELLS / f"{CELL}.cdl"

need_cells = pytest.mark.requires(not GDS.is_file(), reason="build/cells not built (make cells)")
need_magic = pytest.mark.requires(not pex.magic_available()[0], reason="magic not installed")
need_ngspice = pytest.mark.requires(shutil.which("ngspice") is None, reason="ngspice not installed")


def engine_param(engine):
    ok, why = pex.kpex_available() if engine == "kpex" else pex.magic_available()
    return pytest.param(engine, marks=pytest.mark.requires(not ok, reason=why))


ENGINES = [engine_param("magic"), engine_param("kpex")]


def out(tmp_path, tag):
    return dict(out=tmp_path / f"{tag}.spice", run_dir=tmp_path / f"run_{tag}")


# ---------------------------------------------------------------- normalisation, no tools
RAW_KPEX = """* like klayout-pex
.SUBCKT c1 VSS Y B A VDD sub!
X$1 Y A \\$4 sub! sg13_lv_nmos w=5e-07 l=1.3e-07
X$2 \\$4 B VSS sub! sg13_lv_nmos w=5e-07 l=1.3e-07
X$3 Y A VDD \\$11 sg13_lv_pmos w=3e-07 l=1.3e-07
Rext_1 Y Y.$2.Metal1 9
Rext_2 Y Y.P0.nSD 17
Cext_1 \\$11 Y.$2.Metal1 0.2f
Cext_2 Y sub! 0.1f
Cext_3 \\$4 VSS 0f
.ENDS c1
"""


def test_normalise_orders_pins_maps_substrate_and_wells():
    t = pex.normalise(RAW_KPEX, "c1", ["A", "B", "Y", "VDD", "VSS"], "kpex", "RC")
    lines = t.splitlines()
    assert ".subckt c1 A B Y VDD VSS" in lines
    body = "\n".join(l for l in lines if not l.startswith("*"))
    for bad in ("sub!", "$", "\\", "#"):
        assert bad not in body
    # cards are sorted (Magic lists them in a varying order) and numbered after sorting
    assert "XM0 Y A VDD VDD sg13_lv_pmos" in body       # floating well $11 tied to VDD
    assert "XM1 Y A n4 VSS sg13_lv_nmos" in body         # substrate -> VSS, $4 -> n4
    assert "C1 VSS Y 0.1f" in body and "0f" not in body  # zero caps dropped; ends sorted
    assert "C0 VDD Y__n2_Metal1 0.2f" in body
    p = Path("/tmp") / "pex_norm_test.spice"
    p.write_text(t)
    caps = pex.net_caps(p, "c1")
    assert caps["Y"] == pytest.approx(0.3)               # both Y sub-node caps counted on Y


def test_normalise_refuses_missing_pin():
    with pytest.raises(pex.PexError, match=r"CDL pin\(s\) Y_N have no extracted port"):
        pex.normalise(RAW_KPEX, "c1", ["A", "B", "Y", "Y_N", "VDD", "VSS"], "kpex", "C")


def test_normalise_refuses_shared_well():
    raw = RAW_KPEX.replace("\\$4 B VSS sub!", "\\$4 B VSS \\$11")
    with pytest.raises(pex.PexError, match="bulk of both nMOS and pMOS"):
        pex.normalise(raw, "c1", ["A", "B", "Y", "VDD", "VSS"], "kpex", "C")


def test_bad_engine_and_mode():
    with pytest.raises(ValueError):
        pex.extract(GDS, CELL, engine="calibre")
    with pytest.raises(ValueError):
        pex.extract(GDS, CELL, mode="RLC")


# ---------------------------------------------------------------- extraction + functional check
@pytest.fixture(scope="module")
def c_mode(tmp_path_factory):
    """(engine, cell) -> the cell of build/cells extracted in C mode, once for this file (the
    functional check of the nand2 and the device check of every cell read the same extraction)."""
    done = {}

    def get(engine, cell):
        if (engine, cell) not in done:
            d = tmp_path_factory.mktemp(f"{engine}_C_{cell}", numbered=False)
            done[(engine, cell)] = pex.extract(CELLS / f"{cell}.gds", cell, engine, "C", **out(d, cell))
        return done[(engine, cell)]
    return get


@need_cells
@need_ngspice
@pytest.mark.parametrize("mode", ["C", "RC"])
@pytest.mark.parametrize("engine", ENGINES)
def test_extracted_nand2_functional(engine, mode, tmp_path, c_mode):
    p = c_mode(engine, CELL) if mode == "C" else pex.extract(GDS, CELL, engine, mode, **out(tmp_path, f"{engine}_{mode}"))
    text = p.read_text()
    assert text.splitlines()[0].startswith(f"* {CELL}: extracted by {engine}")
    assert pex.subckt_pins(text, CELL) == pex.subckt_pins(CDL.read_text(), CELL)
    models = {d[0] for d in pex.devices(p, CELL)}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    ok, why = pex.check_devices(p, CDL, CELL)
    assert ok, why
    caps = pex.net_caps(p, CELL)
    assert caps["Y"] > 0.1 and caps["Y_N"] > 0.1    # trend, not a pass mark: there is some C
    for corner in ("typ", "slow"):
        fok, rows = pex.functional(p, CELL, corner, run_dir=tmp_path / f"func_{corner}")
        assert len(rows) == 8                        # 4 vectors, each after one of the opposite output
        assert fok, [(r.vector, r.want, r.q, r.qb) for r in rows if not r.ok]


# ---------------------------------------------------------------- device check on every cell
DCVS = sorted(g.stem for g in CELLS.glob("dcvs_*.gds"))


@need_cells
@pytest.mark.parametrize("engine", ENGINES)
def test_devices_match_cdl_every_cell(engine, c_mode):
    assert DCVS, "no dcvs cells built"
    from concurrent.futures import ThreadPoolExecutor

    def one(cell):   # each extraction is a subprocess: two side by side
        p = c_mode(engine, cell)
        return cell, pex.check_devices(p, CELLS / f"{cell}.cdl", cell)
    with ThreadPoolExecutor(2) as ex:
        bad = {cell: why for cell, (ok, why) in ex.map(one, DCVS) if not ok}
    assert not bad, bad


@need_cells
@need_magic
def test_fault_device_check_changed_width(tmp_path):
    p = pex.extract(GDS, CELL, "magic", "C", **out(tmp_path, "ok"))
    cdl = tmp_path / "w.cdl"
    text = CDL.read_text()
    card = next(l for l in text.splitlines() if l.startswith("MN0 Y A "))   # a tree device on gate A
    w = re.search(r"w=([0-9.]+)n", card).group(1)
    wider = float(w) + 100                                                  # planted: 0.1 um wider
    cdl.write_text(text.replace(card, card.replace(f"w={w}n", f"w={wider:.2f}n")))
    ok, why = pex.check_devices(p, cdl, CELL)
    assert not ok
    assert any(f"gate A W={wider / 1000:g}u" in w_ and "extracted 0" in w_ for w_ in why), why


@need_cells
@need_magic
def test_fault_device_check_dropped_device(tmp_path):
    p = pex.extract(GDS, CELL, "magic", "C", **out(tmp_path, "ok"))
    cdl = tmp_path / "d.cdl"
    cdl.write_text("\n".join(l for l in CDL.read_text().splitlines() if not l.startswith("MN3 ")) + "\n")
    ok, why = pex.check_devices(p, cdl, CELL)
    assert not ok and "device count: CDL 5, extracted 6" in why


@need_cells
@need_magic
def test_folded_fingers_merge_and_a_missing_finger_is_caught(tmp_path, c_mode):
    """dcvs_maj3_x4's 4 um tree devices are folded into 2 um fingers by the layout engine: the
    fingers of one device are merged as LVS merges them; one finger dropped from the extracted
    netlist (planted) leaves half a device, named by its gate and W."""
    cell = "dcvs_maj3_x4"
    p = c_mode("magic", cell)
    cdl = CELLS / f"{cell}.cdl"
    ok, why = pex.check_devices(p, cdl, cell)
    assert ok, why
    lines = p.read_text().splitlines()
    finger = next(i for i, l in enumerate(lines) if l.startswith("X") and " A " in f" {l} " and "sg13_lv_nmos" in l
                  and l.split()[2] == "A")
    w = 2 * pex._num(re.search(r"\bw=(\S+)", lines[finger]).group(1)) * 1e6
    bad = tmp_path / "dropped_finger.spice"
    bad.write_text("\n".join(lines[:finger] + lines[finger + 1:]) + "\n")
    ok, why = pex.check_devices(bad, cdl, cell)
    assert not ok
    assert f"sg13_lv_nmos gate A W={w:g}u L=0.13u: CDL 1, extracted 0" in why, why


# ---------------------------------------------------------------- layout faults in copies of the GDS
def _gds_copy(tmp_path, edit):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(GDS))
    edit(ly, ly.cell(CELL))
    g = tmp_path / f"{CELL}.gds"
    ly.write(str(g))
    return g


def _texts(ly, cell, name):
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string == name:
                yield li, s


def _y_nmos_drain_contacts():
    """The Cont boxes tagged dcont:Y in the .rects file that lie in the nMOS half (below the NWell):
    a wide device has a column of them on one drain."""
    rects = (CELLS / f"{CELL}.rects").read_text().splitlines()
    nwell_y = min(int(l.split()[3]) for l in rects if l.startswith("R NWell "))
    hits = [tuple(int(x) for x in l.split()[2:6]) for l in rects
            if l.startswith("R Cont ") and l.endswith(" dcont:Y") and int(l.split()[5]) < nwell_y]
    assert hits and len({h[0] for h in hits}) == 1, hits   # one drain column of Y in the nMOS row
    return hits


@need_cells
@pytest.mark.parametrize("engine", ENGINES)
def test_fault_pin_label_removed(engine, tmp_path):
    def edit(ly, cell):
        hits = list(_texts(ly, cell, "Y"))
        assert hits
        for _, s in hits:
            s.delete()
    g = _gds_copy(tmp_path, edit)
    with pytest.raises(pex.PexError, match=r"CDL pin\(s\) Y have no extracted port"):
        pex.extract(g, CELL, engine, "C", cdl=CDL, **out(tmp_path, "f"))


@need_cells
@pytest.mark.parametrize("engine", ENGINES)
def test_fault_pin_label_moved(engine, tmp_path):
    """Y's label moved onto Y_N's Metal2 wire (beside Y_N's own label): Y's net loses its port."""
    import klayout.db as kdb

    def edit(ly, cell):
        (_, y), = list(_texts(ly, cell, "Y"))
        (_, yn), = list(_texts(ly, cell, "Y_N"))
        t = yn.text
        y.text = kdb.Text("Y", kdb.Trans(t.trans.disp.x, t.trans.disp.y + 100))
    g = _gds_copy(tmp_path, edit)
    with pytest.raises(pex.PexError, match=r"have no extracted port"):
        pex.extract(g, CELL, engine, "C", cdl=CDL, **out(tmp_path, "f"))


@need_cells
@need_ngspice
@pytest.mark.parametrize("engine", ENGINES)
def test_fault_output_contact_removed(engine, tmp_path):
    """Y's nMOS drain contacts removed: extraction still works and the devices still match the CDL,
    but the tree can no longer pull Y low, so the functional check fails on the vectors with Y = 0."""
    import klayout.db as kdb
    boxes = {kdb.Box(*b) for b in _y_nmos_drain_contacts()}

    def edit(ly, cell):
        li = ly.find_layer(6, 0)
        gone = [s for s in cell.shapes(li).each() if s.is_box() and s.box in boxes]
        assert len(gone) == len(boxes)
        for g_ in gone:
            g_.delete()
    g = _gds_copy(tmp_path, edit)
    p = pex.extract(g, CELL, engine, "C", cdl=CDL, **out(tmp_path, "f"))
    ok, rows = pex.functional(p, CELL, "typ", run_dir=tmp_path / "func")
    assert not ok
    failed = [r for r in rows if not r.ok]
    assert failed and all(r.want is False for r in failed), [(r.vector, r.want, r.q, r.qb) for r in failed]


@need_cells
def test_missing_kpex_is_said_not_silent(monkeypatch, tmp_path):
    """Without the kpex venv the kpex path raises PexUnavailable naming the set-up step (make pex
    then fails those rows as 'missing' and exits 1)."""
    monkeypatch.setattr(pex, "KPEX", tmp_path / "no-such-venv" / "bin" / "kpex")
    ok, why = pex.kpex_available()
    assert not ok and "make kpex-setup" in why
    with pytest.raises(pex.PexUnavailable, match="make kpex-setup"):
        pex.extract(GDS, CELL, "kpex", "C", **out(tmp_path, "k"))
    sys.path.insert(0, str(REPO / "extraction"))
    import run_all
    r = run_all.one(str(GDS), CELL, "kpex", "C", False)   # make pex's row: a failure, not a skip
    assert r["status"] == "missing" and "make kpex-setup" in r["why"], r


@need_cells
@pytest.mark.parametrize("engine", ENGINES)
def test_fault_device_check_gate_lengthened(engine, tmp_path):
    """Layout-side fault for the device check: the gate stripes of input A (the GatPoly under each of
    A's gate contacts, across the nMOS Activ: one per finger of the folded device) widened from 0.13
    to 0.20 um in a copy of the GDS. The extraction still runs; the device check (fingers merged by
    total W, as LVS does) must report gate A with L=0.2u against the CDL's 0.13u."""
    import klayout.db as kdb
    rects = (CELLS / f"{CELL}.rects").read_text().splitlines()
    gcs = [tuple(int(x) for x in l.split()[2:6]) for l in rects if l.startswith("R Cont ") and l.endswith(" gcont:A")]
    assert gcs
    stripes = [tuple(int(x) for x in l.split()[2:6]) for l in rects if l.startswith("R GatPoly ")]
    boxes = set()
    for gc in gcs:
        cx = (gc[0] + gc[2]) // 2
        # the stripe that reaches up or down to the contact (not the other nMOS row's at the same x)
        stripe = {r for r in stripes if r[2] - r[0] == 130 and r[0] < cx < r[2] and r[1] < gc[1] and r[3] >= gc[1] - 200}
        assert len(stripe) == 1, stripe   # (the .rects may list a stripe twice)
        boxes.add(kdb.Box(*stripe.pop()))

    def edit(ly, cell):
        li = ly.find_layer(5, 0)
        for box in boxes:
            hit = [s for s in cell.shapes(li).each() if s.is_box() and s.box == box]
            assert hit
            for s in hit:
                s.box = kdb.Box(box.left, box.bottom, box.right + 70, box.top)
    g = _gds_copy(tmp_path, edit)
    p = pex.extract(g, CELL, engine, "C", cdl=CDL, **out(tmp_path, "f"))
    ok, why = pex.check_devices(p, CDL, CELL)
    assert not ok
    wn = [l.split()[1] for l in (REPO / "cells" / f"{CELL}.cell").read_text().splitlines() if l.startswith("wn ")][0]
    assert any(f"gate A W={float(wn):g}u L=0.2u: CDL 0, extracted 1" in w for w in why), why
