# OpenROAD block: adder8_la

`make block NETLIST=tests/cases/adder8_la.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/adder8_la/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (32 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 8 rows |
| STA typ | PASS | worst slack 8.501 ns, arrival 1.499 ns (b0_n -> s7_n) |
| STA slow | PASS | worst slack 7.5884 ns, arrival 2.412 ns (b0_n -> s7_n) |
| STA fast | PASS | worst slack 8.9809 ns, arrival 1.019 ns (b0_n -> s7_n) |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim | n/a | no vector file beside the netlist |

| item | value |
|---|---|
| netlist | tests/cases/adder8_la.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 40 / 196 |
| cell mix | clk_and2_x1 12, clk_ao21_x1 8, clk_maj3_x1 4, clk_xor2_x1 16, endcap_left 8, endcap_right 8, fill_1 12, fill_2 4, fill_4 108, tap 16 |
| floorplan | 8 rows, core 76.8 x 40.32 um (3096.576 um2), widest cell 10.56 um |
| utilisation (logic cells / core) | 59.7 % |
| routed wire length (signal) | 3641.74 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| STA typ (virtual clock 10.0 ns) | arrival 1.499 ns, slack 8.501 ns, b0_n -> s7_n |
| STA slow (virtual clock 10.0 ns) | arrival 2.412 ns, slack 7.5884 ns, b0_n -> s7_n |
| STA fast (virtual clock 10.0 ns) | arrival 1.019 ns, slack 8.9809 ns, b0_n -> s7_n |
| views (LEF/Liberty) / cell GDS+CDL | build/clocked/views_lookahead / build/clocked/cells |
| parasitics for STA | OpenROAD extract_parasitics (kit rcx patterns), SPEF |
| openroad run time | 6.3 s |

True/complement routed length mismatch over 57 differential pairs: median 5 %, worst 31 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

8-bit clocked DCVS carry slice (lookahead carry), one bit per row (demonstrators/adder8.py)

![routed block](clocked_block_lookahead.png)
