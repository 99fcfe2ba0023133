# OpenROAD block: block_dsl4

`make block NETLIST=tests/cases/block_dsl4.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_dsl4/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 3 rows |
| STA typ | PASS | worst slack 4.6347 ns, arrival 5.365 ns (b -> y) |
| STA slow | PASS | worst slack -0.4167 ns, arrival 10.417 ns (b -> y) |
| STA fast | PASS | worst slack 6.7974 ns, arrival 3.203 ns (b -> y) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 16 of 16 vectors right |
| post-layout sim slow | PASS | 16 of 16 vectors right |
| Verilog reference | PASS | 16 of 16 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_dsl4.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 12 / 78 |
| cell mix | cmos2diff 5, diff2cmos 1, dsl_load 1, dsl_xor2_x1 4, endcap_left 3, endcap_right 3, fill_1 11, fill_2 6, fill_4 37, tap 6, vref_bias 1 |
| floorplan | 3 rows, core 57.12 x 15.12 um (863.654 um2), widest cell 12.48 um |
| utilisation (logic cells / core) | 45.4 % |
| routed wire length (signal) | 290.55 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 5.365 ns, slack 4.6347 ns, b -> y |
| STA slow (virtual clock 10.0 ns) | arrival 10.417 ns, slack -0.4167 ns, b -> y |
| STA fast (virtual clock 10.0 ns) | arrival 3.203 ns, slack 6.7974 ns, b -> y |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 1.2 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_dsl4.vec (16), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst arrival on the Liberty (input slew 50 ps, 5 fF on the outputs, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst arrival (ns) | STA / post-layout |
|---|---|---|---|
| typ | 3.008 | 5.365 | 1.78 |
| slow | 6.296 | 10.417 | 1.65 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 10 differential pairs: median 17 %, worst 35 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_xor2_x1, vref_bias.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block_dsl4.png)
