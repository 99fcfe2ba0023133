# OpenROAD block: block_mixed

`make block NETLIST=tests/cases/block_mixed.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_mixed/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 4 taps per row in the same columns in all 8 rows |
| STA typ | PASS | worst slack 0.0406 ns, arrival 9.959 ns (cin_n -> flag) |
| STA slow | PASS | worst slack -8.5679 ns, arrival 18.568 ns (cin_n -> flag) |
| STA fast | PASS | worst slack 3.8938 ns, arrival 6.106 ns (cin_n -> flag) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 12 of 12 vectors right |
| post-layout sim slow | PASS | 12 of 12 vectors right |
| Verilog reference | PASS | 12 of 12 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_mixed.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 44 / 588 |
| cell mix | cmos2dcvs 1, cmos2diff 1, dcvs_buf_x2 1, dcvs_buf_x4 1, dcvs_maj3_x1 3, dcvs_maj3_x2 4, dcvs_maj3_x4 1, dcvs_nand2_x1 3, dcvs_nand2_x2 3, dcvs_nand2_x4 1, dcvs_xor2_x1 8, dcvs_xor2_x2 7, dcvs_xor2_x4 1, diff2cmos 1, dsl_load 1, dsl_maj3_x1 1, dsl_nand2_x1 1, dsl_nand2_x2 1, dsl_xor2_x1 1, dsl_xor2_x2 1, endcap_left 8, endcap_right 8, fill_1 39, fill_2 26, fill_4 431, tap 32, vref_bias 1, vref_trim 1 |
| floorplan | 8 rows, core 151.68 x 40.32 um (6115.738 um2), widest cell 17.28 um |
| utilisation (logic cells / core) | 23.8 % |
| routed wire length (signal) | 2699.55 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 9.959 ns, slack 0.0406 ns, cin_n -> flag |
| STA slow (virtual clock 10.0 ns) | arrival 18.568 ns, slack -8.5679 ns, cin_n -> flag |
| STA fast (virtual clock 10.0 ns) | arrival 6.106 ns, slack 3.8938 ns, cin_n -> flag |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 15.5 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_mixed.vec (12), 15.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst arrival on the Liberty (input slew 50 ps, 5 fF on the outputs, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst arrival (ns) | STA / post-layout |
|---|---|---|---|
| typ | 5.297 | 9.959 | 1.88 |
| slow | 8.854 | 18.568 | 2.10 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 58 differential pairs: median 7 %, worst 58 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_maj3_x1, dsl_nand2_x1, dsl_nand2_x2, dsl_xor2_x1, dsl_xor2_x2, vref_bias, vref_trim.
Cells with signal pins but no timing arcs in the Liberty, so paths through them are not timed: vref_trim.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block.png)
