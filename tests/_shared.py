"""Machinery shared by test files (not a test file itself).

`make test` runs `make all` first, which builds build/cells (`make cells`) and build/fflib
(`make ff-cells`); test files read those instead of building the same cells again into a temporary
folder (measured: the cells build takes 1-1.5 min, the flip-flops 1-2.5 min, on 2 busy cores).
"""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "cells"
FFLIB = ROOT / "build" / "fflib"


def prebuilt(folder, files, make_target):
    """folder, once every one of files is in it; otherwise the test fails naming what to run."""
    folder = Path(folder)
    missing = [f for f in files if not (folder / f).is_file()]
    if missing:
        pytest.fail(f"{folder.relative_to(ROOT)} lacks {' '.join(missing[:4])}: run `make {make_target}`", pytrace=False)
    return folder


def signoff(out):
    """layout/signoff_cells.py on every target of out (kit DRC in one batch, Magic DRC, kit LVS):
    the {target: result} of out/signoff.json, written afresh by this run."""
    sj = Path(out) / "signoff.json"
    sj.unlink(missing_ok=True)
    r = subprocess.run([sys.executable, str(ROOT / "layout/signoff_cells.py"), "--out", str(out), "--jobs", "2"],
                       capture_output=True, text=True)
    print(r.stdout)
    assert sj.is_file(), f"signoff_cells.py wrote no {sj}: {r.stdout[-2000:]}{r.stderr[-2000:]}"
    return json.loads(sj.read_text())


def listed_limit_failures(top):
    """{"STA <corner> <check>"} for each corner at which reports/targets.json lists block `top`'s STA check
    as a figure not yet met: limit violations (sta.limits.<top>.<corner>), table lookups outside their
    Liberty table's range (sta.table_range.<top>.<corner>) and clock pin phases without a Liberty minimum
    pulse width (sta.pulse_width_limits.<top>.<corner>). The block tests expect exactly those checks to
    fail, so a block that fails unlisted, or passes while listed, fails its test."""
    figs = json.loads((ROOT / "reports" / "targets.json").read_text())["figures"]
    out = set()
    for family, check in (("limits", "limits"), ("table_range", "table range"), ("pulse_width_limits", "pulse width limits")):
        pre = f"sta.{family}.{top}."
        out |= {f"STA {f['id'][len(pre):]} {check}" for f in figs if f["id"].startswith(pre) and f["unmet"]}
    return out
