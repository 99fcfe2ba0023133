# 4-bit scan register of kit cells, routed and Magic-extracted

Written by `python -m demonstrators.scanreg_kit_extracted` (`make kit-register`; numbers: `reports/scanreg_kit_extracted.json`). Four sg13g2_sdfbbp_1 (SCD of bit i on Q of bit i-1, CLK and SCE shared, RESET_B and SET_B held high) placed and routed by OpenROAD on the kit's CoreSite rows (`flow/kit_block.py`: kit LEF and Liberty, Metal2-Metal5, Metal1 follow-pins and a Metal4/Metal5 ring), core 22.08 x 18.9 um, cells 254.0 um2; routing DRC 0, kit DRC 0 items, kit LVS match. Merged with the kit's GDS and extracted flat by Magic (C), as `make scanreg-extracted` extracts our block. Same bench and pattern as `reports/scanreg.md` (shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1; 18.6 ps edges, Q3 loaded by four sg13g2_inv_1, 50 % duty, bisection to 1 ps).

| register | corner | pattern at 2 ns | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sg13g2_sdfbbp_1, routed block, extracted | typ | correct | 637 | 1.57 |
| 4 x sdff, extracted block | typ | correct | 592 | 1.69 |
| 4 x sg13g2_sdfbbp_1, schematic | typ | correct | 462 | 2.16 |
| 4 x sg13g2_sdfbbp_1, routed block, extracted | slow | correct | 1022 | 0.98 |
| 4 x sdff, extracted block | slow | correct | 980 | 1.02 |
| 4 x sg13g2_sdfbbp_1, schematic | slow | correct | 740 | 1.35 |
| 4 x sg13g2_sdfbbp_1, routed block, extracted | fast | correct | 416 | 2.41 |
| 4 x sdff, extracted block | fast | correct | 392 | 2.55 |
| 4 x sg13g2_sdfbbp_1, schematic | fast | correct | 302 | 3.31 |

- typ: our extracted register shifts at 1.69 GHz, the kit's extracted at 1.57 GHz: ours is 1.08 x the kit's (we win).
- slow: our extracted register shifts at 1.02 GHz, the kit's extracted at 0.98 GHz: ours is 1.04 x the kit's (we win).
- fast: our extracted register shifts at 2.55 GHz, the kit's extracted at 2.41 GHz: ours is 1.06 x the kit's (we win).

Both blocks are extracted the same way (Magic C, flat, wires included); the kit block is routed by OpenROAD, ours by its own Metal4/Metal5 scan-chain and clock straps (`demonstrators/scanreg_layout.py`).
