# OpenROAD block: adder8_la

`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/adder8_la.v (every cell of the library). Generated; numbers from build/block/result.json.

| item | value |
|---|---|
| cells (netlist / all placed incl. taps, end caps, fills) | 40 / 196 |
| cell mix | clk_and2_x1 12, clk_ao21_x1 8, clk_maj3_x1 4, clk_xor2_x1 16, endcap_left 8, endcap_right 8, fill_1 12, fill_2 4, fill_4 108, tap 16 |
| core | 76.8 x 40.32 um (3096.576 um2) |
| utilisation (logic cells / core) | 59.7 % |
| routed wire length (signal) | 3449.78 um |
| routing DRC / antenna | 0 / 0 |
| check_power_grid VDD / VSS / VREF | PASS / PASS / PASS |
| worst slack typ (period 10.0 ns, worst arrival 1.472 ns) | 8.5276 ns |
| worst slack slow (period 10.0 ns, worst arrival 2.367 ns) | 7.6334 ns |
| views (LEF/Liberty) / cell GDS+CDL | build/clocked/views_lookahead / build/clocked/cells |
| LEF/Liberty source | views/chardata at 2f465cb 2026-12-16 (virtual clock; the period is a reference, not a target) |
| parasitics | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| merged-GDS DRC (kit, --no_density) | 0 errors |
| merged-GDS LVS (kit) | netlists match |
| openroad run time | 299.2 s |

True/complement routed length mismatch over 57 differential pairs: median 6 %, worst 28 % (|Lt - Lc| / max). The router does not pair nets. Worst five:

| true | complement | L true (um) | L compl. (um) | mismatch |
|---|---|---|---|---|
| gg0 | gg0_n | 9.0 | 6.5 | 28 % |
| gg2 | gg2_n | 9.0 | 6.5 | 28 % |
| gg4 | gg4_n | 9.0 | 6.5 | 28 % |
| gg6 | gg6_n | 9.0 | 6.5 | 28 % |
| s7 | s7_n | 10.5 | 14.0 | 25 % |

Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net VREF; no cell of the library has a VREF pin yet, so check_power_grid on VREF checks only that the stripes are joined to the ring (no instance connects).
Cells described in cells/ but not yet in the views (so not in this block): cmos2diff, dcvs_maj3_x1, dcvs_maj3_x2, dcvs_nand2_x1, dcvs_nand2_x2, dcvs_xor2_x1, dcvs_xor2_x2, diff2cmos, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.

8-bit clocked DCVS carry slice (lookahead carry), one bit per row (demonstrators/adder8.py)

![routed block](clocked_block_lookahead.png)
