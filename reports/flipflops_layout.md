# Flip-flop layouts (engine v2)

Written by `make ff-signoff` and `python layout/ff_report.py` from `build/fflib` (`make ff-cells`: every `cells/seq/*.cell` with `engine v2`). Cell height 5.04 um, columns of 0.48 um. Sign-off of each cell between two taps: kit `run_drc.py --no_density`, Magic `drc(full)`, kit LVS (`--run_mode=deep`) against the netlist stage's CDL. One nMOS row under one pMOS row (`nrows 1`): with two nMOS rows the 5.04 um slice leaves too few horizontal tracks and the maze router ends with 30-70 overused nodes. Devices of different W never share diffusion (each Activ strip is drawn at its own W); pMOS wider than the row (1.0 um) fold into two fingers.

| flip-flop | devices (fingers) | columns | area um2 | target um2 | placed columns (greedy bound) | placer | z3 rlimit used | solver s | kit DRC | Magic DRC | kit LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dff_r | 27 (29) | 37 | 89.51 | 52.62 (**missed**, 1.70x) | 37 (40) | z3 rlimit hit -> greedy + local search | 2000028 | 0.7 | 0 | 0 | match |
| dff_rs | 31 (33) | 42 | 101.61 |  | 42 (45) | z3 rlimit hit -> greedy + local search | 2000034 | 2.5 | 0 | 0 | match |
| dff_s | 27 (29) | 38 | 91.93 |  | 38 (40) | z3 rlimit hit -> greedy + local search | 2000028 | 0.7 | 0 | 0 | match |
| edff | 28 (30) | 42 | 101.61 |  | 40 (43) | z3 rlimit hit -> greedy + local search | 2000032 | 3.0 | 0 | 0 | match |
| sdff | 28 (30) | 48 | 116.12 | 63.5 (**missed**, 1.83x) | 40 (43) | z3 rlimit hit -> greedy + local search | 2000032 | 21.7 | 0 | 0 | match |
| sdff_rs | | not laid out | |  | | | | | tried with `engine v2`, `nrows 1`: 35 devices, one-row greedy 54-91 columns; no routed layout after 15 min of attempts (stopped), so it stays out of the library | | |
| array (two rows, the second mirrored, end caps and taps) | | | | | | | | | 0 | 0 | - |
| array_flat (two rows, the second mirrored, end caps and taps) | | | | | | | | | 0 | 0 | match |
| scanreg4 (4 x sdff, mirrored rows; `make scanreg-layout`) | 112 | 56 x 4 rows | 541.9 (135.47 per bit) | | | | | | 0 | 0 | match |

Columns = placed columns + routing columns the maze router needed (spread between the Activ strips). The greedy bound is the greedy Euler placement of the netlist as placed (folded, no diffusion shared across W); the v1 single-row greedy width is smaller because v1 draws every device of a row at one W, which these flip-flops (0.30 to 1.00 um) do not allow. z3 reaches its rlimit on every flip-flop; the greedy order then goes through a deterministic local search (moves counted, never timed).

Where we lose: at 5.04 um height with one nMOS and one pMOS row the flip-flops are 1.7x (dff_r) and 1.8x (sdff) the area targets of issue 10 (about 21 and 26 columns); the targets stay on the list of figures not yet met.
