# OpenROAD block: block_maj3_x4

`make block NETLIST=tests/cases/block_maj3_x4.v` (flow/block.py, flow/block.tcl) at commit 005fdd0. Generated; numbers from build/block/block_maj3_x4/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | PASS | check_power_grid |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 1 taps per row in the same columns in all 2 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 8.6892 ns (required >= 0), TNS 0 ns, b -> y |
| STA typ hold | PASS | WNS 0.2765 ns (required >= 0), TNS 0 ns, a -> y |
| STA typ pulse width | PASS | no clock pin with a pulse-width minimum |
| STA typ pulse width limits | PASS | no clock pin |
| STA typ table range | PASS | every table lookup inside its table's range (352 lookups) |
| STA typ limits | PASS | max slew: worst u_b/Y 0.181489 of 1.28, max fanout: worst a 1 of 8, max capacitance: worst a 0.006072 of 0.03 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 7.9331 ns (required >= 0), TNS 0 ns, b -> y |
| STA slow hold | PASS | WNS 0.505 ns (required >= 0), TNS 0 ns, a -> y |
| STA slow pulse width | PASS | no clock pin with a pulse-width minimum |
| STA slow pulse width limits | PASS | no clock pin |
| STA slow table range | PASS | every table lookup inside its table's range (352 lookups) |
| STA slow limits | PASS | max slew: worst u_b/Y 0.280781 of 1.28, max fanout: worst a 1 of 8, max capacitance: worst a 0.006002 of 0.03 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 9.1164 ns (required >= 0), TNS 0 ns, b -> y |
| STA fast hold | PASS | WNS 0.1571 ns (required >= 0), TNS 0 ns, a -> y |
| STA fast pulse width | PASS | no clock pin with a pulse-width minimum |
| STA fast pulse width limits | PASS | no clock pin |
| STA fast table range | PASS | every table lookup inside its table's range (352 lookups) |
| STA fast limits | PASS | max slew: worst u_m/B 0.119883 of 1.28, max fanout: worst a 1 of 8, max capacitance: worst a 0.006157 of 0.03 |
| STA fast constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA fast applied = spec | PASS | OpenSTA holds every value of the timing spec |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 9 of 9 vectors right |
| post-layout sim slow | PASS | 9 of 9 vectors right |
| Verilog reference | PASS | 9 of 9 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_maj3_x4.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 6 / 33 |
| cell mix | cmos2dcvs 3, dcvs_maj3_x4 1, diff2cmos 1, endcap_left 2, endcap_right 2, fill_1 4, fill_2 2, fill_4 15, tap 2, vref_bias 1 |
| floorplan | 2 rows, core 36.0 x 10.08 um (362.88 um2), widest cell 16.32 um |
| utilisation (logic cells / core) | 48.0 % |
| routed wire length (signal) | 140.36 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per RC set by adjust_rc as the timing spec says: block_maj3_x4.spef, block_maj3_x4_rc_max.spef, block_maj3_x4_rc_min.spef, block_maj3_x4_rc_typ.spef |
| openroad run time | 7.7 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_maj3_x4.vec (9), 10.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 10 (virtual) | 8.6892 | 0.0000 | 0.2765 | 0.0000 | 0 | no clock pin | 0 | 0 of 352 | b -> y | imslice_typ.lib, imslice_ff_typ.lib | block_maj3_x4_rc_typ.spef |
| slow | 10 (virtual) | 7.9331 | 0.0000 | 0.5050 | 0.0000 | 0 | no clock pin | 0 | 0 of 352 | b -> y | imslice_slow.lib, imslice_ff_slow.lib | block_maj3_x4_rc_max.spef |
| fast | 10 (virtual) | 9.1164 | 0.0000 | 0.1571 | 0.0000 | 0 | no clock pin | 0 | 0 of 352 | b -> y | imslice_fast.lib, imslice_ff_fast.lib | block_maj3_x4_rc_min.spef |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 0.661 | 0.8108 | 1.23 |
| slow | 1.061 | 1.3269 | 1.25 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 4 differential pairs: median 13 %, worst 24 % (|Lt - Lc| / max). The router does not pair nets.

Vref: Metal3 stripe on track 6 of every row and the core ring as the special net VREF, joining the VREF pins of vref_bias.
DSL timing: the Liberty's DSL arcs hold at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (vref_bias's level at each corner, views/dsl_arcs.py); at any other Vref the DSL datasheet (reports/dsl_datasheet.md) applies.

![routed block](block_maj3_x4.png)
