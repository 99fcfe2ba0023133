"""The timing spec's reasons (tech/timing.tech): every figure a reason states agrees with its value and
with the file it cites. Each claim is one row of ROWS (spec line, what the reason says, how it is checked);
a reason whose claim no longer reads fails naming file and line, so a row cannot pass by its claim
vanishing; and each row fails on a copy of the spec with the value moved just past the claim (and passes
just inside it, where the claim has a tolerance). Text only: no simulation, no OpenSTA (about 1 s). Rung: the block's spec against the views it cites.
"""
import functools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "flow"))
import block  # noqa: E402  (the project's netlist reader)
from tech import tech  # noqa: E402
from views import libparse  # noqa: E402

SPEC_FILE = REPO / "tech" / "timing.tech"
LIB = REPO / "views" / "lib"
CASES = REPO / "tests" / "cases"
DSL_REPORT = REPO / "reports" / "dsl_sta.md"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
N = r"[-+]?\d+(?:\.\d+)?"
WORDS = {"twice": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7, "eight": 8}
OUTPUTS = {"Y", "Y_N", "Q", "Q_N"}   # output pins of the library's cells; every other pin is read

# lines whose reason states no figure to check (a new line must get a row or be named here)
NO_FIGURE = {"clock.port", "slack.setup", "slack.hold"}


class Disagrees(AssertionError):
    """A reason disagrees with its value or with the file it cites (the message names file and line)."""


# ------------------------------------------------------------------------------------------------
# reading reasons and values

def said(spec, name, pattern, what):
    """The match of `pattern` in the reason of `name`, or a failure naming file and line."""
    if name not in spec:
        raise Disagrees(f"{next(iter(spec.values())).file}: no line '{name}'")
    m = re.search(pattern, spec[name].reason)
    if not m:
        raise Disagrees(f"{spec[name].where()}: '{name}' reason no longer says {what}: {spec[name].reason!r}")
    return m


def agree(spec, name, ok, msg):
    if not ok:
        raise Disagrees(f"{spec[name].where()}: '{name}' {spec[name].values}: {msg}")


def num(spec, name, i=0):
    return float(spec[name].values[i])


def as_written(text, exact):
    """`text`, a figure as a reason writes it, is `exact` rounded to the digits written."""
    return abs(float(text) - exact) <= 0.5 * 10 ** -len(text.partition(".")[2]) + 1e-9


def same(a, b):
    return abs(a - b) < 1e-9


def count(word):
    return WORDS[word] if word in WORDS else int(word)


# ------------------------------------------------------------------------------------------------
# the files the reasons cite

@functools.lru_cache(None)
def liberty(fname):
    return libparse.parse((LIB / fname).read_text())


def tables(fname):
    """(cell, pin, timing_type, table kind, index_1, index_2, values) of every table of a Liberty file."""
    for cell in liberty(fname).sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for tab in t.groups:
                    if tab.attr("values") is None:
                        continue
                    i1, i2 = (libparse.floats(tab.attr(k))[0] if tab.attr(k) else [] for k in ("index_1", "index_2"))
                    vals = libparse.floats(tab.attr("values"))
                    yield cell.args[0], pin.args[0], t.attr("timing_type"), tab.kind, i1, i2, vals


@functools.lru_cache(None)
def dff_r(corner):
    """dff_r's figures in the flip-flop Liberty of `corner`: (load pF, ns) of clk->Q/Q_N delays and
    transitions, setup and hold constraints, D pin capacitance, output pins' max_capacitance."""
    f = {"clkq": [], "tran": [], "setup": [], "hold": [], "load": []}
    for cell, _, kind, tab, _, i2, vals in tables(f"imslice_ff_{corner}.lib"):
        if cell != "dff_r":
            continue
        pts = [(i2[k] if i2 else None, v) for row in vals for k, v in enumerate(row)]
        if kind == "rising_edge" and tab in ("cell_rise", "cell_fall"):
            f["clkq"] += pts
            f["load"] += i2
        elif kind == "rising_edge" and tab in ("rise_transition", "fall_transition"):
            f["tran"] += pts
            f["load"] += i2
        elif kind in ("setup_rising", "hold_rising") and tab.endswith("constraint"):
            f[kind.split("_")[0]] += [v for _, v in pts]
    pins = {p.args[0]: p for c in liberty(f"imslice_ff_{corner}.lib").sub("cell", "dff_r") for p in c.sub("pin")}
    f["D"] = float(pins["D"].attr("capacitance"))
    f["out_max_cap"] = {float(p.attr("max_capacitance")) for p in pins.values() if p.attr("direction") == "output"}
    return f


def pin_limits(fname, prefix):
    """max_capacitance of the output pins of the cells whose names start with `prefix`."""
    return {float(p.attr("max_capacitance")) for c in liberty(fname).sub("cell") if c.args[0].startswith(prefix)
            for p in c.sub("pin") if p.attr("direction") == "output"}


def longest_path(netlist, src, dst):
    """Cell types along the longest chain of cells from net `src` to net `dst` (or from any input
    port when src is None) in a block netlist (acyclic)."""
    _, ports, insts = block.parse_netlist(netlist)
    readers = {}
    for cell, _, conns in insts:
        outs = [n for p, n in conns.items() if p in OUTPUTS]
        for p, n in conns.items():
            if p not in OUTPUTS:
                readers.setdefault(n, []).append((cell, outs))

    @functools.lru_cache(None)
    def walk(net):
        if net == dst:
            return ()
        paths = [(cell, *walk(o)) for cell, outs in readers.get(net, []) for o in outs if walk(o) is not None]
        return max(paths, key=len) if paths else None

    starts = [src] if src else [n for n, d in ports if d == "input"]
    return max((p for p in map(walk, starts) if p is not None), key=len, default=None)


def dsl_report_rows():
    """(corner, simulated ns, STA ns, STA / sim) of every vector in reports/dsl_sta.md."""
    rows = re.findall(rf"^\| (typ|slow|fast) \| \d+ \| \w+ \| (?:rise|fall) \| ({N}) \| ({N}) \| ({N}) \|$",
                      DSL_REPORT.read_text(), re.M)
    assert rows, f"{DSL_REPORT}: no per-vector rows"
    return [(c, float(s), float(t), float(r)) for c, s, t, r in rows]


# ------------------------------------------------------------------------------------------------
# the rows: one claim each

@dataclass(frozen=True)
class Row:
    name: str                      # the spec line whose reason makes the claim
    says: str                      # what the reason says
    how: str                       # how it is checked
    check: Callable                # check(spec): raises Disagrees
    moves: Callable = field(default=lambda spec: [])   # [(line, new value, (old, new) reason edit, passes)]

    def __str__(self):
        return f"{self.name}: {self.says}"


def value_moves(name, *past, inside=()):
    """Moves of one line's value: each of `past` must fail the row, each of `inside` must pass it."""
    return lambda spec: [(name, v, None, False) for v in past] + [(name, v, None, True) for v in inside]


# ---- clock

def mhz(name):
    def check(spec):
        m = said(spec, name, rf"({N}) MHz", "'N MHz'")
        agree(spec, name, as_written(m[1], 1000 / num(spec, name)), f"{m[1]} MHz is not 1000 / period as written")

    def moves(spec):
        f = said(spec, name, rf"({N}) MHz", "'N MHz'")[1]
        h = 0.5 * 10 ** -len(f.partition(".")[2])
        at = lambda k: f"{1000 / (float(f) + k * h):.4f}"  # noqa: E731
        return [(name, at(k), None, False) for k in (1.1, -1.1)] + [(name, at(k), None, True) for k in (0.9, -0.9)]
    return Row(name, "N MHz", "1000 / the period, rounded as written", check, moves)


def mixed_structure(spec):
    name = "clock.period.block_mixed"
    m = said(spec, name, r"the (\d+)-bit ripple carry \((\d+) dcvs_maj3\) in series with (\d+) stages of the DSL flag "
                         r"path, (\w+) to (\w+) \((\w+) -> (\w+)\)", "'N-bit ripple carry (N dcvs_maj3) ... (a -> b)'")
    path = longest_path(CASES / "block_mixed.v", m[6], m[7])
    agree(spec, name, path is not None, f"tests/cases/block_mixed.v has no path {m[6]} -> {m[7]}")
    maj = next(k for k, c in enumerate(path) if not c.startswith("dcvs_maj3"))
    rest = path[maj:]
    agree(spec, name, int(m[1]) == int(m[2]) == maj, f"the longest {m[6]} -> {m[7]} path has {maj} dcvs_maj3: {path}")
    agree(spec, name, int(m[3]) == len(rest) and rest[0].startswith(m[4]) and rest[-1].startswith(m[5]),
          f"after the carry, {len(rest)} stages {rest[0]} to {rest[-1]}")


def mixed_ratio(spec):
    name = "clock.period.block_mixed"
    m = said(spec, name, rf"DSL tables ({N})-({N})x slower than the extracted block \(block_dsl4 in reports/dsl_sta.md\)",
             "'DSL tables A-Bx slower ... (block_dsl4 in reports/dsl_sta.md)'")
    r = [x for *_, x in dsl_report_rows()]
    agree(spec, name, as_written(m[1], min(r)) and as_written(m[2], max(r)),
          f"reports/dsl_sta.md's STA / sim runs {min(r)}-{max(r)}, not {m[1]}-{m[2]}")


def dsl4_structure(spec):
    name = "clock.period.block_dsl4"
    m = said(spec, name, r"(\w+) dsl_xor2 in series, cmos2diff in and dsl_load \+ diff2cmos out",
             "'N dsl_xor2 in series, cmos2diff in and dsl_load + diff2cmos out'")
    path = longest_path(CASES / "block_dsl4.v", None, "y")
    mid = path[1:-2]
    agree(spec, name, path[0] == "cmos2diff" and path[-2:] == ("dsl_load", "diff2cmos")
          and all(c.startswith("dsl_xor2") for c in mid) and len(mid) == count(m[1]),
          f"tests/cases/block_dsl4.v's longest path is {path}")


def dsl4_needs_more(spec):
    name = "clock.period.block_dsl4"
    m = said(spec, name, rf"DSL at slow needs more than ({N}) ns on its Liberty \(reports/dsl_sta.md\)",
             "'DSL at slow needs more than N ns on its Liberty (reports/dsl_sta.md)'")
    sta = max(t for c, _, t, _ in dsl_report_rows() if c == "slow")
    agree(spec, name, same(float(m[1]), num(spec, "clock.period")), f"{m[1]} ns is not clock.period")
    agree(spec, name, float(m[1]) < sta <= num(spec, name),
          f"the slow STA of reports/dsl_sta.md ({sta} ns) is not above {m[1]} ns and within the period")


def dsl4_needs_more_moves(spec):
    sta = max(t for c, _, t, _ in dsl_report_rows() if c == "slow")
    return [("clock.period.block_dsl4", f"{sta - 0.005:.3f}", None, False),
            ("clock.period.block_dsl4", f"{sta + 0.005:.3f}", None, True),
            ("clock.period", "10.5", None, False)]


def no_buffer(spec):
    name = "clock.propagated"
    m = said(spec, name, r"no buffer with one input and one output; (\w+) and (\w+) take one input but drive a pair\), "
                         r"so its wire delay and skew are timed, not ideal", "'no buffer with one input and one output'")
    agree(spec, name, num(spec, name) == 1, "the clock is timed propagated (1), not ideal")
    for f in spec["corner.typ.liberty"].values:
        for c in liberty(f).sub("cell"):
            ins = [p for p in c.sub("pin") if p.attr("direction") == "input"]
            outs = [p for p in c.sub("pin") if p.attr("direction") == "output"]
            agree(spec, name, not (len(ins) == 1 and len(outs) == 1 and outs[0].attr("function") == ins[0].args[0]),
                  f"{f} has a buffer with one input and one output: {c.args[0]}")
            if c.args[0] in (m[1], m[2]):
                agree(spec, name, len(ins) == 1 and len(outs) == 2, f"{c.args[0]} has {len(ins)} in, {len(outs)} out")


def uncertainty_setup(spec):
    name = "clock.uncertainty.setup"
    m = said(spec, name, rf"({N}) ps \(({N}) % of the ({N}) ns period\)", "'N ps (N % of the N ns period)'")
    v = num(spec, name)
    agree(spec, name, same(float(m[1]), v * 1000), f"{m[1]} ps is not the value")
    agree(spec, name, same(float(m[2]) / 100 * float(m[3]), v), f"{m[2]} % of {m[3]} ns is not the value")
    agree(spec, name, same(float(m[3]), num(spec, "clock.period")), f"{m[3]} ns is not clock.period")


def uncertainty_hold(spec):
    name = "clock.uncertainty.hold"
    m = said(spec, name, rf"({N}) ps is the project's allowance", "'N ps is the project's allowance'")
    agree(spec, name, same(float(m[1]), num(spec, name) * 1000), f"{m[1]} ps is not the value")


# ---- block environment and design rules

def output_load(spec):
    name = "output.load"
    m = said(spec, name, rf"dff_r's D pin \(({N}) fF\) and about ({N}) fF of Metal2 \(({N}) um at ({N}) fF/um, "
                         r"the platform's setRC.tcl\)", "'D pin (N fF) and about N fF of Metal2 (N um at N fF/um, ...)'")
    pin, wire, um, per = m[1], m[2], m[3], m[4]
    agree(spec, name, as_written(f"{float(pin) + float(wire):.1f}", num(spec, name) * 1000),
          f"{pin} + {wire} fF is not the value")
    agree(spec, name, as_written(wire, float(um) * float(per)), f"{um} um at {per} fF/um is not {wire} fF")
    d = dff_r("typ")["D"] * 1000
    agree(spec, name, as_written(pin, d), f"dff_r's D pin in imslice_ff_typ.lib is {d:.4f} fF")
    rc = re.search(rf"set_layer_rc -layer Metal2 -resistance \S+ -capacitance ({N}(?:[eE][-+]?\d+)?)",
                   (PLATFORM / "setRC.tcl").read_text())
    agree(spec, name, rc and as_written(per, float(rc[1]) * 1000), f"{PLATFORM}/setRC.tcl's Metal2 is not {per} fF/um")


def derate(name):
    def check(spec):
        m = said(spec, name, rf"({N}) %", "'+N %' or '-N %'")
        agree(spec, name, same(float(m[1]), (num(spec, name) - 1) * 100), f"{m[1]} % is not (value - 1) x 100")
    return Row(name, "+N % / -N %", "(value - 1) x 100, exactly", check,
               lambda spec: value_moves(name, f"{num(spec, name) + 0.001:.3f}", f"{num(spec, name) - 0.001:.3f}")(spec))


def max_capacitance(spec):
    name = "limit.max_capacitance"
    m = said(spec, name, rf"the largest load any table of the library holds \(the static cells' index_2\); .*"
                         rf"\(DSL outputs ({N}) fF, flip-flop outputs ({N}) fF\)",
             "'the largest load any table ... (the static cells' index_2) ... (DSL outputs N fF, flip-flop outputs N fF)'")
    for c in spec["corners"].values:
        lib = f"imslice_{c}.lib"
        loads = {}
        for cell, *_, i2, _ in tables(lib):
            loads[cell] = max([loads.get(cell, 0), *i2])
        top = max(loads.values())
        agree(spec, name, same(num(spec, name), top), f"the largest index_2 of {lib} is {top}")
        agree(spec, name, {cl for cl, x in loads.items() if same(x, top)} <= {cl for cl in loads if cl.startswith("dcvs_")}
              | {"cmos2dcvs", "diff2cmos"}, f"{lib}'s largest index_2 is not the static cells'")
        agree(spec, name, {float(m[1]) / 1000} == pin_limits(lib, "dsl_"), f"{lib}'s DSL output limits are not {m[1]} fF")
        agree(spec, name, {float(m[2]) / 1000} == dff_r(c)["out_max_cap"], f"dff_r's output limit at {c} is not {m[2]} fF")


def max_capacitance_inputs(spec):
    name = "limit.max_capacitance.inputs"
    m = said(spec, name, rf"dff_r drives it \(the environment\) and its tables stop at ({N}) fF",
             "'dff_r drives it ... its tables stop at N fF'")
    agree(spec, name, same(float(m[1]) / 1000, num(spec, name)), f"{m[1]} fF is not the value")
    for c in spec["corners"].values:
        agree(spec, name, same(max(dff_r(c)["load"]), float(m[1]) / 1000), f"dff_r's tables at {c} stop at "
              f"{max(dff_r(c)['load']) * 1000:g} fF")


def max_fanout(spec):
    name = "limit.max_fanout"
    m = said(spec, name, r"(\w+) the fanout-of-(\d+) sizing rule: a net with more loads needs (dcvs_buf_x\d)/x(\d)",
             "'twice the fanout-of-4 sizing rule ... needs dcvs_buf_x2/x4'")
    agree(spec, name, same(count(m[1]) * int(m[2]), num(spec, name)), f"{m[1]} the fanout-of-{m[2]} is not the value")
    cells = {c.args[0] for c in liberty("imslice_typ.lib").sub("cell")}
    agree(spec, name, {m[3], f"dcvs_buf_x{m[4]}"} <= cells, f"the library has no {m[3]} or dcvs_buf_x{m[4]}")


# ---- RC

def rc_rules(spec):
    name = "rc.rules"
    m = said(spec, name, r"in \$FLOW_HOME/(\S+)", "'in $FLOW_HOME/<dir>'")
    where = PLATFORM.parents[1] / m[1] / spec[name].values[0]
    agree(spec, name, where.is_file(), f"{where} is not a file")


def rc_typ(spec):
    name = "rc.rc_typ"
    said(spec, name, r"the kit's typical set as extracted", "'the kit's typical set as extracted'")
    agree(spec, name, [num(spec, name, 0), num(spec, name, 1)] == [1.0, 1.0], "as extracted is 1.00 1.00")


def rc_scaled(name):
    def check(spec):
        m = said(spec, name, rf"metal about ({N}) % (thinner|thicker) and ({N}) % (narrower|wider) \(the ({N}) um minimum "
                             rf"width made about ({N}) um\) gives R x 1/({N})\^2 = ({N}); \w+, \w+ metal alone would "
                             rf"(lower|raise) C .*?, so C ({N}) % is an inter-metal dielectric about ({N}) % (thinner|thicker): "
                             rf"C x 1/({N}) = ({N})", "'metal about N % ... gives R x 1/a^2 = r; ... C x 1/d = c'")
        (p1, thick, p2, wide, w0, w1, a, r, c_dir, c_pct, p3, diel, d, c) = m.groups()
        fa, fd, rv, cv = float(a), float(d), num(spec, name, 0), num(spec, name, 1)
        shrink = fa < 1
        agree(spec, name, (thick, wide, c_dir) == (("thinner", "narrower", "lower") if shrink else ("thicker", "wider", "raise")),
              f"a metal factor {a} is not '{thick}, {wide}, would {c_dir} C'")
        agree(spec, name, as_written(p1, abs(1 - fa) * 100) and as_written(p2, abs(1 - fa) * 100),
              f"{p1} % / {p2} % is not 1/{a}")
        agree(spec, name, same(float(w0), tech.rule("Mn.a")) and as_written(w1, float(w0) * fa),
              f"the minimum width (Mn.a {tech.rule('Mn.a')} um) x {a} is not about {w1} um")
        agree(spec, name, as_written(r, 1 / fa ** 2) and same(float(r), rv), f"1/{a}^2 = {1 / fa ** 2:.4f}: not {r}, value {rv}")
        agree(spec, name, (diel == "thinner") == (fd < 1) == (cv > 1) and as_written(p3, abs(1 - fd) * 100),
              f"a dielectric {p3} % {diel} (1/{d}) does not move C to {cv}")
        agree(spec, name, as_written(c_pct, (cv - 1) * 100), f"C {c_pct} % is not the value {cv}")
        agree(spec, name, as_written(c, 1 / fd) and same(float(c), cv), f"1/{d} = {1 / fd:.4f}: not {c}, value {cv}")

    def moves(spec):
        r, c = spec[name].values
        return [(name, f"{float(r) + dr:.2f} {float(c) + dc:.2f}", None, False)
                for dr, dc in ((0.01, 0), (-0.01, 0), (0, 0.01), (0, -0.01))]
    return Row(name, "metal N % ... R x 1/a^2 = r; dielectric N % ... C x 1/d = c",
               "each figure recomputed from the factors the reason gives (2 decimals), r and c the values, "
               "directions agree, the width is Mn.a", check, moves)


# ---- corners

def corners(spec):
    name = "corners"
    m = said(spec, name, r"the (\w+) corners the library is characterised at \(views/chardata/<corner>\)",
             "'the N corners ... (views/chardata/<corner>)'")
    vals = spec[name].values
    agree(spec, name, len(vals) == count(m[1]), f"{len(vals)} corners, not {m[1]}")
    for c in vals:
        agree(spec, name, (REPO / "views" / "chardata" / c).is_dir(), f"no views/chardata/{c}")


def corner_liberty(corner):
    name = f"corner.{corner}.liberty"

    def check(spec):
        m = said(spec, name, r"logic and flip-flop Liberty characterised at (\w+)", "'... characterised at <corner>'")
        agree(spec, name, m[1] == corner, f"says {m[1]}")
        for f in spec[name].values:
            held = re.search(r"operating_conditions \((\w+)\)", (LIB / f).read_text()) if (LIB / f).is_file() else None
            agree(spec, name, held and held[1] == corner, f"views/lib/{f} is not characterised at {corner}")
    other = {"typ": "slow", "slow": "fast", "fast": "typ"}[corner]
    return Row(name, "characterised at <corner>", "each file's operating_conditions is the corner", check,
               value_moves(name, f"imslice_{corner}.lib imslice_ff_{other}.lib", f"imslice_{other}.lib imslice_ff_{corner}.lib"))


def conditions(corner):
    name = f"corner.{corner}.conditions"

    def check(spec):
        _, _, volt, temp = spec[name].values
        if corner == "typ":
            m = said(spec, name, rf"ngspice's nominal ({N}) C", "'ngspice's nominal N C'")
            agree(spec, name, same(float(m[1]), float(temp)), f"{m[1]} C is not the temperature")
            return
        m = said(spec, name, rf"({N}) V, ({N}) C \(the kit's \w+?_(\d+)p(\d+)V_(m?)(\d+)C\)",
                 "'N V, N C (the kit's <corner>_<V>V_<T>C)'")
        kit_v, kit_t = float(f"{m[3]}.{m[4]}"), float(m[6]) * (-1 if m[5] else 1)
        agree(spec, name, same(float(m[1]), float(volt)) and same(kit_v, float(volt)), f"{m[1]} V / the kit's {kit_v} V")
        agree(spec, name, same(float(m[2]), float(temp)) and same(kit_t, float(temp)), f"{m[2]} C / the kit's {kit_t} C")
    moves = lambda spec: [(name, " ".join(spec[name].values[:3] + (str(float(spec[name].values[3]) + 1),)), None, False)]  # noqa: E731
    if corner != "typ":
        moves_t = moves
        moves = lambda spec: moves_t(spec) + [  # noqa: E731
            (name, " ".join(spec[name].values[:2] + (f"{float(spec[name].values[2]) + 0.01:.2f}", spec[name].values[3])),
             None, False)]
    return Row(name, "N V, N C (the kit's corner name)" if corner != "typ" else "ngspice's nominal N C",
               "the voltage and temperature values, and the kit's corner name's", check, moves)


def corner_rc(corner):
    name = f"corner.{corner}.rc"
    want = {"typ": "rc_typ", "slow": "rc_max", "fast": "rc_min"}[corner]

    def check(spec):
        m = said(spec, name, r"(typical) interconnect|the (max|min)-RC stand-in", "'typical interconnect' or 'the max/min-RC stand-in'")
        agree(spec, name, spec[name].values[0] == ("rc_typ" if m[1] else f"rc_{m[2]}"), f"says {m[0]}")
    return Row(name, "typical interconnect / the max- or min-RC stand-in", "the value names that RC set", check,
               value_moves(name, *sorted({"rc_typ", "rc_max", "rc_min"} - {want})))


IO = {  # spec key: (what the reason says, its pattern, dff_r figure(f, load pF), direction the value rounds to)
    "input.delay.max": ("slowest CLK->Q/Q_N at C (N ns at N fF)", rf"slowest CLK->Q/Q_N at (\w+) \(({N}) ns at ({N}) fF\)",
                        lambda f, load: max(v for x, v in f["clkq"] if same(x, load)), +1),
    "input.delay.min": ("fastest CLK->Q at C (N ns)", rf"fastest CLK->Q at (\w+) \(({N}) ns\)",
                        lambda f, _: min(v for _, v in f["clkq"]), -1),
    "output.delay.max": ("largest D setup at C (N ns)", rf"largest D setup at (\w+) \(({N}) ns\)",
                         lambda f, _: max(f["setup"]), +1),
    "output.delay.min": ("minus dff_r's largest D hold at C (N ns)", rf"^minus dff_r's largest D hold at (\w+) \(({N}) ns\)",
                         lambda f, _: max(f["hold"]), -1),
    "input.transition": ("slower Q/Q_N transition at C driving N fF (N ns)",
                         rf"slower Q/Q_N transition at (\w+) driving ({N}) fF \(({N}) ns\)",
                         lambda f, load: max(v for x, v in f["tran"] if same(x, load)), +1),
}


def io_figure(spec, corner, key):
    """(the figure the reason quotes, dff_r's figure in the Liberty, the signed target the value rounds)."""
    name = f"corner.{corner}.{key}"
    says, pattern, figure, _ = IO[key]
    m = said(spec, name, pattern, f"'{says}'")
    agree(spec, name, m[1] == corner, f"quotes dff_r at {m[1]}")
    if key == "input.transition":
        load, quoted = float(m[2]) / 1000, m[3]
    else:
        load, quoted = (float(m[3]) / 1000 if key == "input.delay.max" else None), m[2]
    f = dff_r(corner)
    lib = figure(f, load)
    if key == "input.delay.max":
        agree(spec, name, same(lib, max(v for _, v in f["clkq"])), f"the slowest CLK->Q is not at {m[3]} fF")
    return quoted, lib, (-lib if key == "output.delay.min" else lib)


def io_row(corner, key):
    name = f"corner.{corner}.{key}"
    sign = IO[key][3]

    def check(spec):
        quoted, lib, target = io_figure(spec, corner, key)
        agree(spec, name, as_written(quoted, lib), f"imslice_ff_{corner}.lib's dff_r figure is {lib}, not {quoted}")
        agree(spec, name, 0 <= sign * (num(spec, name) - target) < 0.01,
              f"the value is not {target} rounded {'up' if sign > 0 else 'down'} by less than 10 ps")

    def moves(spec):
        quoted, _, t = io_figure(spec, corner, key)
        wrong = f"{float(quoted) + 10 ** -len(quoted.partition('.')[2]):.{len(quoted.partition('.')[2])}f}"
        return [(name, f"{t + sign * 0.0102:.5f}", None, False), (name, f"{t - sign * 0.0002:.5f}", None, False),
                (name, f"{t + sign * 0.0098:.5f}", None, True), (name, None, (f"({quoted} ns", f"({wrong} ns"), False)]
    return Row(name, IO[key][0], f"the quoted figure is imslice_ff_{corner}.lib's dff_r figure as written; the value "
               f"is it rounded {'up' if sign > 0 else 'down'} by less than 10 ps", check, moves)


def max_transition(corner):
    name = f"corner.{corner}.max_transition"

    def check(spec):
        m = said(spec, name, rf"the largest input transition the {corner} Liberty holds \((?:the )?(DSL|static) "
                             rf"(?:tables' )?index_1(?:; (DSL|static) ({N}))?\)",
                 f"'the largest input transition the {corner} Liberty holds (the DSL|static tables' index_1 ...)'")
        fam = lambda word: "dsl_" if word == "DSL" else "dcvs_"  # noqa: E731
        i1 = {}
        for f in spec[f"corner.{corner}.liberty"].values:
            for cell, *_, idx1, _, _ in tables(f):
                if idx1:
                    i1[cell] = max(i1.get(cell, 0), max(idx1))
        top = lambda prefix: max(x for c, x in i1.items() if c.startswith(prefix))  # noqa: E731
        v = num(spec, name)
        agree(spec, name, same(v, max(i1.values())), f"the largest index_1 of the {corner} Liberty is {max(i1.values())}")
        agree(spec, name, same(v, top(fam(m[1]))), f"the {m[1]} tables' index_1 stops at {top(fam(m[1]))}")
        if m[2]:
            agree(spec, name, as_written(m[3], top(fam(m[2]))), f"the {m[2]} tables' index_1 stops at {top(fam(m[2]))}")
    return Row(name, "the largest input transition the Liberty holds (whose index_1; the other family's)",
               "the largest index_1 of the corner's Liberty files, of the family named; the other figure as written",
               check, lambda spec: value_moves(name, f"{num(spec, name) + 0.01:g}", f"{num(spec, name) - 0.01:g}")(spec))


# ---- all rows

def reason_moves(name, *edits):
    return lambda spec: [(name, None, e, False) for e in edits]


ROWS = [
    mhz("clock.period"), mhz("clock.period.block_mixed"), mhz("clock.period.block_dsl4"),
    Row("clock.period.block_mixed", "the N-bit ripple carry (N dcvs_maj3) in series with N stages of the DSL flag path, "
        "dsl_xor2 to diff2cmos (cin_n -> flag)", "the longest cin_n -> flag path of tests/cases/block_mixed.v",
        mixed_structure, reason_moves("clock.period.block_mixed", ("(8 dcvs_maj3)", "(7 dcvs_maj3)"),
                                      ("with 6 stages", "with 7 stages"))),
    Row("clock.period.block_mixed", "DSL tables A-Bx slower than the extracted block (block_dsl4 in reports/dsl_sta.md)",
        "the least and largest STA / sim of the report's vectors, as written", mixed_ratio,
        reason_moves("clock.period.block_mixed", ("1.1-5.7x", "1.1-5.8x"), ("1.1-5.7x", "1.0-5.7x"))),
    Row("clock.period.block_dsl4", "four dsl_xor2 in series, cmos2diff in and dsl_load + diff2cmos out",
        "the longest input -> y path of tests/cases/block_dsl4.v", dsl4_structure,
        reason_moves("clock.period.block_dsl4", ("four dsl_xor2", "three dsl_xor2"))),
    Row("clock.period.block_dsl4", "DSL at slow needs more than 10 ns on its Liberty (reports/dsl_sta.md)",
        "10 ns is clock.period; the report's largest slow STA is above it and within the value", dsl4_needs_more,
        dsl4_needs_more_moves),
    Row("clock.propagated", "no buffer with one input and one output; cmos2dcvs and cmos2diff take one input but drive a "
        "pair; timed, not ideal", "no such cell in the typ Liberty files; the two named have 1 input, 2 outputs; value 1",
        no_buffer, value_moves("clock.propagated", "0")),
    Row("clock.uncertainty.setup", "50 ps (0.5 % of the 10 ns period)", "50 ps and 0.5 % of 10 ns are the value; 10 ns "
        "is clock.period", uncertainty_setup,
        lambda spec: value_moves("clock.uncertainty.setup", "0.051", "0.049")(spec) + [("clock.period", "10.5", None, False)]),
    Row("clock.uncertainty.hold", "20 ps", "the value in ps", uncertainty_hold,
        value_moves("clock.uncertainty.hold", "0.021", "0.019")),
    Row("output.load", "dff_r's D pin (1.6 fF) and about 3.4 fF of Metal2 (20 um at 0.17 fF/um, the platform's setRC.tcl)",
        "the sum is the value as written; 20 x 0.17 is 3.4; 1.6 fF is imslice_ff_typ.lib's dff_r D capacitance and "
        "0.17 fF/um setRC.tcl's Metal2, as written", output_load,
        value_moves("output.load", "0.0051", "0.0049", inside=("0.00504", "0.00496"))),
    derate("derate.cell.late"), derate("derate.cell.early"), derate("derate.net.late"), derate("derate.net.early"),
    Row("limit.max_capacitance", "the largest load any table holds (the static cells' index_2); DSL outputs 16 fF, "
        "flip-flop outputs 30 fF", "the largest index_2 of imslice_<corner>.lib, a static cell's; the DSL cells' and "
        "dff_r's output max_capacitance", max_capacitance, value_moves("limit.max_capacitance", "0.065", "0.063")),
    Row("limit.max_capacitance.inputs", "dff_r's tables stop at 30 fF", "the value; dff_r's largest index_2 at every corner",
        max_capacitance_inputs, value_moves("limit.max_capacitance.inputs", "0.031", "0.029")),
    Row("limit.max_fanout", "twice the fanout-of-4; dcvs_buf_x2/x4", "2 x 4 is the value; the buffers are in the library",
        max_fanout, value_moves("limit.max_fanout", "9", "7")),
    Row("rc.rules", "in $FLOW_HOME/platforms/ihp-sg13g2", "the file is there", rc_rules,
        value_moves("rc.rules", "rcx_patterns_none.rules")),
    Row("rc.rc_typ", "the kit's typical set as extracted", "1.00 1.00", rc_typ,
        value_moves("rc.rc_typ", "1.01 1.00", "1.00 0.99")),
    rc_scaled("rc.rc_max"), rc_scaled("rc.rc_min"),
    Row("corners", "the three corners ... (views/chardata/<corner>)", "three values, each a views/chardata folder", corners,
        value_moves("corners", "typ slow", "typ slow ff")),
    *[r for c in ("typ", "slow", "fast") for r in (corner_liberty(c), conditions(c), corner_rc(c),
                                                   *(io_row(c, k) for k in IO), max_transition(c))],
]


# ------------------------------------------------------------------------------------------------
# the tests

def edited(tmp_path, moves):
    """A copy of the spec with lines' values or reasons changed: [(name, new value | None, (old, new) | None)]."""
    text = SPEC_FILE.read_text()
    for name, value, sub in moves:
        line = re.compile(rf"^({re.escape(name)}\s+)([^#]*?)(\s*#\s*)(.*)$", re.M)
        m = line.search(text)
        assert m, name
        reason = m[4]
        if sub:
            assert sub[0] in reason, (name, sub)
            reason = reason.replace(sub[0], sub[1])
        text = text[:m.start()] + m[1] + (value if value is not None else m[2]) + m[3] + reason + text[m.end():]
    p = tmp_path / "timing.tech"
    p.write_text(text)
    return tech.timing_spec(p)


@pytest.mark.parametrize("row", ROWS, ids=str)
def test_spec_reason_agrees_with_value(row):
    row.check(tech.timing_spec(SPEC_FILE))


@pytest.mark.parametrize("row", ROWS, ids=str)
def test_spec_row_fails_when_value_moves_past_its_claim(row, tmp_path):
    moves = row.moves(tech.timing_spec(SPEC_FILE))
    assert any(not passes for *_, passes in moves), f"{row}: no move that must fail"
    for name, value, sub, passes in moves:
        spec = edited(tmp_path, [(name, value, sub)])
        if passes:
            row.check(spec)
        else:
            with pytest.raises(Disagrees, match=rf"timing.tech:{spec[name].line}: '{re.escape(row.name)}'"
                               if name == row.name else "timing.tech:"):
                row.check(spec)


@pytest.mark.parametrize("row", ROWS, ids=str)
def test_spec_row_fails_when_its_claim_is_gone(row, tmp_path):
    spec = edited(tmp_path, [(row.name, None, (tech.timing_spec(SPEC_FILE)[row.name].reason, "(no figure)"))])
    with pytest.raises(Disagrees, match=rf"timing.tech:{spec[row.name].line}: '{re.escape(row.name)}' reason no longer says"):
        row.check(spec)


def test_spec_every_line_with_a_figure_has_a_row():
    spec = tech.timing_spec(SPEC_FILE)
    rowed = {r.name for r in ROWS}
    assert set(spec) - rowed == NO_FIGURE, "a spec line without a row: give it one, or name it in NO_FIGURE"
    assert not rowed - set(spec)
    for name in NO_FIGURE:
        assert not re.search(r"\d", re.sub(r"\(ns\)", "", spec[name].reason)), f"{spec[name].where()}: a figure to check"
