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
| dcvs_maj3_x1 | Magic | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.720 | 1.424 | 0.078 | 0 | 85 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | Magic | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 3.039 | 2.083 | 1.750 | 30 | 72 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.125 | 1.031 | 0.067 | 0 | 88 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.125 | 1.031 | 0.067 | 107 | 565 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | Magic | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.720 | 1.424 | 0.073 | 0 | 63 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | Magic | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 3.202 | 2.261 | 1.720 | 49 | 66 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.125 | 1.030 | 0.061 | 0 | 77 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.3/0.13 | match | 1.125 | 1.030 | 0.061 | 110 | 568 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.908 | 1.320 | 0.082 | 0 | 84 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | R+C | 10 | n 2/0.13, p 0.6/0.13 | match | 3.341 | 2.039 | 1.945 | 32 | 75 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.265 | 1.020 | 0.069 | 0 | 91 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | R+C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.265 | 1.020 | 0.069 | 144 | 697 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.908 | 1.322 | 0.077 | 0 | 62 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | R+C | 10 | n 2/0.13, p 0.6/0.13 | match | 3.491 | 2.210 | 1.908 | 49 | 67 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.265 | 1.019 | 0.063 | 0 | 79 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | R+C | 10 | n 2/0.13, p 0.6/0.13 | match | 1.265 | 1.019 | 0.063 | 147 | 698 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4 | Magic | C | 20 | n 2/0.13, p 0.6/0.13 | match | 2.198 | 5.649 | 0.197 | 0 | 91 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4 | Magic | R+C | 20 | n 2/0.13, p 0.6/0.13 | match | 3.458 | 8.846 | 2.279 | 80 | 117 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4 | klayout-pex 2.5D | C | 20 | n 2/0.13, p 0.6/0.13 | match | 1.657 | 3.819 | 0.180 | 0 | 98 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4 | klayout-pex 2.5D | R+C | 20 | n 2/0.13, p 0.6/0.13 | match | 1.657 | 3.819 | 0.180 | 288 | 1449 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4_tt | Magic | C | 20 | n 2/0.13, p 0.6/0.13 | match | 2.199 | 5.651 | 0.187 | 0 | 71 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4_tt | Magic | R+C | 20 | n 2/0.13, p 0.6/0.13 | match | 3.613 | 9.112 | 2.200 | 109 | 111 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4_tt | klayout-pex 2.5D | C | 20 | n 2/0.13, p 0.6/0.13 | match | 1.658 | 3.820 | 0.167 | 0 | 87 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x4_tt | klayout-pex 2.5D | R+C | 20 | n 2/0.13, p 0.6/0.13 | match | 1.658 | 3.820 | 0.167 | 292 | 1442 | pass (16 windows) / pass (16 windows) |
| dcvs_nand2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 1.215 | 1.590 | 0.119 | 0 | 47 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | R+C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 2.100 | 2.647 | 1.217 | 38 | 66 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 0.829 | 1.119 | 0.111 | 0 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | R+C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 0.829 | 1.119 | 0.111 | 73 | 372 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 1.215 | 1.591 | 0.090 | 0 | 35 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | R+C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 2.283 | 2.759 | 1.216 | 53 | 60 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 0.828 | 1.117 | 0.077 | 0 | 43 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | R+C | 10 | n 0.37/0.13, p 0.4/0.13 | match | 0.828 | 1.117 | 0.077 | 78 | 383 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.980 | 1.084 | 0.279 | 0 | 46 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.538 | 1.813 | 1.009 | 21 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.774 | 0.802 | 0.258 | 0 | 49 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.774 | 0.802 | 0.258 | 80 | 348 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.981 | 1.084 | 0.251 | 0 | 32 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 1.650 | 1.865 | 0.981 | 36 | 46 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.774 | 0.802 | 0.225 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | R+C | 6 | n 1.5/0.13, p 0.8/0.13 | match | 0.774 | 0.802 | 0.225 | 83 | 351 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4 | Magic | C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 2.072 | 3.040 | 0.283 | 0 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4 | Magic | R+C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 3.513 | 5.116 | 2.112 | 54 | 81 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4 | klayout-pex 2.5D | C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 1.477 | 2.265 | 0.241 | 0 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4 | klayout-pex 2.5D | R+C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 1.477 | 2.265 | 0.241 | 141 | 666 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4_tt | Magic | C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 2.072 | 3.041 | 0.277 | 0 | 35 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4_tt | Magic | R+C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 3.656 | 5.153 | 2.072 | 73 | 73 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4_tt | klayout-pex 2.5D | C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 1.476 | 2.263 | 0.234 | 0 | 43 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x4_tt | klayout-pex 2.5D | R+C | 12 | n 1.48/0.13, p 0.8/0.13 | match | 1.476 | 2.263 | 0.234 | 145 | 678 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 2.275 | 1.298 | 0.330 | 0 | 52 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 3.528 | 2.364 | 2.307 | 35 | 59 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.537 | 0.843 | 0.318 | 0 | 57 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.537 | 0.843 | 0.318 | 83 | 442 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 2.276 | 1.299 | 0.291 | 0 | 39 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 3.704 | 2.481 | 2.276 | 49 | 55 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.539 | 0.843 | 0.270 | 0 | 51 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | R+C | 8 | n 0.74/0.13, p 0.4/0.13 | match | 1.539 | 0.843 | 0.270 | 86 | 442 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 1.282 | 1.818 | 0.221 | 0 | 58 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | R+C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 2.005 | 2.822 | 1.326 | 25 | 56 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 0.944 | 1.221 | 0.193 | 0 | 60 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | R+C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 0.944 | 1.221 | 0.193 | 103 | 471 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 1.282 | 1.819 | 0.196 | 0 | 42 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | R+C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 2.094 | 2.962 | 1.282 | 42 | 52 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 0.944 | 1.221 | 0.164 | 0 | 51 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | R+C | 8 | n 1.48/0.13, p 0.8/0.13 | match | 0.944 | 1.221 | 0.164 | 106 | 472 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4 | Magic | C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 2.810 | 3.008 | 0.310 | 0 | 59 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4 | Magic | R+C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 4.479 | 4.596 | 2.873 | 52 | 86 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4 | klayout-pex 2.5D | C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 1.937 | 2.050 | 0.282 | 0 | 59 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4 | klayout-pex 2.5D | R+C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 1.937 | 2.050 | 0.282 | 191 | 916 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4_tt | Magic | C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 2.810 | 3.008 | 0.300 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4_tt | Magic | R+C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 4.658 | 4.736 | 2.810 | 77 | 79 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4_tt | klayout-pex 2.5D | C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 1.937 | 2.049 | 0.270 | 0 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x4_tt | klayout-pex 2.5D | R+C | 16 | n 1.48/0.13, p 0.8/0.13 | match | 1.937 | 2.049 | 0.270 | 195 | 912 | pass (8 windows) / pass (8 windows) |

## FO4 delay trend at typ (mos_tt, 27 C, 1.2 V)

characterisation/benches.dcvs_fo4: ideal source -> two stages -> DUT at fan-out 4 (3 dummies) -> 4 loads,
every instance the same netlist; average of the four Q/QB edges, in ps. The schematic has no parasitics
and no junction areas (the CDL carries no ad/as), so it is the lower bound. A trend, not a pass mark.

| cell | schematic | Magic C | Magic R+C | klayout-pex 2.5D C | klayout-pex 2.5D R+C |
|---|---|---|---|---|---|
| dcvs_maj3_x1 | 381.9 | 579.6 | 657.8 | 511.6 | 522.7 |
| dcvs_maj3_x2 | 363.3 | 465.6 | 527.7 | 434.6 | 448.1 |
| dcvs_maj3_x4 | 349.3 | 457.4 | 530.7 | 432.7 | 456.1 |
| dcvs_nand2_x1 | 244.5 | 456.5 | 556.4 | 389.8 | 395.1 |
| dcvs_nand2_x2 | 227.0 | 295.8 | 329.8 | 274.9 | 281.4 |
| dcvs_nand2_x4 | 214.9 | 288.9 | 328.8 | 273.7 | 279.6 |
| dcvs_xor2_x1 | 303.3 | 522.3 | 622.7 | 450.3 | 456.5 |
| dcvs_xor2_x2 | 289.5 | 413.6 | 471.7 | 372.3 | 377.0 |
| dcvs_xor2_x4 | 278.8 | 415.0 | 498.4 | 371.7 | 387.3 |

klayout-pex 2.5D C / Magic C on the output nets: 0.65 to 0.79 (mean 0.71, 36 nets): the engines disagree by this much.

90 extractions of 18 cells in 610 s.

Extracted netlists: build/extraction/<engine>_<mode>/<cell>.spice (not committed).
