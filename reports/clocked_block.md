# OpenROAD block: adder8_clk

`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/adder8_clk.v (every cell of the library). Generated; numbers from build/block/result.json.

| item | value |
|---|---|
| cells (netlist / all placed incl. taps, end caps, fills) | 24 / 136 |
| cell mix | clk_maj3_x1 8, clk_xor2_x1 16, endcap_left 8, endcap_right 8, fill_1 8, fill_2 8, fill_4 64, tap 16 |
| core | 51.36 x 40.32 um (2070.835 um2) |
| utilisation (logic cells / core) | 59.8 % |
| routed wire length (signal) | 2252.36 um |
| routing DRC / antenna | 0 / 0 |
| check_power_grid VDD / VSS / VREF | PASS / PASS / PASS |
| worst slack typ (period 10.0 ns, worst arrival 1.877 ns) | 8.1231 ns |
| worst slack slow (period 10.0 ns, worst arrival 3.033 ns) | 6.9666 ns |
| views (LEF/Liberty) / cell GDS+CDL | build/clocked/views_adder / build/clocked/cells |
| LEF/Liberty source | views/chardata at 2f465cb 2026-12-16 (virtual clock; the period is a reference, not a target) |
| parasitics | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| merged-GDS DRC (kit, --no_density) | 0 errors |
| merged-GDS LVS (kit) | netlists match |
| openroad run time | 178.3 s |

True/complement routed length mismatch over 41 differential pairs: median 8 %, worst 24 % (|Lt - Lc| / max). The router does not pair nets. Worst five:

| true | complement | L true (um) | L compl. (um) | mismatch |
|---|---|---|---|---|
| s7 | s7_n | 11.5 | 15.0 | 24 % |
| b2 | b2_n | 38.3 | 31.7 | 17 % |
| c1 | c1_n | 19.4 | 16.2 | 16 % |
| c4 | c4_n | 17.0 | 14.5 | 15 % |
| c6 | c6_n | 16.6 | 14.5 | 13 % |

Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net VREF; no cell of the library has a VREF pin yet, so check_power_grid on VREF checks only that the stripes are joined to the ring (no instance connects).
Cells described in cells/ but not yet in the views (so not in this block): cmos2diff, dcvs_maj3_x1, dcvs_maj3_x2, dcvs_nand2_x1, dcvs_nand2_x2, dcvs_xor2_x1, dcvs_xor2_x2, diff2cmos, dsl_load, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.

8-bit clocked DCVS carry slice, one bit per row (demonstrators/adder8.py)

![routed block](clocked_block.png)
