# 4-bit scan register (schematic, ngspice)

Written by `python -m demonstrators.scanreg` (numbers: `reports/scanreg.json`); bench in the module's docstring. Pattern `tests/cases/scan_pattern.txt`: shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1. Schematic netlists (no layout of the register exists yet).

| register | corner | pattern at 2 ns (shift + parallel load) | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sdff | typ | correct | 328 | 3.05 |
| 4 x sdff | slow | correct | 533 | 1.88 |
| 4 x sdff | fast | correct | 224 | 4.46 |
| 4 x sg13g2_sdfbbp_1 | typ | correct | 462 | 2.16 |
| 4 x sg13g2_sdfbbp_1 | slow | correct | 740 | 1.35 |
| 4 x sg13g2_sdfbbp_1 | fast | correct | 302 | 3.31 |

What limits our register: the sense amplifier evaluates only while CLK is high and the SR latch's drivers
act only while sb / rb are resolved (they precharge back shortly after CLK falls), so the evaluation plus
most of the Q / Q_N crossing must fit in the CLK-high half period; a pair left too far from crossing is
restored by the keepers to the old value. With 50 % duty the period is then about twice that CLK-high
work, not clk->Q + setup. sdff's tail, tree, cross-coupled pair and precharge
are sized for it (cells/seq/sdff.cell; the study, schematic and extracted, with what was tried and
rejected: reports/ffspeed.md). The Liberty's CLK min_pulse_width_high (views/lib/imslice_ff_*.lib) is the
same limit seen on one flip-flop.
