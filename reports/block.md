# OpenROAD block: block_mixed

`make block NETLIST=tests/cases/block_mixed.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_mixed/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (103 antenna values in the LEF) |
| taps aligned | PASS | 4 taps per row in the same columns in all 8 rows |
| STA typ | PASS | worst slack 6.2297 ns, arrival 3.77 ns (cin -> s_n[7]) |
| STA slow | PASS | worst slack 3.8195 ns, arrival 6.181 ns (cin -> s_n[7]) |
| STA fast | PASS | worst slack 7.4756 ns, arrival 2.524 ns (cin -> s_n[7]) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim | n/a | no vector file beside the netlist |

| item | value |
|---|---|
| netlist | tests/cases/block_mixed.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 41 / 478 |
| cell mix | cmos2dcvs 1, cmos2diff 1, dcvs_buf_x2 1, dcvs_buf_x4 1, dcvs_maj3_x1 4, dcvs_maj3_x2 4, dcvs_nand2_x1 4, dcvs_nand2_x2 3, dcvs_xor2_x1 8, dcvs_xor2_x2 8, diff2cmos 1, dsl_load 1, dsl_nand2_x1 1, dsl_xor2_x1 1, endcap_left 8, endcap_right 8, fill_1 29, fill_2 23, fill_4 337, tap 32, vref_bias 1, vref_trim 1 |
| floorplan | 8 rows, core 121.44 x 40.32 um (4896.461 um2), widest cell 13.44 um |
| utilisation (logic cells / core) | 24.2 % |
| routed wire length (signal) | 2489.7 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 3.77 ns, slack 6.2297 ns, cin -> s_n[7] |
| STA slow (virtual clock 10.0 ns) | arrival 6.181 ns, slack 3.8195 ns, cin -> s_n[7] |
| STA fast (virtual clock 10.0 ns) | arrival 2.524 ns, slack 7.4756 ns, cin -> s_n[7] |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 8.4 s |

True/complement routed length mismatch over 55 differential pairs: median 9 %, worst 40 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias, vref_trim.
Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not timed: cmos2diff, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias, vref_trim.

![routed block](block.png)
