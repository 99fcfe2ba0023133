# 4-bit scan register (schematic, ngspice)

Written by `python -m demonstrators.scanreg` (numbers: `reports/scanreg.json`); bench in the module's docstring. Pattern `tests/cases/scan_pattern.txt`: shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1. Schematic netlists; the laid-out register, extracted, beside the kit's routed register: `reports/scanreg_extracted.md`, `reports/scanreg_kit_extracted.md`.

| register | corner | pattern at 2 ns (shift + parallel load) | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sdff | typ | correct | 328 | 3.05 |
| 4 x sdff | slow | correct | 533 | 1.88 |
| 4 x sdff | fast | correct | 224 | 4.46 |
| 4 x sg13g2_sdfbbp_1 | typ | correct | 462 | 2.16 |
| 4 x sg13g2_sdfbbp_1 | slow | correct | 740 | 1.35 |
| 4 x sg13g2_sdfbbp_1 | fast | correct | 302 | 3.31 |

What limits our register: the sense amplifier evaluates, and the SR latch's drivers act, only while CLK is
high (sb / rb return to the precharged state when CLK falls), so with 50 % duty the CLK-high half must hold
the amplifier's evaluation and most of the Q / Q_N crossing; the clk->Q + setup sum is not the limit. sdff is
sized for that work (clocked tail 2.0 um, tree and cross-coupled nMOS 1.0 um; `reports/ffspeed.md` measures
where the time goes after extraction and which sizes win there). The Liberty says the same: sdff's CLK
min_pulse_width_high (views/lib/imslice_ff_*.lib) is about half of the shortest periods found here.
