# DSL datasheet (swing, static current, delay, toggle rate against Vref)

Written by `make datasheet` (`python -m characterisation.dsl_datasheet`); numbers in `reports/dsl_datasheet.json`. Netlists: Magic C extraction (magic C only [Magic 8.3.629]) of build/cells/*.gds.

Cells: every DSL logic cell the layout engine builds (`build/cells/dsl_*_x*.gds`): dsl_maj3_x1, dsl_nand2_x1, dsl_nand2_x2, dsl_xor2_x1, dsl_xor2_x2.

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
| dsl_maj3_x1 | typ | 0.75 | 1.20 | 0.70 | 0.85 | 293 | none |
| dsl_maj3_x1 | slow | 0.79 | 1.08 | 0.74 | 0.79 | 501 | none |
| dsl_maj3_x1 | fast | 0.81 | 1.32 | 0.76 | 0.96 | 184 | none |
| dsl_nand2_x1 | typ | 0.75 | 1.20 | 0.70 | 0.85 | 170 | none |
| dsl_nand2_x1 | slow | 0.74 | 1.08 | 0.69 | 0.79 | 280 | none |
| dsl_nand2_x1 | fast | 0.81 | 1.32 | 0.76 | 0.96 | 110 | none |
| dsl_nand2_x2 | typ | 0.70 | 1.20 | 0.65 | 0.80 | 159 | none |
| dsl_nand2_x2 | slow | 0.64 | 1.08 | 0.59 | 0.69 | 264 | none |
| dsl_nand2_x2 | fast | 0.76 | 1.32 | 0.71 | 0.86 | 99 | none |
| dsl_xor2_x1 | typ | 0.80 | 1.20 | 0.75 | 0.80 | 182 | none |
| dsl_xor2_x1 | slow | 0.79 | 1.08 | 0.74 | 0.79 | 308 | none |
| dsl_xor2_x1 | fast | 0.81 | 1.32 | 0.76 | 0.91 | 118 | none |
| dsl_xor2_x2 | typ | 0.75 | 1.20 | 0.70 | 0.75 | 220 | none |
| dsl_xor2_x2 | slow | 0.74 | 1.08 | 0.69 | 0.74 | 393 | none |
| dsl_xor2_x2 | fast | 0.76 | 1.32 | 0.71 | 0.86 | 140 | none |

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

## dsl_maj3_x1

![dsl_maj3_x1](dsl_datasheet_dsl_maj3_x1.png)

| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.60 | NO | 0.157 | 0.187 | 0.033 | -0.007 | 18.8 | 21.4 | 21.3 | -/- | - | transient swing -0.007 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| typ | 0.65 | NO | 0.468 | 0.500 | 0.036 | -0.003 | 15.2 | 23.2 | 23 | -/- | - | transient swing -0.003 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| typ | 0.70 | NO | 0.547 | 0.568 | 0.024 | 0.212 | 10.6 | 24.1 | 22.4 | 1313/145 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.75 | yes | 0.605 | 0.619 | 0.015 | 0.372 | 6.85 | 22.4 | 17.2 | 334/188 | 123 |  |
| typ | 0.80 | yes | 0.657 | 0.665 | 0.009 | 0.437 | 4.07 | 16.1 | 12.1 | 302/201 | 139 |  |
| typ | 0.85 | yes | 0.704 | 0.708 | 0.005 | 0.492 | 2.17 | 11.5 | 8.38 | 293/213 | 194 |  |
| typ | 0.90 | yes | 0.749 | 0.751 | 0.003 | 0.544 | 1.01 | 8.11 | 5.57 | 309/221 | 249 |  |
| typ | 0.95 | yes | 0.792 | 0.793 | 0.001 | 0.593 | 0.417 | 5.54 | 3.54 | 329/234 | 332 |  |
| typ | 1.00 | yes | 0.834 | 0.834 | 0.000 | 0.642 | 0.157 | 3.65 | 2.12 | 347/259 | 409 |  |
| typ | 1.05 | yes | 0.875 | 0.876 | 0.000 | 0.689 | 0.0573 | 2.27 | 1.17 | 365/281 | 502 |  |
| typ | 1.10 | yes | 0.917 | 0.917 | 0.000 | 0.735 | 0.0208 | 1.3 | 0.578 | 381/299 | 569 |  |
| typ | 1.15 | yes | 0.958 | 0.958 | 0.000 | 0.780 | 0.00763 | 0.671 | 0.249 | 398/313 | 644 |  |
| typ | 1.20 | yes | 0.999 | 0.999 | 0.000 | 0.823 | 0.00286 | 0.305 | 0.0964 | 418/330 | 729 |  |
| slow | 0.54 | NO | 0.094 | 0.118 | 0.025 | -0.005 | 8.49 | 9.81 | 9.76 | -/- | - | DC swing 0.094 V < 0.15 V (or wrong logic value); transient swing -0.005 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| slow | 0.59 | NO | 0.418 | 0.442 | 0.027 | -0.000 | 6.69 | 10.9 | 10.7 | -/- | - | transient swing -0.000 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| slow | 0.64 | NO | 0.492 | 0.507 | 0.017 | 0.233 | 4.35 | 11.6 | 10.3 | 1437/257 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.69 | NO | 0.546 | 0.555 | 0.010 | 0.351 | 2.6 | 11 | 7.27 | 531/325 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.74 | NO | 0.594 | 0.599 | 0.006 | 0.411 | 1.43 | 7.48 | 4.74 | 495/343 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.79 | yes | 0.638 | 0.641 | 0.003 | 0.463 | 0.718 | 5.03 | 3.03 | 501/356 | 134 |  |
| slow | 0.84 | yes | 0.681 | 0.682 | 0.002 | 0.512 | 0.335 | 3.33 | 1.85 | 537/379 | 171 |  |
| slow | 0.89 | yes | 0.722 | 0.723 | 0.001 | 0.560 | 0.149 | 2.11 | 1.06 | 573/420 | 229 |  |
| slow | 0.94 | yes | 0.763 | 0.764 | 0.000 | 0.606 | 0.0652 | 1.27 | 0.563 | 606/463 | 270 |  |
| slow | 0.99 | yes | 0.804 | 0.804 | 0.000 | 0.651 | 0.0285 | 0.713 | 0.276 | 636/498 | 332 |  |
| slow | 1.04 | yes | 0.845 | 0.845 | 0.000 | 0.694 | 0.0126 | 0.373 | 0.126 | 668/525 | 392 |  |
| slow | 1.08 | yes | 0.877 | 0.877 | 0.000 | 0.729 | 0.00666 | 0.213 | 0.0663 | 698/551 | 426 |  |
| fast | 0.66 | NO | 0.239 | 0.288 | 0.051 | -0.010 | 42.7 | 47.8 | 47.8 | -/- | - | transient swing -0.010 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| fast | 0.71 | NO | 0.490 | 0.548 | 0.060 | -0.006 | 36.3 | 50.5 | 50.1 | -/- | - | transient swing -0.006 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| fast | 0.76 | NO | 0.579 | 0.623 | 0.046 | 0.213 | 28 | 51 | 48.6 | 1151/91 | - | swing below 80% of its slow-rate value even at 100 MHz |
| fast | 0.81 | yes | 0.647 | 0.677 | 0.032 | 0.399 | 20.6 | 46.1 | 39.6 | 227/115 | 202 |  |
| fast | 0.86 | yes | 0.705 | 0.725 | 0.022 | 0.464 | 14.4 | 35.6 | 30.2 | 195/123 | 179 |  |
| fast | 0.91 | yes | 0.757 | 0.769 | 0.015 | 0.526 | 9.39 | 27 | 22.4 | 184/129 | 259 |  |
| fast | 0.96 | yes | 0.805 | 0.812 | 0.009 | 0.585 | 5.63 | 20.1 | 16.1 | 184/135 | 376 |  |
| fast | 1.01 | yes | 0.851 | 0.854 | 0.005 | 0.641 | 3 | 14.4 | 11.2 | 194/142 | 482 |  |
| fast | 1.06 | yes | 0.894 | 0.896 | 0.003 | 0.692 | 1.37 | 10.1 | 7.38 | 205/153 | 593 |  |
| fast | 1.11 | yes | 0.937 | 0.937 | 0.001 | 0.742 | 0.528 | 6.83 | 4.65 | 217/163 | 700 |  |
| fast | 1.16 | yes | 0.978 | 0.979 | 0.000 | 0.791 | 0.179 | 4.44 | 2.77 | 228/174 | 826 |  |
| fast | 1.21 | yes | 1.020 | 1.020 | 0.000 | 0.838 | 0.0578 | 2.71 | 1.51 | 239/186 | 935 |  |
| fast | 1.26 | yes | 1.061 | 1.061 | 0.000 | 0.885 | 0.0186 | 1.5 | 0.719 | 250/197 | 1016 |  |
| fast | 1.31 | yes | 1.102 | 1.102 | 0.000 | 0.930 | 0.00617 | 0.728 | 0.287 | 262/209 | 1103 |  |
| fast | 1.32 | yes | 1.110 | 1.110 | 0.000 | 0.938 | 0.00498 | 0.618 | 0.234 | 264/212 | 1103 |  |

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

## dsl_nand2_x2

![dsl_nand2_x2](dsl_datasheet_dsl_nand2_x2.png)

| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.60 | NO | 0.431 | 0.444 | 0.013 | -0.002 | 12.1 | 22 | 21.9 | -/- | - | transient swing -0.002 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| typ | 0.65 | NO | 0.503 | 0.515 | 0.012 | 0.239 | 8.63 | 25.7 | 24.4 | 1010/163 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.70 | yes | 0.559 | 0.567 | 0.008 | 0.371 | 5.78 | 24.4 | 20.2 | 215/159 | 239 |  |
| typ | 0.75 | yes | 0.608 | 0.613 | 0.005 | 0.422 | 3.59 | 19 | 15.4 | 164/154 | 426 |  |
| typ | 0.80 | yes | 0.654 | 0.657 | 0.003 | 0.469 | 2.03 | 14.4 | 11.2 | 159/159 | 618 |  |
| typ | 0.85 | yes | 0.698 | 0.700 | 0.002 | 0.516 | 1.01 | 10.5 | 7.84 | 173/172 | 897 |  |
| typ | 0.90 | yes | 0.741 | 0.743 | 0.001 | 0.561 | 0.445 | 7.3 | 5.16 | 186/182 | 1103 |  |
| typ | 0.95 | yes | 0.784 | 0.784 | 0.000 | 0.607 | 0.174 | 4.82 | 3.16 | 196/191 | 1302 |  |
| typ | 1.00 | yes | 0.826 | 0.826 | 0.000 | 0.652 | 0.0644 | 3.05 | 1.77 | 203/197 | 1357 |  |
| typ | 1.05 | yes | 0.867 | 0.868 | 0.000 | 0.697 | 0.0234 | 1.85 | 0.9 | 211/204 | 1357 |  |
| typ | 1.10 | yes | 0.909 | 0.909 | 0.000 | 0.741 | 0.00853 | 1.03 | 0.424 | 222/215 | 1302 |  |
| typ | 1.15 | yes | 0.950 | 0.950 | 0.000 | 0.785 | 0.00317 | 0.512 | 0.176 | 235/228 | 1249 |  |
| typ | 1.20 | yes | 0.991 | 0.991 | 0.000 | 0.828 | 0.00122 | 0.232 | 0.0684 | 246/240 | 1249 |  |
| slow | 0.54 | NO | 0.371 | 0.381 | 0.009 | -0.001 | 5.27 | 10.2 | 10 | -/- | - | transient swing -0.001 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| slow | 0.59 | NO | 0.445 | 0.454 | 0.009 | 0.221 | 3.52 | 12.1 | 11 | 1562/278 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.64 | yes | 0.497 | 0.503 | 0.006 | 0.337 | 2.18 | 11.5 | 8.5 | 335/270 | 164 |  |
| slow | 0.69 | yes | 0.544 | 0.547 | 0.004 | 0.388 | 1.24 | 8.41 | 5.99 | 264/260 | 220 |  |
| slow | 0.74 | yes | 0.587 | 0.590 | 0.002 | 0.435 | 0.648 | 5.95 | 4.01 | 268/273 | 376 |  |
| slow | 0.79 | yes | 0.630 | 0.631 | 0.001 | 0.480 | 0.311 | 4.03 | 2.52 | 294/299 | 502 |  |
| slow | 0.84 | yes | 0.672 | 0.672 | 0.001 | 0.525 | 0.141 | 2.62 | 1.47 | 316/317 | 644 |  |
| slow | 0.89 | yes | 0.713 | 0.713 | 0.000 | 0.570 | 0.0619 | 1.66 | 0.793 | 331/328 | 760 |  |
| slow | 0.94 | yes | 0.754 | 0.754 | 0.000 | 0.614 | 0.027 | 0.989 | 0.402 | 343/338 | 792 |  |
| slow | 0.99 | yes | 0.795 | 0.795 | 0.000 | 0.657 | 0.0119 | 0.549 | 0.193 | 361/355 | 792 |  |
| slow | 1.04 | yes | 0.835 | 0.835 | 0.000 | 0.700 | 0.00532 | 0.288 | 0.0888 | 384/378 | 760 |  |
| slow | 1.08 | yes | 0.867 | 0.867 | 0.000 | 0.734 | 0.00286 | 0.171 | 0.0483 | 402/397 | 729 |  |
| fast | 0.66 | NO | 0.476 | 0.498 | 0.021 | -0.002 | 28.1 | 48.2 | 48.1 | -/- | - | transient swing -0.002 V < 0.15 V after 30 ns; delay: the output pair does not cross |
| fast | 0.71 | NO | 0.548 | 0.568 | 0.021 | 0.318 | 22.1 | 53.8 | 51.8 | 527/105 | - | swing below 80% of its slow-rate value even at 100 MHz |
| fast | 0.76 | yes | 0.607 | 0.623 | 0.015 | 0.418 | 16.6 | 49.8 | 44.2 | 147/99 | 426 |  |
| fast | 0.81 | yes | 0.661 | 0.672 | 0.011 | 0.474 | 12 | 41 | 36 | 108/95 | 729 |  |
| fast | 0.86 | yes | 0.710 | 0.718 | 0.008 | 0.522 | 8.14 | 32.9 | 28.4 | 99/95 | 935 |  |
| fast | 0.91 | yes | 0.757 | 0.763 | 0.005 | 0.570 | 5.14 | 25.8 | 21.8 | 106/102 | 1357 |  |
| fast | 0.96 | yes | 0.803 | 0.806 | 0.003 | 0.617 | 2.95 | 19.5 | 16.1 | 111/111 | 1669 |  |
| fast | 1.01 | yes | 0.847 | 0.849 | 0.002 | 0.663 | 1.48 | 14.2 | 11.3 | 119/116 | 1969 |  |
| fast | 1.06 | yes | 0.890 | 0.891 | 0.001 | 0.709 | 0.631 | 9.93 | 7.56 | 124/120 | 2139 |  |
| fast | 1.11 | yes | 0.933 | 0.933 | 0.000 | 0.755 | 0.229 | 6.53 | 4.68 | 130/122 | 2139 |  |
| fast | 1.16 | yes | 0.975 | 0.975 | 0.000 | 0.800 | 0.0755 | 4 | 2.62 | 135/128 | 2139 |  |
| fast | 1.21 | yes | 1.016 | 1.016 | 0.000 | 0.845 | 0.0243 | 2.25 | 1.29 | 141/134 | 2053 |  |
| fast | 1.26 | yes | 1.057 | 1.057 | 0.000 | 0.890 | 0.00795 | 1.2 | 0.543 | 148/141 | 2053 |  |
| fast | 1.31 | yes | 1.098 | 1.098 | 0.000 | 0.934 | 0.00273 | 0.557 | 0.206 | 154/148 | 1969 |  |
| fast | 1.32 | yes | 1.106 | 1.106 | 0.000 | 0.943 | 0.00223 | 0.469 | 0.167 | 155/150 | 1969 |  |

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

## dsl_xor2_x2

![dsl_xor2_x2](dsl_datasheet_dsl_xor2_x2.png)

| corner | Vref (V) | works | DC swing (V) | V_high (V) | V_low (V) | swing after 30 ns (V) | I DC (uA) | I 5 ns (uA) | I 25 ns (uA) | delay rise/fall (ps) | max toggle (MHz) | why not |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.60 | NO | 0.422 | 0.435 | 0.013 | 0.002 | 12.1 | 21.2 | 20.8 | 246/130 | - | transient swing 0.002 V < 0.15 V after 30 ns |
| typ | 0.65 | NO | 0.494 | 0.506 | 0.012 | 0.206 | 8.63 | 24.2 | 21.8 | 232/195 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.70 | NO | 0.548 | 0.557 | 0.009 | 0.347 | 5.78 | 22.4 | 17.4 | 225/209 | - | swing below 80% of its slow-rate value even at 100 MHz |
| typ | 0.75 | yes | 0.597 | 0.603 | 0.006 | 0.399 | 3.59 | 16.9 | 12.9 | 220/203 | 113 |  |
| typ | 0.80 | yes | 0.643 | 0.646 | 0.004 | 0.450 | 2.03 | 12.8 | 9.38 | 231/199 | 151 |  |
| typ | 0.85 | yes | 0.687 | 0.689 | 0.002 | 0.499 | 1.01 | 9.42 | 6.57 | 245/203 | 220 |  |
| typ | 0.90 | yes | 0.730 | 0.731 | 0.001 | 0.546 | 0.445 | 6.74 | 4.41 | 256/216 | 270 |  |
| typ | 0.95 | yes | 0.772 | 0.773 | 0.001 | 0.593 | 0.174 | 4.63 | 2.8 | 263/227 | 332 |  |
| typ | 1.00 | yes | 0.814 | 0.814 | 0.000 | 0.639 | 0.0644 | 3.01 | 1.65 | 269/239 | 361 |  |
| typ | 1.05 | yes | 0.856 | 0.856 | 0.000 | 0.685 | 0.0234 | 1.82 | 0.876 | 276/246 | 392 |  |
| typ | 1.10 | yes | 0.897 | 0.897 | 0.000 | 0.730 | 0.00853 | 0.996 | 0.408 | 286/252 | 426 |  |
| typ | 1.15 | yes | 0.938 | 0.938 | 0.000 | 0.774 | 0.00317 | 0.479 | 0.166 | 297/262 | 444 |  |
| typ | 1.20 | yes | 0.979 | 0.979 | 0.000 | 0.818 | 0.00122 | 0.201 | 0.0616 | 306/273 | 482 |  |
| slow | 0.54 | NO | 0.360 | 0.369 | 0.009 | 0.001 | 5.27 | 9.84 | 9.61 | 394/214 | - | transient swing 0.001 V < 0.15 V after 30 ns |
| slow | 0.59 | NO | 0.433 | 0.442 | 0.009 | 0.182 | 3.52 | 11.7 | 9.99 | 377/325 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.64 | NO | 0.484 | 0.491 | 0.007 | 0.313 | 2.18 | 11.2 | 7.5 | 370/349 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.69 | NO | 0.530 | 0.534 | 0.004 | 0.366 | 1.24 | 7.94 | 5.17 | 367/334 | - | swing below 80% of its slow-rate value even at 100 MHz |
| slow | 0.74 | yes | 0.574 | 0.576 | 0.003 | 0.417 | 0.648 | 5.66 | 3.48 | 393/329 | 104 |  |
| slow | 0.79 | yes | 0.616 | 0.618 | 0.001 | 0.464 | 0.311 | 3.94 | 2.24 | 416/349 | 139 |  |
| slow | 0.84 | yes | 0.658 | 0.659 | 0.001 | 0.510 | 0.141 | 2.62 | 1.35 | 433/375 | 171 |  |
| slow | 0.89 | yes | 0.699 | 0.700 | 0.000 | 0.556 | 0.0619 | 1.65 | 0.753 | 444/394 | 194 |  |
| slow | 0.94 | yes | 0.740 | 0.740 | 0.000 | 0.601 | 0.027 | 0.97 | 0.386 | 453/410 | 211 |  |
| slow | 0.99 | yes | 0.781 | 0.781 | 0.000 | 0.645 | 0.0119 | 0.523 | 0.181 | 468/421 | 229 |  |
| slow | 1.04 | yes | 0.821 | 0.821 | 0.000 | 0.688 | 0.00532 | 0.258 | 0.0805 | 489/434 | 259 |  |
| slow | 1.08 | yes | 0.854 | 0.854 | 0.000 | 0.722 | 0.00286 | 0.14 | 0.0414 | 503/449 | 270 |  |
| fast | 0.66 | NO | 0.473 | 0.494 | 0.021 | 0.004 | 28.1 | 45.8 | 45.2 | 155/87 | - | transient swing 0.004 V < 0.15 V after 30 ns |
| fast | 0.71 | NO | 0.545 | 0.566 | 0.021 | 0.296 | 22.1 | 49.4 | 45.5 | 146/127 | - | swing below 80% of its slow-rate value even at 100 MHz |
| fast | 0.76 | yes | 0.603 | 0.619 | 0.016 | 0.396 | 16.6 | 43.8 | 37.5 | 143/133 | 151 |  |
| fast | 0.81 | yes | 0.655 | 0.666 | 0.012 | 0.447 | 12 | 35.1 | 29.7 | 140/128 | 179 |  |
| fast | 0.86 | yes | 0.703 | 0.711 | 0.008 | 0.499 | 8.14 | 27.9 | 23.1 | 140/123 | 229 |  |
| fast | 0.91 | yes | 0.749 | 0.755 | 0.006 | 0.550 | 5.14 | 21.6 | 17.4 | 149/126 | 319 |  |
| fast | 0.96 | yes | 0.794 | 0.797 | 0.004 | 0.599 | 2.95 | 16.3 | 12.7 | 156/130 | 444 |  |
| fast | 1.01 | yes | 0.837 | 0.840 | 0.002 | 0.648 | 1.48 | 12 | 8.9 | 162/140 | 524 |  |
| fast | 1.06 | yes | 0.880 | 0.882 | 0.001 | 0.696 | 0.631 | 8.49 | 5.96 | 167/145 | 593 |  |
| fast | 1.11 | yes | 0.923 | 0.923 | 0.001 | 0.743 | 0.229 | 5.77 | 3.78 | 170/151 | 644 |  |
| fast | 1.16 | yes | 0.965 | 0.965 | 0.000 | 0.789 | 0.0755 | 3.71 | 2.22 | 175/156 | 700 |  |
| fast | 1.21 | yes | 1.006 | 1.007 | 0.000 | 0.835 | 0.0243 | 2.2 | 1.17 | 181/161 | 729 |  |
| fast | 1.26 | yes | 1.048 | 1.048 | 0.000 | 0.880 | 0.00795 | 1.16 | 0.524 | 187/167 | 760 |  |
| fast | 1.31 | yes | 1.089 | 1.089 | 0.000 | 0.925 | 0.00273 | 0.52 | 0.196 | 193/174 | 792 |  |
| fast | 1.32 | yes | 1.097 | 1.097 | 0.000 | 0.934 | 0.00223 | 0.434 | 0.158 | 194/175 | 792 |  |

Reading: the DC levels alone would flatter DSL twice over. Below the window the DC pair is still apart but the transient pair collapses; and the current 5 ns after an edge is many times the DC value because the cascode-charged nodes creep for tens of ns. Both are in the tables.

A stage inside a DSL chain sees the previous stage's creeping pair, not cmos2diff's: the extracted ten-stage row (reports/chains_extracted.md) is the check on these single-stage delays. Delay is lowest near the bottom of the window, while the toggle rate keeps rising with Vref and the current falls: the fastest Vref is not the best for every use.

