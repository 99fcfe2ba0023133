"""reports/flipflops_liberty.md: what the flip-flop Liberty (views/lib/imslice_ff_<corner>.lib) says,
read from views/chardata_ff/<corner>/<cell>.json (written by characterisation.ffchar, `make ff-char`).

    python -m characterisation.ff_liberty_report [--out reports/flipflops_liberty.md]

Per flip-flop and corner: the netlist it was characterised from (Magic-extracted layout, or the
schematic for a cell with no layout), its area, clk->Q at the table's first slew (18.6 ps) and
middle load (10 fF), the largest setup and hold over the data pins, recovery / removal of the
asynchronous pins, the CLK high time the SR latch needs, mean leakage.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from views import liberty_ff  # noqa: E402

CORNERS = ("typ", "slow", "fast")


def row(d: dict) -> list[str]:
    ps = lambda x: "–" if x is None else f"{x * 1e3:.0f}"  # noqa: E731  (ns -> ps)
    clk = d["arcs"]["CLK"]
    j = d["index_load_pf"].index(0.01) if 0.01 in d["index_load_pf"] else 1
    cq = [clk[k]["delay"][0][j] for k in ("Q/rise", "Q/fall")]
    su, ho = [], []
    for p, c in d["constraints"].items():
        for k, v in c.items():
            if k.startswith("setup/"):
                su += v
            if k.startswith("hold/"):
                ho += v
    rr = [f"{p} {ps(c['recovery'])} / {ps(c['removal'])}" for p, c in d["constraints"].items() if "recovery" in c]
    mh = d["constraints"].get("CLK", {})
    mhv = max(mh.values()) if mh else None
    leak = d.get("leakage_nw", {})
    extracted = d["netlist"].startswith("Magic-extracted")
    return ["extracted (Magic C)" if extracted else "**schematic** (no layout)",
            f"{d['area_um2']:.2f}" if d.get("area_um2") else "–",
            f"{ps(cq[0])} / {ps(cq[1])}", ps(max(su) if su else None), ps(max(ho) if ho else None),
            "; ".join(rr) or "–", ps(mhv), f"{sum(leak.values()) / len(leak):.1f}" if leak else "–"]


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("--chardata", default=str(REPO / "views/chardata_ff"))
    ap.add_argument("--out", default=str(REPO / "reports/flipflops_liberty.md"))
    a = ap.parse_args()
    cd = Path(a.chardata)
    out = ["# Flip-flop Liberty (views/lib/imslice_ff_<corner>.lib)\n\n",
           "Written by `python -m characterisation.ff_liberty_report` from `views/chardata_ff` (`make ff-char`: "
           "ngspice on the Magic-extracted (C) layouts of `make ff-cells`, as the combinational cells; a flip-flop "
           "with no layout is characterised from its schematic and says so). clk->Q at CLK slew 18.6 ps and "
           "10 fF on Q; setup / hold: the largest over the data pins, rising and falling data, both slews "
           "(where clk->Q grows 10 %); recovery / removal of RESET_B / SET_B against CLK; min CLK high: the "
           "pulse the SR latch needs. `tests/test_flipflops.py` re-simulates one clk->Q and one setup entry "
           "of each cell within 10 % at typ and slow, on the same netlists.\n\n"]
    n_ext, n_all = 0, 0
    for cn in CORNERS:
        cells = liberty_ff.cells_for(cn)
        have = [c for c in cells if (cd / cn / f"{c}.json").is_file()]
        if not have:
            continue
        out += [f"## {cn}\n\n",
                "| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | "
                "recovery / removal (ps) | min CLK high (ps) | leakage (nW) |\n", "|---|---|---|---|---|---|---|---|---|\n"]
        for c in have:
            d = json.loads((cd / cn / f"{c}.json").read_text())
            r = row(d)
            if cn == "typ":
                n_all += 1
                n_ext += r[0].startswith("extracted")
            out.append(f"| {c} | " + " | ".join(r) + " |\n")
        out.append("\n")
    out.append(f"| item | value |\n|---|---|\n| flip-flops in the typ Liberty | {n_all} |\n"
               f"| of them characterised extracted | {n_ext} |\n")
    Path(a.out).write_text("".join(out))
    print("".join(out))


if __name__ == "__main__":
    main()
