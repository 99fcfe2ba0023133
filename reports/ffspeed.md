# sdff in the 4-bit scan register: where the time goes, and the sizes that beat the kit

The question: the extracted register of four sdff shifted at 736 / 1226 ps shortest period (typ / slow)
against four sg13g2_sdfbbp_1, routed and Magic-extracted the same way, at 637 / 1022 ps
(`reports/scanreg_kit_extracted.md`), although one sdff's clk->Q + setup was far below the kit's.
Bench unchanged throughout: `demonstrators/scanreg.py` / `scanreg_extracted.py` (50 % duty, 18.6 ps
edges, Q3 loaded by four sg13g2_inv_1, the pattern of `tests/cases/scan_pattern.txt`, bisection to 1 ps).

**Result:** sdff re-sized (tail, tree, cross-coupled pair, precharge; no new device, the cell stays 40
columns) shifts the extracted register at **592 / 980 / 392 ps** (typ / slow / fast) against the kit's
637 / 1022 / 416: 7 %, 4 % and 6 % faster than the kit register, signed off (kit DRC 0, Magic DRC 0,
kit LVS match). Every period tried between ours and the kit's passes (typ 595-800, slow 985-1100,
fast 400-416 ps). The costs are said below.

## 1. Where the extracted time went (old sizes, typ)

Waveforms of bit 3 in the extracted block at 736 ps (the passing limit): CLK rises; the tree node on
the conducting side falls to 0.4 V in ~100 ps, but sb (or rb) needs **~300 ps after the CLK edge** to fall to
0.4 V; the resolved node then turns on Q's pMOS directly and Q_N's nMOS through the s = !sb inverter.
After CLK falls, sb/rb took **~190 ps** to precharge back through the 0.30 um pMOS. So the
sense-amplifier evaluation, not the SR latch, eats the CLK-high half: at 736 ps the half period is
368 ps, of which the SA takes ~300. In the schematic the same resolution takes ~160 ps.

Wiring capacitance per net (Magic C, the register block, per bit; device gate and diffusion capacitance
come on top):

| net | old sizes (fF) | new sizes (fF) | of which coupling (old) |
|---|---|---|---|
| sb | 5.6-5.7 | 5.2 | 3.8 (1.56 to rb, 0.85 to Q) |
| rb | 5.7-5.8 | 6.4 | 3.7 |
| x1 (tree top, sb side) | 2.3 | 2.1 | 1.8 |
| x2 (tree top, rb side) | 4.2 | 3.8 | 3.5 |
| s, r (inverters) | 1.3 / 1.8 | 1.6 / 2.3 | |
| Q0-Q2 (chain to the next SI) | 8.6-9.8 | 8.4-9.3 | 6.4-7.7 (3.3 to its own Q_N) |
| Q3 (to the four inverters) | 4.5 | 4.3 | 2.9 |
| Q0_N-Q2_N (chain to SI_N) | 5.9-6.8 | 6.4-7.1 | 4.0-5.0 |
| CLK (whole block) | 10.1 | 9.9 | |

What each part is worth, measured by editing the extracted old-size netlist (a coupling capacitor moved
to VSS, or device W, AD/AS, PD/PS scaled; no re-layout) and re-running the extracted bench (typ):

| edit of the extracted netlist | shortest period (ps) |
|---|---|
| none (reproduces the committed number) | 736 |
| sb-rb coupling (1.56 fF) to VSS | 665 |
| Q-Q_N couplings to VSS | 712 |
| tail x2 | 683 |
| tail x2, tree x1.35 | 639 |
| + cross-coupled nMOS x1.35 | 638 |
| + precharge pMOS 0.30 -> 0.50 | 614 |
| tail x2, tree x1.35, precharge 0.50, no cross nMOS change | 627 |
| same, without the x1/x2 precharge pMOS | 657 |
| tail x2, tree x1.35, cross nMOS x1.35, precharge 0.50, cross pMOS 0.40 -> 0.60 | 592 |
| same, but SR pull-ups 1.00 -> 0.75 (less load on sb/rb) | 622 |
| same as the 614 row, tail x3 | 592 |
| same as the 614 row, tree x1.7 | 575 |

So the time is the SA's discharge (tail and tree, a three-high stack under the cross-coupled nMOS),
its regeneration (cross-coupled pMOS) and its precharge; the SR latch and Q's chain wire are second
order, the sb-rb coupling in the cell is worth ~10 %.

## 2. Structural changes tried (schematic register, typ; old sizes 371 ps)

| change | shortest period typ (ps) | verdict |
|---|---|---|
| wt 1.50 / wn 1.00 / wdn 1.00 / wdp 1.50 / wcn,wcp 0.50,0.60 / wp 0.60 / wpre 0.50 / wk 0.40 (before this study) | 348 / 346 / 373 / 381 / 378 / 383 / 389 / 376 | tail and tree help; the SR latch and keepers do not |
| gated keepers wk = wkg 0.30 / 0.50 / 0.74 / 1.00 (before this study, `/work/scratch/gated_keeper.patch`) | 388 / 396 / 416 / 436 | worse: the pair has not crossed when CLK falls |
| delayed precharge: the four precharge pMOS hang from a node that a pMOS gated by CLK through 2 inverters feeds (wpd 1.0) | 484 | worse |
| same, wpd 2.0 / wpd 2.0 + wpre 0.50 / 4 inverters | 430 / 358 / 570 | at 450 ps (wpd 1.0) sb was still at 0.93 V when CLK rose: the precharge through two series pMOS does not finish in the shortened CLK-low time, and the amplifier tips the wrong way |
| same on the adopted sizes: 2 / 4 inverters | 392 / 478 | worse than the adopted sizes without it (328) |
| wt 1.50, wn 1.00 | 326 | |
| **adopted: wt 2.00, wn 1.00, wxn 1.00, wp 0.60, wpre 0.50** | **328** (slow 533, fast 224) | |

The delayed precharge (extend the SA's drive past the falling CLK edge instead of finishing the
crossing inside the CLK-high half) was the structural candidate; it costs five devices and loses at
schematic level, so it was not laid out (patch kept outside the repository). Removing the x1/x2
precharge (the extracted edit above) is slower too.

## 3. Candidates laid out (engine v2), signed off, extracted

`python -m demonstrators.ffspeed` re-makes every row below (layout, register, sign-off, extraction,
both benches). Area is the sdff cell (columns x 0.48 um x 5.04 um); the register adds its taps and end
caps (23.04 x 20.16 um at 40 columns).

| variant (changed sizes, um) | sdff columns | sdff area (um2) | schematic typ / slow (ps) | extracted typ / slow (ps) | register sign-off |
|---|---|---|---|---|---|
| old: wt 1.00, wn 0.74, wxn 0.74, wp 0.40, wpre 0.30 | 40 | 96.77 | 371 / 603 | 736 / 1226 | clean |
| **c1: wt 2.00, wn 1.00, wxn 1.00, wp 0.60, wpre 0.50 (adopted)** | **40** | **96.77** | **328 / 533** | **592 / 980** (fast 392) | clean |
| c2: wt 3.00, wn 1.25, wxn 1.00, wp 0.60, wpre 0.50 | 58 | 140.31 | 290 / 466 | 629 / 1051 | clean |
| c10: c1 with wpre 0.60 | 48 | 116.12 | 336 / 546 | 645 / 1080 | clean |
| c5: c1 with wt 2.50 | – | – | – | – | no routed layout (engine v2: 7-73 nodes still overused at 42-66 columns) |
| c9: c1 with wp 0.80 | – | – | – | – | no routed layout |
| kit: 4 x sg13g2_sdfbbp_1, OpenROAD-routed | | 63.50 | 462 / 740 | **637 / 1022** (fast 416) | clean |

c2's sizes are the fastest schematic (290 / 466 ps) and faster in the netlist-edit estimate too (tail x3
alone 592 ps, tree x1.7 alone 575 ps, on the old wiring), but engine v2 lays them out at 58 columns and the
longer nets eat the gain (629 / 1051 ps extracted); c10's 0.60 um precharge
re-lays the cell at 48 columns, slower again. Only c1 keeps the 40-column layout of the old sizes.

## 4. What the adopted sizes cost (extracted, `reports/flipflops_extracted.md`)

- clk->Q + setup 347 -> 299 ps (typ), 581 -> 496 ps (slow); hold 225 -> 183 ps (typ).
- Liberty (`reports/flipflops_liberty.md`): CLK min pulse width high 337 -> 269 ps (typ), 652 -> 469 ps
  (slow), 224 -> 181 ps (fast); clk->Q at 10 fF 409 / 425 -> 324 / 353 ps (typ).
- energy per 2 ns cycle 49.2 -> 59.6 fJ at activity 0 and 80.8 -> 90.8 fJ at activity 1 (typ): the
  wider precharge and tail swing more charge every cycle (the kit's: 31.2 / 80.9).
- leakage with CLK low 230 -> 298 nW (typ), 261 -> 334 nW (slow): the 2.00 um tail is the leaking
  device (the kit's worst state: 11 nW).
- area unchanged (40 columns, 96.77 um2); CLK pin capacitance up (tail 2.00 um, four 0.50 um precharge
  pMOS; Liberty `views/lib/imslice_ff_*.lib`).

## 5. What limits now

At 592 ps (typ) bit 3's sb still needs ~220 ps of the 296 ps CLK-high half to resolve; when CLK falls,
Q3 / Q3_N have not crossed (0.32 / 0.74 V): the sb precharge lags the falling edge by ~50 ps, long
enough for s = !sb to pull Q3_N down, after which Q3 climbs through the 0.30 um keeper pMOS to its four
inverters (0.67 V to 1.0 V in ~200 ps). Further gains need a faster SA without a larger layout: the
sb-rb coupling (~1 fF) and a tail wider than 2.00 um that engine v2 can still route in one row; a 3.00
um tail did not pay for its 58 columns.

## 6. The other flip-flops

dff_r, dff_s, dff_rs and edff keep the old sizes. They have the same sense amplifier, so the same
sizes would shorten their CLK-high work too, but nothing here measures a register of them, and the price
(+30 % CLK-low leakage, +20 % energy at activity 0) is paid in every cell; edff (same tree depth as sdff)
is the one to follow if an enable register needs the frequency. dff_rs / sdff_rs would need their own
layouts checked (sdff_rs has none).
