# OpenROAD block: block_add8_io

`make block NETLIST=tests/cases/block_add8_io.v` (flow/block.py, flow/block.tcl) at commit 005fdd0. Generated; numbers from build/block/block_add8_io/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 3 taps per row in the same columns in all 5 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 4.7628 ns (required >= 0), TNS 0 ns, b[0] -> cout |
| STA typ hold | PASS | WNS 0.2782 ns (required >= 0), TNS 0 ns, a[7] -> cout |
| STA typ pulse width | PASS | no clock pin with a pulse-width minimum |
| STA typ pulse width limits | PASS | no clock pin |
| STA typ table range | PASS | every table lookup inside its table's range (6816 lookups) |
| STA typ limits | PASS | max slew: worst mc3/Y 0.299962 of 1.28, max fanout: worst ia0/Y 2 of 8, max capacitance: worst b[7] 0.008032 of 0.03 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 1.2815 ns (required >= 0), TNS 0 ns, b[0] -> cout |
| STA slow hold | PASS | WNS 0.5066 ns (required >= 0), TNS 0 ns, b[7] -> cout |
| STA slow pulse width | PASS | no clock pin with a pulse-width minimum |
| STA slow pulse width limits | PASS | no clock pin |
| STA slow table range | PASS | every table lookup inside its table's range (6816 lookups) |
| STA slow limits | PASS | max slew: worst mc3/Y 0.489291 of 1.28, max fanout: worst ia0/Y 2 of 8, max capacitance: worst b[7] 0.008158 of 0.03 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 6.5712 ns (required >= 0), TNS 0 ns, b[0] -> cout |
| STA fast hold | PASS | WNS 0.1591 ns (required >= 0), TNS 0 ns, b[7] -> cout |
| STA fast pulse width | PASS | no clock pin with a pulse-width minimum |
| STA fast pulse width limits | PASS | no clock pin |
| STA fast table range | PASS | every table lookup inside its table's range (6816 lookups) |
| STA fast limits | PASS | max slew: worst mc3/Y 0.193837 of 1.28, max fanout: worst ia0/Y 2 of 8, max capacitance: worst b[7] 0.007921 of 0.03 |
| STA fast constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA fast applied = spec | PASS | OpenSTA holds every value of the timing spec |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim typ | PASS | 8 of 8 vectors right |
| post-layout sim slow | PASS | 8 of 8 vectors right |
| Verilog reference | PASS | 8 of 8 vectors right |

| item | value |
|---|---|
| netlist | tests/cases/block_add8_io.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 50 / 197 |
| cell mix | cmos2dcvs 17, dcvs_maj3_x1 8, dcvs_xor2_x1 16, diff2cmos 9, endcap_left 5, endcap_right 5, fill_1 12, fill_2 15, fill_4 95, tap 15 |
| floorplan | 5 rows, core 91.2 x 25.2 um (2298.24 um2), widest cell 8.16 um |
| utilisation (logic cells / core) | 49.8 % |
| routed wire length (signal) | 1567.02 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per RC set by adjust_rc as the timing spec says: block_add8_io.spef, block_add8_io_rc_max.spef, block_add8_io_rc_min.spef, block_add8_io_rc_typ.spef |
| openroad run time | 5.3 s |
| post-layout simulation | Magic C (extraction/pex.py) of the flattened merged GDS; vectors tests/cases/block_add8_io.vec (8), 15.0 ns each; reference: iverilog (views/lib/imslice.v models) on the Verilog netlist |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 10 (virtual) | 4.7628 | 0.0000 | 0.2782 | 0.0000 | 0 | no clock pin | 0 | 0 of 6816 | b[0] -> cout | imslice_typ.lib, imslice_ff_typ.lib | block_add8_io_rc_typ.spef |
| slow | 10 (virtual) | 1.2815 | 0.0000 | 0.5066 | 0.0000 | 0 | no clock pin | 0 | 0 of 6816 | b[0] -> cout | imslice_slow.lib, imslice_ff_slow.lib | block_add8_io_rc_max.spef |
| fast | 10 (virtual) | 6.5712 | 0.0000 | 0.1591 | 0.0000 | 0 | no clock pin | 0 | 0 of 6816 | b[0] -> cout | imslice_fast.lib, imslice_ff_fast.lib | block_add8_io_rc_min.spef |

Latest output edge after an input change in the post-layout simulation (VDD/2 crossing, from the vector's input edge), beside OpenSTA's worst setup path on the Liberty (its arrival less the input delay; the spec's input transition and output load, SPEF):

| corner | post-layout, latest output edge (ns) | STA worst path (ns) | STA / post-layout |
|---|---|---|---|
| typ | 4.851 | 4.7372 | 0.98 |
| slow | 8.112 | 7.9785 | 0.98 |

Below 1, STA is optimistic against the extracted block at that corner (a Liberty hole to read before trusting its slack); the two benches differ in input edges and loads.

True/complement routed length mismatch over 41 differential pairs: median 12 %, worst 67 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

![routed block](block_add8_io.png)
