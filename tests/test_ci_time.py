"""signoff/ci_time.py: per-file times of CI runs from pytest's JUnit XML (reports/ci_time.md)."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import ci_time  # noqa: E402


def _xml(path, cases):
    body = "".join(f'<testcase classname="tests.{f}" name="t{i}" time="{t}"/>' for i, (f, t) in enumerate(cases))
    path.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="pytest">{body}</testsuite></testsuites>')
    return path


def test_files_summed_and_ordered_by_the_first_run(tmp_path):
    a = _xml(tmp_path / "a.xml", [("test_big", 600), ("test_big", 60), ("test_small", 30)])
    b = _xml(tmp_path / "b.xml", [("test_big", 120), ("test_small", 30), ("test_new", 6)])
    text = ci_time.table([("before", a), ("after", b)])
    rows = text.splitlines()
    assert rows[2] == "| test_big.py | 11.0 | 2 | 2.0 | 1 |"
    assert rows[3] == "| test_small.py | 0.5 | 1 | 0.5 | 1 |"
    assert rows[4] == "| test_new.py | 0.0 | 0 | 0.1 | 1 |"
    assert rows[5] == "| **sum (worker-minutes)** | **11.5** | 3 | **2.6** | 3 |"


def test_a_run_with_no_tests_is_an_error_naming_the_file(tmp_path, capsys):
    empty = _xml(tmp_path / "empty.xml", [])
    assert ci_time.main(["--run", f"x={empty}"]) == 1
    assert f"{empty}: no testcase" in capsys.readouterr().err
