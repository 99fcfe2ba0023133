"""The DSL datasheet (mission: DSL cells get a datasheet instead of Liberty): every DSL logic cell
that the layout engine makes, from its Magic-extracted netlist, at typ, slow and fast, against Vref
from VDD/2 to VDD in 0.05 V steps:

- DC: V(Y), V(Y_N) at every input vector: the differential swing (worst vector) and both levels;
  the gate's static supply current.
- one slow edge each way on every input (30 ns per state): delay between the differential zero
  crossings of the input pair and the output pair, supply current 5 ns and 25 ns after the edge
  (the cascode-charged nodes creep up for many ns: the DC value alone flatters DSL), and the
  differential swing at the end of each state (the slow-rate swing);
- maximum toggle rate of input A (others sensitised): the highest square-wave frequency at which
  the swing in the last of 4 cycles stays >= 80 % of the slow-rate swing.

A point works when every vector is right with a swing >= MIN_SWING at DC and at the end of both
slow states, and every delay exists. Writes reports/dsl_datasheet.{md,json} and one PNG per cell.

    python -m characterisation.dsl_datasheet [--jobs 2] [--cells dsl_nand2_x1 ...] [--corners typ ...]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import dsl_bench as db  # noqa: E402
from characterisation import spice  # noqa: E402
from characterisation.pool import run_all  # noqa: E402

CELLS_DIR = ROOT / "build/cells"
NET_DIR = ROOT / "build/extraction/magic_C"
OUT = spice.BUILD / "char" / "dsl"
REPORTS = ROOT / "reports"
JSON = REPORTS / "dsl_datasheet.json"
MD = REPORTS / "dsl_datasheet.md"
STEP = 0.05
SUPPORT = ("cmos2diff", "dsl_load")


def vref_grid(vdd: float) -> list[float]:
    """VDD/2 to VDD in STEP steps (VDD itself the last point)."""
    out, k = [], 0
    while vdd / 2 + k * STEP < vdd - 1e-9:
        out.append(round(vdd / 2 + k * STEP, 3))
        k += 1
    return out + [round(vdd, 3)]


def dsl_cells(cells_dir: Path = CELLS_DIR) -> list[str]:
    """Every DSL logic cell the layout engine made (dsl_<fn>_x<drive>.gds in build/cells)."""
    return sorted(p.stem for p in Path(cells_dir).glob("dsl_*_x*.gds") if not p.stem.endswith("_tt"))


def extract_all(cells: list[str], cells_dir: Path = CELLS_DIR, net_dir: Path = NET_DIR) -> dict[str, Path]:
    """Magic C extraction of each cell (extraction/pex.py), checked device by device against its CDL."""
    from extraction import pex
    out = {}
    for c in [*cells, *SUPPORT]:
        p = pex.extract(Path(cells_dir) / f"{c}.gds", c, "magic", "C", out=Path(net_dir) / f"{c}.spice")
        ok, why = pex.check_devices(p, Path(cells_dir) / f"{c}.cdl", c)
        if not ok:
            raise SystemExit(f"[datasheet] {c}: extracted devices differ from the CDL: {why}")
        out[c] = p
    return out


def load_cells(gate: str, net_dir: Path = NET_DIR) -> dict[str, db.Subckt]:
    return {c: db.subckt_from(Path(net_dir) / f"{c}.spice", c) for c in (gate, *SUPPORT)}


def measure_point(gate: str, corner_name: str, vref: float, net_dir: Path = NET_DIR,
                  run_dir: Path | None = None, with_load: bool = True, toggle: bool = True) -> dict:
    """Every datasheet number of one cell at one corner and Vref (see module doc)."""
    c = spice.DSL_CORNERS[corner_name]
    cells = load_cells(gate, net_dir)
    inputs, truth = db.function_of(gate)
    d = Path(run_dir) if run_dir else OUT / gate / corner_name / f"v{vref:.3f}"
    dc = db.dc_levels(cells, gate, inputs, truth, c, vref, d / "dc", with_load)
    edges = [db.slow_edges(cells, gate, inputs, truth, x, c, vref, d / f"edges_{x}", with_load) for x in inputs]
    row = dict(cell=gate, corner=corner_name, vdd=c.vdd, vref=vref, with_load=with_load, inputs=inputs)
    sw = [r["swing"] for r in dc]
    row["dc_swing"] = None if None in sw else min(sw)
    highs = [r["y"] if r["want"] else r["y_n"] for r in dc]
    lows = [r["y_n"] if r["want"] else r["y"] for r in dc]
    row["v_high"] = None if None in highs else min(highs)     # worst (lowest) high level
    row["v_low"] = None if None in lows else max(lows)        # worst (highest) low level
    cur = [r["i"] for r in dc]
    row["i_dc"] = None if None in cur else max(cur)
    row["edges"] = edges
    for k in ("td_r", "td_f"):
        v = [e[k] for e in edges]
        row[k] = None if None in v else max(v)
    for a in db.AFTER:
        tag = f"{a * 1e9:.0f}"
        v = [e[f"{s}_{tag}"] for e in edges for s in ("ir", "if")]
        row[f"i_{tag}ns"] = None if None in v else max(v)
    sl = [e[k] for e in edges for k in ("swing_r", "swing_f")]
    row["slow_swing"] = None if None in sl else min(sl)
    row["problems"] = problems(row)
    row["f_max"], row["toggle_tries"] = None, []
    if toggle and not row["problems"]:
        ea = edges[0]
        f, tried = db.max_toggle(cells, gate, inputs, truth, inputs[0], c, vref,
                                 min(ea["swing_r"], ea["swing_f"]), d / "toggle", with_load)
        row["f_max"], row["toggle_tries"] = f, [[p, s] for p, s in tried]
        if f is None:
            row["problems"].append(f"swing below {db.RATE_FRACTION:.0%} of its slow-rate value even at "
                                   f"{1e-6 / db.P_SLOW:.0f} MHz")
    row["works"] = not row["problems"]
    return row


def problems(row: dict) -> list[str]:
    """Why a point does not work (empty: it works). Each reason names its check."""
    bad = []
    if row["dc_swing"] is None:
        bad.append("DC: no operating point")
    elif row["dc_swing"] < db.MIN_SWING:
        bad.append(f"DC swing {row['dc_swing']:.3f} V < {db.MIN_SWING} V (or wrong logic value)")
    if row["slow_swing"] is None:
        bad.append("transient: no swing measured")
    elif row["slow_swing"] < db.MIN_SWING:
        bad.append(f"transient swing {row['slow_swing']:.3f} V < {db.MIN_SWING} V after {db.HOLD * 1e9:.0f} ns")
    if row["td_r"] is None or row["td_f"] is None:
        bad.append("delay: the output pair does not cross")
    return bad


def _task(t):
    gate, corner, vref, net_dir = t
    return measure_point(gate, corner, vref, Path(net_dir))


def window(rows: list[dict]) -> dict:
    """Lowest and highest working Vref of one cell at one corner, and where it stops working."""
    ok = [r["vref"] for r in rows if r["works"]]
    if not ok:
        return dict(lo=None, hi=None, fails_below=None, fastest=None, gaps=[])
    lo, hi = min(ok), max(ok)
    below = [r["vref"] for r in rows if r["vref"] < lo]
    gaps = [r["vref"] for r in rows if lo < r["vref"] < hi and not r["works"]]
    best = min((r for r in rows if r["works"]), key=lambda r: max(r["td_r"], r["td_f"]))
    return dict(lo=lo, hi=hi, fails_below=max(below) if below else None, fastest=best["vref"], gaps=gaps)


# ---------------------------------------------------------------------------------------------
# report

def _f(x, scale=1.0, fmt=".3f", none="-"):
    return none if x is None else format(x * scale, fmt)


def plot(cell: str, rows: list[dict], path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(2, 2, figsize=(11, 7.5))
    colours = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    for corner in spice.DSL_CORNERS:
        rs = [r for r in rows if r["corner"] == corner]
        if not rs:
            continue
        col = colours.get(corner, "k")
        x = [r["vref"] for r in rs]
        ax[0][0].plot(x, [r["dc_swing"] for r in rs], "o-", color=col, label=f"{corner} DC swing")
        ax[0][0].plot(x, [r["slow_swing"] for r in rs], "x--", color=col, label=f"{corner} swing after 30 ns")
        ax[0][0].plot(x, [r["v_low"] for r in rs], ":", color=col)
        for key, st in (("i_dc", "o-"), ("i_5ns", "s--"), ("i_25ns", "^:")):
            ax[0][1].semilogy(x, [None if r[key] is None else r[key] * 1e6 for r in rs], st, color=col,
                              label=f"{corner} {key.replace('i_', '')}")
        ax[1][0].plot(x, [None if not r["works"] else max(r["td_r"], r["td_f"]) * 1e12 for r in rs], "o-",
                      color=col, label=corner)
        ax[1][1].plot(x, [None if r["f_max"] is None else r["f_max"] / 1e6 for r in rs], "o-", color=col, label=corner)
        for r in rs:
            if not r["works"]:
                ax[1][0].axvline(r["vref"], color=col, alpha=0.15)
    ax[0][0].axhline(db.MIN_SWING, color="grey", lw=0.8)
    ax[0][0].set(title="differential swing (V); dotted: low level", xlabel="Vref (V)")
    ax[0][1].set(title="gate supply current (uA): DC, 5 ns, 25 ns after an edge", xlabel="Vref (V)")
    ax[1][0].set(title="delay, worst input and edge (ps); shaded: not working", xlabel="Vref (V)")
    ax[1][1].set(title="max toggle rate of A (MHz)", xlabel="Vref (V)")
    for a in ax.flat:
        a.grid(alpha=0.3)
        a.legend(fontsize=6)
    fig.suptitle(f"{cell} (Magic-extracted, cmos2diff -> cell -> dsl_load)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def report(data: dict, md: Path = MD):
    rows = data["rows"]
    L = ["# DSL datasheet (swing, static current, delay, toggle rate against Vref)", "",
         "Written by `make datasheet` (`python -m characterisation.dsl_datasheet`); numbers in "
         "`reports/dsl_datasheet.json`. Netlists: " + data["netlists"] + ".", "",
         "Cells: every DSL logic cell the layout engine builds (`build/cells/dsl_*_x*.gds`): "
         + ", ".join(sorted({r["cell"] for r in rows})) + ".", "",
         "## Bench", "",
         "- `CMOS source -> cmos2diff -> cell -> dsl_load`, one cmos2diff per input; the cell has its own "
         "supply, so its current is that of its input loads (as in a chain). Y/Y_N are read at the cell's "
         "open drains, held up by the load's cascodes.",
         f"- Swing: V(Y) - V(Y_N) towards the right value, worst input vector (DC) or worst state "
         f"{db.HOLD * 1e9:.0f} ns after an edge (slow-rate swing). A point works when both are >= "
         f"{db.MIN_SWING} V with the right sign and the output pair crosses after every edge.",
         "- Levels: worst high level (lowest) and worst low level (highest) over the vectors, at DC.",
         f"- Current: the cell's supply current at DC (worst vector), and its mean over +-{db.WIN * 1e9:g} ns "
         f"at {', '.join(f'{a * 1e9:.0f}' for a in db.AFTER)} ns after an edge (worst edge and input).",
         "- Delay: differential zero crossing of the switching input pair to that of the output pair, "
         "worst input and edge (one edge each way per input, others sensitised).",
         f"- Max toggle rate: input A toggles for {db.CYCLES} cycles; the highest frequency at which the "
         f"swing both ways in the last cycle stays >= {db.RATE_FRACTION:.0%} of the slow-rate swing "
         f"(bisection between {1e-6 / db.P_SLOW:.0f} MHz and {1e-9 / db.P_FAST:.0f} GHz).",
         "- Corners: " + ", ".join(f"{c.name} = {c.lib} {c.temp:g} C {c.vdd:g} V" for c in spice.DSL_CORNERS.values())
         + f"; Vref from VDD/2 to VDD in {STEP} V steps.", "",
         "## Where each cell works", "",
         "| cell | corner | works from Vref | to Vref | stops working at (highest failing below) | fastest at Vref | delay there (ps) | gaps |",
         "|---|---|---|---|---|---|---|---|"]
    for w in data["windows"]:
        fr = next((r for r in rows if r["cell"] == w["cell"] and r["corner"] == w["corner"]
                   and r["vref"] == w["fastest"]), None)
        L.append(f"| {w['cell']} | {w['corner']} | {_f(w['lo'], fmt='.2f')} | {_f(w['hi'], fmt='.2f')} | "
                 f"{_f(w['fails_below'], fmt='.2f', none='none in the sweep')} | {_f(w['fastest'], fmt='.2f')} | "
                 f"{'-' if fr is None else _f(max(fr['td_r'], fr['td_f']), 1e12, '.0f')} | "
                 f"{', '.join(f'{g:.2f}' for g in w['gaps']) or 'none'} |")
    if data.get("bias"):
        L += ["", "## Vref bias (standing current, counted once per row or block)", "",
              "| cell | corner | code | VREF (V) | standing current (uA) |", "|---|---|---|---|---|"]
        for b in data["bias"]:
            L.append(f"| {b['cell']} | {b['corner']} | {b['code']} | {b['vref']:.3f} | {b['i'] * 1e6:.2f} |")
    for cell in sorted({r["cell"] for r in rows}):
        L += ["", f"## {cell}", "", f"![{cell}](dsl_datasheet_{cell}.png)", "",
              "| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | "
              "I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            if r["cell"] != cell:
                continue
            L.append(f"| {r['corner']} | {r['vref']:.2f} | {'yes' if r['works'] else 'NO'} | {_f(r['dc_swing'])} | "
                     f"{_f(r['v_high'])} | {_f(r['v_low'])} | {_f(r['slow_swing'])} | {_f(r['i_dc'], 1e6, '.3g')} | "
                     f"{_f(r['i_5ns'], 1e6, '.3g')} | {_f(r['i_25ns'], 1e6, '.3g')} | "
                     f"{_f(r['td_r'], 1e12, '.0f')}/{_f(r['td_f'], 1e12, '.0f')} | {_f(r['f_max'], 1e-6, '.0f')} | "
                     f"{'; '.join(r['problems'])} |")
    L += ["", "Reading: the DC levels alone would flatter DSL twice over. Below the window the DC pair is "
          "still apart but the transient pair collapses; and the current 5 ns after an edge is many times "
          "the DC value because the cascode-charged nodes creep for tens of ns. Both are in the tables.",
          "", "A stage inside a DSL chain sees the previous stage's creeping pair, not cmos2diff's: the "
          "extracted ten-stage row (reports/chains_extracted.md) is the check on these single-stage delays. "
          "Delay is lowest near the bottom of the window, while the toggle rate keeps rising with Vref and the "
          "current falls: the fastest Vref is not the best for every use.", ""]
    md.write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="DSL datasheet against Vref")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cells", nargs="*", help="default: every build/cells/dsl_*_x*.gds")
    ap.add_argument("--corners", nargs="*", default=list(spice.DSL_CORNERS))
    ap.add_argument("--no-extract", action="store_true", help="use the netlists already in build/extraction/magic_C")
    ap.add_argument("--json", type=Path, default=JSON)
    ap.add_argument("--md", type=Path, default=MD)
    a = ap.parse_args(argv)
    cells = a.cells or dsl_cells()
    if not cells:
        raise SystemExit("[datasheet] no build/cells/dsl_*_x*.gds: run `make cells` first")
    t0 = time.time()
    if not a.no_extract:
        print(f"[datasheet] extracting {len(cells) + len(SUPPORT)} cells with Magic (C)", flush=True)
        extract_all(cells)
    tasks = [(g, k, v, str(NET_DIR)) for g in cells for k in a.corners for v in vref_grid(spice.DSL_CORNERS[k].vdd)]
    print(f"[datasheet] {len(tasks)} points ({len(cells)} cells x {len(a.corners)} corners x Vref grid), "
          f"{a.jobs} jobs", flush=True)
    rows = run_all(_task, tasks, a.jobs, "datasheet")
    wins = []
    for g in cells:
        for k in a.corners:
            wins.append(dict(cell=g, corner=k, **window([r for r in rows if r["cell"] == g and r["corner"] == k])))
    from extraction.pex import extractor_of
    data = dict(netlists=f"Magic C extraction ({extractor_of(NET_DIR / f'{cells[0]}.spice')}) of build/cells/*.gds",
                corners={k: spice.DSL_CORNERS[k].__dict__ for k in a.corners}, rows=rows, windows=wins)
    old = json.loads(a.json.read_text()) if a.json.is_file() else {}
    if old.get("bias"):
        data["bias"] = old["bias"]   # written by the Vref bias sweep (characterisation/vref_trim.py)
    a.json.write_text(json.dumps(data, indent=1) + "\n")
    for g in cells:
        plot(g, [r for r in rows if r["cell"] == g], a.md.parent / f"dsl_datasheet_{g}.png")
    report(data, a.md)
    print(f"[datasheet] wrote {a.md}, {a.json} in {time.time() - t0:.0f} s")
    for w in wins:
        print(f"[datasheet] {w['cell']} {w['corner']}: works {w['lo']}..{w['hi']} V, fastest at {w['fastest']} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
