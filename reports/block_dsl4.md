# OpenROAD block: block_dsl4

`make block NETLIST=tests/cases/block_dsl4.v` (flow/block.py, flow/block.tcl) at commit 005fdd0. Generated; numbers from build/block/block_dsl4/result.json. Verdict: **FAIL (STA typ table range, STA typ limits, STA slow table range, STA slow limits, STA fast table range, STA fast limits)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 3 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 9.2 ns (required >= 0), TNS 0 ns, b -> y |
| STA typ hold | PASS | WNS 0.5485 ns (required >= 0), TNS 0 ns, e -> y |
| STA typ pulse width | PASS | no clock pin with a pulse-width minimum |
| STA typ pulse width limits | PASS | no clock pin |
| STA typ table range | FAIL | 628 of 1152 lookups outside their table (variables past an end: delay/slew input_net_transition above: 132, delay/slew total_output_net_capacitance above: 552); furthest past its end (relative): oy/A_N -> oy/Y diff2cmos combinational (max)  |
| STA typ limits | FAIL | max slew: 18 violations, worst ld/Y_N 3.80957 > 1.7; max capacitance: 18 violations, worst g4/Y 0.047265 > 0.016 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 3.42 ns (required >= 0), TNS 0 ns, b -> y |
| STA slow hold | PASS | WNS 0.9565 ns (required >= 0), TNS 0 ns, e -> y |
| STA slow pulse width | PASS | no clock pin with a pulse-width minimum |
| STA slow pulse width limits | PASS | no clock pin |
| STA slow table range | FAIL | 418 of 1152 lookups outside their table (variables past an end: delay/slew input_net_transition above: 6, delay/slew total_output_net_capacitance above: 412); furthest past its end (relative): oy/A_N -> oy/Y diff2cmos combinational (max) in |
| STA slow limits | FAIL | max slew: 4 violations, worst ld/Y_N 8.07258 > 4.5; max capacitance: 12 violations, worst g3/Y 0.025992 > 0.016 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 11.521 ns (required >= 0), TNS 0 ns, b -> y |
| STA fast hold | PASS | WNS 0.318 ns (required >= 0), TNS 0 ns, e -> y |
| STA fast pulse width | PASS | no clock pin with a pulse-width minimum |
| STA fast pulse width limits | PASS | no clock pin |
| STA fast table range | FAIL | 604 of 1152 lookups outside their table (variables past an end: delay/slew input_net_transition above: 92, delay/slew total_output_net_capacitance above: 552); furthest past its end (relative): g4/A -> g4/Y dsl_xor2_x1 combinational (max) t |
| STA fast limits | FAIL | max slew: 18 violations, worst ld/Y_N 2.34371 > 1.2; max capacitance: 18 violations, worst g4/Y 0.056531 > 0.016 |
| STA fast constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA fast applied = spec | PASS | OpenSTA holds every value of the timing spec |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 16 of 16 vectors right |
| post-layout sim slow | PASS | 16 of 16 vectors right |
| Verilog reference | PASS | 16 of 16 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_dsl4.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 12 / 78 |
| cell mix | cmos2diff 5, diff2cmos 1, dsl_load 1, dsl_xor2_x1 4, endcap_left 3, endcap_right 3, fill_1 11, fill_2 6, fill_4 37, tap 6, vref_bias 1 |
| floorplan | 3 rows, core 57.12 x 15.12 um (863.654 um2), widest cell 12.48 um |
| utilisation (logic cells / core) | 45.4 % |
| routed wire length (signal) | 290.55 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per RC set by adjust_rc as the timing spec says: block_dsl4.spef, block_dsl4_rc_max.spef, block_dsl4_rc_min.spef, block_dsl4_rc_typ.spef |
| openroad run time | 2.1 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_dsl4.vec (16), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 15 (virtual) | 9.2000 | 0.0000 | 0.5485 | 0.0000 | 36 (max slew 18, max capacitance 18) | no clock pin | 0 | 628 of 1152 | b -> y | imslice_typ.lib, imslice_ff_typ.lib | block_dsl4_rc_typ.spef |
| slow | 15 (virtual) | 3.4200 | 0.0000 | 0.9565 | 0.0000 | 16 (max slew 4, max capacitance 12) | no clock pin | 0 | 418 of 1152 | b -> y | imslice_slow.lib, imslice_ff_slow.lib | block_dsl4_rc_max.spef |
| fast | 15 (virtual) | 11.5210 | 0.0000 | 0.3180 | 0.0000 | 36 (max slew 18, max capacitance 18) | no clock pin | 0 | 604 of 1152 | b -> y | imslice_fast.lib, imslice_ff_fast.lib | block_dsl4_rc_min.spef |

Worst limit violators (three per corner and check; the list of figures not yet met holds each corner that has any: reports/unmet.md):

| corner | check | pin | value | limit |
|---|---|---|---|---|
| typ | max slew | ld/Y_N | 3.80957 | 1.7 |
| typ | max slew | oy/A_N | 3.80957 | 1.7 |
| typ | max slew | ld/Y | 2.60263 | 1.7 |
| typ | max capacitance | g4/Y | 0.047265 | 0.016 |
| typ | max capacitance | g3/Y | 0.033466 | 0.016 |
| typ | max capacitance | ia/Y | 0.032939 | 0.016 |
| slow | max slew | ld/Y_N | 8.07258 | 4.5 |
| slow | max slew | oy/A_N | 8.07258 | 4.5 |
| slow | max slew | ld/Y | 4.66321 | 4.5 |
| slow | max capacitance | g3/Y | 0.025992 | 0.016 |
| slow | max capacitance | ie/Y | 0.025896 | 0.016 |
| slow | max capacitance | ic/Y | 0.025651 | 0.016 |
| fast | max slew | ld/Y_N | 2.34371 | 1.2 |
| fast | max slew | oy/A_N | 2.34371 | 1.28 |
| fast | max slew | g4/Y | 1.83639 | 1.2 |
| fast | max capacitance | g4/Y | 0.056531 | 0.016 |
| fast | max capacitance | g3/Y | 0.037707 | 0.016 |
| fast | max capacitance | ia/Y | 0.037232 | 0.016 |

Table lookups outside their Liberty table's range (OpenSTA extrapolates them; flow/sta_ranges.py reads report_dcalc of every timing arc, late and early): one row per pin pair, arc, table variable and side, the furthest value at each corner ('-': inside there). Each corner with any is on the list of figures not yet met (reports/unmet.md).

| from | to | cell | arc | variable | side | table end | typ | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| g1/A | g1/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032641 | 0.025093 | 0.036954 |
| g1/A | g1/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024044 | 0.019374 | 0.027687 |
| g1/A_N | g1/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032638 | 0.025092 | 0.036951 |
| g1/A_N | g1/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.02404 | 0.019372 | 0.027682 |
| g1/B | g1/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.03264 | 0.025093 | 0.036953 |
| g1/B | g1/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024042 | 0.019374 | 0.027685 |
| g1/B_N | g1/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032638 | 0.025091 | 0.036951 |
| g1/B_N | g1/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024039 | 0.019372 | 0.027681 |
| g2/A | g2/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.33042 |
| g2/A | g2/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.8223 | - | - |
| g2/A | g2/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032508 | 0.024937 | 0.036844 |
| g2/A | g2/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.33042 |
| g2/A | g2/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.8223 | - | - |
| g2/A | g2/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.023923 | 0.019241 | 0.02758 |
| g2/A_N | g2/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032508 | 0.024937 | 0.036844 |
| g2/A_N | g2/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.023921 | 0.01924 | 0.027576 |
| g2/B | g2/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032508 | 0.024937 | 0.036844 |
| g2/B | g2/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.023919 | 0.019238 | 0.027575 |
| g2/B_N | g2/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032508 | 0.024937 | 0.036844 |
| g2/B_N | g2/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.023916 | 0.019236 | 0.027571 |
| g3/A | g3/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.45503 |
| g3/A | g3/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.99469 | - | - |
| g3/A | g3/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033451 | 0.025985 | 0.037684 |
| g3/A | g3/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.45503 |
| g3/A | g3/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.99469 | - | - |
| g3/A | g3/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024735 | 0.020131 | 0.028317 |
| g3/A_N | g3/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.27001 |
| g3/A_N | g3/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.7418 | - | - |
| g3/A_N | g3/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033451 | 0.025985 | 0.037682 |
| g3/A_N | g3/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.27001 |
| g3/A_N | g3/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.7418 | - | - |
| g3/A_N | g3/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024735 | 0.02013 | 0.028315 |
| g3/B | g3/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033448 | 0.025982 | 0.03768 |
| g3/B | g3/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024733 | 0.020128 | 0.028313 |
| g3/B_N | g3/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.033447 | 0.025981 | 0.037678 |
| g3/B_N | g3/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.024731 | 0.020127 | 0.028311 |
| g4/A | g4/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.49902 |
| g4/A | g4/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 2.06081 | - | - |
| g4/A | g4/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.047238 | - | 0.056486 |
| g4/A | g4/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.49902 |
| g4/A | g4/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 2.06081 | - | - |
| g4/A | g4/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032746 | - | 0.036838 |
| g4/A_N | g4/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.31638 |
| g4/A_N | g4/Y | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.81062 | - | - |
| g4/A_N | g4/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.047237 | - | 0.056484 |
| g4/A_N | g4/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.2 | - | - | 1.31638 |
| g4/A_N | g4/Y_N | dsl_xor2_x1 | combinational | input_net_transition | above | 1.7 | 1.81062 | - | - |
| g4/A_N | g4/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032745 | - | 0.036837 |
| g4/B | g4/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.047234 | - | 0.05648 |
| g4/B | g4/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032743 | - | 0.036834 |
| g4/B_N | g4/Y | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.047232 | - | 0.05648 |
| g4/B_N | g4/Y_N | dsl_xor2_x1 | combinational | total_output_net_capacitance | above | 0.016 | 0.032741 | - | 0.036832 |
| ia/A | ia/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.032937 | 0.025411 | 0.037229 |
| ia/A | ia/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.024362 | 0.01975 | 0.02795 |
| ib/A | ib/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.029923 | 0.02562 | 0.032948 |
| ib/A | ib/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.020578 | - | 0.024828 |
| ic/A | ic/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.029906 | 0.025622 | 0.032906 |
| ic/A | ic/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.020577 | - | 0.024796 |
| id/A | id/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.029406 | 0.025051 | 0.032482 |
| id/A | id/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.020369 | - | 0.024625 |
| ie/A | ie/Y | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.03015 | 0.02588 | 0.033138 |
| ie/A | ie/Y_N | cmos2diff | combinational | total_output_net_capacitance | above | 0.016 | 0.021168 | 0.016177 | 0.025344 |
| ld/A | ld/Y | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.83639 |
| ld/A | ld/Y | dsl_load | combinational | input_net_transition | above | 1.7 | 2.43027 | - | - |
| ld/A | ld/Y_N | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.83639 |
| ld/A | ld/Y_N | dsl_load | combinational | input_net_transition | above | 1.7 | 2.43027 | - | - |
| ld/A_N | ld/Y | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.47432 |
| ld/A_N | ld/Y | dsl_load | combinational | input_net_transition | above | 1.7 | 2.03043 | - | - |
| ld/A_N | ld/Y_N | dsl_load | combinational | input_net_transition | above | 1.2 | - | - | 1.47432 |
| ld/A_N | ld/Y_N | dsl_load | combinational | input_net_transition | above | 1.7 | 2.03043 | - | - |
| oy/A | oy/Y | diff2cmos | combinational | input_net_transition | above | 1.28 | 2.60263 | 4.66321 | 1.81348 |
| oy/A_N | oy/Y | diff2cmos | combinational | input_net_transition | above | 1.28 | 3.80957 | 8.07258 | 2.34371 |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 3.008 | 5.3 | 1.76 |
| slow | 6.296 | 10.84 | 1.72 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 10 differential pairs: median 17 %, worst 35 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_xor2_x1, vref_bias.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block_dsl4.png)
