# Ten-stage NAND chains (thesis section 4.2, fig. 4.1)

Written by `python -m demonstrators.chains` (`make char`). DCVS netlist: `build/extraction/magic_C/dcvs_nand2_x1.spice` (its first line names the extractor); static: the kit's schematic.

## Method

- Ten gates in a row; each has input B tied high (DCVS: B to VDD, B_N to VSS) and input A on the previous gate's output (DCVS: A/A_N on Q/QB). Gate 1 is driven by an ideal source (30 ps edges, DCVS: a complementary pair); gate 10 is unloaded, as in the thesis.
- Delay t_d: from gate 1's output to gate 9's output at VDD/2 (8 gate delays), mean of the rising and falling edge (each also shown). DCVS: the true output Q.
- Static power P_ss: the ten gates have their own supply; its mean current over the last 1 ns of each 5 ns input state, averaged over the two states, times VDD (leakage only), read only once the whole chain has settled: when gate 10 is not within 10 % of its rail over that whole window the states are made 2x, then 4x as long (column 'state'); a chain that never settles has no P_ss.
- V_l, V_h: gate 9's output at the end of the two quiet states; a chain counts only if gate 9 is low with the input high and high with it low, each within 10 % of its rail.
- Static: sg13g2_nand2_1 / sg13g2_nand2_2 from the kit's spice netlist, signal on A (the nMOS next to the output). DCVS: dcvs_nand2 at the sizes of characterisation/dcvs_sizes.json.
- Corners: typ = mos_tt 27 C 1.2 V, slow = mos_ss 125 C 1.08 V, fast = mos_ff -40 C 1.32 V.

## Results (this work, SG13G2 sg13_lv, DCVS from the given netlist)

| corner | style | cell | t_d (ns) | t_d rise | t_d fall | P_ss (nW) | state (ns) | V_l (V) | V_h (V) | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | static | sg13g2_nand2_1 | 0.317 | 0.317 | 0.318 | 0.93 | 5 | 0.000 | 1.200 | yes |
| typ | static | sg13g2_nand2_2 | 0.268 | 0.268 | 0.269 | 1.84 | 5 | 0.000 | 1.200 | yes |
| typ | dcvs | dcvs_nand2 (given netlist) | 1.961 | 1.954 | 1.967 | 0.74 | 5 | 0.000 | 1.200 | yes |
| typ | static | sg13g2_nand2_1 (cell Magic C) | 0.372 | 0.372 | 0.373 | 0.93 | 5 | 0.000 | 1.200 | yes |
| typ | static | sg13g2_nand2_1 row (Magic C) | 0.374 | 0.373 | 0.374 | 0.93 | 5 | 0.000 | 1.200 | yes |
| slow | static | sg13g2_nand2_1 | 0.510 | 0.509 | 0.510 | 5.39 | 5 | 0.000 | 1.080 | yes |
| slow | static | sg13g2_nand2_2 | 0.425 | 0.424 | 0.425 | 10.74 | 5 | 0.000 | 1.080 | yes |
| slow | dcvs | dcvs_nand2 (given netlist) | 3.589 | 3.568 | 3.609 | 3.09 | 10 | 0.000 | 1.080 | yes |
| slow | static | sg13g2_nand2_1 (cell Magic C) | 0.596 | 0.596 | 0.597 | 5.39 | 5 | 0.000 | 1.080 | yes |
| slow | static | sg13g2_nand2_1 row (Magic C) | 0.598 | 0.598 | 0.599 | 5.39 | 5 | 0.000 | 1.080 | yes |
| fast | static | sg13g2_nand2_1 | 0.212 | 0.212 | 0.213 | 1.23 | 5 | 0.000 | 1.320 | yes |
| fast | static | sg13g2_nand2_2 | 0.182 | 0.182 | 0.183 | 2.43 | 5 | 0.000 | 1.320 | yes |
| fast | dcvs | dcvs_nand2 (given netlist) | 1.252 | 1.248 | 1.255 | 1.26 | 5 | 0.000 | 1.320 | yes |

## Kit chain extracted the same way

`sg13g2_nand2_1 row (Magic C)`: ten sg13g2_nand2_1 abutted in one row of the kit's GDS, extracted whole by Magic (C) (`build/char/kit_chain/kit_nand2_chain_row_magic_C.spice`; kit DRC 0 items, kit LVS match); the signal wires between the cells are joined in the bench, as in the DSL row below. `sg13g2_nand2_1 (cell Magic C)`: the kit cell extracted alone, one model for the ten gates, as the DCVS chain above uses its one extracted cell. Both rows are in the results table; the equal-terms ratios: DCVS (cell extracted) against `sg13g2_nand2_1 (cell Magic C)`, the DSL row against `sg13g2_nand2_1 row (Magic C)`.

## DSL chain: one abutted row, extracted whole

`dsl_chain_row`: endcap_left, tap, cmos2diff, dsl_nand2_x1, dsl_nand2_x1, tap, dsl_nand2_x1, dsl_nand2_x1, dsl_nand2_x1, tap, dsl_nand2_x1, dsl_nand2_x1, dsl_nand2_x1, tap, dsl_nand2_x1, dsl_nand2_x1, dsl_load, tap, endcap_right. VDD, VSS and the Metal3 VREF stripe are shared as drawn; the inter-cell signal wires are joined in the bench (not drawn, no wire parasitics). Kit DRC 0 items, kit LVS match; netlist `build/char/dsl_chain/dsl_chain_row_magic_C.spice` (magic C only [Magic 8.3.629]). Same bench as above: input edges 5 ns apart, t_d from gate 1's output to gate 9's (differential zero crossings), B held high (B_N to VSS). Vref: the datasheet's fastest for dsl_nand2_x1 at that corner (reports/dsl_datasheet.md), and VDD.

Power: the row's one supply (cmos2diff + ten gates + dsl_load), in both quiet states: at DC (.op) and averaged over the last 1 ns of each 5 ns state (as the static and DCVS chains).

| corner | Vref (V) | t_d (ns) | t_d rise | t_d fall | P DC, input high (uW) | P DC, input low (uW) | P 4-5 ns after the edge, high (uW) | same, low (uW) | gate 9 / gate 10 pair, input high (V) | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.85 (fastest) | 1.335 | 1.298 | 1.371 | 12.03 | 12.01 | 144.52 | 142.29 | -0.433 / 0.444 | yes |
| typ | 1.20 | 2.113 | 2.036 | 2.191 | 0.02 | 0.02 | 5.96 | 5.85 | -0.763 / 0.773 | yes |
| slow | 0.79 (fastest) | 2.046 | 1.971 | 2.121 | 3.64 | 3.64 | 62.87 | 62.49 | -0.380 / 0.391 | yes |
| slow | 1.08 | 3.493 | 3.362 | 3.625 | 0.04 | 0.04 | 34.51 | 24.60 | -0.596 / 0.582 | yes |

- typ, Vref 0.85 V: DSL t_d 1.335 ns against static sg13g2_nand2_1 row (Magic C) 0.374 ns (3.57 x), dcvs dcvs_nand2 (given netlist) 1.961 ns (0.68 x). Its power 4-5 ns after an edge is 12 times its DC power.
- slow, Vref 0.79 V: DSL t_d 2.046 ns against static sg13g2_nand2_1 row (Magic C) 0.598 ns (3.42 x), dcvs dcvs_nand2 (given netlist) 3.589 ns (0.57 x). Its power 4-5 ns after an edge is 17 times its DC power.

## Beside the thesis (trends only, never pass marks)

Thesis: 1.5 um n-well CMOS, 5 V, spice3e level-2 models, 27 C (tables 4.1 and 4.2).

| source | static t_d (ns) | DCVS t_d (ns) | DCVS/static delay | static P_ss (nW) | DCVS P_ss (nW) | DCVS/static power |
|---|---|---|---|---|---|---|
| thesis, Wn=Wp=2 | 1.99 | 4.17 | 2.10 | 0.795 | 1.14 | 1.43 |
| thesis, Wn=5, Wp=4 | 1.86 | 4.45 | 2.39 | 0.795 | 1.45 | 1.82 |
| this work typ, sg13g2_nand2_1 vs dcvs_nand2 (given netlist) | 0.317 | 1.961 | 6.18 | 0.93 | 0.74 | 0.80 |
| this work slow, sg13g2_nand2_1 vs dcvs_nand2 (given netlist) | 0.510 | 3.589 | 7.04 | 5.39 | 3.09 | 0.57 |
| this work fast, sg13g2_nand2_1 vs dcvs_nand2 (given netlist) | 0.212 | 1.252 | 5.89 | 1.23 | 1.26 | 1.02 |

Reading: the thesis found static DCVS about 2.1 to 2.4 times slower than static CMOS with comparable static power (1.4 to 1.8 times). The ratios above are the same comparison on this kit; they are reported as found. Each chain gate drives one input only, so the DCVS gate's own latch and second output dominate its load; at fan-out 4 the gap is smaller (reports/sizing.md: dcvs_nand2 x1 against sg13g2_nand2_1 + sg13g2_inv_1).

## Area per stage (LEF SIZE; taps not counted: one tap of 3 columns serves up to 80 columns)

| style | cell | area um2 | ten stages um2 |
|---|---|---|---|
| static | sg13g2_nand2_1 | 7.26 | 72.6 |
| static | sg13g2_nand2_2 | 10.89 | 108.9 |
| dcvs | dcvs_nand2_x1 | 21.77 | 217.7 |
| dcvs | dcvs_nand2_x2 | 21.77 | 217.7 |

