# OpenROAD block: block_maj3_x4

`make block NETLIST=tests/cases/block_maj3_x4.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_maj3_x4/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 1 taps per row in the same columns in all 2 rows |
| STA typ | PASS | worst slack 9.2573 ns, arrival 0.743 ns (b -> y) |
| STA slow | PASS | worst slack 8.8049 ns, arrival 1.195 ns (b -> y) |
| STA fast | PASS | worst slack 9.5105 ns, arrival 0.49 ns (b -> y) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 9 of 9 vectors right |
| post-layout sim slow | PASS | 9 of 9 vectors right |
| Verilog reference | PASS | 9 of 9 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_maj3_x4.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 6 / 33 |
| cell mix | cmos2dcvs 3, dcvs_maj3_x4 1, diff2cmos 1, endcap_left 2, endcap_right 2, fill_1 4, fill_2 2, fill_4 15, tap 2, vref_bias 1 |
| floorplan | 2 rows, core 36.0 x 10.08 um (362.88 um2), widest cell 16.32 um |
| utilisation (logic cells / core) | 48.0 % |
| routed wire length (signal) | 140.36 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 0.743 ns, slack 9.2573 ns, b -> y |
| STA slow (virtual clock 10.0 ns) | arrival 1.195 ns, slack 8.8049 ns, b -> y |
| STA fast (virtual clock 10.0 ns) | arrival 0.49 ns, slack 9.5105 ns, b -> y |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 5.1 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_maj3_x4.vec (9), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst arrival on the Liberty (input slew 50 ps, 5 fF on the outputs, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst arrival (ns) | STA / post-layout |
|---|---|---|---|
| typ | 0.661 | 0.743 | 1.12 |
| slow | 1.061 | 1.195 | 1.13 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 4 differential pairs: median 13 %, worst 24 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of vref_bias.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block_maj3_x4.png)
