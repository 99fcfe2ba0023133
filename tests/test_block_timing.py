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


def _time(routed, where, corner, spec=None, tamper=None, spefs=None):
    """Re-time the routed block at `corner` in `where`: (result, what OpenSTA applied, mismatches)."""
    _, ports, _ = routed
    d = _copy(routed, where)
    spec = spec or block_sta.load()
    r = block_sta.run_corner(d, TOP, LIB, corner, spec, ports, spefs or _spefs(d), tamper=tamper)
    a = block_sta.applied(d, TOP, corner, r["values"], ports)
    return r, a, block_sta.compare(block_sta.load(), TOP, corner, a, ports)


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
    spec = block_sta.load()
    a = block_sta.applied(out, TOP, corner, res["sta"][corner]["values"], ports)
    assert block_sta.compare(spec, TOP, corner, a, ports) == []
    # read back from OpenSTA itself: its clock report, its write_sdc, the files it read
    assert a["clock.period"] == float(spec["clock.period"].values[0]) and a["clock.port"] == "CLK"
    assert a[f"corner.{corner}.liberty"] == list(spec[f"corner.{corner}.liberty"].values)
    rc = spec[f"corner.{corner}.rc"].values[0]
    assert a[f"corner.{corner}.rc.spef"].endswith(f"{TOP}_{rc}.spef")
    assert a[f"corner.{corner}.rc.factors"] == pytest.approx(tuple(map(float, spec[f"rc.{rc}"].values)), abs=0.005)
    assert res["checks"][f"STA {corner} applied = spec"][0] == "PASS"


# (tampered value at slow, the spec name compare() must give)
CHANGES = [
    ({"clock.period": 10.001}, "clock.period"),
    ({"clock.port": block_sta.VIRTUAL}, "clock.port"),
    ({"clock.propagated": 0.0}, "clock.propagated"),
    ({"corner.slow.input.delay.max": 0.701}, "corner.slow.input.delay.max"),
    ({"corner.slow.input.delay.min": 0.339}, "corner.slow.input.delay.min"),
    ({"corner.slow.output.delay.max": -0.009}, "corner.slow.output.delay.max"),
    ({"corner.slow.output.delay.min": -0.351}, "corner.slow.output.delay.min"),
    ({"corner.slow.input.transition": 0.191}, "corner.slow.input.transition"),
    ({"output.load": 0.0051}, "output.load"),
    ({"derate.cell.late": 1.051}, "derate.cell.late"),
    ({"derate.cell.early": 0.949}, "derate.cell.early"),
    ({"derate.net.late": 1.051}, "derate.net.late"),
    ({"derate.net.early": 0.949}, "derate.net.early"),
    ({"corner.slow.max_transition": 4.49}, "corner.slow.max_transition"),
    ({"limit.max_capacitance": 0.065}, "limit.max_capacitance"),
    ({"limit.max_capacitance.inputs": 0.031}, "limit.max_capacitance.inputs"),
    ({"limit.max_fanout": 9.0}, "limit.max_fanout"),
    ({"corner.slow.liberty": ["imslice_typ.lib", "imslice_ff_typ.lib"]}, "corner.slow.liberty"),
    ({"corner.slow.rc": "rc_typ"}, "corner.slow.rc"),
]


@pytest.mark.parametrize("tamper,name", CHANGES, ids=[n for _, n in CHANGES])
def test_a_value_changed_in_the_flow_is_named(routed, tmp_path, tamper, name):
    r, a, bad = _time(routed, tmp_path, "slow", tamper=tamper)
    assert bad, f"{name} changed in the flow and nothing noticed"
    assert any(m.startswith(f"{name} (") for m in bad), bad
    # nothing else is blamed, except what the same change moves with it (the Liberty's header, the
    # RC set's factors, a virtual clock that cannot propagate)
    allowed = {name, "corner.slow.conditions" if "liberty" in name else name, "rc.rc_max" if name.endswith(".rc") else name,
               "clock.propagated" if name == "clock.port" else name}
    assert {m.split(" (")[0] for m in bad} <= allowed, bad


def test_an_rc_set_scaled_wrong_is_named(routed, tmp_path):
    """The SPEF the slow corner reads is named as the max-RC set but holds the min-RC scaling: its
    totals over the raw extraction name the set."""
    d = _copy(routed, tmp_path / "x")
    wrong = d / "wrong" / f"{TOP}_rc_max.spef"
    wrong.parent.mkdir()
    shutil.copy(d / f"{TOP}_rc_min.spef", wrong)
    _, a, bad = _time(routed, tmp_path / "x", "slow", spefs=dict(_spefs(d), rc_max=wrong))
    assert [m.split(" (")[0] for m in bad] == ["rc.rc_max"], bad
    assert "R, C over the raw extraction: (0.85, 0.9)" in bad[0], bad


def test_a_port_left_without_input_delay_is_named(routed, tmp_path):
    d = _copy(routed, tmp_path)
    _, ports, _ = routed
    spec = block_sta.load()
    r = block_sta.run_corner(d, TOP, LIB, "typ", spec, ports, _spefs(d))
    sdc = Path(r["sdc"]).read_text().replace("set_input_delay -min 0.21 -clock clk", "set_input_delay -min 0.21 -clock clk [get_ports RESET_B] ;#")
    Path(r["sdc"]).write_text(sdc)
    block_sta._run([block_sta.STA, "-no_init", "-no_splash", "-exit", d / "sta_typ.tcl"], d / "sta_typ.log")
    bad = block_sta.compare(spec, TOP, "typ", block_sta.applied(d, TOP, "typ", r["values"], ports), ports)
    assert any(m.startswith("corner.typ.input.delay.min (") and "none on d" in m for m in bad), bad
    # the same for an output left without its load
    Path(r["sdc"]).write_text(Path(r["sdc"]).read_text().replace("set_load 0.005 [all_outputs]", "set_load 0.005 [get_ports {}]"))
    block_sta._run([block_sta.STA, "-no_init", "-no_splash", "-exit", d / "sta_typ.tcl"], d / "sta_typ.log")
    bad = block_sta.compare(spec, TOP, "typ", block_sta.applied(d, TOP, "typ", r["values"], ports), ports)
    assert any(m.startswith("output.load (") and "none on q" in m for m in bad), bad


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

def test_setup_gate(routed, tmp_path):
    """The period at which setup slack is -1 ps fails, +1 ps passes."""
    r0, _, _ = _time(routed, tmp_path / "0", "typ")
    need = r0["period"] - r0["setup"]["wns"]
    for d, state in ((-0.001, "FAIL"), (0.001, "PASS")):
        spec = _spec_with(tmp_path, **{"clock.period": f"{need + d:.4f}"})
        r, _, _ = _time(routed, tmp_path / str(d), "typ", spec=spec)
        assert r["setup"]["wns"] == pytest.approx(d, abs=2e-4), r["setup"]
        assert block_sta.verdict("typ", r)["STA typ setup"][0] == state, (d, r["setup"])


def _slack_from(d, port, corner="typ"):
    """Hold slack of the worst path from `port` (OpenSTA on the run folder's own set-up)."""
    tcl = (d / f"sta_{corner}.tcl").read_text().replace('puts "REPORT end"', f'puts "REPORT from"\n'
                                                       f'report_checks -from [get_ports {port}] -path_delay min -digits 4')
    (d / "from.tcl").write_text(tcl)
    _, text = block_sta._run([block_sta.STA, "-no_init", "-no_splash", "-exit", d / "from.tcl"], d / "from.log")
    return block_sta._path(block_sta._section(text, "from"))[3]


def test_hold_gate(routed, tmp_path):
    """The earliest input arrival at which the hold slack of d -> f0 is -1 ps fails, +1 ps passes (the
    flip-flop to flip-flop hold, f0 -> f1, stays above both)."""
    r0, _, _ = _time(routed, tmp_path / "0", "typ")
    d0 = r0["values"]["corner.typ.input.delay.min"]
    base = d0 - _slack_from(tmp_path / "0", "d")
    assert r0["hold"]["wns"] > 0.002, r0["hold"]
    for d, state in ((-0.001, "FAIL"), (0.001, "PASS")):
        spec = _spec_with(tmp_path, **{"corner.typ.input.delay.min": f"{base + d:.4f}"})
        r, _, _ = _time(routed, tmp_path / str(d), "typ", spec=spec)
        assert r["hold"]["wns"] == pytest.approx(d, abs=2e-4) and r["hold"]["start"] == "d", r["hold"]
        assert block_sta.verdict("typ", r)["STA typ hold"][0] == state, (d, r["hold"])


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
    """The flow timing the flip-flops against a virtual clock (not on CLK): their clock pins are
    unclocked, and the constraints check names them."""
    r, _, bad = _time(routed, tmp_path, "typ", tamper={"clock.port": block_sta.VIRTUAL})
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
    probe, _, _ = _time(routed, tmp_path / "probe", "typ", spec=_spec_with(tmp_path, **{key: probe_at}))
    rows = [x for x in probe["limit_violations"] if x["check"] == check]
    assert len(rows) >= least, probe["limit_violations"]
    if key.endswith(".inputs"):
        assert {x["pin"] for x in rows} <= {"d", "RESET_B"}, rows
    top = max(rows, key=lambda x: x["value"])
    cases = ((top["value"] - 1, "FAIL"), (top["value"], "PASS")) if check == "max fanout" else \
            ((top["value"] / 1.01, "FAIL"), (top["value"] * 1.001, "PASS"))
    for lim, state in cases:
        r, _, _ = _time(routed, tmp_path / f"{lim:g}", "typ", spec=_spec_with(tmp_path, **{key: fmt.format(lim)}))
        v = block_sta.verdict("typ", r)["STA typ limits"]
        mine = [x for x in r["limit_violations"] if x["check"] == check]
        assert v[0] == state, (lim, v)
        if state == "FAIL":
            assert top["pin"] in [x["pin"] for x in mine] and check in v[1], (top, v)
        else:
            assert not mine, mine
