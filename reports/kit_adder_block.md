# 8-bit kit-cell adder, routed and Magic-extracted, beside our routed carry slices

Written by `python -m demonstrators.kit_adder_block` (`make kit-adder`; numbers: `reports/kit_adder_block.json`). The kit ripple adder of `demonstrators/adder8.py` (36 kit cells: xor2/xnor2/and2/nand2/a21oi/o21ai, one inverting gate per bit on the carry, mapped by hand as in `reports/clocked.md`; yosys + abc below) placed and routed by OpenROAD on the kit's CoreSite rows (`flow/kit_block.py`: kit LEF and Liberty, Metal2-Metal5, Metal1 follow-pins and a Metal4/Metal5 ring), core 28.8 x 26.46 um; routing DRC 0, kit DRC 0 items, kit LVS match. Merged with the kit's GDS and extracted flat by Magic (C), as our blocks are (`make carry-slice`).

Bench (`demonstrators/adder8.py`, the same for every row): 66 adds of `tests/cases/adder8_vectors.txt` (0xFF + 0x01 among them), every sum bit and the carry checked; cin -> cout with a = 0xFF, b = 0x00, a0 -> s7 with a = 0xFE | a0, b = 0x01, both edges (the worse in the table), 2 fF on every output. The clocked slices' 'incl. precharge' adds the largest x1 precharge time (min_pulse_width_low: typ 198 ps, slow 314 ps, fast 131 ps), which every add must also wait for; the kit adder has no precharge (both columns are its delay). Cell area: LEF sizes.

| adder | corner | adds right | cin->cout (ps) | per bit excl. precharge (ps) | per bit incl. precharge (ps) | a0->s7 (ps) | a0->s7 incl. precharge (ps) | energy/add (fJ) | cell area (um2) |
|---|---|---|---|---|---|---|---|---|---|
| kit cells, routed block (Magic C) | typ | 66 of 66 | 1239 | 154.8 | 154.8 | 1264 | 1264 | 268 | 428.2 |
| kit cells by yosys + abc, routed block (Magic C) | typ | 66 of 66 | 1350 | 168.7 | 168.7 | 1420 | 1420 | 266 | 411.9 |
| clocked, 2-bit lookahead (block, Magic C) | typ | 66 of 66 | 975 | 121.8 | 146.5 | 1717 | 1914 | 1708 | 1848.3 |
| clocked, ripple (block, Magic C) | typ | 66 of 66 | 2270 | 283.7 | 308.4 | 2193 | 2390 | 855 | 1238.6 |
| kit cells (cells Magic C, no wires) | typ | 66 of 66 | 1054 | 131.7 | 131.7 | 1102 | 1102 | 215 | 428.2 |
| kit cells, routed block (Magic C) | slow | 66 of 66 | 1937 | 242.1 | 242.1 | 1985 | 1985 | 214 | 428.2 |
| kit cells by yosys + abc, routed block (Magic C) | slow | 66 of 66 | 2110 | 263.7 | 263.7 | 2220 | 2220 | 213 | 411.9 |
| clocked, 2-bit lookahead (block, Magic C) | slow | 66 of 66 | 1601 | 200.1 | 239.3 | 2810 | 3123 | 1381 | 1848.3 |
| clocked, ripple (block, Magic C) | slow | 66 of 66 | 3735 | 466.8 | 506.0 | 3606 | 3920 | 691 | 1238.6 |
| kit cells (cells Magic C, no wires) | slow | 66 of 66 | 1638 | 204.7 | 204.7 | 1721 | 1721 | 171 | 428.2 |
| kit cells, routed block (Magic C) | fast | 66 of 66 | 831 | 103.9 | 103.9 | 844 | 844 | 332 | 428.2 |

- typ: cin->cout per bit, routed and extracted both: our lookahead slice 121.8 ps excl. / 146.5 ps incl. precharge against the kit adder's 154.8 ps: we win (0.946 x incl. precharge, 0.787 x excl.).
- slow: cin->cout per bit, routed and extracted both: our lookahead slice 200.1 ps excl. / 239.3 ps incl. precharge against the kit adder's 242.1 ps: we win (0.988 x incl. precharge, 0.827 x excl.).
- Routing costs the kit adder 23 ps per bit at typ (132 ps with its cells extracted alone, no wires; 155 ps routed).
- yosys + abc maps the same adder onto 39 kit cells (411.9 um2; routing DRC 0, kit DRC 0, kit LVS match): 168.7 ps per bit at typ, slower than the hand-mapped ripple (154.8 ps), so the target row reads the hand-mapped one (the kit at its best).
- Energy per add and area: the kit adder is far smaller and cheaper (see the table); the clocked slice precharges every node and clocks every cell each add.

