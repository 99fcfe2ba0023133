# Ten-stage NAND chains (thesis section 4.2, fig. 4.1)

Written by `python -m demonstrators.chains` (`make char`). Schematic level: no layout parasitics (the extracted chain is in reports/chains_extracted.md, from `--dcvs-netlist`).

## Method

- Ten gates in a row; each has input B tied high (DCVS: B to VDD, B_N to VSS) and input A on the previous gate's output (DCVS: A/A_N on Q/QB). Gate 1 is driven by an ideal source (30 ps edges, DCVS: a complementary pair); gate 10 is unloaded, as in the thesis.
- Delay t_d: from gate 1's output to gate 9's output at VDD/2 (8 gate delays), mean of the rising and falling edge (each also shown). DCVS: the true output Q.
- Static power P_ss: the ten gates have their own supply; its mean current over the last 1 ns of each 5 ns input state, averaged over the two states, times VDD (leakage only), read only once the whole chain has settled: when gate 10 is not within 10 % of its rail over that whole window the states are made 2x, then 4x as long (column 'state'); a chain that never settles has no P_ss.
- V_l, V_h: gate 9's output at the end of the two quiet states; a chain counts only if gate 9 is low with the input high and high with it low, each within 10 % of its rail.
- Static: sg13g2_nand2_1 / sg13g2_nand2_2 from the kit's spice netlist, signal on A (the nMOS next to the output). DCVS: dcvs_nand2 at the sizes of characterisation/dcvs_sizes.json.
- Corners: typ = mos_tt 27 C 1.2 V, slow = mos_ss 125 C 1.08 V, fast = mos_ff -40 C 1.32 V.

## Results (this work, SG13G2 sg13_lv, schematic)

| corner | style | cell | t_d (ns) | t_d rise | t_d fall | P_ss (nW) | state (ns) | V_l (V) | V_h (V) | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | static | sg13g2_nand2_1 | 0.317 | 0.317 | 0.318 | 0.93 | 5 | 0.000 | 1.200 | yes |
| typ | static | sg13g2_nand2_2 | 0.268 | 0.268 | 0.269 | 1.84 | 5 | 0.000 | 1.200 | yes |
| typ | dcvs | dcvs_nand2 x1 | 0.880 | 0.881 | 0.879 | 0.86 | 5 | 0.000 | 1.200 | yes |
| typ | dcvs | dcvs_nand2 x2 | 0.813 | 0.815 | 0.812 | 1.93 | 5 | 0.000 | 1.200 | yes |
| slow | static | sg13g2_nand2_1 | 0.510 | 0.509 | 0.510 | 5.39 | 5 | 0.000 | 1.080 | yes |
| slow | static | sg13g2_nand2_2 | 0.425 | 0.424 | 0.425 | 10.74 | 5 | 0.000 | 1.080 | yes |
| slow | dcvs | dcvs_nand2 x1 | 1.484 | 1.484 | 1.484 | 3.52 | 5 | 0.000 | 1.080 | yes |
| slow | dcvs | dcvs_nand2 x2 | 1.329 | 1.330 | 1.328 | 8.42 | 5 | 0.000 | 1.080 | yes |
| fast | static | sg13g2_nand2_1 | 0.212 | 0.212 | 0.213 | 1.23 | 5 | 0.000 | 1.320 | yes |
| fast | static | sg13g2_nand2_2 | 0.182 | 0.182 | 0.183 | 2.43 | 5 | 0.000 | 1.320 | yes |
| fast | dcvs | dcvs_nand2 x1 | 0.582 | 0.583 | 0.582 | 1.59 | 5 | 0.000 | 1.320 | yes |
| fast | dcvs | dcvs_nand2 x2 | 0.545 | 0.546 | 0.544 | 3.59 | 5 | 0.000 | 1.320 | yes |

## Beside the thesis (trends only, never pass marks)

Thesis: 1.5 um n-well CMOS, 5 V, spice3e level-2 models, 27 C (tables 4.1 and 4.2).

| source | static t_d (ns) | DCVS t_d (ns) | DCVS/static delay | static P_ss (nW) | DCVS P_ss (nW) | DCVS/static power |
|---|---|---|---|---|---|---|
| thesis, Wn=Wp=2 | 1.99 | 4.17 | 2.10 | 0.795 | 1.14 | 1.43 |
| thesis, Wn=5, Wp=4 | 1.86 | 4.45 | 2.39 | 0.795 | 1.45 | 1.82 |
| this work typ, sg13g2_nand2_1 vs dcvs_nand2 x1 | 0.317 | 0.880 | 2.77 | 0.93 | 0.86 | 0.93 |
| this work typ, sg13g2_nand2_2 vs dcvs_nand2 x2 | 0.268 | 0.813 | 3.03 | 1.84 | 1.93 | 1.05 |
| this work slow, sg13g2_nand2_1 vs dcvs_nand2 x1 | 0.510 | 1.484 | 2.91 | 5.39 | 3.52 | 0.65 |
| this work slow, sg13g2_nand2_2 vs dcvs_nand2 x2 | 0.425 | 1.329 | 3.13 | 10.74 | 8.42 | 0.78 |
| this work fast, sg13g2_nand2_1 vs dcvs_nand2 x1 | 0.212 | 0.582 | 2.74 | 1.23 | 1.59 | 1.29 |
| this work fast, sg13g2_nand2_2 vs dcvs_nand2 x2 | 0.182 | 0.545 | 2.99 | 2.43 | 3.59 | 1.48 |

Reading: the thesis found static DCVS about 2.1 to 2.4 times slower than static CMOS with comparable static power (1.4 to 1.8 times). The ratios above are the same comparison on this kit; they are reported as found. Each chain gate drives one input only, so the DCVS gate's own latch and second output dominate its load; at fan-out 4 the gap is smaller (reports/sizing.md: dcvs_nand2 x1 against sg13g2_nand2_1 + sg13g2_inv_1).

## Area per stage (LEF SIZE; taps not counted: one tap of 3 columns serves up to 80 columns)

| style | cell | area um2 | ten stages um2 |
|---|---|---|---|
| static | sg13g2_nand2_1 | 7.26 | 72.6 |
| static | sg13g2_nand2_2 | 10.89 | 108.9 |
| dcvs | dcvs_nand2_x1 | 21.77 | 217.7 |
| dcvs | dcvs_nand2_x2 | 26.61 | 266.1 |

