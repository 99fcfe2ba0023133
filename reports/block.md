# OpenROAD block: block_mixed

`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/block_mixed.v (every cell of the library). Generated; numbers from build/block/result.json.

| item | value |
|---|---|
| cells (netlist / all placed incl. taps, end caps, fills) | 37 / 203 |
| cell mix | cmos2diff 1, dcvs_maj3_x1 4, dcvs_maj3_x2 4, dcvs_nand2_x1 4, dcvs_nand2_x2 3, dcvs_xor2_x1 8, dcvs_xor2_x2 8, diff2cmos 1, dsl_load 1, dsl_nand2_x1 1, dsl_xor2_x1 1, endcap_left 6, endcap_right 6, fill_1 26, fill_2 24, fill_4 86, tap 18, vref_bias 1 |
| core | 77.28 x 30.24 um (2336.947 um2) |
| utilisation (logic cells / core) | 49.9 % |
| routed wire length (signal) | 2227.98 um |
| routing DRC / antenna | 0 / 0 |
| check_power_grid VDD / VSS / VREF | PASS / PASS / PASS |
| worst slack typ (period 10.0 ns, worst arrival 7.269 ns) | 2.7308 ns |
| worst slack slow (period 10.0 ns, worst arrival 15.272 ns) | -5.272 ns |
| views (LEF/Liberty) / cell GDS+CDL | /tmp/blk_views / /tmp/blk_cells |
| LEF/Liberty source | views/chardata at cad1aee 2026-12-16 + local changes (virtual clock; the period is a reference, not a target) |
| parasitics | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| merged-GDS DRC (kit, --no_density) | 0 errors |
| merged-GDS LVS (kit) | netlists match |
| openroad run time | 85.5 s |

True/complement routed length mismatch over 52 differential pairs: median 8 %, worst 59 % (|Lt - Lc| / max). The router does not pair nets. Worst five:

| true | complement | L true (um) | L compl. (um) | mismatch |
|---|---|---|---|---|
| dx | dx_n | 2.4 | 5.7 | 59 % |
| p[5] | p_n[5] | 14.1 | 21.1 | 33 % |
| p[3] | p_n[3] | 14.3 | 10.9 | 24 % |
| pa23 | pa23_n | 3.9 | 3.0 | 24 % |
| p[2] | p_n[2] | 18.9 | 24.0 | 21 % |

Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net VREF; cells with a VREF pin (all joined, checked by check_power_grid): dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
Cells with no timing arcs in the Liberty (DSL: datasheet instead), so paths through them are not timed: cmos2diff, diff2cmos, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.

Inputs of this run: the interface/DSL/Vref-bias cells were not yet committed (cells/*.cell of helper-3, views/lib of helper-5, both in the working tree at 04:13 UTC); their GDS/CDL and views were snapshotted into /tmp for this run. With them committed and built, `make block` reproduces it from build/cells and views/lib.

![routed block](block.png)
