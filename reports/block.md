# OpenROAD block: block_mixed

`make block NETLIST=tests/cases/block_mixed.v` (flow/block.py, flow/block.tcl) at commit 005fdd0. Generated; numbers from build/block/block_mixed/result.json. Verdict: **FAIL (STA typ table range, STA typ limits, STA slow table range, STA slow limits, STA fast table range, STA fast limits)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 4 taps per row in the same columns in all 8 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 14.426 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA typ hold | PASS | WNS 0.0567 ns (required >= 0), TNS 0 ns, cin -> s[0] |
| STA typ pulse width | PASS | no clock pin with a pulse-width minimum |
| STA typ pulse width limits | PASS | no clock pin |
| STA typ table range | FAIL | 696 of 8496 lookups outside their table (variables past an end: delay/slew input_net_transition above: 224, delay/slew input_net_transition below: 72, delay/slew total_output_net_capacitance above: 536); furthest past its end (relative): u_ |
| STA typ limits | FAIL | max slew: 24 violations, worst u_d2c/A_N 4.07035 > 1.7; max capacitance: 12 violations, worst u_c2d/Y 0.090376 > 0.016 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 4.7811 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA slow hold | PASS | WNS 0.1336 ns (required >= 0), TNS 0 ns, b_n[7] -> cout_n |
| STA slow pulse width | PASS | no clock pin with a pulse-width minimum |
| STA slow pulse width limits | PASS | no clock pin |
| STA slow table range | FAIL | 468 of 8496 lookups outside their table (variables past an end: delay/slew input_net_transition above: 48, delay/slew input_net_transition below: 72, delay/slew total_output_net_capacitance above: 392); furthest past its end (relative): u_d |
| STA slow limits | FAIL | max slew: 10 violations, worst u_d2c/A_N 9.4103 > 4.5; max capacitance: 10 violations, worst u_c2d/Y 0.077588 > 0.016 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 18.5296 ns (required >= 0), TNS 0 ns, cin_n -> flag |
| STA fast hold | PASS | WNS 0.0147 ns (required >= 0), TNS 0 ns, cin -> s[0] |
| STA fast pulse width | PASS | no clock pin with a pulse-width minimum |
| STA fast pulse width limits | PASS | no clock pin |
| STA fast table range | FAIL | 668 of 8496 lookups outside their table (variables past an end: delay/slew input_net_transition above: 184, delay/slew input_net_transition below: 56, delay/slew total_output_net_capacitance above: 536); furthest past its end (relative): u_ |
| STA fast limits | FAIL | max slew: 24 violations, worst u_dl/Y_N 2.31835 > 1.2; max capacitance: 13 violations, worst u_c2d/Y 0.09952 > 0.016 |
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
| openroad run time | 23.3 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_mixed.vec (12), 15.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 25 (virtual) | 14.4260 | 0.0000 | 0.0567 | 0.0000 | 36 (max slew 24, max capacitance 12) | no clock pin | 0 | 696 of 8496 | cin_n -> flag | imslice_typ.lib, imslice_ff_typ.lib | block_mixed_rc_typ.spef |
| slow | 25 (virtual) | 4.7811 | 0.0000 | 0.1336 | 0.0000 | 20 (max slew 10, max capacitance 10) | no clock pin | 0 | 468 of 8496 | cin_n -> flag | imslice_slow.lib, imslice_ff_slow.lib | block_mixed_rc_max.spef |
| fast | 25 (virtual) | 18.5296 | 0.0000 | 0.0147 | 0.0000 | 37 (max slew 24, max capacitance 13) | no clock pin | 0 | 668 of 8496 | cin_n -> flag | imslice_fast.lib, imslice_ff_fast.lib | block_mixed_rc_min.spef |

Worst limit violators (three per corner and check; the list of figures not yet met holds each corner that has any: reports/unmet.md):

| corner | check | pin | value | limit |
|---|---|---|---|---|
| typ | max slew | u_d2c/A_N | 4.07035 | 1.7 |
| typ | max slew | u_dl/Y_N | 4.07035 | 1.7 |
| typ | max slew | u_dm/B | 2.96695 | 1.7 |
| typ | max capacitance | u_c2d/Y | 0.090376 | 0.016 |
| typ | max capacitance | u_dn/Y | 0.071739 | 0.016 |
| typ | max capacitance | u_dx/Y | 0.069752 | 0.016 |
| slow | max slew | u_d2c/A_N | 9.4103 | 4.5 |
| slow | max slew | u_dl/Y_N | 9.4103 | 4.5 |
| slow | max slew | u_dm/B | 4.89045 | 4.5 |
| slow | max capacitance | u_c2d/Y | 0.077588 | 0.016 |
| slow | max capacitance | u_dn/Y | 0.060519 | 0.016 |
| slow | max capacitance | u_c2d/Y_N | 0.054235 | 0.016 |
| fast | max slew | u_dl/Y_N | 2.31835 | 1.2 |
| fast | max slew | u_d2c/A_N | 2.31835 | 1.28 |
| fast | max slew | u_dm/B | 2.20273 | 1.2 |
| fast | max capacitance | u_c2d/Y | 0.09952 | 0.016 |
| fast | max capacitance | u_dx/Y | 0.078796 | 0.016 |
| fast | max capacitance | u_dn/Y | 0.078238 | 0.016 |

Table lookups outside their Liberty table's range (OpenSTA extrapolates them; flow/sta_ranges.py reads report_dcalc of every timing arc, late and early): one row per pin pair, arc, table variable and side, the furthest value at each corner ('-': inside there). Each corner with any is on the list of figures not yet met (reports/unmet.md).

| from | to | cell | arc | variable | side | table end | typ | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| u_c2d/A | u_c2d/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.090323 | 0.077554 | 0.099443 |
| u_c2d/A | u_c2d/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.065664 | 0.05419 | 0.075655 |
| u_d2c/A | u_d2c/Y | diff2cmos | combinational | input_net_transition | above | 1.28 | 2.92176 | 4.65886 | 2.07973 |
| u_d2c/A_N | u_d2c/Y | diff2cmos | combinational | input_net_transition | above | 1.28 | 4.07035 | 9.4103 | 2.31835 |
| u_dl/A | u_dl/Y | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 2.11692 |
| u_dl/A | u_dl/Y | dsl_load | combinational | input_net_transition | above | 1.7 | 2.74321 | - | - |
| u_dl/A | u_dl/Y_N | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 2.11692 |
| u_dl/A | u_dl/Y_N | dsl_load | combinational | input_net_transition | above | 1.7 | 2.74321 | - | - |
| u_dl/A_N | u_dl/Y | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.45614 |
| u_dl/A_N | u_dl/Y | dsl_load | combinational | input_net_transition | above | 1.7 | 2.16736 | - | - |
| u_dl/A_N | u_dl/Y_N | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.45614 |
| u_dl/A_N | u_dl/Y_N | dsl_load | combinational | input_net_transition | above | 1.7 | 2.16736 | - | - |
| u_dm/A | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046898 | - | 0.056184 |
| u_dm/A | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033676 | - | 0.037664 |
| u_dm/A_N | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046898 | - | 0.056185 |
| u_dm/A_N | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033688 | - | 0.037674 |
| u_dm/B | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 2.20273 |
| u_dm/B | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.96695 | - | - |
| u_dm/B | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 4.5 | - | 4.89045 | - |
| u_dm/B | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046902 | - | 0.056187 |
| u_dm/B | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 2.20273 |
| u_dm/B | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.96695 | - | - |
| u_dm/B | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 4.5 | - | 4.89045 | - |
| u_dm/B | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033703 | - | 0.037692 |
| u_dm/B_N | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.83962 |
| u_dm/B_N | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.4963 | - | - |
| u_dm/B_N | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 4.5 | - | 4.6402 | - |
| u_dm/B_N | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046901 | - | 0.056185 |
| u_dm/B_N | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.83962 |
| u_dm/B_N | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.4963 | - | - |
| u_dm/B_N | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 4.5 | - | 4.6402 | - |
| u_dm/B_N | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033708 | - | 0.037702 |
| u_dm/C | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dm/C | u_dm/Y | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dm/C | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046901 | - | 0.056186 |
| u_dm/C | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dm/C | u_dm/Y_N | dsl_maj3_x1 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dm/C | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033682 | - | 0.037671 |
| u_dm/C_N | u_dm/Y | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.046898 | - | 0.056183 |
| u_dm/C_N | u_dm/Y_N | dsl_maj3_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033698 | - | 0.037692 |
| u_dn/A | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.094 | - | - | 0.07395 |
| u_dn/A | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.14 | 0.118213 | - | - |
| u_dn/A | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.231 | - | 0.189967 | - |
| u_dn/A | u_dn/Y | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.071588 | 0.060422 | 0.078056 |
| u_dn/A | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.094 | - | - | 0.07395 |
| u_dn/A | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.14 | 0.118213 | - | - |
| u_dn/A | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.231 | - | 0.189967 | - |
| u_dn/A | u_dn/Y_N | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.04929 | 0.04276 | 0.055109 |
| u_dn/A_N | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.094 | - | - | 0.063651 |
| u_dn/A_N | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.14 | 0.086009 | - | - |
| u_dn/A_N | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | below | 0.231 | - | 0.135988 | - |
| u_dn/A_N | u_dn/Y | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.071593 | 0.060424 | 0.078058 |
| u_dn/A_N | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.094 | - | - | 0.063651 |
| u_dn/A_N | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.14 | 0.086009 | - | - |
| u_dn/A_N | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | below | 0.231 | - | 0.135988 | - |
| u_dn/A_N | u_dn/Y_N | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.04929 | 0.04276 | 0.05511 |
| u_dn/B | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dn/B | u_dn/Y | dsl_nand2_x1 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dn/B | u_dn/Y | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.071589 | 0.060428 | 0.078053 |
| u_dn/B | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dn/B | u_dn/Y_N | dsl_nand2_x1 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dn/B | u_dn/Y_N | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.049293 | 0.042766 | 0.055108 |
| u_dn/B_N | u_dn/Y | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.071638 | 0.060467 | 0.078109 |
| u_dn/B_N | u_dn/Y_N | dsl_nand2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.049284 | 0.042759 | 0.055094 |
| u_dn2/A | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 2.20273 |
| u_dn2/A | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.96695 | - | - |
| u_dn2/A | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 4.5 | - | 4.89045 | - |
| u_dn2/A | u_dn2/Y | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.046567 | 0.042049 | 0.048841 |
| u_dn2/A | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 2.20273 |
| u_dn2/A | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.96695 | - | - |
| u_dn2/A | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 4.5 | - | 4.89045 | - |
| u_dn2/A | u_dn2/Y_N | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.033087 | 0.030154 | 0.035907 |
| u_dn2/A_N | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.83962 |
| u_dn2/A_N | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.4963 | - | - |
| u_dn2/A_N | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 4.5 | - | 4.6402 | - |
| u_dn2/A_N | u_dn2/Y | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.046558 | 0.042044 | 0.048825 |
| u_dn2/A_N | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.83962 |
| u_dn2/A_N | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.4963 | - | - |
| u_dn2/A_N | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 4.5 | - | 4.6402 | - |
| u_dn2/A_N | u_dn2/Y_N | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.033092 | 0.030156 | 0.035914 |
| u_dn2/B | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dn2/B | u_dn2/Y | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dn2/B | u_dn2/Y | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.046586 | 0.042062 | 0.048864 |
| u_dn2/B | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.87375 |
| u_dn2/B | u_dn2/Y_N | dsl_nand2_x2 | combinational | input_net_transition | above | 1.7 | 2.61375 | - | - |
| u_dn2/B | u_dn2/Y_N | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.033081 | 0.030153 | 0.035898 |
| u_dn2/B_N | u_dn2/Y | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.046578 | 0.042059 | 0.048848 |
| u_dn2/B_N | u_dn2/Y_N | dsl_nand2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.033091 | 0.030157 | 0.035913 |
| u_dx/A | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.30965 |
| u_dx/A | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.71411 | - | - |
| u_dx/A | u_dx/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.069694 | 0.048802 | 0.078712 |
| u_dx/A | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.30965 |
| u_dx/A | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.71411 | - | - |
| u_dx/A | u_dx/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.053764 | 0.045453 | 0.060101 |
| u_dx/A_N | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.47252 |
| u_dx/A_N | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 2.08871 | - | - |
| u_dx/A_N | u_dx/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.069693 | 0.048808 | 0.07871 |
| u_dx/A_N | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.47252 |
| u_dx/A_N | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 2.08871 | - | - |
| u_dx/A_N | u_dx/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.053761 | 0.04546 | 0.060096 |
| u_dx/B | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | below | 0.118 | 0.114784 | - | - |
| u_dx/B | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | below | 0.187 | - | 0.172395 | - |
| u_dx/B | u_dx/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.06969 | 0.048795 | 0.07871 |
| u_dx/B | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | below | 0.118 | 0.114784 | - | - |
| u_dx/B | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | below | 0.187 | - | 0.172395 | - |
| u_dx/B | u_dx/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.053754 | 0.045442 | 0.060091 |
| u_dx/B_N | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | below | 0.083 | - | - | 0.07727 |
| u_dx/B_N | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | below | 0.118 | 0.09244 | - | - |
| u_dx/B_N | u_dx/Y | dsl_xor2_x1 | combinational | input_net_transition | below | 0.187 | - | 0.13298 | - |
| u_dx/B_N | u_dx/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.06969 | 0.048795 | 0.078709 |
| u_dx/B_N | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | below | 0.083 | - | - | 0.07727 |
| u_dx/B_N | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | below | 0.118 | 0.09244 | - | - |
| u_dx/B_N | u_dx/Y_N | dsl_xor2_x1 | combinational | input_net_transition | below | 0.187 | - | 0.13298 | - |
| u_dx/B_N | u_dx/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.053754 | 0.045442 | 0.060091 |
| u_dx2/A | u_dx2/Y | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.027639 | 0.023816 | 0.030957 |
| u_dx2/A | u_dx2/Y_N | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.022841 | 0.017637 | 0.026698 |
| u_dx2/A_N | u_dx2/Y | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.027639 | 0.023816 | 0.030959 |
| u_dx2/A_N | u_dx2/Y_N | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.022841 | 0.017637 | 0.026699 |
| u_dx2/B | u_dx2/Y | dsl_xor2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.30965 |
| u_dx2/B | u_dx2/Y | dsl_xor2_x2 | combinational | input_net_transition | above | 1.7 | 1.7141 | - | - |
| u_dx2/B | u_dx2/Y | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.027641 | 0.023817 | 0.03096 |
| u_dx2/B | u_dx2/Y_N | dsl_xor2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.30965 |
| u_dx2/B | u_dx2/Y_N | dsl_xor2_x2 | combinational | input_net_transition | above | 1.7 | 1.7141 | - | - |
| u_dx2/B | u_dx2/Y_N | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.022843 | 0.017638 | 0.026701 |
| u_dx2/B_N | u_dx2/Y | dsl_xor2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.47252 |
| u_dx2/B_N | u_dx2/Y | dsl_xor2_x2 | combinational | input_net_transition | above | 1.7 | 2.08871 | - | - |
| u_dx2/B_N | u_dx2/Y | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.027641 | 0.023817 | 0.030961 |
| u_dx2/B_N | u_dx2/Y_N | dsl_xor2_x2 | combinational | input_net_transition | above | 1.2 | - | - | 1.47252 |
| u_dx2/B_N | u_dx2/Y_N | dsl_xor2_x2 | combinational | input_net_transition | above | 1.7 | 2.08871 | - | - |
| u_dx2/B_N | u_dx2/Y_N | dsl_xor2_x2 | combinational | total_output_net_capacitance | above | 0.016 | 0.022844 | 0.017638 | 0.026703 |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 5.297 | 10.074 | 1.90 |
| slow | 8.854 | 19.4789 | 2.20 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 58 differential pairs: median 7 %, worst 58 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_maj3_x1, dsl_nand2_x1, dsl_nand2_x2, dsl_xor2_x1, dsl_xor2_x2, vref_bias, vref_trim.
Cells with signal pins but no timing arcs in the Liberty, so paths through them are not timed: vref_trim.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block.png)
