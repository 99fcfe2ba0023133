# 4-bit scan register (schematic, ngspice)

Written by `python -m demonstrators.scanreg` (numbers: `reports/scanreg.json`); bench in the module's docstring. Pattern `tests/cases/scan_pattern.txt`: shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1. Schematic netlists (no layout of the register exists yet).

| register | corner | pattern at 2 ns (shift + parallel load) | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sdff | typ | correct | 371 | 2.70 |
| 4 x sdff | slow | correct | 603 | 1.66 |
| 4 x sg13g2_sdfbbp_1 | typ | correct | 462 | 2.16 |
| 4 x sg13g2_sdfbbp_1 | slow | correct | 740 | 1.35 |

What limits our register (seen at typ: correct at 371 ps, at 360 ps Q3 still reads 0.67-0.70 V at the end of
two cycles where it falls): the SR latch's drivers act only while CLK is high (sb / rb return to the
precharged state when CLK falls), so a Q edge that has not finished by the falling CLK edge is completed by
the 0.30 um keepers alone, too slowly for a four-inverter load. With 50 % duty the CLK-high phase must cover
clk->Q plus most of Q's transition; the clk->Q + setup sum (190 ps at typ) is not the limit. Stronger keepers,
or a clock with a longer high phase, would raise the frequency; neither is tried yet. The Liberty says the
same: sdff's CLK min_pulse_width_high is 191 ps at typ and 312 ps at slow (views/lib/imslice_ff_*.lib), about
half of the shortest periods found here (371 / 603 ps).
