"""The rules CI enforces on itself: no test may skip (tests/conftest.py turns a skip into a failure,
signoff/ci_closing.py fails a log whose closing line shows one), and a missing tool fails by name."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from signoff import ci_closing  # noqa: E402

SKIPPING = '''import pytest
@pytest.mark.skipif(True, reason="tool X is not installed")
def test_marked(): pass
def test_called(): pytest.skip("no Y here")
@pytest.mark.requires(True, reason="ngspice missing: run make tools")
def test_required(): pass
def test_fine(): pass
'''


def test_a_skip_is_a_failure_with_its_reason(tmp_path):
    shutil.copy(ROOT / "tests/conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_x.py").write_text(SKIPPING)
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-ra", "-p", "no:cacheprovider", "-p", "no:xdist",
                        str(tmp_path)], capture_output=True, text=True, cwd=tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 1, out
    assert "SKIP IS A FAILURE in imslice (no test may skip): Skipped: tool X is not installed" in out
    assert "SKIP IS A FAILURE in imslice (no test may skip): Skipped: no Y here" in out
    assert "missing tool or build step: ngspice missing: run make tools" in out
    line, bad = ci_closing.problems(out)
    assert line is not None and "skipped" not in line and "1 passed" in line and bad == [], (line, bad)


def test_closing_line_with_a_skip_fails_ci():
    line, bad = ci_closing.problems("....s.\n==== 5 passed, 1 skipped in 3.21s ====\n[ci] list\n")
    assert line == "==== 5 passed, 1 skipped in 3.21s ====" and bad == ["the test runner reports 1 skipped: no test may skip"]


def test_closing_line_of_xdist_and_quiet_runs():
    for text in ("248 passed in 811.37s (0:13:31)\n", "\n2 failed, 246 passed in 811.37s (0:13:31)\n"):
        line, bad = ci_closing.problems(text)
        assert line == text.strip() and bad == [], (line, bad)


def test_no_closing_line_fails_ci():
    line, bad = ci_closing.problems("make: *** [Makefile:60: test] Error 2\n")
    assert line is None and bad == ["no pytest closing line ('N passed in S s') in the log"]


def test_ci_prints_the_list_after_the_runner_and_reads_its_closing_line():
    run = (ROOT / ".ci/run").read_text()
    assert run.index("make test") < run.index("signoff.ci_closing") < run.index("signoff.targets --print")
