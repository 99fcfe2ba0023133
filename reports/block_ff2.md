# OpenROAD block: block_ff2

`make block NETLIST=tests/cases/block_ff2.v` (flow/block.py, flow/block.tcl). Generated; numbers from build/block/block_ff2/result.json. Verdict: **PASS**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 2 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 9.2712 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA typ hold | PASS | WNS 0.0603 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA typ limits | PASS | max slew: worst f0/Q_N 0.0957 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.008 of 0.03 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 8.836 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA slow hold | PASS | WNS 0.0819 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA slow limits | PASS | max slew: worst f0/Q_N 0.1522 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.0081 of 0.03 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 9.5291 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA fast hold | PASS | WNS 0.0388 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA fast limits | PASS | max slew: worst f0/Q_N 0.0653 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.0078 of 0.03 |
| STA fast constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA fast applied = spec | PASS | OpenSTA holds every value of the timing spec |
| merged DRC (kit) | PASS | 0 errors |
| LVS kit (hierarchical) | PASS | netlists match |
| LVS netgen (hierarchical) | PASS | circuits match uniquely, no property errors |
| post-layout sim | n/a | no vector file beside the netlist |

| item | value |
|---|---|
| netlist | tests/cases/block_ff2.v |
| cells (netlist / all placed incl. taps, end caps, fills) | 4 / 37 |
| cell mix | cmos2dcvs 1, dff_r 2, diff2cmos 1, endcap_left 2, endcap_right 2, fill_1 5, fill_2 4, fill_4 16, tap 4 |
| floorplan | 2 rows, core 44.16 x 10.08 um (445.133 um2), widest cell 17.76 um |
| utilisation (logic cells / core) | 49.5 % |
| routed wire length (signal) | 149.26 um |
| routing DRC / antenna (OpenROAD check_antennas) | 0 / 0 |
| views (LEF/Liberty) / cell GDS+CDL | views/lib / build/cells |
| parasitics for STA | OpenROAD extract_parasitics with the kit's one RC set (rcx patterns), scaled per RC set by adjust_rc as the timing spec says: block_ff2.spef, block_ff2_rc_max.spef, block_ff2_rc_min.spef, block_ff2_rc_typ.spef |
| openroad run time | 5.2 s |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|
| typ | 10 (CLK) | 9.2712 | 0.0000 | 0.0603 | 0.0000 | 0 | RESET_B -> f1 | imslice_typ.lib, imslice_ff_typ.lib | block_ff2_rc_typ.spef |
| slow | 10 (CLK) | 8.8360 | 0.0000 | 0.0819 | 0.0000 | 0 | RESET_B -> f1 | imslice_slow.lib, imslice_ff_slow.lib | block_ff2_rc_max.spef |
| fast | 10 (CLK) | 9.5291 | 0.0000 | 0.0388 | 0.0000 | 0 | RESET_B -> f1 | imslice_fast.lib, imslice_ff_fast.lib | block_ff2_rc_min.spef |

True/complement routed length mismatch over 3 differential pairs: median 9 %, worst 25 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

![routed block](block_ff2.png)
