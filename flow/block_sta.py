"""Block timing from the one spec, tech/timing.tech: SDC, parasitics and OpenSTA set-up per corner,
what OpenSTA applied, and the verdict.

    python flow/block_sta.py --out build/block/<top> [--top T] [--views DIR] [--spec tech/timing.tech]
        re-times a routed block (<top>.routed.v, <top>.odb) at every corner of the spec; exit 1 on a miss

Per corner (values(spec, top, corner) -> {spec name: value}, nothing else is applied):
- parasitics: extract_rc() writes the raw extraction <top>.spef (the kit's one RC set) and, for each RC
  set the corners name, <top>_<rc>.spef scaled by OpenROAD's adjust_rc with that set's factors;
- sta_<corner>.sdc from the spec; sta_<corner>.tcl reads the corner's Liberty files and its RC set's
  SPEF, sources the SDC, then records what OpenSTA holds: the Liberty files read (get_property
  filename), the SPEF read, the design's ports and clock pins, write_sdc of its own constraints
  (applied_<corner>.sdc); then setup (max) and hold (min) paths, WNS and TNS, every limit violator
  (report_check_types: max slew, capacitance, fanout; the Liberty's own pin limits and the spec's),
  every clock pin's pulse widths, check_setup (unclocked register pins, unconstrained endpoints) and
  every table lookup (flow/sta_ranges.py: report_dcalc of every timing arc).
- flow/spec_check.py (its own reader of the spec, nothing of this module) compares everything OpenSTA
  holds with the spec; verdict() gives the checks per corner (setup, hold, pulse width, limits, table
  range, constraints).

A planted bug in this flow is a patch under tests/patches/ applied to a copy (tests/test_block_timing.py).
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from tech import tech  # noqa: E402
sys.path.insert(0, str(REPO / "flow"))
import sta_ranges  # noqa: E402

STA = shutil.which("sta") or "/usr/local/bin/sta"
OPENROAD = shutil.which("openroad") or "/usr/local/bin/openroad"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"

# values every corner applies (the per-corner ones are corner.<c>.<name>)
GLOBAL = ("clock.propagated", "clock.uncertainty.setup", "clock.uncertainty.hold", "output.load",
          "derate.cell.late", "derate.cell.early", "derate.net.late", "derate.net.early", "limit.max_capacitance",
          "limit.max_capacitance.inputs", "limit.max_fanout", "slack.setup", "slack.hold")
PER_CORNER = ("input.delay.max", "input.delay.min", "output.delay.max", "output.delay.min",
              "input.transition", "max_transition")
NUMERIC = set(GLOBAL) | set(PER_CORNER)


class SpecError(ValueError):
    pass


# ------------------------------------------------------------------------------------------------
# the spec

def load(path=None):
    """The spec, checked: every name is one the flow applies (a per-block period names a block netlist
    of the project, tests/cases/*.v; a corner's names a corner of 'corners'; an RC set one a corner
    names), every name the flow applies is there, numbers are numbers, every corner has its Liberty,
    conditions, RC set and I/O values, every RC set has two factors."""
    spec = tech.timing_spec(path)
    first = next(iter(spec.values()), None)
    where = first.file if first else str(path)

    def need(name):
        if name not in spec:
            raise SpecError(f"{where}: the timing spec has no '{name}'")
        return spec[name]

    for k in ("clock.port", "clock.period", "rc.rules", "corners", *GLOBAL):
        need(k)
    for c in need("corners").values:
        for k in ("liberty", "conditions", "rc", *PER_CORNER):
            need(f"corner.{c}.{k}")
        e = spec[f"corner.{c}.conditions"]
        if len(e.values) != 4:
            raise SpecError(f"{e.where()}: corner.{c}.conditions needs name, process, voltage, temperature")
        rc = spec[f"corner.{c}.rc"].values[0]
        if len(need(f"rc.{rc}").values) != 2:
            raise SpecError(f"{spec[f'rc.{rc}'].where()}: rc.{rc} needs two factors (resistance, capacitance)")
    corners = need("corners").values
    known = {"clock.port", "clock.period", "rc.rules", "corners", *GLOBAL}
    known |= {f"corner.{c}.{k}" for c in corners for k in ("liberty", "conditions", "rc", *PER_CORNER)}
    known |= {f"rc.{spec[f'corner.{c}.rc'].values[0]}" for c in corners if f"corner.{c}.rc" in spec}
    blocks = {m for f in sorted((REPO / "tests" / "cases").glob("*.v"))
              for m in re.findall(r"^\s*module\s+(\w+)", f.read_text(), re.M)}
    for k, e in spec.items():
        if k.startswith("clock.period.") and k.count(".") == 2:
            if k.split(".")[2] not in blocks:
                raise SpecError(f"{e.where()}: '{k}' names no block of the project (a module of tests/cases/*.v)")
        elif k not in known:
            raise SpecError(f"{e.where()}: '{k}' is not a name the timing spec defines")
    for k, e in spec.items():
        base = k if not k.startswith("corner.") else k.split(".", 2)[2]
        if base in NUMERIC or k.startswith("clock.period") or k.startswith("rc.rc"):
            for x in e.values:
                try:
                    float(x)
                except ValueError:
                    raise SpecError(f"{e.where()}: '{k}' value '{x}' is not a number") from None
    return spec


def period_key(spec, top):
    return f"clock.period.{top}" if f"clock.period.{top}" in spec else "clock.period"


VIRTUAL = "none (virtual clock)"


def values(spec, top, corner, ports):
    """{spec name: value} that the flow applies at `corner` for block `top` (ports: [(name, direction)]:
    the clock goes on clock.port when the block has it, else it is virtual)."""
    num = lambda k: float(spec[k].values[0])  # noqa: E731
    clk = spec["clock.port"].values[0]
    v = {period_key(spec, top): num(period_key(spec, top)),
         "clock.port": clk if (clk, "input") in [tuple(p) for p in ports] else VIRTUAL}
    for k in GLOBAL:
        v[k] = num(k)
    if v["clock.port"] == VIRTUAL:
        v["clock.propagated"] = 0.0   # a virtual clock has no network to propagate through
    for k in PER_CORNER:
        v[f"corner.{corner}.{k}"] = num(f"corner.{corner}.{k}")
    v[f"corner.{corner}.liberty"] = list(spec[f"corner.{corner}.liberty"].values)
    rc = spec[f"corner.{corner}.rc"].values[0]
    v[f"corner.{corner}.rc"] = rc
    v[f"rc.{rc}"] = tuple(float(x) for x in spec[f"rc.{rc}"].values)
    return v


def conditions(spec, corner):
    """(name, process, voltage, temperature) the corner's Liberty headers must carry."""
    n, p, vdd, t = spec[f"corner.{corner}.conditions"].values
    return n, float(p), float(vdd), float(t)


# ------------------------------------------------------------------------------------------------
# parasitics: the kit's one RC set, scaled per RC set

def extract_rc(out, top, spec, run):
    """<top>.spef (raw extraction, the kit's typical RC) and <top>_<rc>.spef for every RC set a corner
    names (adjust_rc with its factors; one openroad run per set: adjust_rc's capacitance factor
    accumulates over runs in one session). -> {rc: spef path} (None where openroad failed)."""
    rules = PLATFORM / spec["rc.rules"].values[0]
    sets = sorted({spec[f"corner.{c}.rc"].values[0] for c in spec["corners"].values})
    jobs = [("raw", None)] + [(rc, tuple(float(x) for x in spec[f"rc.{rc}"].values)) for rc in sets]
    paths = {}
    for name, f in jobs:
        spef = out / (f"{top}.spef" if f is None else f"{top}_{name}.spef")
        tcl = out / f"rcx_{name}.tcl"
        adj = "" if f is None else f"adjust_rc -res_factor {f[0]} -cc_factor {f[1]} -gndc_factor {f[1]}\n"
        tcl.write_text(f"read_db {out / (top + '.odb')}\nextract_parasitics -ext_model_file {rules}\n{adj}"
                       f"write_spef {spef}\n")
        rc, _ = run([OPENROAD, "-no_init", "-exit", tcl], out / f"rcx_{name}.log")
        paths[name] = spef if rc == 0 and spef.is_file() else None
    return paths


# ------------------------------------------------------------------------------------------------
# SDC and the STA run

def sdc_text(v, top, corner, ports):
    """The SDC of the values v (from values()). ports: [(name, direction)]."""
    pk = next(k for k in v if k.startswith("clock.period"))
    clk = v["clock.port"]
    has_clk = clk != VIRTUAL
    c = f"corner.{corner}."
    L = [f"# {top} at {corner}: written by flow/block_sta.py from the timing spec; do not edit",
         f"create_clock -name clk -period {v[pk]:g}" + (f" [get_ports {{{clk}}}]" if has_clk else "")]
    if v["clock.propagated"]:
        L.append("set_propagated_clock [all_clocks]")
    L += [f"set_clock_uncertainty -setup {v['clock.uncertainty.setup']:g} [all_clocks]",
          f"set_clock_uncertainty -hold {v['clock.uncertainty.hold']:g} [all_clocks]"]
    data_in = f"[delete_from_list [all_inputs] [get_ports {{{clk}}}]]" if has_clk else "[all_inputs]"
    L += [f"set_input_delay -max {v[c + 'input.delay.max']:g} -clock clk {data_in}",
          f"set_input_delay -min {v[c + 'input.delay.min']:g} -clock clk {data_in}",
          f"set_output_delay -max {v[c + 'output.delay.max']:g} -clock clk [all_outputs]",
          f"set_output_delay -min {v[c + 'output.delay.min']:g} -clock clk [all_outputs]",
          f"set_input_transition {v[c + 'input.transition']:g} [all_inputs]",
          f"set_load {v['output.load']:g} [all_outputs]",
          f"set_timing_derate -late -cell_delay {v['derate.cell.late']:g}",
          f"set_timing_derate -early -cell_delay {v['derate.cell.early']:g}",
          f"set_timing_derate -late -net_delay {v['derate.net.late']:g}",
          f"set_timing_derate -early -net_delay {v['derate.net.early']:g}",
          f"set_max_transition {v[c + 'max_transition']:g} [current_design]",
          f"set_max_capacitance {v['limit.max_capacitance']:g} [current_design]",
          f"set_max_capacitance {v['limit.max_capacitance.inputs']:g} {data_in}",
          f"set_max_fanout {v['limit.max_fanout']:g} [current_design]"]
    return "\n".join(L) + "\n"


STA_TCL = """\
{read_libs}
read_verilog {verilog}
link_design {top}
{read_spef}
read_sdc {sdc}
foreach lib [get_libs *] {{ puts "APPLIED liberty [get_property $lib filename]" }}
foreach p [get_ports *] {{ puts "APPLIED port [get_full_name $p] [get_property $p direction]" }}
foreach p [get_pins -hierarchical -filter "is_clock==1" *] {{ puts "APPLIED clock_pin [get_full_name $p]" }}
write_sdc -no_timestamp -digits 6 {applied}
puts "REPORT parasitic_annotation"
report_parasitic_annotation
puts "REPORT setup"
report_checks -path_delay max -format full_clock_expanded -digits 4
puts "REPORT hold"
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -max -digits 4
report_tns -min -digits 4
puts "REPORT limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 6
puts "REPORT worst_limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 6
puts "REPORT pulse_width"
report_check_types -min_pulse_width -max_count 100000 -digits 4
puts "REPORT check_setup"
check_setup -verbose -no_clock -unconstrained_endpoints -loops
{ranges}puts "REPORT end"
"""


def run_corner(out, top, views, corner, spec, ports, spef=None, run=None):
    """STA of the routed block at one corner. spef: {rc: path} from extract_rc (None: no parasitics).
    -> the parsed result (parse()) with the values applied and the files used."""
    out, views = Path(out), Path(views)
    v = values(spec, top, corner, ports)
    libs = [views / n for n in v[f"corner.{corner}.liberty"]]
    missing = [str(p) for p in libs if not p.is_file()]
    if missing:
        raise SpecError(f"{spec[f'corner.{corner}.liberty'].where()}: corner {corner}: no Liberty {missing}")
    sdc = out / f"sta_{corner}.sdc"
    sdc.write_text(sdc_text(v, top, corner, ports))
    spef_path = (spef or {}).get(v[f"corner.{corner}.rc"])
    applied_sdc = out / f"applied_{corner}.sdc"
    tcl = out / f"sta_{corner}.tcl"
    tcl.write_text(STA_TCL.format(
        read_libs="\n".join(f"read_liberty {p}" for p in libs), verilog=out / f"{top}.routed.v", top=top,
        read_spef=(f'puts "APPLIED spef {spef_path}"\nread_spef {spef_path}' if spef_path else 'puts "APPLIED spef none"'),
        sdc=sdc, applied=applied_sdc, ranges=sta_ranges.TCL))
    run = run or _run
    rc, text = run([STA, "-no_init", "-no_splash", "-exit", tcl], out / f"sta_{corner}.log")
    r = parse(text)
    r.update(rc=rc, corner=corner, values={k: (list(x) if isinstance(x, tuple) else x) for k, x in v.items()},
             sdc=str(sdc), applied_sdc=str(applied_sdc), log=str(out / f"sta_{corner}.log"),
             period=v[period_key(spec, top)], slack_setup=v["slack.setup"], slack_hold=v["slack.hold"])
    return r


def _run(cmd, logfile):
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = p.stdout + p.stderr
    Path(logfile).write_text(text)
    return p.returncode, text


def _section(text, name):
    m = re.search(rf"^REPORT {name}\n(.*?)(?=^REPORT |\Z)", text, re.S | re.M)
    return m.group(1) if m else ""


def _paths(sec):
    """[(startpoint, endpoint, arrival, slack)] of a report_checks section: one path per path group
    (clock, asynchronous, ...), in OpenSTA's order."""
    out = []
    for blk in re.split(r"(?=^Startpoint: )", sec, flags=re.M):
        s = re.search(r"^Startpoint: (\S+)", blk, re.M)
        e = re.search(r"^Endpoint: (\S+)", blk, re.M)
        a = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", blk, re.M)
        k = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", blk, re.M)
        if s and e:
            out.append((s.group(1), e.group(1), float(a.group(1)) if a else None, float(k.group(1)) if k else None))
    return out


def _path(sec):
    """The worst (least slack) path of a report_checks section."""
    ps = [p for p in _paths(sec) if p[3] is not None]
    return min(ps, key=lambda p: p[3]) if ps else (None, None, None, None)


def _num(m):
    if not m:
        return None
    x = float(m.group(1))
    return None if math.isinf(x) else x


def _limit_rows(sec, violated):
    """Rows of report_check_types (max slew / capacitance / fanout): one row per pin (pin, limit, value,
    slack, MET or VIOLATED), with or without blank lines between rows; a zero limit prints no slack."""
    rows, check = [], None
    for ln in sec.splitlines():
        if re.match(r"^(max|min) (slew|capacitance|fanout)\s*$", ln):
            check = ln.strip()
            continue
        m = re.match(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)?\s*\((MET|VIOLATED)\)\s*$", ln)
        if check and m and (not violated or m.group(5) == "VIOLATED"):
            lim, val = float(m.group(2)), float(m.group(3))
            rows.append({"check": check, "pin": m.group(1), "limit": lim, "value": val,
                         "slack": float(m.group(4)) if m.group(4) else lim - val, "violated": m.group(5) == "VIOLATED"})
    return rows


def _pulse_rows(sec):
    """Rows of report_check_types -min_pulse_width: one per clock pin and phase (pin, side high|low,
    required, actual, slack, violated) -> (rows, unread lines). A line of the section that is neither a
    row nor the table's header is kept as unread: the verdict fails on it (never a pass)."""
    rows, unread = [], []
    for ln in sec.splitlines():
        s = ln.strip()
        if not s or set(s) <= {"-"} or re.match(r"^(Required\s+Actual|Pin\s+Width\s+Width\s+Slack)", s):
            continue
        m = re.match(r"^(\S+) \((high|low)\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)$", s)
        if not m:
            unread.append(s)
            continue
        rows.append({"pin": m.group(1), "side": m.group(2), "required": float(m.group(3)), "actual": float(m.group(4)),
                     "slack": float(m.group(5)), "violated": m.group(6) == "VIOLATED"})
    return rows, unread


def ranges_record(text):
    """The table lookups outside their table's range (flow/sta_ranges.py) as a JSON-able record: count of
    lookups, every one outside (kind, pins, cell, arc, edge, analysis, variable, value, side, end), the
    summary; or the error when the report cannot be read (the verdict fails on it)."""
    try:
        lookups = sta_ranges.parse(text)
    except sta_ranges.RangesError as e:
        return {"error": str(e)}
    found = sta_ranges.outside(lookups)
    return {"lookups": len(lookups), "summary": sta_ranges.summary(found, lookups=lookups),
            "outside": [{"kind": o.lookup.kind, "from": o.lookup.from_pin, "to": o.lookup.to_pin, "cell": o.lookup.cell,
                         "arc": o.lookup.arc_type, "edge": o.lookup.edge, "analysis": o.lookup.analysis,
                         "quantity": o.lookup.quantity, "variable": o.axis.name, "value": o.axis.value,
                         "side": o.side, "end": o.end, "by": o.by, "at": o.lookup.line} for o in found]}


def parse(text):
    """OpenSTA's log of STA_TCL -> setup/hold WNS, TNS and worst paths, limit violators, check_setup."""
    before = text.split("REPORT check_setup")[0]   # check_setup's own warnings are its findings, kept below
    warn = [ln for ln in before.splitlines()
            if re.search(r"warning|error|black box|not found|unknown", ln, re.I) and not ln.startswith("APPLIED")]
    setup_sec, hold_sec = _section(text, "setup"), _section(text, "hold")
    wmax = _num(re.search(r"^worst slack max (\S+)", text, re.M))
    wmin = _num(re.search(r"^worst slack min (\S+)", text, re.M))
    r = {"warnings": warn, "liberty": re.findall(r"^APPLIED liberty (\S+)", text, re.M),
         "spef": (re.findall(r"^APPLIED spef (\S+)", text, re.M) or [None])[0]}
    for kind, sec, w, tns in (("setup", setup_sec, wmax, r"^tns max (\S+)"), ("hold", hold_sec, wmin, r"^tns min (\S+)")):
        s, e, a, k = _path(sec)
        r[kind] = {"wns": w, "tns": _num(re.search(tns, text, re.M)), "start": s, "end": e, "arrival": a,
                   "paths": _paths(sec), "no_paths": "No paths found" in sec or a is None or w is None}
    r["limit_violations"] = _limit_rows(_section(text, "limits"), violated=True)
    worst = {}
    for x in _limit_rows(_section(text, "worst_limits"), violated=False):
        worst.setdefault(x["check"], x)   # the first row of each check is its worst pin
    r["worst_limits"] = worst
    # OpenSTA's -violators list (and its violation counts) leave out a top-level port that its worst-pin
    # report shows VIOLATED (measured: the CLK port over the design's max_capacitance): both count
    for x in worst.values():
        if x["violated"] and not any(v["check"] == x["check"] and v["pin"] == x["pin"] for v in r["limit_violations"]):
            r["limit_violations"].insert(0, x)
    cs = [ln.strip() for ln in _section(text, "check_setup").splitlines() if ln.strip()]
    r["check_setup"] = cs
    r["ranges"] = ranges_record(text)
    rows, unread = _pulse_rows(_section(text, "pulse_width"))
    r["pulse_width"] = {"reported": bool(re.search(r"^REPORT pulse_width$", text, re.M)), "rows": rows,
                        "unread": unread, "clock_pins": re.findall(r"^APPLIED clock_pin (\S+)", text, re.M)}
    # back-compatible summary (reports, older callers): the setup side
    r.update(wns=r["setup"]["wns"], arrival=r["setup"]["arrival"], no_paths=r["setup"]["no_paths"],
             path=f"{r['setup']['start']} -> {r['setup']['end']}" if r["setup"]["start"] else None)
    return r


# ------------------------------------------------------------------------------------------------
# the Liberty headers against the spec's corners (before STA: the views directory)

def _liberty_header(path):
    t = Path(path).read_text()
    oc = re.search(r"operating_conditions \((\w+)\) \{(.*?)\}", t, re.S)
    if not oc:
        return None
    get = lambda k: float(re.search(rf"{k} : ([-\d.]+);", oc.group(2)).group(1))  # noqa: E731
    return oc.group(1), get("process"), get("voltage"), get("temperature")


def _eq(x, y, tol=1e-6):
    if isinstance(x, (int, float)) and isinstance(y, (int, float)):
        return abs(x - y) <= tol * max(1.0, abs(x), abs(y))
    return x == y


def header_mismatches(spec, views):
    """Each corner's Liberty files against the spec's conditions: ["corner.slow.liberty: imslice_typ.lib
    says (typ, 1, 1.2, 27), the spec (slow, 1, 1.08, 125)", ...]."""
    bad = []
    for corner in spec["corners"].values:
        want = conditions(spec, corner)
        for n in spec[f"corner.{corner}.liberty"].values:
            p = Path(views) / n
            h = _liberty_header(p) if p.is_file() else None
            if h is None or h[0] != want[0] or not all(_eq(x, y) for x, y in zip(h[1:], want[1:])):
                e = spec[f"corner.{corner}.liberty"]
                bad.append(f"corner.{corner}.liberty ({e.where()}): {n} says {h}, the spec {want}")
    return bad


# ------------------------------------------------------------------------------------------------
# verdict

def verdict(corner, r, untimed=()):
    """{check: (PASS|FAIL, reason)}: setup and hold against the spec's required slack; pulse width (the
    clock's high and low time at every clock pin against its Liberty minimum) and pulse-width limits
    (a clock pin and phase without a Liberty minimum cannot be checked); limits (any violator);
    constraints (warnings, unclocked register pins, unconstrained endpoints)."""
    v = {}
    for kind, need in (("setup", r["slack_setup"]), ("hold", r["slack_hold"])):
        s = r[kind]
        name = f"STA {corner} {kind}"
        if s["no_paths"]:
            v[name] = ("FAIL", "no timed path (OpenSTA: No paths found / worst slack INF): "
                       + (f"cells without arcs: {', '.join(untimed)}" if untimed
                          else "the Liberty has no arcs for the cells on every path"))
        else:
            ok = s["wns"] >= need - 1e-9
            v[name] = ("PASS" if ok else "FAIL",
                       f"WNS {s['wns']:g} ns (required >= {need:g}), TNS {s['tns']:g} ns, {s['start']} -> {s['end']}")
    v.update(pulse_verdict(corner, r.get("pulse_width")))
    v[f"STA {corner} table range"] = range_verdict(r.get("ranges"))
    lv = r["limit_violations"]
    if lv:
        kinds = {}
        for x in lv:
            kinds.setdefault(x["check"], []).append(x)
        v[f"STA {corner} limits"] = ("FAIL", "; ".join(
            f"{k}: {len(xs)} violations, worst {xs[0]['pin']} {xs[0]['value']:g} > {xs[0]['limit']:g}"
            for k, xs in kinds.items()))
    else:
        v[f"STA {corner} limits"] = ("PASS", ", ".join(f"{k}: worst {w['pin']} {w['value']:g} of {w['limit']:g}"
                                                        for k, w in r["worst_limits"].items()) or "no limit reported")
    problems = []
    if r["rc"] != 0:
        problems.append(f"sta exit {r['rc']}")
    if r["warnings"]:
        problems.append(f"{len(r['warnings'])} warnings: {r['warnings'][:3]}")
    if r["check_setup"]:
        problems.append("check_setup: " + "; ".join(r["check_setup"][:6]))
    v[f"STA {corner} constraints"] = ("FAIL", "; ".join(problems)) if problems else (
        "PASS", "every register pin clocked, every endpoint constrained, no warning")
    return v


def range_verdict(rg):
    """'STA <corner> table range': every delay, slew and constraint looked up inside its Liberty table's
    index range, or the lookups outside named (flow/sta_ranges.py); a report that cannot be read fails."""
    if not rg or "error" in rg:
        return ("FAIL", f"the table-range report cannot be read: {(rg or {}).get('error', 'no report')}")
    out = rg["outside"]
    if not out:
        return ("PASS", f"every table lookup inside its table's range ({rg['lookups']} lookups)")
    kinds = {}
    for x in out:
        k = f"{x['kind']} {x['variable']} {x['side']}"
        kinds[k] = kinds.get(k, 0) + 1
    worst = max(out, key=lambda x: x["by"] / max(abs(x["end"]), 1e-9))
    n = len({x["at"] for x in out})
    return ("FAIL", f"{n} of {rg['lookups']} lookups outside their table (variables past an end: "
            + ", ".join(f"{k}: {n}" for k, n in sorted(kinds.items())) + f"); furthest past its end (relative): "
            f"{worst['from']} -> {worst['to']} {worst['cell']} {worst['arc']} ({worst['analysis']}) {worst['variable']} "
            f"{worst['value']:g} {worst['side']} {worst['end']:g}")


def pulse_verdict(corner, pw):
    """'STA <corner> pulse width' and 'STA <corner> pulse width limits' of parse()'s pulse_width record."""
    a, b = f"STA {corner} pulse width", f"STA {corner} pulse width limits"
    if not pw or not pw["reported"]:
        why = "no pulse width report in the STA log (report_check_types -min_pulse_width did not run)"
        return {a: ("FAIL", why), b: ("FAIL", why)}
    if pw["unread"]:
        why = f"{len(pw['unread'])} lines of the pulse width report not understood: {pw['unread'][:2]}"
        return {a: ("FAIL", why), b: ("FAIL", why)}
    rows, pins = pw["rows"], pw["clock_pins"]
    bad = [x for x in rows if x["violated"] or x["actual"] < x["required"]]
    if bad:
        va = ("FAIL", f"{len(bad)} clock pin phases shorter than their minimum: " + "; ".join(
            f"{x['pin']} ({x['side']}) {x['actual']:g} < {x['required']:g} ns" for x in sorted(bad, key=lambda x: x["slack"])[:6]))
    elif rows:
        w = min(rows, key=lambda x: x["slack"])
        va = ("PASS", f"{len(rows)} clock pin phases checked, least slack {w['pin']} ({w['side']}) {w['actual']:g} "
                      f"against {w['required']:g} ns")
    else:
        va = ("PASS", "no clock pin with a pulse-width minimum" + (f" (clock pins: {len(pins)})" if pins else ""))
    have = {(x["pin"], x["side"]) for x in rows}
    lost = [f"{p} ({s})" for p in pins for s in ("high", "low") if (p, s) not in have]
    vb = ("FAIL", f"{len(lost)} clock pin phases without a Liberty minimum pulse width, not checked: "
                  + ", ".join(lost[:8])) if lost else (
          "PASS", f"every clock pin's high and low phase has a Liberty minimum ({len(pins)} pins)" if pins else "no clock pin")
    return {a: va, b: vb}


def section(top, res, spec_file):
    """The STA section a run ends with: one row per corner, headed by the spec it read."""
    L = [f"STA per corner ({top}; spec {spec_file}):",
         f"  {'corner':<6} {'period':>7} {'setup WNS':>10} {'TNS':>8} {'hold WNS':>9} {'TNS':>8} {'limits':>7}  Liberty / parasitics"]
    for c, r in res.items():
        f = lambda x: "-" if x is None else f"{x:.4f}"  # noqa: E731
        L.append(f"  {c:<6} {r['period']:>7g} {f(r['setup']['wns']):>10} {f(r['setup']['tns']):>8} "
                 f"{f(r['hold']['wns']):>9} {f(r['hold']['tns']):>8} {len(r['limit_violations']):>7}  "
                 f"{', '.join(Path(p).name for p in r['liberty'])} / {Path(r['spef']).name if r['spef'] else 'none'}")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True, help="a routed block's directory (flow/block.py --out)")
    ap.add_argument("--top", default=None)
    ap.add_argument("--views", default=None, help="default: <out>/views when the block was run with --views build, "
                    "else views/lib")
    ap.add_argument("--spec", default=None)
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    top = a.top or out.name
    try:
        spec = load(a.spec)
    except (SpecError, tech.TechError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    netlist = out / f"{top}.routed.v"
    if not netlist.is_file():
        print(f"error: no routed netlist {netlist} (route the block with flow/block.py first, or give --top)", file=sys.stderr)
        return 2
    sys.path.insert(0, str(REPO / "flow"))
    import block
    import spec_check
    _, ports, _ = block.parse_netlist(netlist)
    views = Path(a.views) if a.views else out / "views" if (out / "views" / "imslice.lef").is_file() else REPO / "views/lib"
    spec_file = spec["corners"].file
    spef = extract_rc(out, top, spec, _run)
    res = {c: run_corner(out, top, views, c, spec, ports, spef) for c in spec["corners"].values}
    failed = []
    for c, r in res.items():
        for k, (s, why) in verdict(c, r).items():
            print(f"{k:<24} {s}  {why}")
            failed += [k] if s == "FAIL" else []
        try:
            failed += [f"applied {c}: {m}" for m in spec_check.check(out, top, c, spec_file)]
        except spec_check.CheckError as e:
            failed.append(f"applied {c}: the spec check cannot run: {e}")
    print(section(top, res, spec_file))
    for m in failed:
        print("FAIL", m)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
