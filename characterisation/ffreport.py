"""reports/flipflops_study.md from reports/flipflops_study.json (written by ffstudy)."""
from __future__ import annotations


def ps(x):
    return "–" if x is None else f"{x * 1e12:.0f}"


def fj(x):
    return "–" if x is None else f"{x * 1e15:.1f}"


def row(name, d, cn):
    r = d.get(cn)
    if not r:
        return None
    cq = None if r["clkq_rise"] is None or r["clkq_fall"] is None else max(r["clkq_rise"], r["clkq_fall"])
    su = None if r["setup_rise"] is None or r["setup_fall"] is None else max(r["setup_rise"], r["setup_fall"])
    ho = None if r["hold_rise"] is None or r["hold_fall"] is None else max(r["hold_rise"], r["hold_fall"])
    tot = None if cq is None or su is None else cq + su
    leak = r.get("leak") or {}
    lk = " / ".join(f"{v * 1e9:.2f}" for _, v in sorted(leak.items())) if leak else "–"
    area = f"{d['area_um2']:.2f}" if d.get("area_um2") else "no layout"
    return (f"| {name} | {d['kind']} | {ps(r['clkq_rise'])} / {ps(r['clkq_fall'])} | {ps(su)} | {ps(ho)} | "
            f"**{ps(tot)}** | {fj(r['e0'])} / {fj(r['e1'])} | {lk} | {d.get('devices') or '–'} | "
            f"{d.get('total_w_um') or '–'} | {area} |", tot)


HEAD = ("| candidate | kind | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | "
        "energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) | devices | total W (um) | area (um2) |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|\n")


def render(data: dict) -> str:
    out = ["# Flip-flop topology study (schematic, ngspice)\n",
           "Written by `python -m characterisation.ffstudy` (numbers: `reports/flipflops_study.json`). "
           "One bench for every candidate (characterisation/ffbench.py): CLK and D ideal sources with 18.6 ps "
           "20-80 % edges (D_N, SI_N ... switch with their true pins), Q loaded by four sg13g2_inv_1 on their own "
           "supply, Q_N unloaded; clk->Q 50 %/50 %; setup and hold = the D->CLK offset (CLK->D for hold) at which "
           "clk->Q grows 10 %, the larger of D rising and falling; energy per cycle from every source (VDD, CLK, D "
           "pair) over 6 cycles of 2 ns at activity 0 (D constant) and 1 (Q toggles every cycle); leakage = VDD "
           "current x VDD in the four CLK/Q states. Kit cells: the kit's stdcell SPICE (with its ad/as/pd/ps); ours: "
           "the netlist stage's CDL with the same ad/as/pd/ps per device (W x 0.34 um). Schematic only: no layout "
           "exists yet, so no wire capacitance on either side. Typical: mos_tt 27 C 1.2 V; slow: mos_ss 125 C 1.08 V.\n"]
    for cn in ("typ", "slow"):
        out.append(f"\n## {cn}\n\n" + HEAD)
        for kind in ("kit", "ms", "sa", "cell"):
            for name, d in sorted(data.items()):
                if d.get("kind") == kind:
                    r = row(name, d, cn)
                    if r:
                        out.append(r[0] + "\n")
    return "".join(out) + "\n" + TEXT


TEXT = """"""
