# OpenROAD block: block_mixed

`make block NETLIST=tests/cases/block_mixed.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_mixed/result.json. Verdict: **FAIL (STA typ limits, STA slow limits, STA fast limits)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 4 taps per row in the same columns in all 8 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 14.49 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA typ hold | PASS | WNS 0.0767 ns (required >= 0), TNS 0 ns, cin -> s[0] |
| STA typ limits | FAIL | max slew: 24 violations, worst u_d2c/A_N 4.0704 > 1.7; max capacitance: 12 violations, worst u_c2d/Y 0.0904 > 0.016 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 4.8517 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA slow hold | PASS | WNS 0.1536 ns (required >= 0), TNS 0 ns, b_n[7] -> cout_n |
| STA slow limits | FAIL | max slew: 10 violations, worst u_d2c/A_N 9.4103 > 4.5; max capacitance: 10 violations, worst u_c2d/Y 0.0776 > 0.016 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 18.5928 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA fast hold | PASS | WNS 0.0347 ns (required >= 0), TNS 0 ns, cin -> s[0] |
| STA fast limits | FAIL | max slew: 24 violations, worst u_dl/Y_N 2.3184 > 1.2; max capacitance: 13 violations, worst u_c2d/Y 0.0995 > 0.016 |
| STA fast constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA fast applied = spec | PASS | OpenSTA holds every value of the timing spec |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 12 of 12 vectors right |
| post-layout sim slow | PASS | 12 of 12 vectors right |
| Verilog reference | PASS | 12 of 12 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_mixed.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 44 / 588 |
| cell mix | cmos2dcvs 1, cmos2diff 1, dcvs_buf_x2 1, dcvs_buf_x4 1, dcvs_maj3_x1 3, dcvs_maj3_x2 4, dcvs_maj3_x4 1, dcvs_nand2_x1 3, dcvs_nand2_x2 3, dcvs_nand2_x4 1, dcvs_xor2_x1 8, dcvs_xor2_x2 7, dcvs_xor2_x4 1, diff2cmos 1, dsl_load 1, dsl_maj3_x1 1, dsl_nand2_x1 1, dsl_nand2_x2 1, dsl_xor2_x1 1, dsl_xor2_x2 1, endcap_left 8, endcap_right 8, fill_1 39, fill_2 26, fill_4 431, tap 32, vref_bias 1, vref_trim 1 |
| floorplan | 8 rows, core 151.68 x 40.32 um (6115.738 um2), widest cell 17.28 um |
| utilisation (logic cells / core) | 23.8 % |
| routed wire length (signal) | 2699.55 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per RC set by adjust_rc as the timing spec says: block_mixed.spef, block_mixed_rc_max.spef, block_mixed_rc_min.spef, block_mixed_rc_typ.spef |
| openroad run time | 21.9 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_mixed.vec (12), 15.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|
| typ | 25 (virtual) | 14.4900 | 0.0000 | 0.0767 | 0.0000 | 36 (max slew 24, max capacitance 12) | cin_n -> flag | imslice_typ.lib, imslice_ff_typ.lib | block_mixed_rc_typ.spef |
| slow | 25 (virtual) | 4.8517 | 0.0000 | 0.1536 | 0.0000 | 20 (max slew 10, max capacitance 10) | cin_n -> flag | imslice_slow.lib, imslice_ff_slow.lib | block_mixed_rc_max.spef |
| fast | 25 (virtual) | 18.5928 | 0.0000 | 0.0347 | 0.0000 | 37 (max slew 24, max capacitance 13) | cin_n -> flag | imslice_fast.lib, imslice_ff_fast.lib | block_mixed_rc_min.spef |

Worst limit violators (three per corner and check; the list of figures not yet met holds each corner that has any: reports/unmet.md):

| corner | check | pin | value | limit |
|---|---|---|---|---|
| typ | max slew | u_d2c/A_N | 4.0704 | 1.7 |
| typ | max slew | u_dl/Y_N | 4.0704 | 1.7 |
| typ | max slew | u_dm/B | 2.967 | 1.7 |
| typ | max capacitance | u_c2d/Y | 0.0904 | 0.016 |
| typ | max capacitance | u_dn/Y | 0.0717 | 0.016 |
| typ | max capacitance | u_dx/Y | 0.0698 | 0.016 |
| slow | max slew | u_d2c/A_N | 9.4103 | 4.5 |
| slow | max slew | u_dl/Y_N | 9.4103 | 4.5 |
| slow | max slew | u_dm/B | 4.8904 | 4.5 |
| slow | max capacitance | u_c2d/Y | 0.0776 | 0.016 |
| slow | max capacitance | u_dn/Y | 0.0605 | 0.016 |
| slow | max capacitance | u_c2d/Y_N | 0.0542 | 0.016 |
| fast | max slew | u_dl/Y_N | 2.3184 | 1.2 |
| fast | max slew | u_d2c/A_N | 2.3184 | 1.28 |
| fast | max slew | u_dm/B | 2.2027 | 1.2 |
| fast | max capacitance | u_c2d/Y | 0.0995 | 0.016 |
| fast | max capacitance | u_dx/Y | 0.0788 | 0.016 |
| fast | max capacitance | u_dn/Y | 0.0782 | 0.016 |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 5.297 | 10.06 | 1.90 |
| slow | 8.854 | 19.4583 | 2.20 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 58 differential pairs: median 7 %, worst 58 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_maj3_x1, dsl_nand2_x1, dsl_nand2_x2, dsl_xor2_x1, dsl_xor2_x2, vref_bias, vref_trim.
Cells with signal pins but no timing arcs in the Liberty, so paths through them are not timed: vref_trim.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block.png)
