"""Shared pytest set-up for every test file.

No test may skip (mission: "nothing else may be skipped"): a skip, from a skip mark, pytest.skip() or
importorskip, is turned into a failure that prints the skip's reason. A missing tool is an install
step of `make`/`make test`, or a failure with a clear message, never a silent pass.
"""
import pytest


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped and not hasattr(rep, "wasxfail"):
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"SKIP IS A FAILURE in imslice (no test may skip): {why}"


def pytest_configure(config):
    config.addinivalue_line("markers", "requires(missing, reason): fail the test with reason when missing is true "
                                       "(what pytest.mark.skipif would have skipped)")


def pytest_runtest_setup(item):
    for m in item.iter_markers("requires"):
        missing = m.args[0] if m.args else m.kwargs.get("missing", False)
        if missing:
            pytest.fail(f"missing tool or build step: {m.kwargs.get('reason', '')}", pytrace=False)


# Longest files first: `make test` runs one file per worker (pytest-xdist --dist loadfile), and a long
# file started last would run alone at the end (measured: test_layout.py ~15 min, test_fflayout.py ~6, test_signoff.py ~4,
# test_block.py ~3.5, test_extraction.py ~4 on 2 busy cores). Other files keep their order.
LONG_FIRST = ["test_layout.py", "test_fflayout.py", "test_extraction.py", "test_signoff.py", "test_block.py", "test_reference_lvs.py"]


def pytest_collection_modifyitems(config, items):
    rank = {n: i for i, n in enumerate(LONG_FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(LONG_FIRST)))
