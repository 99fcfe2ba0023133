# Parasitic extraction of the DCVS cells

Written by `make pex` (extraction/run_all.py, extraction/pex.py). Every number names its extractor:
**Magic** (kit magicrc; C = `ext2spice cthresh 0`, R+C = `extresist all` + `ext2spice extresist on`) and
**klayout-pex 2.5D** (kpex `--2.5D --mode CC` or `RC`). Capacitances are *trends*, never pass marks:
the two engines model different field solvers and do not agree (Magic counts the substrate/well
area caps in R+C mode to global node 0, which pex.py maps to VSS, so its R+C totals are larger).
The device check (extracted devices vs the CDL in count, W and L, grouped by model and gate net)
is a real check, as is the functional check (every input vector, Q and QB within 10 % of the rails, typ and slow).

C(Y), C(Y_N): total capacitance in fF on the output net (every C card touching the net or one of its
resistor sub-nodes, couplings counted in full; wells tied to their rail, substrate = VSS).

C(Y,VSS): the part of C(Y) that goes to VSS (substrate and ground). Magic R+C lumps much more here than
Magic C does (its extresist sub-node caps to node 0), so Magic R+C totals run high: read them with care.

| cell | extractor | mode | devices | sizes W/L (um) | device check | C(Y) fF | C(Y_N) fF | C(Y,VSS) fF | R cards | C cards | functional typ / slow |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_maj3_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | Magic | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.869 | 1.913 | 0.158 | 0 | 79 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | Magic | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 2.877 | 2.983 | 1.941 | 26 | 67 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.240 | 1.233 | 0.130 | 0 | 85 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.240 | 1.233 | 0.130 | 132 | 609 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | Magic | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.869 | 1.913 | 0.144 | 0 | 61 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | Magic | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 3.026 | 3.121 | 1.872 | 45 | 64 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.239 | 1.232 | 0.113 | 0 | 76 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.239 | 1.232 | 0.113 | 135 | 603 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.869 | 1.912 | 0.158 | 0 | 79 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | R+C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 2.877 | 2.984 | 1.941 | 26 | 67 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.240 | 1.233 | 0.130 | 0 | 85 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | R+C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.240 | 1.233 | 0.130 | 132 | 612 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.869 | 1.913 | 0.144 | 0 | 61 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | R+C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 3.024 | 3.120 | 1.871 | 45 | 64 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.239 | 1.231 | 0.113 | 0 | 76 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | R+C | 10 | n 1.05/0.13, p 0.32/0.13 | match | 1.239 | 1.231 | 0.113 | 135 | 606 | pass (16 windows) / pass (16 windows) |
| dcvs_nand2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.906 | 1.822 | 0.374 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | R+C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 3.097 | 3.068 | 1.976 | 19 | 47 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.283 | 1.199 | 0.345 | 0 | 48 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | R+C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.283 | 1.199 | 0.345 | 68 | 332 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.906 | 1.822 | 0.347 | 0 | 29 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | R+C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 3.208 | 3.141 | 1.911 | 34 | 43 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.282 | 1.197 | 0.315 | 0 | 40 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | R+C | 6 | n 0.74/0.13, p 0.4/0.13 | match | 1.282 | 1.197 | 0.315 | 71 | 333 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.688 | 1.756 | 0.252 | 0 | 45 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 2.834 | 2.898 | 1.754 | 19 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.145 | 1.177 | 0.221 | 0 | 47 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.145 | 1.177 | 0.221 | 97 | 406 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.688 | 1.756 | 0.237 | 0 | 31 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 2.953 | 2.900 | 1.689 | 34 | 45 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.143 | 1.175 | 0.203 | 0 | 39 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.143 | 1.175 | 0.203 | 100 | 401 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.625 | 2.310 | 0.144 | 0 | 57 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 2.644 | 3.389 | 1.694 | 23 | 56 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.055 | 1.459 | 0.117 | 0 | 62 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.055 | 1.459 | 0.117 | 90 | 453 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.625 | 2.310 | 0.137 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 2.748 | 3.476 | 1.628 | 40 | 51 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.053 | 1.458 | 0.108 | 0 | 53 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.053 | 1.458 | 0.108 | 93 | 453 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.682 | 2.348 | 0.140 | 0 | 57 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | R+C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 2.740 | 3.436 | 1.754 | 23 | 56 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.084 | 1.483 | 0.110 | 0 | 62 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | R+C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.084 | 1.483 | 0.110 | 104 | 486 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.682 | 2.348 | 0.133 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | R+C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 2.822 | 3.507 | 1.684 | 40 | 51 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.083 | 1.482 | 0.101 | 0 | 53 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | R+C | 8 | n 1.05/0.13, p 0.57/0.13 | match | 1.083 | 1.482 | 0.101 | 107 | 486 | pass (8 windows) / pass (8 windows) |

## FO4 delay trend at typ (mos_tt, 27 C, 1.2 V)

characterisation/benches.dcvs_fo4: ideal source -> two stages -> DUT at fan-out 4 (3 dummies) -> 4 loads,
every instance the same netlist; average of the four Q/QB edges, in ps. The schematic has no parasitics
and no junction areas (the CDL carries no ad/as), so it is the lower bound. A trend, not a pass mark.

| cell | schematic | Magic C | Magic R+C | klayout-pex 2.5D C | klayout-pex 2.5D R+C |
|---|---|---|---|---|---|
| dcvs_maj3_x1 | 381.9 | 571.4 | 674.6 | 511.0 | 524.5 |
| dcvs_maj3_x2 | 379.1 | 557.8 | 656.8 | 500.8 | 514.8 |
| dcvs_nand2_x1 | 244.5 | 424.0 | 508.7 | 368.3 | 376.4 |
| dcvs_nand2_x2 | 227.0 | 339.0 | 395.3 | 300.8 | 311.3 |
| dcvs_xor2_x1 | 303.3 | 518.5 | 592.6 | 454.9 | 463.2 |
| dcvs_xor2_x2 | 295.8 | 441.4 | 496.0 | 398.6 | 407.8 |

klayout-pex 2.5D C / Magic C on the output nets: 0.63 to 0.68 (mean 0.65, 24 nets): the engines disagree by this much.

60 extractions of 12 cells in 242 s.

Extracted netlists: build/extraction/<engine>_<mode>/<cell>.spice (not committed).
