# OpenROAD block: block_ff2

`make block NETLIST=tests/cases/block_ff2.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_ff2/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (148 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 2 rows |
| STA typ | PASS | worst slack 9.4624 ns, arrival 0.0 ns (RESET_B -> f0) |
| STA slow | PASS | worst slack 9.1007 ns, arrival 0.0 ns (RESET_B -> f0) |
| STA fast | PASS | worst slack 9.6527 ns, arrival 0.0 ns (RESET_B -> f0) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim | n/a | no vector file beside the netlist |

| item | value |
|---|---|
| netlist | tests/cases/block_ff2.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 4 / 34 |
| cell mix | cmos2dcvs 1, dff_r 2, diff2cmos 1, endcap_left 2, endcap_right 2, fill_1 3, fill_2 3, fill_4 16, tap 4 |
| floorplan | 2 rows, core 42.24 x 10.08 um (425.779 um2), widest cell 17.76 um |
| utilisation (logic cells / core) | 49.4 % |
| routed wire length (signal) | 144.7 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 0.0 ns, slack 9.4624 ns, RESET_B -> f0 |
| STA slow (virtual clock 10.0 ns) | arrival 0.0 ns, slack 9.1007 ns, RESET_B -> f0 |
| STA fast (virtual clock 10.0 ns) | arrival 0.0 ns, slack 9.6527 ns, RESET_B -> f0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 4.6 s |

True/complement routed length mismatch over 3 differential pairs: median 15 %, worst 23 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

![routed block](block_ff2.png)
