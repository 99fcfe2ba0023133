"""What OpenSTA holds after a block's set-up, against the timing spec (tech/timing.tech).

    python flow/spec_check.py --out build/block/<top> [--top T] [--spec tech/timing.tech] [--corners typ slow]

This check shares no code with what it checks (flow/block_sta.py writes the SDC from the spec): it reads
the spec with its own small reader, works out from each name what OpenSTA must hold, and compares that
with everything OpenSTA reports after the set-up of one corner:
- the whole of OpenSTA's own write_sdc (applied_<corner>.sdc): every command and every flag. A command
  or flag the spec does not name fails, naming it (a false path, a multicycle, a latency, a per-cell
  derate, an inter-clock uncertainty, ...); a value the spec names and OpenSTA holds otherwise, or does
  not hold, fails naming the spec's line;
- the Liberty files OpenSTA read (their names and operating conditions), the SPEF it read (its R and C
  totals over the raw extraction's: the RC set it really is) and the design's ports, from the lines
  the STA script prints (APPLIED liberty / spef / port: OpenSTA's own get_property answers).
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "tech" / "timing.tech"
CASES = REPO / "tests" / "cases"   # the project's block netlists: a per-block spec line names one of them


class CheckError(ValueError):
    """The spec or OpenSTA's record cannot be read: the check fails naming file and line."""


# ------------------------------------------------------------------------------------------------
# the spec, read here with a reader of this module's own

PER_CORNER = ("liberty", "conditions", "rc", "input.delay.max", "input.delay.min", "output.delay.max",
              "output.delay.min", "input.transition", "max_transition")
FIXED = ("clock.port", "clock.period", "clock.propagated", "clock.uncertainty.setup", "clock.uncertainty.hold",
         "output.load", "slack.setup", "slack.hold", "derate.cell.late", "derate.cell.early", "derate.net.late",
         "derate.net.early", "limit.max_capacitance", "limit.max_capacitance.inputs", "limit.max_fanout",
         "rc.rules", "corners")
WORDS = {"clock.port", "rc.rules", "corners"}   # values that are names, not numbers


def block_names(cases=CASES):
    """Module names of the project's block netlists (tests/cases/*.v)."""
    return {m for f in sorted(Path(cases).glob("*.v")) for m in re.findall(r"^\s*module\s+(\w+)", f.read_text(), re.M)}


class Line:
    def __init__(self, name, values, file, line):
        self.name, self.values, self.file, self.line = name, values, file, line

    def where(self):
        return f"{self.file}:{self.line}"

    def num(self, i=0):
        return float(self.values[i])


def read_spec(path=None, cases=CASES):
    """{name: Line} of the spec. Every line needs a value and a reason; every name must be one the spec
    defines (a corner's names for a corner in 'corners', an RC set a corner names, a block period for a
    block of the project); numbers are numbers. Anything else is a CheckError naming file and line."""
    path = Path(path or SPEC)
    try:
        text = path.read_text()
    except OSError as e:
        raise CheckError(f"{path}: cannot read the timing spec ({e.strerror})") from None
    rows = {}
    for n, raw in enumerate(text.splitlines(), 1):
        body, hash_, why = raw.partition("#")
        words = body.split()
        if not words:
            continue
        if len(words) < 2:
            raise CheckError(f"{path}:{n}: '{words[0]}' has no value")
        if not hash_ or not why.strip():
            raise CheckError(f"{path}:{n}: '{words[0]}' has no reason")
        if words[0] in rows:
            raise CheckError(f"{path}:{n}: '{words[0]}' given twice (line {rows[words[0]].line})")
        rows[words[0]] = Line(words[0], words[1:], path, n)
    if "corners" not in rows:
        raise CheckError(f"{path}: no 'corners' line")
    corners = rows["corners"].values
    rc_sets = {rows[f"corner.{c}.rc"].values[0] for c in corners if f"corner.{c}.rc" in rows}
    for name in FIXED + tuple(f"corner.{c}.{k}" for c in corners for k in PER_CORNER) + tuple(f"rc.{s}" for s in rc_sets):
        if name not in rows:
            raise CheckError(f"{path}: no '{name}' line")
    blocks = None
    for name, e in rows.items():
        parts = name.split(".")
        if name in FIXED:
            pass
        elif parts[0] == "corner" and len(parts) >= 3 and ".".join(parts[2:]) in PER_CORNER:
            if parts[1] not in corners:
                raise CheckError(f"{e.where()}: '{name}': corner '{parts[1]}' is not in 'corners' ({' '.join(corners)})")
        elif len(parts) == 2 and parts[0] == "rc" and parts[1] in rc_sets:
            pass
        elif name.startswith("clock.period.") and len(parts) == 3:
            blocks = blocks if blocks is not None else block_names(cases)
            if parts[2] not in blocks:
                raise CheckError(f"{e.where()}: '{name}': no block '{parts[2]}' in {cases} "
                                 f"(a per-block period names one of the project's block netlists)")
        else:
            raise CheckError(f"{e.where()}: '{name}' is not a name the timing spec defines")
    for name, e in rows.items():
        if name in WORDS or name.endswith((".liberty", ".rc")):
            continue
        vals = e.values[1:] if name.endswith(".conditions") else e.values
        for x in vals:
            try:
                float(x)
            except ValueError:
                raise CheckError(f"{e.where()}: '{name}' value '{x}' is not a number") from None
        want = 4 if name.endswith(".conditions") else 2 if name.startswith("rc.") else 1
        if len(e.values) != want:
            raise CheckError(f"{e.where()}: '{name}' needs {want} value(s), has {len(e.values)}")
    return rows


# ------------------------------------------------------------------------------------------------
# OpenSTA's write_sdc, read back

def _words(line, where):
    """Tcl words of one command: [..] and {..} nest; backslash-newlines were joined before."""
    out, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
            if depth < 0:
                raise CheckError(f"{where}: unbalanced bracket in: {line}")
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if depth:
        raise CheckError(f"{where}: unbalanced bracket in: {line}")
    return out + ([cur] if cur else [])


def _objects(word, where):
    """('ports'|'clocks'|'pins'|'cells'|'nets'|'design'|'name', [names]) of an object word."""
    m = re.fullmatch(r"\[get_(ports|clocks|pins|cells|nets) \{(.*)\}\]", word)
    if m:
        return m.group(1), m.group(2).split()
    m = re.fullmatch(r"\[get_(ports|clocks|pins|cells|nets) (\S+)\]", word)
    if m:
        return m.group(1), [m.group(2)]
    if word == "[current_design]":
        return "design", []
    m = re.fullmatch(r"\[list (.*)\]", word)
    if m:
        kinds, names = set(), []
        for w in _words(m.group(1), where):
            k, ns = _objects(w, where)
            kinds.add(k)
            names += ns
        if len(kinds) != 1:
            raise CheckError(f"{where}: a list of mixed objects: {word}")
        return kinds.pop(), names
    if re.fullmatch(r"\{?[\w\[\]/.$-]+\}?", word):
        return "name", [word.strip("{}")]
    raise CheckError(f"{where}: an object this check cannot read: {word}")


def _float(x, where):
    try:
        return float(x)
    except ValueError:
        raise CheckError(f"{where}: '{x}' is not a number") from None


def read_sdc(path):
    """[(file:line, command, {flag: value or True}, [positional words])] of a write_sdc file; a comment,
    blank or backslash-continued line is handled, anything else is a command."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise CheckError(f"{path}: OpenSTA's write_sdc is missing ({e.strerror})") from None
    cmds, buf, first = [], "", 0
    for n, raw in enumerate(text.splitlines(), 1):
        if not buf and (not raw.strip() or raw.lstrip().startswith("#")):
            continue
        first = first or n
        if raw.endswith("\\"):
            buf += raw[:-1] + " "
            continue
        line, buf = buf + raw, ""
        where = f"{path}:{first}"
        first = 0
        words = _words(line.strip(), where)
        cmd, flags, pos = words[0], {}, []
        i = 1
        while i < len(words):
            w = words[i]
            if re.fullmatch(r"-[a-z_]+", w):
                # flags that take a value in write_sdc's output
                if w in ("-name", "-period", "-waveform", "-clock", "-from", "-to", "-through", "-lib_cell", "-pin",
                         "-input_transition_rise", "-input_transition_fall", "-source"):
                    if i + 1 >= len(words):
                        raise CheckError(f"{where}: flag {w} without its value: {line}")
                    flags[w] = words[i + 1]
                    i += 2
                    continue
                flags[w] = True
            else:
                pos.append(w)
            i += 1
        cmds.append((where, cmd, flags, pos, line.strip()))
    if buf:
        raise CheckError(f"{path}: ends inside a continued line")
    return cmds


def _rf(flags):
    return [x for x in ("rise", "fall") if flags.get(f"-{x}")] or ["rise", "fall"]


def _mm(flags):
    return [x for x in ("min", "max") if flags.get(f"-{x}")] or ["min", "max"]


def held(sdc_path, top):
    """What OpenSTA's write_sdc holds, expanded to one key per setting -> ({key: value}, {key: file:line},
    [foreign]); foreign lists every command or flag this check does not know, each as 'file:line:
    `command` (why)'."""
    got, foreign = {}, []

    def put(key, value, where):
        if key in got and got[key][0] != value:
            foreign.append(f"{where}: {key} given twice ({got[key][0]} at {got[key][1]}, {value})")
        got[key] = (value, where)

    def allow(flags, ok, where, line):
        extra = sorted(set(flags) - set(ok))
        if extra:
            foreign.append(f"{where}: `{line}` (flag {', '.join(extra)}: the spec names none)")
            return False
        return True

    for where, cmd, flags, pos, line in read_sdc(sdc_path):
        if cmd == "current_design":
            if pos != [top]:
                foreign.append(f"{where}: `{line}` (the block is {top})")
        elif cmd == "create_clock":
            if allow(flags, ("-name", "-period", "-waveform"), where, line) and len(pos) <= 1:
                p = _float(flags.get("-period", "nan"), where)
                wf = [_float(x, where) for x in flags["-waveform"].strip("{}").split()] if "-waveform" in flags else [0.0, p / 2]
                src = _objects(pos[0], where) if pos else ("virtual", [])
                if src[0] not in ("ports", "virtual"):
                    foreign.append(f"{where}: `{line}` (a clock on {src[0]}: the spec names a port or a virtual clock)")
                put(("clock", flags.get("-name")), ((p, tuple(wf)), tuple(src[1])), where)
            elif len(pos) > 1:
                foreign.append(f"{where}: `{line}` (more than one source)")
        elif cmd == "set_propagated_clock":
            if allow(flags, (), where, line):
                for c in _objects(pos[0], where)[1]:
                    put(("propagated", c), 1.0, where)
        elif cmd == "set_clock_uncertainty":
            if allow(flags, ("-setup", "-hold"), where, line) and len(pos) == 2:
                v = _float(pos[0] if re.fullmatch(r"-?[\d.]+", pos[0]) else pos[1], where)
                obj = pos[1] if re.fullmatch(r"-?[\d.]+", pos[0]) else pos[0]
                for c in _objects(obj, where)[1]:
                    for side in [s for s in ("setup", "hold") if flags.get(f"-{s}")] or ["setup", "hold"]:
                        put(("uncertainty", side, c), v, where)
            elif len(pos) != 2:
                foreign.append(f"{where}: `{line}` (an uncertainty between clocks or on pins: the spec names one per clock)")
        elif cmd in ("set_input_delay", "set_output_delay"):
            if allow(flags, ("-clock", "-rise", "-fall", "-min", "-max", "-add_delay"), where, line):
                v = _float(pos[0], where)
                clk = _objects(flags.get("-clock", "{}"), where)[1]
                for port in _objects(pos[1], where)[1]:
                    for rf in _rf(flags):
                        for mm in _mm(flags):
                            put((cmd[4:], port, tuple(clk), rf, mm), v, where)
        elif cmd == "set_load":
            if allow(flags, ("-pin_load", "-min", "-max", "-rise", "-fall"), where, line):
                v = _float(pos[0], where)
                if not flags.get("-pin_load"):
                    foreign.append(f"{where}: `{line}` (a load without -pin_load: the spec names pin loads)")
                for port in _objects(pos[1], where)[1]:
                    for rf in _rf(flags):
                        for mm in _mm(flags):
                            put(("load", port, rf, mm), v, where)
        elif cmd == "set_input_transition":
            if allow(flags, ("-rise", "-fall", "-min", "-max"), where, line):
                v = _float(pos[0], where)
                for port in _objects(pos[1], where)[1]:
                    for rf in _rf(flags):
                        for mm in _mm(flags):
                            put(("transition", port, rf, mm), v, where)
        elif cmd == "set_timing_derate":
            kinds = ("-cell_delay", "-net_delay", "-cell_check")
            if allow(flags, kinds + ("-clock", "-data", "-rise", "-fall", "-early", "-late"), where, line) and len(pos) == 1:
                v = _float(pos[0], where)
                types = [k[1:] for k in kinds if flags.get(k)] or ["cell_delay", "net_delay"]
                paths = [x for x in ("clock", "data") if flags.get(f"-{x}")] or ["clock", "data"]
                sides = [x for x in ("early", "late") if flags.get(f"-{x}")] or ["early", "late"]
                for t in types:
                    for p in paths:
                        for rf in _rf(flags):
                            for s in sides:
                                put(("derate", t, p, rf, s), v, where)
            elif len(pos) != 1:
                foreign.append(f"{where}: `{line}` (a derate on objects: the spec names design-wide derates)")
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            if allow(flags, (), where, line) and len(pos) == 2:
                v = _float(pos[0], where)
                kind, names = _objects(pos[1], where)
                if kind == "design":
                    put((cmd[4:], "design"), v, where)
                elif kind == "ports" and cmd == "set_max_capacitance":
                    for port in names:
                        put((cmd[4:], port), v, where)
                else:
                    foreign.append(f"{where}: `{line}` (a limit on {kind}: the spec names the design's, and input ports' capacitance)")
            elif len(pos) != 2:
                foreign.append(f"{where}: `{line}` (not a limit on one object)")
        else:
            foreign.append(f"{where}: `{line}` (a command the spec does not name)")
    return {k: v for k, (v, _) in got.items()}, {k: w for k, (_, w) in got.items()}, foreign


# ------------------------------------------------------------------------------------------------
# what the spec says OpenSTA must hold

def expected(spec, top, corner, ports):
    """{key: (value, spec name)} that the spec asks of block `top` at `corner`. ports: {name: direction}
    as OpenSTA reports them."""
    s = lambda k: spec[k]  # noqa: E731
    c = f"corner.{corner}."
    pname = f"clock.period.{top}" if f"clock.period.{top}" in spec else "clock.period"
    period = s(pname).num()
    clk_port = s("clock.port").values[0]
    real = ports.get(clk_port) == "input"
    want = {}
    # the clock's name is the SDC's own; the spec fixes one clock and what is set on it
    want[("clock",)] = ((period, (0.0, period / 2)), pname)
    want[("clock_source",)] = ((clk_port,) if real else (), "clock.port")
    if real and s("clock.propagated").num():
        want[("propagated",)] = (1.0, "clock.propagated")
    for side in ("setup", "hold"):
        want[("uncertainty", side)] = (s(f"clock.uncertainty.{side}").num(), f"clock.uncertainty.{side}")
    for name, d in ports.items():
        if d == "input" and not (real and name == clk_port):
            for mm in ("max", "min"):
                for rf in ("rise", "fall"):
                    want[("input_delay", name, rf, mm)] = (s(c + f"input.delay.{mm}").num(), c + f"input.delay.{mm}")
            want[("max_capacitance", name)] = (s("limit.max_capacitance.inputs").num(), "limit.max_capacitance.inputs")
        if d == "output":
            for mm in ("max", "min"):
                for rf in ("rise", "fall"):
                    want[("output_delay", name, rf, mm)] = (s(c + f"output.delay.{mm}").num(), c + f"output.delay.{mm}")
                    want[("load", name, rf, mm)] = (s("output.load").num(), "output.load")
        if d == "input":
            for mm in ("max", "min"):
                for rf in ("rise", "fall"):
                    want[("transition", name, rf, mm)] = (s(c + "input.transition").num(), c + "input.transition")
    for t, k in (("cell_delay", "cell"), ("net_delay", "net")):
        for p in ("clock", "data"):
            for rf in ("rise", "fall"):
                for side in ("early", "late"):
                    want[("derate", t, p, rf, side)] = (s(f"derate.{k}.{side}").num(), f"derate.{k}.{side}")
    want[("max_transition", "design")] = (s(c + "max_transition").num(), c + "max_transition")
    want[("max_capacitance", "design")] = (s("limit.max_capacitance").num(), "limit.max_capacitance")
    want[("max_fanout", "design")] = (s("limit.max_fanout").num(), "limit.max_fanout")
    return want


def _same(a, b):
    if isinstance(a, tuple) and isinstance(b, tuple):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, float) and isinstance(b, float):
        return abs(a - b) <= 1e-6 * max(1.0, abs(a), abs(b))   # write_sdc prints 6 digits
    return a == b


# ------------------------------------------------------------------------------------------------
# the comparison

def _records(log):
    libs = re.findall(r"^APPLIED liberty (\S+)", log, re.M)
    spef = re.findall(r"^APPLIED spef (\S+)", log, re.M)
    ports = dict(re.findall(r"^APPLIED port (\S+) (\w+)", log, re.M))
    return libs, spef, ports


def _conditions(lib):
    t = Path(lib).read_text()
    m = re.search(r"operating_conditions \((\w+)\) \{(.*?)\}", t, re.S)
    if not m:
        return None
    vals = []
    for k in ("process", "voltage", "temperature"):
        x = re.search(rf"\b{k} : ([-\d.]+);", m.group(2))
        vals.append(float(x.group(1)) if x else None)
    return (m.group(1), *vals)


def _totals(spef):
    """(sum of *RES values, sum of *D_NET capacitances) of a SPEF (this module's own reading)."""
    res = cap = 0.0
    in_res = False
    for ln in Path(spef).read_text().splitlines():
        if ln.startswith("*D_NET "):
            cap += float(ln.split()[2])
        elif ln.startswith("*RES"):
            in_res = True
        elif ln.startswith("*"):
            in_res = False
        elif in_res and ln.strip():
            res += float(ln.split()[-1])
    return res, cap


def check(out, top, corner, spec_path=None):
    """Every difference between the spec and what OpenSTA holds for block `top` at `corner` (run folder
    `out`: sta_<corner>.log, applied_<corner>.sdc, <top>.spef) -> ["...", ...]; empty when OpenSTA holds
    exactly the spec. A record that cannot be read raises CheckError."""
    out = Path(out)
    spec = read_spec(spec_path)
    if corner not in spec["corners"].values:
        raise CheckError(f"{spec['corners'].where()}: corner '{corner}' is not in the spec")
    log_path = out / f"sta_{corner}.log"
    try:
        log = log_path.read_text()
    except OSError as e:
        raise CheckError(f"{log_path}: the STA log is missing ({e.strerror})") from None
    libs, spefs, ports = _records(log)
    if not ports:
        raise CheckError(f"{log_path}: no 'APPLIED port' line: OpenSTA's ports were not recorded")
    bad = []
    got, where, foreign = held(out / f"applied_{corner}.sdc", top)
    bad += [f"OpenSTA holds {f}" for f in foreign]
    # one clock: its name is the SDC's; every clock-keyed setting must name it
    clocks = [k[1] for k in got if k[0] == "clock"]
    if len(clocks) != 1:
        bad.append(f"clock.port ({spec['clock.port'].where()}): one clock, OpenSTA holds {len(clocks)} ({', '.join(map(str, clocks))})")
    clk = clocks[0] if clocks else None
    norm = {}
    for k, v in got.items():
        if k[0] == "clock":
            norm[("clock",)], norm[("clock_source",)] = v
        elif k[0] in ("propagated", "uncertainty") and k[-1] == clk:
            norm[k[:-1]] = v
        elif k[0] in ("input_delay", "output_delay"):
            if k[2] != (clk,):
                bad.append(f"OpenSTA holds {where[k]}: {k[0]} on {k[1]} relative to {k[2]}, not the block's clock {clk}")
            else:
                norm[(k[0], k[1], k[3], k[4])] = v
        elif k[0] in ("propagated", "uncertainty"):
            bad.append(f"OpenSTA holds {where[k]}: {k[0]} on clock {k[-1]}, not the block's clock {clk}")
        elif k[0] == "derate" and k[1] == "cell_check":
            if v != 1.0:
                bad.append(f"OpenSTA holds {where[k]}: a cell_check derate {v}, which the spec does not name")
        else:
            norm[k] = v
    want = expected(spec, top, corner, ports)
    for k, (w, name) in want.items():
        g = norm.get(k, 1.0 if k[0] == "derate" else None)   # OpenSTA's default derate is 1.0
        if g is None or not _same(w, g):
            bad.append(f"{name} ({spec[name].where()}): spec {w}, OpenSTA {g if g is not None else 'nothing'}"
                       + (f" on {k[1]} ({'/'.join(k[2:])})" if len(k) > 2 else ""))
    for k in norm:
        if k not in want and not (k[0] == "derate" and norm[k] == 1.0):
            bad.append(f"OpenSTA holds {where.get(k, '?')}: {k} = {norm[k]}, which the spec does not name")
    # the Liberty files and the SPEF read
    lib_line = spec[f"corner.{corner}.liberty"]
    if [Path(p).name for p in libs] != list(lib_line.values):
        bad.append(f"corner.{corner}.liberty ({lib_line.where()}): spec {list(lib_line.values)}, OpenSTA read "
                   f"{[Path(p).name for p in libs]}")
    cond = spec[f"corner.{corner}.conditions"]
    want_c = (cond.values[0], *(float(x) for x in cond.values[1:]))
    for p in libs:
        h = _conditions(p) if Path(p).is_file() else None
        if h is None or h[0] != want_c[0] or not all(y is not None and _same(x, y) for x, y in zip(want_c[1:], h[1:])):
            bad.append(f"corner.{corner}.conditions ({cond.where()}): spec {want_c}, {Path(p).name} says {h}")
    rc = spec[f"corner.{corner}.rc"].values[0]
    rc_line = spec[f"rc.{rc}"]
    sp = spefs[0] if spefs else "none"
    if len(spefs) != 1 or not sp.endswith(f"_{rc}.spef"):
        bad.append(f"corner.{corner}.rc ({spec[f'corner.{corner}.rc'].where()}): spec {rc}, OpenSTA read {spefs or 'no SPEF'}")
    raw = out / f"{top}.spef"
    if sp != "none" and raw.is_file() and Path(sp).is_file():
        (r0, c0), (r1, c1) = _totals(raw), _totals(sp)
        f = (r1 / r0 if r0 else None, c1 / c0 if c0 else None)
        if not all(x is not None and abs(x - rc_line.num(i)) <= 0.005 for i, x in enumerate(f)):
            bad.append(f"rc.{rc} ({rc_line.where()}): spec R x{rc_line.num(0):g}, C x{rc_line.num(1):g}; the SPEF OpenSTA "
                       f"read has R x{f[0]:.4f}, C x{f[1]:.4f} over the raw extraction")
    elif sp != "none":
        bad.append(f"rc.{rc} ({rc_line.where()}): no raw extraction {raw} or SPEF {sp} to measure the RC set")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", required=True)
    ap.add_argument("--top", default=None)
    ap.add_argument("--spec", default=None)
    ap.add_argument("--corners", nargs="*", default=None)
    a = ap.parse_args(argv)
    out = Path(a.out)
    top = a.top or out.resolve().name
    try:
        corners = a.corners or read_spec(a.spec)["corners"].values
        bad = [f"{c}: {m}" for c in corners for m in check(out, top, c, a.spec)]
    except CheckError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for m in bad:
        print("FAIL", m)
    print(f"spec check: {len(bad)} differences" if bad else "spec check: OpenSTA holds exactly the spec")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
