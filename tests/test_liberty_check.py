"""The independent Liberty cross-check (signoff/liberty_check.py), issue 17 part 1 of 12.

One session fixture reads every bench (typ: every cell; slow/fast: dcvs_nand2_x1, dcvs_maj3_x2,
dsl_nand2_x1) from the committed cache (signoff/sim_cache/real_<corner>.json, written by `make
liberty-check`; a bench whose inputs changed is simulated into build/char/liberty_check/pytest_<worker>);
every other test re-runs only the comparison, on the committed Liberty or on a planted copy of its text:
- the cache is current, and a changed input (netlist, corner, vector, point, bench code) misses it;
- the committed Liberty passes at typ, slow and fast: every full-swing entry and every DSL entry, the
  DSL pin capacitances at their one definition (signoff/liberty_check.py) included; the committed
  reports/liberty_check.md and the figures liberty.xcheck.<corner> say so;
- the DSL pin capacitance condition is read from the Liberty (16 fF, 6.5 ns, 20 ps), and every DSL
  cell, input and state of the other inputs has its bench;
- every gate: a Liberty value moved just past its tolerance up or down fails, just inside passes (a
  DSL pin capacitance too);
- planted faults fail naming cell, pin, entry and corner: cell_rise/cell_fall swapped, timing_sense
  flipped (each corner), an input capacitance halved, a leakage doubled, a delay halved and one
  doubled, the best vector's tables in the default arc, a table whose index misses the point, and
  the format before issue 17 (no conditional groups).
"""
import json
import os
import re
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from signoff import liberty_check as C  # noqa: E402
from _libtext import (_attr, _values, copy_table, groups, leak_span, pin_span, scale_table,  # noqa: E402
                      set_attr)

LIB = REPO / "views" / "lib"
CELLS = REPO / "build" / "cells"
CORNERS = ("typ", "slow", "fast")
DSL_FAMILY = ("dsl_", "cmos2diff")


@pytest.fixture(scope="session")
def measured():
    """Every bench, from the committed cache where its digest is there, else simulated into this
    worker's own run folder (emptied first)."""
    assert (CELLS / "dcvs_nand2_x1.gds").is_file(), "build/cells is missing: run `make cells`"
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    return C.simulate(CORNERS, CELLS, LIB, run_root=C.RUN_ROOT / f"pytest_{worker}", jobs=2)


def text(corner):
    return (LIB / f"imslice_{corner}.lib").read_text()


def failing(rows):
    return [r for r in rows if not r.ok]


def run(lines, measured, corner):
    return C.check_text("\n".join(lines) + "\n", measured[corner])


# ---------------------------------------------------------------------------------------------- the cache

def test_cache_is_current(measured):
    for c, m in measured.items():
        assert m.sims == 0 and m.hits > 40, f"{c}: {m.sims} benches simulated (cache stale: run `make liberty-check`)"


def test_a_changed_input_misses_the_cache():
    """The digest of a bench: its function and arguments but the run folder, the netlists, the tools and
    the bench file; each changed alone gives another key."""
    from characterisation import spice
    from signoff import liberty_check_bench as bench
    from signoff import simcache
    from views.cellspec import read_cell
    spec = read_cell(REPO / "cells/dcvs_nand2_x1.cell")
    subs = {"dcvs_nand2_x1": (".subckt dcvs_nand2_x1 A A_N B B_N Y Y_N VDD VSS\n.ends\n", ["A", "A_N"])}
    th = {"input": 50, "output": 50, "slew_lower": 20, "slew_upper": 80}

    def key(spec=spec, subs=subs, corner="typ", x="A", vec=None, point="S", run_dir="/a", bench_text="b"):
        task = (bench.run_event, (spec, subs, spice.CORNERS[corner], 0.8, x, vec or {"B": 1}, point, Path(run_dir), th))
        return simcache.digest(simcache.tools_digest(), bench_text, C._subs_digest(subs), C._canon(task))
    k0 = key()
    assert key(run_dir="/elsewhere") == k0
    other = {"dcvs_nand2_x1": (subs["dcvs_nand2_x1"][0].replace("VSS", "VSS \n* one more line"), ["A", "A_N"])}
    for what, k in {"corner": key(corner="slow"), "input": key(x="B", vec={"A": 1}), "vector": key(vec={"B": 0}),
                    "point": key(point="W"), "netlist": key(subs=other), "bench code": key(bench_text="b2"),
                    "cell": key(spec=read_cell(REPO / "cells/dcvs_nand2_x2.cell"))}.items():
        assert k != k0, what


# ---------------------------------------------------------------------------------------------- the committed Liberty

@pytest.mark.parametrize("family", ["full-swing", "DSL"])
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_passes(measured, corner, family):
    rows = C.check_text(text(corner), measured[corner])
    mine = [r for r in rows if r.where.cell.startswith(DSL_FAMILY) == (family == "DSL")]
    assert len(mine) > (400 if corner == "typ" else 150), f"only {len(mine)} entries checked"
    bad = failing(mine)
    assert not bad, (f"{len(bad)} of {len(mine)} {family} entries fail at {corner}:\n"
                     + "\n".join(r.msg for r in bad[:40]))
    if family == "DSL":
        assert sum(r.kind == "capacitance" and "down 6.5 ns later" in r.where.point for r in mine) >= 8


@pytest.mark.parametrize("corner", CORNERS)
def test_report_and_figures_say_what_the_bench_finds(measured, corner):
    listed = _listed_failures(corner)
    got = len(failing(C.check_text(text(corner), measured[corner])))
    assert listed == got, f"{corner}: {got} entries fail, reports/liberty_check.md and the list say {listed}"


def _listed_failures(corner) -> int:
    """The fail count of reports/liberty_check.md's summary for `corner`, which must be listed as not met."""
    from signoff import targets
    fig = [f for f in json.loads(targets.TARGETS.read_text())["figures"] if f["id"] == f"liberty.xcheck.{corner}"]
    assert len(fig) == 1, f"no figure liberty.xcheck.{corner} in reports/targets.json"
    m = re.search(rf"^\| {corner} \| \d+ \| \d+ \| (\d+) \|$", (REPO / "reports/liberty_check.md").read_text(), re.M)
    assert m, f"no {corner} row in the summary of reports/liberty_check.md"
    assert fig[0]["unmet"] == (int(m.group(1)) > 0), f"liberty.xcheck.{corner}: listed {fig[0]['unmet']}, fails {m.group(1)}"
    return int(m.group(1))


def test_coverage_every_cell_vector_and_two_points(measured):
    """typ: every cell with arcs, every input, every sensitising vector, points S and W, both inside the table."""
    from signoff import liberty_check_bench as bench
    from signoff import liberty_check_lib as libm
    lib = libm.read(text("typ"))
    specs, rows = C.cells_to_check(lib, "typ")
    assert not rows, [r.msg for r in rows]
    want = {(s.name, x, bench.vec_text(v), p) for s in specs for x in s.inputs for v in bench.sensitising(s, x)
            for p in bench.points_for(s.style)}
    got = {(r["meta"]["cell"], r["meta"]["x"], bench.vec_text(r["meta"]["vec"]), r["meta"]["point"])
           for r in measured["typ"].events if "edges" in r}
    assert want == got, sorted(want ^ got)[:10]
    dsl = {(s.name, x, bench.vec_text(v)) for s in specs if bench.IN_KIND[s.style] == "dsl" for x in s.inputs
           for v in C.other_states(s, x)}
    got_dsl = {(r["cell"], r["x"], bench.vec_text(r["state"])) for r in measured["typ"].dslcaps if "pins" in r}
    assert dsl == got_dsl and len(dsl) >= 20, sorted(dsl ^ got_dsl)[:10]
    assert {s.name for s in specs} >= {"dcvs_buf_x2", "dcvs_buf_x4", "cmos2dcvs", "diff2cmos", "cmos2diff",
                                       "dsl_load", "dsl_nand2_x1", "dcvs_maj3_x2", "dsl_maj3_x1"}
    for c in ("slow", "fast"):
        assert {r["meta"]["cell"] for r in measured[c].events} == set(C.SMALL_SET)
    # the two points differ in slew and load (not both at one table point)
    ev = [r for r in measured["typ"].events if r["meta"]["cell"] == "dcvs_nand2_x1" and "edges" in r]
    s = {r["meta"]["point"]: (r["edges"]["r"]["slew"], r["edges"]["r"]["outs"]["Y"]["C"]) for r in ev}
    assert s["W"][0] > 1.5 * s["S"][0] and s["W"][1] > 3 * s["S"][1], s


# ---------------------------------------------------------------------------------------------- gates

def _rows_of(rows, cell, pin, entry, group):
    out = [r for r in rows if r.where.cell == cell and r.where.pin == pin and r.where.entry == entry
           and r.where.group == group and r.ratio is not None]
    assert out, f"no rows for {cell} {pin} {entry} [{group}]"
    return out


def _bounds(kind, rows):
    """Table factors (up-inside, up-outside, down-inside, down-outside) against a kind's tolerance."""
    tol = C.TOL[kind]
    hi, lo = max(r.ratio for r in rows), min(r.ratio for r in rows)
    return ((1 + tol) / hi * 0.99, (1 + tol) / hi * 1.01, (1 - tol) / lo * 1.01, (1 - tol) / lo * 0.99)


TABLE_GATES = [  # kind, cell, output, related, when (None = default), table, row entry
    ("delay", "dcvs_nand2_x1", "Y", "B", "A&!A_N", "cell_fall", "cell_fall"),
    ("transition", "dcvs_maj3_x2", "Y", "A", None, "rise_transition", "rise_transition"),
]


@pytest.mark.parametrize("kind,cell,out,rel,when,table,entry", TABLE_GATES)
def test_table_gate_just_inside_passes_just_outside_fails(measured, kind, cell, out, rel, when, table, entry):
    base = C.check_text(text("typ"), measured["typ"])
    group = f"when {when}" if when else "default"
    rows = _rows_of(base, cell, f"{rel}->{out}", entry, group)
    assert all(r.ok for r in rows)
    lines0 = text("typ").splitlines()
    span = groups(lines0, cell, out, related=rel, when=when or "default")[0]
    for k, should_pass in zip(_bounds(kind, rows), (True, False, True, False)):
        lines = list(lines0)
        scale_table(lines, span, table, k)
        got = _rows_of(run(lines, measured, "typ"), cell, f"{rel}->{out}", entry, group)
        assert all(r.ok for r in got) == should_pass, (k, [r.msg for r in got])
        if not should_pass:
            assert any(f"{cell} {rel}->{out} {entry} [{group}]" in r.msg and "(typ)" in r.msg for r in got if not r.ok)


@pytest.mark.parametrize("corner", CORNERS)
def test_dsl_cap_condition_read_from_the_liberty(corner):
    """The definition's condition: the cell's largest table load, the DSL window of its smallest, the
    fastest slew of cmos2diff's tables; no tables, no condition."""
    from signoff import liberty_check_lib as libm
    lib = libm.read(text(corner))
    for cell in ("dsl_nand2_x1", "dsl_xor2_x2", "dsl_load"):
        cond = C.dsl_cap_condition(lib, cell)
        assert cond == pytest.approx({"load": 16e-15, "hold": 6.5e-9, "ramp": 20e-12}), (cell, cond)
    assert C.dsl_cap_condition(lib, "vref_bias") is None


def test_capacitance_and_leakage_gates(measured):
    base = C.check_text(text("typ"), measured["typ"])
    cases = [("capacitance", lambda ls: pin_span(ls, "dcvs_nand2_x1", "A"), "rise_capacitance", "dcvs_nand2_x1", "A",
              "rise_capacitance"),
             ("capacitance", lambda ls: pin_span(ls, "dsl_xor2_x1", "A_N"), "fall_capacitance", "dsl_xor2_x1", "A_N",
              "fall_capacitance"),
             ("leakage", lambda ls: leak_span(ls, "dcvs_maj3_x2", "A&!A_N&B&!B_N&!C&C_N"), "value", "dcvs_maj3_x2",
              "state A&!A_N&B&!B_N&!C&C_N", "leakage_power")]
    for kind, where, attr, cell, pin, entry in cases:
        rows = _rows_of(base, cell, pin, entry, "")
        assert len(rows) == 1 and rows[0].ok
        lines0 = text("typ").splitlines()
        span = where(lines0)
        value = float(_attr(lines0, *span, attr))
        for k, should_pass in zip(_bounds(kind, rows), (True, False, True, False)):
            lines = list(lines0)
            set_attr(lines, span, attr, f"{value * k:.7g}")
            got = _rows_of(run(lines, measured, "typ"), cell, pin, entry, "")
            assert got[0].ok == should_pass, (kind, k, got[0].msg)


def test_internal_power_cycle_gate(measured):
    """Every internal_power table of dcvs_nand2_x1 from A scaled: the cycle total moves by the factor."""
    cell, rel = "dcvs_nand2_x1", "A"
    base = C.check_text(text("typ"), measured["typ"])
    rows = _rows_of(base, cell, f"{rel}->Y+Y_N", "internal energy, cycle", "default")
    lines0 = text("typ").splitlines()
    spans = [g for o in ("Y", "Y_N") for g in groups(lines0, cell, o, "internal_power", related=rel)]
    assert len(spans) == 2
    for k, should_pass in zip(_bounds("energy_cycle", rows), (True, False, True, False)):
        lines = list(lines0)
        for sp in spans:
            scale_table(lines, sp, "rise_power", k)
            scale_table(lines, sp, "fall_power", k)
        got = _rows_of(run(lines, measured, "typ"), cell, f"{rel}->Y+Y_N", "internal energy, cycle", "default")
        assert all(r.ok for r in got) == should_pass, (k, [r.msg for r in got])


def test_sense_gate(measured):
    lines = text("typ").splitlines()
    span = groups(lines, "dcvs_nand2_x1", "Y", related="B", when="A&!A_N")[0]
    assert _attr(lines, *span, "timing_sense") == "negative_unate"
    for wrong in ("positive_unate", "non_unate"):
        ls = list(lines)
        set_attr(ls, span, "timing_sense", wrong)
        bad = failing(run(ls, measured, "typ"))
        assert any("dcvs_nand2_x1 B->Y timing_sense [when A&!A_N]" in r.msg and "(typ)" in r.msg for r in bad), wrong


@pytest.mark.parametrize("kind", ["delay", "transition", "capacitance", "leakage", "energy_cycle", "energy_event",
                                  "vref", "standing"])
def test_gate_function_both_sides(kind):
    """gate() alone: just inside the tolerance passes, just outside fails, up and down; the message
    names cell, pin, entry, group, point and corner."""
    w = C.Where("typ", "cellx", "B->Y", "cell_fall", "when A&!A_N", "S: slew 0.05 ns, load 3 fF")
    ind = 1e-10 if kind != "energy_event" else 50e-15
    tol = C.TOL[kind]
    for k, ok in ((1 + tol * 0.99, True), (1 + tol * 1.01, False), (1 - tol * 0.99, True), (1 - tol * 1.01, False)):
        r = C.gate(ind * k, ind, kind, w)
        assert r.ok == ok, (kind, k, r.msg)
        assert "cellx B->Y cell_fall [when A&!A_N] at S: slew 0.05 ns, load 3 fF (typ)" in r.msg
    if kind in C.FLOOR:   # a small event: the absolute floor holds, not the ratio
        f = C.FLOOR[kind]
        assert C.gate(1e-15 + 0.99 * f, 1e-15, kind, w).ok and not C.gate(1e-15 + 1.01 * f, 1e-15, kind, w).ok
        assert C.gate(1e-15 - 0.99 * f, 1e-15, kind, w).ok and not C.gate(1e-15 - 1.01 * f, 1e-15, kind, w).ok
    assert C.gate("negative_unate", "negative_unate", "sense", w).ok
    assert not C.gate("positive_unate", "negative_unate", "sense", w).ok


# ---------------------------------------------------------------------------------------------- planted faults

def _fails_naming(rows, cell, pin, entry, corner):
    bad = [r for r in failing(rows) if f"{cell} {pin} {entry}" in r.msg and f"({corner})" in r.msg]
    assert bad, f"no failure naming {cell} {pin} {entry} ({corner}); failures: " + \
        "; ".join(r.msg for r in failing(rows)[:5])
    return bad


def test_planted_rise_fall_swapped(measured):
    lines = text("typ").splitlines()
    for sp in groups(lines, "dcvs_nand2_x1", "Y", related="B"):
        a, b = _values(lines, *sp, "cell_rise"), _values(lines, *sp, "cell_fall")
        for i, j in zip(a, b):
            lines[i], lines[j] = lines[j], lines[i]
    rows = run(lines, measured, "typ")
    _fails_naming(rows, "dcvs_nand2_x1", "B->Y", "cell_rise", "typ")
    _fails_naming(rows, "dcvs_nand2_x1", "B->Y", "cell_fall", "typ")


@pytest.mark.parametrize("corner", CORNERS)
def test_planted_sense_flipped(measured, corner):
    lines = text(corner).splitlines()
    for sp in groups(lines, "dcvs_nand2_x1", "Y", related="B"):
        set_attr(lines, sp, "timing_sense", "positive_unate")
    _fails_naming(run(lines, measured, corner), "dcvs_nand2_x1", "B->Y", "timing_sense", corner)


def test_planted_capacitance_halved_and_leakage_doubled(measured):
    lines = text("typ").splitlines()
    sp = pin_span(lines, "dcvs_nand2_x1", "B")
    for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
        set_attr(lines, sp, a, f"{float(_attr(lines, *sp, a)) / 2:.7g}")
    sp = leak_span(lines, "dcvs_maj3_x2", "!A&A_N&B&!B_N&C&!C_N")
    set_attr(lines, sp, "value", f"{float(_attr(lines, *sp, 'value')) * 2:.7g}")
    rows = run(lines, measured, "typ")
    _fails_naming(rows, "dcvs_nand2_x1", "B", "rise_capacitance", "typ")
    _fails_naming(rows, "dcvs_nand2_x1", "B", "fall_capacitance", "typ")
    _fails_naming(rows, "dcvs_maj3_x2", "state !A&A_N&B&!B_N&C&!C_N", "leakage_power", "typ")


def test_planted_delay_halved_and_doubled(measured):
    lines = text("typ").splitlines()
    for sp in groups(lines, "dcvs_xor2_x1", "Y", related="A"):
        scale_table(lines, sp, "cell_rise", 0.5)
    for sp in groups(lines, "cmos2dcvs", "Y_N", related="A"):
        scale_table(lines, sp, "cell_fall", 2.0)
    rows = run(lines, measured, "typ")
    _fails_naming(rows, "dcvs_xor2_x1", "A->Y", "cell_rise", "typ")
    _fails_naming(rows, "cmos2dcvs", "A->Y_N", "cell_fall", "typ")


def test_planted_best_vector_in_the_default_arc(measured):
    """dcvs_maj3_x2 B->Y_N: the vectors' cell_fall differ ~2x; the best one's tables in the default arc fail."""
    lines = text("typ").splitlines()
    cond = [g for g in groups(lines, "dcvs_maj3_x2", "Y_N", related="B") if _attr(lines, *g, "when")]
    dflt = groups(lines, "dcvs_maj3_x2", "Y_N", related="B", when="default")[0]

    def first(sp):
        return float(re.findall(r'"([^",]*)', lines[_values(lines, *sp, "cell_fall")[0]])[0])
    best, worst = min(cond, key=first), max(cond, key=first)
    assert first(worst) > 1.8 * first(best), (first(worst), first(best))
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        copy_table(lines, best, dflt, t)
    _fails_naming(run(lines, measured, "typ"), "dcvs_maj3_x2", "B->Y_N", "cell_fall [default]", "typ")


def test_planted_point_outside_the_table(measured):
    """A table whose index_1 starts above the measured slew: the lookup fails, naming cell, pin and point."""
    lines = text("typ").splitlines()
    sp = groups(lines, "dcvs_nand2_x1", "Y", related="B", when="A&!A_N")[0]
    t = next(k for k in range(*sp) if lines[k].strip().startswith("cell_fall ("))
    i1 = next(k for k in range(t, sp[1]) if "index_1" in lines[k])
    n = len(re.search(r'"([^"]*)"', lines[i1]).group(1).split(","))   # as many points as the table has rows
    lines[i1] = re.sub(r'"[^"]*"', '"' + ", ".join(f"{5 + k}" for k in range(n)) + '"', lines[i1])   # 5 ns and up
    bad = _fails_naming(run(lines, measured, "typ"), "dcvs_nand2_x1", "B->Y", "cell_fall [when A&!A_N]", "typ")
    assert any("outside index_1" in r.msg and "slew" in r.msg for r in bad)


def test_old_format_without_conditional_groups_fails(measured):
    """The Liberty before issue 17 (one group per pin pair, first vector only) is caught as such."""
    lines = text("typ").splitlines()
    for out in ("Y", "Y_N"):
        for sp in sorted(groups(lines, "dcvs_maj3_x2", out), reverse=True):
            if _attr(lines, *sp, "when"):
                del lines[sp[0]:sp[1] + 1]
    bad = failing(run(lines, measured, "typ"))
    assert any("dcvs_maj3_x2 B->Y_N timing [when" in r.msg and "no conditional timing group" in r.msg for r in bad)


def test_report_lists_every_entry(measured, tmp_path):
    """One row per entry (an event's X and X_N arcs in one row where they agree), failures first."""
    rows = {c: C.check_text(text(c), measured[c]) for c in CORNERS}
    out = C.report(rows, measured, tmp_path / "liberty_check.md")
    lines = [ln for ln in out.splitlines() if ln.endswith("| pass |") or "| **FAIL**" in ln]
    assert len(lines) == sum(len(C._merged(rs)) for rs in rows.values())
    assert sum(len(rs) for rs in rows.values()) <= 2 * len(lines)
    for c, rs in rows.items():
        bad = failing(rs)
        assert f"## {c}: {len(rs) - len(bad)} of {len(rs)} entries pass, {len(bad)} fail" in out
        assert {r.where.cell for r in bad} <= {ln.split(" | ")[0][2:] for ln in lines if "**FAIL**" in ln}
    for k, t in C.TOL.items():
        assert f"| {k} | {t * 100:g} %" in out
    assert "ngspice runs" in out
