# OpenROAD block: block_ff2

`make block NETLIST=tests/cases/block_ff2.v` (flow/block.py, flow/block.tcl) at commit 005fdd0. Generated; numbers from build/block/block_ff2/result.json. Verdict: **FAIL (STA typ pulse width limits, STA typ table range, STA slow pulse width limits, STA slow table range, STA fast pulse width limits, STA fast table range)**.

| check | verdict | detail |
|---|---|---|
| power grid VDD | PASS | check_power_grid |
| power grid VSS | PASS | check_power_grid |
| power grid VREF | n/a | no cell with a VREF pin: no Vref stripe |
| routing DRC | PASS | 0 violations |
| antenna (check_antennas) | PASS | 0 net violations (221 antenna values in the LEF) |
| taps aligned | PASS | 2 taps per row in the same columns in all 2 rows |
| Liberty corners (spec) | PASS | every Liberty file's operating conditions are its corner's in the timing spec |
| STA typ setup | PASS | WNS 9.2212 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA typ hold | PASS | WNS 0.0403 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA typ pulse width | PASS | 2 clock pin phases checked, least slack f0/CLK (high) 5 against 0.2559 ns |
| STA typ pulse width limits | FAIL | 2 clock pin phases without a Liberty minimum pulse width, not checked: f0/CLK (low), f1/CLK (low) |
| STA typ table range | FAIL | 72 of 104 lookups outside their table (variables past an end: constraint constrained_pin_transition above: 8, constraint related_pin_transition above: 24, delay/slew input_net_transition above: 48); furthest past its end (relative): f0/CLK  |
| STA typ limits | PASS | max slew: worst f0/Q_N 0.095735 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.007958 of 0.03 |
| STA typ constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA typ applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA slow setup | PASS | WNS 8.786 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA slow hold | PASS | WNS 0.0619 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA slow pulse width | PASS | 2 clock pin phases checked, least slack f0/CLK (high) 5 against 0.439 ns |
| STA slow pulse width limits | FAIL | 2 clock pin phases without a Liberty minimum pulse width, not checked: f0/CLK (low), f1/CLK (low) |
| STA slow table range | FAIL | 72 of 104 lookups outside their table (variables past an end: constraint constrained_pin_transition above: 12, constraint related_pin_transition above: 24, delay/slew input_net_transition above: 48); furthest past its end (relative): f0/CLK |
| STA slow limits | PASS | max slew: worst f0/Q_N 0.152185 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.008135 of 0.03 |
| STA slow constraints | PASS | every register pin clocked, every endpoint constrained, no warning |
| STA slow applied = spec | PASS | OpenSTA holds every value of the timing spec |
| STA fast setup | PASS | WNS 9.4791 ns (required >= 0), TNS 0 ns, RESET_B -> f1 |
| STA fast hold | PASS | WNS 0.0188 ns (required >= 0), TNS 0 ns, f0 -> f1 |
| STA fast pulse width | PASS | 2 clock pin phases checked, least slack f0/CLK (high) 5 against 0.168 ns |
| STA fast pulse width limits | FAIL | 2 clock pin phases without a Liberty minimum pulse width, not checked: f0/CLK (low), f1/CLK (low) |
| STA fast table range | FAIL | 24 of 104 lookups outside their table (variables past an end: constraint constrained_pin_transition above: 8, constraint related_pin_transition above: 24); furthest past its end (relative): f0/CLK -> f0/RESET_B dff_r removal (max) related_p |
| STA fast limits | PASS | max slew: worst f0/Q_N 0.065279 of 0.32, max fanout: worst d 1 of 8, max capacitance: worst RESET_B 0.007796 of 0.03 |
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
| openroad run time | 4.2 s |

STA per corner, set up from the timing spec (tech/timing.tech): setup (max) and hold (min) slack, every limit violator (max slew / capacitance / fanout: the spec's and the Liberty's own pin limits), the Liberty files and parasitics OpenSTA read.

| corner | clock period (ns) | setup WNS (ns) | setup TNS (ns) | hold WNS (ns) | hold TNS (ns) | limit violations | pulse width least slack (ns) | clock pin phases without a minimum | lookups outside tables | worst setup path | Liberty | parasitics |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 10 (CLK) | 9.2212 | 0.0000 | 0.0403 | 0.0000 | 0 | 4.7441 | 2 | 72 of 104 | RESET_B -> f1 | imslice_typ.lib, imslice_ff_typ.lib | block_ff2_rc_typ.spef |
| slow | 10 (CLK) | 8.7860 | 0.0000 | 0.0619 | 0.0000 | 0 | 4.5610 | 2 | 72 of 104 | RESET_B -> f1 | imslice_slow.lib, imslice_ff_slow.lib | block_ff2_rc_max.spef |
| fast | 10 (CLK) | 9.4791 | 0.0000 | 0.0188 | 0.0000 | 0 | 4.8320 | 2 | 24 of 104 | RESET_B -> f1 | imslice_fast.lib, imslice_ff_fast.lib | block_ff2_rc_min.spef |

Table lookups outside their Liberty table's range (OpenSTA extrapolates them; flow/sta_ranges.py reads report_dcalc of every timing arc, late and early): one row per pin pair, arc, table variable and side, the furthest value at each corner ('-': inside there). Each corner with any is on the list of figures not yet met (reports/unmet.md).

| from | to | cell | arc | variable | side | table end | typ | slow | fast |
|---|---|---|---|---|---|---|---|---|---|
| f0/CLK | f0/D | dff_r | hold | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/CLK | f0/D | dff_r | setup | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/CLK | f0/D_N | dff_r | hold | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/CLK | f0/D_N | dff_r | setup | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/CLK | f0/Q | dff_r | Reg Clk to Q | input_net_transition | above | 0.1 | 0.120973 | 0.191125 | - |
| f0/CLK | f0/Q_N | dff_r | Reg Clk to Q | input_net_transition | above | 0.1 | 0.120973 | 0.191125 | - |
| f0/CLK | f0/RESET_B | dff_r | recovery | constrained_pin_transition | above | 0.0186 | 0.120341 | 0.190412 | 0.080289 |
| f0/CLK | f0/RESET_B | dff_r | recovery | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/CLK | f0/RESET_B | dff_r | removal | constrained_pin_transition | above | 0.0186 | 0.120341 | 0.190412 | 0.080289 |
| f0/CLK | f0/RESET_B | dff_r | removal | related_pin_transition | above | 0.0186 | 0.120973 | 0.191125 | 0.080844 |
| f0/RESET_B | f0/Q | dff_r | Reg Set/Clr | input_net_transition | above | 0.1 | 0.120341 | 0.190412 | - |
| f0/RESET_B | f0/Q_N | dff_r | Reg Set/Clr | input_net_transition | above | 0.1 | 0.120341 | 0.190412 | - |
| f1/CLK | f1/D | dff_r | hold | constrained_pin_transition | above | 0.1 | - | 0.142361 | - |
| f1/CLK | f1/D | dff_r | hold | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/CLK | f1/D | dff_r | setup | constrained_pin_transition | above | 0.1 | - | 0.142361 | - |
| f1/CLK | f1/D | dff_r | setup | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/CLK | f1/D_N | dff_r | hold | constrained_pin_transition | above | 0.1 | - | 0.152185 | - |
| f1/CLK | f1/D_N | dff_r | hold | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/CLK | f1/D_N | dff_r | setup | constrained_pin_transition | above | 0.1 | - | 0.152185 | - |
| f1/CLK | f1/D_N | dff_r | setup | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/CLK | f1/Q | dff_r | Reg Clk to Q | input_net_transition | above | 0.1 | 0.120928 | 0.19107 | - |
| f1/CLK | f1/Q_N | dff_r | Reg Clk to Q | input_net_transition | above | 0.1 | 0.120928 | 0.19107 | - |
| f1/CLK | f1/RESET_B | dff_r | recovery | constrained_pin_transition | above | 0.0186 | 0.120387 | 0.19047 | 0.080325 |
| f1/CLK | f1/RESET_B | dff_r | recovery | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/CLK | f1/RESET_B | dff_r | removal | constrained_pin_transition | above | 0.0186 | 0.120387 | 0.19047 | 0.080325 |
| f1/CLK | f1/RESET_B | dff_r | removal | related_pin_transition | above | 0.0186 | 0.120928 | 0.19107 | 0.080806 |
| f1/RESET_B | f1/Q | dff_r | Reg Set/Clr | input_net_transition | above | 0.1 | 0.120387 | 0.19047 | - |
| f1/RESET_B | f1/Q_N | dff_r | Reg Set/Clr | input_net_transition | above | 0.1 | 0.120387 | 0.19047 | - |

True/complement routed length mismatch over 3 differential pairs: median 9 %, worst 25 % (|Lt - Lc| / max). The router does not pair nets.

Vref: no cell of this netlist has a VREF pin, so no Vref stripe or ring is built.

![routed block](block_ff2.png)
