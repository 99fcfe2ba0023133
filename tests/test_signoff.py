"""Proof of the sign-off harness (issue 2).

Kit cells are extracted into build/test_signoff (never into the repository) with their CDL
subckts. Clean cells must pass all four checks; planted faults in copies made by code must fail,
and each test asserts the reason (rule name or mismatch), not only the verdict.

All tool runs are started once, side by side in a pool of 2 threads (each run is one
subprocess with --mp=1), by the session fixture `runs`; the tests read the results.
"""
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import common as so  # noqa: E402
from signoff import drc_batch  # noqa: E402
from signoff import faults  # noqa: E402
from tech import tech  # noqa: E402

OUT = ROOT / "build" / "test_signoff"
CELLS = ["sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_dfrbp_1"]
NAND = "sg13g2_nand2_1"
POOL = int(os.environ.get("SIGNOFF_TEST_JOBS", "2"))

pytestmark = pytest.mark.requires(not so.KIT.is_dir(), reason=f"kit not found at {so.KIT}")


@pytest.fixture(scope="session")
def cases():
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    c = {"cells": {n: faults.extract_kit_cell(n, OUT) for n in CELLS}}
    gds, cdl = c["cells"][NAND]
    c["m1"] = faults.m1_spacing_cut(gds, NAND, OUT / "fault_m1b.gds")
    c["cont"] = faults.remove_only_contact(gds, NAND, OUT / "fault_contact.gds", "A")
    c["gate"] = faults.cut_gate(gds, NAND, OUT / "fault_gatecut.gds", "B")
    c["w"] = faults.change_w(cdl, NAND, OUT / "fault_w.cdl", "MN0", "1.00u")
    # hierarchy: a 2x2 abutted, row-mirrored array of the kit cell, and a copy with a top-level
    # Metal1 box closer than M1.b to the rail of an instance
    c["array"] = faults.abutted_array(gds, NAND, OUT / "array.gds")
    c["array_m1"] = faults.m1_spacing_cut(OUT / "array.gds", c["array"], OUT / "fault_array_m1b.gds")
    return c


@pytest.fixture(scope="session")
def runs(cases):
    """Every tool run of this file, submitted at once to a pool of POOL threads."""
    gds = {n: g for n, (g, _) in cases["cells"].items()}
    cdl = {n: c for n, (_, c) in cases["cells"].items()}
    jobs = {}
    # the kit DRC of the clean cells and of both arrays: one run_drc.py run (signoff/drc_batch.py),
    # each marker handed back to its own cell; the M1.b cut of the nand2 alone, through so.drc
    batch = [(gds[n], n, ("drc", n)) for n in CELLS] + \
        [(OUT / "array.gds", cases["array"], ("drc", "array")),
         (OUT / "fault_array_m1b.gds", cases["array"], ("drc", "array_m1"))]
    jobs[("drc", "batch")] = (drc_batch.drc_many, batch, OUT / "drc_batch")
    for n in CELLS:
        jobs[("lvs", n)] = (so.lvs, gds[n], n, cdl[n])
        jobs[("magic_drc", n)] = (so.magic_drc, gds[n], n)
        jobs[("magic_lvs", n)] = (so.magic_lvs, gds[n], n, cdl[n])
    jobs[("drc", "m1")] = (so.drc, OUT / "fault_m1b.gds", NAND)
    jobs[("magic_drc", "m1")] = (so.magic_drc, OUT / "fault_m1b.gds", NAND)
    for tag, g in (("array", OUT / "array.gds"), ("array_m1", OUT / "fault_array_m1b.gds")):
        jobs[("magic_drc", tag)] = (so.magic_drc, g, cases["array"])
    for tool, fn in (("lvs", so.lvs), ("magic_lvs", so.magic_lvs)):
        jobs[(tool, "cont")] = (fn, OUT / "fault_contact.gds", NAND, cdl[NAND])
        jobs[(tool, "gate")] = (fn, OUT / "fault_gatecut.gds", NAND, cdl[NAND])
        jobs[(tool, "w")] = (fn, gds[NAND], NAND, OUT / "fault_w.cdl")
    # longest first (KLayout DRC), so the pool stays busy
    order = sorted(jobs, key=lambda k: k[0] != "drc")
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=POOL) as ex:
        futs = {k: ex.submit(jobs[k][0], *jobs[k][1:]) for k in order}
        res = {k: f.result() for k, f in futs.items()}
    res.update(res.pop(("drc", "batch")))
    print(f"\n[signoff tests] {len(res)} tool runs in {time.time() - t0:.1f} s on {POOL} workers")
    for k in sorted(res):
        print(f"  {k[0]:9s} {k[1]:16s} {res[k].seconds:5.1f} s  {res[k].line().splitlines()[0]}")
    return res


# ---- clean kit cells pass -----------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_klayout_drc_clean_kit_cell(runs, cell):
    r = runs[("drc", cell)]
    assert r.passed and r.count == 0 and r.details == {}, r.line()
    assert "DRC PASS" in r.line()


@pytest.mark.parametrize("cell", CELLS)
def test_klayout_lvs_kit_cell_matches(runs, cell):
    r = runs[("lvs", cell)]
    assert r.passed and r.reason == "netlists match", r.reason


@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc_clean_kit_cell(runs, cell):
    r = runs[("magic_drc", cell)]
    assert r.passed and r.count == 0, r.line()


@pytest.mark.parametrize("cell", CELLS)
def test_magic_netgen_kit_cell_matches(runs, cell):
    r = runs[("magic_lvs", cell)]
    assert r.passed, r.reason
    assert (r.run_dir / "netgen.out").read_text().count("Circuits match uniquely") >= 1


@pytest.mark.parametrize("tool", ["drc", "magic_drc"])
def test_abutted_array_is_clean_and_a_cross_hierarchy_m1b_cut_fails(runs, tool):
    clean, bad = runs[(tool, "array")], runs[(tool, "array_m1")]
    assert clean.passed and clean.count == 0, clean.line()
    assert not bad.passed and any("M1.b" in k for k in bad.details), bad.line()


# ---- planted faults fail, for the right reason ---------------------------------------------

def test_m1_spacing_cut_fails_klayout_drc_on_m1b(runs, cases):
    assert cases["m1"]["gap_um"] < tech.rule("M1.b")
    r = runs[("drc", "m1")]
    assert not r.passed and r.count >= 1
    assert "M1.b" in r.details, r.details
    assert "DRC FAIL" in r.line() and "M1.b" in r.line()


def test_m1_spacing_cut_fails_magic_drc_on_m1b(runs):
    r = runs[("magic_drc", "m1")]
    assert not r.passed and r.count >= 1
    assert any("(M1.b)" in k for k in r.details), r.details


def test_removed_only_contact_fails_klayout_lvs(runs, cases):
    assert cases["cont"]["node"] == "A"
    r = runs[("lvs", "cont")]
    assert not r.passed
    assert any("pin A" in m for m in r.details["mismatches"]), r.reason


def test_removed_only_contact_fails_netgen(runs):
    r = runs[("magic_lvs", "cont")]
    assert not r.passed
    assert "pin matching failed" in r.reason or "do not match" in r.reason, r.reason


def test_gate_cut_fails_klayout_lvs(runs):
    r = runs[("lvs", "gate")]
    assert not r.passed
    ms = r.details["mismatches"]
    assert any(m.strip().startswith("net layout B") and "Mismatch" in m for m in ms), r.reason
    assert any(m.strip().startswith("device") for m in ms), r.reason


def test_gate_cut_fails_netgen(runs):
    r = runs[("magic_lvs", "gate")]
    assert not r.passed and "Netlists do not match" in r.reason, r.reason


def test_changed_w_fails_klayout_lvs_naming_the_device(runs):
    r = runs[("lvs", "w")]
    assert not r.passed
    dev = [m for m in r.details["mismatches"] if "parameters differ" in m]
    assert dev and "N0" in dev[0] and "W=1" in dev[0] and "W=0.74" in dev[0], r.reason


def test_changed_w_fails_netgen_on_property_error(runs):
    r = runs[("magic_lvs", "w")]
    assert not r.passed and "property errors were found" in r.reason, r.reason
    assert any("MN0" in m and "w=1e-6" in m for m in r.details["mismatches"]), r.reason


# ---- planted-fault helpers refuse to plant nothing ----------------------------------------

def test_only_contact_helper_refuses_a_node_with_two_contacts(cases):
    gds, _ = cases["cells"][NAND]
    with pytest.raises(faults.FaultError, match="Metal1 label"):
        faults.remove_only_contact(gds, NAND, OUT / "never.gds", "NOPE")
    with pytest.raises(faults.FaultError, match="poly contacts"):  # Y is a drain node: no poly contact
        faults.remove_only_contact(gds, NAND, OUT / "never.gds", "Y")


def test_spacing_helper_refuses_a_legal_gap(cases):
    gds, _ = cases["cells"][NAND]
    with pytest.raises(faults.FaultError, match="not below M1.b"):
        faults.m1_spacing_cut(gds, NAND, OUT / "never.gds", gap_um=tech.rule("M1.b"))


# ---- readers, converters and the CLI -------------------------------------------------------

def test_cdl_to_spice_makes_x_calls():
    cdl = (".SUBCKT c A B VDD VSS\n*.PININFO A:I B:O VDD:B VSS:B\n"
           "MN0 B A VSS VSS sg13_lv_nmos m=1 w=420.00n\n+ l=130.00n ng=1\n"
           "XI0 A B VDD VSS / inv $PINS x=1\nR0 A B $[rppd] w=1u l=2u\n.ENDS\n")
    sp = so.cdl_to_spice(cdl)
    assert "XMN0 B A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n" in sp
    assert "ng=" not in sp and "PININFO" not in sp
    assert "XI0 A B VDD VSS inv x=1" in sp
    assert "XR0 A B rppd w=1u l=2u" in sp


def test_netgen_reader_needs_both_match_and_no_property_errors(tmp_path):
    good = tmp_path / "g.out"
    good.write_text("Final result: Circuits match uniquely.\n")
    assert so.read_netgen(good)[0]
    bad = tmp_path / "b.out"
    bad.write_text("Final result: Circuits match uniquely.\nProperty errors were found.\n")
    ok, why = so.read_netgen(bad)
    assert not ok and why == ["property errors were found"]
    none = tmp_path / "n.out"
    none.write_text("Final result: Netlists do not match.\n")
    assert not so.read_netgen(none)[0]


def test_lyrdb_count_is_the_item_count(runs):
    r = runs[("drc", "m1")]
    db = next(r.run_dir.glob("*_full.lyrdb"))
    counts, total = so.read_lyrdb(db)
    assert total == db.read_text().count("<item>") == r.count >= 1


def _cli(script, *args):
    p = subprocess.run([sys.executable, str(ROOT / "signoff" / script), *map(str, args)],
                       capture_output=True, text=True, timeout=600)
    return p.returncode, p.stdout + p.stderr


def test_cli_bad_input_names_file_and_cell(cases):
    gds, cdl = cases["cells"][NAND]
    rc, out = _cli("drc.py", "--gds", OUT / "missing.gds", "--cell", NAND)
    assert rc == 2 and "missing.gds" in out and NAND in out and "not found" in out
    rc, out = _cli("lvs.py", "--gds", gds, "--cell", "no_such_cell", "--netlist", cdl)
    assert rc == 2 and str(gds.name) in out and "no_such_cell" in out
    rc, out = _cli("magic_lvs.py", "--gds", gds, "--cell", NAND, "--netlist", OUT / "fault_m1b.gds")
    assert rc == 2 and "fault_m1b.gds" in out and NAND in out and "SUBCKT" in out


def test_cli_all_reports_pass_and_fail_with_progress(cases):
    d = OUT / "all"
    d.mkdir(exist_ok=True)
    gds, cdl = cases["cells"][NAND]
    shutil.copy(gds, d / f"{NAND}.gds")
    shutil.copy(cdl, d / f"{NAND}.cdl")
    # a second cell whose reference has one W changed: must FAIL
    g2, c2 = cases["cells"]["sg13g2_inv_1"]
    shutil.copy(g2, d / "sg13g2_inv_1.gds")
    (d / "sg13g2_inv_1.cdl").write_text(c2.read_text().replace("w=740.00n", "w=700.00n", 1))
    assert (d / "sg13g2_inv_1.cdl").read_text() != c2.read_text()
    rc, out = _cli("magic_lvs.py", "--all", d, "-j", "2")
    assert rc == 1, out
    assert "of 2" in out and f"MAGIC-LVS PASS {NAND}" in out and "MAGIC-LVS FAIL sg13g2_inv_1" in out
    assert "1 of 2 PASS" in out
    rc, out = _cli("magic_drc.py", "--all", d, "-j", "2")
    assert rc == 0 and "2 of 2 PASS" in out, out


def test_a_crashed_tool_never_passes(cases, monkeypatch):
    gds, cdl = cases["cells"][NAND]
    monkeypatch.setattr(so, "KIT_PY", "/bin/false")
    monkeypatch.setattr(so, "MAGIC", "/bin/false")
    for r in (so.drc(gds, NAND), so.lvs(gds, NAND, cdl), so.magic_drc(gds, NAND), so.magic_lvs(gds, NAND, cdl)):
        assert not r.passed and r.reason.startswith("tool error"), r.line()


_PATH0 = os.environ["PATH"]


def _klayout_that_dies_on(deck, tmp_path, times):
    """A `klayout` first on PATH that dies (exit 139, as a crash) on a deck matching `deck` the
    first `times` calls and runs the real one otherwise."""
    real = shutil.which("klayout", path=_PATH0)
    b = tmp_path / "bin"
    b.mkdir()
    (b / "klayout").write_text(
        "#!/bin/sh\n"
        f"n=$(cat {tmp_path}/deaths 2>/dev/null || echo 0)\n"
        f'case "$*" in *{deck}*) if [ "$n" -lt {times} ]; then echo $((n+1)) > {tmp_path}/deaths; '
        "echo 'Segmentation fault' >&2; exit 139; fi;; esac\n"
        f'exec {real} "$@"\n')
    (b / "klayout").chmod(0o755)
    return f"{b}:{_PATH0}"


def test_drc_deck_crash_is_a_tool_error_and_a_single_crash_is_rerun(cases, monkeypatch, tmp_path):
    """An earlier CI failure: the maximal deck's KLayout died, run_drc.py exit 1, only the
    main report left. Every deck dying every time -> tool error naming the crash, never PASS (no
    real deck runs: cheap); the maximal deck dying once, after a real main deck -> rerun, PASS
    with the crash stated."""
    gds, _ = cases["cells"][NAND]
    (tmp_path / "always").mkdir()
    monkeypatch.setenv("PATH", _klayout_that_dies_on(".drc", tmp_path / "always", 99))
    r = so.drc(gds, NAND, tmp_path / "always" / "drc")
    assert not r.passed and r.reason.startswith("tool error") and "rerun" in r.reason, r.line()
    assert "reports none" in r.reason and "first run crashed" in r.reason, r.reason
    (tmp_path / "once").mkdir()
    monkeypatch.setenv("PATH", _klayout_that_dies_on("sg13g2_maximal", tmp_path / "once", 1))
    r = so.drc(gds, NAND, tmp_path / "once" / "drc")
    assert r.passed and "first run crashed" in r.reason, r.line()
    assert (tmp_path / "once" / "drc" / "crash_1.txt").exists()
