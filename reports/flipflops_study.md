# Flip-flop topology study (schematic, ngspice)
Written by `python -m characterisation.ffstudy` (numbers: `reports/flipflops_study.json`). One bench for every candidate (characterisation/ffbench.py): CLK and D ideal sources with 18.6 ps 20-80 % edges (D_N, SI_N ... switch with their true pins), Q loaded by four sg13g2_inv_1 on their own supply, Q_N unloaded; clk->Q 50 %/50 %; setup and hold = the D->CLK offset (CLK->D for hold) at which clk->Q grows 10 %, the larger of D rising and falling; energy per cycle from every source (VDD, CLK, D pair) over 6 cycles of 2 ns at activity 0 (D constant) and 1 (Q toggles every cycle); leakage = VDD current x VDD in the four CLK/Q states. Kit cells: the kit's stdcell SPICE (with its ad/as/pd/ps); ours: the netlist stage's CDL with the same ad/as/pd/ps per device (W x 0.34 um). Schematic only: no layout exists yet, so no wire capacitance on either side. Typical: mos_tt 27 C 1.2 V; slow: mos_ss 125 C 1.08 V.

## typ

| candidate | kind | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) | devices | total W (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | kit | 212 / 186 | 119 | -23 | **330** | 21.4 / 59.3 | 0.48 / 8.38 / 5.75 / 5.75 | 35 | – | 52.62 |
| sg13g2_sdfbbp_1 | kit | 312 / 262 | 173 | -91 | **485** | 21.1 / 62.5 | 0.75 / 7.67 / 12.71 / 15.02 | 49 | – | 63.50 |
| ms_base | ms | 335 / 447 | 306 | 28 | **753** | 8.3 / 110.1 | 13.49 / 14.07 / 13.89 / 14.03 | 26 | 17.2 | – |
| ms_buf | ms | 154 / 318 | 216 | 49 | **534** | 10.6 / 77.6 | 19.32 / 19.55 / 18.71 / 18.90 | 30 | 26.28 | – |
| sa_base | sa | 163 / 176 | -26 | 88 | **150** | 22.4 / 43.7 | 53.25 / 53.27 / 0.36 / 0.49 | 27 | 13.78 | – |
| sa_sdff_base | sa | 230 / 233 | -43 | 133 | **190** | 28.1 / 50.4 | 166.13 / 164.57 / 0.34 / 0.44 | 28 | 15.3 | – |
| sa_sdff_t15 | sa | 198 / 206 | -38 | 127 | **168** | 38.2 / 61.4 | 230.53 / 227.35 / 0.45 / 0.55 | 28 | 20.48 | – |
| sa_sdff_t2 | sa | 175 / 186 | -34 | 109 | **153** | 46.3 / 69.3 | 344.75 / 337.48 / 0.45 / 0.55 | 28 | 23.98 | – |
| sa_small | sa | 187 / 195 | -27 | 92 | **168** | 17.7 / 37.9 | 37.75 / 37.82 / 0.30 / 0.41 | 27 | 11.12 | – |
| sa_t15 | sa | 140 / 154 | -22 | 87 | **132** | 30.5 / 52.5 | 75.51 / 75.45 / 0.49 / 0.63 | 27 | 18.72 | – |
| sa_t2 | sa | 126 / 144 | -20 | 75 | **124** | 34.9 / 56.3 | 107.85 / 107.59 / 0.49 / 0.65 | 27 | 20.72 | – |
| dff_r | cell | 163 / 176 | -26 | 88 | **150** | 22.4 / 43.7 | 53.25 / 53.27 / 0.36 / 0.49 | 27 | 13.78 | – |
| dff_rs | cell | 179 / 170 | -26 | 98 | **153** | 22.4 / 44.7 | 53.32 / 53.50 / 0.44 / 0.51 | 31 | 17.44 | – |
| dff_s | cell | 175 / 165 | -25 | 94 | **150** | 21.5 / 43.7 | 53.17 / 53.35 / 0.38 / 0.46 | 27 | 13.78 | – |
| edff | cell | 234 / 230 | -43 | 134 | **191** | 28.1 / 51.6 | 153.12 / 151.70 / 0.36 / 0.46 | 28 | 15.3 | – |
| sdff | cell | 203 / 209 | -37 | 122 | **173** | 37.3 / 59.3 | 237.09 / 235.00 / 0.41 / 0.52 | 28 | 19.58 | – |
| sdff_rs | cell | 246 / 236 | -44 | 144 | **203** | 29.1 / 51.9 | 166.50 / 165.07 / 0.44 / 0.51 | 35 | 20.4 | – |

## slow

| candidate | kind | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) | devices | total W (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | kit | 327 / 292 | 203 | -32 | **530** | 17.1 / 47.0 | 2.34 / 11.93 / 8.30 / 8.97 | 35 | – | 52.62 |
| sg13g2_sdfbbp_1 | kit | 488 / 411 | 281 | -151 | **770** | 16.9 / 49.6 | 3.40 / 11.49 / 17.16 / 20.30 | 49 | – | 63.50 |
| ms_base | ms | – / – | – | – | **–** | 6.7 / 38.2 | – | 26 | 17.2 | – |
| ms_buf | ms | 242 / 510 | 359 | 86 | **870** | 8.5 / 64.2 | 1.66 / 2.06 / 21.40 / 21.87 | 30 | 26.28 | – |
| sa_base | sa | 258 / 283 | -37 | 136 | **246** | 18.0 / 34.6 | 60.61 / 60.48 / 1.67 / 1.81 | 27 | 13.78 | – |
| sa_sdff_base | sa | 368 / 377 | -63 | 202 | **314** | 22.5 / 39.9 | 187.90 / 184.90 / 1.51 / 1.53 | 28 | 15.3 | – |
| sa_sdff_t15 | sa | 315 / 330 | -57 | 195 | **273** | 30.4 / 48.6 | 264.75 / 258.64 / 2.04 / 2.06 | 28 | 20.48 | – |
| sa_sdff_t2 | sa | 275 / 296 | -50 | 166 | **246** | 37.0 / 55.0 | 404.68 / 390.35 / 2.04 / 2.06 | 28 | 23.98 | – |
| sa_small | sa | 299 / 317 | -39 | 141 | **278** | 14.2 / 29.9 | 42.88 / 42.85 / 1.39 / 1.49 | 27 | 11.12 | – |
| sa_t15 | sa | 220 / 246 | -34 | 132 | **212** | 24.5 / 41.6 | 86.98 / 86.66 / 2.35 / 2.56 | 27 | 18.72 | – |
| sa_t2 | sa | 196 / 229 | -30 | 113 | **198** | 28.0 / 44.8 | 124.80 / 124.09 / 2.35 / 2.70 | 27 | 20.72 | – |
| dff_r | cell | 258 / 283 | -37 | 136 | **246** | 18.0 / 34.6 | 60.61 / 60.48 / 1.67 / 1.81 | 27 | 13.78 | – |
| dff_rs | cell | 286 / 273 | -37 | 155 | **249** | 18.0 / 35.4 | 61.08 / 61.23 / 2.15 / 1.97 | 31 | 17.44 | – |
| dff_s | cell | 279 / 263 | -36 | 147 | **243** | 17.2 / 34.6 | 60.47 / 60.62 / 1.79 / 1.68 | 27 | 13.78 | – |
| edff | cell | 375 / 372 | -63 | 204 | **312** | 22.5 / 40.8 | 173.42 / 171.27 / 1.51 / 1.53 | 28 | 15.3 | – |
| sdff | cell | 322 / 336 | -55 | 188 | **281** | 29.9 / 47.2 | 265.77 / 261.93 / 1.96 / 1.98 | 28 | 19.58 | – |
| sdff_rs | cell | 397 / 382 | -65 | 225 | **333** | 23.3 / 41.1 | 189.12 / 186.35 / 2.15 / 1.97 | 35 | 20.4 | – |

## Targets (issue 10)

| figure | target | measured | met |
|---|---|---|---|
| dff_r clk->Q + setup, typ | below sg13g2_dfrbp_1's 330 ps | 150 ps | yes (schematic; extracted: reports/flipflops_extracted.md) |
| dff_r clk->Q + setup, slow | below sg13g2_dfrbp_1's 530 ps | 246 ps | yes (schematic; extracted: reports/flipflops_extracted.md) |
| sdff clk->Q + setup, typ | below sg13g2_sdfbbp_1's 485 ps | 173 ps | yes (schematic; extracted: reports/flipflops_extracted.md) |
| sdff clk->Q + setup, slow | below sg13g2_sdfbbp_1's 770 ps | 281 ps | yes (schematic; extracted: reports/flipflops_extracted.md) |
| sdff_rs clk->Q + setup, typ | below sg13g2_sdfbbp_1's 485 ps | 203 ps | yes (schematic; extracted: its Liberty (10 fF, not this bench): reports/flipflops_liberty.md) |
| sdff_rs clk->Q + setup, slow | below sg13g2_sdfbbp_1's 770 ps | 333 ps | yes (schematic; extracted: its Liberty (10 fF, not this bench): reports/flipflops_liberty.md) |
| dff_r area per bit | <= 52.62 um2 | 89.51 um2 | NO (layout: reports/flipflops_layout.md) |
| sdff area per bit | <= 63.50 um2 | 96.77 um2 | NO (layout: reports/flipflops_layout.md) |

## Why the sense-amplifier flip-flop won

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
