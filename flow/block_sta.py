"""Block timing from the one spec, tech/timing.tech: SDC, parasitics and OpenSTA set-up per corner,
what OpenSTA applied, and the verdict.

    python flow/block_sta.py --out build/block/<top> [--top T] [--views DIR] [--spec tech/timing.tech]
        re-times a routed block (<top>.routed.v, <top>.odb) at every corner of the spec; exit 1 on a miss

Per corner (values(spec, top, corner) -> {spec name: value}, nothing else is applied):
- parasitics: extract_rc() writes the raw extraction <top>.spef (the kit's one RC set) and, for each RC
  set the corners name, <top>_<rc>.spef scaled by OpenROAD's adjust_rc with that set's factors;
- sta_<corner>.sdc from the spec; sta_<corner>.tcl reads the corner's Liberty files and its RC set's
  SPEF, sources the SDC, then records what OpenSTA holds: the Liberty files read (get_property
  filename), the SPEF read, write_sdc of its own constraints (applied_<corner>.sdc) and
  report_clock_properties; then setup (max) and hold (min) paths, WNS and TNS, every limit violator
  (report_check_types: max slew, capacitance, fanout; the Liberty's own pin limits and the spec's) and
  check_setup (unclocked register pins, unconstrained endpoints).
- applied(out, top, corner) reads those records back; compare(spec values, applied) names every value
  that differs; verdict() gives four checks per corner (setup, hold, limits, constraints).

`tamper` (tests only) changes one value after it was read from the spec: a flow that applies anything
but the spec, which compare() must name.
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

STA = shutil.which("sta") or "/usr/local/bin/sta"
OPENROAD = shutil.which("openroad") or "/usr/local/bin/openroad"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"

# values every corner applies (the per-corner ones are corner.<c>.<name>)
GLOBAL = ("clock.propagated", "output.load", "derate.cell.late", "derate.cell.early", "derate.net.late",
          "derate.net.early", "limit.max_capacitance", "limit.max_capacitance.inputs", "limit.max_fanout",
          "slack.setup", "slack.hold")
PER_CORNER = ("input.delay.max", "input.delay.min", "output.delay.max", "output.delay.min",
              "input.transition", "max_transition")
NUMERIC = set(GLOBAL) | set(PER_CORNER)


class SpecError(ValueError):
    pass


# ------------------------------------------------------------------------------------------------
# the spec

def load(path=None):
    """The spec, checked: every name the flow applies is there, numbers are numbers, every corner has
    its Liberty, conditions, RC set and I/O values, every RC set has two factors."""
    spec = tech.timing_spec(path)
    first = next(iter(spec.values()), None)
    where = first.file if first else str(path)

    def need(name):
        if name not in spec:
            raise SpecError(f"{where}:0: the timing spec has no '{name}'")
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


def spef_totals(path):
    """(sum of *RES values in ohm, sum of *D_NET total capacitances in pF) of a SPEF."""
    text = Path(path).read_text()
    cap = sum(float(x) for x in re.findall(r"^\*D_NET \S+ (\S+)", text, re.M))
    res = 0.0
    for sec in re.findall(r"^\*RES\n(.*?)^\*END", text, re.S | re.M):
        res += sum(float(ln.split()[-1]) for ln in sec.strip().splitlines() if ln.strip())
    return res, cap


# ------------------------------------------------------------------------------------------------
# SDC and the STA run

def sdc_text(v, top, corner, ports):
    """The SDC of the values v (from values(), possibly tampered). ports: [(name, direction)]."""
    pk = next(k for k in v if k.startswith("clock.period"))
    clk = v["clock.port"]
    has_clk = clk != VIRTUAL
    c = f"corner.{corner}."
    L = [f"# {top} at {corner}: written by flow/block_sta.py from the timing spec; do not edit",
         f"create_clock -name clk -period {v[pk]:g}" + (f" [get_ports {{{clk}}}]" if has_clk else "")]
    if v["clock.propagated"]:
        L.append("set_propagated_clock [all_clocks]")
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
write_sdc -no_timestamp -digits 6 {applied}
puts "REPORT clock_properties"
report_clock_properties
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
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
puts "REPORT worst_limits"
report_check_types -max_slew -max_capacitance -max_fanout -digits 4
puts "REPORT check_setup"
check_setup -verbose -no_clock -unconstrained_endpoints -loops
puts "REPORT end"
"""


def run_corner(out, top, views, corner, spec, ports, spef=None, run=None, tamper=None):
    """STA of the routed block at one corner. spef: {rc: path} from extract_rc (None: no parasitics).
    -> the parsed result (parse()) with "values" (applied, i.e. tampered) and the files used."""
    out, views = Path(out), Path(views)
    v = values(spec, top, corner, ports)
    for k, x in (tamper or {}).items():   # tests only: a flow that applies something else
        if k not in v:
            raise SpecError(f"tamper: '{k}' is not a value the flow applies at {corner}")
        v[k] = x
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
        sdc=sdc, applied=applied_sdc))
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
    # back-compatible summary (reports, older callers): the setup side
    r.update(wns=r["setup"]["wns"], arrival=r["setup"]["arrival"], no_paths=r["setup"]["no_paths"],
             path=f"{r['setup']['start']} -> {r['setup']['end']}" if r["setup"]["start"] else None)
    return r


# ------------------------------------------------------------------------------------------------
# what OpenSTA applied, against the spec

def _liberty_header(path):
    t = Path(path).read_text()
    oc = re.search(r"operating_conditions \((\w+)\) \{(.*?)\}", t, re.S)
    if not oc:
        return None
    get = lambda k: float(re.search(rf"{k} : ([-\d.]+);", oc.group(2)).group(1))  # noqa: E731
    return oc.group(1), get("process"), get("voltage"), get("temperature")


def applied(out, top, corner, spec_values, ports=()):
    """What OpenSTA holds at `corner`, keyed as values(): read from its write_sdc, its clock report, the
    Liberty files it read (their names and headers) and the SPEF it read (its R and C totals over the raw
    extraction's: the RC set it really is). Where one setting differs between ports, every distinct
    value is kept, so that compare() names it."""
    out = Path(out)
    log = (out / f"sta_{corner}.log").read_text()
    sdc = (out / f"applied_{corner}.sdc").read_text()
    c = f"corner.{corner}."
    a = {}
    m = re.search(r"^create_clock -name (\S+) -period (\S+)(?: -waveform \{[^}]*\})?(.*)$", sdc, re.M)
    props = re.search(r"^(\S+)\s+([\d.]+)\s+[\d.]+\s+[\d.]+\s*$", _section(log, "clock_properties"), re.M)
    pk = next(k for k in spec_values if k.startswith("clock.period"))
    a[pk] = float(m.group(2)) if m else None      # write_sdc's 6 digits (report_clock_properties rounds to 2)
    a["clock.report"] = float(props.group(2)) if props else None
    port = re.search(r"get_ports \{(\S+)\}", m.group(3)) if m else None
    a["clock.port"] = port.group(1) if port else VIRTUAL if m else None
    a["clock.propagated"] = 1.0 if re.search(r"^set_propagated_clock", sdc, re.M) else 0.0

    def per_port(cmd, kind):
        xs = {float(x) for x in re.findall(rf"^{cmd} (\S+) -clock \[get_clocks \{{\S+\}}\] -{kind} .*$", sdc, re.M)}
        return xs.pop() if len(xs) == 1 else sorted(xs) or None
    a[c + "input.delay.max"] = per_port("set_input_delay", "max")
    a[c + "input.delay.min"] = per_port("set_input_delay", "min")
    a[c + "output.delay.max"] = per_port("set_output_delay", "max")
    a[c + "output.delay.min"] = per_port("set_output_delay", "min")
    # a port the SDC left out is named: every data input has both input delays, every output both
    clk = a["clock.port"]
    for key, cmd, d in (("input.delay", "set_input_delay", "input"), ("output.delay", "set_output_delay", "output")):
        for kind in ("max", "min"):
            got = set(re.findall(rf"^{cmd} \S+ -clock \S+ \S+ -{kind} .*\[get_ports \{{(\S+)\}}\]", sdc, re.M))
            lost = [n for n, dd in ports if dd == d and n != clk and n.replace("[", "\\[").replace("]", "\\]") not in got
                    and n not in got]
            if lost:
                a[c + f"{key}.{kind}"] = f"none on {', '.join(lost[:4])}"
    loads = {float(x) for x in re.findall(r"^set_load -pin_load (\S+)", sdc, re.M)}
    a["output.load"] = loads.pop() if len(loads) == 1 else sorted(loads) or None
    tr = {float(x) for x in re.findall(r"^set_input_transition (\S+)", sdc, re.M)}
    a[c + "input.transition"] = tr.pop() if len(tr) == 1 else sorted(tr) or None
    for key, cmd, d in (("output.load", "set_load -pin_load", "output"), (c + "input.transition", "set_input_transition", "input")):
        got = set(re.findall(rf"^{cmd} \S+ .*\[get_ports \{{(\S+)\}}\]", sdc, re.M))
        lost = [n for n, dd in ports if dd == d and n not in got]
        if lost:
            a[key] = f"none on {', '.join(lost[:4])}"
    for side in ("late", "early"):
        for kind in ("cell", "net"):
            a[f"derate.{kind}.{side}"] = 1.0   # OpenSTA's default when no derate was set
        for m2 in re.finditer(rf"^set_timing_derate((?: -\w+)*) -{side}((?: -\w+)*) (\S+)\s*$", sdc, re.M):
            flags = (m2.group(1) + m2.group(2)).split()
            kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
            for k in kinds:
                a[f"derate.{k}.{side}"] = float(m2.group(3))
    for key, cmd in ((c + "max_transition", "set_max_transition"), ("limit.max_capacitance", "set_max_capacitance"),
                     ("limit.max_fanout", "set_max_fanout")):
        x = re.search(rf"^{cmd} (\S+) \[current_design\]", sdc, re.M)
        a[key] = float(x.group(1)) if x else None
    caps = dict((p, float(x)) for x, p in re.findall(r"^set_max_capacitance (\S+) \[get_ports \{(\S+)\}\]", sdc, re.M))
    lost = [n for n, d in ports if d == "input" and n != clk and n not in caps]
    xs = sorted(set(caps.values()))
    a["limit.max_capacitance.inputs"] = (f"none on {', '.join(lost[:4])}" if lost else xs[0] if len(xs) == 1 else xs or None)
    libs = re.findall(r"^APPLIED liberty (\S+)", log, re.M)
    a[c + "liberty"] = [Path(p).name for p in libs]
    a[c + "liberty.headers"] = [_liberty_header(p) for p in libs]
    sp = (re.findall(r"^APPLIED spef (\S+)", log, re.M) or ["none"])[0]
    a[c + "rc.spef"] = sp
    raw = out / f"{top}.spef"
    if sp != "none" and raw.is_file() and Path(sp).is_file():
        (r0, c0), (r1, c1) = spef_totals(raw), spef_totals(sp)
        a[c + "rc.factors"] = (round(r1 / r0, 4) if r0 else None, round(c1 / c0, 4) if c0 else None)
    else:
        a[c + "rc.factors"] = None
    return a


def _eq(x, y, tol=1e-6):
    if isinstance(x, (int, float)) and isinstance(y, (int, float)):
        return abs(x - y) <= tol * max(1.0, abs(x), abs(y))
    return x == y


def compare(spec, top, corner, a, ports):
    """Every value of the spec that OpenSTA did not apply at `corner` -> ["name (file:line): spec X,
    applied Y", ...]; empty when OpenSTA holds exactly the spec."""
    v = values(spec, top, corner, ports)
    c = f"corner.{corner}."
    bad = []

    def miss(key, want, got, entry=None):
        e = spec.get(entry or key)
        bad.append(f"{key} ({e.where() if e else 'spec'}): spec {want}, applied {got}")

    for k, want in v.items():
        if k in (c + "liberty", c + "rc") or k.startswith("rc.") or k.startswith("slack."):
            continue
        if not _eq(a.get(k), want):
            miss(k, want, a.get(k))
    pk = period_key(spec, top)
    if a.get("clock.report") is None or abs(a["clock.report"] - v[pk]) > 0.005:   # the report prints 2 decimals
        miss(pk, v[pk], f"report_clock_properties: {a.get('clock.report')}")
    if a.get(c + "liberty") != v[c + "liberty"]:
        miss(c + "liberty", v[c + "liberty"], a.get(c + "liberty"))
    want_cond = conditions(spec, corner)
    for name, h in zip(a.get(c + "liberty", []), a.get(c + "liberty.headers", [])):
        if h is None or h[0] != want_cond[0] or not all(_eq(x, y) for x, y in zip(h[1:], want_cond[1:])):
            miss(c + "conditions", want_cond, f"{name}: {h}")
    rc = v[c + "rc"]
    f = a.get(c + "rc.factors")
    want_f = v[f"rc.{rc}"]
    if not str(a.get(c + "rc.spef", "")).endswith(f"_{rc}.spef"):
        miss(c + "rc", rc, a.get(c + "rc.spef"))
    if f is None or not all(x is not None and abs(x - y) <= 0.005 for x, y in zip(f, want_f)):
        miss(f"rc.{rc}", f"R x{want_f[0]:g}, C x{want_f[1]:g}", f"R, C over the raw extraction: {f}")
    return bad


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
    """{check: (PASS|FAIL, reason)}: setup and hold against the spec's required slack, limits (any
    violator), constraints (warnings, unclocked register pins, unconstrained endpoints)."""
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


def section(top, res):
    """The STA section a run ends with: one row per corner."""
    L = [f"STA per corner ({top}; spec tech/timing.tech):",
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
    sys.path.insert(0, str(REPO / "flow"))
    import block
    _, ports, _ = block.parse_netlist(out / f"{top}.routed.v")
    views = Path(a.views) if a.views else out / "views" if (out / "views" / "imslice.lef").is_file() else REPO / "views/lib"
    spec = load(a.spec)
    spef = extract_rc(out, top, spec, _run)
    res = {c: run_corner(out, top, views, c, spec, ports, spef) for c in spec["corners"].values}
    failed = []
    for c, r in res.items():
        for k, (s, why) in verdict(c, r).items():
            print(f"{k:<24} {s}  {why}")
            failed += [k] if s == "FAIL" else []
        failed += [f"applied {c}: {m}" for m in compare(spec, top, c, applied(out, top, c, r["values"], ports), ports)]
    print(section(top, res))
    for m in failed:
        print("FAIL", m)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
