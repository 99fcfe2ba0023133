"""Flow tests of `imslice synth`: the cases in tests/cases/synth_functions.txt, CDL output and bad input."""
import pathlib
import re
import shlex
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "build" / "bin" / "imslice"
CASES = ROOT / "tests" / "cases" / "synth_functions.txt"

pytestmark = pytest.mark.requires(not TOOL.exists(), reason="build/bin/imslice not built (run make build)")


def run(*args):
    return subprocess.run([str(TOOL), *args], capture_output=True, text=True, timeout=60)


def cases():
    for line in CASES.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, args, dev, lev = [f.strip() for f in line.split("|")]
        yield pytest.param(shlex.split(args), int(dev), int(lev.split()[0]), id=name)


@pytest.mark.parametrize("args,devices,levels", list(cases()))
def test_case(args, devices, levels):
    r = run("synth", *args)
    assert r.returncode == 0, r.stderr
    assert re.search(rf"^devices: {devices}$", r.stdout, re.M), r.stdout
    assert re.search(rf"^levels: {levels}$", r.stdout, re.M), r.stdout
    assert "verify: PASS" in r.stdout


def test_cdl(tmp_path):
    out = tmp_path / "maj3.cdl"
    r = run("synth", "--expr", "ab+bc+ca", "--cdl", str(out), "--name", "maj3_tree", "--w", "0.74")
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert ".SUBCKT maj3_tree Q QB F a a_n b b_n c c_n VSS" in text
    devs = [l for l in text.splitlines() if l.startswith("MN")]
    assert len(devs) == 8
    assert all("sg13_lv_nmos" in l and "w=0.74u" in l and "l=0.13u" in l for l in devs)
    # every gate is an input pin, every device has four terminals
    pins = set(text.split(".SUBCKT")[1].splitlines()[0].split()[1:])
    for l in devs:
        f = l.split()
        assert f[2] in pins and f[4] == "VSS", l


BAD = [
    (["--expr", "a+(b"], "cannot parse expression"),
    (["--expr", "ab+#c"], "unexpected character '#'"),
    (["--expr", "abcdefg"], "at most 6"),
    (["--expr", "a+a'"], "constant function"),
    (["--expr", "ab+cz", "--vars", "a,b,c"], "unknown variable 'z'"),
    (["--truth-table", "FF"], "constant function"),
    (["--truth-table", "E8G"], "non-hex character"),
    (["--minterms", "1,200"], "1 to 6 are supported"),
    (["--expr", "ab", "--method", "espresso"], "unknown method 'espresso'"),
    (["--expr", "ab", "--bogus", "1"], "unknown option '--bogus'"),
    ([], "give exactly one of"),
]


@pytest.mark.parametrize("args,msg", BAD, ids=[m for _, m in BAD])
def test_bad_input(args, msg):
    r = run("synth", *args)
    assert r.returncode != 0
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and msg in lines[0], r.stderr
    assert r.stdout == ""


def test_unknown_command():
    r = run("placify")
    assert r.returncode != 0 and "unknown command 'placify'" in r.stderr


def test_cdl_unwritable(tmp_path):
    r = run("synth", "--expr", "ab", "--cdl", str(tmp_path / "no" / "such" / "x.cdl"))
    assert r.returncode != 0 and r.stdout == ""
    assert len(r.stderr.strip().splitlines()) == 1 and "cannot write CDL file" in r.stderr
