# Flip-flops (issue 10): state and numbers

The six cells are data (`cells/seq/*.cell`, style `dcvs_ff`, topology `sa`): a precharged clocked DCVS stage whose tree pair the synthesiser makes from the cell's next-state function (scan mux, enable hold path inside the tree), then a symmetric SR latch; RESET_B / SET_B act on the amplifier's outputs. Why this topology and these sizes: `reports/flipflops_study.md`. Numbers below are **schematic**, on the study's bench (18.6 ps slews, Q loaded by four sg13g2_inv_1), kit cells on the same bench. Layouts: `reports/flipflops_layout.md`; after extraction beside the kit's extracted layouts: `reports/flipflops_extracted.md`; the Liberty (from the extracted layouts): `reports/flipflops_liberty.md`.

## typ

| candidate | kind | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) | devices | total W (um) | area (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | kit | 212 / 186 | 119 | -23 | **330** | 21.4 / 59.3 | 0.48 / 8.38 / 5.75 / 5.75 | 35 | – | 52.62 |
| sg13g2_sdfbbp_1 | kit | 312 / 262 | 173 | -91 | **485** | 21.1 / 62.5 | 0.75 / 7.67 / 12.71 / 15.02 | 49 | – | 63.50 |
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

## 4-bit scan register (schematic; `reports/scanreg.md`)

| register | corner | pattern at 2 ns | max shift frequency (GHz) |
|---|---|---|---|
| 4 x sdff | fast | correct | 4.46 |
| 4 x sdff | slow | correct | 1.88 |
| 4 x sdff | typ | correct | 3.05 |
| 4 x sg13g2_sdfbbp_1 | fast | correct | 3.31 |
| 4 x sg13g2_sdfbbp_1 | slow | correct | 1.35 |
| 4 x sg13g2_sdfbbp_1 | typ | correct | 2.16 |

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
