"""Shared sign-off code: paths, run dirs, and the Python API that the CLIs, the tests and
other stages call.

    from signoff import common as so
    r = so.drc("build/cells/x.gds", "x")            # kit KLayout DRC, --no_density, --mp=1
    r = so.lvs("build/cells/x.gds", "x", "x.cdl")   # kit KLayout LVS, deep mode, judged from the lvsdb
    r = so.magic_drc("x.gds", "x")                  # Magic drc(full)
    r = so.magic_lvs("x.gds", "x", "x.cdl")         # Magic extraction + netgen
    r.passed, r.count, r.details, r.reason, r.run_dir, r.seconds

Bad input (missing file, unreadable GDS, cell not in the GDS, subckt not in the netlist) raises
SignoffError with a message naming the file and the cell. A tool that crashes gives a failed
Result whose reason starts with "tool error".
"""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
RUNS = BUILD / "signoff"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
KIT_PY = os.environ.get("KIT_PY", "/opt/eda/bin/python")
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
NETGEN_SETUP = KIT / "libs.tech/netgen/ihp-sg13g2_setup.tcl"
MAGIC = os.environ.get("MAGIC", "magic")
NETGEN = os.environ.get("NETGEN", "netgen")
TIMEOUT = 1800  # seconds for one tool run


class SignoffError(ValueError):
    """Bad input: the message names the file and the cell."""


@dataclass
class Result:
    tool: str
    cell: str
    passed: bool
    count: int  # DRC: number of violations; LVS: number of mismatch lines (0 when matched)
    details: dict = field(default_factory=dict)  # DRC: {rule: count}; LVS: {"mismatches": [...]}
    reason: str = ""
    run_dir: Path | None = None
    seconds: float = 0.0

    def line(self):
        word = "PASS" if self.passed else "FAIL"
        if self.tool in ("DRC", "MAGIC-DRC"):
            head = f"{self.tool} {word} {self.cell} {self.count} errors"
            unit = " boxes" if self.tool == "MAGIC-DRC" else ""
            body = "".join(f"\n  {k}: {v}{unit}" for k, v in sorted(self.details.items()))
            if self.reason and not self.passed and self.count < 0:
                head += f" ({self.reason})"
            return head + body
        return f"{self.tool} {word} {self.cell}: {self.reason}"


def run_commit(pathspec=(), mark=" + changes", untracked=True) -> str:
    """The short commit a run is made from, with `mark` appended when the work tree under pathspec (all of
    it when empty; untracked files too unless untracked=False) differs from it; '?' without git."""
    try:
        h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                           timeout=30).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", *([] if untracked else ["--untracked-files=no"]),
                                "--", *pathspec], cwd=ROOT, capture_output=True, text=True, timeout=30).stdout.strip()
        return (h or "?") + (mark if dirty else "")
    except (OSError, subprocess.SubprocessError):
        return "?"


# ---------------------------------------------------------------------------------------------
# input checks and run dirs

def check_gds(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise SignoffError(f"{gds}: cell {cell}: GDS file not found")
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # noqa: BLE001 - klayout raises RuntimeError with its own text
        raise SignoffError(f"{gds}: cell {cell}: cannot read layout: {str(e).splitlines()[0]}") from None
    if not ly.has_cell(cell):
        tops = ", ".join(c.name for c in ly.top_cells()) or "none"
        raise SignoffError(f"{gds}: cell {cell}: no such cell in the layout (top cells: {tops})")
    return gds.resolve()


def check_netlist(netlist, cell):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SignoffError(f"{netlist}: cell {cell}: netlist file not found")
    text = netlist.read_text(errors="replace")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", text, re.I | re.M):
        raise SignoffError(f"{netlist}: cell {cell}: no .SUBCKT {cell} in the netlist")
    return netlist.resolve()


def run_dir(tool, cell, *inputs, base=None):
    """A fresh folder build/signoff/<tool>/<cell>-<hash of the input paths>."""
    key = hashlib.sha1("\0".join(str(Path(p).resolve()) for p in inputs).encode()).hexdigest()[:8]
    d = Path(base or RUNS) / tool / f"{cell}-{key}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _run(cmd, cwd, log, timeout=TIMEOUT, env=None):
    e = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    if env:
        e.update(env)
    with open(log, "w") as fh:
        try:
            p = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, env=e, timeout=timeout)
        except subprocess.TimeoutExpired:
            return None
        except FileNotFoundError as ex:
            fh.write(f"cannot start {cmd[0]}: {ex}\n")
            return 127
    return p.returncode


def _tail(path, n=5):
    try:
        lines = [l for l in Path(path).read_text(errors="replace").splitlines() if l.strip()]
    except OSError:
        return ""
    return " | ".join(lines[-n:])


# ---------------------------------------------------------------------------------------------
# KLayout DRC

def read_lyrdb(path):
    """{rule: count} and total from a KLayout report database; the total is the number of
    <item> entries, cross-checked against klayout.rdb."""
    text = Path(path).read_text(errors="replace")
    n_items = len(re.findall(r"<item>", text))
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))
    counts = Counter()
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        counts[cat.name().strip("'\"") if cat is not None else "?"] += 1
    total = sum(counts.values())
    if total != n_items:
        raise RuntimeError(f"{path}: {n_items} <item> entries but klayout.rdb reads {total}")
    return dict(counts), total


def _drc_once(gds, cell, d, mp):
    """One run_drc.py run in a cleared folder d: (rc, report or None, crash text or '')."""
    for f in list(d.glob("*.lyrdb")) + list(d.glob("*.log")):
        f.unlink()  # a reused folder must not hand back an old report
    rc = _run([KIT_PY, RUN_DRC, f"--path={gds}", f"--topcell={cell}", "--no_density", f"--mp={mp}",
               f"--run_dir={d}"], d, d / "run.log")
    log = (d / "run.log").read_text(errors="replace") if (d / "run.log").exists() else ""
    # run_drc.py merges the main and sg13g2_maximal reports into *_full.lyrdb; a deck whose
    # KLayout run died leaves only the other deck's report and a CalledProcessError traceback
    full = sorted(d.glob(f"*_{cell}_full.lyrdb"))
    crash = ""
    if rc is None:
        crash = "timeout"
    elif rc not in (0, 1) or "Traceback" in log or not full:
        decks = [f.name for f in d.glob("*.lyrdb")]
        crash = f"exit {rc}, reports {decks or 'none'}: {_tail(d / 'run.log', 3)}"
    return rc, (full[0] if full else None), crash


def drc(gds, cell, rundir=None, mp=1):
    """Kit KLayout DRC (main + sg13g2_maximal decks, --no_density). A run whose KLayout process
    died gives no verdict, so it is run once more in the same folder; the verdict then comes only
    from a complete merged report whose item count agrees with run_drc.py's exit code."""
    gds = check_gds(gds, cell)
    d = Path(rundir) if rundir else run_dir("drc", cell, gds)
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    rc, db, crash = _drc_once(gds, cell, d, mp)
    note = ""
    if crash:
        (d / "crash_1.txt").write_text((d / "run.log").read_text(errors="replace")
                                       if (d / "run.log").exists() else crash)
        note = f" (first run crashed: {crash}; rerun)"
        rc, db, crash = _drc_once(gds, cell, d, mp)
    secs = time.time() - t0
    if crash:
        return Result("DRC", cell, False, -1, {}, f"tool error ({crash}){note}", d, secs)
    counts, total = read_lyrdb(db)
    if (rc == 0) != (total == 0):
        return Result("DRC", cell, False, total, counts,
                      f"tool error: run_drc.py exit {rc} disagrees with {total} items in {db.name}", d, secs)
    reason = ("0 errors" if total == 0 else ", ".join(f"{k} x{v}" for k, v in sorted(counts.items()))) + note
    return Result("DRC", cell, total == 0, total, counts, reason, d, secs)


# ---------------------------------------------------------------------------------------------
# KLayout LVS

def read_lvsdb(path, cell):
    """(matched, mismatches) from a KLayout LVS database: matched when the top circuit pair
    (and every other pair) has status Match and at least one pair exists."""
    import klayout.db as kdb
    l2n = kdb.LayoutVsSchematic()
    l2n.read(str(path))
    xref = l2n.xref()
    if xref is None:
        return False, ["no cross-reference in the lvsdb (comparison did not run)"]
    X = kdb.NetlistCrossReference
    ok_states = (X.Match, X.MatchWithWarning)
    bad = []
    pairs = list(xref.each_circuit_pair())
    top_seen = False

    def nm(o):
        return o.expanded_name() if o is not None and hasattr(o, "expanded_name") else (o.name if o is not None else "(none)")

    for cp in pairs:
        a, b = cp.first(), cp.second()
        name = (a or b).name
        if (a and a.name.lower() == cell.lower()) or (b and b.name.lower() == cell.lower()):
            top_seen = True
        if a is not None and b is not None and name.lower() == cell.lower():
            # strict port mode (flag_missing_ports): a schematic pin with no layout pin fails
            for pp in xref.each_pin_pair(cp):
                if pp.first() is None or pp.second() is None:
                    side = "layout" if pp.first() is None else "schematic"
                    bad.append(f"circuit {name}: pin {nm(pp.second() or pp.first())} has no {side} pin "
                               f"(port missing or not connected)")
                elif nm(pp.first()).lower() != nm(pp.second()).lower():
                    # the kit's strict port mode pairs pins by topology: a pair with two names is a
                    # swapped or mislabelled pin (its lvsdb still says Match)
                    bad.append(f"circuit {name}: pin layout {nm(pp.first())} / schematic {nm(pp.second())}: "
                               f"port mismatch (pins swapped or mislabelled)")
        if cp.status() in ok_states:
            continue
        if a is None or b is None:
            bad.append(f"circuit {name} only in {'schematic' if a is None else 'layout'}")
            continue
        bad.append(f"circuit {name}: {cp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in ok_states:
                bad.append(f"  net layout {nm(np_.first())} / schematic {nm(np_.second())}: {np_.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() != X.Match:  # MatchWithWarning on a device: parameters (W, L) differ
                def dev(d):
                    if d is None:
                        return "(none)"
                    ps = ",".join(f"{p.name}={d.parameter(p.id()):.3g}" for p in d.device_class().parameter_definitions()
                                  if p.name in ("W", "L", "w", "l"))
                    return f"{d.expanded_name()}[{ps}]"
                st = "parameters differ" if dp.status() == X.MatchWithWarning else str(dp.status())
                bad.append(f"  device layout {dev(dp.first())} / schematic {dev(dp.second())}: {st}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok_states and pp.first() is not None and pp.second() is not None:
                bad.append(f"  pin layout {nm(pp.first())} / schematic {nm(pp.second())}: {pp.status()}")
    if not pairs:
        bad.append("no circuits compared")
    elif not top_seen:
        bad.append(f"top cell {cell} not among the compared circuits")
    return not bad, bad


def lvs(gds, cell, netlist, rundir=None, extra=()):
    gds = check_gds(gds, cell)
    netlist = check_netlist(netlist, cell)
    d = Path(rundir) if rundir else run_dir("lvs", cell, gds, netlist)
    d.mkdir(parents=True, exist_ok=True)
    # a reused folder must not hand back an old result: the log text of every *.log is read below,
    # so an old mismatch log would fail a clean run, and an old lvsdb would stand in for a missing one
    for f in list(d.glob("*.lvsdb")) + list(d.glob("*.log")) + list(d.glob("*_extracted.cir")):
        f.unlink()
    t0 = time.time()
    cmd = [KIT_PY, RUN_LVS, f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
           "--run_mode=deep", f"--run_dir={d}", *extra]
    rc = _run(cmd, d, d / "run.log")
    secs = time.time() - t0
    db = d / f"{cell}.lvsdb"
    if not db.is_file():
        dbs = sorted(d.glob("*.lvsdb"))
        db = dbs[0] if dbs else None
    logtext = "".join(p.read_text(errors="replace") for p in d.glob("*.log"))
    if rc is None or db is None:
        why = "timeout" if rc is None else f"exit {rc}, no lvsdb"
        return Result("LVS", cell, False, -1, {}, f"tool error ({why}): {_tail(d / 'run.log')}", d, secs)
    matched, bad = read_lvsdb(db, cell)
    log_match = "Netlists match" in logtext and "don't match" not in logtext
    if matched and not log_match:
        matched, bad = False, ["lvsdb says match but the log does not say 'Netlists match'"]
    if not matched and log_match:
        bad.append("(the log says 'Netlists match' but the lvsdb disagrees)")
    reason = "netlists match" if matched else "netlists don't match: " + "; ".join(bad[:12]) + \
        (f"; ... {len(bad) - 12} more" if len(bad) > 12 else "")
    return Result("LVS", cell, matched, len(bad), {"mismatches": bad}, reason, d, secs)


# ---------------------------------------------------------------------------------------------
# Magic DRC and extraction

def _magic(d, script):
    (d / "run.tcl").write_text(script)
    return _run([MAGIC, "-dnull", "-noconsole", "-rcfile", MAGICRC, "run.tcl"], d, d / "magic.log")


def _tcl(s):
    return "{" + str(s) + "}"


def magic_drc(gds, cell, rundir=None):
    gds = check_gds(gds, cell)
    d = Path(rundir) if rundir else run_dir("magic_drc", cell, gds)
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    script = f"""
gds read {_tcl(gds)}
load {_tcl(cell)}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set fh [open drc_result.txt w]
puts $fh "TOTAL $n"
foreach {{why boxes}} [drc listall why] {{
    puts $fh "RULE [llength $boxes] $why"
}}
close $fh
quit -noprompt
"""
    rc = _magic(d, script)
    secs = time.time() - t0
    out = d / "drc_result.txt"
    if rc != 0 or not out.is_file():
        return Result("MAGIC-DRC", cell, False, -1, {}, f"tool error (exit {rc}): {_tail(d / 'magic.log')}", d, secs)
    total, counts = None, Counter()
    for line in out.read_text().splitlines():
        if line.startswith("TOTAL "):
            total = int(line.split()[1] or 0)
        elif line.startswith("RULE "):
            _, k, why = line.split(" ", 2)
            counts[why] += int(k)
    if total is None:
        return Result("MAGIC-DRC", cell, False, -1, {}, "tool error: no count from magic", d, secs)
    reason = "0 errors" if total == 0 else ", ".join(f"{k} x{v}" for k, v in sorted(counts.items()))
    return Result("MAGIC-DRC", cell, total == 0, total, dict(counts), reason, d, secs)


def _cdl_lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


_DROP_PARAMS = {"ng", "nf"}


def cdl_to_spice(cdl_text):
    """CDL to the SPICE netgen compares with Magic's extraction: M and $[model] R/C cards become
    X calls to the kit device subcircuits; '/' and '$' tokens of X calls and *.PININFO go."""
    out = ["* converted from CDL by signoff/common.py cdl_to_spice"]
    for line in _cdl_lines(cdl_text):
        s = line.strip()
        if not s or s.startswith("*"):
            if not s.upper().startswith("*.PININFO"):
                out.append(line)
            continue
        tok = s.split()
        c = tok[0][0].upper()
        if c == "M":
            nodes, model, params = tok[1:5], tok[5], tok[6:]
            params = [p for p in params if p.split("=")[0].lower() not in _DROP_PARAMS]
            out.append(" ".join(["X" + tok[0], *nodes, model, *params]))
        elif c in "RC" and any(t.startswith("$[") for t in tok):
            model = next(t for t in tok if t.startswith("$["))[2:-1]
            rest = [t for t in tok[1:] if not t.startswith("$")]
            nodes = [t for t in rest if "=" not in t][:2]
            params = [t for t in rest if "=" in t]
            out.append(" ".join(["X" + tok[0], *nodes, model, *params]))
        elif c == "X":
            out.append(" ".join(t for t in tok if t != "/" and not t.startswith("$")))
        else:
            out.append(s)
    return "\n".join(out) + "\n"


def _netgen_property_lines(js):
    """'  layout <dev> w=.. / reference <dev> w=..' lines from netgen's -json report."""
    import json
    try:
        data = json.loads(js.read_text())
    except (OSError, ValueError):
        return []
    out = []
    for entry in data if isinstance(data, list) else []:
        for pair in entry.get("properties") or []:
            if len(pair) == 2:
                (da, pa), (db_, pb) = pair
                fa = " ".join(f"{k}={v}" for k, v in pa)
                fb = " ".join(f"{k}={v}" for k, v in pb)
                out.append(f"  layout {da} {fa} / reference {db_} {fb}")
    return out[:20]


def read_netgen(path):
    """(passed, reasons) from a netgen report."""
    text = Path(path).read_text(errors="replace")
    reasons = []
    final = re.findall(r"Final result:\s*(.*)", text)
    if "Circuits match uniquely" not in text:
        reasons.append("final result: " + (final[-1].strip() if final else "none (netgen did not finish)"))
    if "Property errors were found" in text:
        reasons.append("property errors were found")
        reasons += _netgen_property_lines(Path(str(path).rsplit(".", 1)[0] + ".json"))
    if re.search(r"failed pin matching|pins? .*do not match", text, re.I):
        reasons.append("pin matching failed")
    for m in re.finditer(r"^(Netlists do not match.*|Cells have no pins in common.*)$", text, re.M):
        line = m.group(1).strip()
        if not any(line in r for r in reasons):
            reasons.append(line)
    return not reasons, reasons


def magic_lvs(gds, cell, netlist, rundir=None):
    gds = check_gds(gds, cell)
    netlist = check_netlist(netlist, cell)
    d = Path(rundir) if rundir else run_dir("magic_lvs", cell, gds, netlist)
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    ref = d / f"{cell}_ref.spice"
    ref.write_text(cdl_to_spice(netlist.read_text(errors="replace")))
    script = f"""
gds read {_tcl(gds)}
load {_tcl(cell)}
select top cell
extract all
ext2spice lvs
ext2spice -o {_tcl(cell + '_layout.spice')}
quit -noprompt
"""
    rc = _magic(d, script)
    lay = d / f"{cell}_layout.spice"
    if rc != 0 or not lay.is_file():
        return Result("MAGIC-LVS", cell, False, -1, {}, f"tool error (magic exit {rc}): {_tail(d / 'magic.log')}",
                      d, time.time() - t0)
    rc = _run([NETGEN, "-batch", "lvs", f"{lay.name} {cell}", f"{ref.name} {cell}", NETGEN_SETUP,
               "netgen.out", "-json"], d, d / "netgen.log")
    secs = time.time() - t0
    if rc is None or not (d / "netgen.out").is_file():
        return Result("MAGIC-LVS", cell, False, -1, {}, f"tool error (netgen exit {rc}): {_tail(d / 'netgen.log')}",
                      d, secs)
    ok, why = read_netgen(d / "netgen.out")
    reason = "circuits match uniquely, no property errors" if ok else "; ".join(why)
    return Result("MAGIC-LVS", cell, ok, len(why), {"mismatches": why}, reason, d, secs)


# ---------------------------------------------------------------------------------------------
# many cells side by side, and the CLI

def run_many(jobs, workers=None, out=sys.stdout):
    """jobs: list of (label, callable). Runs them in a thread pool (each call is a subprocess),
    prints 'n of N' progress with times, returns the results in job order."""
    workers = workers or os.cpu_count() or 1
    n, t0 = len(jobs), time.time()
    results = [None] * n
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fn): i for i, (_, fn) in enumerate(jobs)}
        for f in as_completed(futs):
            i = futs[f]
            done += 1
            try:
                r = f.result()
            except SignoffError as e:
                r = Result("INPUT", jobs[i][0], False, -1, {}, f"error: {e}")
            results[i] = r
            print(f"[{done} of {n}, {time.time() - t0:.1f} s] {r.line()}  ({r.seconds:.1f} s)", file=out, flush=True)
    return results


def cli(tool, fn, needs_netlist, argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog=f"signoff/{tool}.py",
                                 description=f"{tool} sign-off with the IHP SG13G2 kit decks; exit 0 on PASS, 1 on FAIL, 2 on bad input")
    ap.add_argument("--gds")
    ap.add_argument("--cell")
    if needs_netlist:
        ap.add_argument("--netlist", help="CDL or SPICE reference holding .SUBCKT <cell>")
    ap.add_argument("--all", metavar="DIR", help="every DIR/*.gds (top cell = file stem)"
                    + (", paired with DIR/<stem>.cdl" if needs_netlist else ""))
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    try:
        if a.all:
            d = Path(a.all)
            if not d.is_dir():
                raise SignoffError(f"{d}: cell (all): folder not found")
            gdss = sorted(d.glob("*.gds"))
            if not gdss:
                raise SignoffError(f"{d}: cell (all): no .gds files in the folder")
            jobs = []
            for g in gdss:
                if needs_netlist:
                    cdl = g.with_suffix(".cdl")
                    if not cdl.is_file():
                        raise SignoffError(f"{cdl}: cell {g.stem}: reference netlist missing for {g}")
                    jobs.append((g.stem, lambda g=g, c=cdl: fn(g, g.stem, c)))
                else:
                    jobs.append((g.stem, lambda g=g: fn(g, g.stem)))
            print(f"{tool}: {len(jobs)} cells from {d}, {a.jobs} at a time", flush=True)
            rs = run_many(jobs, a.jobs)
            bad = [r.cell for r in rs if not r.passed]
            print(f"{tool}: {len(rs) - len(bad)} of {len(rs)} PASS" + (f"; FAIL: {' '.join(bad)}" if bad else ""))
            return 0 if not bad else 1
        if not (a.gds and a.cell) or (needs_netlist and not a.netlist):
            ap.error("give --all DIR, or --gds and --cell" + (" and --netlist" if needs_netlist else ""))
        r = fn(a.gds, a.cell, a.netlist) if needs_netlist else fn(a.gds, a.cell)
        print(r.line())
        print(f"  run dir {r.run_dir}, {r.seconds:.1f} s")
        return 0 if r.passed else 1
    except SignoffError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
