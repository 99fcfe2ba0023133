# OpenROAD block: block_adder8

`make block` (flow/block.py, flow/block.tcl); netlist tests/cases/block_adder8.v. Generated; numbers from build/block/result.json.

| item | value |
|---|---|
| cells (logic / all placed) | 31 / 165 |
| cell mix | dcvs_maj3_x1 4, dcvs_maj3_x2 4, dcvs_nand2_x1 4, dcvs_nand2_x2 3, dcvs_xor2_x1 8, dcvs_xor2_x2 8, endcap_left 6, endcap_right 6, fill_1 15, fill_2 17, fill_4 78, tap 12 |
| core | 65.28 x 30.24 um (1974.067 um2) |
| utilisation (logic cells / core) | 49.9 % |
| routed wire length (signal) | 1954.81 um |
| routing DRC / antenna | 0 / 0 |
| check_power_grid VDD / VSS / VREF | PASS / PASS / PASS |
| worst slack typ (period 10.0 ns, worst arrival 6.999 ns) | 3.0009 ns |
| worst slack slow (period 10.0 ns, worst arrival 14.795 ns) | -4.7953 ns |
| views | views/lib |
| LEF/Liberty source | views/lib at cad1aee 2026-12-16 + local changes (virtual clock; the period is a reference, not a target) |
| parasitics | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| merged-GDS DRC (kit, --no_density) | 0 errors |
| merged-GDS LVS (kit) | netlists match |
| openroad run time | 88.6 s |

True/complement routed length mismatch over 48 differential pairs: median 6 %, worst 40 % (|Lt - Lc| / max). The router does not pair nets. Worst five:

| true | complement | L true (um) | L compl. (um) | mismatch |
|---|---|---|---|---|
| pa47 | pa47_n | 11.4 | 6.9 | 40 % |
| p[5] | p_n[5] | 11.7 | 16.5 | 29 % |
| c[6] | c_n[6] | 11.2 | 15.0 | 25 % |
| pa23 | pa23_n | 3.9 | 3.0 | 24 % |
| pa45 | pa45_n | 6.3 | 4.8 | 24 % |

Vref: the Metal3 stripe on track 6 of every row and the Metal4/Metal5 ring are built as the special net VREF; no cell of the library has a VREF pin yet, so check_power_grid on VREF checks only that the stripes are joined to the ring (no instance connects).
Cells described in cells/ but not yet in the views (so not in this block): cmos2diff, diff2cmos, dsl_load, dsl_maj3_x1, dsl_nand2_x1, dsl_xor2_x1, vref_bias.
No buffers on the slice site: repair_design, CTS and timing-driven placement are skipped.

![routed block](block.png)
