"""Characterisation benches: parser, a known analytic result, DCVS functional checks at both
corners, and planted faults that each check must catch (tests/cases/char_*)."""
import math
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from characterisation import benches, cells, spice  # noqa: E402
from characterisation.pool import run_all  # noqa: E402
from characterisation.sizing import load_sizes  # noqa: E402
from demonstrators import chains  # noqa: E402

CASES = REPO / "tests" / "cases"
need_ngspice = pytest.mark.requires(shutil.which("ngspice") is None or not spice.SPICEINIT.exists(),
                                  reason="ngspice or the kit is missing")


def rd(*p):
    return spice.run_dir_for("test", *p)


# ---------------------------------------------------------------- parser
def test_parse_known_inverter_log():
    """A stored ngspice log of the kit inverter at FO4: values parsed exactly, a failed .meas is None."""
    log = (CASES / "char_inverter_ngspice.log").read_text()
    m = spice.parse_meas(log, ["tphl", "tplh", "never"])
    assert m["tphl"] == pytest.approx(3.919561e-11, rel=1e-9)
    assert m["tplh"] == pytest.approx(4.707235e-11, rel=1e-9)
    assert m["never"] is None


def test_parse_planted_fault_truncated_log():
    """Planted fault: the measurement lines cut out of the log -> every value is None, not 0."""
    log = (CASES / "char_inverter_ngspice.log").read_text()
    cut = "\n".join(l for l in log.splitlines() if not l.startswith(("tphl", "tplh")))
    m = spice.parse_meas(cut, ["tphl", "tplh"])
    assert m == {"tphl": None, "tplh": None}


def test_meas_names_from_deck():
    deck = ".meas tran d1 trig v(a) val=0.6 rise=1 targ v(b) val=0.6 fall=1\n.MEASURE TRAN P avg i(v1)\n"
    assert spice.meas_names(deck) == ["d1", "p"]


def test_corners_are_data():
    assert spice.CORNERS["typ"] == spice.Corner("typ", "mos_tt", 27.0, 1.2)
    assert spice.CORNERS["slow"] == spice.Corner("slow", "mos_ss", 125.0, 1.08)


def test_pin_mapping_refuses_missing_net():
    m = cells.dcvs_schematic("dcvs_nand2", 0.74, 0.3)
    with pytest.raises(KeyError):
        m.instance("x", {"A": "a", "A_N": "an", "Q": "q", "QB": "qb", "VDD": "vdd", "VSS": "0"})


def test_fingers_respect_slice():
    assert cells.WN_FINGER_MAX == pytest.approx(2.33)
    assert cells.WP_FINGER_MAX == pytest.approx(1.55)
    assert cells.fingers(1.55, cells.WP_FINGER_MAX) == 1 and cells.fingers(1.56, cells.WP_FINGER_MAX) == 2
    for c, e in load_sizes()["cells"].items():
        for s in ("x1", "x2"):
            assert e[s]["wn"] >= cells.W_MIN and e[s]["wp"] >= cells.W_MIN, (c, s)


# ---------------------------------------------------------------- live benches
@need_ngspice
def test_bench_known_rc_delay():
    """Known result: a 1 kOhm / 1 pF RC step crosses half the supply at RC ln 2 = 693.1 ps."""
    deck = (spice.header(spice.CORNERS["typ"], "rc") + "V1 a 0 pwl(0 0 1p 1.2)\nR1 a b 1k\nC1 b 0 1p\n"
            ".tran 1p 3n\n.meas tran d trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1\n")
    r = spice.run(deck, rd("rc"))
    assert r.ok
    assert r["d"] == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.01)


@need_ngspice
def test_bench_kit_inverter_live():
    """The deck that made the stored log still runs and gives what the log holds."""
    c = spice.CORNERS["typ"]
    deck = (spice.header(c, "inv") + f'.include "{spice.STDCELL_SPICE}"\nVdd vdd 0 1.2\n'
            "Va a 0 pulse(0 1.2 100p 30p 30p 970p 2n)\nX1 y a vdd 0 sg13g2_inv_1\n"
            + "".join(f"X{k} z{k} y vdd 0 sg13g2_inv_1\n" for k in range(2, 6))
            + ".tran 5p 2.2n\n.meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"
            ".meas tran never trig v(a) val=0.6 rise=1 targ v(y) val=5 rise=1\n")
    r = spice.run(deck, rd("inv"))
    assert r.rc == 0 and not r.ok          # 'never' cannot be measured
    assert r["never"] is None
    assert r["tphl"] == pytest.approx(3.919561e-11, rel=0.02)


SIZES = [(c, s) for c in cells.DCVS for s in ("x1", "x2")]
JOBS = 2   # make test runs on 2 cores


def _func_case(t):
    cell, wn, wp, drop, corner, tag = t
    ok, rows = benches.functional(cells.dcvs_schematic(cell, wn, wp, drop=drop), spice.CORNERS[corner],
                                  rd("func", corner, cell, tag))
    return ok, len(rows), [(r.vector, r.want, r.q, r.qb) for r in rows if not r.ok]


@need_ngspice
def test_dcvs_functional_full_swing():
    """Every DCVS schematic at its chosen x1 and x2 sizes, both corners, every input vector (each
    after one of the opposite output): Q = f, QB = not f, within 10 % of the rails."""
    sizes = load_sizes()["cells"]
    tasks = [(c, sizes[c][s]["wn"], sizes[c][s]["wp"], None, k, s)
             for c, s in SIZES for k in spice.CORNERS]
    out = run_all(_func_case, tasks, JOBS, "test functional")
    for t, (ok, n, bad) in zip(tasks, out):
        assert ok, (t, bad)
        assert n == 2 * 2 ** len(cells.DCVS[t[0]].inputs)


@need_ngspice
def test_planted_fault_tree_device_removed():
    """Planted fault: each tree device of each cell removed in turn -> the functional check fails."""
    sizes = load_sizes()["cells"]
    tasks = [(c, sizes[c]["x1"]["wn"], sizes[c]["x1"]["wp"], d, "typ", f"drop{d}")
             for c in cells.DCVS for d in range(len(cells.DCVS[c].tree))]
    out = run_all(_func_case, tasks, JOBS, "test faults")
    passed = [(t[0], f"MN{t[3]}") for t, (ok, _, _) in zip(tasks, out) if ok]
    assert not passed, f"removed device not caught: {passed}"


@need_ngspice
def test_planted_fault_latch_too_strong():
    """Planted fault: a latch 16 times the tree width -> the tree cannot flip it; check fails."""
    ok, rows = benches.functional(cells.dcvs_schematic("dcvs_nand2", 0.5, 8.0), spice.CORNERS["typ"],
                                  rd("fault", "strong_latch"))
    assert not ok
    # it fails because the latch holds its state, not because the simulation did not run
    assert rows and all(r.q is not None and r.qb is not None for r in rows)
    assert any(not r.ok for r in rows) and any(r.ok for r in rows), [(r.vector, r.want, r.q) for r in rows]


@need_ngspice
def test_fo4_bench_good_and_broken():
    e = load_sizes()["cells"]["dcvs_nand2"]["x1"]
    good = benches.dcvs_fo4(cells.dcvs_schematic("dcvs_nand2", e["wn"], e["wp"]), spice.CORNERS["typ"],
                            rd("fo4", "good"))
    assert good.ok and 0 < good.avg < benches.PERIOD / 2 and good.power > 0
    bad = benches.dcvs_fo4(cells.dcvs_schematic("dcvs_nand2", e["wn"], e["wp"], drop=0),
                           spice.CORNERS["typ"], rd("fo4", "bad"))
    assert not bad.ok


@need_ngspice
@pytest.mark.parametrize("style", ["static", "dcvs"])
def test_chain_good_and_broken_stage(style):
    """A good ten-stage chain gives a delay and full levels; with stage 5 broken it gives none."""
    e = load_sizes()["cells"]["dcvs_nand2"]["x1"]
    c = spice.CORNERS["typ"]
    if style == "static":
        good_m = chains.kit_nand()
        # planted fault: stage 5 is a kit NOR2 (same pins Y A B), whose output B=1 holds low
        bad_m = cells.GateModel("sg13g2_nor2_1", ["Y", "A", "B", "VDD", "VSS"],
                                include=spice.STDCELL_SPICE, note="kit nor2 (planted fault)")
    else:
        good_m = cells.dcvs_schematic("dcvs_nand2", e["wn"], e["wp"])
        bad_m = cells.dcvs_schematic("dcvs_nand2", e["wn"], e["wp"], drop=0, tag="_broken")
    good = chains.measure([good_m] * 10, c, style, rd("chain", style, "good"))
    assert good.ok and good.td > 0 and good.p_static > 0
    models = [good_m] * 10
    models[4] = bad_m
    bad = chains.measure(models, c, style, rd("chain", style, "bad"))
    assert not bad.ok and bad.td is None


@need_ngspice
def test_chain_netlist_source_is_pluggable():
    """A dcvs_nand2 from a file with its own pin order (as an extracted netlist would come) gives
    the same chain as the schematic; a wrong pin order given for it breaks the chain."""
    e = load_sizes()["cells"]["dcvs_nand2"]["x1"]
    c = spice.CORNERS["typ"]
    sch = cells.dcvs_schematic("dcvs_nand2", e["wn"], e["wp"])
    order = ["VSS", "QB", "Q", "B_N", "B", "A_N", "A", "VDD"]
    text = sch.text.replace(".subckt dcvs_nand2 " + " ".join(sch.pins), ".subckt ext_nand2 " + " ".join(order))
    f = rd("plug") / "ext_nand2.spice"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(text)
    ref = chains.measure([sch] * 10, c, "dcvs", rd("plug", "sch"))
    ext = chains.measure([cells.dcvs_extracted("dcvs_nand2", f, "ext_nand2", order)] * 10, c, "dcvs",
                         rd("plug", "ext"))
    assert ref.ok and ext.ok and ext.td == pytest.approx(ref.td, rel=1e-3)
    swapped = order[:]
    swapped[1], swapped[2] = swapped[2], swapped[1]     # planted fault: Q and QB swapped
    bad = chains.measure([cells.dcvs_extracted("dcvs_nand2", f, "ext_nand2", swapped)] * 10, c, "dcvs",
                         rd("plug", "bad"))
    assert not bad.ok
