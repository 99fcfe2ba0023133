# OpenROAD block: block_mixed

`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/block_mixed.v (every cell of the library). Generated; numbers from build/block/result.json.

| item | value |
|---|---|
| cells (netlist / all placed incl. taps, end caps, fills) | 37 / 199 |
| cell mix | cmos2diff 1, dcvs_maj3_x1 4, dcvs_maj3_x2 4, dcvs_nand2_x1 4, dcvs_nand2_x2 3, dcvs_xor2_x1 8, dcvs_xor2_x2 8, diff2cmos 1, dsl_load 1, dsl_nand2_x1 1, dsl_xor2_x1 1, endcap_left 6, endcap_right 6, fill_1 22, fill_2 19, fill_4 91, tap 18, vref_bias 1 |
| core | 78.24 x 30.24 um (2365.978 um2) |
| utilisation (logic cells / core) | 49.9 % |
| routed wire length (signal) | 2265.54 um |
| routing DRC / antenna | 0 / 0 |
| check_power_grid VDD / VSS / VREF | PASS / PASS / PASS |
| worst slack typ (period 10.0 ns, worst arrival 4.295 ns) | 5.705 ns |
| worst slack slow (period 10.0 ns, worst arrival 7.081 ns) | 2.9195 ns |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| LEF/Liberty source | views/lib at 2f465cb 2026-12-16 (virtual clock; the period is a reference, not a target) |
| parasitics | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| merged-GDS DRC (kit, --no_density) | 0 errors |
| merged-GDS LVS (kit) | netlists match |
| openroad run time | 119.1 s |

True/complement routed length mismatch over 52 differential pairs: median 11 %, worst 44 % (|Lt - Lc| / max). The router does not pair nets. Worst five:

| true | complement | L true (um) | L compl. (um) | mismatch |
|---|---|---|---|---|
| pa45 | pa45_n | 7.9 | 4.4 | 44 % |
| s[7] | s_n[7] | 23.7 | 32.4 | 27 % |
| pa01 | pa01_n | 4.7 | 3.5 | 27 % |
| s[3] | s_n[3] | 18.4 | 25.1 | 27 % |
| p[0] | p_n[0] | 29.0 | 21.4 | 26 % |

Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net VREF; cells with a VREF pin (all joined, checked by check_power_grid): dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not timed: cmos2diff, diff2cmos, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.


![routed block](block.png)
