# OpenROAD block: block_mixed

`make block NETLIST=tests/cases/block_mixed.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_mixed/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (100 antenna values in the LEF) |
| taps aligned | PASS | 3 taps per row in the same columns in all 6 rows |
| STA typ | PASS | worst slack 5.847 ns, arrival 4.153 ns (cin_n -> cout_n) |
| STA slow | PASS | worst slack 3.1185 ns, arrival 6.881 ns (cin_n -> cout_n) |
| STA fast | PASS | worst slack 7.2559 ns, arrival 2.744 ns (cin_n -> cout_n) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim | n/a | no vector file beside the netlist |

| item | value |
|---|---|
| netlist | tests/cases/block_mixed.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 40 / 219 |
| cell mix | cmos2dcvs 1, cmos2diff 1, dcvs_buf_x2 1, dcvs_buf_x4 1, dcvs_maj3_x1 4, dcvs_maj3_x2 4, dcvs_nand2_x1 4, dcvs_nand2_x2 3, dcvs_xor2_x1 8, dcvs_xor2_x2 8, diff2cmos 1, dsl_load 1, dsl_nand2_x1 1, dsl_xor2_x1 1, endcap_left 6, endcap_right 6, fill_1 17, fill_2 25, fill_4 107, tap 18, vref_bias 1 |
| floorplan | 6 rows, core 85.44 x 30.24 um (2583.706 um2), widest cell 12.48 um |
| utilisation (logic cells / core) | 47.5 % |
| routed wire length (signal) | 2273.05 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 4.153 ns, slack 5.847 ns, cin_n -> cout_n |
| STA slow (virtual clock 10.0 ns) | arrival 6.881 ns, slack 3.1185 ns, cin_n -> cout_n |
| STA fast (virtual clock 10.0 ns) | arrival 2.744 ns, slack 7.2559 ns, cin_n -> cout_n |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 140.2 s |

True/complement routed length mismatch over 55 differential pairs: median 12 %, worst 36 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not timed: cmos2diff, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.

![routed block](block.png)
