"""4-bit scan register (mission step 5), schematic level: four sdff bits, scan chain
SI -> Q0 -> Q1 -> Q2 -> Q3, CLK and SE shared; the same bench with four sg13g2_sdfbbp_1.

    python -m demonstrators.scanreg [--jobs 2]    -> reports/scanreg.md

The pattern comes from tests/cases/scan_pattern.txt: its `shift` bits go in through SI with SE = 1
(SI changes at the falling CLK edge), each must come out of Q3 four rising edges later; then SE = 0
and the `parallel` word is loaded through D0..D3 in one edge and read on Q0..Q3. Every Q drives the
next bit's SI (ours: the Q/Q_N pair into SI/SI_N) and Q3 drives four sg13g2_inv_1. Sources are ideal
with 18.6 ps 20-80 % edges. The maximum shift frequency is the shortest period (50 % duty, bisection
to 1 ps) at which the whole pattern still comes out right.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import sys
from pathlib import Path

from characterisation import ffbench, ffvariants, pool, spice

REPO = spice.REPO
PATTERN = REPO / "tests/cases/scan_pattern.txt"
BITS = 4


def read_pattern(path: Path = PATTERN) -> tuple[list[int], list[int]]:
    shift, par = None, None
    for ln in path.read_text().splitlines():
        w = ln.split("#")[0].split()
        if not w:
            continue
        vals = [int(x) for x in w[1:]]
        if any(x not in (0, 1) for x in vals):
            raise ValueError(f"{path}: bits must be 0 or 1: {ln}")
        if w[0] == "shift":
            shift = vals
        elif w[0] == "parallel":
            par = vals
        else:
            raise ValueError(f"{path}: unknown key {w[0]}")
    if not shift or not par or len(par) != BITS:
        raise ValueError(f"{path}: needs `shift` bits and {BITS} `parallel` bits")
    return shift, par


def deck(model: ffbench.FFModel, corner: spice.Corner, period: float, shift: list[int], par: list[int],
         want_par: list[int] | None = None) -> tuple[str, list]:
    """Deck and expectations; want_par (default par) is what Q0..Q3 must read after the load (a
    different want_par plants a fault in the expectation, to prove the comparison can fail)."""
    v = corner.vdd
    t0 = 0.2e-9 + period   # first rising edge: SI's first bit is set half a period before it
    n_shift = len(shift) + BITS          # shift the pattern in and all of it out of Q3
    n = n_shift + 2                      # then one parallel load edge and one spare
    clk = ffbench.clock_edges(n, period, t0)
    # SI bit k is set at the falling edge before rising edge k
    si = [(t0 + k * period - period / 2 - ffbench.RAMP / 2, b) for k, b in enumerate(shift)]
    si += [(t0 + len(shift) * period - period / 2 - ffbench.RAMP / 2, 0)]
    se = [(t0 + n_shift * period - period / 2 - ffbench.RAMP / 2, 0)]
    dd = {i: [(t0 + n_shift * period - period / 2 - ffbench.RAMP / 2, par[i])] for i in range(BITS)}
    waves = {"CLK": (clk, 0), "SI": (si, 0), "SE": (se, 1)}
    srcs, nets_done = [], set()

    def src(net, edges, init):
        srcs.append(f"V{net} {net} 0 {ffbench._pwl(edges, v, init)}")

    src("clk", *waves["CLK"])
    src("si", *waves["SI"])
    src("si_n", [(t, 1 - b) for t, b in si], 1)
    src("se", *waves["SE"])
    src("se_n", [(t, 1 - b) for t, b in se], 0)
    for i in range(BITS):
        src(f"d{i}", dd[i], 0)
        src(f"d{i}_n", [(t, 1 - b) for t, b in dd[i]], 1)
    lines = [spice.header(corner, f"4-bit scan register of {model.name} at {period * 1e12:.0f} ps"), model.definition(),
             f'.include "{spice.STDCELL_SPICE}"\n' if model.include != spice.STDCELL_SPICE else "",
             f"Vdd vdd 0 {v:g}", f"Vload vload 0 {v:g}"] + srcs
    for i in range(BITS):
        prev, prev_n = ("si", "si_n") if i == 0 else (f"q{i - 1}", f"qn{i - 1}")
        m = {"D": f"d{i}", "D_N": f"d{i}_n", "SI": prev, "SI_N": prev_n, "SE": "se", "SE_N": "se_n", "CLK": "clk",
             "RESET_B": "vdd", "SET_B": "vdd", "Q": f"q{i}", "Q_N": f"qn{i}", "VDD": "vdd", "VSS": "0"}
        lines.append(f"Xb{i} " + " ".join(m[p] for p in model.pins) + f" {model.subckt}")
    for k in range(4):
        lines.append(f"Xld{k} ld{k} q3 vload 0 sg13g2_inv_1")
    expect = []
    for k in range(n_shift):   # after rising edge k, Q3 holds the bit shifted in at edge k - 3
        j = k - (BITS - 1)
        if 0 <= j < len(shift):
            expect.append((f"q{BITS - 1}", t0 + (k + 1) * period - period * 0.05, shift[j], f"shift edge {k}: Q3"))
    for i in range(BITS):
        expect.append((f"q{i}", t0 + (n_shift + 1) * period - period * 0.05, (want_par or par)[i], f"parallel load: Q{i}"))
    meas = [f".meas tran m{k} find v({net}) at={t:.5g}" for k, (net, t, _, _) in enumerate(expect)]
    lines.append(f".tran 2p {t0 + (n + 0.5) * period:.5g} 0 {min(10e-12, period / 20):.3g}")
    return "\n".join(lines + meas) + "\n.end\n", expect


def shift_ok(model, corner, period, shift, par, want_par=None) -> tuple[bool, list[str]]:
    d, expect = deck(model, corner, period, shift, par, want_par)
    return run_and_check(d, expect, corner, "scanreg", f"{model.name}-{corner.name}")


def run_and_check(d, expect, corner, kind, tag) -> tuple[bool, list[str]]:
    """Run a shift deck and compare every measured node with its expected logic value."""
    h = hashlib.sha1(d.encode()).hexdigest()[:12]
    r = spice.run(d, spice.run_dir_for(kind, f"{tag}-{h}"), "bench", reuse=True)
    if r.rc != 0:
        return False, [f"ngspice failed ({r.run_dir})"]
    bad = []
    for k, (net, t, want, what) in enumerate(expect):
        val = r[f"m{k}"]
        if val is None or (val > corner.vdd / 2) != bool(want):
            bad.append(f"{what} = {'?' if val is None else f'{val:.2f} V'}, want {want}")
    return not bad, bad


def fmax_task(task) -> dict:
    model, cname = task
    c = spice.CORNERS[cname]
    shift, par = read_pattern()
    ok2, bad = shift_ok(model, c, 2e-9, shift, par)
    if not ok2:
        return {"ok_2ns": False, "fails": bad, "fmax_hz": None, "tmin_s": None}
    lo, hi = 50e-12, 2e-9            # lo fails (assumed), hi passes
    while hi - lo > 1e-12:
        mid = (lo + hi) / 2
        if shift_ok(model, c, mid, shift, par)[0]:
            hi = mid
        else:
            lo = mid
    return {"ok_2ns": True, "fails": [], "tmin_s": hi, "fmax_hz": 1 / hi}


def models() -> list[ffbench.FFModel]:
    ours = ffbench.cdl_model(ffvariants.netlist(REPO / "cells/seq/sdff.cell", ffvariants.OUT / "lib"))
    return [ours, ffbench.kit_model("sg13g2_sdfbbp_1")]


NOTE = """
What limits our register: the sense amplifier evaluates, and the SR latch's drivers act, only while CLK is
high (sb / rb return to the precharged state when CLK falls), so with 50 % duty the CLK-high half must hold
the amplifier's evaluation and most of the Q / Q_N crossing; the clk->Q + setup sum is not the limit. sdff is
sized for that work (clocked tail 2.0 um, tree and cross-coupled nMOS 1.0 um; `reports/ffspeed.md` measures
where the time goes after extraction and which sizes win there). The Liberty says the same: sdff's CLK
min_pulse_width_high (views/lib/imslice_ff_*.lib) is about half of the shortest periods found here.
"""


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    ms = models()
    tasks = [(m, cn) for m in ms for cn in spice.CORNERS]
    res = pool.run_all(fmax_task, tasks, jobs=a.jobs, label="scanreg")
    data = {f"{m.name}/{cn}": r for (m, cn), r in zip(tasks, res)}
    (REPO / "reports/scanreg.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    shift, par = read_pattern()
    out = ["# 4-bit scan register (schematic, ngspice)\n\n",
           "Written by `python -m demonstrators.scanreg` (numbers: `reports/scanreg.json`); bench in the module's "
           "docstring. Pattern `tests/cases/scan_pattern.txt`: shift " + " ".join(map(str, shift)) + ", parallel "
           + " ".join(map(str, par)) + ". Schematic netlists; the laid-out register, extracted, beside the kit's routed register: `reports/scanreg_extracted.md`, `reports/scanreg_kit_extracted.md`.\n\n",
           "| register | corner | pattern at 2 ns (shift + parallel load) | shortest period (ps) | max shift frequency (GHz) |\n",
           "|---|---|---|---|---|\n"]
    for (m, cn), r in zip(tasks, res):
        tmin = "–" if r["tmin_s"] is None else f"{r['tmin_s'] * 1e12:.0f}"
        fmax = "–" if r["fmax_hz"] is None else f"{r['fmax_hz'] / 1e9:.2f}"
        status = "correct" if r["ok_2ns"] else "WRONG: " + "; ".join(r["fails"][:3])
        out.append(f"| 4 x {m.name} | {cn} | {status} | {tmin} | {fmax} |\n")
    out.append(NOTE)
    (REPO / "reports/scanreg.md").write_text("".join(out))
    print("".join(out))


if __name__ == "__main__":
    main()
