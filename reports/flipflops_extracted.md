# Flip-flops after layout (Magic-extracted)

Written by `python -m characterisation.ff_extracted` (numbers: `reports/flipflops_extracted.json`): the engine v2 layouts of `make ff-cells`, Magic-extracted (C), on the bench of `reports/flipflops_study.md` (18.6 ps slews, Q loaded by four sg13g2_inv_1, clk->Q 50 %/50 %, setup where clk->Q grows 10 %). The kit flip-flop's own layout (kit GDS) is extracted the same way (Magic, C) and run on the same bench: the bold rows compare on equal terms. Schematic rows from `reports/flipflops_study.json`.

## typ

| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |
|---|---|---|---|---|---|---|
| dff_r | extracted | 243 / 346 | -33 | 166 | **313** | 89.51 |
| sg13g2_dfrbp_1 | kit, extracted | 237 / 224 | 188 | -32 | **425** | 52.62 |
| dff_r | schematic | 163 / 176 | -26 | 88 | 150 |  |
| sg13g2_dfrbp_1 | kit, schematic | 212 / 186 | 119 | -23 | 330 | 52.62 |
| sdff | extracted | 316 / 349 | -50 | 183 | **299** | 96.77 |
| sg13g2_sdfbbp_1 | kit, extracted | 384 / 325 | 244 | -132 | **628** | 63.50 |
| sdff | schematic | 203 / 209 | -37 | 122 | 173 |  |
| sg13g2_sdfbbp_1 | kit, schematic | 312 / 262 | 173 | -91 | 485 | 63.50 |

Energy and leakage at typ, extracted both sides (the study's bench: energy per 2 ns cycle from VDD at activity 0 and 1, leakage in the four CLK/Q states):

| flip-flop | netlist | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) |
|---|---|---|---|
| dff_r | extracted | 45.0 / 72.3 | 72.96 / 68.01 / 0.37 / 0.49 |
| sg13g2_dfrbp_1 | kit, extracted | 29.1 / 76.6 | 0.48 / 10.60 / 12.23 / 4.05 |
| sdff | extracted | 59.6 / 90.8 | 297.60 / 296.41 / 0.42 / 0.52 |
| sg13g2_sdfbbp_1 | kit, extracted | 31.2 / 80.9 | 0.75 / 5.43 / 9.10 / 11.04 |

- dff_r against sg13g2_dfrbp_1 at typ: energy 1.54 x (a=0) and 0.94 x (a=1), worst-state leakage 6.0 x (ours leaks with CLK low: the precharged sense stage).
- sdff against sg13g2_sdfbbp_1 at typ: energy 1.91 x (a=0) and 1.12 x (a=1), worst-state leakage 27.0 x (ours leaks with CLK low: the precharged sense stage).

## slow

| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |
|---|---|---|---|---|---|---|
| dff_r | extracted | 390 / 573 | -46 | 272 | **526** | 89.51 |
| sg13g2_dfrbp_1 | kit, extracted | 368 / 355 | 318 | -34 | **685** | 52.62 |
| dff_r | schematic | 258 / 283 | -37 | 136 | 246 |  |
| sg13g2_dfrbp_1 | kit, schematic | 327 / 292 | 203 | -32 | 530 | 52.62 |
| sdff | extracted | 511 / 571 | -75 | 293 | **496** | 96.77 |
| sg13g2_sdfbbp_1 | kit, extracted | 607 / 514 | 393 | -215 | **1000** | 63.50 |
| sdff | schematic | 322 / 336 | -55 | 188 | 281 |  |
| sg13g2_sdfbbp_1 | kit, schematic | 488 / 411 | 281 | -151 | 770 | 63.50 |

Energy and leakage at slow, extracted both sides (the study's bench: energy per 2 ns cycle from VDD at activity 0 and 1, leakage in the four CLK/Q states):

| flip-flop | netlist | energy/cycle a=0 / a=1 (fJ) | leakage CLK0Q0 / CLK0Q1 / CLK1Q0 / CLK1Q1 (nW) |
|---|---|---|---|
| dff_r | extracted | 36.4 / 58.0 | 83.70 / 75.68 / 1.65 / 1.80 |
| sg13g2_dfrbp_1 | kit, extracted | 23.4 / 61.0 | 2.35 / 14.63 / 15.58 / 6.92 |
| sdff | extracted | 48.2 / 72.9 | 334.31 / 330.87 / 1.95 / 1.97 |
| sg13g2_sdfbbp_1 | kit, extracted | 25.1 / 65.0 | 10.26 / 8.78 / 12.99 / 15.78 |

- dff_r against sg13g2_dfrbp_1 at slow: energy 1.56 x (a=0) and 0.95 x (a=1), worst-state leakage 5.4 x (ours leaks with CLK low: the precharged sense stage).
- sdff against sg13g2_sdfbbp_1 at slow: energy 1.92 x (a=0) and 1.12 x (a=1), worst-state leakage 21.2 x (ours leaks with CLK low: the precharged sense stage).

