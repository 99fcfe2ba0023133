"""Every delay, slew and constraint lookup OpenSTA makes outside its Liberty table's range.

    python flow/sta_ranges.py --out build/block/<top> [--corner slow ...] [--limit 5]
        reruns the block's sta_<corner>.tcl with TCL added; prints summary() per corner; exit 1 when a
        lookup is outside its table

OpenSTA extrapolates a table linearly past its first or last index and says nothing about it, so a
flip-flop whose setup/hold table stops at a 0.1 ns data slew is checked at 0.3 ns on a number nobody
characterised. TCL (appended to an OpenSTA script once the design, Liberty, SPEF and SDC are read) runs
report_dcalc on every timing edge of every instance, late (-max) and early (-min); parse() reads one
record per table lookup from that report, outside() keeps those with a table variable past an end of
its axis, summary() names them.

What report_dcalc prints of an axis is not the whole axis but the two breakpoints the lookup
interpolated between (lo, hi; one when the axis has one point). That is enough to judge the range:
OpenSTA picks the first pair for a value below the axis and the last pair for a value above it, so a
value below lo is below the axis's first index (lo is that index) and a value above hi is above its last
(hi is that index); a value between lo and hi is inside. Numbers are compared as printed, at
DIGITS decimals (1e-6 ns, 1e-6 pF): "strictly outside" means outside at that resolution.

Not covered: lookups that are not on an instance's timing edge (set_driving_cell's cell at the block's
inputs) and width (min pulse width) edges, which have no table.
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

STA = shutil.which("sta") or "/usr/local/bin/sta"
DIGITS = 6

# One report_dcalc per pin pair and analysis: -from/-to prints every edge between the two pins (setup and
# hold share a pair, so do recovery and removal), so one call per edge would print each of them twice.
# -max prints the late lookups, -min the early ones; of a setup/hold pair OpenSTA prints setup only with
# -max and hold only with -min, while recovery and removal are printed under both (GraphDelayCalc
# computes every check edge at both). The pins are passed as objects, not names: a name with brackets
# would be read as a pattern. Width edges (min pulse width) have no table: they are skipped here and
# checked by report_check_types -min_pulse_width.
TCL = """\
puts "REPORT ranges"
proc sta_ranges_report {} {
  set pairs [dict create]
  foreach cell [get_cells -hierarchical *] {
    foreach edge [join [get_timing_edges -of_objects $cell]] {
      if {[$edge role] == "width"} { continue }
      set from [$edge from_pin]
      set to [$edge to_pin]
      dict set pairs "[get_full_name $from] [get_full_name $to]" [list $from $to]
    }
  }
  dict for {names pins} $pairs {
    foreach analysis {max min} {
      puts "RANGES $analysis $names"
      report_dcalc -from [lindex $pins 0] -to [lindex $pins 1] -$analysis -digits %d
    }
  }
}
sta_ranges_report
puts "REPORT ranges_end"
""" % DIGITS


class RangesError(ValueError):
    """The ranges report is missing, cut short, or has a line this parser does not read."""


@dataclass(frozen=True)
class Axis:
    """One variable of a table lookup. index: 1 or 2 (the table's index_1 / index_2). lo, hi: the
    breakpoints of this axis the lookup interpolated between, as printed (equal on a one-point axis)."""
    index: int
    name: str
    value: float
    lo: float
    hi: float
    # what OpenSTA printed after the value: on a check it prints the related (clock) pin's slew annotation,
    # e.g. " (ideal clock)", after index_1's value whichever variable index_1 is
    note: str = ""


@dataclass(frozen=True)
class Lookup:
    """One table lookup of report_dcalc. axes: () for a scalar table (never outside)."""
    analysis: str           # max (late) | min (early)
    from_pin: str           # instance pins, as the marker line names them
    to_pin: str
    library: str
    cell: str
    sense: str              # "" where OpenSTA prints none (timing checks)
    arc_type: str           # setup, hold, recovery, removal, Reg Clk to Q, combinational, ...
    edge: str               # "CLK ^ -> D v"
    quantity: str           # Delay, Slew, Check, ...: the name of the line after "Table value"
    value: float            # that line's value
    axes: tuple
    ceff: float | None      # the Pi model's effective load when parasitics were read (the load looked up)
    line: int               # 1-based line of the text where the lookup's table starts
    annotated: bool = False  # an annotated (SDF) value replaced the table's

    @property
    def kind(self):
        return "constraint" if self.quantity.startswith("Check") else "delay/slew"


@dataclass(frozen=True)
class Outside:
    """A lookup with one variable past an end of its axis: side below|above, end the axis's first
    (below) or last (above) index, by how far past it (in the variable's unit: ns or pF)."""
    lookup: Lookup
    axis: Axis
    side: str
    end: float
    by: float

    def describe(self, analyses=None):
        lk, ax = self.lookup, self.axis
        first_last = "first" if self.side == "below" else "last"
        return (f"{lk.from_pin} -> {lk.to_pin} {lk.cell} {lk.arc_type} ({analyses or lk.analysis}) "
                f"{lk.edge} {lk.quantity}: {ax.name} {ax.value:g} {self.side} {first_last} index "
                f"{self.end:g} by {self.by:g}")


_NUM = r"-?\d+(?:\.\d+)?"
_MARKER = re.compile(r"^RANGES (max|min) (\S+) (\S+)$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_DOTS = re.compile(r"^\.{10,}$")
_PI = re.compile(rf"^Pi model C2=({_NUM}) Rpi=({_NUM}) C1=({_NUM}), Ceff=({_NUM})$")
_PVT = re.compile(rf"^P = {_NUM} V = {_NUM} T = {_NUM}$")
_NAMED = re.compile(rf"^(\S.*?) = ({_NUM})$")
# 2-D table (OpenSTA's Table2::reportValue)
_T2_VAR1 = re.compile(rf"^------- (\w+) = ({_NUM})(.*)$")
_T2_VAR2 = re.compile(rf"^\|       (\w+) = ({_NUM})$")
_T2_AXIS2 = re.compile(rf"^\| +({_NUM})(?: +({_NUM}))?$")
_T2_RULE = re.compile(r"^v +-+$")
_T2_ROW = re.compile(rf"^({_NUM}) \| +{_NUM}(?: +{_NUM})?$")
# 1-D table (Table1::reportValue)
_T1_HEAD = "Table is indexed by"
_T1_VAR = re.compile(rf"^  (\w+) = ({_NUM})(.*)$")
_T1_AXIS = re.compile(rf"^  ({_NUM}) +({_NUM})$")
_T1_RULE = re.compile(r"^    -+$")
_T1_ROW = re.compile(rf"^\| {_NUM} +{_NUM}$")
# scalar table (Table0::reportValue); 3-D tables (Table3) start with "   --------- "
_T0 = re.compile(rf"^Table value constant = ({_NUM})$")
_T3_HEAD = "   --------- "
_TABLE_VALUE = re.compile(rf"^Table value = ({_NUM})$")
_PVT_SCALE = re.compile(rf"^PVT scale factor = ({_NUM})$")
# lines report_dcalc prints about a lookup that are not lookups themselves (the driver waveform's slew is
# computed from the delay calculator's waveform, not looked up in a table)
_DRIVER_SLEW = re.compile(rf"^Driver waveform slew = {_NUM}$")
_CLIPPED = "Negative slew clipped to 0.0"
_ANNOTATED = re.compile(rf"^Annotated value = {_NUM}$")


class _Cursor:
    def __init__(self, lines, first):
        self.lines, self.i, self.first = lines, 0, first

    def at_end(self):
        return self.i >= len(self.lines)

    def peek(self):
        return None if self.at_end() else self.lines[self.i]

    def take(self):
        ln = self.peek()
        if ln is None:
            raise RangesError(f"ranges report: ends inside a block after line {self.lineno() - 1}")
        self.i += 1
        return ln

    def lineno(self):
        return self.first + self.i

    def fail(self, why):
        raise RangesError(f"ranges report line {self.lineno()}: {why}: {self.peek()!r}")

    def expect(self, pattern, why):
        m = pattern.match(self.peek() or "")
        if not m:
            self.fail(why)
        self.take()
        return m


def _section(text):
    """The lines between "REPORT ranges" and "REPORT ranges_end" and the line number of the first."""
    lines = text.splitlines()
    starts = [i for i, ln in enumerate(lines) if ln == "REPORT ranges"]
    if not starts:
        raise RangesError("no 'REPORT ranges' line: the ranges Tcl did not run "
                          "(an empty section is not 'nothing outside')")
    if len(starts) > 1:
        raise RangesError(f"'REPORT ranges' at lines {[i + 1 for i in starts]}: one ranges report expected")
    ends = [i for i, ln in enumerate(lines) if ln == "REPORT ranges_end" and i > starts[0]]
    if not ends:
        raise RangesError(f"no 'REPORT ranges_end' after line {starts[0] + 1}: the ranges report was cut short "
                          f"(last line {lines[-1]!r})")
    body = lines[starts[0] + 1:ends[0]]
    if not any(_MARKER.match(ln) for ln in body):
        raise RangesError(f"empty ranges report (lines {starts[0] + 1}-{ends[0] + 1}): no timing edge was reported")
    return body, starts[0] + 2


def _table(cur):
    """The axes of the table starting at the cursor: a tuple of Axis (() for a scalar table)."""
    ln = cur.peek()
    if _T0.match(ln):
        cur.take()
        return ()
    if ln.startswith(_T3_HEAD):
        cur.fail("a 3-D table: this parser reads scalar, 1-D and 2-D tables only")
    if ln == _T1_HEAD:
        cur.take()
        m = cur.expect(_T1_VAR, "1-D table: expected '  <variable> = <value>'")
        if not _T1_AXIS.match(cur.peek() or ""):
            cur.fail("1-D table on a one-point axis: the report does not print the index, "
                     "so its range cannot be judged")
        a = cur.expect(_T1_AXIS, "1-D table: expected the two breakpoints")
        cur.expect(_T1_RULE, "1-D table: expected the rule under the breakpoints")
        cur.expect(_T1_ROW, "1-D table: expected the row of values")
        return (Axis(1, m.group(1), float(m.group(2)), float(a.group(1)), float(a.group(2)), m.group(3)),)
    m1 = cur.expect(_T2_VAR1, "not a line of a lookup (expected a table, 'Table value', or the next arc)")
    m2 = cur.expect(_T2_VAR2, "2-D table: expected '|       <index_2 variable> = <value>'")
    a2 = cur.expect(_T2_AXIS2, "2-D table: expected index_2's breakpoints")
    cur.expect(_T2_RULE, "2-D table: expected 'v ---' under index_2's breakpoints")
    rows = [float(cur.expect(_T2_ROW, "2-D table: expected a row '<index_1> | <values>'").group(1))]
    if cur.peek() == "":
        cur.take()                     # a one-point index_1 axis: OpenSTA prints an empty second row
    else:
        rows.append(float(cur.expect(_T2_ROW, "2-D table: expected the second row or an empty line").group(1)))
    lo2 = float(a2.group(1))
    hi2 = float(a2.group(2)) if a2.group(2) is not None else lo2
    return (Axis(1, m1.group(1), float(m1.group(2)), rows[0], rows[-1], m1.group(3)),
            Axis(2, m2.group(1), float(m2.group(2)), lo2, hi2))


def parse(text):
    """Every table lookup of the ranges report in text (an OpenSTA log holding TCL's output): a list of
    Lookup. A missing, cut-short or empty report, or a line of it this parser does not read, raises
    RangesError naming the line."""
    body, first = _section(text)
    cur = _Cursor(body, first)
    out = []
    marker = header = None
    while not cur.at_end():
        ln = cur.peek()
        if ln == "":
            cur.take()
            continue
        m = _MARKER.match(ln)
        if m:
            marker, header = m.groups(), None
            cur.take()
            continue
        if ln.startswith("Library: "):
            if marker is None:
                cur.fail("an arc before the first RANGES line")
            library = cur.take()[len("Library: "):]
            cell = cur.expect(re.compile(r"^Cell: (\S+)$"), "expected 'Cell: <cell>'").group(1)
            sense = ""
            if (cur.peek() or "").startswith("Arc sense: "):
                sense = cur.take()[len("Arc sense: "):]
            role = cur.expect(re.compile(r"^Arc type: (.+)$"), "expected 'Arc type: <role>'").group(1)
            header = (library, cell, sense, role)
            continue
        m = _ARC.match(ln)
        if m:
            if header is None:
                cur.fail("an arc line without its 'Library:/Cell:/Arc type:' header")
            cur.take()
            out.extend(_arc(cur, marker, header, ln))
            continue
        cur.fail("not a line of the ranges report")
    return out


def _arc(cur, marker, header, edge):
    """The lookups of one arc, up to its line of dots."""
    analysis, from_pin, to_pin = marker
    library, cell, sense, role = header
    found, ceff = [], None
    while True:
        ln = cur.peek()
        if ln is None:
            cur.fail("the report ends inside an arc (no line of dots)")
        if _DOTS.match(ln):
            cur.take()
            return found
        if ln == "" or _PVT.match(ln) or _DRIVER_SLEW.match(ln) or ln == _CLIPPED:
            cur.take()
            continue
        if _ANNOTATED.match(ln):
            found = [replace(lk, annotated=True) for lk in found]
            cur.take()
            continue
        m = _PI.match(ln)
        if m:
            ceff = float(m.group(4))
            cur.take()
            continue
        start = cur.lineno()
        scalar = bool(_T0.match(ln))
        axes = _table(cur)
        if not scalar:
            cur.expect(_TABLE_VALUE, "expected 'Table value = <value>'")
        if _PVT_SCALE.match(cur.peek() or ""):
            cur.take()
        q = cur.expect(_NAMED, "expected '<quantity> = <value>' after the table")
        found.append(Lookup(analysis, from_pin, to_pin, library, cell, sense, role, edge, q.group(1),
                            float(q.group(2)), axes, ceff, start))


def outside(lookups):
    """Every variable of a lookup strictly below its axis's first index or above its last one (a value
    equal to an end is inside; a scalar table has no axis), as Outside records in lookup order."""
    found = []
    for lk in lookups:
        for ax in lk.axes:
            if ax.value < ax.lo:
                found.append(Outside(lk, ax, "below", ax.lo, round(ax.lo - ax.value, 9)))
            elif ax.value > ax.hi:
                found.append(Outside(lk, ax, "above", ax.hi, round(ax.value - ax.hi, 9)))
    return found


def summary(found, limit=5, lookups=None):
    """A short text: how many lookups are outside, a count per kind (delay/slew, constraint), variable
    and side, then per variable the limit furthest past the end (a line names the analyses it holds
    when the same lookup is outside under max and min alike)."""
    head = f" of {len(lookups)}" if lookups is not None else ""
    if not found:
        return f"every table lookup{head} inside its table's range"
    n = len({id(o.lookup) for o in found})
    lines = [f"{n}{head} table lookups outside their table's range (max and min counted apart; "
             f"{len(found)} variables past an end)"]
    counts = {}
    for o in found:
        key = (o.lookup.kind, o.axis.name, o.side)
        counts[key] = counts.get(key, 0) + 1
    width = max(len(k[1]) for k in counts)
    for (kind, name, side), c in sorted(counts.items()):
        lines.append(f"  {kind:<10}  {name:<{width}}  {side:<5}  {c}")
    # the same lookup outside under max and min: one line naming both analyses
    merged = {}
    for o in found:
        lk = o.lookup
        key = (lk.from_pin, lk.to_pin, lk.arc_type, lk.edge, lk.quantity, o.axis.name, o.axis.value, o.side, o.end)
        merged.setdefault(key, [o, []])[1].append(lk.analysis)
    for name in sorted({o.axis.name for o in found}):
        group = sorted((v for v in merged.values() if v[0].axis.name == name), key=lambda v: v[0].by, reverse=True)
        lines.append(f"furthest past the end, {name} ({min(limit, len(group))} of {len(group)}):")
        lines += [f"  {o.describe('+'.join(sorted(set(an))))}" for o, an in group[:limit]]
    return "\n".join(lines)


def script(sta_tcl):
    """A block's sta_<corner>.tcl (flow/block_sta.py) with TCL before its 'puts "REPORT end"' (unless it
    has it already); its write_sdc lines are dropped so that a rerun leaves the block run's
    applied_<corner>.sdc alone."""
    end = 'puts "REPORT end"'
    lines = sta_tcl.splitlines()
    if 'puts "REPORT ranges"' in lines:   # flow/block_sta.py's scripts carry TCL already
        return "\n".join(ln for ln in lines if not ln.startswith("write_sdc ")) + "\n"
    if end not in lines:
        raise RangesError(f"no line {end!r} in the STA script: TCL has no place to go")
    i = lines.index(end)
    kept = [ln for ln in lines[:i] if not ln.startswith("write_sdc ")]
    return "\n".join(kept + [TCL.rstrip("\n")] + lines[i:]) + "\n"


def run(block, corner, work=None):
    """Rerun a routed block's sta_<corner>.tcl with TCL in work (default: the block's folder):
    sta_ranges_<corner>.tcl and .log. -> (lookups, seconds sta took)."""
    block = Path(block)
    work = Path(work or block)
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / f"sta_ranges_{corner}.tcl"
    tcl.write_text(script((block / f"sta_{corner}.tcl").read_text()))
    t0 = time.monotonic()
    p = subprocess.run([STA, "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    text = p.stdout + p.stderr
    (work / f"sta_ranges_{corner}.log").write_text(text)
    if p.returncode != 0:
        raise RangesError(f"sta exited {p.returncode} on {tcl} (log {work / f'sta_ranges_{corner}.log'})")
    return parse(text), seconds


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True, help="a routed block's folder (holds sta_<corner>.tcl)")
    ap.add_argument("--corner", nargs="*", help="corners (default: every sta_<corner>.tcl of the folder)")
    ap.add_argument("--work", help="folder for the rerun's script and log (default: --out)")
    ap.add_argument("--limit", type=int, default=5, help="lines per table variable in the summary")
    a = ap.parse_args(argv)
    corners = a.corner or sorted(p.stem[len("sta_"):] for p in Path(a.out).glob("sta_*.tcl")
                                 if not p.stem.startswith("sta_ranges_"))
    if not corners:
        ap.error(f"no sta_<corner>.tcl in {a.out}")
    bad = 0
    for k, corner in enumerate(corners, 1):
        lookups, seconds = run(a.out, corner, a.work)
        found = outside(lookups)
        bad += bool(found)
        print(f"[{k}/{len(corners)}] {corner}: sta {seconds:.1f} s")
        print(summary(found, a.limit, lookups))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
