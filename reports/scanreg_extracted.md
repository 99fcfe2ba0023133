# 4-bit scan register, laid out and Magic-extracted

Written by `python -m demonstrators.scanreg_extracted` (numbers: `reports/scanreg_extracted.json`). Layout: `make scanreg-layout` (four sdff of engine v2, one per slice row, odd rows mirrored; CLK/SE/SE_N on Metal5, the scan chain on Metal4, rails strapped on Metal3), 23.04 x 20.16 um = 464.49 um2. Extracted as one block by Magic (C). Bench and pattern as `reports/scanreg.md` (shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1); the schematic rows beside it are from `reports/scanreg.json`.

| register | corner | pattern at 2 ns | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sdff, extracted block | typ | correct | 592 | 1.69 |
| 4 x sdff, schematic | typ | correct | 328 | 3.05 |
| 4 x sg13g2_sdfbbp_1, schematic | typ | correct | 462 | 2.16 |
| 4 x sdff, extracted block | slow | correct | 980 | 1.02 |
| 4 x sdff, schematic | slow | correct | 533 | 1.88 |
| 4 x sg13g2_sdfbbp_1, schematic | slow | correct | 740 | 1.35 |
| 4 x sdff, extracted block | fast | correct | 392 | 2.55 |
| 4 x sdff, schematic | fast | correct | 224 | 4.46 |
| 4 x sg13g2_sdfbbp_1, schematic | fast | correct | 302 | 3.31 |

The kit register on these terms (four sg13g2_sdfbbp_1 routed by OpenROAD, merged with the kit GDS and Magic-extracted the same way) is in `reports/scanreg_kit_extracted.md`; the schematic rows above are not equal terms. Our extracted block needs 1.7-1.8x the period of our own schematic register: the sense amplifier evaluates only while CLK is high, and extracted its outputs sb / rb carry 5-6 fF of wiring on top of their devices' gate and diffusion capacitance (about 1 fF of it between the two), so the evaluation and the Q crossing that must fit in that half period take longer (where the time goes, and the sizes chosen for it: `reports/ffspeed.md`).
