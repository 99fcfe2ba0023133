# Flip-flop layouts (engine v2)

Written by `make ff-signoff` and `python layout/ff_report.py` from `build/fflib` (`make ff-cells`: every `cells/seq/*.cell` with `engine v2`). Cell height 5.04 um, columns of 0.48 um. Sign-off of each cell between two taps: kit `run_drc.py --no_density`, Magic `drc(full)`, kit LVS (`--run_mode=deep`) against the netlist stage's CDL. One nMOS row under one pMOS row (`nrows 1`): with two nMOS rows the 5.04 um slice leaves too few horizontal tracks and the maze router ends with 30-70 overused nodes. Devices of different W never share diffusion (each Activ strip is drawn at its own W); pMOS wider than the row (1.0 um) fold into two fingers.

| flip-flop | devices (fingers) | columns | area um2 | target um2 | placed columns (greedy bound) | placer | z3 rlimit used | solver s | kit DRC | Magic DRC | kit LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dff_r | 27 (29) | 37 | 89.51 | 52.62 (**missed**, 1.70x) | 37 (40) | z3 rlimit hit -> greedy + local search | 2000028 | 0.6 | 0 | 0 | match |
| dff_rs | 31 (33) | 42 | 101.61 |  | 42 (45) | greedy (33 devices: z3 not run) + local search | 0 | 0.2 | 0 | 0 | match |
| dff_s | 27 (29) | 38 | 91.93 |  | 38 (40) | z3 rlimit hit -> greedy + local search | 2000028 | 0.6 | 0 | 0 | match |
| edff | 28 (30) | 40 | 96.77 |  | 40 (43) | z3 rlimit hit -> greedy + local search | 2000032 | 0.7 | 0 | 0 | match |
| sdff | 28 (30) | 40 | 96.77 | 63.5 (**missed**, 1.52x) | 40 (43) | z3 rlimit hit -> greedy + local search | 2000032 | 0.7 | 0 | 0 | match |
| sdff_rs | | not laid out | |  | | | | | engine v2, `nrows 1`, 35 devices: no routed layout. Unfolded (wn_max 1.48, 54 columns) 6 of 8 band plans leave the 1.48 um set-pair gate unreachable, the other two end with 38-68 nodes still overused; folded to 0.74 um (57-69 columns) the negotiated maze router ends with 17-68 nodes still overused, or net rb cannot reach its terminals; see Where sdff_rs stops below | | |
| array (two rows, the second mirrored, end caps and taps) | | | | | | | | | 0 | 0 | - |
| array_flat (two rows, the second mirrored, end caps and taps) | | | | | | | | | 0 | 0 | match |
| scanreg4 (4 x sdff, mirrored rows; `make scanreg-layout`) | 112 | 48 x 4 rows | 464.49 (116.12 per bit) | | | | | | 0 | 0 | match |

Columns = placed columns + routing columns the maze router needed (spread between the Activ strips). The greedy bound is the greedy Euler placement of the netlist as placed (folded, no diffusion shared across W); the v1 single-row greedy width is smaller because v1 draws every device of a row at one W, which these flip-flops (0.30 to 1.00 um) do not allow. z3 reaches its rlimit on every flip-flop; the greedy order then goes through a deterministic local search (moves counted, never timed).

Where we lose: at 5.04 um height with one nMOS and one pMOS row the flip-flops are 1.7x (dff_r) and 1.8x (sdff) the area targets of issue 10 (about 21 and 26 columns); the targets stay on the list of figures not yet met.

## Why the area targets cannot be met by these netlists in this slice

A device takes a gate column, and a row of n devices in one unbroken diffusion strip (every neighbour shares a node, all at one W) is at least 2n + 1 columns. dff_r has 14 nMOS and 13 pMOS, two of them (the 1.0 um SR-latch pull-ups) folded in two: 15 pMOS fingers in the one pMOS row of the slice, at least 31 columns (74.9 um2) in any placement, with one nMOS row (at least 29 columns) or two. The target, 52.62 um2, is 21.7 columns: the netlist would need at most 10 pMOS fingers. sdff: 14 pMOS fingers, at least 29 columns (70.2 um2) against 63.50 um2 (26.2 columns). The sizes were tried within the description (each rebuilt and routed):

| dff_r variant | columns |
|---|---|
| as described (wdp 1.00 folds into 2 x 0.50, wpre/wk 0.30) | 37 |
| wdp 0.98 (one finger per SR-latch pull-up) | 37 |
| wdp 0.98, wpre 0.40 (precharge shares diffusion with the 0.40 pMOS) | 36 |
| wdp 0.98, wpre 0.40, wk 0.40 | 36 |
| wdp 0.98, wpre 0.40, wt 0.74 (tail as the tree) | 40 |
| wdp 0.80, wpre 0.40, wk 0.40, wcp 0.40 | no route (gate of rst unreachable) |
| `nrows 2` (two nMOS rows), sizes as described | greedy 40: the pMOS row alone is 40 columns |

One column (2.7 %) is not worth new sizes: they would change the study's timing and every view; the sizes stay those of reports/flipflops_study.md.

## Where sdff_rs stops

Measured with `IMSLICE_V2_LOG=1` and one option at a time (`IMSLICE_V2_WN`, `IMSLICE_V2_COLS`), `nrows 1`, z3 placement at its rlimit then greedy + local search:

| nMOS fold (wn_max) | columns | result per band plan (8 plans, 4 pin variants each) |
|---|---|---|
| 1.48 um (unfolded; greedy 54) | 54 | 6 plans: the gate of `set` (the 1.48 um series set pair) has no grid node; 2 plans: maze 38-68 nodes still overused |
| 0.74 um (greedy 60, local search 57) | 60 | maze 23-68 overused; plans with the nMOS band at 3.9-3.95 um: `rb` cannot reach its terminals or the gate of `sb` has no node |
| 0.74 um | 66, 69 | best 17 nodes still overused (spread placement) |

The maze router's status names only the count of overused nodes, not the nets. The description offers `nrows` (2 is worse: the pMOS row and the tracks it leaves), `rlimit` (z3 already stops at it with the greedy order as the better one) and sizes (the 1.48 um set pair is what the study needed for SET_B to win against a high CLK). Left to the router work (branch router).
