"""Device sizing sweep of static DCVS gates (schematic level).

For dcvs_nand2, dcvs_xor2, dcvs_maj3: latch pMOS width Wp against tree nMOS width Wn, each gate
at fan-out 4 of its own kind, driven by two stages of its own kind (realistic differential edges),
at corners typ and slow. Also the latch failure ratio (largest Wp/Wn at which the tree still flips
the latch to full swing on every input vector), the chosen x1/x2 sizes, and the kit's
sg13g2_nand2_1 + sg13g2_inv_1 at the same fan-out.

    python -m characterisation.sizing [--jobs N] [--report-only]

Results: build/char/sizing/results.json; report reports/sizing.md, plot reports/sizing_delay.png.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from . import benches, spice
from .cells import DCVS, DCVS_SHARED, WN_FINGER_MAX, WP_FINGER_MAX, dcvs_schematic, fingers
from .pool import jobs_default, run_all

WN = [0.3, 0.5, 0.74, 1.0, 1.5, 2.0, 3.0]
WP = [0.15, 0.22, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0]
FAIL_WN = [0.74]
RATIO_MAX = 2.0   # sweep points with Wp/Wn above this are not run: the bisection finds the failure lower
# maj3 (3-high stack, 9 gates of 8 devices per bench) is the slowest to simulate: a coarser grid
GRID = {"dcvs_maj3": ([0.5, 0.74, 1.0, 1.5, 2.0], 1.5)}
CELLS = list(DCVS)
OUT = spice.BUILD / "char" / "sizing"
REPORT = spice.REPO / "reports" / "sizing.md"
PLOT = spice.REPO / "reports" / "sizing_delay.png"
SIZES_JSON = Path(__file__).with_name("dcvs_sizes.json")


def _t2d(t: benches.Timing) -> dict:
    return dict(q_rise=t.q_rise, q_fall=t.q_fall, qb_rise=t.qb_rise, qb_fall=t.qb_fall,
                avg=t.avg, power=t.power, vmin=t.vmin, vmax=t.vmax, ok=t.ok)


def task_fo4(t):
    cell, corner, wn, wp = t
    m = dcvs_schematic(cell, wn, wp)
    r = benches.dcvs_fo4(m, spice.CORNERS[corner], OUT / corner / cell / f"wn{wn:g}_wp{wp:g}")
    return dict(kind="fo4", cell=cell, corner=corner, wn=wn, wp=wp, **_t2d(r))


def task_fail(t):
    cell, corner, wn = t
    lo, hi = benches.failure_ratio(cell, wn, spice.ALL_CORNERS[corner], OUT / corner / cell / f"fail_wn{wn:g}", steps=6)
    return dict(kind="fail", cell=cell, corner=corner, wn=wn, pass_ratio=lo,
                fail_ratio=None if math.isinf(hi) else hi)


def task_kit(corner):
    r = benches.kit_fo4(spice.CORNERS[corner], OUT / corner / "kit")
    return dict(kind="kit", corner=corner, **_t2d(r))


def task_chosen(t):
    """A chosen size at fan-out 4 of itself, and (x2 only) driving 8 x1 inputs."""
    cell, corner, size, wn, wp, load = t
    m = dcvs_schematic(cell, wn, wp, tag=f"_{size}")
    kw = {}
    if load is not None:
        kw = dict(load=dcvs_schematic(cell, *load, tag="_x1"), n_loads=8)
    r = benches.dcvs_fo4(m, spice.CORNERS[corner], OUT / corner / cell / f"chosen_{size}_{'x1load8' if load else 'fo4'}", **kw)
    return dict(kind="chosen", cell=cell, corner=corner, size=size, wn=wn, wp=wp,
                load="8 x1 inputs" if load else "4 own inputs (FO4)", **_t2d(r))


SHARED_POINTS = [(0.5, 0.3), (0.74, 0.3), (0.74, 0.4), (0.74, 0.5), (1.5, 0.8)]


def task_shared(t):
    """The synthesiser's shared nand2 tree (B at the bottom shared by both outputs), as the layout
    cells use it: FO4 at a few sizes, to check that the chosen sizes hold for it too."""
    cell, corner, wn, wp = t
    r = benches.dcvs_fo4(dcvs_schematic(cell, wn, wp), spice.CORNERS[corner],
                         OUT / corner / cell / f"wn{wn:g}_wp{wp:g}")
    return dict(kind="shared", cell=cell, corner=corner, wn=wn, wp=wp, **_t2d(r))


def load_sizes() -> dict:
    return json.loads(SIZES_JSON.read_text())


def grid():
    out = []
    for c in CELLS:
        wns, rmax = GRID.get(c, (WN, RATIO_MAX))
        out += [(c, k, wn, wp) for k in spice.CORNERS for wn in wns for wp in WP if wp / wn <= rmax + 1e-9]
    return out


def sweep(jobs: int, phase: str = "all") -> list[dict]:
    tasks = grid()
    t0 = time.time()
    if phase == "sweep":
        return run_all(task_fo4, tasks, jobs, "Wp x Wn sweep")
    if phase == "extra":
        tasks = []
    sizes = load_sizes()["cells"]
    chosen = []
    for c in CELLS:
        for k in spice.CORNERS:
            x1 = (sizes[c]["x1"]["wn"], sizes[c]["x1"]["wp"])
            for s in ("x1", "x2"):
                wn, wp = sizes[c][s]["wn"], sizes[c][s]["wp"]
                chosen.append((c, k, s, wn, wp, None))
                if s == "x2":
                    chosen.append((c, k, s, wn, wp, x1))
    res = run_all(task_kit, list(spice.CORNERS), jobs, "kit")
    res += run_all(task_chosen, chosen, jobs, "chosen sizes")
    res += run_all(task_fail, [(c, k, wn) for c in CELLS + list(DCVS_SHARED)
                               for k in spice.ALL_CORNERS for wn in FAIL_WN], jobs, "failure ratio")
    res += run_all(task_shared, [(c, k, wn, wp) for c in DCVS_SHARED for k in spice.CORNERS
                                 for wn, wp in SHARED_POINTS], jobs, "shared tree")
    if tasks:
        res += run_all(task_fo4, tasks, jobs, "Wp x Wn sweep")
    print(f"[sizing] {len(res)} results in {time.time() - t0:.0f} s", file=sys.stderr)
    return res


# ---------------------------------------------------------------- report
def ps(x):
    return "fail" if x is None else f"{x * 1e12:.0f}"


def uw(x):
    return "-" if x is None else f"{x * 1e6:.1f}"


def plot(res: list[dict]):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    nk = len(spice.CORNERS)   # one row per corner (typ, slow, fast)
    fig, axes = plt.subplots(nk, 3, figsize=(11, 3 * nk), sharex=True, squeeze=False)
    for j, c in enumerate(CELLS):
        for i, k in enumerate(spice.CORNERS):
            ax = axes[i][j]
            for iw, wn in enumerate(WN):
                pts = sorted((r["wp"] / wn, r["avg"] * 1e12) for r in res
                             if r["kind"] == "fo4" and r["cell"] == c and r["corner"] == k
                             and r["wn"] == wn and r["ok"])
                if pts:
                    ax.plot(*zip(*pts), marker=".", color=f"C{iw}", label=f"Wn={wn:g}")
            ax.set_xscale("log")
            ax.set_title(f"{c} {k}", fontsize=9)
            ax.grid(True, which="both", alpha=.3)
            if j == 0:
                ax.set_ylabel("avg delay at FO4 (ps)")
            if i == nk - 1:
                ax.set_xlabel("Wp / Wn")
    axes[0][0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PLOT, dpi=70)


def report(res: list[dict]):
    sizes = load_sizes()
    L = ["# DCVS device sizing (schematic level, ngspice)", "",
         "Written by `python -m characterisation.sizing` (`make char`); raw results in "
         "`build/char/sizing/results.json`. Schematic netlists only: no wiring or diffusion-sharing "
         "parasitics (the model computes S/D areas from W and ng), so absolute delays will grow "
         "after extraction.", "",
         "## Method", "",
         "- Gate under test (DUT): every tree nMOS at Wn, both latch pMOS at Wp, L = 0.13 um, "
         "sg13_lv devices. Trees: nand2 series A-B on Q and parallel A_N, B_N on QB; xor2 6 devices "
         "in 2 levels; maj3 the thesis's shared 8-device carry tree in 3 levels, switching input A "
         "on top.",
         "- Stimulus: ideal complementary 30 ps edges -> stage s0 -> stage s1 -> DUT -> 4 loads. "
         "s0, s1 and the loads are copies of the DUT (same kind, same size); s1 also drives 3 "
         "dummies, so the DUT sees the edges of a gate at fan-out 4. The other inputs hold the "
         "values that make the gate a buffer or inverter of A (nand2: B=1; xor2: B=0; maj3: B=1, C=0).",
         f"- Delays are measured at VDD/2 from the DUT's true input A to Q and to QB, for both "
         f"input edges, in the second period of a {1 / benches.PERIOD / 1e6:.0f} MHz square wave. "
         "'Q rise'/'Q fall' are referred to input A (so each contains the driver's edge asymmetry); "
         "'avg' is the mean of the four, which equals the per-stage delay of a chain of these gates.",
         "- Power: mean current of the DUT's own supply over one period times VDD, at "
         f"{1 / benches.PERIOD / 1e6:.0f} MHz (one rise and one fall per period); it includes "
         "charging the 4 loads and the latch's fight current.",
         "- A point fails when an edge is missing, later than half a period, or the output does not "
         "reach within 10 % of both rails.",
         "- Failure ratio: for fixed Wn, the largest Wp/Wn at which the tree still flips the latch "
         "to full swing on every input vector (ideal inputs, 1.5 ns per vector), bisected between "
         "0.5 and 64.",
         f"- Corners: " + ", ".join(f"{c.name} = {c.lib} {c.temp:g} C {c.vdd:g} V" for c in spice.CORNERS.values())
         + "; the failure ratio also at " + ", ".join(f"{c.name} = {c.lib} {c.temp:g} C {c.vdd:g} V"
                                                     for c in spice.FIGHT_CORNERS.values())
         + " (slow nMOS tree against fast pMOS latch: the worst case for the fight).",
         ""]
    # chosen
    L += ["## Chosen sizes", "",
          f"Per-finger limits from the slice template: nMOS Activ {WN_FINGER_MAX} um "
          f"(y 0.30 to {tech_n()}), pMOS Activ {WP_FINGER_MAX} um (y {tech_p()} to 4.80).", "",
          f"Rule: {sizes.get('rule', '')}", "",
          "| cell | size | Wn (um) x ng | Wp (um) x ng | Wp/Wn | failure ratio typ / slow / sf | reason |",
          "|---|---|---|---|---|---|---|"]
    for c in CELLS:
        fr = []
        for k in spice.ALL_CORNERS:
            f = next((r for r in res if r["kind"] == "fail" and r["cell"] == c and r["corner"] == k), None)
            fr.append("-" if f is None else f"{f['pass_ratio']:.2f}")
        for s in ("x1", "x2"):
            e = sizes["cells"][c][s]
            L.append(f"| {c} | {s} | {e['wn']:g} x {fingers(e['wn'], WN_FINGER_MAX)} | "
                     f"{e['wp']:g} x {fingers(e['wp'], WP_FINGER_MAX)} | {e['wp'] / e['wn']:.2f} | "
                     f"{' / '.join(fr)} | {e['reason']} |")
    L += ["", "Chosen sizes measured (Q rise / Q fall / avg in ps, power in uW at "
          f"{1 / benches.PERIOD / 1e6:.0f} MHz):", "",
          "| cell | size | load | corner | Q rise | Q fall | QB rise | QB fall | avg | power | ok |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        if r["kind"] == "chosen":
            L.append(f"| {r['cell']} | {r['size']} | {r['load']} | {r['corner']} | {ps(r['q_rise'])} | "
                     f"{ps(r['q_fall'])} | {ps(r['qb_rise'])} | {ps(r['qb_fall'])} | {ps(r['avg'])} | "
                     f"{uw(r['power'])} | {'yes' if r['ok'] else 'NO'} |")
    # kit comparison
    L += ["", "## Against the kit: sg13g2_nand2_1 + sg13g2_inv_1 (both polarities)", "",
          "Static pair: Y = NAND from sg13g2_nand2_1 (B tied high), YB = AND from sg13g2_inv_1 on Y. "
          "Each of Y and YB drives 4 sg13g2_nand2_1 A inputs (Y also drives the inverter); driven by "
          "two such pairs, the second at fan-out 4. DCVS: dcvs_nand2 x1 at FO4 of its own kind "
          "(4 DCVS inputs on each of Q and QB). Same method, same supply split.", "",
          "| corner | style | NAND out rise | NAND out fall | AND out rise | AND out fall | avg | power (uW) | ratio avg DCVS/kit | ratio power DCVS/kit |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for k in spice.CORNERS:
        kit = next(r for r in res if r["kind"] == "kit" and r["corner"] == k)
        d = next(r for r in res if r["kind"] == "chosen" and r["cell"] == "dcvs_nand2"
                 and r["size"] == "x1" and r["corner"] == k)
        L.append(f"| {k} | kit nand2_1+inv_1 | {ps(kit['q_rise'])} | {ps(kit['q_fall'])} | {ps(kit['qb_rise'])} | "
                 f"{ps(kit['qb_fall'])} | {ps(kit['avg'])} | {uw(kit['power'])} | 1 | 1 |")
        ra = "-" if not (d["avg"] and kit["avg"]) else f"{d['avg'] / kit['avg']:.2f}"
        rp = "-" if not (d["power"] and kit["power"]) else f"{d['power'] / kit['power']:.2f}"
        L.append(f"| {k} | dcvs_nand2 x1 | {ps(d['q_rise'])} | {ps(d['q_fall'])} | {ps(d['qb_rise'])} | "
                 f"{ps(d['qb_fall'])} | {ps(d['avg'])} | {uw(d['power'])} | {ra} | {rp} |")
    # failure
    L += ["", "## Latch failure point (largest Wp/Wn that still flips to full swing)", "",
          "| cell | corner | Wn (um) | passes at Wp/Wn | fails at Wp/Wn |", "|---|---|---|---|---|"]
    for r in res:
        if r["kind"] == "fail":
            L.append(f"| {r['cell']} | {r['corner']} | {r['wn']:g} | {r['pass_ratio']:.2f} | "
                     f"{'none up to 64' if r['fail_ratio'] is None else format(r['fail_ratio'], '.2f')} |")
    sh = [r for r in res if r["kind"] == "shared"]
    if sh:
        L += ["", "## The synthesiser's shared nand2 tree", "",
              "The layout cells use the synthesised nand2 tree: B at the bottom shared by both "
              "outputs, A over it to Q and A_N over it to QB, B_N alone to QB (4 devices; QB also "
              "sees a 2-high stack). Same bench; its failure ratio is in the table above "
              "(dcvs_nand2_shared).", "",
              "| Wn | Wp | typ avg (ps) | slow avg (ps) | typ power (uW) | ok |", "|---|---|---|---|---|---|"]
        for wn, wp in SHARED_POINTS:
            t = next(r for r in sh if r["corner"] == "typ" and r["wn"] == wn and r["wp"] == wp)
            sl = next(r for r in sh if r["corner"] == "slow" and r["wn"] == wn and r["wp"] == wp)
            L.append(f"| {wn:g} | {wp:g} | {ps(t['avg'])} | {ps(sl['avg'])} | {uw(t['power'])} | "
                     f"{'yes' if t['ok'] and sl['ok'] else 'NO'} |")
    # sweep tables
    L += ["", "## Sweep: average delay at FO4 (ps); rows Wn, columns Wp (um)", "",
          "![avg delay against Wp/Wn](sizing_delay.png)", ""]
    for c in CELLS:
        for k in spice.CORNERS:
            L += [f"### {c}, {k}: avg delay (ps) / power (uW)", "",
                  "| Wn \\ Wp | " + " | ".join(f"{w:g}" for w in WP) + " |",
                  "|---|" + "---|" * len(WP)]
            for wn in WN:
                row = []
                for wp in WP:
                    r = next((r for r in res if r["kind"] == "fo4" and r["cell"] == c and r["corner"] == k
                              and r["wn"] == wn and r["wp"] == wp), None)
                    row.append("n/r" if r is None else f"{ps(r['avg'])}/{uw(r['power'])}" if r["ok"] else "fail")
                L.append(f"| {wn:g} | " + " | ".join(row) + " |")
            L.append("")
    L += ["### Q rise / Q fall (ps) at typ", ""]
    for c in CELLS:
        L += [f"{c}:", "", "| Wn \\ Wp | " + " | ".join(f"{w:g}" for w in WP) + " |",
              "|---|" + "---|" * len(WP)]
        for wn in WN:
            row = []
            for wp in WP:
                r = next((r for r in res if r["kind"] == "fo4" and r["cell"] == c and r["corner"] == "typ"
                          and r["wn"] == wn and r["wp"] == wp), None)
                row.append("n/r" if r is None else f"{ps(r['q_rise'])}/{ps(r['q_fall'])}" if r["ok"] else "fail")
            L.append(f"| {wn:g} | " + " | ".join(row) + " |")
        L.append("")
    REPORT.write_text("\n".join(L) + "\n")
    plot(res)


def tech_n():
    from .cells import NMOS_ACTIV_Y
    return NMOS_ACTIV_Y[1]


def tech_p():
    from .cells import PMOS_ACTIV_Y
    return PMOS_ACTIV_Y[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--jobs", type=int, default=jobs_default())
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from results.json")
    ap.add_argument("--phase", choices=["all", "sweep", "extra"], default="all",
                    help="sweep: only the Wp x Wn grid; extra: all but the grid (no report)")
    a = ap.parse_args(argv)
    os.environ["CHAR_REUSE"] = "1"   # runs whose deck is unchanged are parsed, not re-run
    OUT.mkdir(parents=True, exist_ok=True)
    rj = OUT / ("results.json" if a.phase == "all" else f"results_{a.phase}.json")
    if a.report_only:
        if not rj.is_file():   # a fresh build has no sweep yet: say what makes it
            print(f"error: {rj.relative_to(spice.REPO)} does not exist: run `make sizing` "
                  f"(python -m characterisation.sizing, 529 ngspice runs, 18 min on 2 shared cores) first", file=sys.stderr)
            return 2
        res = json.loads(rj.read_text())
    else:
        res = sweep(a.jobs, a.phase)
        rj.write_text(json.dumps(res, indent=1))
        if a.phase != "all":
            print(f"[sizing] phase {a.phase}: {len(res)} results in {rj}")
            return
    report(res)
    print(f"[sizing] wrote {REPORT.relative_to(spice.REPO)} and {PLOT.relative_to(spice.REPO)}")


if __name__ == "__main__":
    sys.exit(main())
