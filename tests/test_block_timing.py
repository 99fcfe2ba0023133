"""Block timing from one spec (tech/timing.tech, flow/block_sta.py): what OpenSTA applied against the
spec at every corner, each value changed in the flow named; the corners against the Liberty headers;
the gates (setup, hold, max transition, a corner that misses) just inside and just past their limits.

One routed block (tests/cases/block_ff2.v: two dff_r, CLK as the clock; about 10 s without sign-off);
every other run re-times it with OpenSTA (about 0.3 s each).
"""
import json
import re
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "flow"))
import block  # noqa: E402
import block_sta  # noqa: E402
import spec_check  # noqa: E402
from _patches import patched_module  # noqa: E402
from tech import tech  # noqa: E402
from views import libparse  # noqa: E402

SPEC_FILE = REPO / "tech" / "timing.tech"
LIB = REPO / "views" / "lib"
TOP = "block_ff2"
OUT = REPO / "build" / "test_block_timing"


@pytest.fixture(scope="module")
def routed():
    """block_ff2 placed, routed and timed by flow/block.py (no sign-off): (out dir, ports, result)."""
    assert (REPO / "build/fflib/dff_r.gds").is_file(), "run make ff-cells"
    shutil.rmtree(OUT, ignore_errors=True)
    block.main(["--netlist", str(REPO / f"tests/cases/{TOP}.v"), "--out", str(OUT), "--skip-signoff", "--sim-corners"])
    res = json.loads((OUT / "result.json").read_text())
    assert "error" not in res, res.get("error")
    _, ports, _ = block.parse_netlist(OUT / f"{TOP}.routed.v")
    return OUT, ports, res


def _copy(routed, where):
    """A fresh run folder holding the routed netlist and the SPEFs of the routed block."""
    out, _, _ = routed
    where.mkdir(parents=True, exist_ok=True)
    for f in [out / f"{TOP}.routed.v", *out.glob(f"{TOP}*.spef")]:
        shutil.copy(f, where / f.name)
    return where


def _spefs(d):
    return {rc: d / f"{TOP}_{rc}.spef" for rc in ("rc_typ", "rc_max", "rc_min")}


def _time(routed, where, corner, spec=None, spefs=None, sta=block_sta):
    """Re-time the routed block at `corner` in `where` with the flow (or a patched copy of it, sta):
    (result, the spec check's findings against tech/timing.tech)."""
    _, ports, _ = routed
    d = _copy(routed, where)
    spec = spec or block_sta.load()
    r = sta.run_corner(d, TOP, LIB, corner, spec, ports, spefs or _spefs(d))
    return r, spec_check.check(d, TOP, corner)


def _edited(routed, where, corner, sdc=None, tcl=None):
    """The flow's run at `corner`, then its SDC (or STA script) edited by the test and OpenSTA run again
    on it: a set-up that differs from what the flow writes, with no switch in the flow. -> (parsed
    result, the spec check's findings)."""
    r, _ = _time(routed, where, corner)
    for name, edit in ((f"sta_{corner}.sdc", sdc), (f"sta_{corner}.tcl", tcl)):
        if edit:
            f = where / name
            text = f.read_text()
            new = edit(text)
            assert new != text, f"the edit changed nothing in {name}"
            f.write_text(new)
    rc, text = block_sta._run([block_sta.STA, "-no_init", "-no_splash", "-exit", where / f"sta_{corner}.tcl"],
                              where / f"sta_{corner}.log")
    r2 = dict(block_sta.parse(text), rc=rc, slack_setup=r["slack_setup"], slack_hold=r["slack_hold"], period=r["period"])
    return r2, spec_check.check(where, TOP, corner)


def _spec_with(tmp_path, **changes):
    """A copy of the spec with some values replaced (name -> new value text), reasons kept."""
    text = SPEC_FILE.read_text()
    for k, val in changes.items():
        text, n = re.subn(rf"^({re.escape(k)}\s+)([^#]*?)(\s*#)", lambda m: f"{m.group(1)}{val}{m.group(3)}", text,
                          count=1, flags=re.M)
        assert n == 1, k
    p = tmp_path / "timing.tech"
    p.write_text(text)
    return block_sta.load(p)


# ------------------------------------------------------------------------------------------------
# the spec file

def test_spec_reader_names_file_and_line(tmp_path):
    lines = SPEC_FILE.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("output.load"))
    for bad, at, why in ((re.sub(r"\s*#.*", "", lines[i]), i + 1, "has no reason"), ("output.load", i + 1, "has no value"),
                         (lines[i] + "\n" + lines[i], i + 2, rf"defined twice \(first at line {i + 1}\)")):
        p = tmp_path / "t.tech"
        p.write_text("\n".join(lines[:i] + [bad] + lines[i + 1:]) + "\n")
        with pytest.raises(tech.TechError, match=rf"t.tech:{at}: 'output.load' {why}"):
            block_sta.load(p)
    p.write_text(SPEC_FILE.read_text().replace("output.load              0.005", "output.load              5fF"))
    with pytest.raises(block_sta.SpecError, match=rf"t.tech:{i + 1}: 'output.load' value '5fF' is not a number"):
        block_sta.load(p)
    p.write_text("\n".join(ln for ln in lines if not ln.startswith("corner.fast.rc ")) + "\n")
    with pytest.raises(block_sta.SpecError, match="has no 'corner.fast.rc'"):
        block_sta.load(p)


# (what is written into a copy of the spec, where, what both readers must say): an unknown name, a
# corner's name for a corner that is not in 'corners', a per-block period for a block the project lacks
UNKNOWN = [
    ("clock.uncertainty 0.05  # one uncertainty for both sides", "clock.uncertainty.hold", "'clock.uncertainty' is not a name"),
    ("corner.tpy.input.delay.max 0.44  # a misspelt corner", "corner.typ.input.delay.min", "'corner.tpy.input.delay.max'"),
    ("clock.period.block_dsl 15.0  # a misspelt block", "clock.period.block_mixed", "'clock.period.block_dsl'"),
    ("derate.cell.late.data 1.10  # a data-only derate", "derate.net.late", "'derate.cell.late.data' is not a name"),
]


@pytest.mark.parametrize("line,after,why", UNKNOWN, ids=[u[0].split()[0] for u in UNKNOWN])
def test_an_unknown_spec_name_fails_naming_file_and_line(tmp_path, line, after, why):
    """The flow's reader (block_sta.load) and the spec check's own (spec_check.read_spec) refuse it."""
    lines = SPEC_FILE.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(after + " "))
    p = tmp_path / "t.tech"
    p.write_text("\n".join(lines[:i + 1] + [line] + lines[i + 1:]) + "\n")
    with pytest.raises(block_sta.SpecError, match=rf"t.tech:{i + 2}: {why}"):
        block_sta.load(p)
    with pytest.raises(spec_check.CheckError, match=rf"t.tech:{i + 2}: {why}"):
        spec_check.read_spec(p)


def test_spec_check_reader_names_file_and_line(tmp_path):
    lines = SPEC_FILE.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("output.load"))
    p = tmp_path / "t.tech"
    for bad, why in ((re.sub(r"\s*#.*", "", lines[i]), "has no reason"), ("output.load  # why", "has no value"),
                     (lines[i].replace("0.005", "5fF"), "value '5fF' is not a number"),
                     (lines[i].replace("0.005", "0.005 0.006"), r"needs 1 value\(s\), has 2")):
        p.write_text("\n".join(lines[:i] + [bad] + lines[i + 1:]) + "\n")
        with pytest.raises(spec_check.CheckError, match=rf"t.tech:{i + 1}: 'output.load' {why}"):
            spec_check.read_spec(p)
    p.write_text("\n".join(ln for ln in lines if not ln.startswith("clock.uncertainty.hold ")) + "\n")
    with pytest.raises(spec_check.CheckError, match="no 'clock.uncertainty.hold' line"):
        spec_check.read_spec(p)
    with pytest.raises(spec_check.CheckError, match="cannot read the timing spec"):
        spec_check.read_spec(tmp_path / "none.tech")


def test_a_bad_spec_ends_the_run_with_its_line_not_a_traceback(routed, tmp_path):
    """flow/block_sta.py and flow/block.py given a spec line without a reason: one error line naming
    file and line, no Python traceback; the STA section names the spec it read."""
    import subprocess
    out, _, _ = routed
    lines = SPEC_FILE.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("output.load"))
    p = tmp_path / "t.tech"
    p.write_text("\n".join(lines[:i] + [re.sub(r"\s*#.*", "", lines[i])] + lines[i + 1:]) + "\n")
    for cmd in ([sys.executable, REPO / "flow/block_sta.py", "--out", out, "--top", TOP, "--spec", p],
                [sys.executable, REPO / "flow/block.py", "--netlist", REPO / f"tests/cases/{TOP}.v", "--out", tmp_path / "b",
                 "--spec", p, "--stop-after-pg"]):
        r = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
        assert r.returncode != 0 and "Traceback" not in r.stdout + r.stderr, r.stdout[-2000:] + r.stderr[-2000:]
        assert f"t.tech:{i + 1}: 'output.load' has no reason" in r.stdout + r.stderr, r.stdout[-2000:] + r.stderr[-2000:]
    spec = block_sta.load()
    res = {"typ": _time(routed, tmp_path / "s", "typ")[0]}
    assert block_sta.section(TOP, res, "some/other.tech").splitlines()[0] == f"STA per corner ({TOP}; spec some/other.tech):"
    assert spec  # the default spec still loads


def test_every_spec_line_has_a_reason_and_every_corner_its_values():
    spec = block_sta.load()
    assert all(e.reason for e in spec.values())
    assert list(spec["corners"].values) == list(block.CORNERS) == ["typ", "slow", "fast"]
    # the kit offers one RC set: the corners pair with it as extracted (typ) or scaled (slow: max, fast: min)
    assert [spec[f"corner.{c}.rc"].values[0] for c in ("typ", "slow", "fast")] == ["rc_typ", "rc_max", "rc_min"]
    r_max, c_max = map(float, spec["rc.rc_max"].values)
    r_min, c_min = map(float, spec["rc.rc_min"].values)
    assert r_max > 1 and c_max > 1 and r_min < 1 and c_min < 1
    assert float(spec["derate.cell.late"].values[0]) > 1 > float(spec["derate.cell.early"].values[0])
    assert float(spec["derate.net.late"].values[0]) > 1 > float(spec["derate.net.early"].values[0])


def _dff_r(corner):
    """dff_r's figures from the flip-flop Liberty of the corner."""
    g = libparse.parse((LIB / f"imslice_ff_{corner}.lib").read_text())
    cell = [c for c in g.sub("cell") if c.args[0] == "dff_r"][0]
    out = {"clkq": [], "setup": [], "hold": [], "tr10": []}
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            kind = t.attr("timing_type")
            for tab in t.groups:
                vals = [x for row in libparse.floats(tab.attr("values")) for x in row] if tab.attr("values") else []
                if kind == "rising_edge" and tab.kind in ("cell_rise", "cell_fall"):
                    out["clkq"] += vals
                elif kind == "rising_edge" and tab.kind in ("rise_transition", "fall_transition"):
                    idx2 = libparse.floats(tab.attr("index_2"))[0]
                    n2 = len(idx2)
                    out["tr10"] += [v for k, v in enumerate(vals) if idx2[k % n2] == 0.01]
                elif kind in ("setup_rising", "hold_rising") and tab.kind.endswith("constraint"):
                    out[kind.split("_")[0]] += vals
    return out


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_spec_environment_is_dff_r_at_its_corner(corner):
    """The I/O values are dff_r's own at the corner, rounded outward by less than 10 ps; max_transition
    is the largest input transition the corner's Liberty holds."""
    spec = block_sta.load()
    v = lambda k: float(spec[f"corner.{corner}.{k}"].values[0])  # noqa: E731
    f = _dff_r(corner)
    assert f["clkq"] and f["setup"] and f["hold"] and f["tr10"], f
    assert 0 <= v("input.delay.max") - max(f["clkq"]) < 0.01
    assert 0 <= min(f["clkq"]) - v("input.delay.min") < 0.01
    assert 0 <= v("output.delay.max") - max(f["setup"]) < 0.01
    assert 0 <= -max(f["hold"]) - v("output.delay.min") < 0.01
    assert 0 <= v("input.transition") - max(f["tr10"]) < 0.01
    text = re.sub(r"(lu_table|power_lut)_template \(\w+\) \{.*?\}", "", (LIB / f"imslice_{corner}.lib").read_text(), flags=re.S)
    idx1 = max(float(x) for m in re.findall(r'index_1 \("([^"]*)"\)', text) for x in m.split(","))
    assert v("max_transition") == idx1


# ------------------------------------------------------------------------------------------------
# what the flow applied, against the spec

@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_flow_applies_the_spec(routed, corner):
    out, ports, res = routed
    assert res["sta_applied"][corner] == [], res["sta_applied"][corner]
    assert spec_check.check(out, TOP, corner) == []
    assert res["checks"][f"STA {corner} applied = spec"][0] == "PASS"
    # what the check read: OpenSTA's own write_sdc holds the spec's clock, uncertainty and RC set
    spec = block_sta.load()
    got, _, foreign = spec_check.held(out / f"applied_{corner}.sdc", TOP)
    assert foreign == []
    assert got[("clock", "clk")] == ((float(spec["clock.period"].values[0]), (0.0, 5.0)), ("CLK",))
    for side in ("setup", "hold"):
        assert got[("uncertainty", side, "clk")] == float(spec[f"clock.uncertainty.{side}"].values[0]) > 0
    log = (out / f"sta_{corner}.log").read_text()
    rc = spec[f"corner.{corner}.rc"].values[0]
    assert re.search(rf"^APPLIED spef \S+_{rc}\.spef$", log, re.M)


# (spec name the check must give, the written SDC or STA script edited: old text, new text); all at slow
SDC_CHANGES = [
    ("clock.period", "sdc", "-period 10 ", "-period 10.001 "),
    ("clock.port", "sdc", "-period 10 [get_ports {CLK}]", "-period 10"),
    ("clock.propagated", "sdc", "set_propagated_clock [all_clocks]\n", ""),
    ("clock.uncertainty.setup", "sdc", "-setup 0.05 ", "-setup 0.049 "),
    ("clock.uncertainty.hold", "sdc", "-hold 0.02 ", "-hold 0.021 "),
    ("corner.slow.input.delay.max", "sdc", "input_delay -max 0.7 ", "input_delay -max 0.701 "),
    ("corner.slow.input.delay.min", "sdc", "input_delay -min 0.34 ", "input_delay -min 0.339 "),
    ("corner.slow.output.delay.max", "sdc", "output_delay -max -0.01 ", "output_delay -max -0.009 "),
    ("corner.slow.output.delay.min", "sdc", "output_delay -min -0.35 ", "output_delay -min -0.351 "),
    ("corner.slow.input.transition", "sdc", "set_input_transition 0.19 ", "set_input_transition 0.191 "),
    ("output.load", "sdc", "set_load 0.005 ", "set_load 0.0051 "),
    ("derate.cell.late", "sdc", "-late -cell_delay 1.05", "-late -cell_delay 1.051"),
    ("derate.cell.early", "sdc", "-early -cell_delay 0.95", "-early -cell_delay 0.949"),
    ("derate.net.late", "sdc", "-late -net_delay 1.05", "-late -net_delay 1.051"),
    ("derate.net.early", "sdc", "-early -net_delay 0.95", "-early -net_delay 0.949"),
    ("corner.slow.max_transition", "sdc", "set_max_transition 4.5 ", "set_max_transition 4.49 "),
    ("limit.max_capacitance", "sdc", "set_max_capacitance 0.064 ", "set_max_capacitance 0.065 "),
    ("limit.max_capacitance.inputs", "sdc", "set_max_capacitance 0.03 ", "set_max_capacitance 0.031 "),
    ("limit.max_fanout", "sdc", "set_max_fanout 8 ", "set_max_fanout 9 "),
    ("corner.slow.liberty", "tcl", "imslice_ff_slow.lib", "imslice_ff_typ.lib"),
    ("corner.slow.rc", "tcl", "_rc_max.spef", "_rc_typ.spef"),
]
# what the same change moves with it: the Liberty's header, the RC set's factors
ALSO = {"corner.slow.liberty": {"corner.slow.conditions"}, "corner.slow.rc": {"rc.rc_max"},
        "clock.port": {"clock.propagated"}}   # a virtual clock has nothing to propagate


@pytest.mark.parametrize("name,kind,old,new", SDC_CHANGES, ids=[c[0] for c in SDC_CHANGES])
def test_a_value_changed_in_the_set_up_is_named(routed, tmp_path, name, kind, old, new):
    edit = lambda text: text.replace(old, new)  # noqa: E731
    _, bad = _edited(routed, tmp_path, "slow", **{kind: edit})
    assert any(m.startswith(f"{name} (") for m in bad), bad
    named = {m.split(" (")[0] for m in bad if not m.startswith("OpenSTA holds")}
    assert named <= {name} | ALSO.get(name, set()), bad


# commands the spec does not name, added to the written SDC: each is named as OpenSTA holds it
FOREIGN = [
    ("set_false_path -setup -to [all_outputs]", "set_false_path"),
    ("set_multicycle_path 2 -setup -from [all_inputs]", "set_multicycle_path"),
    ("set_max_delay 3 -from [get_ports d]", "set_max_delay"),
    ("set_clock_latency 0.1 [all_clocks]", "set_clock_latency"),   # ideal latency: OpenSTA then drops the propagation
    ("set_clock_latency -source 0.1 [all_clocks]", "set_clock_latency -source"),
    ("set_clock_transition 0.05 [all_clocks]", "set_clock_transition"),
    ("set_case_analysis 0 [get_ports RESET_B]", "set_case_analysis"),
    ("set_disable_timing [get_cells f0] -from CLK -to Q", "set_disable_timing"),
    ("set_driving_cell -lib_cell dcvs_buf_x2 -pin Y [get_ports d]", "set_driving_cell"),
    ("set_max_transition -clock_path 0.5 [all_clocks]", "-clock_path"),
    ("set_clock_uncertainty 0.1 -from [get_clocks clk] -to [get_clocks clk]", "set_clock_uncertainty -from"),
    ("set_timing_derate -late -cell_check 1.02", "cell_check"),
    ("set_timing_derate -late -cell_delay 1.05 [get_cells f0]", "set_timing_derate"),
]


@pytest.mark.parametrize("line,word", FOREIGN, ids=[w for _, w in FOREIGN])
def test_a_command_the_spec_does_not_name_is_named(routed, tmp_path, line, word):
    _, bad = _edited(routed, tmp_path, "slow", sdc=lambda text: text + line + "\n")
    assert any(m.startswith("OpenSTA holds") and word in m for m in bad), bad
    moved = {"set_clock_latency": {"clock.propagated"}}.get(word, set())   # what the command changes with it
    assert {m.split(" (")[0] for m in bad if not m.startswith("OpenSTA holds")} == moved, bad


def test_a_data_only_derate_and_a_changed_uncertainty_are_named(routed, tmp_path):
    """A late cell derate on data paths only (the clock paths keep OpenSTA's 1.0) and a negative setup
    uncertainty: each names its spec line."""
    _, bad = _edited(routed, tmp_path / "d", "slow", sdc=lambda t: t.replace("-late -cell_delay", "-late -data -cell_delay"))
    assert bad and {m.split(" (")[0] for m in bad} == {"derate.cell.late"} and all("clock/" in m for m in bad), bad
    _, bad = _edited(routed, tmp_path / "u", "slow", sdc=lambda t: t.replace("-setup 0.05 ", "-setup -0.3 "))
    assert [m.split(" (")[0] for m in bad] == ["clock.uncertainty.setup"] and "OpenSTA -0.3" in bad[0], bad


# patches under tests/patches/ planted in a copy of flow/block_sta.py: (patch, the names the check must give)
PATCHES = [
    ("block_sta_values_input_delay.patch", {"corner.slow.input.delay.max"}),
    ("block_sta_values_derates_one.patch", {"derate.cell.late", "derate.cell.early", "derate.net.late", "derate.net.early"}),
    ("block_sta_values_period.patch", {"clock.period"}),
    ("block_sta_values_rc.patch", {"corner.slow.rc", "rc.rc_max"}),
    ("block_sta_sdc_uncertainty.patch", {"clock.uncertainty.setup"}),
    ("block_sta_sdc_data_derate.patch", {"derate.cell.late"}),
    ("block_sta_sdc_false_path.patch", {"set_false_path"}),
]


@pytest.mark.parametrize("patch,names", PATCHES, ids=[p for p, _ in PATCHES])
def test_a_flow_bug_is_named_by_the_spec_check(routed, tmp_path, patch, names):
    bad_flow = patched_module(REPO / "flow" / "block_sta.py", REPO / "tests" / "patches" / patch, tmp_path)
    _, bad = _time(routed, tmp_path / "run", "slow", sta=bad_flow)
    got = {m.split(" (")[0] for m in bad if not m.startswith("OpenSTA holds")}
    got |= {n for n in names for m in bad if m.startswith("OpenSTA holds") and n in m}
    assert got == names, bad


def test_an_rc_set_scaled_wrong_is_named(routed, tmp_path):
    """The SPEF the slow corner reads is named as the max-RC set but holds the min-RC scaling: its
    totals over the raw extraction name the set."""
    d = _copy(routed, tmp_path / "x")
    wrong = d / "wrong" / f"{TOP}_rc_max.spef"
    wrong.parent.mkdir()
    shutil.copy(d / f"{TOP}_rc_min.spef", wrong)
    _, bad = _time(routed, tmp_path / "x", "slow", spefs=dict(_spefs(d), rc_max=wrong))
    assert [m.split(" (")[0] for m in bad] == ["rc.rc_max"], bad
    assert "R x0.8500, C x0.9000 over the raw extraction" in bad[0], bad


def test_a_port_left_without_input_delay_or_load_is_named(routed, tmp_path):
    _, bad = _edited(routed, tmp_path / "i", "typ", sdc=lambda t: t.replace(
        "set_input_delay -min 0.21 -clock clk", "set_input_delay -min 0.21 -clock clk [get_ports RESET_B] ;#"))
    assert bad and all(m.startswith("corner.typ.input.delay.min (") and "nothing on d" in m for m in bad), bad
    _, bad = _edited(routed, tmp_path / "o", "typ", sdc=lambda t: t.replace("set_load 0.005 [all_outputs]", "set_load 0.005 [get_ports {}]"))
    assert bad and all(m.startswith("output.load (") and "nothing on q" in m for m in bad), bad


def test_the_spec_check_fails_when_its_input_is_missing_or_garbled(routed, tmp_path):
    out, _, _ = routed
    d = _copy(routed, tmp_path / "x")
    for f in ("sta_typ.log", "applied_typ.sdc"):
        shutil.copy(out / f, d / f)
    assert spec_check.check(d, TOP, "typ") == []
    (d / "applied_typ.sdc").write_text((out / "applied_typ.sdc").read_text().replace("[get_ports {d}]", "[get_ports {d}", 1))
    with pytest.raises(spec_check.CheckError, match=r"applied_typ.sdc:\d+: unbalanced bracket"):
        spec_check.check(d, TOP, "typ")
    (d / "applied_typ.sdc").unlink()
    with pytest.raises(spec_check.CheckError, match="write_sdc is missing"):
        spec_check.check(d, TOP, "typ")
    shutil.copy(out / "applied_typ.sdc", d / "applied_typ.sdc")
    (d / "sta_typ.log").write_text(re.sub(r"^APPLIED port .*\n", "", (out / "sta_typ.log").read_text(), flags=re.M))
    with pytest.raises(spec_check.CheckError, match="no 'APPLIED port' line"):
        spec_check.check(d, TOP, "typ")
    (d / "sta_typ.log").unlink()
    with pytest.raises(spec_check.CheckError, match="the STA log is missing"):
        spec_check.check(d, TOP, "typ")


# ------------------------------------------------------------------------------------------------
# the corners against the Liberty headers

def test_liberty_headers_are_the_spec_corners(tmp_path):
    spec = block_sta.load()
    assert block_sta.header_mismatches(spec, LIB) == []
    # a swapped corner in the spec: slow names the typ files
    swapped = _spec_with(tmp_path, **{"corner.slow.liberty": "imslice_typ.lib imslice_ff_typ.lib"})
    bad = block_sta.header_mismatches(swapped, LIB)
    assert len(bad) == 2 and all(m.startswith("corner.slow.liberty (") and "says ('typ', 1.0, 1.2, 27.0)" in m for m in bad), bad
    # a Liberty file whose header is another corner's
    v = tmp_path / "views"
    shutil.copytree(LIB, v)
    t = (v / "imslice_ff_fast.lib").read_text()
    (v / "imslice_ff_fast.lib").write_text(t.replace("temperature : -40;", "temperature : 25;"))
    bad = block_sta.header_mismatches(spec, v)
    assert len(bad) == 1 and bad[0].startswith("corner.fast.liberty (") and "imslice_ff_fast.lib" in bad[0], bad
    # the spec's own conditions wrong
    bad = block_sta.header_mismatches(_spec_with(tmp_path, **{"corner.typ.conditions": "typ 1 1.2 25"}), LIB)
    assert len(bad) == 2 and all(m.startswith("corner.typ.liberty (") for m in bad), bad


# ------------------------------------------------------------------------------------------------
# gates, just inside and just past

def _corners(routed, where, spec):
    """{corner: parsed result} of the routed block timed at every corner with `spec`."""
    return {c: _time(routed, where / c, c, spec=spec)[0] for c in ("typ", "slow", "fast")}


def test_setup_gate_one_corner_alone(routed, tmp_path):
    """The period at which the slow corner's setup slack is -1 ps fails naming the corner while typ and
    fast pass; +1 ps passes at every corner."""
    out, _, res = routed
    need = {c: res["sta"][c]["period"] - res["sta"][c]["setup"]["wns"] for c in ("typ", "slow", "fast")}
    assert need["slow"] > max(need["typ"], need["fast"]) + 0.01, need
    for d, state in ((-0.001, "FAIL"), (0.001, "PASS")):
        rs = _corners(routed, tmp_path / str(d), _spec_with(tmp_path, **{"clock.period": f"{need['slow'] + d:.4f}"}))
        assert rs["slow"]["setup"]["wns"] == pytest.approx(d, abs=2e-4), rs["slow"]["setup"]
        verdicts = {c: block_sta.verdict(c, r)[f"STA {c} setup"][0] for c, r in rs.items()}
        assert verdicts == {"typ": "PASS", "slow": state, "fast": "PASS"}, (d, verdicts)


def _slack_from(d, port, corner="typ"):
    """Hold slack of the worst path from `port` (OpenSTA on the run folder's own set-up)."""
    tcl = (d / f"sta_{corner}.tcl").read_text().replace('puts "REPORT end"', f'puts "REPORT from"\n'
                                                       f'report_checks -from [get_ports {port}] -path_delay min -digits 4')
    (d / "from.tcl").write_text(tcl)
    _, text = block_sta._run([block_sta.STA, "-no_init", "-no_splash", "-exit", d / "from.tcl"], d / "from.log")
    return block_sta._path(block_sta._section(text, "from"))[3]


def test_hold_gate_one_corner_alone(routed, tmp_path):
    """The earliest input arrival at fast at which the hold slack of d -> f0 is -1 ps fails naming the
    fast corner while typ and slow pass; +1 ps passes (the flip-flop to flip-flop hold, f0 -> f1, stays
    above both)."""
    r0, _ = _time(routed, tmp_path / "0", "fast")
    d0 = r0["values"]["corner.fast.input.delay.min"]
    base = d0 - _slack_from(tmp_path / "0", "d", "fast")
    assert r0["hold"]["wns"] > 0.002, r0["hold"]
    for d, state in ((-0.001, "FAIL"), (0.001, "PASS")):
        rs = _corners(routed, tmp_path / str(d), _spec_with(tmp_path, **{"corner.fast.input.delay.min": f"{base + d:.4f}"}))
        assert rs["fast"]["hold"]["wns"] == pytest.approx(d, abs=2e-4) and rs["fast"]["hold"]["start"] == "d", rs["fast"]["hold"]
        verdicts = {c: block_sta.verdict(c, r)[f"STA {c} hold"][0] for c, r in rs.items()}
        assert verdicts == {"typ": "PASS", "slow": "PASS", "fast": state}, (d, verdicts)


def test_a_block_that_meets_typ_and_misses_slow_fails(routed, tmp_path):
    """A period between the typ and the slow requirement: the flow passes typ setup, fails slow setup and
    exits non-zero naming it."""
    out, _, res = routed
    need = {c: res["sta"][c]["period"] - res["sta"][c]["setup"]["wns"] for c in ("typ", "slow")}
    assert need["slow"] > need["typ"] + 0.05, need
    p = _spec_with(tmp_path, **{"clock.period": f"{(need['typ'] + need['slow']) / 2:.4f}"})
    rc = block.main(["--netlist", str(REPO / f"tests/cases/{TOP}.v"), "--out", str(out), "--reuse",
                     "--skip-signoff", "--sim-corners", "--spec", str(Path(p["corners"].file))])
    ck = json.loads((out / "result.json").read_text())["checks"]
    assert ck["STA typ setup"][0] == "PASS" and ck["STA fast setup"][0] == "PASS", ck
    assert ck["STA slow setup"][0] == "FAIL" and "WNS -" in ck["STA slow setup"][1], ck["STA slow setup"]
    assert rc == 1


def test_unclocked_register_pins_fail(routed, tmp_path):
    """The flip-flops timed against a virtual clock (not on CLK): their clock pins are unclocked, the
    constraints check names them, and the spec check names the clock port."""
    r, bad = _edited(routed, tmp_path, "typ", sdc=lambda t: t.replace("-period 10 [get_ports {CLK}]", "-period 10"))
    v = block_sta.verdict("typ", r)["STA typ constraints"]
    assert v[0] == "FAIL" and "unclocked" in v[1], v
    assert any(m.startswith("clock.port (") for m in bad), bad


def test_negative_slack_is_never_a_pass():
    """The verdict from parsed numbers: setup or hold WNS below the spec's required slack fails."""
    base = {"rc": 0, "warnings": [], "limit_violations": [], "worst_limits": {}, "check_setup": [],
            "slack_setup": 0.0, "slack_hold": 0.0}
    path = {"tns": 0.0, "start": "a", "end": "y", "arrival": 1.0, "no_paths": False}
    for s, h, want in ((-0.0001, 0.1, ("FAIL", "PASS")), (0.1, -0.0001, ("PASS", "FAIL")), (0.0, 0.0, ("PASS", "PASS"))):
        v = block_sta.verdict("typ", dict(base, setup=dict(path, wns=s), hold=dict(path, wns=h)))
        assert (v["STA typ setup"][0], v["STA typ hold"][0]) == want, (s, h, v)


@pytest.mark.parametrize("check,key,fmt,probe_at,least", [
    ("max slew", "corner.typ.max_transition", "{:.6f}", "0.001", 3),
    ("max capacitance", "limit.max_capacitance", "{:.6f}", "0.0001", 3),
    ("max capacitance", "limit.max_capacitance.inputs", "{:.6f}", "0.0001", 1),   # the data input ports alone
    ("max fanout", "limit.max_fanout", "{:g}", "0", 3)])
def test_limit_gates(routed, tmp_path, check, key, fmt, probe_at, least):
    """The spec's limit 1 % under the largest value any pin it covers has (fanout: one under) fails naming
    that pin; 0.1 % above it (fanout: at it) passes. A probe with a tiny limit lists the pins' values."""
    probe, _ = _time(routed, tmp_path / "probe", "typ", spec=_spec_with(tmp_path, **{key: probe_at}))
    rows = [x for x in probe["limit_violations"] if x["check"] == check]
    assert len(rows) >= least, probe["limit_violations"]
    if key.endswith(".inputs"):
        assert {x["pin"] for x in rows} <= {"d", "RESET_B"}, rows
    top = max(rows, key=lambda x: x["value"])
    cases = ((top["value"] - 1, "FAIL"), (top["value"], "PASS")) if check == "max fanout" else \
            ((top["value"] / 1.01, "FAIL"), (top["value"] * 1.001, "PASS"))
    for lim, state in cases:
        r, _ = _time(routed, tmp_path / f"{lim:g}", "typ", spec=_spec_with(tmp_path, **{key: fmt.format(lim)}))
        v = block_sta.verdict("typ", r)["STA typ limits"]
        mine = [x for x in r["limit_violations"] if x["check"] == check]
        assert v[0] == state, (lim, v)
        if state == "FAIL":
            assert top["pin"] in [x["pin"] for x in mine] and check in v[1], (top, v)
        else:
            assert not mine, mine


# ------------------------------------------------------------------------------------------------
# one corner, one item: a limit on one pin and on one port, a pulse width

def test_a_pin_limit_missed_at_one_corner_alone(routed, tmp_path):
    """The slow corner's max_transition 0.1 % under the largest slew of any pin at slow fails naming that
    pin at slow alone (typ and fast keep their own); 0.1 % over it passes everywhere. A probe with a tiny
    limit lists every pin's slew."""
    probe, _ = _time(routed, tmp_path / "probe", "slow", spec=_spec_with(tmp_path, **{"corner.slow.max_transition": "0.001"}))
    rows = [x for x in probe["limit_violations"] if x["check"] == "max slew"]
    assert len(rows) >= 3, rows
    top = max(rows, key=lambda x: x["value"])
    for lim, state in ((top["value"] / 1.001, "FAIL"), (top["value"] * 1.001, "PASS")):
        rs = _corners(routed, tmp_path / f"{lim:.6f}", _spec_with(tmp_path, **{"corner.slow.max_transition": f"{lim:.6f}"}))
        verdicts = {c: block_sta.verdict(c, r)[f"STA {c} limits"] for c, r in rs.items()}
        assert {c: v[0] for c, v in verdicts.items()} == {"typ": "PASS", "slow": state, "fast": "PASS"}, verdicts
        if state == "FAIL":
            # the net of that pin alone (a port and the pin that drives it carry one slew)
            same = {x["pin"] for x in rows if x["value"] == top["value"]}
            assert {x["pin"] for x in rs["slow"]["limit_violations"]} == same and len(same) <= 2, rs["slow"]["limit_violations"]
            assert top["pin"] in verdicts["slow"][1]


def test_a_port_limit_missed_at_one_corner_alone(routed, tmp_path):
    """The data input ports' max_capacitance 0.1 % under the largest port load at slow (the max-RC
    corner: C x1.1 on the wire) fails naming that port at slow alone; 0.1 % over it passes."""
    out, _, res = routed
    w = res["sta"]["slow"]["worst_limits"]["max capacitance"]
    assert w["pin"] in ("d", "RESET_B"), w
    for lim, state in ((w["value"] * 0.999, "FAIL"), (w["value"] * 1.001, "PASS")):
        rs = _corners(routed, tmp_path / f"{lim:.7f}", _spec_with(tmp_path, **{"limit.max_capacitance.inputs": f"{lim:.7f}"}))
        verdicts = {c: block_sta.verdict(c, r)[f"STA {c} limits"] for c, r in rs.items()}
        assert {c: v[0] for c, v in verdicts.items()} == {"typ": "PASS", "slow": state, "fast": "PASS"}, verdicts
        if state == "FAIL":
            assert [(x["check"], x["pin"]) for x in rs["slow"]["limit_violations"]] == [("max capacitance", w["pin"])], rs["slow"]["limit_violations"]


def _high(r, pin):
    return next(x for x in r["pulse_width"]["rows"] if x["pin"] == pin and x["side"] == "high")


def test_a_two_flop_chain_below_its_minimum_pulse_width_fails_naming_the_pin(routed, tmp_path):
    """The period whose clock-high time at f0/CLK is 1 ps under dff_r's min_pulse_width_high at slow
    fails the slow pulse-width check naming f0/CLK (typ and fast, whose minimums are shorter, pass);
    1 ps over it passes at every corner."""
    out, _, res = routed
    r0 = res["sta"]["slow"]
    h = _high(r0, "f0/CLK")
    skew = h["actual"] - r0["period"] / 2          # the clock net's fall arrival less its rise arrival
    for d, state in ((-0.001, "FAIL"), (0.001, "PASS")):
        period = 2 * (h["required"] + d - skew)
        rs = _corners(routed, tmp_path / str(d), _spec_with(tmp_path, **{"clock.period": f"{period:.4f}"}))
        assert _high(rs["slow"], "f0/CLK")["actual"] - h["required"] == pytest.approx(d, abs=2e-4)
        verdicts = {c: block_sta.verdict(c, r)[f"STA {c} pulse width"] for c, r in rs.items()}
        assert {c: v[0] for c, v in verdicts.items()} == {"typ": "PASS", "slow": state, "fast": "PASS"}, verdicts
        if state == "FAIL":
            assert "f0/CLK (high)" in verdicts["slow"][1], verdicts["slow"]


def test_a_pulse_width_bug_in_the_verdict_is_caught(routed, tmp_path):
    """The verdict with a planted bug (tests/patches/block_sta_pulse_width_dropped.patch: a violated row
    read as met) passes the chain above; the product's fails it."""
    bad = patched_module(REPO / "flow" / "block_sta.py", REPO / "tests/patches/block_sta_pulse_width_dropped.patch", tmp_path)
    out, _, res = routed
    pw = dict(res["sta"]["slow"]["pulse_width"])
    pw["rows"] = [dict(x, actual=x["required"] - 0.001, slack=-0.001, violated=True) for x in pw["rows"]]
    assert block_sta.pulse_verdict("slow", pw)["STA slow pulse width"][0] == "FAIL"
    assert bad.pulse_verdict("slow", pw)["STA slow pulse width"][0] == "PASS"


def _pw(rows, pins=("f0/CLK", "f1/CLK"), **kw):
    return dict({"reported": True, "unread": [], "clock_pins": list(pins),
                 "rows": [dict(pin=p, side=s, required=q, actual=a, slack=a - q, violated=a < q) for p, s, q, a in rows]}, **kw)


def test_pulse_width_verdict_names_the_least_slack_in_either_order():
    a, b = ("f0/CLK", "high", 0.4, 5.0), ("f1/CLK", "high", 0.4, 0.9)
    for rows in ([a, b], [b, a]):
        v = block_sta.pulse_verdict("typ", _pw(rows))["STA typ pulse width"]
        assert v[0] == "PASS" and "least slack f1/CLK (high) 0.9" in v[1], v
    a2, b2 = ("f0/CLK", "high", 0.4, 0.39), ("f1/CLK", "high", 0.4, 0.2)
    for rows in ([a2, b2], [b2, a2]):
        v = block_sta.pulse_verdict("typ", _pw(rows))["STA typ pulse width"]
        assert v[0] == "FAIL" and v[1].index("f1/CLK") < v[1].index("f0/CLK"), v


def test_pulse_width_verdict_fails_when_it_cannot_run():
    rows = [("f0/CLK", "high", 0.4, 5.0), ("f0/CLK", "low", 0.4, 5.0)]
    assert block_sta.pulse_verdict("typ", _pw(rows, pins=("f0/CLK",)))["STA typ pulse width limits"][0] == "PASS"
    v = block_sta.pulse_verdict("typ", _pw(rows[:1], pins=("f0/CLK",)))["STA typ pulse width limits"]
    assert v[0] == "FAIL" and "f0/CLK (low)" in v[1], v
    for broken in (None, _pw(rows, reported=False), _pw(rows, unread=["f0/CLK (high) 0.4 five 4.6 (MET)"])):
        v = block_sta.pulse_verdict("typ", broken)
        assert v["STA typ pulse width"][0] == v["STA typ pulse width limits"][0] == "FAIL", v
    text = "REPORT pulse_width\n                   Required    Actual\nf0/CLK (high)  0.4000  5.0000  4.6000 (MET)\nf0/CLK (hgh) 0.4 5 4.6 (MET)\n"
    rows, unread = block_sta._pulse_rows(block_sta._section(text, "pulse_width"))
    assert len(rows) == 1 and unread == ["f0/CLK (hgh) 0.4 5 4.6 (MET)"], (rows, unread)


# ------------------------------------------------------------------------------------------------
# table range: lookups outside their Liberty table

def test_flip_flop_checks_looked_up_past_their_tables_are_named(routed):
    """dff_r's setup/hold tables end at a 0.1 ns data slew and one clock slew (0.0186 ns); the block drives
    its clock at the spec's input transition: every corner's table-range check fails naming them."""
    out, _, res = routed
    for c in ("typ", "slow", "fast"):
        v = res["checks"][f"STA {c} table range"]
        assert v[0] == "FAIL" and "related_pin_transition" in v[1], v
        setup = [x for x in res["sta"][c]["ranges"]["outside"] if x["arc"] == "setup" and x["to"] == "f0/D"]
        assert setup and all(x["side"] == "above" and x["end"] == 0.0186 for x in setup), setup


def _rg(*rows):
    return {"lookups": 10, "outside": [dict(kind="constraint", cell="dff_r", arc="setup", edge="CLK ^ -> D ^", analysis="max",
                                            quantity="Check", side="above", **r) for r in rows]}


def test_range_verdict_names_the_lookup_furthest_past_its_end_in_either_order():
    a = dict(at=1, **{"from": "f0/CLK", "to": "f0/D"}, variable="related_pin_transition", value=0.19, end=0.0186, by=0.1714)
    b = dict(at=2, **{"from": "f1/CLK", "to": "f1/D"}, variable="constrained_pin_transition", value=0.15, end=0.1, by=0.05)
    for rows in ((a, b), (b, a)):
        v = block_sta.range_verdict(_rg(*rows))
        assert v[0] == "FAIL" and "2 of 10 lookups" in v[1] and "furthest past its end (relative): f0/CLK -> f0/D" in v[1], v
    c = dict(b, at=3, value=1.15, by=1.05)   # 11.5x past its end: now the furthest
    for rows in ((a, c), (c, a)):
        assert "furthest past its end (relative): f1/CLK -> f1/D" in block_sta.range_verdict(_rg(*rows))[1]


def test_range_verdict_fails_when_it_cannot_run():
    assert block_sta.range_verdict({"lookups": 10, "outside": []})[0] == "PASS"
    for broken in (None, {"error": "no 'REPORT ranges' section"}):
        v = block_sta.range_verdict(broken)
        assert v[0] == "FAIL" and "cannot be read" in v[1], v
    assert "error" in block_sta.ranges_record("REPORT setup\nREPORT end\n")


def test_report_rows_give_the_furthest_value_and_the_least_pulse_slack_in_either_order():
    """flow/block.py's report: per pin pair, arc, variable and side the value furthest past the table's end
    (the largest above it, the least below it); the pulse-width column the least slack."""
    def out(value, side, end):
        return {"from": "u/A", "to": "u/Y", "cell": "c", "arc": "combinational", "variable": "input_net_transition",
                "side": side, "end": end, "value": value, "at": value}
    for side, end, vals, want in (("above", 1.28, (3.8, 8.1), "8.1"), ("below", 0.14, (0.12, 0.07), "0.07")):
        for order in (vals, vals[::-1]):
            res = {"sta": {"typ": {"ranges": {"lookups": 2, "outside": [out(v, side, end) for v in order]}}}}
            row = [ln for ln in block.range_rows(res) if ln.startswith("| u/A ")]
            assert len(row) == 1 and row[0].endswith(f"| {want} |"), row
    for rows in ((("f0/CLK", 4.7), ("f1/CLK", 0.3)), (("f1/CLK", 0.3), ("f0/CLK", 4.7))):
        s = {"pulse_width": {"reported": True, "unread": [], "clock_pins": ["f0/CLK", "f1/CLK"],
                             "rows": [{"pin": p, "side": "high", "slack": k} for p, k in rows]}}
        assert block._pulse_cells(s) == "0.3000 | 2", block._pulse_cells(s)
