# 4-bit scan register (schematic, ngspice)

Written by `python -m demonstrators.scanreg` (numbers: `reports/scanreg.json`); bench in the module's docstring. Pattern `tests/cases/scan_pattern.txt`: shift 1 0 1 1 0 0 1 0 1 1 1 0, parallel 1 0 0 1. Schematic netlists (no layout of the register exists yet).

| register | corner | pattern at 2 ns (shift + parallel load) | shortest period (ps) | max shift frequency (GHz) |
|---|---|---|---|---|
| 4 x sdff | typ | correct | 371 | 2.70 |
| 4 x sdff | slow | correct | 603 | 1.66 |
| 4 x sg13g2_sdfbbp_1 | typ | correct | 462 | 2.16 |
| 4 x sg13g2_sdfbbp_1 | slow | correct | 740 | 1.35 |
