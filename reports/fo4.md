# Extracted FO4 delay: engine v1, engine v2, kit

Written by `make fo4` (characterisation/fo4_extracted.py). Every netlist is Magic-extracted (C, `ext2spice cthresh 0`) from its GDS: our cells from build/ (v1 rebuilt from the same cell file with `engine v1`), the kit cells from the kit's own sg13g2_stdcell.gds. Bench: characterisation.benches.dcvs_fo4_deck (ideal source, two stages of the DUT's kind, the DUT, its loads). Delay = mean of the four edges (Q rise/fall, QB rise/fall) at VDD/2, in ps. The kit side gives both polarities as a user needs them: the cell plus an inverter (complement inputs unused).

## FO4 of every DCVS x1 cell

| cell | corner | library engine | v1 ps | v2 ps | v2 / v1 | library ps | kit cells | kit ps | library / kit |
|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2_x1 | typ | v1 | 424 | 404.1 | 0.953 | 424 | sg13g2_nand2_1 + inv_1 | 163.1 | 2.6 |
| dcvs_xor2_x1 | typ | v2 | 518.5 | 522.2 | 1.007 | 522.2 | sg13g2_xor2_1 + inv_1 | 299.8 | 1.74 |
| dcvs_maj3_x1 | typ | v2 | 571.6 | 595.2 | 1.041 | 595.2 | sg13g2_nand2_1 x2 + o21ai_1 + inv_1 | 271.6 | 2.19 |
| dcvs_nand2_x1 | slow | v1 | 706.9 | 689.1 | 0.975 | 706.9 | sg13g2_nand2_1 + inv_1 | 258.8 | 2.73 |
| dcvs_xor2_x1 | slow | v2 | 832.8 | 838.9 | 1.007 | 838.9 | sg13g2_xor2_1 + inv_1 | 473.4 | 1.77 |
| dcvs_maj3_x1 | slow | v2 | 861.7 | 883.7 | 1.026 | 883.7 | sg13g2_nand2_1 x2 + o21ai_1 + inv_1 | 433 | 2.04 |

## Drive: x2 and x1 each driving 16 x1 inputs

Target (issue 9): x1 delay / x2 delay at least the kit's sg13g2_nand2_1 / sg13g2_nand2_2 ratio on the same bench (nand2_2 + inv_2 against nand2_1 + inv_1, each driving 16 nand2_1 + inv_1 inputs). This bench runs at a 10 ns period (an x1 driving 16 inputs needs more than 2 ns per edge at slow).

| cell | corner | engine | x1 ps | x2 ps | x1 / x2 | kit nand2_1 ps | kit nand2_2 ps | kit ratio | met |
|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2_x2 | typ | v2 | 734.6 | 404.6 | 1.816 | 320 | 214 | 1.495 | yes |
| dcvs_xor2_x2 | typ | v2 | 1070.4 | 586.9 | 1.824 | 320 | 214 | 1.495 | yes |
| dcvs_maj3_x2 | typ | v2 | 1038.2 | 641.2 | 1.619 | 320 | 214 | 1.495 | yes |
| dcvs_nand2_x2 | slow | v2 | 1210.3 | 648 | 1.868 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_xor2_x2 | slow | v2 | 1739.9 | 927.7 | 1.875 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_maj3_x2 | slow | v2 | 1667.9 | 1013.2 | 1.646 | 500.9 | 336.6 | 1.488 | yes |
