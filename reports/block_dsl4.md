# OpenROAD block: block_dsl4

`make block NETLIST=tests/cases/block_dsl4.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_dsl4/result.json. Verdict: **FAIL (STA typ, STA slow, STA fast)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (100 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 3 rows |
| STA typ | FAIL | no timed path (OpenSTA: No paths found / worst slack INF): cells without arcs: cmos2diff, dsl_load, dsl_xor2_x1, vref_bias |
| STA slow | FAIL | no timed path (OpenSTA: No paths found / worst slack INF): cells without arcs: cmos2diff, dsl_load, dsl_xor2_x1, vref_bias |
| STA fast | FAIL | no timed path (OpenSTA: No paths found / worst slack INF): cells without arcs: cmos2diff, dsl_load, dsl_xor2_x1, vref_bias |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 16 of 16 vectors right |
| post-layout sim slow | PASS | 16 of 16 vectors right |
| Verilog reference | PASS | 16 of 16 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_dsl4.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 12 / 75 |
| cell mix | cmos2diff 5, diff2cmos 1, dsl_load 1, dsl_xor2_x1 4, endcap_left 3, endcap_right 3, fill_1 7, fill_2 7, fill_4 37, tap 6, vref_bias 1 |
| floorplan | 3 rows, core 57.12 x 15.12 um (863.654 um2), widest cell 12.48 um |
| utilisation (logic cells / core) | 45.9 % |
| routed wire length (signal) | 270.48 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | no timed path |
| STA slow (virtual clock 10.0 ns) | no timed path |
| STA fast (virtual clock 10.0 ns) | no timed path |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 1.7 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_dsl4.vec (16), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst arrival on the Liberty (input slew 50 ps, 5 fF on the outputs, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst arrival (ns) |
|---|---|---|
| typ | 2.991 | None |
| slow | 6.309 | None |

True/complement routed length mismatch over 10 differential pairs: median 19 %, worst 29 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_xor2_x1, vref_bias.
Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not timed: cmos2diff, dsl_load, dsl_xor2_x1, vref_bias.

![routed block](block_dsl4.png)
