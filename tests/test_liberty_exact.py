"""The exact layer of the Liberty cross-check (signoff/liberty_exact.py), issue "2b of 12": rung views.

One session fixture reads every point of every full-swing timing table at typ, slow and fast from the
committed cache (signoff/sim_cache, written by `make liberty-check`; a point whose inputs changed
is simulated); every other test re-runs only the comparison, on the committed Liberty or a copy:
- the cache is current, the committed Liberty passes at every point, every table point has its gate,
  and (1.28 ns, 1 fF) transitions agree (the characteriser's step is bounded);
- gates: one table just past its tolerance, up and down, fails at its corner alone (the others pass),
  just inside passes, at typ, slow and fast, for delays and transitions;
- planted damages fail naming cell, pin, entry, point and corner: cell_rise/cell_fall swapped,
  rise/fall_transition swapped, the best vector in a default group, 2x at one outer point; in memory,
  on EVERY group where the bench resolves them; the rest is listed in reports/liberty_check.md;
- the worst over vectors is the largest in either order (a planted patch that makes it the least fails);
- a changed input misses the cache; a garbled or missing input fails.
"""
import copy
import json
import os
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import spice  # noqa: E402
from signoff import liberty_check_lib as libm  # noqa: E402
from signoff import liberty_exact as E  # noqa: E402
from signoff import liberty_exact_bench as xb  # noqa: E402
from signoff import simcache  # noqa: E402
from _libtext import _attr, _values, copy_table, groups, scale_point  # noqa: E402
from _patches import load_copy, patched_module  # noqa: E402

LIB = REPO / "views" / "lib"
CELLS = REPO / "build" / "cells"
CORNERS = ("typ", "slow", "fast")
PATCHES = Path(__file__).parent / "patches"


@pytest.fixture(scope="session")
def exact():
    assert (CELLS / "dcvs_nand2_x1.gds").is_file(), "build/cells is missing: run `make cells`"
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    return E.simulate(CORNERS, CELLS, LIB, jobs=2, run_root=E.RUN_ROOT / f"pytest_{worker}")


def text(corner):
    return (LIB / f"imslice_{corner}.lib").read_text()


@pytest.fixture(scope="session")
def libs():
    return {c: libm.read(text(c)) for c in CORNERS}


def failing(rows):
    return [r for r in rows if not r.ok]


def check(lines_or_lib, exact, corner, only=None):
    lib = lines_or_lib if isinstance(lines_or_lib, libm.Library) else libm.read("\n".join(lines_or_lib) + "\n")
    return E.compare(lib, exact[corner], only)


# ---------------------------------------------------------------------------------------------- the committed Liberty

def test_cache_is_current(exact):
    """Every point came from the committed cache: `make liberty-check` ran on today's cells and Liberty."""
    for c, m in exact.items():
        assert m.points > 500 and m.sims == 0 and m.hits == m.points, \
            f"{c}: {m.sims} of {m.points} points simulated (cache stale: run `make liberty-check`)"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes_at_every_point(exact, libs, corner):
    rows = E.compare(libs[corner], exact[corner])
    assert len(rows) > 5000, len(rows)
    bad = failing(rows)
    assert not bad, f"{len(bad)} of {len(rows)} fail at {corner}:\n" + "\n".join(r.msg for r in bad[:30])


@pytest.mark.parametrize("corner", CORNERS)
def test_every_table_point_has_its_gate(exact, libs, corner):
    """Each value of each timing and internal_power table of each full-swing cell is gated at its own
    point, and a factor of 2 (or 1/2) on that one value fails its gate."""
    rows = E.compare(libs[corner], exact[corner])
    got = {}
    for r in rows:
        m = re.match(r"index \(([\d.e+-]+) ns, ([\d.e+-]+) fF\)", r.where.point)
        got[(r.where.cell, r.where.pin, r.where.entry, r.where.group, m.group(1), m.group(2))] = r
    specs, _ = E.specs_to_check(libs[corner])
    assert {s.name for s in specs} >= {"dcvs_nand2_x1", "dcvs_xor2_x4", "dcvs_maj3_x2", "dcvs_buf_x4", "cmos2dcvs",
                                       "diff2cmos"}
    n = 0
    for s in specs:
        cell = libs[corner].cells[s.name]
        for a in cell.timing + cell.power:
            share = len(cell.outputs) if a in cell.power else 1   # an output's share of the event energy
            for key, t in a.tables.items():
                for i, sl in enumerate(t.index_1):
                    for j, ld in enumerate(t.index_2):
                        k = (s.name, f"{a.related}->{a.pin}", key, a.label, f"{sl * 1e9:.4g}", f"{ld * 1e15:.4g}")
                        assert k in got, f"no gate for {k}"
                        r = got[k]
                        assert r.lib == t.values[i][j] * share
                        if r.lib:   # a factor on zero is zero (an event whose deficit the other one carries)
                            for f in (2.0, 0.5):
                                assert not E.gate(f * r.lib, r.ind, r.kind.split()[-1], r.where).ok, (k, f)
                        n += 1
    assert n == len(rows)


@pytest.mark.parametrize("corner", CORNERS)
def test_slowest_ramp_lightest_load_transitions_agree(exact, libs, corner):
    """(1.28 ns, 1 fF): the characteriser's step was the print step (43 ps there) and its 1 fF transitions
    came out 10-40 % slow; bounded (views/characterise.py TMAX), they agree with the exact layer."""
    rows = [r for r in E.compare(libs[corner], exact[corner])
            if r.where.point.startswith("index (1.28 ns, 1 fF)") and r.kind == "exact transition"]
    assert len(rows) > 100
    assert not failing(rows), [r.msg for r in failing(rows)[:5]]
    assert max(abs(r.ratio - 1) for r in rows) < E.TOL["transition"]


def test_characteriser_step_is_bounded():
    from views import characterise as ch
    assert ch.TMAX <= 1e-12
    spec = __import__("views.cellspec", fromlist=["read_cell"]).read_cell(REPO / "cells/dcvs_nand2_x1.cell")
    deck, _, _ = ch.arc_deck(spec, ".subckt dcvs_nand2_x1 A A_N B B_N Y Y_N VDD VSS\n.ends\n", "dcvs_nand2_x1",
                             ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"], spice.CORNERS["typ"], "A", 1.28, 0.001,
                             ({"B": 1}, 1, 0))
    tran = next(ln.split() for ln in deck.splitlines() if ln.startswith(".tran"))
    assert len(tran) == 5 and float(tran[4]) <= 1e-12, tran


@pytest.mark.parametrize("corner", CORNERS)
def test_report_and_figures_say_what_the_bench_finds(exact, libs, corner):
    from signoff import targets
    got = len(failing(E.compare(libs[corner], exact[corner])))
    rep = (REPO / "reports/liberty_check.md").read_text()
    m = re.search(rf"^\| {corner} \| \d+ \| \d+ \| (\d+) \| [\d.]+-[\d.]+ \| [\d.]+-[\d.]+ \| [\d.]+-[\d.]+ \| \d+ \| \d+ \|$", rep, re.M)
    assert m, f"no exact-layer row for {corner} in reports/liberty_check.md"
    assert int(m.group(1)) == got
    fig = [f for f in json.loads(targets.TARGETS.read_text())["figures"] if f["id"] == f"liberty.exact.{corner}"]
    assert len(fig) == 1 and fig[0]["unmet"] == (got > 0)


# ---------------------------------------------------------------------------------------------- gates, one corner alone

GATE_CASES = [  # cell, output, related, when (None: default), group kind, table, point (i, j)
    ("dcvs_xor2_x2", "Y", "A", "B&!B_N", "timing", "cell_fall", (2, 1)),
    ("dcvs_maj3_x1", "Y_N", "C", None, "timing", "rise_transition", (3, 3)),
    ("dcvs_nand2_x4", "Y", "B", None, "internal_power", "fall_power", (1, 3)),
]


@pytest.mark.parametrize("case", GATE_CASES, ids=lambda c: f"{c[0]}-{c[5]}")
@pytest.mark.parametrize("corner", CORNERS)
def test_one_point_just_past_fails_at_its_corner_alone(exact, libs, corner, case):
    """One table value moved just past its tolerance (up, down) fails at its corner alone, naming cell,
    pin, entry, group, point and corner; just inside passes; the other corners pass throughout."""
    cell, out, rel, when, gkind, table, (i, j) = case
    kind = E.TABLE_KIND[table]
    group = f"when {when}" if when else "default"
    t = next(a.tables[table] for a in getattr(libs[corner].cells[cell], "timing" if gkind == "timing" else "power")
             if a.related == rel and a.pin == out and a.label == group)
    point = f"index ({t.index_1[i] * 1e9:.4g} ns, {t.index_2[j] * 1e15:.4g} fF)"
    name = f"{cell} {rel}->{out} {table} [{group}] at {point}"
    base = [r for r in E.compare(libs[corner], exact[corner], [cell]) if str(r.where).startswith(name)]
    assert len(base) == 1 and base[0].ok, [r.msg for r in base]
    r0, tol = base[0].ratio, E.TOL[kind]
    lines0 = text(corner).splitlines()
    span = groups(lines0, cell, out, gkind, related=rel, when=when or "default")
    assert len(span) == 1
    for k, should_pass in (((1 + tol) / r0 * 0.999, True), ((1 + tol) / r0 * 1.001, False),
                           ((1 - tol) / r0 * 1.001, True), ((1 - tol) / r0 * 0.999, False)):
        lines = list(lines0)
        scale_point(lines, span[0], table, i, j, k)
        for c in CORNERS:   # the damaged copy at its corner, the committed Liberty at the others
            rows = E.compare(libm.read("\n".join(lines) + "\n") if c == corner else libs[c], exact[c], [cell])
            assert (not failing(rows)) == (should_pass or c != corner), (c, k, [r.msg for r in failing(rows)[:3]])
            if c == corner and not should_pass:
                bad = failing(rows)
                assert len(bad) == 1 and str(bad[0].where).startswith(name) and f"({corner})" in bad[0].msg, \
                    [r.msg for r in bad[:3]]


# ---------------------------------------------------------------------------------------------- planted damages

def _resolvable(exact, libs, corner, damage):
    return [r for r in E.resolution(libs[corner], exact[corner]) if r[3].startswith(damage) and r[5]]


def _fails_naming(rows, cell, arc, entry, group, corner):
    bad = [r for r in failing(rows) if r.where.cell == cell and r.where.pin == arc and r.where.entry == entry
           and r.where.group == group and r.where.corner == corner and r.where.point.startswith("index (")]
    assert bad, f"no failure naming {cell} {arc} {entry} [{group}] at a point ({corner}); " + \
        "; ".join(r.msg for r in failing(rows)[:3])
    assert all(f"{cell} {arc} {entry} [{group}] at index (" in r.msg and f"({corner})" in r.msg for r in bad)
    return bad


@pytest.mark.parametrize("damage,tables", [("rise/fall swap", ("cell_rise", "cell_fall")),
                                           ("transition swap", ("rise_transition", "fall_transition"))])
def test_planted_swap_in_a_copy_fails(exact, libs, damage, tables):
    cell, arc, group = _resolvable(exact, libs, "typ", damage)[0][:3]
    x, out = arc.split("->")
    lines = text("typ").splitlines()
    sp = groups(lines, cell, out, related=x, when=group[5:] if group != "default" else "default")[0]
    for i, j in zip(_values(lines, *sp, tables[0]), _values(lines, *sp, tables[1])):
        lines[i], lines[j] = lines[j], lines[i]
    rows = check(lines, exact, "typ", [cell])
    _fails_naming(rows, cell, arc, tables[0], group, "typ")
    _fails_naming(rows, cell, arc, tables[1], group, "typ")


def test_planted_best_vector_in_a_default_fails(exact, libs):
    cell, arc, group, dmg = _resolvable(exact, libs, "typ", "best for worst (cell_fall)")[0][:4]
    x, out = arc.split("->")
    lines = text("typ").splitlines()
    cond = [g for g in groups(lines, cell, out, related=x) if _attr(lines, *g, "when")]
    dflt = groups(lines, cell, out, related=x, when="default")[0]

    def corner_value(sp):   # the (1.28 ns, 64 fF) value of cell_fall
        return float(re.findall(r'[-\d.e+]+', lines[_values(lines, *sp, "cell_fall")[-1]])[-1])
    best = min(cond, key=corner_value)
    for t in libm.TABLES:
        copy_table(lines, best, dflt, t)
    _fails_naming(check(lines, exact, "typ", [cell]), cell, arc, "cell_fall", "default", "typ")


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_2x_at_one_outer_point_fails(exact, corner):
    """2x at (1.28 ns, 64 fF) alone of one table: that point fails, naming it; no other point does."""
    cell, out, rel = "dcvs_nand2_x2", "Y", "B"
    lines = text(corner).splitlines()
    sp = groups(lines, cell, out, related=rel, when="A&!A_N")[0]
    last = _values(lines, *sp, "cell_rise")[-1]
    nums = re.findall(r'"([^"]*)"', lines[last])[0].split(",")
    nums[-1] = f" {float(nums[-1]) * 2:.7g}"
    lines[last] = re.sub(r'"[^"]*"', '"' + ",".join(nums).strip() + '"', lines[last], count=1)
    bad = _fails_naming(check(lines, exact, corner, [cell]), cell, f"{rel}->{out}", "cell_rise", "when A&!A_N", corner)
    assert len(bad) == 1 and bad[0].where.point.startswith("index (1.28 ns, 64 fF)"), [r.msg for r in bad]


def _damaged(lib, cell, arc, group, damage):
    """A copy of `lib` with one damage of `damage` in one group of `cell` (in memory)."""
    lib2 = copy.copy(lib)
    lib2.cells = dict(lib.cells)
    lib2.cells[cell] = copy.deepcopy(lib.cells[cell])
    x, out = arc.split("->")
    groups_ = [a for a in lib2.cells[cell].timing if a.related == x and a.pin == out]
    g = next(a for a in groups_ if a.label == group)
    if damage in E.SWAPS:
        k1, k2 = E.SWAPS[damage]
        g.tables[k1], g.tables[k2] = g.tables[k2], g.tables[k1]
        return lib2, (k1, k2)
    key = damage[len("best for worst ("):-1]
    conds = [a for a in groups_ if a.when is not None]
    t = g.tables[key]
    # per point, the smallest of the vectors' values: the best vector where the default needs the worst
    t.values = [[min(a.tables[key].values[i][j] for a in conds) for j in range(len(t.index_2))]
                for i in range(len(t.index_1))]
    return lib2, (key,)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_resolvable_damage_fails(exact, libs, corner):
    """On every group where the two values a damage exchanges differ by more than twice the tolerance
    (resolution()), that damage fails naming the group's entry at a point and the corner."""
    res = E.resolution(libs[corner], exact[corner])
    n = 0
    for cell, arc, group, damage, ratio, ok in res:
        if not ok:
            continue
        lib2, keys = _damaged(libs[corner], cell, arc, group, damage)
        rows = E.compare(lib2, exact[corner], [cell])
        assert any(_hit(r, cell, arc, group, keys, corner) for r in failing(rows)), (cell, arc, group, damage, ratio)
        n += 1
    assert n > 50, n


def _hit(r, cell, arc, group, keys, corner):
    return (r.where.cell == cell and r.where.pin == arc and r.where.group == group and r.where.entry in keys
            and r.where.corner == corner and r.where.point.startswith("index ("))


@pytest.mark.parametrize("corner", CORNERS)
def test_arcs_below_resolution_are_listed(exact, libs, corner):
    rep = (REPO / "reports/liberty_check.md").read_text()
    for cell, arc, group, damage, ratio, ok in E.resolution(libs[corner], exact[corner]):
        if not ok:
            row = f"| {cell} | {arc} | {group} | {damage} | {ratio:.4f} |"
            assert row in rep, f"{corner}: not listed in reports/liberty_check.md: {row}"


# ---------------------------------------------------------------------------------------------- worst, both orders

def _fake(values):
    """A Measured with one cell, input A, vectors B0/B1 (in the given order) giving `values` at one point."""
    m = E.Measured("typ")
    vecs = [{"B": b} for b in range(len(values))]
    m.vectors[("c", "A")] = vecs
    for v, val in zip(vecs, values):
        m.results[("c", "A", xb.vec_text(v), 1e-10, 1e-15)] = {"edges": {
            "r": {"outs": {"Y": {"rises": True, "delay": val, "tran": 2 * val}}},
            "f": {"outs": {"Y": {"rises": False, "delay": 3 * val, "tran": 4 * val}}}}}
    return m


def _worst_is_largest(mod):
    for vals in ((1e-11, 3e-11), (3e-11, 1e-11)):
        m = _fake(vals)
        w, v = mod.worst(m, "c", "A", 1e-10, 1e-15, "Y", "cell_rise")
        assert w == max(vals), (vals, w)
        assert mod.worst(m, "c", "A", 1e-10, 1e-15, "Y", "fall_transition")[0] == 4 * max(vals)
    for vals in (((2.0, "a"), (5.0, "b")), ((5.0, "b"), (2.0, "a"))):
        assert mod.largest(list(vals)) == (5.0, "b")
    assert mod.ratio_apart(2.0, 3.0) == mod.ratio_apart(3.0, 2.0) == 1.5
    lo, hi, n = mod.spread([type("R", (), {"ratio": r, "kind": "k"})() for r in (1.01, 0.98, 1.0)])["k"]
    assert (lo, hi, n) == (0.98, 1.01, 3)
    lo, hi, n = mod.spread([type("R", (), {"ratio": r, "kind": "k"})() for r in (0.98, 1.01)])["k"]
    assert (lo, hi) == (0.98, 1.01)


def test_worst_over_vectors_is_the_largest_in_either_order():
    _worst_is_largest(E)


@pytest.mark.parametrize("patch", ["exact_worst_is_least.patch", "exact_spread_swapped.patch",
                                   "exact_ratio_apart_inverted.patch"])
def test_order_test_fails_when_min_and_max_change_places(tmp_path, patch):
    p = PATCHES / patch
    assert "deliberate test bug" in "".join(p.read_text().splitlines()[:3]).lower()
    mod = patched_module(REPO / "signoff/liberty_exact.py", p, tmp_path)
    with pytest.raises(AssertionError):
        _worst_is_largest(mod)


# ---------------------------------------------------------------------------------------------- cache and inputs

def test_a_changed_input_misses_the_cache(tmp_path):
    from views.cellspec import read_cell
    spec = read_cell(REPO / "cells/dcvs_nand2_x1.cell")
    net = E.extract(["dcvs_nand2_x1"], CELLS, tmp_path, 1)["dcvs_nand2_x1"]
    dut = E.dut_of(spec, net)
    th = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}
    typ, slow = spice.CORNERS["typ"], spice.CORNERS["slow"]
    d0, _ = xb.deck(dut, typ, "A", {"B": 1}, 0.08e-9, 4e-15, th)
    k0 = xb.cache_key(d0)
    changed = {
        "corner": xb.deck(dut, slow, "A", {"B": 1}, 0.08e-9, 4e-15, th)[0],
        "load": xb.deck(dut, typ, "A", {"B": 1}, 0.08e-9, 4.001e-15, th)[0],
        "slew": xb.deck(dut, typ, "A", {"B": 1}, 0.0801e-9, 4e-15, th)[0],
        "netlist": xb.deck(E.dut_of(spec, net.replace("w=0.4u", "w=0.41u", 1)), typ, "A", {"B": 1}, 0.08e-9, 4e-15, th)[0],
        "step": xb.deck(dut, typ, "A", {"B": 1}, 0.08e-9, 4e-15, th, tmax=1e-12)[0],
    }
    for what, d in changed.items():
        assert d != d0 and xb.cache_key(d) != k0, what
    cache = simcache.Cache(tmp_path / "typ.json")
    assert cache.get(k0) is None and cache.misses == 1
    r = xb.run_point((dut, typ, "A", {"B": 1}, 0.08e-9, 4e-15, th, str(tmp_path / "run"), None))
    assert "edges" in r, r
    cache.put(k0, r)
    cache.save()
    again = simcache.Cache(tmp_path / "typ.json")
    assert again.get(k0) == simcache.rounded(r) and again.hits == 1
    for what, d in changed.items():
        assert again.get(xb.cache_key(d)) is None, what
    assert again.misses == len(changed)


def test_the_fingerprint_covers_the_bench_code(tmp_path, monkeypatch):
    """A bench file changed by one comment gives another fingerprint: every key misses."""
    src = Path(xb.__file__).read_text()
    dst = tmp_path / "liberty_exact_bench.py"
    dst.write_text(src + "\n# one more line\n")
    mod = load_copy(dst, "bench_copy")
    assert mod.fingerprint() != xb.fingerprint()
    assert mod.cache_key("deck") != xb.cache_key("deck")


def test_garbled_or_missing_inputs_fail(tmp_path, exact, libs):
    bad = tmp_path / "typ.json"
    bad.write_text('{"abc": [1, 2')
    with pytest.raises(ValueError):
        simcache.Cache(bad)
    with pytest.raises(OSError):
        E.simulate(["typ"], CELLS, tmp_path / "nolib", jobs=1, cache_dir=tmp_path)
    # a table missing from the Liberty, and a point the bench has no value for, each fail
    lib2 = copy.deepcopy(libs["typ"])
    a = next(a for a in lib2.cells["dcvs_nand2_x1"].timing if a.when is None)
    del a.tables["cell_fall"]
    assert any("no cell_fall table" in r.msg for r in failing(E.compare(lib2, exact["typ"], ["dcvs_nand2_x1"])))
    m = copy.deepcopy(exact["typ"])
    k = next(k for k in m.results if k[0] == "dcvs_nand2_x1")
    m.results[k] = {"error": "ngspice exit 1 (planted)"}
    rows = failing(E.compare(libs["typ"], m, ["dcvs_nand2_x1"]))
    assert rows and all("no exact value" in r.msg or "FAIL" in r.msg for r in rows)
    assert any("planted" in r.msg for r in rows)


def test_step_study_halving_moves_nothing_past_half_a_percent():
    s = E.step_study(CELLS, LIB, jobs=2, cache_dir=E.CACHE_DIR / "study")
    assert s["values"] >= 200 and s["max_change"] <= 0.005, s


def test_without_ngspice_the_check_cannot_pass(monkeypatch):
    """No ngspice on PATH: the tools' digest (and so every cache key) cannot be made; it raises."""
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(OSError):
        simcache.tools_digest.__wrapped__()
