"""Calibration of the exact layer's bench on kit cells (signoff/liberty_exact_kit.py), issue "2b of 12".

Reads the committed cache (signoff/sim_cache/kit_typ.json): nothing is simulated while it is
current; only the four kit cells are extracted (Magic C, about 2 s), since the cache key holds the
netlist. What it proves:
- the committed cache is current: run() asks the cache for every point and misses none, and the spread
  and swap figures it reports are the stored result's (signoff/sim_cache/kit_typ_result.json);
- the kit's cell_rise and cell_fall (and its two transition tables) exchanged in memory are flagged by
  the rise/fall-ratio comparison on every group whose two kit tables differ by more than the unswapped
  spread, with defaults held to the largest vector and to the vector they repeat;
- a missing kit Liberty fails with a clear error (a check that cannot run fails);
- the kit's function syntax is read with Liberty's precedence (! ^ & |).
"""
import itertools
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from signoff import liberty_exact_kit as K  # noqa: E402

RUN_ROOT = K.RUN_ROOT / f"pytest_{os.environ.get('PYTEST_XDIST_WORKER', 'main')}"
JOBS = 3


def flat(d, pre=""):
    """{'a/b/c': number} of a nested dict (pytest.approx takes one level)."""
    out = {}
    for k, v in d.items():
        out.update(flat(v, f"{pre}{k}/") if isinstance(v, dict) else {pre + k: v})
    return out


@pytest.fixture(scope="module")
def measured():
    """(kit, Measured, info) from the committed cache; never writes it."""
    return K.measure(JOBS, K.CACHE_DIR, write_cache=False, run_root=RUN_ROOT / "measure")


@pytest.fixture(scope="module")
def calibration(measured):
    kit, meas, _ = measured
    return K.compare(kit, meas)


def test_cell_kit_calibration_committed_cache_is_current_and_matches_stored_result():
    res = K.run(JOBS, K.CACHE_DIR, write_cache=False, run_root=RUN_ROOT / "run")
    r = res["runs"]
    assert r["misses"] == 0 and r["sims"] == 0, (
        f"{r['misses']} of {r['points']} kit bench points are not in the committed cache: "
        "run python -m signoff.liberty_exact_kit --jobs 3 --write-cache")
    assert r["hits"] == r["points"] > 0
    st = K.stored()
    for key in ("spread", "spread_copied", "spread_1fF", "spread_other_loads", "default_several_vectors"):
        assert flat(res[key]) == pytest.approx(flat(st[key]), rel=1e-9), key
    assert res["default_copies"] == st["default_copies"]
    for mode in ("largest", "copied"):
        for kind in K.SWAP_PAIRS:
            a, b = res["swap"][mode][kind], st["swap"][mode][kind]
            assert a["limit"] == pytest.approx(b["limit"], rel=1e-9)
            assert (a["flagged_if_swapped"], a["resolvable"]) == (b["flagged_if_swapped"], b["resolvable"])
    assert not res["odd"]["errors"], res["odd"]["errors"][:3]
    assert K.section(st).startswith("### Calibration on kit cells")


@pytest.mark.parametrize("mode", ["largest", "copied"])
@pytest.mark.parametrize("kind", list(K.SWAP_PAIRS))
def test_cell_kit_swapped_tables_flagged_by_rise_fall_ratio(measured, calibration, kind, mode):
    kit, meas, _ = measured
    base = K.swap_check(calibration, default=mode)
    limit = {k: v["limit"] for k, v in base.items()}
    planted = K.swap_check(K.compare(K.swapped(kit, kind), meas), limit=limit, default=mode)[kind]
    by = {(g["cell"], g["arc"], g["group"]): g for g in planted["groups"]}
    resolvable = [g for g in base[kind]["groups"] if g["kit_sep"] > limit[kind]]
    assert resolvable, f"no {kind} group's kit tables differ by more than the unswapped spread {limit[kind]:.3f}"
    missed = [f"{g['cell']} {g['arc']} {g['group']}" for g in resolvable
              if not by[(g["cell"], g["arc"], g["group"])]["flagged_as_is"]]
    assert not missed, f"swapped {kind} tables not flagged: {missed}"
    # the kit as it stands is within its own spread everywhere, and a swap reads as its d1
    assert not any(g["flagged_as_is"] for g in base[kind]["groups"])
    for g in base[kind]["groups"]:
        assert by[(g["cell"], g["arc"], g["group"])]["unswapped_max"] == pytest.approx(g["swapped_max"])


def test_cell_kit_missing_liberty_fails_clearly(tmp_path):
    with pytest.raises(K.KitError, match="kit Liberty not found"):
        K.run(JOBS, cache_dir=None, lib_path=tmp_path / "no_such.lib", run_root=tmp_path)


@pytest.mark.parametrize("text, truth", [
    ("!(A*B)", lambda e: 1 - (e["A"] & e["B"])),
    ("!((A1*A2)+B1)", lambda e: 1 - ((e["A1"] & e["A2"]) | e["B1"])),
    ("(A^B)", lambda e: e["A"] ^ e["B"]),
    ("A | B & C", lambda e: e["A"] | (e["B"] & e["C"])),       # & before |
    ("A & B ^ C", lambda e: e["A"] & (e["B"] ^ e["C"])),       # ^ before &
    ("A B + C'", lambda e: (e["A"] & e["B"]) | (1 - e["C"])),  # a space is AND, ' inverts
])
def test_cell_kit_function_syntax(text, truth):
    names, f = K.boolean(text)
    for bits in itertools.product((0, 1), repeat=len(names)):
        e = dict(zip(names, bits))
        assert f(e) == truth(e), (text, e)
    with pytest.raises(K.KitError):
        K.boolean("A & (B")
