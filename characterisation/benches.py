"""Benches built on spice.run(): functional check, delay/power at fan-out 4, latch failure point,
and the kit static reference (sg13g2_nand2_1 + sg13g2_inv_1)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import spice
from .cells import DCVS, KIT_INV, KIT_NAND2, GateModel, comp, dcvs_schematic, vectors

SLEW = 30e-12          # ideal source edges (only the first stage sees them)
PERIOD = 4e-9          # input square wave: one rise and one fall of every output per 4 ns (250 MHz)
T0 = 0.5e-9            # first source edge; source rises at T0 + k PERIOD, falls half a period later
FUNC_WINDOW = 1.5e-9   # time each input vector is held in the functional check
SWING = 0.10           # full swing: within 10 % of the rails


# ---------------------------------------------------------------- functional check
@dataclass
class FuncRow:
    vector: dict
    want: bool
    q: float | None
    qb: float | None
    ok: bool


def sequence(spec) -> list[dict]:
    """Every input vector, each preceded by a vector of the opposite output, so that the latch's
    memory can never supply a right answer that the tree failed to force."""
    vecs = list(vectors(spec))
    seq = []
    for v in vecs:
        other = next(u for u in vecs if bool(spec.func(**u)) != bool(spec.func(**v)))
        seq += [other, v]
    return seq


def functional_deck(model: GateModel, corner: spice.Corner, load_ff: float = 2.0) -> tuple[str, list]:
    spec = model.spec
    vecs = sequence(spec)
    v = corner.vdd
    src = []
    for inp in spec.inputs:
        pts_t, pts_c = [], []
        for k, vec in enumerate(vecs):
            t0 = k * FUNC_WINDOW
            lvl = v * vec[inp]
            pts_t += [f"{t0 + SLEW:.4g} {lvl:g}", f"{t0 + FUNC_WINDOW:.4g} {lvl:g}"]
            pts_c += [f"{t0 + SLEW:.4g} {v - lvl:g}", f"{t0 + FUNC_WINDOW:.4g} {v - lvl:g}"]
        src.append(f"V{inp} {inp.lower()} 0 pwl(0 {v * vecs[0][inp]:g} " + " ".join(pts_t) + ")")
        src.append(f"V{inp}_N {inp.lower()}_n 0 pwl(0 {v - v * vecs[0][inp]:g} " + " ".join(pts_c) + ")")
    conn = {p: p.lower() for p in model.pins}
    conn.update(VDD="vdd", VSS="0", Q="q", QB="qb")
    meas = []
    for k in range(len(vecs)):
        t = (k + 1) * FUNC_WINDOW - 0.05e-9
        meas.append(f".meas tran q{k} find v(q) at={t:.4g}")
        meas.append(f".meas tran qb{k} find v(qb) at={t:.4g}")
    deck = (spice.header(corner, f"functional check of {model.subckt} ({model.note})")
            + model.definition()
            + f"Vdd vdd 0 {v:g}\n" + "\n".join(src) + "\n"
            + model.instance("dut", conn)
            + f"Cq q 0 {load_ff}f\nCqb qb 0 {load_ff}f\n"
            + f".tran 5p {len(vecs) * FUNC_WINDOW:.4g}\n" + "\n".join(meas) + "\n.end\n")
    return deck, vecs


def functional(model: GateModel, corner: spice.Corner, run_dir: Path) -> tuple[bool, list[FuncRow]]:
    """Every input vector (after one of the opposite output): Q = f and QB = not f, each within
    10 % of its rail. Every window is checked."""
    deck, vecs = functional_deck(model, corner)
    res = spice.run(deck, run_dir, "func")
    v = corner.vdd
    rows = []
    for k, vec in enumerate(vecs):
        want = bool(model.spec.func(**vec))
        q, qb = res[f"q{k}"], res[f"qb{k}"]
        ok = q is not None and qb is not None and (
            (q >= (1 - SWING) * v and qb <= SWING * v) if want else (q <= SWING * v and qb >= (1 - SWING) * v))
        rows.append(FuncRow(vec, want, q, qb, ok))
    return res.rc == 0 and len(rows) > 0 and all(r.ok for r in rows), rows


# ---------------------------------------------------------------- DCVS stage wiring
def dcvs_conn(model: GateModel, a: str, a_n: str, q: str, qb: str, vdd: str = "vdd") -> dict:
    """Connect a DCVS model as a one-input stage: A/A_N switch, the other inputs hold the
    sensitising values of its spec (true pin to vdd or 0, complement the other)."""
    conn = {"A": a, "A_N": a_n, "Q": q, "QB": qb, "VDD": vdd, "VSS": "0"}
    for inp, val in model.spec.sensitise.items():
        conn[inp] = "vdd" if val else "0"
        conn[comp(inp)] = "0" if val else "vdd"
    return conn


def _delay_meas(name, trig, trig_dir, targ, targ_dir, v, td=None):
    """Delay from the first trig edge after the source edge of the second period to the first
    targ edge after that same source edge (right while the whole chain lags under a period)."""
    if td is None:
        td = T0 + PERIOD + (0 if trig_dir == "rise" else PERIOD / 2)
    return (f".meas tran {name} trig v({trig}) val={v / 2:g} {trig_dir}=1 td={td:.4g} "
            f"targ v({targ}) val={v / 2:g} {targ_dir}=1 td={td:.4g}")


def _meas_common(v):
    t1 = T0 + PERIOD
    return [f".meas tran iavg avg i(vdut) from={t1:.4g} to={t1 + PERIOD:.4g}",
            f".meas tran vmin min v(y) from={t1:.4g} to={t1 + PERIOD:.4g}",
            f".meas tran vmax max v(y) from={t1:.4g} to={t1 + PERIOD:.4g}"]


TSTOP = T0 + 2 * PERIOD + 0.2e-9


@dataclass
class Timing:
    q_rise: float | None
    q_fall: float | None
    qb_rise: float | None
    qb_fall: float | None
    power: float | None      # W, DUT supply, at the PERIOD square wave
    vmin: float | None
    vmax: float | None
    ok: bool

    @property
    def avg(self) -> float | None:
        d = [self.q_rise, self.q_fall, self.qb_rise, self.qb_fall]
        return None if any(x is None for x in d) else sum(d) / 4


def _timing_from(res: spice.Result, corner: spice.Corner, inverting: bool) -> Timing:
    v = corner.vdd
    vals = {k: res[k] for k in ("d_in_r", "d_in_f", "d_inb_r", "d_inb_f")}
    # map input edges onto output edges
    if inverting:   # x rise -> q fall, x fall -> q rise
        q_fall, q_rise = vals["d_in_r"], vals["d_in_f"]
        qb_rise, qb_fall = vals["d_inb_r"], vals["d_inb_f"]
    else:
        q_rise, q_fall = vals["d_in_r"], vals["d_in_f"]
        qb_fall, qb_rise = vals["d_inb_r"], vals["d_inb_f"]
    p = res["iavg"]
    power = None if p is None else -p * v
    vmin, vmax = res["vmin"], res["vmax"]
    ds = [q_rise, q_fall, qb_rise, qb_fall]
    ok = (res.rc == 0 and all(d is not None and 0 < d < PERIOD / 2 for d in ds)
          and vmin is not None and vmax is not None
          and vmin <= SWING * v and vmax >= (1 - SWING) * v)
    return Timing(q_rise, q_fall, qb_rise, qb_fall, power, vmin, vmax, ok)


def dcvs_fo4_deck(model: GateModel, corner: spice.Corner, driver: GateModel | None = None,
                  load: GateModel | None = None, n_loads: int = 4) -> str:
    """ideal source -> stage s0 -> stage s1 (fan-out 4: DUT + 3 dummies) -> DUT -> 4 loads of the
    DUT's kind. The DUT has its own supply (vdut) for the power measurement."""
    v = corner.vdd
    drv = driver or model
    load = load or model
    defs, seen = "", set()
    for m in (model, drv, load):
        if m.subckt not in seen:
            seen.add(m.subckt)
            defs += m.definition()
    lines = [f"Vdd vdd 0 {v:g}", f"Vdut vdut 0 {v:g}",
             f"Vin in 0 pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {PERIOD / 2 - SLEW:.4g} {PERIOD:.4g})",
             f"Vinb inb 0 pulse({v:g} 0 {T0:g} {SLEW:g} {SLEW:g} {PERIOD / 2 - SLEW:.4g} {PERIOD:.4g})"]
    body = drv.instance("s0", dcvs_conn(drv, "in", "inb", "m", "mb"))
    body += drv.instance("s1", dcvs_conn(drv, "m", "mb", "x", "xb"))
    for k in range(3):
        body += model.instance(f"d{k}", dcvs_conn(model, "x", "xb", f"dq{k}", f"dqb{k}"))
    body += model.instance("dut", dcvs_conn(model, "x", "xb", "y", "yb", vdd="vdut"))
    for k in range(n_loads):
        body += load.instance(f"l{k}", dcvs_conn(load, "y", "yb", f"lq{k}", f"lqb{k}"))
    inv = model.spec.inverting
    qd = ("fall", "rise") if inv else ("rise", "fall")
    meas = [_delay_meas("d_in_r", "x", "rise", "y", qd[0], v),
            _delay_meas("d_in_f", "x", "fall", "y", qd[1], v),
            _delay_meas("d_inb_r", "x", "rise", "yb", qd[1], v),
            _delay_meas("d_inb_f", "x", "fall", "yb", qd[0], v),
            ] + _meas_common(v)
    return (spice.header(corner, f"FO4 bench of {model.subckt} ({model.note})") + defs
            + "\n".join(lines) + "\n" + body
            + f".tran 5p {TSTOP:.4g}\n" + "\n".join(meas) + "\n.end\n")


def dcvs_fo4(model: GateModel, corner: spice.Corner, run_dir: Path, **kw) -> Timing:
    res = spice.run(dcvs_fo4_deck(model, corner, **kw), run_dir, "fo4")
    return _timing_from(res, corner, model.spec.inverting)


def failure_ratio(cell: str, wn: float, corner: spice.Corner, run_dir: Path,
                  lo: float = 0.5, hi: float = 64.0, steps: int = 9) -> tuple[float, float]:
    """Bisect the latch width Wp = r * Wn for the largest r at which the tree still flips the
    latch to full swing over every input vector. Returns (last passing r, first failing r);
    (hi, inf) when even hi passes."""
    def passes(r):
        ok, _ = functional(dcvs_schematic(cell, wn, round(r * wn, 4)), corner, run_dir / f"r{r:.4g}")
        return ok
    if passes(hi):
        return hi, float("inf")
    if not passes(lo):
        return 0.0, lo
    for _ in range(steps):
        mid = (lo * hi) ** 0.5
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return lo, hi


# ---------------------------------------------------------------- kit static reference
def kit_fo4_deck(corner: spice.Corner) -> str:
    """Static equivalent of a DCVS nand2 giving both polarities: sg13g2_nand2_1 (Y = not A when B
    is high) + sg13g2_inv_1 (YB = A). Each output drives 4 sg13g2_nand2_1 A inputs; driven by two
    such stages (the second at fan-out 4) from an ideal source."""
    v = corner.vdd
    lines = [f"Vdd vdd 0 {v:g}", f"Vdut vdut 0 {v:g}",
             f"Vin in 0 pulse(0 {v:g} {T0:g} {SLEW:g} {SLEW:g} {PERIOD / 2 - SLEW:.4g} {PERIOD:.4g})"]

    def stage(name, a, y, yb, vdd="vdd"):
        return (KIT_NAND2.instance(f"{name}n", {"Y": y, "A": a, "B": "vdd", "VDD": vdd, "VSS": "0"})
                + KIT_INV.instance(f"{name}i", {"Y": yb, "A": y, "VDD": vdd, "VSS": "0"}))
    body = stage("s0", "in", "m0", "m")      # m = in
    body += stage("s1", "m", "xb", "x")     # x = in
    for k in range(3):
        body += KIT_NAND2.instance(f"d{k}", {"Y": f"dq{k}", "A": "x", "B": "vdd", "VDD": "vdd", "VSS": "0"})
    body += stage("dut", "x", "y", "yb", vdd="vdut")
    for k in range(4):
        body += KIT_NAND2.instance(f"l{k}", {"Y": f"lq{k}", "A": "y", "B": "vdd", "VDD": "vdd", "VSS": "0"})
        body += KIT_NAND2.instance(f"lb{k}", {"Y": f"lbq{k}", "A": "yb", "B": "vdd", "VDD": "vdd", "VSS": "0"})
    meas = [_delay_meas("d_in_r", "x", "rise", "y", "fall", v),
            _delay_meas("d_in_f", "x", "fall", "y", "rise", v),
            _delay_meas("d_inb_r", "x", "rise", "yb", "rise", v),
            _delay_meas("d_inb_f", "x", "fall", "yb", "fall", v),
            ] + _meas_common(v)
    return (spice.header(corner, "kit static nand2_1 + inv_1 at fan-out 4") + KIT_NAND2.definition()
            + "\n".join(lines) + "\n" + body
            + f".tran 5p {TSTOP:.4g}\n" + "\n".join(meas) + "\n.end\n")


def kit_fo4(corner: spice.Corner, run_dir: Path) -> Timing:
    res = spice.run(kit_fo4_deck(corner), run_dir, "kit_fo4")
    return _timing_from(res, corner, inverting=True)


__all__ = ["functional", "dcvs_fo4", "failure_ratio", "kit_fo4", "Timing", "FuncRow", "DCVS"]
