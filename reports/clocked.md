# Clocked (precharged) DCVS cells and the 8-bit carry slice

Domino-style clocked DCVS (thesis 2.3.2): precharge pMOS on both dynamic nodes, the synthesised
nMOS trees, a clocked nMOS foot (left out in maj3: its inputs come from clocked cells, low in
precharge), cross-coupled pMOS keepers (off while both nodes are high, so they never fight the
falling side), and output inverters so that outputs are low in precharge and feed the next
clocked cell. Sources: netlists/clocked.cpp, cells/clocked/*.cell, characterisation/clocked.py.
Regenerate: `make clocked-cells clocked-signoff clocked-char carry-slice clocked-report`.

## Cells

| cell | function | foot | wn / wp (um) | devices | width (um) | placer | kit DRC | Magic DRC | kit LVS |
|---|---|---|---|---|---|---|---|---|---|
| clk_and2_x1 | A&B | clocked | 0.60 / 0.50 | 7 n + 6 p | 8.16 | z3 | 0 | 0 | True |
| clk_ao21_x1 | A\|B&C | none | 0.60 / 0.60 | 8 n + 6 p | 8.16 | z3(resource limit: best found) | 0 | 0 | True |
| clk_maj3_x1 | A&B\|A&C\|B&C | none | 0.60 / 0.50 | 10 n + 6 p | 10.56 | z3(resource limit: best found) | 0 | 0 | True |
| clk_maj3_x2 | A&B\|A&C\|B&C | none | 0.60 / 0.60 | 10 n + 6 p | 10.56 | z3(resource limit: best found) | 0 | 0 | True |
| clk_nand2_x1 | !(A&B) | clocked | 0.60 / 0.50 | 7 n + 6 p | 8.16 | z3(resource limit: best found) | 0 | 0 | True |
| clk_nand2_x2 | !(A&B) | clocked | 0.60 / 0.60 | 7 n + 6 p | 8.16 | z3(resource limit: best found) | 0 | 0 | True |
| clk_xor2_x1 | A^B | clocked | 0.60 / 0.50 | 9 n + 6 p | 10.08 | z3(resource limit: best found) | 0 | 0 | True |
| clk_xor2_x2 | A^B | clocked | 1.00 / 0.50 | 9 n + 6 p | 10.08 | z3(resource limit: best found) | 0 | 0 | True |

Array of every clocked cell in two rows (the second mirrored), flat: kit DRC 0, Magic DRC 0, kit LVS True.

## Sizing (maj3, the carry cell)

Schematic (the generator's netlist of clk_maj3_x1, every nMOS at wn and every pMOS at wp), an input
arriving in evaluate to the output at 50 %, worst over the 8 vectors, each output loaded by two
copies of the same cell. `characterisation.clocked_run sizing`.

| wn \ wp | 0.3 typ / slow (ps) | 0.5 typ / slow (ps) | 0.8 typ / slow (ps) |
|---|---|---|---|
| 0.5 | 114 / 184 | 116 / 186 | 126 / 203 |
| 0.6 | 115 / 182 | 113 / 180 | 119 / 191 |
| 0.8 | 117 / 185 | 110 / 174 | 112 / 177 |
| 1 | 121 / 190 | 110 / 172 | 108 / 169 |

## Timing (Liberty data, Magic-C extracted cells)

Load 2 fF / 8 fF on each output, 30 ps input edges. clk->Y: CLK rise to the rising output
(inputs set up; footless cells: inputs rise with CLK). in->Y: an input rising 150 ps into
evaluate to the output. Precharge: CLK fall to the fallen dynamic node back at 90 % VDD and the
output below 10 % (Liberty min_pulse_width_low). Setup: how long a static input that was high
through the precharge must have fallen before CLK rises (negative: it may fall after the edge).

| cell | corner | clk->Y (ps) | in->Y (ps) | CLK fall->Y fall (ps) | precharge (ps) | evaluate min (ps) | setup (ps) | C(CLK) fF |
|---|---|---|---|---|---|---|---|---|
| clk_and2_x1 | typ | 181 / 225 | 191 / 235 | 131 / 157 | 198 | 331 | A 1, B 34 | 3.59 |
| clk_ao21_x1 | typ | 141 / 178 | 141 / 179 | 128 / 152 | 196 | 259 | footless: none | 2.61 |
| clk_maj3_x1 | typ | 196 / 245 | 196 / 245 | 129 / 155 | 197 | 335 | footless: none | 2.10 |
| clk_maj3_x2 | typ | 194 / 238 | 195 / 238 | 118 / 143 | 183 | 317 | footless: none | 2.36 |
| clk_nand2_x1 | typ | 169 / 213 | 182 / 226 | 116 / 140 | 185 | 314 | A 14, B 9 | 3.57 |
| clk_nand2_x2 | typ | 167 / 206 | 179 / 217 | 108 / 130 | 173 | 293 | A 9, B -18 | 3.84 |
| clk_xor2_x1 | typ | 177 / 223 | 188 / 234 | 126 / 150 | 193 | 314 | A -43, B 28 | 3.79 |
| clk_xor2_x2 | typ | 142 / 185 | 152 / 196 | 131 / 151 | 191 | 272 | A -35, B 58 | 4.47 |
| clk_and2_x1 | slow | 294 / 362 | 309 / 378 | 206 / 248 | 314 | 526 | A 1, B 45 | 3.44 |
| clk_ao21_x1 | slow | 227 / 285 | 229 / 286 | 202 / 240 | 309 | 408 | footless: none | 2.50 |
| clk_maj3_x1 | slow | 319 / 397 | 319 / 397 | 202 / 243 | 307 | 536 | footless: none | 2.01 |
| clk_maj3_x2 | slow | 316 / 386 | 317 / 386 | 184 / 223 | 285 | 507 | footless: none | 2.26 |
| clk_nand2_x1 | slow | 273 / 342 | 295 / 364 | 182 / 222 | 290 | 499 | A 20, B 28 | 3.42 |
| clk_nand2_x2 | slow | 268 / 328 | 290 / 351 | 168 / 205 | 274 | 464 | A 14, B 20 | 3.67 |
| clk_xor2_x1 | slow | 288 / 361 | 308 / 381 | 197 / 237 | 303 | 502 | A -59, B 47 | 3.64 |
| clk_xor2_x2 | slow | 227 / 295 | 244 / 313 | 205 / 237 | 288 | 429 | A -46, B 72 | 4.28 |

## Charge sharing in the maj3 tree

Every ordered pair of input vectors (u, then v: the tree nodes u discharged are still low when v
evaluates), on the Magic-C extracted cell. Worst droop: the lowest voltage of the dynamic node
that must stay high. Margin: that voltage minus the output inverter's trip point (DC sweep of
the cell's own inverter devices); the output must stay below 10 % VDD (worst glitch).

| cell | corner | pairs right | worst droop (V) | at pair (u -> v) | internal nodes then (V) | trip (V) | margin (V) | worst glitch (V) |
|---|---|---|---|---|---|---|---|---|
| clk_maj3_x1 | typ | all | 0.656 | 010 -> 011 (ABC) | n_n1 0.48, n_n2 0.13, n_n3 0.44 | 0.575 | 0.081 | 0.032 |
| clk_maj3_x1 | slow | all | 0.556 | 010 -> 011 (ABC) | n_n1 0.41, n_n2 0.12, n_n3 0.37 | 0.519 | 0.037 | 0.031 |
| clk_maj3_x2 | typ | all | 0.687 | 010 -> 011 (ABC) | n_n1 0.48, n_n2 0.14, n_n3 0.44 | 0.585 | 0.102 | 0.031 |
| clk_maj3_x2 | slow | all | 0.586 | 010 -> 011 (ABC) | n_n1 0.40, n_n2 0.13, n_n3 0.37 | 0.528 | 0.058 | 0.031 |

## Keeper: hold check

clk_maj3_x1 (schematic) held in evaluate for 10 us after A=1 B=0 C=0 (dp must
stay high; it shares charge with the tree nodes the vector before discharged, then leaks). Pass: the
output that must stay low is below 10 % VDD at the end.

| corner | keeper MPK0 | low output at the end (mV) | hold check |
|---|---|---|---|
| typ | present | -0.0 | pass |
| typ | removed | 36.6 | pass |
| slow | present | 0.0 | pass |
| slow | removed | 239.8 | FAIL |

## 8-bit carry slice beside the kit-cell adder

Bench: 66 adds from `tests/cases/adder8_vectors.txt` (0xFF + 0x01 among them), every sum bit and the carry
checked at typ and slow; then cin -> cout with a = 0xFF, b = 0x00 (all bits propagate) and
a0 -> s7 with a = 0xFE | a0, b = 0x01, both output edges (the worse is in the table).
Clocked: precharge 1 ns, evaluate 5 ns (the adds; the operands rise with CLK).
Timing decks: the timed input (cin, or a0) rises 1 ns into evaluate, when every other
signal (the lookahead's G and P too) has settled, so 'excluded' is the delay of that path alone;
'included' adds the clocked cells' precharge time (the largest Liberty
min_pulse_width_low of the x1 cells), which every add must also wait for. The kit adder has no
precharge: both columns are its delay. Energy per add: VDD x charge from VDD over the whole
vector run, divided by the adds (same period for both). Area: the cells' LEF sizes (kit LEF for
the kit adder); the clocked slice needs taps besides (one per row).

Block, ripple carry (OpenROAD, one bit per row, flow/slice_rows.tcl): kit DRC 0 errors, kit LVS netlists match, routing DRC 0; core 51.36 x 40.32 um, cell area 1238.63 um2. Flow report: reports/clocked_block.md (and .png). Extracted as one block with Magic (C) for the bench.

Block, 2-bit lookahead carry (OpenROAD, one bit per row, flow/slice_rows.tcl): kit DRC 0 errors, kit LVS netlists match, routing DRC 0; core 76.8 x 40.32 um, cell area 1848.269 um2. Flow report: reports/clocked_block_lookahead.md (and .png). Extracted as one block with Magic (C) for the bench.

| adder (netlist) | corner | adds right | cin->cout (ps) | per bit excl. / incl. precharge (ps) | a0->s7 (ps) | a0->s7 incl. precharge (ps) | energy/add (fJ) | cell area (um2) |
|---|---|---|---|---|---|---|---|---|
| clocked, ripple (block, Magic C) | typ | 66 of 66 | 2270 | 284 / 308 | 2193 | 2390 | 855 | 1238.6 |
| clocked, ripple (block, Magic C) | slow | 66 of 66 | 3735 | 467 / 506 | 3606 | 3920 | 691 | 1238.6 |
| clocked, ripple (cells Magic C, no wires) | typ | 66 of 66 | 1568 | 196 / 221 | 1539 | 1736 | 644 | 1238.6 |
| clocked, ripple (cells Magic C, no wires) | slow | 66 of 66 | 2585 | 323 / 362 | 2534 | 2847 | 521 | 1238.6 |
| kit cells (cells Magic C, no wires) | typ | 66 of 66 | 1054 | 132 / 132 | 1102 | 1102 | 215 | 428.2 |
| kit cells (cells Magic C, no wires) | slow | 66 of 66 | 1638 | 205 / 205 | 1721 | 1721 | 171 | 428.2 |
| clocked, 2-bit lookahead (block, Magic C) | typ | 66 of 66 | 975 | 122 / 147 | 1717 | 1914 | 1708 | 1848.3 |
| clocked, 2-bit lookahead (block, Magic C) | slow | 66 of 66 | 1601 | 200 / 239 | 2810 | 3123 | 1381 | 1848.3 |
| clocked, 2-bit lookahead (cells Magic C, no wires) | typ | 66 of 66 | 709 | 89 / 113 | 1236 | 1433 | 1166 | 1848.3 |
| clocked, 2-bit lookahead (cells Magic C, no wires) | slow | 66 of 66 | 1155 | 144 / 184 | 2024 | 2338 | 942 | 1848.3 |

OpenSTA on each routed block with the clocked Liberty (views/lib_clocked data), CLK as the clock
(low 1 ns, high 5 ns), OpenROAD's parasitics (SPEF), inputs arriving at the
evaluate edge: arrival after that edge. It reads every cell with no warning and checks the
precharge and evaluate minimum pulse widths; its delays come from single cells at 2-8 fF and
are shorter than the bench on the Magic-extracted block.

| slice | corner | cin->cout STA (ps) | a0->s7 STA (ps) | warnings | pulse-width or timing violations |
|---|---|---|---|---|---|
| ripple | typ | 1852 | 1843 | 0 | none |
| ripple | slow | 2994 | 2982 | 0 | none |
| 2-bit lookahead | typ | 716 | 1476 | 0 | none |
| 2-bit lookahead | slow | 1146 | 2375 | 0 | none |

## Why the sizes are what they are

- The layout engine draws one W per row (every nMOS `wn`, every pMOS `wp`). A domino output inverter
  wants a strong pMOS and a weak nMOS; here its nMOS is as wide as the tree's. Tried instead: a
  2-high nMOS stack in the inverter (`inv_n_stack 2`: the dynamic node then drives two gates, 12-15 %
  slower in the sweep, so 1) and a 2-finger inverter pMOS (`inv_fingers 2`: no routable placement for
  nand2 or maj3 in one row).
- wp sets precharge, keepers and the inverter pMOS at once. The sweep favours wp 0.5-0.8 with wn
  0.8-1.0; in layout maj3 does not route with wn 0.8 (wp 0.5) or wp 0.8 (wn 0.6 or 1.0), so x1 is
  wn 0.6 / wp 0.5 (about 5 % from the best routable point of the sweep at typ).
- The foot: nand2 and xor2 keep a CLK foot (their inputs may come from flip-flops, high in
  precharge). A footed maj3 did not route at any size tried (wn 0.6-1.0, wp 0.3-0.5, z3 budget 20 and
  100); the maj3 cells are footless, which the carry chain allows (every maj3 input comes from a
  clocked cell or from operands that rise with CLK, low in precharge). Footless inputs must never be
  high while CLK is low: they would fight the precharge pMOS (stated in the cell file and the Liberty
  header; no timing check can express it).
- x2: the engine found no single-row layout for nand2 or maj3 with wn 0.8-1.0 or wp 0.8; their x2 is
  wn 0.6 / wp 0.6 (only the pMOS side grows, so the output drive grows by about 20 %, not 2x). xor2_x2 is
  wn 1.0 / wp 0.5 (stronger trees). A real x2 needs folded devices (the engine rewrite).
- Keepers: cross-coupled (MPK0 on dp gated by dn). While both nodes are high both keepers are off, so
  they never fight the falling side and need no ratio; they hold the high side once the other side has
  fallen. Without MPK0 the maj3 loses its low output in a 10 us evaluate at slow (hold table).

## Where the speed goes

- Schematic, the clocked maj3 ripple is 110-125 ps per bit at typ (two clocked loads per carry).
  Each cell extracted alone (Magic C) it is 196 ps per bit; in the routed block 283 ps per bit. The
  cells' own wiring (dp, dn and the inputs run across 17-22 columns on Metal1/Metal2) costs about
  50 %; the carry wire to the next row and the sum xor's input cost the rest.
- The 2-bit generate/propagate slice (clk_and2 g and P, clk_ao21 G and the carry c_i+2 = G | P c_i,
  a maj3 for the odd carries off the chain) crosses 4 clocked ao21 from cin to cout instead of 8 maj3:
  89 ps per bit with the cells extracted and no wires, 122 ps per bit in its routed block (typ). It
  costs 40 cells instead of 24 (1.5x the area) and 2x the energy of the ripple slice.
- The kit ripple adder (xor2/xnor2/and2/nand2/a21oi/o21ai, one inverting gate per bit on the carry)
  is extracted cell by cell with the same Magic C and no wires: 132 ps per bit at typ, 205 at slow.
- On equal terms (cells extracted, no wires on either side) the lookahead slice beats it at typ:
  89 ps per bit with the precharge excluded, 113 with it included, against 132; at slow 144 / 184
  against 205. The ripple slice loses in every form (196 per bit on equal terms).
- On equal terms, the kit adder routed by OpenROAD and extracted the same way (`make kit-adder`,
  reports/kit_adder_block.md) is 154.8 ps per bit at typ, 242.1 at slow: our routed lookahead block is
  121.8 / 200.1 with the precharge excluded and 146.5 / 239.3 with it included: it wins at typ (5 %) and
  at slow (1 %), by structure and layout, on the same bench:
  - the carry ao21 (c_i+2) sits in the even row between the maj3 and the sum xor of bit i, so every load
    of c_i is in one row (it was in the odd row: 1110 -> 1076 ps cin->cout at typ);
  - clk_ao21_x1 takes wp 0.6 (inverter pMOS, precharge, keepers; 1265 -> 1110 ps in the block) and its
    layout is the one z3 finds at budget 30 (not the placer's optimum found at 100: 1076 -> 975 ps).
    No wider nMOS routes (wn 0.7-1.0 or wp 0.7-0.8, z3 budget 100 and 400; a 2-finger inverter pMOS
    neither). Alone the budget-30 cell is slower (clk->Y 141 against 134 ps, Liberty data); in the block
    it is faster: its pins make shorter carry routes (not measured net by net: the flat extraction
    loses the internal net names).
  - The block flow of main, with the cells as they were, gives 1265 ps (158 ps per bit excl.), not the
    1046 ps committed before: the router changed since (no Vref stripe, new floorplan), and the old
    figure no longer reproduces. The rising complement rail (cin = 0) is the slower edge throughout.
- Target (cin->cout per bit below the kit adder's at typ): met by the lookahead slice with the cells
  extracted alone (89 and 113 < 132 ps) and routed, both extracted, with the precharge included (146.5
  against 154.8); missed by the ripple slice (whose routed block was not re-run here: its numbers are
  those of the earlier flow).
- OpenSTA with the clocked Liberty gives shorter delays than the bench (lookahead cin->cout 716 ps
  against 975 ps on the extracted block): the tables come from single cells at 2-8 fF, the block's
  carries drive three cells and a row-to-row wire. Use the bench numbers; the Liberty is for timing
  closure with that margin in mind.
- What would help next: folded or per-device widths in the layout engine (a weak keeper, a strong inverter pMOS, shorter
  dynamic nodes).

## Charge sharing: what remains

- The worst case in the maj3 tree is 010 -> 011: after 010 discharged dn through A_N, B, C_N, the
  nodes n_n1 and n_n3 are still low when 011 evaluates, A_N = 1 connects dn to them, and dn drops to
  0.66 V (typ) / 0.56 V (slow) before the keeper MPK1 (turned on by the falling dp) pulls it back. The
  output inverter's trip point is 0.58 / 0.52 V, so 81 mV (typ) and 37 mV (slow) of margin remain; the
  output that must stay low peaks at 32 mV. Thin at slow. The remedy the thesis's clocked form leaves
  open is a precharge pMOS on n_n1 (one more device, and a net more to route); not done.
- Energy: 855 fJ per add in the routed ripple block and 1708 fJ in the lookahead block, against 215 fJ for
  the kit adder's cells and 268 fJ for its routed block (lookahead: 6.4x the routed kit adder; cell area
  1848 against 428 um2, 4.3x): every clocked node is precharged and one rail of every pair discharges
  every cycle, and CLK drives every cell (24 or 40).
