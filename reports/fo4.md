# Extracted FO4 delay: engine v1, engine v2, kit

Written by `make fo4` (characterisation/fo4_extracted.py). Every netlist is Magic-extracted (C, `ext2spice cthresh 0`) from its GDS: our cells from build/ (v1 rebuilt from the same cell file with `engine v1`), the kit cells from the kit's own sg13g2_stdcell.gds. Bench: characterisation.benches.dcvs_fo4_deck (ideal source, two stages of the DUT's kind, the DUT, its loads). Delay = mean of the four edges (Q rise/fall, QB rise/fall) at VDD/2, in ps. The kit side gives both polarities as a user needs them: the cell plus an inverter (complement inputs unused).

## FO4 of every DCVS x1 cell

| cell | corner | library engine | v1 ps | v2 ps | v2 / v1 | library ps | kit cells | kit ps | library / kit |
|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2_x1 | typ | v2 | 424 | 456.5 | 1.077 | 456.5 | sg13g2_nand2_1 + inv_1 | 163.1 | 2.8 |
| dcvs_xor2_x1 | typ | v2 | 518.5 | 522.3 | 1.007 | 522.3 | sg13g2_xor2_1 + inv_1 | 299.8 | 1.74 |
| dcvs_maj3_x1 | typ | v2 | 571.6 | 579.6 | 1.014 | 579.6 | sg13g2_nand2_1 x2 + o21ai_1 + inv_1 | 271.6 | 2.13 |
| dcvs_nand2_x1 | slow | v2 | 706.9 | 781 | 1.105 | 781 | sg13g2_nand2_1 + inv_1 | 258.8 | 3.02 |
| dcvs_xor2_x1 | slow | v2 | 832.8 | 839 | 1.007 | 839 | sg13g2_xor2_1 + inv_1 | 473.4 | 1.77 |
| dcvs_maj3_x1 | slow | v2 | 861.7 | 867.7 | 1.007 | 867.7 | sg13g2_nand2_1 x2 + o21ai_1 + inv_1 | 433 | 2 |

## Drive: x2 and x1 each driving 16 x1 inputs

Target (issue 9): x1 delay / x2 delay at least the kit's sg13g2_nand2_1 / sg13g2_nand2_2 ratio on the same bench (nand2_2 + inv_2 against nand2_1 + inv_1, each driving 16 nand2_1 + inv_1 inputs). This bench runs at a 10 ns period (an x1 driving 16 inputs needs more than 2 ns per edge at slow).

| cell | corner | engine | x1 ps | x2 ps | x1 / x2 | kit nand2_1 ps | kit nand2_2 ps | kit ratio | met |
|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2_x2 | typ | v2 | 831.5 | 434.1 | 1.915 | 320 | 214 | 1.495 | yes |
| dcvs_xor2_x2 | typ | v2 | 1070.6 | 600.3 | 1.783 | 320 | 214 | 1.495 | yes |
| dcvs_maj3_x2 | typ | v2 | 1022.3 | 634.5 | 1.611 | 320 | 214 | 1.495 | yes |
| dcvs_nand2_x2 | slow | v2 | 1431.5 | 699 | 2.048 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_xor2_x2 | slow | v2 | 1740.3 | 949.6 | 1.833 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_maj3_x2 | slow | v2 | 1648.6 | 1003.7 | 1.643 | 500.9 | 336.6 | 1.488 | yes |

## Drive: x4 and x1 each driving 16 x1 inputs

Target (issue 9): x1 delay / x4 delay at least the kit's sg13g2_nand2_1 / sg13g2_nand2_2 ratio on the same bench (nand2_2 + inv_2 against nand2_1 + inv_1, each driving 16 nand2_1 + inv_1 inputs; the kit has no nand2_4, so x4 meets the x2 reference). This bench runs at a 10 ns period (an x1 driving 16 inputs needs more than 2 ns per edge at slow).

| cell | corner | engine | x1 ps | x4 ps | x1 / x4 | kit nand2_1 ps | kit nand2_2 ps | kit ratio | met |
|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2_x4 | typ | v2 | 831.5 | 322.5 | 2.578 | 320 | 214 | 1.495 | yes |
| dcvs_xor2_x4 | typ | v2 | 1070.6 | 425.5 | 2.516 | 320 | 214 | 1.495 | yes |
| dcvs_maj3_x4 | typ | v2 | 1022.3 | 489.5 | 2.088 | 320 | 214 | 1.495 | yes |
| dcvs_nand2_x4 | slow | v2 | 1431.5 | 520.4 | 2.751 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_xor2_x4 | slow | v2 | 1740.3 | 669.5 | 2.599 | 500.9 | 336.6 | 1.488 | yes |
| dcvs_maj3_x4 | slow | v2 | 1648.6 | 777.5 | 2.12 | 500.9 | 336.6 | 1.488 | yes |
