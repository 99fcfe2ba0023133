# OpenROAD block: block_dsl4

`make block NETLIST=tests/cases/block_dsl4.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_dsl4/result.json. Verdict: **FAIL (STA typ limits, STA slow limits, STA fast limits)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 3 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 9.2634 ns (required >= 0), TNS 0 ns, b -> y |
| STA typ hold | PASS | WNS 0.5685 ns (required >= 0), TNS 0 ns, e -> y |
| STA typ limits | FAIL | max slew: 18 violations, worst ld/Y_N 3.8096 > 1.7; max capacitance: 18 violations, worst g4/Y 0.0473 > 0.016 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 3.4884 ns (required >= 0), TNS 0 ns, b -> y |
| STA slow hold | PASS | WNS 0.9764 ns (required >= 0), TNS 0 ns, e -> y |
| STA slow limits | FAIL | max slew: 4 violations, worst ld/Y_N 8.0726 > 4.5; max capacitance: 12 violations, worst g3/Y 0.026 > 0.016 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 11.5847 ns (required >= 0), TNS 0 ns, b -> y |
| STA fast hold | PASS | WNS 0.338 ns (required >= 0), TNS 0 ns, e -> y |
| STA fast limits | FAIL | max slew: 18 violations, worst ld/Y_N 2.3437 > 1.2; max capacitance: 18 violations, worst g4/Y 0.0565 > 0.016 |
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
| openroad run time | 1.6 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_dsl4.vec (16), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|
| typ | 15 (virtual) | 9.2634 | 0.0000 | 0.5685 | 0.0000 | 36 (max slew 18, max capacitance 18) | b -> y | imslice_typ.lib, imslice_ff_typ.lib | block_dsl4_rc_typ.spef |
| slow | 15 (virtual) | 3.4884 | 0.0000 | 0.9764 | 0.0000 | 16 (max slew 4, max capacitance 12) | b -> y | imslice_slow.lib, imslice_ff_slow.lib | block_dsl4_rc_max.spef |
| fast | 15 (virtual) | 11.5847 | 0.0000 | 0.3380 | 0.0000 | 36 (max slew 18, max capacitance 18) | b -> y | imslice_fast.lib, imslice_ff_fast.lib | block_dsl4_rc_min.spef |

Worst limit violators (three per corner and check; the list of figures not yet met holds each corner that has any: reports/unmet.md):

| corner | check | pin | value | limit |
|---|---|---|---|---|
| typ | max slew | ld/Y_N | 3.8096 | 1.7 |
| typ | max slew | oy/A_N | 3.8096 | 1.7 |
| typ | max slew | ld/Y | 2.6026 | 1.7 |
| typ | max capacitance | g4/Y | 0.0473 | 0.016 |
| typ | max capacitance | g3/Y | 0.0335 | 0.016 |
| typ | max capacitance | ia/Y | 0.0329 | 0.016 |
| slow | max slew | ld/Y_N | 8.0726 | 4.5 |
| slow | max slew | oy/A_N | 8.0726 | 4.5 |
| slow | max slew | ld/Y | 4.6632 | 4.5 |
| slow | max capacitance | g3/Y | 0.026 | 0.016 |
| slow | max capacitance | ie/Y | 0.0259 | 0.016 |
| slow | max capacitance | ic/Y | 0.0257 | 0.016 |
| fast | max slew | ld/Y_N | 2.3437 | 1.2 |
| fast | max slew | oy/A_N | 2.3437 | 1.28 |
| fast | max slew | g4/Y | 1.8364 | 1.2 |
| fast | max capacitance | g4/Y | 0.0565 | 0.016 |
| fast | max capacitance | g3/Y | 0.0377 | 0.016 |
| fast | max capacitance | ia/Y | 0.0372 | 0.016 |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 3.008 | 5.2866 | 1.76 |
| slow | 6.296 | 10.8216 | 1.72 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 10 differential pairs: median 17 %, worst 35 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of dsl_load, dsl_xor2_x1, vref_bias.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block_dsl4.png)
