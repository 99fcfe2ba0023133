# OpenROAD block: block_add8_io

`make block NETLIST=tests/cases/block_add8_io.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_add8_io/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 3 taps per row in the same columns in all 5 rows |
| STA typ | PASS | worst slack 5.6024 ns, arrival 4.398 ns (b[0] -> cout) |
| STA slow | PASS | worst slack 2.7424 ns, arrival 7.258 ns (b[0] -> cout) |
| STA fast | PASS | worst slack 7.1021 ns, arrival 2.898 ns (b[0] -> cout) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 8 of 8 vectors right |
| post-layout sim slow | PASS | 8 of 8 vectors right |
| Verilog reference | PASS | 8 of 8 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_add8_io.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 50 / 197 |
| cell mix | cmos2dcvs 17, dcvs_maj3_x1 8, dcvs_xor2_x1 16, diff2cmos 9, endcap_left 5, endcap_right 5, fill_1 12, fill_2 15, fill_4 95, tap 15 |
| floorplan | 5 rows, core 91.2 x 25.2 um (2298.24 um2), widest cell 8.16 um |
| utilisation (logic cells / core) | 49.8 % |
| routed wire length (signal) | 1567.02 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 4.398 ns, slack 5.6024 ns, b[0] -> cout |
| STA slow (virtual clock 10.0 ns) | arrival 7.258 ns, slack 2.7424 ns, b[0] -> cout |
| STA fast (virtual clock 10.0 ns) | arrival 2.898 ns, slack 7.1021 ns, b[0] -> cout |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 4.3 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_add8_io.vec (8), 15.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst arrival on the Liberty (input slew 50 ps, 5 fF on the outputs, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst arrival (ns) | STA / post-layout |
|---|---|---|---|
| typ | 4.851 | 4.398 | 0.91 |
| slow | 8.112 | 7.258 | 0.89 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 41 differential pairs: median 12 %, worst 67 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

![routed block](block_add8_io.png)
