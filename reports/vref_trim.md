# Trimmable Vref bias (vref_trim)

Written by `make vref-trim` (`python -m characterisation.vref_trim`); numbers in `reports/vref_trim.json`.

## The cell

A ratio divider of MOS legs between VDD and VSS (netlists/vref_trim.cpp). Trim bit Tk (full-swing CMOS, LSB first) switches 2^k legs: with Tk low they pull VREF up (two series sg13_lv_pmos gated by Tk), with Tk high they pull it down (a diode-connected sg13_lv_nmos over a switch gated by Tk). Code c = T2 T1 T0 leaves 7 - c legs up and c down, so VREF falls with c in near-equal steps that scale with VDD. Code 0 gives VREF = VDD and code 7 VREF = 0 (DSL off), both with no standing current. 28 devices, W = 0.30 um each (cells/vref_trim.cell); 13.44 x 5.04 um, placer z3 rlimit hit -> greedy, router maze: legal after 12 rounds.

Sign-off: kit DRC (--no_density) 0 items, kit LVS match, Magic DRC 0 (vref_trim between two taps, build/cells/vref_trim_tt.gds).

## Every code (Magic-extracted layout; schematic in brackets)

DC test bench: VREF loaded by a 10 Mohm probe to VDD/2 only; output resistance from 1 uA injected into VREF. Window: the Vref range where every DSL cell works at that corner (reports/dsl_datasheet.md).

### typ (mos_tt, 27 C, 1.2 V); DSL window 0.80 .. 1.20 V

| code T2 T1 T0 | VREF (V) | standing current (uA) | output resistance (kohm) | in the DSL window |
|---|---|---|---|---|
| 0 = 000 | 1.200 (1.200) | 8.48e-05 (8.48e-05) | 1.6 | yes |
| 1 = 001 | 1.097 (1.097) | 50 (50) | 1.8 | yes |
| 2 = 010 | 0.991 (0.991) | 76.6 (76.6) | 2.0 | yes |
| 3 = 011 | 0.889 (0.889) | 81.6 (81.6) | 2.1 | yes |
| 4 = 100 | 0.794 (0.794) | 71.1 (71.1) | 2.2 | no |
| 5 = 101 | 0.703 (0.703) | 51.6 (51.6) | 2.5 | no |
| 6 = 110 | 0.607 (0.607) | 27.2 (27.2) | 3.4 | no |
| 7 = 111 | 0.280 (0.280) | 0.032 (0.032) | 123.7 | no |

DC test: pass (extracted), pass (schematic).

### slow (mos_ss, 125 C, 1.08 V); DSL window 0.79 .. 1.08 V

| code T2 T1 T0 | VREF (V) | standing current (uA) | output resistance (kohm) | in the DSL window |
|---|---|---|---|---|
| 0 = 000 | 1.080 (1.080) | 0.000238 (0.000238) | 2.5 | yes |
| 1 = 001 | 0.998 (0.998) | 26.5 (26.5) | 2.8 | yes |
| 2 = 010 | 0.910 (0.910) | 41.1 (41.1) | 3.0 | yes |
| 3 = 011 | 0.823 (0.823) | 44.3 (44.3) | 3.3 | yes |
| 4 = 100 | 0.740 (0.740) | 38.8 (38.8) | 3.6 | no |
| 5 = 101 | 0.660 (0.660) | 28.2 (28.2) | 4.1 | no |
| 6 = 110 | 0.572 (0.572) | 14.9 (14.9) | 5.7 | no |
| 7 = 111 | 0.249 (0.249) | 0.0294 (0.0294) | 149.5 | no |

DC test: pass (extracted), pass (schematic).

### fast (mos_ff, -40 C, 1.32 V); DSL window 0.81 .. 1.32 V

| code T2 T1 T0 | VREF (V) | standing current (uA) | output resistance (kohm) | in the DSL window |
|---|---|---|---|---|
| 0 = 000 | 1.320 (1.320) | 0.000149 (0.000149) | 1.1 | yes |
| 1 = 001 | 1.207 (1.207) | 84.6 (84.6) | 1.2 | yes |
| 2 = 010 | 1.087 (1.087) | 133 (133) | 1.3 | yes |
| 3 = 011 | 0.968 (0.968) | 144 (144) | 1.4 | yes |
| 4 = 100 | 0.854 (0.854) | 127 (127) | 1.5 | yes |
| 5 = 101 | 0.745 (0.745) | 93.2 (93.2) | 1.7 | no |
| 6 = 110 | 0.630 (0.630) | 49.3 (49.3) | 2.2 | no |
| 7 = 111 | 0.284 (0.284) | 0.0376 (0.0376) | 101.4 | no |

DC test: pass (extracted), pass (schematic).

## Settling of VREF in a row of 32 DSL gates

32 Magic-extracted dsl_nand2_x1 in a chain on one VREF net (B held by a cmos2diff, A from the previous gate, dsl_load at the end), driven by the extracted vref_trim. The code steps at 2 ns (50 ps edges); settled = within 5 mV of the value just before the row input switches at 30 ns; then the disturbance of VREF while the edge runs down the 32 gates and the time to come back within the same band.

| corner | step | VREF from -> to (V) | settling (ns) | VREF disturbance when the row switches (mV) | recovery (ns) | row output pair before / after the edge (V) |
|---|---|---|---|---|---|---|
| typ | 2 -> 3 | 0.991 -> 0.889 | 1.47 | 3 | 0.00 | -0.828 / 0.566 |
| typ | 3 -> 2 | 0.889 -> 0.991 | 1.44 | 3 | 0.00 | -0.763 / 0.664 |
| slow | 2 -> 3 | 0.910 -> 0.823 | 2.13 | 3 | 0.00 | -0.744 / 0.529 |
| slow | 3 -> 2 | 0.823 -> 0.910 | 2.14 | 3 | 0.00 | -0.693 / 0.607 |
| fast | 3 -> 4 | 0.968 -> 0.854 | 1.13 | 5 | 3.46 | -0.804 / 0.475 |
| fast | 4 -> 3 | 0.854 -> 0.968 | 1.24 | 3 | 0.00 | -0.685 / 0.629 |

Reading: the divider trades standing current for a low output resistance; a DSL row draws comparable current itself (reports/dsl_datasheet.md), so the bias is one cell per row or block, not per gate. Codes 0 (VREF = VDD) and 7 (off) cost nothing.

