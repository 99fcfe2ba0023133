"""ngspice benches for the clocked (precharged) DCVS cells (style `clocked`, netlists/clocked.cpp).

Signal convention (domino): CLK low = precharge, both outputs low; CLK high = evaluate, exactly one
output of a pair rises. Inputs are return-to-zero pairs: both rails low in precharge, one rail rises
in evaluate (what a clocked cell's outputs give the next clocked cell).

One bench, `run_cell`, drives a cell (schematic CDL or an extracted subckt) with every ordered pair
of input vectors (u then v), so that the internal tree nodes are left in the worst state of u when v
evaluates, and measures per cycle:
  precharge  Y, Y_N below 10 % VDD at the end of the precharge phase;
  evaluate   the right output above 90 % VDD and the other below 10 % at the end of evaluate, and
             the other never above 10 % during evaluate (a domino output only rises);
  hold       (optional) the last cycle's evaluate is held for `hold_ns`; the low output must stay low
             (the keeper holds the undischarged node against leakage and charge sharing);
  droop      the lowest voltage of the dynamic node that must stay high (charge sharing), and the
             internal tree node voltages at that moment;
  delays     CLK rise -> output 50 % (inputs set up before the edge) and input 50 % -> output 50 %
             (inputs arriving in evaluate).
Each output is loaded by the inputs of `fanout` copies of the same cell (their other inputs low).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

SLEW = 30e-12
SWING = 0.10
# ngspice takes TMAX = min(TSTEP, TSTOP/50) by default: 5 ps steps through a 5 us hold. The step is
# bounded here instead; the error control still shortens it at every edge (delays move by 1.5 ps or less against a 5 ps bound).
TMAX = "20p"


@dataclass
class CellNet:
    """A cell netlist to simulate: the file holding .subckt NAME and its pin list."""
    name: str
    path: Path
    pins: list
    function: str = ""
    inputs: list = field(default_factory=list)

    def func(self, vec: dict) -> bool:
        expr = self.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        return bool(eval(expr, {}, {k: bool(v) for k, v in vec.items()}))  # noqa: S307 (cell file text)


def read_pins(path: Path, name: str) -> list:
    text = Path(path).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    if not m:
        raise ValueError(f"{path}: no .subckt {name}")
    return m.group(1).split()


def cell_net(cell_file: Path, netlist: Path) -> CellNet:
    """CellNet from a cells/NAME.cell (function, inputs) and a netlist file holding the subckt."""
    keys = {}
    for ln in Path(cell_file).read_text().splitlines():
        w = ln.split("#")[0].split()
        if w:
            keys[w[0]] = w[1:]
    name = keys["name"][0]
    return CellNet(name, Path(netlist), read_pins(netlist, name), "".join(keys["function"]), keys["inputs"])


def cdl_as_spice(cdl: Path, out: Path, drop: tuple = ()) -> Path:
    """The CDL's M cards as X calls to the kit's subckt models (what ngspice simulates), devices named
    in `drop` left out (planted faults)."""
    lines = []
    for ln in Path(cdl).read_text().splitlines():
        w = ln.split()
        if w and w[0].startswith("M") and not ln.startswith("*"):
            if w[0] in drop:
                continue
            ln = "X" + ln.replace(" m=1 ", " ").replace(" ng=1", "")
        lines.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


@dataclass
class Timing:
    pre_ns: float = 1.0     # precharge phase (CLK low)
    eval_ns: float = 1.0    # evaluate phase (CLK high)
    setup_ps: float = 100   # inputs rise this long before CLK rises (clk->out cycles)
    late_ps: float = 150    # inputs rise this long after CLK rises (in->out cycles)
    hold_ns: float = 0.0    # last cycle: evaluate held this long (keeper check)
    tmax: str = ""          # ngspice step bound (default TMAX; a long hold can take longer steps)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5g} {v:.4g}" for t, v in points) + ")"


def build_deck(cn: CellNet, corner, seq, tm: Timing, fanout=2, late=False, title="clocked bench",
               probe_nodes=(), cload_f=0.0, static_in=None):
    """Deck and the cycle table [(t_clk_rise, t_eval_end, vector, t_input)]."""
    v = corner.vdd
    T = (tm.pre_ns + tm.eval_ns) * 1e-9
    cyc, clk = [], [(0, 0)]
    for k, vec in enumerate(seq):
        t0 = k * T
        tr = t0 + tm.pre_ns * 1e-9
        ev = tm.eval_ns * 1e-9 + (tm.hold_ns * 1e-9 if k == len(seq) - 1 else 0)
        tin = tr + (tm.late_ps if late else -tm.setup_ps) * 1e-12
        cyc.append((tr, tr + ev, vec, tin))
        clk += [(tr, 0), (tr + SLEW, v), (tr + ev, v), (tr + ev + SLEW, 0)]
    t_end = cyc[-1][1] + tm.pre_ns * 1e-9
    src = [f"VCLK clk 0 {pwl(clk + [(t_end, 0)])}"]
    for x in cn.inputs:
        pt, pc = [(0, 0)], [(0, 0)]
        for tr, te, vec, tin in cyc:
            rail = pt if vec[x] else pc
            if static_in and x not in static_in:
                tin = tr - 100e-12   # setup bench: the other inputs are valid before the edge
            rail += [(tin, 0), (tin + SLEW, v), (te, v), (te + SLEW, 0)]
        if static_in and x in static_in:
            # a static (non-return-to-zero) input, as from a flip-flop: high in the precharge before
            # each cycle, it falls (and its complement rises) at tin of cycles whose vector has x = 0
            pt, pc = [(0, v)], [(0, 0)]
            for tr, te, vec, tin in cyc:
                if not vec[x]:
                    pt += [(tin, v), (tin + SLEW, 0), (te, 0), (te + SLEW, v)]
                    pc += [(tin, 0), (tin + SLEW, v), (te, v), (te + SLEW, 0)]
        src.append(f"V{x} in_{x.lower()} 0 {pwl(pt + [(t_end, 0)])}")
        src.append(f"V{x}_N in_{x.lower()}_n 0 {pwl(pc + [(t_end, 0)])}")
    conn = {"CLK": "clk", "VDD": "vdd", "VSS": "0"}
    for x in cn.inputs:
        conn[x], conn[x + "_N"] = f"in_{x.lower()}", f"in_{x.lower()}_n"
    outs = [p for p in cn.pins if p not in conn]
    yt, yc = outs[0], outs[1]
    conn[yt], conn[yc] = "y", "y_n"
    dut = "XDUT " + " ".join(conn[p] for p in cn.pins) + f" {cn.name}"
    loads = [f"CLY y 0 {cload_f:g}f", f"CLYN y_n 0 {cload_f:g}f"] if cload_f else []
    a0 = cn.inputs[0]
    for i in range(fanout):
        lc = {p: "0" for p in cn.pins}
        lc.update(CLK="clk", VDD="vdd", VSS="0")
        lc[a0], lc[a0 + "_N"] = "y", "y_n"
        for o in (yt, yc):
            lc[o] = f"lo{i}_{o.lower()}"
        loads.append(f"XL{i} " + " ".join(lc[p] for p in cn.pins) + f" {cn.name}")
    nodes = ["clk", "y", "y_n"] + [f"in_{x.lower()}" for x in cn.inputs] + [f"in_{x.lower()}_n" for x in cn.inputs]
    nodes += [f"xdut.{n}" for n in probe_nodes]
    deck = (spice.header(corner, f"{title}: {cn.name}")
            + f".include {Path(cn.path).resolve()}\nVDD vdd 0 {v:g}\n" + "\n".join(src) + "\n" + dut + "\n" + "\n".join(loads) + "\n"
            + f".tran 5p {t_end:.5g} 0 {tm.tmax or TMAX}\n.control\nrun\nwrdata wave.txt " + " ".join(f"v({n})" for n in nodes)
            + "\n.endc\n")
    return deck, cyc, nodes


def read_wave(path: Path, nodes):
    raw = np.loadtxt(path)
    t = raw[:, 0]
    return t, {n: raw[:, 2 * i + 1] for i, n in enumerate(nodes)}


def cross(t, y, level, t_from, t_to, rising=True):
    m = (t >= t_from) & (t <= t_to)
    tt, yy = t[m], y[m]
    s = (yy[:-1] < level) & (yy[1:] >= level) if rising else (yy[:-1] > level) & (yy[1:] <= level)
    idx = np.nonzero(s)[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]))


def at(t, y, when):
    return float(np.interp(when, t, y))


@dataclass
class CycleResult:
    vec: dict
    want: bool
    pre_ok: bool
    eval_ok: bool
    y: float
    y_n: float
    delay: float | None     # s, from CLK (or the input) 50 % to the rising output 50 %
    droop: float            # lowest V of the dynamic node that must stay high, during evaluate
    glitch: float           # highest V of the output that must stay low, during evaluate
    slew: float | None = None       # rising output 20-80 %
    t90: float | None = None        # CLK (or input) 50 % -> rising output 90 %
    fall: float | None = None       # CLK fall 50 % -> that output 50 % (precharge reset)
    fall_slew: float | None = None  # its 80-20 %
    t_pre: float | None = None      # CLK fall 50 % -> discharged dynamic node back at 90 % VDD and output below 10 %


@dataclass
class BenchResult:
    cell: str
    corner: str
    cycles: list
    hold_ok: bool | None = None
    hold_v: float | None = None
    internal: dict = field(default_factory=dict)   # node -> V at the worst droop
    worst: tuple = ()                               # (prev vector, vector) of the worst droop
    log: str = ""

    @property
    def ok(self):
        return all(c.pre_ok and c.eval_ok for c in self.cycles) and self.hold_ok is not False

    def failures(self):
        out = []
        for c in self.cycles:
            if not c.pre_ok:
                out.append(f"precharge {c.vec}: Y {c.y:.2f} Y_N {c.y_n:.2f}")
            if not c.eval_ok:
                out.append(f"evaluate {c.vec}: want Y={int(c.want)}, Y {c.y:.2f} Y_N {c.y_n:.2f}, "
                           f"wrong output up to {c.glitch:.2f}")
        if self.hold_ok is False:
            out.append(f"hold: low output rose to {self.hold_v:.2f} V")
        return out


def internal_nodes(cn: CellNet):
    text = cn.path.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cn.name)}\b.*?^\.ends", text, re.I | re.M | re.S)
    return sorted({w for w in re.findall(r"\b(n_n\d+|n_foot)\b", m.group(0))})


def precharge_done(f1: float, d9: float) -> float:
    """When the precharge is over (s): the output back below 10 % (f1) and the fallen dynamic node back
    at 90 % VDD (d9), whichever comes later; min_pulse_width_low must cover both."""
    return max(f1, d9)


def run_cell(cn: CellNet, corner, tm: Timing = Timing(), late=False, pairs=True, fanout=2, tag="",
             cload_f=0.0, static_in=None, seq=None) -> BenchResult:
    vecs = vectors(cn.inputs)
    if seq is None:
        seq = [x for u, w in itertools.product(vecs, vecs) for x in (u, w)] if pairs else list(vecs)
    probe = ["dp", "dn"] + internal_nodes(cn)
    deck, cyc, nodes = build_deck(cn, corner, seq, tm, fanout, late, probe_nodes=probe, cload_f=cload_f,
                                  static_in=static_in)
    d = spice.run_dir_for("clocked", f"{cn.name}_{corner.name}{tag}{'_late' if late else ''}")
    r = spice.run(deck, d, "bench")
    if r.rc != 0 and "Timestep too small" in r.log:
        # trapezoidal integration lost the step on a stiff edge (seen once, maj3 at slow): Gear instead
        deck = deck.replace(".include ", ".option method=gear\n.include ", 1)
        r = spice.run(deck, d, "bench")
    res = BenchResult(cn.name, corner.name, [], log=r.log[-2000:])
    if r.rc != 0 or not (d / "wave.txt").exists():
        raise RuntimeError(f"{cn.name} {corner.name}: ngspice failed (see {d}/bench.log)")
    t, w = read_wave(d / "wave.txt", nodes)
    v = corner.vdd
    worst = (v + 1, None)
    for k, (tr, te, vec, tin) in enumerate(cyc):
        want = cn.func(vec)
        ypre, ynpre = at(t, w["y"], tr - 10e-12), at(t, w["y_n"], tr - 10e-12)
        te_chk = min(te, tr + tm.eval_ns * 1e-9) - 10e-12
        y, yn = at(t, w["y"], te_chk), at(t, w["y_n"], te_chk)
        pre_ok = ypre < SWING * v and ynpre < SWING * v
        hi, lo = (y, yn) if want else (yn, y)
        m = (t >= tr) & (t <= te_chk)
        glitch = float(w["y_n" if want else "y"][m].max())
        # a domino output only rises in evaluate: the one that must stay low may never pass 10 % VDD
        # (the next clocked cell would already have taken it as a 1), and the other ends high
        eval_ok = hi > (1 - SWING) * v and lo < SWING * v and glitch < SWING * v
        rise = "y" if want else "y_n"
        tref = tin + SLEW / 2 if late else tr + SLEW / 2
        tc = cross(t, w[rise], v / 2, tr, te_chk)
        stay = "xdut.dp" if not want else "xdut.dn"    # dp falls when f = 1; dn when f = 0
        droop = float(w[stay][m].min())
        cr = CycleResult(vec, want, pre_ok, eval_ok, y, yn, None if tc is None else tc - tref, droop, glitch)
        t2, t8 = cross(t, w[rise], 0.2 * v, tr, te_chk), cross(t, w[rise], 0.8 * v, tr, te_chk)
        t9 = cross(t, w[rise], 0.9 * v, tr, te_chk)
        cr.slew = None if t2 is None or t8 is None else t8 - t2
        cr.t90 = None if t9 is None else t9 - tref
        tf = te + SLEW / 2
        t_nx = cyc[k + 1][0] if k + 1 < len(cyc) else t[-1]
        f5 = cross(t, w[rise], 0.5 * v, tf, t_nx, rising=False)
        f8, f2 = cross(t, w[rise], 0.8 * v, tf, t_nx, False), cross(t, w[rise], 0.2 * v, tf, t_nx, False)
        f1 = cross(t, w[rise], 0.1 * v, tf, t_nx, False)
        dyn = "xdut.dp" if want else "xdut.dn"     # the node that fell
        d9 = cross(t, w[dyn], 0.9 * v, tf, t_nx, True)
        cr.fall = None if f5 is None else f5 - tf
        cr.fall_slew = None if f8 is None or f2 is None else f2 - f8
        cr.t_pre = None if f1 is None or d9 is None else precharge_done(f1, d9) - tf
        res.cycles.append(cr)
        if k % 2 == 1 and droop < worst[0]:
            i = int(np.argmin(np.where(m, w[stay], 9)))
            worst = (droop, (seq[k - 1], vec), {n[5:]: float(w[n][i]) for n in nodes if n.startswith("xdut.")})
    if worst[1]:
        res.worst, res.internal = worst[1], worst[2]
    if tm.hold_ns > 0:
        tr, te, vec, tin = cyc[-1]
        low = "y_n" if cn.func(vec) else "y"
        res.hold_v = at(t, w[low], te - 10e-12)
        res.hold_ok = res.hold_v < SWING * v
    return res


def inverter_trip(cn: CellNet, corner) -> float:
    """Switching threshold of the output inverter (dp -> Y), from a DC sweep of dp with the cell's
    own devices: CLK high, inputs low, so only the inverter and keeper act on Y."""
    # the inverter alone: the cell's MPO/MNO cards on dp, taken from the netlist
    text = cn.path.read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(cn.name)}\b.*?^\.ends", text, re.I | re.M | re.S).group(0)
    inv = [ln for ln in body.splitlines() if re.match(r"^X(MPO|MNO)", ln) and " dp " in f" {ln} "]
    if not inv:
        raise RuntimeError(f"{cn.name}: no output inverter cards on dp in {cn.path}")
    y = cn.pins[len(cn.inputs) * 2 + 1]
    deck = (spice.header(corner, f"inverter trip of {cn.name}")
            + ".subckt invtrip dp Y VDD VSS\n" + "\n".join(inv).replace(f" {y} ", " Y ") + "\n.ends\n"
            + f"VDD vdd 0 {corner.vdd:g}\nVIN dp 0 0\nX1 dp y vdd 0 invtrip\n"
            + f".dc VIN 0 {corner.vdd:g} 1m\n.meas dc vm when v(y)=v(dp)\n")
    r = spice.run(deck, spice.run_dir_for("clocked", f"{cn.name}_{corner.name}_trip"), "trip")
    return r["vm"]


def resize(spice_path: Path, out: Path, wn_um: float, wp_um: float, name: str) -> Path:
    """Copy of a schematic netlist with every nMOS at W = wn_um and every pMOS at wp_um (sizing sweep
    on the generator's own netlist: the structure stays the generator's)."""
    text = Path(spice_path).read_text()
    text = re.sub(r"(sg13_lv_nmos\s+w=)\S+", rf"\g<1>{wn_um:g}u", text)
    text = re.sub(r"(sg13_lv_pmos\s+w=)\S+", rf"\g<1>{wp_um:g}u", text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def input_cap(cn: CellNet, corner, pin: str) -> float:
    """Input capacitance of `pin` (F): charge drawn from a 0 -> VDD ramp on it, CLK high, other inputs
    low, divided by VDD."""
    v = corner.vdd
    conn = {p: "0" for p in cn.pins}
    conn.update(CLK="vdd", VDD="vdd", VSS="0")
    conn[pin] = "pin"
    outs = [p for p in cn.pins if p not in ("CLK", "VDD", "VSS") and not any(p in (x, x + "_N") for x in cn.inputs)]
    for o in outs:
        conn[o] = o.lower()
    deck = (spice.header(corner, f"input capacitance of {cn.name}.{pin}") + f".include {Path(cn.path).resolve()}\n"
            + f"VDD vdd 0 {v:g}\nVIN pin 0 pwl(0 0 100p 0 200p {v:g})\n"
            + "XDUT " + " ".join(conn[p] for p in cn.pins) + f" {cn.name}\n"
            + ".tran 1p 400p\n.meas tran q integ i(VIN) from=50p to=400p\n")
    r = spice.run(deck, spice.run_dir_for("clocked", f"{cn.name}_{corner.name}_cin_{pin}"), "cin")
    return abs(r["q"]) / v


def setup_time(cn: CellNet, corner, pin: str, lo=-300e-12, hi=400e-12, steps=8) -> float:
    """Setup of a static input to the evaluate edge (footed cells): `pin` is high through the
    precharge and falls `s` before CLK rises (the other inputs valid before the edge); the smallest s
    (binary search) at which the cell still evaluates right, the output that must stay low stays below
    10 % VDD, and the dynamic node that must stay high droops no more than 5 % VDD below its droop with
    the input settled long before (`hi`: what charge sharing alone gives). Vector: pin = 0 with the
    others chosen so that f flips with pin (the early-high input would discharge the wrong side)."""
    vecs = vectors(cn.inputs)
    vec = next(u for u in vecs if not u[pin] and cn.func(u) != cn.func(dict(u, **{pin: 1})))

    def run(s):
        tm = Timing(pre_ns=1.0, eval_ns=1.0, setup_ps=s * 1e12)
        return run_cell(cn, corner, tm, seq=[vec, vec], fanout=2, static_in=[pin], tag=f"_setup_{pin}")
    ref = run(hi)
    if not ref.ok:
        raise RuntimeError(f"{cn.name} {corner.name}: wrong even with {hi * 1e12:g} ps setup: {ref.failures()[:2]}")
    floor = min(c.droop for c in ref.cycles) - 0.05 * corner.vdd

    def ok(s):
        r = run(s)
        return r.ok and all(c.glitch < SWING * corner.vdd and c.droop > floor for c in r.cycles)
    for _ in range(steps):
        mid = (lo + hi) / 2
        if ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def worst_over_vectors(cycles: list, key: str) -> float:
    """The largest `key` (delay, slew, fall, t90, t_pre; s) over the bench's cycles, one per input
    vector: a clocked cell's arcs and pulse widths carry no condition, so they must hold for the
    slowest vector."""
    return max(getattr(c, key) for c in cycles)


def min_pulse_widths(t_pre: list, t90: list) -> tuple[float, float]:
    """CLK's min_pulse_width_low / high (s) from the precharge (t_pre) and evaluate (t90) times per
    table load: one width for every load, so the longest (a pulse that suffices at the light load
    leaves the heavy one unfinished)."""
    return max(t_pre), max(t90)


def characterise(cn: CellNet, corner, loads_f=(2.0, 8.0), footed=True) -> dict:
    """Liberty numbers of one clocked cell at one corner (worst over the input vectors), per load."""
    d = {"cell": cn.name, "corner": corner.name, "loads_ff": list(loads_f), "footed": footed,
         "netlist": str(cn.path), "clk_rise": [], "clk_rise_slew": [], "clk_fall": [], "clk_fall_slew": [],
         "in_rise": [], "in_rise_slew": [], "t90": [], "t_pre": []}
    for cl in loads_f:
        for late in (False, True):
            # footless: inputs rise with CLK (high in precharge they would fight the precharge pMOS)
            tm = Timing(pre_ns=1.0, eval_ns=1.0, setup_ps=100 if footed else 0)
            r = run_cell(cn, corner, tm, late=late, pairs=False, fanout=0,
                         cload_f=cl, tag=f"_c{cl:g}")
            if not r.ok:
                raise RuntimeError(f"{cn.name} {corner.name} load {cl} fF: fails {r.failures()[:3]}")
            mx = lambda k: worst_over_vectors(r.cycles, k)  # noqa: E731
            if late:
                d["in_rise"].append(mx("delay"))
                d["in_rise_slew"].append(mx("slew"))
            else:
                d["clk_rise"].append(mx("delay"))
                d["clk_rise_slew"].append(mx("slew"))
                d["clk_fall"].append(mx("fall"))
                d["clk_fall_slew"].append(mx("fall_slew"))
                d["t90"].append(mx("t90"))
                d["t_pre"].append(mx("t_pre"))
    # precharge: the dynamic node back up, outputs reset; evaluate: the output up at 90 %
    d["min_pulse_low"], d["min_pulse_high"] = min_pulse_widths(d["t_pre"], d["t90"])
    d["cap"] = {p: input_cap(cn, corner, p) for p in cn.pins if p not in ("VDD", "VSS") and
                (p == "CLK" or any(p in (x, x + "_N") for x in cn.inputs))}
    d["setup"] = {x: setup_time(cn, corner, x) for x in cn.inputs} if footed else {}
    return d


def _devices(text: str, cell: str):
    """[(name, d, g, s, model)] of the subckt (M or X cards)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.I | re.M | re.S)
    out = []
    for ln in m.group(0).splitlines():
        w = ln.split()
        if w and w[0][0] in "MX" and len(w) > 5 and "sg13_lv" in ln:
            model = next(x for x in w if x.startswith("sg13_lv"))
            out.append((w[0], w[1], w[2], w[3], model))
    return out


def name_nodes(extracted: Path, cdl: Path, cell: str, out: Path) -> Path:
    """Copy of an extracted netlist with its internal nodes given the CDL's names (dp, dn, n_foot,
    n_n1, ...), found by device connectivity from the pins inward, so the benches can probe them."""
    text = Path(extracted).read_text()
    ex, sc = _devices(text, cell), _devices(Path(cdl).read_text(), cell)
    pins = read_pins(cdl, cell)
    known = {p: p for p in pins}             # CDL net -> extracted net
    used = set()
    changed = True
    while changed:
        changed = False
        for name, d, g, s, model in sc:
            if name in used or g not in known and g not in ("dp", "dn"):
                continue
            for en, ed, eg, es, em in ex:
                if em != model or en in used:
                    continue
                if g in known and eg != known[g]:
                    continue
                pairs = [((d, s), (ed, es)), ((d, s), (es, ed))]
                for (a, b), (x, y) in pairs:
                    if a in known and known[a] == x and (b not in known or known[b] == y) and (g in known):
                        if b not in known:
                            known[b] = y
                        used.add(name)
                        used.add(en)
                        changed = True
                        break
                if name in used:
                    break
        # the dynamic nodes: the gate of the output inverter (a device with Y / Y_N on a terminal)
        for q, dyn in ((pins[-4], "dp"), (pins[-3], "dn")):
            if dyn not in known:
                for en, ed, eg, es, em in ex:
                    if known[q] in (ed, es) and eg not in known.values():
                        known[dyn] = eg
                        changed = True
                        break
    ren = {v: k for k, v in known.items() if k != v}
    body = re.sub(r"[^\s]+", lambda m: ren.get(m.group(0), m.group(0)), text)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out
