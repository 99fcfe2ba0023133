"""The one list of figures not yet met (reports/targets.json -> reports/unmet.md, signoff/targets.py).

The committed list is true both ways: every figure that misses its target is listed, and no listed
figure is met. Planted faults, each caught for its named reason: a miss taken off the list, a met
figure put on it, a report whose number moves past the target, a stale unmet.md, a source that names
a column that is not there; `make release` refuses while the list has a row.
"""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import targets as t  # noqa: E402


def _figs():
    return t.load(t.TARGETS)


def _copy_root(tmp_path):
    """A copy of what the sources read (reports/, cells/, README.md), to damage."""
    for d in ("reports", "cells"):
        shutil.copytree(ROOT / d, tmp_path / d)
    shutil.copy(ROOT / "README.md", tmp_path / "README.md")
    return tmp_path


def _by_id(figs, fid):
    (f,) = [f for f in figs if f["id"] == fid]
    return f


def test_committed_list_is_true_both_ways_and_rendered():
    figs = _figs()
    assert t.problems(figs) == []
    assert t.UNMET_MD.read_text() == t.render(figs), "reports/unmet.md is stale: run make report"
    listed = [f["id"] for f in figs if f["unmet"]]
    assert listed and all(f"| {i} |" in t.UNMET_MD.read_text() for i in listed)


def test_every_figure_is_measured_from_a_source_not_a_copy():
    """Measured values are read from a report, a cell file or the kit, never written into the list."""
    for f in _figs():
        assert isinstance(f["measured"], dict), f["id"]
        assert (ROOT / f["report"]).is_file() or f["unmet"], f"{f['id']}: report {f['report']} missing but not listed"


def test_fault_a_miss_taken_off_the_list():
    figs = _figs()
    _by_id(figs, "area.dcvs_nand2_x1")["unmet"] = False
    (p,) = t.problems(figs)
    assert p.startswith("figure area.dcvs_nand2_x1: misses its target") and "21.77 <= 12.7" in p and "not listed" in p


def test_fault_a_met_figure_put_on_the_list():
    figs = _figs()
    f = _by_id(figs, "drive.dcvs_nand2_x2")
    assert not f["unmet"]
    f["unmet"] = True
    (p,) = t.problems(figs)
    assert p.startswith("figure drive.dcvs_nand2_x2: is listed as unmet but is met") and ">= 2" in p


def test_fault_report_number_moves_past_the_target(tmp_path):
    """The layout report shows dcvs_nand2_x1 at 12.00 um2: the listed area figure is then met, and the
    list is untrue until the row comes off."""
    root = _copy_root(tmp_path)
    md = root / "reports/layout.md"
    txt = md.read_text()
    row = next(l for l in txt.splitlines() if l.startswith("| dcvs_nand2_x1 |"))
    new = row.replace("| 21.77 |", "| 12.00 |", 1)
    assert new != row
    md.write_text(txt.replace(row, new))
    (p,) = t.problems(_figs(), root)
    assert p.startswith("figure area.dcvs_nand2_x1: is listed as unmet but is met") and "12 <= 12.7" in p


def test_fault_a_file_that_appears_is_measured(tmp_path):
    """A report a figure reads is missing: the figure is 'not measured' and rightly listed; once the file
    appears its source must be read (here a kit register report without its table is an error)."""
    root = _copy_root(tmp_path)
    kit = root / "reports/scanreg_kit_extracted.md"
    kit.unlink()
    # the committed figures are met; with the kit report gone they are not measured and must be listed
    probs = t.problems(_figs(), root)
    assert any(p.startswith("figure scanreg.fmax.typ:") and "reports/scanreg_kit_extracted.md missing" in p
               and "is not listed" in p for p in probs), probs
    figs = _figs()
    for fid in ("scanreg.fmax.typ", "scanreg.fmax.slow"):
        _by_id(figs, fid)["unmet"] = True
    assert t.problems(figs, root) == []                        # control: waiting, rightly listed
    kit.write_text("# kit register, extracted\n")
    with pytest.raises(t.TargetError, match=r"figure scanreg.fmax.typ: reports/scanreg_kit_extracted.md: no table with "
                                            r"column 'max shift frequency \(GHz\)' and a row"):
        t.problems(figs, root)


def test_fault_until_holds_a_figure_back(tmp_path):
    """'until': a source whose own file exists is still 'not measured' while the file it waits for is
    missing; when that file appears the figure is judged (here met, so the listed figure is untrue)."""
    fig = {"id": "probe.until", "issue": 14, "description": "probe", "unit": "um2", "compare": "<=", "target": 100,
           "report": "reports/layout.md", "unmet": True,
           "measured": {"table": "reports/layout.md", "row": {"cell": "dcvs_nand2_x1"}, "column": "area um2",
                        "until": "reports/probe_until.md"}}
    root = _copy_root(tmp_path)
    assert t.problems(_figs() + [fig], root) == []            # control: held back, rightly listed
    (root / "reports/probe_until.md").write_text("# probe\n")
    (p,) = t.problems(_figs() + [fig], root)
    assert p.startswith("figure probe.until: is listed as unmet but is met"), p


def test_fault_stale_unmet_md(tmp_path):
    md = tmp_path / "unmet.md"
    md.write_text(t.UNMET_MD.read_text().replace("21.77", "20.00"))
    r = subprocess.run([sys.executable, "-m", "signoff.targets", "--check", "--unmet-md", str(md)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "is not the rendering of" in r.stdout and "make report" in r.stdout, r.stdout


def test_fault_source_names_a_missing_column(tmp_path):
    figs = _figs()
    _by_id(figs, "area.dcvs_xor2_x1")["measured"]["column"] = "area (um2)"
    with pytest.raises(t.TargetError, match=r"figure area.dcvs_xor2_x1: reports/layout.md: no table with column "
                                            r"'area \(um2\)'"):
        t.problems(figs)


def test_fault_bad_targets_file_names_file_and_figure(tmp_path):
    figs = json.loads(t.TARGETS.read_text())
    figs["figures"][1]["compare"] = "=<"
    p = tmp_path / "targets.json"
    p.write_text(json.dumps(figs))
    with pytest.raises(t.TargetError, match=r"targets.json: figure 2 \(area.dcvs_xor2_x1\): compare '=<'"):
        t.load(p)


def test_release_refuses_while_the_list_has_a_row():
    r = subprocess.run(["make", "-s", "release"], cwd=ROOT, capture_output=True, text=True)
    n = sum(f["unmet"] for f in _figs())
    assert r.returncode != 0, r.stdout
    assert f"[release] REFUSED: {n} figure(s) not yet met" in r.stdout
    assert "area.dcvs_nand2_x1" in r.stdout and "21.77 um2" in r.stdout   # the list itself is printed


def test_release_goes_ahead_on_an_empty_list(tmp_path):
    """Control: with only met figures the same command exits 0 (so the refusal above is the list's)."""
    figs = json.loads(t.TARGETS.read_text())
    figs["figures"] = [f for f in figs["figures"] if not f["unmet"]]
    assert figs["figures"]
    p = tmp_path / "targets.json"
    p.write_text(json.dumps(figs))
    r = subprocess.run([sys.executable, "-m", "signoff.targets", "--release", "--targets", str(p)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0 and "a release may be cut" in r.stdout, r.stdout




def test_fault_a_missing_row_appears(tmp_path):
    """A figure that waits for a row (has_row): while the row is missing the figure is rightly listed; a
    planted row makes it met, and the list is untrue until it comes off."""
    fig = {"id": "probe.dsl_row", "issue": 14, "description": "a DSL row in the extracted chain table",
           "unit": "rows", "compare": "==", "target": 1, "report": "reports/chains_extracted.md", "unmet": True,
           "measured": {"has_row": {"table": "reports/chains_extracted.md", "row": {"corner": "typ", "style": "dsl"}}}}
    root = _copy_root(tmp_path)
    assert t.problems(_figs() + [fig], root) == []          # control: row missing, figure listed
    md = root / "reports/chains_extracted.md"
    txt = md.read_text()
    row = next(l for l in txt.splitlines() if l.startswith("| typ | dcvs |"))
    md.write_text(txt.replace(row, row + "\n" + row.replace("| typ | dcvs |", "| typ | dsl |", 1), 1))
    (p,) = t.problems(_figs() + [fig], root)
    assert p.startswith("figure probe.dsl_row: is listed as unmet but is met"), p
