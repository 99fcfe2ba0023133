"""Block rung: flow/sta_ranges.py names every delay, slew and constraint lookup OpenSTA makes outside its
Liberty table's range.

The report text is OpenSTA 3.1.0's report_dcalc as TCL prints it (blocks copied from real runs: our
cmos2dcvs and dff_r at slow, the kit's sg13g2_dfrbp_1), with numbers varied: a value just inside and just
outside each end of each axis (index_1, index_2) of a delay and of a constraint table, each case one lookup
outside while the rest are inside; one-point axes, 1-D and scalar tables (a real sta run on a small Liberty
written here, which also shows width edges are skipped); a line the parser does not read, and a missing,
cut-short or empty report, are errors; summary() lists the furthest past the end first. One test routes
tests/cases/block_ff2.v (about 10 s) and names its dff_r setup/hold lookups above the data-slew axis at slow.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "flow"))
import sta_ranges  # noqa: E402
from sta_ranges import RangesError, outside, parse, summary  # noqa: E402

STA = shutil.which("sta")

# ------------------------------------------------------------------------------------------------
# report text

# cmos2dcvs A ^ -> Y ^ in block_ff2 at slow; the Delay table's variables and brackets are the fields
DELAY_ARC = """\
RANGES max {inst}/A {inst}/Y
Library: imslice_slow
Cell: cmos2dcvs
Arc sense: positive_unate
Arc type: combinational
A ^ -> Y ^
Pi model C2=0.000892 Rpi=0.057441 C1=0.002458, Ceff=0.003340
P = 1.000000 V = 1.080000 T = 125.000000
------- input_net_transition = {v1:.6f}
|       total_output_net_capacitance = {v2:.6f}
|        {lo2:.6f}     {hi2:.6f}
v      --------------------
{lo1:.6f} | 0.115469     0.151612
{hi1:.6f} | 0.205475     0.252690
Table value = 0.188894
PVT scale factor = 1.000000
Delay = 0.188894

------- input_net_transition = 0.190043
|       total_output_net_capacitance = 0.003340
|        0.001000     0.004000
v      --------------------
0.080000 | 0.029266     0.050669
0.320000 | 0.036655     0.055092
Table value = 0.048290
PVT scale factor = 1.000000
Slew = 0.048290
Driver waveform slew = 0.052621

.............................................

"""
# the kit's sg13g2_dfrbp_1 setup CLK ^ -> D ^: both axes have two points, 0.0186 and 0.51636 ns
CHECK_ARC = """\
RANGES max f1/CLK f1/D
Library: sg13g2_stdcell_typ_1p20V_25C
Cell: sg13g2_dfrbp_1
Arc type: setup
CLK ^ -> D ^
P = 1.000000 V = 1.200000 T = 25.000000
------- constrained_pin_transition = {v1:.6f}
|       related_pin_transition = {v2:.6f}
|        {lo2:.6f}     {hi2:.6f}
v      --------------------
{lo1:.6f} | 0.112479     0.040180
{hi1:.6f} | 0.271798     0.185892
Table value = 0.098922
PVT scale factor = 1.000000
Check = 0.098922

.............................................

"""
# our dff_r at slow: setup on a one-point clock-slew axis (index_2), then recovery on a 1x1 table, which
# OpenSTA prints with an empty second row
DFF_ARCS = """\
RANGES max f1/CLK f1/D
Library: imslice_ff_slow
Cell: dff_r
Arc type: setup
CLK ^ -> D ^
P = 1.000000 V = 1.080000 T = 125.000000
------- constrained_pin_transition = 0.064555
|       related_pin_transition = {clock:.6f}
|        0.018600
v      --------------------
0.018600 | -0.062500
0.100000 | -0.014844
Table value = 0.009956
PVT scale factor = 1.000000
Check = 0.009956

.............................................

RANGES max f1/CLK f1/RESET_B
Library: imslice_ff_slow
Cell: dff_r
Arc type: recovery
CLK ^ -> RESET_B ^
P = 1.000000 V = 1.080000 T = 125.000000
------- constrained_pin_transition = 0.018600
|       related_pin_transition = 0.018600
|        0.018600
v      --------------------
0.018600 | 0.464258

Table value = 0.464258
PVT scale factor = 1.000000
Check = 0.464258

.............................................

"""
INSIDE = {"delay": dict(v1=0.190043, v2=0.003340, lo1=0.08, hi1=0.32, lo2=0.001, hi2=0.004),
          "check": dict(v1=0.022323, v2=0.120000, lo1=0.0186, hi1=0.51636, lo2=0.0186, hi2=0.51636)}
# per table and index: the axis's ends and the breakpoints OpenSTA prints for a value near each end
# (the first pair near the first index, the last pair near the last; cmos2dcvs: 0.02-1.28 ns, 1-64 fF)
ENDS = {("delay", 1): {"first": (0.02, (0.02, 0.08)), "last": (1.28, (0.32, 1.28))},
        ("delay", 2): {"first": (0.001, (0.001, 0.004)), "last": (0.064, (0.016, 0.064))},
        ("check", 1): {"first": (0.0186, (0.0186, 0.51636)), "last": (0.51636, (0.0186, 0.51636))},
        ("check", 2): {"first": (0.0186, (0.0186, 0.51636)), "last": (0.51636, (0.0186, 0.51636))}}


def report(*arcs, before="REPORT hold\nsome other section\n"):
    return before + "REPORT ranges\n" + "".join(arcs) + "REPORT ranges_end\nREPORT end\n"


def delay_arc(inst="id", **kw):
    return DELAY_ARC.format(inst=inst, **dict(INSIDE["delay"], **kw))


def check_arc(**kw):
    return CHECK_ARC.format(**dict(INSIDE["check"], **kw))


# ------------------------------------------------------------------------------------------------
# each end of each axis, just inside and just outside

CASES = [(table, index, end, step) for table in ("delay", "check") for index in (1, 2)
         for end in ("first", "last") for step in (-1, 0, 1)]


@pytest.mark.parametrize("table,index,end,step", CASES,
                         ids=[f"{t}-index_{i}-{e}-{('below', 'at', 'above')[s + 1]}" for t, i, e, s in CASES])
def test_each_end_of_each_axis_just_inside_and_just_outside(table, index, end, step):
    """One variable of one table moved to an end of its axis, one printed digit (1e-6) to either side:
    outside only below the first index or above the last (at the end itself is inside), and then exactly
    that one lookup, with its side, end and distance; every other lookup of the report stays inside."""
    at, (lo, hi) = ENDS[(table, index)][end]
    varied = {f"v{index}": at + step * 1e-6, f"lo{index}": lo, f"hi{index}": hi}
    arcs = [delay_arc(**varied) if table == "delay" else delay_arc(),
            check_arc(**varied) if table == "check" else check_arc(),
            delay_arc(inst="oq")]
    lookups = parse(report(*arcs))
    assert len(lookups) == 5 and [lk.quantity for lk in lookups] == ["Delay", "Slew", "Check", "Delay", "Slew"]
    found = outside(lookups)
    expect = {"first": -1, "last": 1}[end] == step
    if not expect:
        assert found == [], [o.describe() for o in found]
        return
    assert len(found) == 1, [o.describe() for o in found]
    o = found[0]
    assert o.lookup.quantity == ("Delay" if table == "delay" else "Check")
    assert o.lookup.kind == ("delay/slew" if table == "delay" else "constraint")
    assert o.lookup.from_pin == ("id/A" if table == "delay" else "f1/CLK") and o.lookup.analysis == "max"
    assert o.axis.index == index and o.side == {"first": "below", "last": "above"}[end]
    assert o.end == pytest.approx(at) and o.by == pytest.approx(1e-6)


def test_one_point_axis_and_1x1_table():
    """dff_r's clock-slew axis has one point (0.0186 ns): equal to it is inside, a digit either side is
    outside; the 1x1 recovery table (printed with an empty row) parses, its values at the point."""
    for clock, side in ((0.0186, None), (0.018601, "above"), (0.018599, "below")):
        lookups = parse(report(DFF_ARCS.format(clock=clock)))
        assert [(lk.arc_type, lk.quantity) for lk in lookups] == [("setup", "Check"), ("recovery", "Check")]
        assert lookups[1].axes[0].lo == lookups[1].axes[0].hi == 0.0186
        found = outside(lookups)
        assert [(o.axis.name, o.side) for o in found] == ([] if side is None else [("related_pin_transition", side)])


def test_data_slew_above_the_flipflop_axis():
    """The block case: data slew 0.2 ns on a table that stops at 0.1, clock slew 0.19 on one at 0.0186."""
    text = report(DFF_ARCS.format(clock=0.19).replace("constrained_pin_transition = 0.064555",
                                                      "constrained_pin_transition = 0.200000"))
    found = [(o.lookup.arc_type, o.axis.name, o.side, round(o.by, 6)) for o in outside(parse(text))]
    assert ("setup", "constrained_pin_transition", "above", 0.1) in found
    assert ("setup", "related_pin_transition", "above", 0.1714) in found


# ------------------------------------------------------------------------------------------------
# 1-D and scalar tables, width edges: a real sta run on a small Liberty

MINI_LIB = """\
library (mini) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1; nom_voltage : 1.2; nom_temperature : 25;
  operating_conditions (typ) { process : 1; voltage : 1.2; temperature : 25; }
  default_operating_conditions : typ;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  lu_table_template (t1) { variable_1 : input_net_transition; index_1 ("0.05, 0.5"); }
  lu_table_template (c1) { variable_1 : related_pin_transition; index_1 ("0.05, 0.5"); }
  cell (buf1) {
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t1) { values ("0.1, 0.2"); } cell_fall (t1) { values ("0.1, 0.2"); }
        rise_transition (t1) { values ("0.05, 0.1"); } fall_transition (t1) { values ("0.05, 0.1"); } } }
  }
  cell (buf0) {
    pin (A) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); } cell_fall (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.05"); } fall_transition (scalar) { values ("0.05"); } } }
  }
  cell (ff) {
    ff (IQ, IQN) { clocked_on : "CK"; next_state : "D"; }
    pin (CK) { direction : input; clock : true; capacitance : 0.001;
      timing () { related_pin : "CK"; timing_type : min_pulse_width;
        rise_constraint (scalar) { values ("0.1"); } fall_constraint (scalar) { values ("0.1"); } } }
    pin (D) { direction : input; capacitance : 0.001;
      timing () { related_pin : "CK"; timing_type : setup_rising;
        rise_constraint (c1) { values ("0.05, 0.08"); } fall_constraint (c1) { values ("0.05, 0.08"); } }
      timing () { related_pin : "CK"; timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.02"); } fall_constraint (scalar) { values ("0.02"); } } }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "CK"; timing_type : rising_edge;
        cell_rise (scalar) { values ("0.2"); } cell_fall (scalar) { values ("0.2"); }
        rise_transition (t1) { values ("0.05, 0.1"); } fall_transition (t1) { values ("0.05, 0.1"); } } }
  }
}
"""
MINI_V = """\
module m (a, ck, y);
  input a, ck; output y;
  wire n1, n2;
  buf1 u1 (.A(a), .Y(n1));
  buf0 u0 (.A(n1), .Y(n2));
  ff f (.CK(ck), .D(n2), .Q(y));
endmodule
"""


@pytest.mark.requires(STA is None, reason="OpenSTA (sta) not on PATH")
def test_real_sta_run_1d_scalar_and_width(tmp_path):
    """TCL in a real sta run: 1-D delay, slew and setup tables, scalar delay, slew and hold tables, both
    analyses, no width edge. Input slew 0.6 ns (1-D axes stop at 0.5), clock slew 0.2 ns (inside)."""
    (tmp_path / "mini.lib").write_text(MINI_LIB)
    (tmp_path / "m.v").write_text(MINI_V)
    (tmp_path / "m.tcl").write_text(
        "read_liberty mini.lib\nread_verilog m.v\nlink_design m\n"
        "create_clock -name clk -period 10 [get_ports ck]\nset_propagated_clock [all_clocks]\n"
        "set_input_transition 0.6 [get_ports a]\nset_input_transition 0.2 [get_ports ck]\n"
        "set_load 0.002 [all_outputs]\n" + sta_ranges.TCL + 'puts "REPORT end"\n')
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", "m.tcl"], cwd=tmp_path, capture_output=True, text=True)
    lookups = parse(p.stdout + p.stderr)
    kinds = {(lk.from_pin, lk.arc_type, lk.quantity, lk.analysis, len(lk.axes)) for lk in lookups}
    assert kinds == {("f/CK", "Reg Clk to Q", "Delay", a, 0) for a in ("max", "min")} \
        | {("f/CK", "Reg Clk to Q", "Slew", a, 1) for a in ("max", "min")} \
        | {("f/CK", "setup", "Check", "max", 1), ("f/CK", "hold", "Check", "min", 0)} \
        | {("u0/A", "combinational", q, a, 0) for q in ("Delay", "Slew") for a in ("max", "min")} \
        | {("u1/A", "combinational", q, a, 1) for q in ("Delay", "Slew") for a in ("max", "min")}
    assert not any(lk.arc_type == "width" for lk in lookups)
    found = outside(lookups)   # only buf1's input (0.6 ns) is past an axis (0.5 ns); scalars never are
    assert {(o.lookup.from_pin, o.axis.name, o.side, round(o.by, 6)) for o in found} == {
        ("u1/A", "input_net_transition", "above", 0.1)}
    assert len(found) == 8      # Delay and Slew, rise and fall, max and min


def test_one_point_1d_axis_cannot_be_judged():
    text = report(DELAY_ARC.format(inst="id", **INSIDE["delay"]).replace(
        "------- input_net_transition = 0.190043\n|       total_output_net_capacitance = 0.003340\n"
        "|        0.001000     0.004000\nv      --------------------\n0.080000 | 0.115469     0.151612\n"
        "0.320000 | 0.205475     0.252690\n", "Table is indexed by\n  input_net_transition = 0.190043\n", 1))
    with pytest.raises(RangesError, match=r"one-point axis.*'Table value = 0.188894'"):
        parse(text)


# ------------------------------------------------------------------------------------------------
# what the parser cannot read fails

@pytest.mark.parametrize("old,new", [
    ("Driver waveform slew = 0.052621\n", "Warning: something sta said\n"),
    ("0.080000 | 0.115469     0.151612\n", "0.080000 | 0.115469     0.15x612\n"),
    ("|       total_output_net_capacitance = 0.003340\n", "|       total_output_net_capacitance = 3.34fF\n"),
    ("Delay = 0.188894\n", "Delay 0.188894\n"),
    ("Arc type: combinational\n", "Arc kind: combinational\n"),
    ("A ^ -> Y ^\n", "A rises to Y\n"),
])
def test_a_line_the_parser_does_not_read_raises_naming_it(old, new):
    text = report(delay_arc().replace(old, new, 1), check_arc())
    lineno = text.splitlines().index(new.rstrip("\n")) + 1
    with pytest.raises(RangesError, match=rf"line {lineno}: .*{re.escape(repr(new.rstrip(chr(10))))}"):
        parse(text)


def test_a_missing_cut_short_or_empty_report_is_an_error_not_nothing_outside():
    with pytest.raises(RangesError, match="no 'REPORT ranges' line"):
        parse("REPORT hold\nslack 1.0\nREPORT end\n")
    with pytest.raises(RangesError, match="empty ranges report"):
        parse("REPORT ranges\n\nREPORT ranges_end\nREPORT end\n")
    with pytest.raises(RangesError, match="cut short"):
        parse("REPORT ranges\n" + delay_arc())
    with pytest.raises(RangesError, match="ends inside an arc"):
        parse(report(delay_arc().split(".....")[0]))


# ------------------------------------------------------------------------------------------------
# summary

def test_summary_names_the_furthest_first_in_either_order():
    """Two lookups above the last input-slew index, by 0.05 and by 0.2 ns, in both orders: the first line
    listed is the one 0.2 past (a max/min swap in the ranking lists the other first); counts per kind."""
    near = delay_arc(inst="near", v1=1.33, lo1=0.32, hi1=1.28)
    far = delay_arc(inst="far", v1=1.48, lo1=0.32, hi1=1.28)
    for arcs in ((near, far), (far, near)):
        lookups = parse(report(*arcs, check_arc(v2=0.0185)))
        text = summary(outside(lookups), limit=1, lookups=lookups)
        lines = text.splitlines()
        assert lines[0].startswith("3 of 5 table lookups outside"), text
        assert re.search(r"delay/slew +input_net_transition +above +2$", text, re.M), text
        assert re.search(r"constraint +related_pin_transition +below +1$", text, re.M), text
        listed = lines[lines.index("furthest past the end, input_net_transition (1 of 2):") + 1]
        assert listed.startswith("  far/A -> far/Y") and "by 0.2" in listed, text
    assert summary([], lookups=lookups) == "every table lookup of 5 inside its table's range"


def test_script_puts_tcl_before_the_end_and_keeps_the_block_run_s_files():
    block = ("read_sdc x.sdc\nwrite_sdc -no_timestamp -digits 6 applied_slow.sdc\n"
             'puts "REPORT hold"\nputs "REPORT end"\n')
    s = sta_ranges.script(block)
    assert "write_sdc" not in s and s.index(sta_ranges.TCL.splitlines()[0]) < s.index('puts "REPORT end"')
    assert s.splitlines()[-1] == 'puts "REPORT end"'
    assert sta_ranges.TCL.startswith('puts "REPORT ranges"\n') and sta_ranges.TCL.endswith('puts "REPORT ranges_end"\n')
    with pytest.raises(RangesError, match="no line"):
        sta_ranges.script("read_sdc x.sdc\n")


# ------------------------------------------------------------------------------------------------
# the routed two-flop block

FFLIB = REPO / "build/fflib"


@pytest.mark.requires(STA is None or shutil.which("openroad") is None, reason="sta and openroad needed")
def test_routed_block_ff2_names_flipflop_checks_above_the_data_slew_axis():
    """tests/cases/block_ff2.v routed without sign-off (about 10 s) into build/test_sta_ranges, then its
    sta_slow.tcl rerun with TCL: f1's D and D_N rise at 0.14-0.15 ns on dff_r's setup/hold tables that stop
    at 0.1 ns are named above the data-slew axis, under setup (max) and hold (min) alike; every setup/hold
    lookup of both flops sits above the one-point clock-slew axis (0.0186 ns; the clock edge is 0.19 ns)."""
    assert (FFLIB / "dff_r.gds").is_file(), "run make ff-cells"
    import block  # noqa: E402  (flow/block.py: imported here, the other tests need none of it)
    out = REPO / "build/test_sta_ranges/block_ff2"
    shutil.rmtree(out, ignore_errors=True)
    block.main(["--netlist", str(REPO / "tests/cases/block_ff2.v"), "--out", str(out),
                "--skip-signoff", "--sim-corners"])
    assert (out / "sta_slow.tcl").is_file(), f"flow/block.py wrote no sta_slow.tcl in {out}"
    lookups, _ = sta_ranges.run(out, "slow")
    checks = [lk for lk in lookups if lk.cell == "dff_r" and lk.arc_type in ("setup", "hold")]
    assert {(lk.arc_type, lk.analysis) for lk in checks} == {("setup", "max"), ("hold", "min")}
    found = outside(lookups)
    data = {(o.lookup.to_pin, o.lookup.arc_type, o.lookup.analysis) for o in found
            if o.lookup.cell == "dff_r" and o.axis.name == "constrained_pin_transition"
            and o.lookup.arc_type in ("setup", "hold") and o.side == "above" and o.end == 0.1}
    assert {(p, a, m) for p in ("f1/D", "f1/D_N") for a, m in (("setup", "max"), ("hold", "min"))} <= data, data
    clock = {id(o.lookup) for o in found if o.axis.name == "related_pin_transition" and o.side == "above"
             and o.end == 0.0186}
    assert all(id(lk) in clock for lk in checks)
    assert "outside their table's range" in summary(found, lookups=lookups)
