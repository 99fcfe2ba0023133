# Flip-flops after layout (Magic-extracted)

Written by `python -m characterisation.ff_extracted` (numbers: `reports/flipflops_extracted.json`): the engine v2 layouts of `make ff-cells`, Magic-extracted (C), on the bench of `reports/flipflops_study.md` (18.6 ps slews, Q loaded by four sg13g2_inv_1, clk->Q 50 %/50 %, setup where clk->Q grows 10 %). The kit flip-flop's own layout (kit GDS) is extracted the same way (Magic, C) and run on the same bench: the bold rows compare on equal terms. Schematic rows from `reports/flipflops_study.json`.

## typ

| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |
|---|---|---|---|---|---|---|
| dff_r | extracted | 252 / 322 | -36 | 159 | **286** | 89.51 |
| sg13g2_dfrbp_1 | kit, extracted | 237 / 224 | 188 | -32 | **425** | 52.62 |
| dff_r | schematic | 163 / 176 | -26 | 88 | 150 |  |
| sg13g2_dfrbp_1 | kit, schematic | 212 / 186 | 119 | -23 | 330 | 52.62 |
| sdff | extracted | 369 / 408 | -62 | 225 | **347** | 116.12 |
| sg13g2_sdfbbp_1 | kit, extracted | 384 / 325 | 244 | -133 | **628** | 63.50 |
| sdff | schematic | 230 / 233 | -43 | 133 | 190 |  |
| sg13g2_sdfbbp_1 | kit, schematic | 312 / 262 | 173 | -91 | 485 | 63.50 |

## slow

| flip-flop | netlist | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | clk->Q + setup (ps) | area (um2) |
|---|---|---|---|---|---|---|
| dff_r | extracted | 405 / 532 | -52 | 259 | **479** | 89.51 |
| sg13g2_dfrbp_1 | kit, extracted | 368 / 355 | 318 | -34 | **685** | 52.62 |
| dff_r | schematic | 258 / 283 | -37 | 136 | 246 |  |
| sg13g2_dfrbp_1 | kit, schematic | 327 / 292 | 203 | -32 | 530 | 52.62 |
| sdff | extracted | 603 / 674 | -93 | 363 | **581** | 116.12 |
| sg13g2_sdfbbp_1 | kit, extracted | 607 / 514 | 393 | -215 | **1000** | 63.50 |
| sdff | schematic | 368 / 377 | -63 | 202 | 314 |  |
| sg13g2_sdfbbp_1 | kit, schematic | 488 / 411 | 281 | -151 | 770 | 63.50 |

