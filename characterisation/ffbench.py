"""Flip-flop bench (ngspice): one bench for our flip-flops and the kit's (sg13g2_dfrbp_1, sg13g2_sdfbbp_1).

CLK and D are ideal sources with 18.6 ps 20-80 % edges (the first Liberty slew index; a linear
ramp of 31 ps 0-100 %); D_N (and every differential complement) switches with its true pin.
Q drives four sg13g2_inv_1 (FO4) on their own supply; Q_N is unloaded, for every cell.
Unused pins are held inactive: RESET_B = SET_B = 1, SE = 0 (the D path), EN = 1, SI = 0.

Measured (all 50 % to 50 %):
  clk->Q rise and fall, with D settled 1 ns before the edge;
  setup: the D->CLK offset at which clk->Q has grown 10 % (bisection, 1 ps); hold: the CLK->D
  offset (D changing back after the edge) at which clk->Q has grown 10 % or Q is wrong;
  each for a rising and a falling D, the constraint is the larger;
  energy per clock cycle, all sources (VDD, CLK, D and complements; not the load inverters'
  supply) at activity 0 (D constant) and 1 (Q toggles every cycle), over 6 cycles of 2 ns;
  leakage (VDD current x VDD) in the four states CLK 0/1 x Q 0/1.
"""
from __future__ import annotations

import hashlib
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

SLEW_2080 = 18.6e-12
RAMP = SLEW_2080 / 0.6          # 0-100 % of a linear ramp
PERIOD = 2e-9
SETTLE = 1e-9                   # D settled this long before the nominal clk->Q edges
GROWTH = 1.10                   # setup/hold: clk->Q grown by 10 %
RES = 1e-12                     # bisection resolution

# logical pin -> value when not exercised
INACTIVE = {"RESET_B": 1, "SET_B": 1, "SE": 0, "EN": 1, "SI": 0}


@dataclass
class FFModel:
    """A flip-flop's subckt and its pins in logical names (D, D_N, CLK, RESET_B, SET_B, SE, SE_N,
    SI, SI_N, EN, EN_N, Q, Q_N, VDD, VSS). text: subckt to paste; include: file to .include."""
    name: str
    subckt: str
    pins: list[str]
    text: str | None = None
    include: Path | None = None
    note: str = ""
    area_um2: float | None = None
    devices: int | None = None

    def definition(self) -> str:
        return self.text if self.text is not None else f'.include "{self.include}"\n'


def _pin_order(cdl_pins: list[str], rename: dict) -> list[str]:
    return [rename.get(p, p) for p in cdl_pins]


def kit_model(cell: str) -> FFModel:
    """Kit flip-flop from the kit's stdcell SPICE (included where it lies, never copied)."""
    text = spice.STDCELL_SPICE.read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ValueError(f"{spice.STDCELL_SPICE}: no subckt {cell}")
    pins = _pin_order(m.group(1).split(), {"SCD": "SI", "SCE": "SE"})
    body = text[m.end():text.lower().index(".ends", m.end())]
    ndev = sum(1 for ln in body.splitlines() if ln[:1] in "XxMm")
    lef = (spice.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    mm = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    area = float(mm.group(1)) * float(mm.group(2)) if mm else None
    return FFModel(cell, cell, pins, include=spice.STDCELL_SPICE, note="kit stdcell spice (schematic, with the kit's ad/as/pd/ps)",
                   area_um2=area, devices=ndev)


def cdl_to_spice(cdl: str, diffusion_um: float = 0.34) -> tuple[str, str, list[str], int]:
    """imslice CDL -> ngspice subckt (X calls to the kit's device subckts). Each device gets the
    drain/source areas the kit's own schematic netlists carry for one contacted diffusion
    (ad = as = W x 0.34 um, pd = ps = 2 (W + 0.34 um)) so both sides are compared on equal terms."""
    out, name, pins, n = [], "", [], 0
    for ln in cdl.splitlines():
        if ln.startswith(".SUBCKT"):
            name, pins = ln.split()[1], ln.split()[2:]
            out.append(ln)
        elif ln[:1] == "M":
            f = ln.split()
            w = float(re.search(r"w=([\d.]+)([nu])", ln).group(1)) * (1e-3 if "n" in re.search(r"w=([\d.]+)([nu])", ln).group(2) else 1)
            a, p = w * diffusion_um * 1e-12, 2 * (w + diffusion_um) * 1e-6
            out.append(f"X{f[0]} {f[1]} {f[2]} {f[3]} {f[4]} {f[5]} w={w:.4g}u l=0.13u ng=1 "
                       f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g} m=1")
            n += 1
        elif ln.startswith(".ENDS"):
            out.append(".ENDS")
    return "\n".join(out) + "\n", name, pins, n


def cdl_model(cdl_path: Path, note: str = "schematic (netlist stage)", area_um2: float | None = None) -> FFModel:
    text, name, pins, n = cdl_to_spice(Path(cdl_path).read_text())
    return FFModel(name, name, pins, text=text, note=note, area_um2=area_um2, devices=n)


def extracted_model(path: Path, subckt: str, pins: list[str], note: str) -> FFModel:
    return FFModel(subckt, subckt, pins, include=Path(path).resolve(), note=note)


# ------------------------------------------------------------------ deck writing
def _pwl(edges: list[tuple[float, int]], v: float, init: int, ramp: float = RAMP) -> str:
    """PWL from (time of the edge's start, new level) pairs; ramp: 0-100 % edge time."""
    pts = [f"0 {v * init:g}"]
    lvl = init
    last = 0.0
    for t, new in sorted(edges):
        if new != lvl and t < last:
            raise ValueError(f"overlapping edges at {t:.4g} s")
        if new == lvl:
            continue
        pts.append(f"{t:.5g} {v * lvl:g}")
        pts.append(f"{t + ramp:.5g} {v * new:g}")
        lvl = new
        last = t + ramp
    return "pwl(" + " ".join(pts) + ")"


def clock_edges(n: int, period: float = PERIOD, t0: float = 0.5e-9) -> list[tuple[float, int]]:
    """n rising edges at t0 + k period - RAMP/2 (the 50 % point lands on t0 + k period), falls half a period later."""
    e = []
    for k in range(n):
        tr = t0 + k * period
        e += [(tr - RAMP / 2, 1), (tr + period / 2 - RAMP / 2, 0)]
    return e


@dataclass(frozen=True)
class Cond:
    """Bench conditions: 20-80 % slews of CLK and of the data/async inputs; Q load (None: four
    sg13g2_inv_1, else a capacitance in F on Q and on Q_N)."""
    clk_slew: float = SLEW_2080
    d_slew: float = SLEW_2080
    load: float | None = None


FO4 = Cond()


def deck(model: FFModel, corner: spice.Corner, waves: dict[str, tuple[list, int]], tstop: float,
         meas: list[str], title: str, loads: int = 4, power: bool = False, cond: Cond = FO4,
         tmax: float | None = None) -> str:
    """waves: logical input pin -> (edges, initial level); edges are placed for a RAMP-long ramp and
    re-centred for the condition's slews. Pins not in waves are held at INACTIVE; each X_N is the
    complement of X."""
    v = corner.vdd
    lines = [spice.header(corner, title), model.definition(),
             f'.include "{spice.STDCELL_SPICE}"\n' if model.include != spice.STDCELL_SPICE else "",
             f"Vdd vdd 0 {v:g}", f"Vload vload 0 {v:g}"]
    conn = []
    srcs = []
    for p in model.pins:
        if p == "VDD":
            conn.append("vdd")
        elif p == "VSS":
            conn.append("0")
        elif p in ("Q", "Q_N"):
            conn.append(p.lower())
        else:
            base, neg = (p[:-2], True) if p.endswith("_N") else (p, False)
            edges, init = waves.get(base, ([], INACTIVE.get(base, 0)))
            ramp = (cond.clk_slew if base == "CLK" else cond.d_slew) / 0.6
            edges = [(t + RAMP / 2 - ramp / 2, x) for t, x in edges]   # keep the 50 % point
            if neg:
                edges, init = [(t, 1 - x) for t, x in edges], 1 - init
            net = p.lower()
            conn.append(net)
            srcs.append(f"V{net} {net} 0 {_pwl(edges, v, init, ramp)}")
            if power:
                srcs.append(f"B{net}p p_{net} 0 v=-v({net})*i(V{net})")
    lines += srcs
    lines.append(f"Xdut {' '.join(conn)} {model.subckt}")
    if cond.load is None:
        for k in range(loads):
            lines.append(f"Xld{k} ld{k} q vload 0 sg13g2_inv_1")
    else:
        lines += [f"Cq q 0 {cond.load:.4g}", f"Cqn q_n 0 {cond.load:.4g}"]
    if power:
        lines.append("Bvddp p_vdd 0 v=-v(vdd)*i(Vdd)")
    # tmax: long runs (functional checks) otherwise stalled at an async edge ("timestep too small")
    lines.append(f".tran 2p {tstop:.5g}" + (f" 0 {tmax:.3g}" if tmax else ""))
    lines += meas
    return "\n".join(lines) + "\n.end\n"


def _run(d: str, tag: str) -> spice.Result:
    """Run (or reuse) a deck. ngspice with the kit's OSDI models now and then stops at a source
    breakpoint with "Timestep too small"; such a run is repeated once with a 5 ps maximum step."""
    h = hashlib.sha1(d.encode()).hexdigest()[:12]
    reuse = os.environ.get("FF_REUSE", "1") == "1"   # FF_REUSE=0: run again even if this deck ran before
    r = spice.run(d, spice.run_dir_for("ff", tag + "-" + h), "bench", reuse=reuse)
    if r.rc != 0 and "Timestep too small" in r.log:
        d2 = re.sub(r"^\.tran 2p (\S+)$", r".tran 2p \1 0 5p", d, flags=re.M)
        if d2 != d:
            r = spice.run(d2, spice.run_dir_for("ff", tag + "-" + h + "-tmax"), "bench", reuse=reuse)
    return r


# ------------------------------------------------------------------ clk->Q at one D->CLK offset
def clkq(model: FFModel, corner: spice.Corner, edge: str, setup: float = SETTLE, hold: float | None = None,
         cond: Cond = FO4, pin: str = "D", out: str = "q", high: float | None = None) -> float | None:
    """clk->Q (s) of the `edge` ('rise': Q 0 -> 1, 'fall') at the second clock edge; D changes to the
    new value `setup` before that edge and (hold) back `hold` after it. None: Q did not change
    or ended wrong. The first edge loads the opposite value. high: CLK high time of the second pulse
    (50 % to 50 %; default half the period)."""
    v = corner.vdd
    new = 1 if edge == "rise" else 0
    t_edge = 0.5e-9 + PERIOD                           # 50 % of the second rising CLK edge
    d_edges = [(t_edge - setup - RAMP / 2, new)]
    if hold is not None:
        d_edges.append((t_edge + hold - RAMP / 2, 1 - new))
    ck = clock_edges(2)
    if high is not None:
        ck[-1] = (t_edge + high - RAMP / 2, 0)
    waves = {"CLK": (ck, 0), pin: (d_edges, 1 - new)}
    if pin == "SI":
        waves["SE"] = ([], 1)
    if pin == "EN":   # D already new, Q holds the old value with EN = 0; EN rises `setup` before the edge
        waves = {"CLK": (clock_edges(2), 0), "D": ([(t_edge - PERIOD / 2, new)], 1 - new),
                 "EN": ([(0.5e-9 + PERIOD / 4, 0), (t_edge - setup - RAMP / 2, 1)]
                        + ([(t_edge + hold - RAMP / 2, 0)] if hold is not None else []), 1)}
    td = t_edge - 0.2e-9
    meas = [f".meas tran t_clk when v(clk)={v / 2:g} rise=1 td={td:.5g}",
            f".meas tran t_q when v({out})={v / 2:g} {edge}=1 td={td:.5g}",
            f".meas tran q_end find v({out}) at={t_edge + PERIOD / 2 - 0.05e-9:.5g}",
            f".meas tran q_before find v({out}) at={td:.5g}"]
    r = _run(deck(model, corner, waves, t_edge + PERIOD / 2, meas, f"clk->Q {edge} of {model.name}", cond=cond),
             f"{model.name}-{corner.name}")
    if r.rc != 0 or r["t_clk"] is None:
        raise RuntimeError(f"ngspice failed on {model.name} ({r.run_dir})")
    ok_before = r["q_before"] is not None and (r["q_before"] < 0.1 * v if new else r["q_before"] > 0.9 * v)
    ok_end = r["q_end"] is not None and (r["q_end"] > 0.9 * v if new else r["q_end"] < 0.1 * v)
    if not ok_before or not ok_end or r["t_q"] is None:
        return None
    return r["t_q"] - r["t_clk"]


def _bisect(good, lo: float, hi: float) -> float:
    """Smallest x in [lo, hi] with good(x), good monotone (False below, True above)."""
    if not good(hi):
        return float("nan")
    if good(lo):
        return lo
    while hi - lo > RES:
        mid = (lo + hi) / 2
        if good(mid):
            hi = mid
        else:
            lo = mid
    return hi


def setup_time(model, corner, edge, nominal, cond: Cond = FO4, pin: str = "D") -> float:
    lim = GROWTH * nominal
    return _bisect(lambda s: (lambda d: d is not None and d <= lim)(clkq(model, corner, edge, setup=s, cond=cond, pin=pin)),
                   -300e-12, 500e-12)


def hold_time(model, corner, edge, nominal, cond: Cond = FO4, pin: str = "D") -> float:
    """Searched up to 900 ps (within the 1 ns CLK-high half period): extracted edff at slow with a
    100 ps data slew holds for more than 500 ps."""
    lim = GROWTH * nominal
    return _bisect(lambda h: (lambda d: d is not None and d <= lim)(clkq(model, corner, edge, hold=h, cond=cond, pin=pin)),
                   -300e-12, 900e-12)


# ------------------------------------------------------------------ energy and leakage
def energy(model: FFModel, corner: spice.Corner, activity: int) -> float:
    """Energy per clock cycle (J), all sources but the load inverters' supply, over cycles 2..7."""
    n = 8
    ce = clock_edges(n)
    if activity:
        d_edges = [(0.5e-9 + k * PERIOD - PERIOD / 2 - RAMP / 2, k % 2) for k in range(1, n)]
    else:
        d_edges = []
    waves = {"CLK": (ce, 0), "D": (d_edges, 0)}
    t1, t2 = 0.5e-9 + 1.75 * PERIOD, 0.5e-9 + 7.75 * PERIOD
    d = deck(model, corner, waves, t2 + 0.1e-9, [], f"energy a={activity} of {model.name}", power=True)
    nets = ["p_vdd"] + [m.lower() for m in re.findall(r"^B(\w+)p ", d, re.M)]
    nets = ["p_vdd"] + ["p_" + x for x in re.findall(r"^B(\w+)p ", d, re.M) if x != "vdd"]
    meas = [f".meas tran e{k} integ v({nt}) from={t1:.5g} to={t2:.5g}" for k, nt in enumerate(nets)]
    d = d.replace("\n.end\n", "\n" + "\n".join(meas) + "\n.end\n")
    r = _run(d, f"{model.name}-{corner.name}")
    vals = [r[f"e{k}"] for k in range(len(nets))]
    if r.rc != 0 or any(x is None for x in vals):
        raise RuntimeError(f"energy run failed for {model.name} ({r.run_dir})")
    return sum(vals) / 6


def leakage(model: FFModel, corner: spice.Corner) -> dict[str, float]:
    """Static power (W) from VDD in states CLK=c, Q=q, D=q (after the state is clocked in)."""
    out = {}
    v = corner.vdd
    for q in (0, 1):
        for c in (0, 1):
            ce = clock_edges(2)
            if c:
                ce = ce[:-1]   # stay high after the last rising edge
            waves = {"CLK": (ce, 0), "D": ([(0.1e-9, q)], 1 - q)}
            tm = 0.5e-9 + PERIOD + 3e-9
            meas = [f".meas tran il avg i(Vdd) from={tm - 0.5e-9:.5g} to={tm:.5g}",
                    f".meas tran qv find v(q) at={tm:.5g}"]
            r = _run(deck(model, corner, waves, tm, meas, f"leakage of {model.name}"), f"{model.name}-{corner.name}")
            if r.rc != 0 or r["il"] is None or r["qv"] is None or (r["qv"] > v / 2) != bool(q):
                raise RuntimeError(f"leakage run failed or wrong state for {model.name} ({r.run_dir})")
            out[f"CLK={c} Q={q}"] = -r["il"] * v
    return out


def worst_edge(rise: float, fall: float) -> float:
    """One figure for a flip-flop time measured for Q rising and for Q falling (clk->Q, setup, hold,
    the CLK high time): the larger. Each is a time the user must allow for (Q later, D set up earlier
    or held longer, CLK high longer; a hold less negative is the longer hold), so the smaller would be
    optimistic for the other edge."""
    return max(rise, fall)


@dataclass
class FFResult:
    cell: str
    corner: str
    clkq_rise: float
    clkq_fall: float
    setup_rise: float
    setup_fall: float
    hold_rise: float
    hold_fall: float
    e0: float
    e1: float
    leak: dict = field(default_factory=dict)

    @property
    def clkq(self):
        return worst_edge(self.clkq_rise, self.clkq_fall)

    @property
    def setup(self):
        return worst_edge(self.setup_rise, self.setup_fall)

    @property
    def hold(self):
        return worst_edge(self.hold_rise, self.hold_fall)


def measure_task(task) -> dict:
    """One piece of the full measurement, for a process pool: (model, corner name, what, edge).
    A failed simulation gives {"error": ...} (the report shows the entry as missing), not a crash."""
    try:
        return _measure_task(task)
    except RuntimeError as e:
        print(f"[ffbench] {e}", file=sys.stderr, flush=True)
        return {"error": str(e)}


def _measure_task(task) -> dict:
    model, cname, what, edge = task
    c = spice.CORNERS[cname]
    if what == "clkq":
        return {"clkq_" + edge: clkq(model, c, edge)}
    if what in ("setup", "hold"):
        nom = clkq(model, c, edge)
        if nom is None:
            return {f"{what}_{edge}": float("nan")}
        f = setup_time if what == "setup" else hold_time
        return {f"{what}_{edge}": f(model, c, edge, nom)}
    if what == "energy":
        return {"e0": energy(model, c, 0), "e1": energy(model, c, 1)}
    if what == "leak":
        return {"leak": leakage(model, c)}
    raise ValueError(what)


def tasks_for(model: FFModel, cname: str, full: bool = True) -> list:
    t = [(model, cname, "clkq", e) for e in ("rise", "fall")]
    t += [(model, cname, w, e) for w in ("setup", "hold") for e in ("rise", "fall")]
    if full:
        t += [(model, cname, "energy", None), (model, cname, "leak", None)]
    return t


def assemble(model: FFModel, cname: str, parts: list[dict]) -> FFResult:
    d = {}
    for p in parts:
        d.update(p)
    nan = float("nan")
    return FFResult(model.name, cname, d.get("clkq_rise") or nan, d.get("clkq_fall") or nan,
                    d.get("setup_rise", nan), d.get("setup_fall", nan), d.get("hold_rise", nan),
                    d.get("hold_fall", nan), d.get("e0", nan), d.get("e1", nan), d.get("leak", {}))


# ------------------------------------------------------------------ Liberty measurements
def clk_arc(model: FFModel, corner: spice.Corner, edge: str, cond: Cond) -> dict | None:
    """CLK rising -> Q `edge` and Q_N the other way: delays (50/50) and 20-80 % transitions."""
    v = corner.vdd
    new = 1 if edge == "rise" else 0
    # CLK high for a whole PERIOD here: the SR latch drives Q only while CLK is high, and at slow with
    # 30 fF edff's Q is still falling when a 1 ns high time ends (min_pulse_width_high says how long
    # CLK must stay high at the nominal load)
    p = 2 * PERIOD
    t_edge = 0.5e-9 + p
    waves = {"CLK": (clock_edges(2, period=p), 0), "D": ([(t_edge - SETTLE - RAMP / 2, new)], 1 - new)}
    qn_edge = "fall" if new else "rise"
    td = t_edge - 0.2e-9
    meas = [f".meas tran t_clk when v(clk)={v / 2:g} rise=1 td={td:.5g}",
            f".meas tran t_q when v(q)={v / 2:g} {edge}=1 td={td:.5g}",
            f".meas tran t_qn when v(q_n)={v / 2:g} {qn_edge}=1 td={td:.5g}",
            f".meas tran tr_q trig v(q) val={v * (0.2 if new else 0.8):g} {edge}=1 td={td:.5g} "
            f"targ v(q) val={v * (0.8 if new else 0.2):g} {edge}=1 td={td:.5g}",
            f".meas tran tr_qn trig v(q_n) val={v * (0.8 if new else 0.2):g} {qn_edge}=1 td={td:.5g} "
            f"targ v(q_n) val={v * (0.2 if new else 0.8):g} {qn_edge}=1 td={td:.5g}"]
    r = _run(deck(model, corner, waves, t_edge + p / 2, meas, f"clk arc {edge} of {model.name}", cond=cond),
             f"{model.name}-{corner.name}")
    if r.rc != 0 or any(r[k] is None for k in ("t_clk", "t_q", "t_qn", "tr_q", "tr_qn")):
        return None
    return {"q": r["t_q"] - r["t_clk"], "qn": r["t_qn"] - r["t_clk"], "q_tran": r["tr_q"], "qn_tran": r["tr_qn"]}


def async_arc(model: FFModel, corner: spice.Corner, pin: str, cond: Cond) -> dict | None:
    """RESET_B (SET_B) falling -> Q falls (rises), Q_N the other way, with CLK low and Q at the
    opposite value: delays and transitions."""
    v = corner.vdd
    new = 0 if pin == "RESET_B" else 1
    t_a = 0.5e-9 + PERIOD
    waves = {"CLK": (clock_edges(1), 0), "D": ([], 1 - new), pin: ([(t_a - RAMP / 2, 0), (t_a + 0.8e-9, 1)], 1)}
    e, en = ("rise", "fall") if new else ("fall", "rise")
    td = t_a - 0.2e-9
    meas = [f".meas tran t_a when v({pin.lower()})={v / 2:g} fall=1 td={td:.5g}",
            f".meas tran t_q when v(q)={v / 2:g} {e}=1 td={td:.5g}",
            f".meas tran t_qn when v(q_n)={v / 2:g} {en}=1 td={td:.5g}",
            f".meas tran tr_q trig v(q) val={v * (0.2 if new else 0.8):g} {e}=1 td={td:.5g} "
            f"targ v(q) val={v * (0.8 if new else 0.2):g} {e}=1 td={td:.5g}",
            f".meas tran tr_qn trig v(q_n) val={v * (0.8 if new else 0.2):g} {en}=1 td={td:.5g} "
            f"targ v(q_n) val={v * (0.2 if new else 0.8):g} {en}=1 td={td:.5g}"]
    r = _run(deck(model, corner, waves, t_a + 1.2e-9, meas, f"{pin} arc of {model.name}", cond=cond),
             f"{model.name}-{corner.name}")
    if r.rc != 0 or any(r[k] is None for k in ("t_a", "t_q", "t_qn", "tr_q", "tr_qn")):
        return None
    return {"q": r["t_q"] - r["t_a"], "qn": r["t_qn"] - r["t_a"], "q_tran": r["tr_q"], "qn_tran": r["tr_qn"]}


def release(model: FFModel, corner: spice.Corner, pin: str, offset: float, cond: Cond = FO4) -> float | None:
    """RESET_B (SET_B) held low, released `offset` before the CLK edge (negative: after it), D the
    opposite value. Returns clk->Q if the edge loaded D, None if Q kept the forced value."""
    v = corner.vdd
    forced = 0 if pin == "RESET_B" else 1
    t_edge = 0.5e-9 + PERIOD
    waves = {"CLK": ([(t_edge - RAMP / 2, 1), (t_edge + PERIOD / 2 - RAMP / 2, 0)], 0), "D": ([], 1 - forced),
             pin: ([(0.2e-9, 0), (t_edge - offset - RAMP / 2, 1)], 1)}
    e = "fall" if forced else "rise"
    td = t_edge - 0.2e-9
    meas = [f".meas tran t_clk when v(clk)={v / 2:g} rise=1 td={td:.5g}",
            f".meas tran t_q when v(q)={v / 2:g} {e}=1 td={td:.5g}",
            f".meas tran q_end find v(q) at={t_edge + PERIOD / 2 - 0.05e-9:.5g}"]
    r = _run(deck(model, corner, waves, t_edge + PERIOD / 2, meas, f"{pin} release of {model.name}", cond=cond),
             f"{model.name}-{corner.name}")
    if r.rc != 0 or r["t_clk"] is None:
        raise RuntimeError(f"ngspice failed on {model.name} ({r.run_dir})")
    loaded = r["q_end"] is not None and ((r["q_end"] > v / 2) != bool(forced))
    if not loaded or r["t_q"] is None:
        return None
    return r["t_q"] - r["t_clk"]


def recovery_time(model, corner, pin, cond: Cond = FO4) -> float:
    nom = release(model, corner, pin, SETTLE, cond)
    if nom is None:
        return float("nan")
    # searched up to SETTLE, where the nominal itself was measured (extracted dff_rs at slow needs
    # more than 500 ps)
    return _bisect(lambda o: (lambda d: d is not None and d <= GROWTH * nom)(release(model, corner, pin, o, cond)),
                   -300e-12, SETTLE)


def removal_time(model, corner, pin, cond: Cond = FO4) -> float:
    """Smallest time the async pin must stay low after the CLK edge for the edge to be ignored."""
    return _bisect(lambda h: release(model, corner, pin, -h, cond) is None, -300e-12, 500e-12)


def min_high(model: FFModel, corner: spice.Corner, edge: str, cond: Cond = FO4) -> float:
    """Shortest CLK high time (50 % to 50 %) at which clk->Q has grown by at most 10 % and Q ends
    right: the SR latch's drivers act only while CLK is high (sb, rb precharge when it falls)."""
    nom = clkq(model, corner, edge, cond=cond)
    if nom is None:
        return float("nan")
    return _bisect(lambda w: (lambda d: d is not None and d <= GROWTH * nom)(clkq(model, corner, edge, cond=cond, high=w)),
                   40e-12, PERIOD / 2 - 50e-12)


def pin_caps(model: FFModel, corner: spice.Corner) -> dict[str, float]:
    """Input capacitance (F) of every input pin: charge from its source over a 0 -> VDD edge / VDD,
    CLK held low (the other pins at their inactive values)."""
    v = corner.vdd
    ins = [p for p in model.pins if p not in ("Q", "Q_N", "VDD", "VSS")]
    waves, meas, t = {}, [], 0.3e-9
    windows = {}
    for p in ins:
        base = p[:-2] if p.endswith("_N") else p
        if base in waves:
            continue
        init = INACTIVE.get(base, 0)
        waves[base] = ([(t, 1 - init), (t + 0.6e-9, init)], init)
        windows[base] = t
        t += 1.2e-9
    d = deck(model, corner, waves, t + 0.2e-9, [], f"pin capacitance of {model.name}")
    for p in ins:
        base = p[:-2] if p.endswith("_N") else p
        t1 = windows[base]
        meas.append(f".meas tran q_{p.lower()} integ i(V{p.lower()}) from={t1:.5g} to={t1 + 0.5e-9:.5g}")
    d = d.replace("\n.end\n", "\n" + "\n".join(meas) + "\n.end\n")
    r = _run(d, f"{model.name}-{corner.name}")
    out = {}
    for p in ins:
        q = r[f"q_{p.lower()}"]
        if q is None:
            raise RuntimeError(f"pin capacitance run failed for {model.name} ({r.run_dir})")
        out[p] = abs(q) / v
    return out
