"""reports/flipflops_study.md from reports/flipflops_study.json (written by ffstudy)."""
from __future__ import annotations

import json
from pathlib import Path

from .ffbench import worst_edge

REPO = Path(__file__).resolve().parents[1]


def ps(x):
    return "–" if x is None else f"{x * 1e12:.0f}"


def fj(x):
    return "–" if x is None else f"{x * 1e15:.1f}"


def row(name, d, cn):
    r = d.get(cn)
    if not r:
        return None
    cq = None if r["clkq_rise"] is None or r["clkq_fall"] is None else worst_edge(r["clkq_rise"], r["clkq_fall"])
    su = None if r["setup_rise"] is None or r["setup_fall"] is None else worst_edge(r["setup_rise"], r["setup_fall"])
    ho = None if r["hold_rise"] is None or r["hold_fall"] is None else worst_edge(r["hold_rise"], r["hold_fall"])
    tot = None if cq is None or su is None else cq + su
    leak = r.get("leak") or {}
    lk = " / ".join(f"{v * 1e9:.2f}" for _, v in sorted(leak.items())) if leak else "–"
    area = f"{d['area_um2']:.2f}" if d.get("area_um2") else "–"   # schematic rows: layout areas are in reports/flipflops_layout.md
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
    return "".join(out) + "\n" + targets(data) + "\n" + TEXT


def _sum(data, cell, cn="typ"):
    r = data.get(cell, {}).get(cn)
    if not r or None in (r["clkq_rise"], r["clkq_fall"], r["setup_rise"], r["setup_fall"]):
        return None
    return worst_edge(r["clkq_rise"], r["clkq_fall"]) + worst_edge(r["setup_rise"], r["setup_fall"])


def targets(data: dict) -> str:
    """The issue's targets, measured here (schematic); area needs a layout."""
    rows = ["## Targets (issue 10)\n\n| figure | target | measured | met |\n|---|---|---|---|\n"]
    for ours, kit in (("dff_r", "sg13g2_dfrbp_1"), ("sdff", "sg13g2_sdfbbp_1"), ("sdff_rs", "sg13g2_sdfbbp_1")):
        for cn in ("typ", "slow"):
            a, b = _sum(data, ours, cn), _sum(data, kit, cn)
            if b is None:
                continue
            laid = (REPO / "build/fflib" / f"{ours}.gds").is_file()
            ext = "reports/flipflops_extracted.md" if ours in ("dff_r", "sdff") else "its Liberty (10 fF, not this bench): reports/flipflops_liberty.md"
            where = f"extracted: {ext}" if laid else "no layout, so not extracted"
            met = "–" if a is None else (f"yes (schematic; {where})" if a < b else "NO")
            rows.append(f"| {ours} clk->Q + setup, {cn} | below {kit}'s {ps(b)} ps | "
                        f"{'–' if a is None else ps(a) + ' ps'} | {met} |\n")
    summ = REPO / "build/fflib/summary.json"
    lay = json.loads(summ.read_text()) if summ.is_file() else {}
    for c, t in (("dff_r", 52.62), ("sdff", 63.50)):
        a = lay[c]["width_um"] * 5.04 if c in lay else None
        rows.append(f"| {c} area per bit | <= {t:.2f} um2 | " + ("see reports/flipflops_layout.md" if a is None else f"{a:.2f} um2")
                    + f" | {'–' if a is None else ('yes' if a <= t else 'NO')} (layout: reports/flipflops_layout.md) |\n")
    return "".join(rows)


TEXT = """## Why the sense-amplifier flip-flop won

**Candidates.** *ms*: the mission's form, two clocked static DCVS latches. Each latch is one DCVS gate whose
output feeds back into its own trees (latch function `!CLK & NEXT | CLK & M` for the master,
`CLK & M | !CLK & S` for the slave), so clock, data mux and hold path are one synthesised tree pair; CLK is
inverted once inside the cell. *sa*: a precharged clocked DCVS stage (StrongARM sense amplifier: CLK tail,
cross-coupled nMOS/pMOS, precharge of sb, rb and the tree tops while CLK = 0) whose input pair is the
synthesiser's tree pair of NEXT, followed by a symmetric SR latch (Q pulled up by a pMOS gated by sb and down
by an nMOS gated by !rb, Q_N the mirror, minimum keepers), with an always-on nMOS between the tree tops so the
stage stays static while CLK is high. Both are generated by `netlists/flipflop.cpp` from the same `.cell`
description (`topology ms` / `sa`).

**Where ms lost.** Every latch write is a ratio fight: a two- to three-high nMOS stack (data, clock, reset
foot) against the cross-coupled pMOS that holds the old value. The pMOS must stay weak enough for the stack to
win at the slow corner, so the rising side of every latch is slow, and each latch needs two transitions in a
row (one node falls, then the other rises through the weak pMOS). Data reaches the master only through the
clk_n-gated branch, so the setup time holds a master write plus the local inversion: 216-306 ps at typ against
the kit's 119 ps. ms_base (tree 0.74 um, pMOS 0.40 um) does not write at all at the slow corner (the functional
check reads Q = 0 after D = 1 was clocked). Buffering Q (ms_buf) halves clk->Q rise but not fall
(Q falls when s_n rises through the weak pMOS): 534 ps clk->Q + setup at typ, 1.6 x the kit.

**Why sa won.** Nothing fights during evaluation: the precharge devices are off when the tail turns on, and
the cross-coupled pair amplifies the tree's differential current from the precharged state. The data only
has to be valid when the tail turns on, so setup is negative (-20 to -65 ps); clk->Q is the sense
amplifier's resolution plus one SR-latch stage (Q rises from sb through one pMOS; Q falls one inverter
later from rb). Scan, enable, set and reset cost no extra stage: the scan mux and the enable hold path are
in the synthesised tree (SE/SE_N share the tree's branch points), the asynchronous pins act on sb/rb.
clk->Q + setup of sa_base is 150 ps against the kit's 330 ps at typ (246 against 530 at slow), and sdff's
190 ps at the same sizes (173 ps at its present ones) against sg13g2_sdfbbp_1's 485 ps.

**What sa costs (said plainly).** Hold is positive (88 ps dff, 122 ps sdff at typ; the kit's is negative):
the inputs must stay until the amplifier has resolved. Scan chains still work (clk->Q exceeds hold at both
corners, reports/scanreg.md), but a hold margin must be kept. Leakage with CLK low is 38-405 nW (53-237 nW for
the six cells) against the kit's 0.5-15 nW: the clocked tail is off with almost the full supply across it while the precharged tree
conducts, and sg13_lv is the only device allowed; with CLK high it is 0.3-0.6 nW. Energy per cycle at
activity 0 equals the kit's (the stage precharges every cycle), at activity 1 it is 26 % lower.

**Sizes.** sa_base (tree and cross-coupled nMOS 0.74 um, the kit nand2_1's nMOS; tail 1.0 um; cross-coupled
pMOS 0.40 um; precharge and keepers 0.30 um, the one-contact minimum; SR-latch drivers 1.0 / 0.74 um) was
kept for all six cells. The wider sa_t15 / sa_t2 are 12-17 % faster but carry 36-50 % more total device width
(the area target is tight: 52.62 um2 is 21.7 columns of the 5.04 um slice) and 1.4-2 x the leakage; sa_small
is 12 % slower at typ and its 0.74 um tail leaves less margin at slow (278 ps). The 2x-wide series SET pair in
dff_rs / sdff_rs was needed: at 0.74 um the set pulse left Q at 1.04 V (below 90 % of VDD) while CLK was high.
sdff alone was re-sized later for the scan register's shift frequency, where the sense amplifier's
evaluation must fit in the CLK-high half period (tail 2.0 um, tree and cross-coupled nMOS 1.0 um, cross-coupled
pMOS 0.60 um, precharge 0.50 um; same 40-column layout): its `cell` rows above carry those sizes, the why and
what it costs are in reports/ffspeed.md.

Numbers are schematic (netlist stage, same ad/as/pd/ps convention as the kit's SPICE). Extracted numbers
wait for the layouts.
"""


def render_cells(data: dict, scan: dict | None) -> str:
    """reports/flipflops.md: the six library flip-flops beside the kit's, targets, state."""
    out = ["# Flip-flops (issue 10): state and numbers\n\n",
           "The six cells are data (`cells/seq/*.cell`, style `dcvs_ff`, topology `sa`): a precharged clocked DCVS "
           "stage whose tree pair the synthesiser makes from the cell's next-state function (scan mux, enable hold "
           "path inside the tree), then a symmetric SR latch; RESET_B / SET_B act on the amplifier's outputs. "
           "Why this topology and these sizes: `reports/flipflops_study.md`. Numbers below are **schematic**, on the "
           "study's bench (18.6 ps slews, Q loaded by four sg13g2_inv_1), kit cells on the same bench. Layouts: "
           "`reports/flipflops_layout.md`; after extraction beside the kit's extracted layouts: "
           "`reports/flipflops_extracted.md`; the Liberty (from the extracted layouts): `reports/flipflops_liberty.md`.\n"]
    for cn in ("typ", "slow"):
        out.append(f"\n## {cn}\n\n" + HEAD)
        for kind in ("kit", "cell"):
            for name, d in sorted(data.items()):
                if d.get("kind") == kind:
                    r = row(name, d, cn)
                    if r:
                        out.append(r[0] + "\n")
    out.append("\n" + targets(data))
    if scan:
        out.append("\n## 4-bit scan register (schematic; `reports/scanreg.md`)\n\n"
                   "| register | corner | pattern at 2 ns | max shift frequency (GHz) |\n|---|---|---|---|\n")
        for k, r in sorted(scan.items()):
            cell, cn = k.split("/")
            f = "–" if r["fmax_hz"] is None else f"{r['fmax_hz'] / 1e9:.2f}"
            out.append(f"| 4 x {cell} | {cn} | {'correct' if r['ok_2ns'] else 'WRONG'} | {f} |\n")
    out.append("""
## Done-when items of issue 10

| item | state |
|---|---|
| six flip-flops and the register: kit DRC, kit LVS, Magic DRC | all six and the register (`reports/flipflops_layout.md`); sdff_rs routes with `placer segments` at 57 columns |
| table at typ and slow beside the kit's, extracted | dff_r and sdff beside sg13g2_dfrbp_1 / sg13g2_sdfbbp_1, both Magic-extracted (`reports/flipflops_extracted.md`) |
| targets: clk->Q + setup below the kit's | met at schematic level (above) and extracted (`reports/flipflops_extracted.md`) |
| area per bit <= 52.62 / 63.50 um2 | **missed** (1.7x / 1.8x): one pMOS row of 15 fingers is at least 31 columns (`reports/flipflops_layout.md`) |
| extracted register shifts the pattern at typ and slow, max shift frequency beside the kit's | yes (`reports/scanreg_extracted.md`), beside four sg13g2_sdfbbp_1 routed and extracted the same way (`reports/scanreg_kit_extracted.md`) |
| planted faults: SE/D swapped in sdff, SET_B/RESET_B swapped in dff_rs, missing clock inversion in the slave latch | caught, each for its named reason (`tests/test_flipflops.py`); the clock-inversion fault is planted in the master-slave form (`cells/seq/study/dff_r_ms.cell`): the chosen sa form has no slave clock |
| Liberty arcs re-simulate within 10 % | one clk->Q and one setup entry per flip-flop, rotating over the tables, at typ and slow (`views/check_resim_ff.py`); Liberty from the Magic-extracted layouts of all six (`reports/flipflops_liberty.md`) |
""")
    return "".join(out)
