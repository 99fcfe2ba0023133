"""Re-simulate one clk->Q entry and one setup entry of each flip-flop's Liberty (views/lib/
imslice_ff_<corner>.lib) and compare within 10 %. The entries rotate over the tables with the cell's
position, so the check does not always sit on the table centre.

    python -m views.check_resim_ff --lib views/lib/imslice_ff_typ.lib --corner typ [--jobs 2]

clk->Q: the Liberty value against one ngspice run at the same slew and load.
setup: a setup value is right within 10 % if clk->Q at 1.1 x the value (at least value + 2 ps) has grown
by at most 10 % and clk->Q at 0.9 x the value (at most value - 2 ps) has grown by more (3 runs).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from characterisation import ffbench, ffchar, pool, spice  # noqa: E402
from views import libparse  # noqa: E402

TOL = 0.10


def _unq(s):
    return s.strip('"') if isinstance(s, str) else s


def _timing(pin, **want):
    for g in pin.sub("timing"):
        if all(_unq(g.attr(k)) == v for k, v in want.items()):
            return g
    raise ValueError(f"no timing group {want}")


def _table(g, name):
    t = g.sub(name)[0]
    return ([x for r in libparse.floats(t.attr("index_1")) for x in r],
            [x for r in libparse.floats(t.attr("index_2")) for x in r],
            libparse.floats(t.attr("values")))


def entries(lib_text: str, cells: list[str]) -> list[dict]:
    lib = libparse.parse(lib_text)
    out = []
    for k, cell in enumerate(cells):
        c = lib.sub("cell", cell)[0]
        i_s, i_l = k % 2, k % 3
        edge = "rise" if k % 2 == 0 else "fall"
        i1, i2, vals = _table(_timing(c.sub("pin", "Q")[0], related_pin="CLK"), f"cell_{edge}")
        sedge = "rise" if k % 2 else "fall"
        j1, _, svals = _table(_timing(c.sub("pin", "D")[0], timing_type="setup_rising"), f"{sedge}_constraint")
        out.append({"cell": cell, "edge": edge, "slew": i1[i_s] * 1e-9, "load": i2[i_l] * 1e-12,
                    "clkq": vals[i_s][i_l] * 1e-9, "sedge": sedge, "dslew": j1[k % 2] * 1e-9,
                    "setup": svals[k % 2][0] * 1e-9})
    return out


def check_one(task) -> list[str]:
    e, cname = task
    c = spice.CORNERS[cname]
    m = ffchar.model_for(e["cell"])
    bad = []
    r = ffbench.clk_arc(m, c, e["edge"], ffbench.Cond(e["slew"], ffchar.CLK_SLEW, e["load"]))
    if r is None or abs(r["q"] - e["clkq"]) > TOL * e["clkq"]:
        bad.append(f"{e['cell']}: clk->Q {e['edge']} at slew {e['slew'] * 1e12:.1f} ps, load {e['load'] * 1e15:.0f} fF: "
                   f"Liberty {e['clkq'] * 1e12:.1f} ps, ngspice " + ("failed" if r is None else f"{r['q'] * 1e12:.1f} ps"))
    cond = ffbench.Cond(ffchar.CLK_SLEW, e["dslew"], None)
    nom = ffbench.clkq(m, c, e["sedge"], cond=cond)
    s = e["setup"]
    hi, lo = max(s + abs(s) * TOL, s + 2e-12), min(s - abs(s) * TOL, s - 2e-12)
    dh = ffbench.clkq(m, c, e["sedge"], setup=hi, cond=cond)
    dl = ffbench.clkq(m, c, e["sedge"], setup=lo, cond=cond)
    lim = ffbench.GROWTH * nom
    if not (dh is not None and dh <= lim and (dl is None or dl > lim)):
        bad.append(f"{e['cell']}: setup ({e['sedge']} D, slew {e['dslew'] * 1e12:.1f} ps) {s * 1e12:.1f} ps in the Liberty "
                   f"is not within 10 %: clk->Q grows {('%.1f' % (100 * (dh / nom - 1))) if dh else 'fail'} % at {hi * 1e12:.1f} ps, "
                   f"{('%.1f' % (100 * (dl / nom - 1))) if dl else 'fail'} % at {lo * 1e12:.1f} ps")
    return bad


def run(lib: Path, corner: str, jobs: int = 2, cells: list[str] | None = None) -> list[str]:
    """Problems found (empty: every entry within 10 %). Every run is simulated afresh (FF_REUSE=0)."""
    import os
    old = os.environ.get("FF_REUSE")
    os.environ["FF_REUSE"] = "0"
    try:
        es = entries(Path(lib).read_text(), cells or ffchar.CELLS)
        ffchar.prepare([e["cell"] for e in es])   # the laid-out cells are re-simulated extracted, as characterised
        res = pool.run_all(check_one, [(e, corner) for e in es], jobs=jobs, label="resim_ff")
    finally:
        if old is None:
            os.environ.pop("FF_REUSE")
        else:
            os.environ["FF_REUSE"] = old
    return [b for r in res for b in r]


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    bad = run(Path(a.lib), a.corner, a.jobs)
    print("\n".join(bad) if bad else f"[resim_ff] every re-simulated entry within 10 % ({a.lib})")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
