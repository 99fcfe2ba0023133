# DSL datasheet (swing, static current, delay, toggle rate against Vref)

Written by `make datasheet` (`python -m characterisation.dsl_datasheet`); numbers in `reports/dsl_datasheet.json`. Netlists: Magic C extraction (magic C only [Magic 8.3.629]) of build/cells/*.gds.

Cells: every DSL logic cell the layout engine builds (`build/cells/dsl_*_x*.gds`): dsl_nand2_x1, dsl_xor2_x1. dsl_maj3 and the x2 drives are not built yet (README: the router finds no single-row layout); they join this sheet when they are.

## Bench

- `CMOS source -> cmos2diff -> cell -> dsl_load`, one cmos2diff per input; the cell has its own supply, so its current is that of its input loads (as in a chain). Y/Y_N are read at the cell's open drains, held up by the load's cascodes.
- Swing: V(Y) - V(Y_N) towards the right value, worst input vector (DC) or worst state 30 ns after an edge (slow-rate swing). A point works when both are >= 0.15 V with the right sign and the output pair crosses after every edge.
- Levels: worst high level (lowest) and worst low level (highest) over the vectors, at DC.
- Current: the cell's supply current at DC (worst vector), and its mean over +-0.25 ns at 5, 25 ns after an edge (worst edge and input).
- Delay: differential zero crossing of the switching input pair to that of the output pair, worst input and edge (one edge each way per input, others sensitised).
- Max toggle rate: input A toggles for 4 cycles; the highest frequency at which the swing both ways in the last cycle stays >= 80% of the slow-rate swing (bisection between 100 MHz and 20 GHz).
- Corners: typ = mos_tt 27 C 1.2 V, slow = mos_ss 125 C 1.08 V, fast = mos_ff -40 C 1.32 V; Vref from VDD/2 to VDD in 0.05 V steps.

## Where each cell works

| cell | corner | works from Vref | to Vref | stops working at (highest failing below) | fastest at Vref | delay there (ps) | gaps |
|---|---|---|---|---|---|---|---|
| dsl_nand2_x1 | typ | 0.75 | 1.20 | 0.70 | 0.85 | 170 | none |
| dsl_nand2_x1 | slow | 0.74 | 1.08 | 0.69 | 0.79 | 280 | none |
| dsl_nand2_x1 | fast | 0.81 | 1.32 | 0.76 | 0.96 | 110 | none |
| dsl_xor2_x1 | typ | 0.80 | 1.20 | 0.75 | 0.80 | 182 | none |
| dsl_xor2_x1 | slow | 0.79 | 1.08 | 0.74 | 0.79 | 308 | none |
| dsl_xor2_x1 | fast | 0.81 | 1.32 | 0.76 | 0.91 | 118 | none |

## Vref bias (standing current, counted once per row or block)

| cell | corner | code | VREF (V) | standing current (uA) |
|---|---|---|---|---|
| vref_trim | typ | 0 | 1.200 | 0.00 |
| vref_trim | typ | 1 | 1.097 | 50.01 |
| vref_trim | typ | 2 | 0.991 | 76.62 |
| vref_trim | typ | 3 | 0.889 | 81.64 |
| vref_trim | typ | 4 | 0.794 | 71.13 |
| vref_trim | typ | 5 | 0.703 | 51.55 |
| vref_trim | typ | 6 | 0.607 | 27.20 |
| vref_trim | typ | 7 | 0.280 | 0.03 |
| vref_trim | slow | 0 | 1.080 | 0.00 |
| vref_trim | slow | 1 | 0.998 | 26.51 |
| vref_trim | slow | 2 | 0.910 | 41.14 |
| vref_trim | slow | 3 | 0.823 | 44.28 |
| vref_trim | slow | 4 | 0.740 | 38.83 |
| vref_trim | slow | 5 | 0.660 | 28.24 |
| vref_trim | slow | 6 | 0.572 | 14.92 |
| vref_trim | slow | 7 | 0.249 | 0.03 |
| vref_trim | fast | 0 | 1.320 | 0.00 |
| vref_trim | fast | 1 | 1.207 | 84.65 |
| vref_trim | fast | 2 | 1.087 | 132.55 |
| vref_trim | fast | 3 | 0.968 | 144.18 |
| vref_trim | fast | 4 | 0.854 | 127.48 |
| vref_trim | fast | 5 | 0.745 | 93.15 |
| vref_trim | fast | 6 | 0.630 | 49.33 |
| vref_trim | fast | 7 | 0.284 | 0.04 |

## dsl_nand2_x1

![dsl_nand2_x1](dsl_datasheet_dsl_nand2_x1.png)

| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.60 | NO | 0.171 | 0.195 | 0.024 | -0.008 | 12.5 | 15.3 | 15.3 | -/- | - | transient swing -0.008 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| typ | 0.65 | NO | 0.483 | 0.507 | 0.024 | -0.006 | 10.2 | 18.8 | 18.6 | -/- | - | transient swing -0.006 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| typ | 0.70 | NO | 0.561 | 0.576 | 0.015 | 0.197 | 7.06 | 21.5 | 20.2 | 1930/111 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.75 | yes | 0.619 | 0.629 | 0.009 | 0.409 | 4.57 | 20.6 | 16.7 | 311/132 | 123 |  |
| typ | 0.80 | yes | 0.670 | 0.675 | 0.006 | 0.472 | 2.71 | 16 | 12.5 | 192/143 | 211 |  |
| typ | 0.85 | yes | 0.716 | 0.719 | 0.003 | 0.523 | 1.44 | 11.9 | 8.96 | 170/153 | 293 |  |
| typ | 0.90 | yes | 0.761 | 0.762 | 0.001 | 0.571 | 0.675 | 8.53 | 6.08 | 176/160 | 376 |  |
| typ | 0.95 | yes | 0.804 | 0.804 | 0.001 | 0.617 | 0.278 | 5.83 | 3.87 | 194/173 | 426 |  |
| typ | 1.00 | yes | 0.846 | 0.846 | 0.000 | 0.663 | 0.105 | 3.77 | 2.28 | 212/185 | 502 |  |
| typ | 1.05 | yes | 0.887 | 0.887 | 0.000 | 0.709 | 0.0382 | 2.28 | 1.22 | 229/195 | 593 |  |
| typ | 1.10 | yes | 0.929 | 0.929 | 0.000 | 0.753 | 0.0139 | 1.27 | 0.58 | 242/203 | 671 |  |
| typ | 1.15 | yes | 0.970 | 0.970 | 0.000 | 0.797 | 0.00508 | 0.653 | 0.244 | 254/209 | 760 |  |
| typ | 1.20 | yes | 1.010 | 1.010 | 0.000 | 0.840 | 0.0019 | 0.3 | 0.0937 | 263/220 | 826 |  |
| slow | 0.54 | NO | 0.110 | 0.128 | 0.018 | -0.006 | 5.66 | 7.08 | 7.03 | -/- | - | DC swing 0.110 V < 0.15 V (or wrong logic value); transient swing -0.006 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| slow | 0.59 | NO | 0.435 | 0.452 | 0.017 | -0.003 | 4.46 | 8.99 | 8.83 | -/- | - | transient swing -0.003 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| slow | 0.64 | NO | 0.508 | 0.518 | 0.010 | 0.235 | 2.9 | 10.4 | 9.25 | 2129/193 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.69 | NO | 0.562 | 0.567 | 0.006 | 0.389 | 1.74 | 9.75 | 7.04 | 432/230 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.74 | yes | 0.609 | 0.612 | 0.003 | 0.446 | 0.953 | 7.13 | 4.88 | 298/246 | 139 |  |
| slow | 0.79 | yes | 0.653 | 0.654 | 0.002 | 0.493 | 0.479 | 4.99 | 3.19 | 280/258 | 186 |  |
| slow | 0.84 | yes | 0.695 | 0.696 | 0.001 | 0.539 | 0.223 | 3.34 | 1.96 | 304/279 | 220 |  |
| slow | 0.89 | yes | 0.736 | 0.737 | 0.000 | 0.584 | 0.0995 | 2.11 | 1.11 | 341/303 | 249 |  |
| slow | 0.94 | yes | 0.777 | 0.777 | 0.000 | 0.628 | 0.0435 | 1.26 | 0.579 | 374/323 | 293 |  |
| slow | 0.99 | yes | 0.818 | 0.818 | 0.000 | 0.672 | 0.019 | 0.697 | 0.279 | 401/338 | 346 |  |
| slow | 1.04 | yes | 0.858 | 0.858 | 0.000 | 0.715 | 0.00839 | 0.369 | 0.127 | 423/349 | 392 |  |
| slow | 1.08 | yes | 0.890 | 0.890 | 0.000 | 0.749 | 0.00444 | 0.215 | 0.0672 | 438/365 | 426 |  |
| fast | 0.66 | NO | 0.253 | 0.291 | 0.039 | -0.013 | 28.4 | 34 | 34 | -/- | - | transient swing -0.013 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| fast | 0.71 | NO | 0.506 | 0.549 | 0.043 | -0.009 | 24.2 | 39.8 | 39.6 | -/- | - | transient swing -0.009 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| fast | 0.76 | NO | 0.594 | 0.624 | 0.031 | 0.183 | 18.7 | 44 | 42.3 | 1659/63 | - | swing below 80% of its slow-rate value even at 100 MHz |
| fast | 0.81 | yes | 0.660 | 0.681 | 0.021 | 0.440 | 13.7 | 42 | 37 | 254/80 | 186 |  |
| fast | 0.86 | yes | 0.717 | 0.731 | 0.014 | 0.507 | 9.58 | 34.5 | 29.7 | 139/89 | 306 |  |
| fast | 0.91 | yes | 0.768 | 0.777 | 0.009 | 0.563 | 6.26 | 27.3 | 23 | 114/90 | 426 |  |
| fast | 0.96 | yes | 0.816 | 0.822 | 0.006 | 0.617 | 3.75 | 21 | 17.3 | 110/96 | 618 |  |
| fast | 1.01 | yes | 0.862 | 0.865 | 0.003 | 0.669 | 2 | 15.6 | 12.4 | 115/102 | 729 |  |
| fast | 1.06 | yes | 0.906 | 0.908 | 0.001 | 0.716 | 0.913 | 11.1 | 8.45 | 124/111 | 861 |  |
| fast | 1.11 | yes | 0.949 | 0.949 | 0.001 | 0.763 | 0.352 | 7.52 | 5.39 | 135/116 | 974 |  |
| fast | 1.16 | yes | 0.991 | 0.991 | 0.000 | 0.810 | 0.119 | 4.78 | 3.15 | 144/122 | 1103 |  |
| fast | 1.21 | yes | 1.032 | 1.032 | 0.000 | 0.855 | 0.0385 | 2.81 | 1.65 | 153/126 | 1198 |  |
| fast | 1.26 | yes | 1.073 | 1.073 | 0.000 | 0.900 | 0.0124 | 1.5 | 0.75 | 160/130 | 1302 |  |
| fast | 1.31 | yes | 1.114 | 1.114 | 0.000 | 0.944 | 0.00408 | 0.703 | 0.29 | 167/137 | 1414 |  |
| fast | 1.32 | yes | 1.122 | 1.122 | 0.000 | 0.953 | 0.00328 | 0.596 | 0.235 | 168/139 | 1414 |  |

## dsl_xor2_x1

![dsl_xor2_x1](dsl_datasheet_dsl_xor2_x1.png)

| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.60 | NO | 0.163 | 0.187 | 0.024 | 0.001 | 12.5 | 15.1 | 15 | 157/99 | - | transient swing 0.001 V < 0.15 V after 30 ns |
| typ | 0.65 | NO | 0.476 | 0.500 | 0.025 | 0.005 | 10.2 | 17.8 | 17.6 | 182/94 | - | transient swing 0.005 V < 0.15 V after 30 ns |
| typ | 0.70 | NO | 0.552 | 0.568 | 0.016 | 0.186 | 7.06 | 19.9 | 18.1 | 188/159 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.75 | NO | 0.609 | 0.619 | 0.010 | 0.389 | 4.57 | 19 | 14.4 | 186/175 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.80 | yes | 0.659 | 0.665 | 0.006 | 0.450 | 2.71 | 14.2 | 10.5 | 182/174 | 123 |  |
| typ | 0.85 | yes | 0.705 | 0.709 | 0.004 | 0.503 | 1.44 | 10.5 | 7.45 | 183/171 | 171 |  |
| typ | 0.90 | yes | 0.749 | 0.751 | 0.002 | 0.554 | 0.675 | 7.63 | 5.06 | 197/176 | 249 |  |
| typ | 0.95 | yes | 0.792 | 0.793 | 0.001 | 0.604 | 0.278 | 5.39 | 3.34 | 217/193 | 332 |  |
| typ | 1.00 | yes | 0.834 | 0.834 | 0.000 | 0.652 | 0.105 | 3.62 | 2.06 | 236/211 | 361 |  |
| typ | 1.05 | yes | 0.876 | 0.876 | 0.000 | 0.699 | 0.0382 | 2.28 | 1.16 | 252/230 | 409 |  |
| typ | 1.10 | yes | 0.917 | 0.917 | 0.000 | 0.744 | 0.0139 | 1.32 | 0.576 | 266/248 | 482 |  |
| typ | 1.15 | yes | 0.958 | 0.958 | 0.000 | 0.789 | 0.00508 | 0.679 | 0.25 | 278/263 | 546 |  |
| typ | 1.20 | yes | 0.999 | 0.999 | 0.000 | 0.832 | 0.0019 | 0.31 | 0.097 | 288/275 | 569 |  |
| slow | 0.54 | NO | 0.099 | 0.117 | 0.019 | 0.001 | 5.66 | 6.96 | 6.91 | 238/162 | - | DC swing 0.099 V < 0.15 V (or wrong logic value); transient swing 0.001 V < 0.15 V after 30 ns |
| slow | 0.59 | NO | 0.424 | 0.442 | 0.018 | 0.005 | 4.46 | 8.57 | 8.3 | 296/163 | - | transient swing 0.005 V < 0.15 V after 30 ns |
| slow | 0.64 | NO | 0.496 | 0.507 | 0.011 | 0.222 | 2.9 | 9.74 | 8.4 | 308/276 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.69 | NO | 0.549 | 0.555 | 0.007 | 0.367 | 1.74 | 9.51 | 6.11 | 306/296 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.74 | NO | 0.595 | 0.599 | 0.004 | 0.425 | 0.953 | 6.63 | 4.12 | 299/288 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.79 | yes | 0.639 | 0.641 | 0.002 | 0.476 | 0.479 | 4.65 | 2.7 | 308/283 | 123 |  |
| slow | 0.84 | yes | 0.681 | 0.682 | 0.001 | 0.525 | 0.223 | 3.17 | 1.7 | 343/310 | 171 |  |
| slow | 0.89 | yes | 0.723 | 0.723 | 0.000 | 0.572 | 0.0995 | 2.06 | 0.996 | 379/344 | 202 |  |
| slow | 0.94 | yes | 0.764 | 0.764 | 0.000 | 0.618 | 0.0435 | 1.26 | 0.537 | 411/379 | 229 |  |
| slow | 0.99 | yes | 0.804 | 0.804 | 0.000 | 0.662 | 0.019 | 0.712 | 0.265 | 438/412 | 259 |  |
| slow | 1.04 | yes | 0.845 | 0.845 | 0.000 | 0.705 | 0.00839 | 0.373 | 0.122 | 461/441 | 293 |  |
| slow | 1.08 | yes | 0.877 | 0.877 | 0.000 | 0.740 | 0.00444 | 0.214 | 0.064 | 477/459 | 319 |  |
| fast | 0.66 | NO | 0.249 | 0.288 | 0.039 | 0.002 | 28.4 | 33.5 | 33.4 | 104/63 | - | transient swing 0.002 V < 0.15 V after 30 ns |
| fast | 0.71 | NO | 0.504 | 0.547 | 0.043 | 0.007 | 24.2 | 37.8 | 37.3 | 116/62 | - | transient swing 0.007 V < 0.15 V after 30 ns |
| fast | 0.76 | NO | 0.590 | 0.622 | 0.031 | 0.173 | 18.7 | 40.4 | 38.1 | 123/96 | - | swing below 80% of its slow-rate value even at 100 MHz |
| fast | 0.81 | yes | 0.655 | 0.677 | 0.022 | 0.424 | 13.7 | 37.9 | 32.3 | 122/103 | 134 |  |
| fast | 0.86 | yes | 0.710 | 0.725 | 0.015 | 0.488 | 9.58 | 30.2 | 25.3 | 119/113 | 179 |  |
| fast | 0.91 | yes | 0.760 | 0.770 | 0.010 | 0.544 | 6.26 | 23.5 | 19.1 | 118/108 | 249 |  |
| fast | 0.96 | yes | 0.807 | 0.814 | 0.006 | 0.598 | 3.75 | 17.8 | 14 | 120/107 | 332 |  |
| fast | 1.01 | yes | 0.853 | 0.856 | 0.003 | 0.650 | 2 | 13.1 | 9.89 | 130/116 | 463 |  |
| fast | 1.06 | yes | 0.897 | 0.898 | 0.002 | 0.701 | 0.913 | 9.39 | 6.7 | 141/127 | 593 |  |
| fast | 1.11 | yes | 0.939 | 0.940 | 0.001 | 0.751 | 0.352 | 6.58 | 4.37 | 151/137 | 644 |  |
| fast | 1.16 | yes | 0.981 | 0.982 | 0.000 | 0.799 | 0.119 | 4.38 | 2.69 | 161/147 | 729 |  |
| fast | 1.21 | yes | 1.023 | 1.023 | 0.000 | 0.847 | 0.0385 | 2.71 | 1.49 | 170/157 | 792 |  |
| fast | 1.26 | yes | 1.064 | 1.064 | 0.000 | 0.892 | 0.0124 | 1.51 | 0.718 | 178/167 | 897 |  |
| fast | 1.31 | yes | 1.105 | 1.105 | 0.000 | 0.937 | 0.00408 | 0.737 | 0.289 | 185/176 | 935 |  |
| fast | 1.32 | yes | 1.114 | 1.114 | 0.000 | 0.946 | 0.00328 | 0.626 | 0.236 | 186/177 | 935 |  |

Reading: the DC levels alone would flatter DSL twice over. Below the window the DC pair is still apart but the transient pair collapses; and the current 5 ns after an edge is many times the DC value because the cascode-charged nodes creep for tens of ns. Both are in the tables.

A stage inside a DSL chain sees the previous stage's creeping pair, not cmos2diff's: the extracted ten-stage row (reports/chains_extracted.md) is the check on these single-stage delays. Delay is lowest near the bottom of the window, while the toggle rate keeps rising with Vref and the current falls: the fastest Vref is not the best for every use.

