"""The one list of figures not yet met: reports/targets.json -> reports/unmet.md.

    python -m signoff.targets --render     # write reports/unmet.md from reports/targets.json (make report)
    python -m signoff.targets --check      # exit 1 if the list is untrue either way, or unmet.md is stale
    python -m signoff.targets --print      # print the list (CI prints it after the test runner's last line)
    python -m signoff.targets --release    # exit 1 and print the list while it has a row (make release)

reports/targets.json holds {"figures": [FIGURE, ...]}; each FIGURE is an object:

    id           unique name, e.g. "area.dcvs_nand2_x1"
    issue        the issue that sets the target (number)
    description  one line: what is measured, on what bench
    unit         "um2", "ns", "ratio", "" ...
    compare      "<=", "<", ">=", ">", "==" : measured COMPARE target must hold for the figure to be met
    target       a number or a string, or a SOURCE (the target is itself measured, e.g. a kit cell's delay)
    measured     a SOURCE
    report       the report a reader opens for the number
    unmet        true while the figure is on the list (the list is exactly the figures with unmet = true)
    note         optional: why it is short, what would close it

A SOURCE says where the number is read, never a copy of it:

    {"table": "reports/layout.md", "row": {"cell": "dcvs_nand2_x1"}, "column": "area um2"}
        the first Markdown table of the file with that column and a row whose cells equal every value
        in "row" (header names as written); the value is the cell's leading number, or its text when
        the target is a string
    {"json": "reports/cells.json", "path": ["dcvs_nand2_x1", "area"]}
    {"cell": "cells/dcvs_maj3_x2.cell", "key": "wn"}        a key of a cell description
    {"exists": "cells/dff_r.cell"}                          1 if the file exists, else 0
    {"kit_area": ["sg13g2_nand2_1", "sg13g2_inv_1"]}        sum of the kit cells' LEF SIZE areas (um2)
    {"has_row": {"table": "reports/chains.md", "row": {"style": "dsl"}}}   1 if such a row exists, else 0
    {..., "until": "cells/dff_r.cell"}                      any source: not measured while that file is missing
    {"ratio": [SOURCE, SOURCE]}                             first / second
    {"sum": [SOURCE, ...]}

A source whose file does not exist yet reads as "not measured" (the figure is then unmet: a cell or
report that is not built has not met its target). A file that exists but lacks the table, row,
column or key is an error naming the figure and the file: fix the source, never the check.

To add a figure: append an object to "figures", run `make report` (re-renders unmet.md), then
`python -m signoff.targets --check`. Set "unmet" to what the check says is true; the tests
(tests/test_targets.py) fail while a figure that misses is not listed, or a listed figure is met.
"""
from __future__ import annotations

import argparse
import json
import operator
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "reports" / "targets.json"
UNMET_MD = ROOT / "reports" / "unmet.md"
OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt, "==": operator.eq}
KEYS = {"id", "issue", "description", "unit", "compare", "target", "measured", "report", "unmet", "note"}
NUM = re.compile(r"^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class TargetError(RuntimeError):
    pass


class NotMeasured(Exception):
    """The source's file does not exist yet (the thing it measures is not built)."""


@dataclass
class Verdict:
    fid: str
    measured: object      # number, string, or None when not measured
    target: object
    met: bool
    listed: bool
    why: str              # "not measured: <file> missing" or ""
    twhy: str = ""        # the same for a target that is itself measured

    @property
    def agrees(self):
        return self.met != self.listed


def markdown_tables(text):
    """Every Markdown table of `text` as (header list, list of row lists)."""
    tables, lines = [], text.splitlines()
    i = 0
    while i < len(lines) - 1:
        a, b = lines[i].strip(), lines[i + 1].strip()
        if a.startswith("|") and re.match(r"^\|[\s:|-]+\|$", b) and "-" in b:
            head = [c.strip() for c in a.strip("|").split("|")]
            rows, j = [], i + 2
            while j < len(lines) and lines[j].strip().startswith("|"):
                rows.append([c.strip() for c in lines[j].strip().strip("|").split("|")])
                j += 1
            tables.append((head, rows))
            i = j
        else:
            i += 1
    return tables


def kit_lef_area(cell, fid):
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not lef.is_file():
        raise TargetError(f"figure {fid}: kit LEF {lef} not found (set PDK_ROOT)")
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.M | re.S)
    if not m:
        raise TargetError(f"figure {fid}: kit LEF has no MACRO {cell} with a SIZE")
    return float(m.group(1)) * float(m.group(2))


def _file(root, rel, fid):
    p = Path(root) / rel
    if not p.is_file():
        raise NotMeasured(f"{rel} missing")
    return p


def read_source(src, fid, root=ROOT, want_text=False):
    if not isinstance(src, dict):
        return src
    if "until" in src and not (Path(root) / src["until"]).is_file():
        raise NotMeasured(f"{src['until']} missing")
    if "ratio" in src:
        a, b = (read_source(s, fid, root) for s in src["ratio"])
        return a / b
    if "sum" in src:
        return sum(read_source(s, fid, root) for s in src["sum"])
    if "kit_area" in src:
        return round(sum(kit_lef_area(c, fid) for c in src["kit_area"]), 2)
    if "has_row" in src:
        t = src["has_row"]
        p = Path(root) / t["table"]
        if not p.is_file():
            return 0
        row = t["row"]
        return int(any(all(k in head and r[head.index(k)] == str(v) for k, v in row.items())
                       for head, rows in markdown_tables(p.read_text()) for r in rows if len(r) == len(head)))
    if "exists" in src:
        return 1 if (Path(root) / src["exists"]).is_file() else 0
    if "table" in src:
        p = _file(root, src["table"], fid)
        row, col = src.get("row", {}), src["column"]
        for head, rows in markdown_tables(p.read_text()):
            if col not in head or any(k not in head for k in row):
                continue
            for r in rows:
                if len(r) == len(head) and all(r[head.index(k)] == str(v) for k, v in row.items()):
                    cell = r[head.index(col)]
                    if want_text:
                        return cell
                    m = NUM.match(cell.strip('*_ '))   # a number may be set in bold
                    if not m:
                        raise TargetError(f"figure {fid}: {src['table']}: column '{col}' of row {row}: "
                                          f"'{cell}' is not a number")
                    return float(m.group(0))
        raise TargetError(f"figure {fid}: {src['table']}: no table with column '{col}' and a row {row}")
    if "json" in src:
        p = _file(root, src["json"], fid)
        v = json.loads(p.read_text())
        for k in src["path"]:
            try:
                v = v[k]
            except (KeyError, IndexError, TypeError):
                raise TargetError(f"figure {fid}: {src['json']}: no key {src['path']}") from None
        return v
    if "cell" in src:
        p = _file(root, src["cell"], fid)
        for line in p.read_text().splitlines():
            w = line.split("#", 1)[0].split()
            if len(w) >= 2 and w[0] == src["key"]:
                return float(w[1]) if NUM.match(w[1]) and not want_text else w[1]
        raise TargetError(f"figure {fid}: {src['cell']}: no key '{src['key']}'")
    raise TargetError(f"figure {fid}: unknown source {src}")


def load(path=TARGETS):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise TargetError(f"{path}:{e.lineno}: not JSON: {e.msg}") from None
    figs = data.get("figures")
    if not isinstance(figs, list) or not figs:
        raise TargetError(f"{path}: no 'figures' list")
    seen = set()
    for i, f in enumerate(figs):
        where = f"{path}: figure {i + 1} ({f.get('id', '?')})"
        missing = {"id", "description", "compare", "target", "measured", "report", "unmet"} - set(f)
        if missing:
            raise TargetError(f"{where}: missing {', '.join(sorted(missing))}")
        if set(f) - KEYS:
            raise TargetError(f"{where}: unknown key(s) {', '.join(sorted(set(f) - KEYS))}")
        if f["compare"] not in OPS:
            raise TargetError(f"{where}: compare '{f['compare']}' is not one of {' '.join(OPS)}")
        if not isinstance(f["unmet"], bool):
            raise TargetError(f"{where}: unmet must be true or false")
        if f["id"] in seen:
            raise TargetError(f"{where}: id '{f['id']}' twice")
        seen.add(f["id"])
    return figs


def judge(fig, root=ROOT):
    fid = fig["id"]
    text = isinstance(fig["target"], str)
    target = measured = None
    why = twhy = ""
    try:
        target = read_source(fig["target"], fid, root)
    except NotMeasured as e:
        twhy = f"not measured: {e}"
    try:
        measured = read_source(fig["measured"], fid, root, want_text=text)
    except NotMeasured as e:
        why = f"not measured: {e}"
    if why or twhy:
        return Verdict(fid, measured, target, False, fig["unmet"], why or twhy, twhy)
    if text:
        measured = str(measured)
    met = bool(OPS[fig["compare"]](measured, target))
    return Verdict(fid, measured, target, met, fig["unmet"], "")


def problems(figs, root=ROOT):
    """Every way the list is untrue: a miss not listed, or a listed figure that is met."""
    out = []
    for f in figs:
        v = judge(f, root)
        if not v.met and not v.listed:
            out.append(f"figure {v.fid}: misses its target ({_show(v.measured, f)} {f['compare']} "
                       f"{_show(v.target, f)} does not hold{'; ' + v.why if v.why else ''}) and is not listed "
                       f"(set \"unmet\": true in reports/targets.json)")
        if v.met and v.listed:
            out.append(f"figure {v.fid}: is listed as unmet but is met ({_show(v.measured, f)} {f['compare']} "
                       f"{_show(v.target, f)}): take it off the list (\"unmet\": false)")
    return out


def _show(x, fig):
    if x is None:
        return "not measured"
    if isinstance(x, float):
        return f"{x:.4g}"
    return str(x)


def _cells(f, v):
    unit = f" {f.get('unit', '')}".rstrip()
    tgt = f"{f['compare']} " + (f"{_show(v.target, f)}{unit}" if v.target is not None else f"({v.twhy})")
    meas = f"{_show(v.measured, f)}{unit}" if v.measured is not None else (v.why if v.why != v.twhy else "not measured")
    return tgt, meas


def render(figs, root=ROOT):
    rows = [(f, judge(f, root)) for f in figs if f["unmet"]]
    out = ["# Figures not yet met", "",
           "Generated by `python -m signoff.targets --render` (`make report`) from reports/targets.json; the format",
           "is in signoff/targets.py. Every number is read from the report named in its row. CI prints this list",
           "at its end; `make release` refuses while it has a row.", "",
           f"{len(rows)} of {len(figs)} figures not yet met.", ""]
    if rows:
        out += ["| figure | issue | what | target | measured | report | note |", "|---|---|---|---|---|---|---|"]
        for f, v in rows:
            unit = f" {f.get('unit', '')}".rstrip()
            tgt, meas = _cells(f, v)
            out.append(f"| {f['id']} | {f.get('issue', '')} | {f['description']} | {tgt} | {meas} | "
                       f"{f['report']} | {f.get('note', '')} |")
    return "\n".join(out) + "\n"


def plain(figs, root=ROOT):
    rows = [(f, judge(f, root)) for f in figs if f["unmet"]]
    out = [f"Figures not yet met ({len(rows)} of {len(figs)}; reports/unmet.md):"]
    for f, v in rows:
        unit = f" {f.get('unit', '')}".rstrip()
        tgt, meas = _cells(f, v)
        out.append(f"  {f['id']:36s} {meas:40s} target {tgt:32s} {f['report']}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    g = ap.add_mutually_exclusive_group(required=True)
    for a in ("render", "check", "print", "release"):
        g.add_argument(f"--{a}", action="store_true")
    ap.add_argument("--targets", default=str(TARGETS))
    ap.add_argument("--unmet-md", default=str(UNMET_MD))
    ap.add_argument("--root", default=str(ROOT))
    a = ap.parse_args(argv)
    try:
        figs = load(a.targets)
        if a.render:
            Path(a.unmet_md).write_text(render(figs, a.root))
            print(f"[targets] wrote {a.unmet_md}: {sum(f['unmet'] for f in figs)} of {len(figs)} figures not yet met")
            return 0
        if a.check:
            bad = problems(figs, a.root)
            md = Path(a.unmet_md)
            if not md.is_file() or md.read_text() != render(figs, a.root):
                bad.append(f"{a.unmet_md} is not the rendering of {a.targets}: run `make report`")
            for b in bad:
                print(f"[targets] {b}")
            print(f"[targets] {'FAIL' if bad else 'PASS'}: {len(figs)} figures, "
                  f"{sum(f['unmet'] for f in figs)} listed as not yet met")
            return 1 if bad else 0
        print(plain(figs, a.root))
        if a.release:
            n = sum(f["unmet"] for f in figs)
            bad = problems(figs, a.root)
            for b in bad:
                print(f"[release] {b}")
            if n or bad:
                print(f"[release] REFUSED: {n} figure(s) not yet met" + (", and the list is untrue" if bad else ""))
                return 1
            print("[release] the list is empty: a release may be cut")
        return 0
    except TargetError as e:
        print(f"[targets] error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
