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
| dcvs_maj3_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1 | Magic | C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.851 | 1.680 | 0.160 | 0 | 77 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1 | Magic | R+C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 2.688 | 2.502 | 1.918 | 27 | 67 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.204 | 1.126 | 0.130 | 0 | 86 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1 | klayout-pex 2.5D | R+C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.204 | 1.126 | 0.130 | 98 | 534 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1_tt | Magic | C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.851 | 1.680 | 0.147 | 0 | 60 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1_tt | Magic | R+C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 2.834 | 2.643 | 1.854 | 46 | 65 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.202 | 1.125 | 0.114 | 0 | 75 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x1_tt | klayout-pex 2.5D | R+C | 10 | n 0.5/0.13, p 0.3/0.13 | match | 1.202 | 1.125 | 0.114 | 101 | 529 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.846 | 1.891 | 0.157 | 0 | 79 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | Magic | R+C | 10 | n 1/0.13, p 0.58/0.13 | match | 2.868 | 2.966 | 1.918 | 26 | 67 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.215 | 1.210 | 0.130 | 0 | 85 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2 | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.215 | 1.210 | 0.130 | 132 | 613 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.846 | 1.891 | 0.144 | 0 | 61 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | Magic | R+C | 10 | n 1/0.13, p 0.58/0.13 | match | 2.981 | 3.079 | 1.849 | 45 | 64 | pass (16 windows) / FAIL (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.213 | 1.209 | 0.113 | 0 | 76 | pass (16 windows) / pass (16 windows) |
| dcvs_maj3_x2_tt | klayout-pex 2.5D | R+C | 10 | n 1/0.13, p 0.58/0.13 | match | 1.213 | 1.209 | 0.113 | 135 | 607 | pass (16 windows) / pass (16 windows) |
| dcvs_nand2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.488 | 1.593 | 0.308 | 0 | 46 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | Magic | R+C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 2.466 | 2.681 | 1.551 | 19 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.033 | 1.081 | 0.279 | 0 | 49 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1 | klayout-pex 2.5D | R+C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.033 | 1.081 | 0.279 | 63 | 314 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.488 | 1.593 | 0.276 | 0 | 32 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | Magic | R+C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 2.620 | 2.783 | 1.489 | 34 | 46 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.032 | 1.080 | 0.242 | 0 | 42 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x1_tt | klayout-pex 2.5D | R+C | 6 | n 0.5/0.13, p 0.3/0.13 | match | 1.032 | 1.080 | 0.242 | 66 | 319 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.925 | 1.857 | 0.381 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | Magic | R+C | 6 | n 1/0.13, p 0.58/0.13 | match | 3.122 | 3.134 | 1.996 | 19 | 47 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.296 | 1.220 | 0.351 | 0 | 48 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2 | klayout-pex 2.5D | R+C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.296 | 1.220 | 0.351 | 78 | 353 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.925 | 1.857 | 0.356 | 0 | 29 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | Magic | R+C | 6 | n 1/0.13, p 0.58/0.13 | match | 3.217 | 3.167 | 1.930 | 34 | 43 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.295 | 1.218 | 0.323 | 0 | 40 | pass (8 windows) / pass (8 windows) |
| dcvs_nand2_x2_tt | klayout-pex 2.5D | R+C | 6 | n 1/0.13, p 0.58/0.13 | match | 1.295 | 1.218 | 0.323 | 81 | 354 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.762 | 1.645 | 0.186 | 0 | 54 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | Magic | R+C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 2.678 | 2.642 | 1.831 | 23 | 53 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.162 | 1.103 | 0.157 | 0 | 61 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1 | klayout-pex 2.5D | R+C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.162 | 1.103 | 0.157 | 77 | 403 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.762 | 1.645 | 0.176 | 0 | 40 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | Magic | R+C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 2.828 | 2.823 | 1.767 | 40 | 50 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.161 | 1.102 | 0.145 | 0 | 52 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x1_tt | klayout-pex 2.5D | R+C | 8 | n 0.5/0.13, p 0.3/0.13 | match | 1.161 | 1.102 | 0.145 | 80 | 404 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.680 | 2.346 | 0.141 | 0 | 57 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | Magic | R+C | 8 | n 1/0.13, p 0.58/0.13 | match | 2.736 | 3.434 | 1.751 | 23 | 56 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.082 | 1.482 | 0.111 | 0 | 62 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2 | klayout-pex 2.5D | R+C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.082 | 1.482 | 0.111 | 104 | 486 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | schematic (CDL, no parasitics) | - | | | | | | | | | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.680 | 2.346 | 0.134 | 0 | 41 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | Magic | R+C | 8 | n 1/0.13, p 0.58/0.13 | match | 2.818 | 3.504 | 1.682 | 40 | 51 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.081 | 1.480 | 0.102 | 0 | 53 | pass (8 windows) / pass (8 windows) |
| dcvs_xor2_x2_tt | klayout-pex 2.5D | R+C | 8 | n 1/0.13, p 0.58/0.13 | match | 1.081 | 1.480 | 0.102 | 107 | 486 | pass (8 windows) / pass (8 windows) |

## FO4 delay trend at typ (mos_tt, 27 C, 1.2 V)

characterisation/benches.dcvs_fo4: ideal source -> two stages -> DUT at fan-out 4 (3 dummies) -> 4 loads,
every instance the same netlist; average of the four Q/QB edges, in ps. The schematic has no parasitics
and no junction areas (the CDL carries no ad/as), so it is the lower bound. A trend, not a pass mark.

| cell | schematic | Magic C | Magic R+C | klayout-pex 2.5D C | klayout-pex 2.5D R+C |
|---|---|---|---|---|---|
| dcvs_maj3_x1 | 528.7 | no switching (DUT output -0.09..0.13 V) | no switching (DUT output -0.01..0.01 V) | 752.5 | 747.1 |
| dcvs_maj3_x2 | 405.9 | 583.0 | 704.1 | 527.0 | 554.2 |
| dcvs_nand2_x1 | 260.5 | 572.2 | 706.6 | 465.6 | 477.3 |
| dcvs_nand2_x2 | 236.5 | 363.9 | 427.8 | 324.9 | 333.6 |
| dcvs_xor2_x1 | 303.7 | 662.9 | 787.2 | 537.1 | 547.1 |
| dcvs_xor2_x2 | 292.1 | 442.3 | 498.6 | 398.2 | 407.3 |

klayout-pex 2.5D C / Magic C on the output nets: 0.63 to 0.69 (mean 0.66, 24 nets): the engines disagree by this much.

60 extractions of 12 cells in 515 s.

Extracted netlists: build/extraction/<engine>_<mode>/<cell>.spice (not committed).
