# Flip-flop Liberty (views/lib/imslice_ff_<corner>.lib)

Written by `python -m characterisation.ff_liberty_report` from `views/chardata_ff` (`make ff-char`: ngspice on the Magic-extracted (C) layouts of `make ff-cells`, as the combinational cells; a flip-flop with no layout is characterised from its schematic and says so). clk->Q at CLK slew 18.6 ps and 10 fF on Q; setup / hold: the largest over the data pins, rising and falling data, both slews (where clk->Q grows 10 %); recovery / removal of RESET_B / SET_B against CLK; min CLK high: the pulse the SR latch needs. `tests/test_flipflops.py` re-simulates one clk->Q and one setup entry of each cell within 10 % at typ and slow, on the same netlists.

## typ

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 252 / 324 | 5 | 218 | RESET_B 286 / -186 | 236 | 35.6 |
| dff_s | extracted (Magic C) | 91.93 | 270 / 319 | 2 | 212 | SET_B 302 / -220 | 230 | 35.4 |
| dff_rs | extracted (Magic C) | 101.61 | 316 / 302 | -6 | 230 | RESET_B 360 / -271; SET_B 335 / -238 | 250 | 42.5 |
| edff | extracted (Magic C) | 101.61 | 424 / 467 | -19 | 320 | – | 371 | 114.5 |
| sdff | extracted (Magic C) | 116.12 | 377 / 411 | -27 | 289 | – | 321 | 114.6 |
| sdff_rs | **schematic** (no layout) | – | 256 / 238 | -4 | 204 | RESET_B 165 / -125; SET_B 181 / -143 | 204 | 83.1 |

## slow

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 407 / 538 | -18 | 330 | RESET_B 459 / -295 | 402 | 41.5 |
| dff_s | extracted (Magic C) | 91.93 | 438 / 529 | -22 | 322 | SET_B 477 / -300 | 394 | 41.2 |
| dff_rs | extracted (Magic C) | 101.61 | 521 / 499 | -35 | 352 | RESET_B 567 / -300; SET_B 533 / -300 | 440 | 49.4 |
| edff | extracted (Magic C) | 101.61 | 697 / 778 | -52 | 521 | – | 672 | 129.5 |
| sdff | extracted (Magic C) | 116.12 | 618 / 682 | -68 | 449 | – | 591 | 130.1 |
| sdff_rs | **schematic** (no layout) | – | 414 / 388 | -31 | 306 | RESET_B 255 / -190; SET_B 281 / -217 | 335 | 94.9 |

## fast

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 168 / 213 | 17 | 156 | RESET_B 179 / -119 | 156 | 32.5 |
| dff_s | extracted (Magic C) | 91.93 | 180 / 210 | 15 | 153 | SET_B 191 / -141 | 153 | 32.4 |
| dff_rs | extracted (Magic C) | 101.61 | 209 / 200 | 8 | 163 | RESET_B 230 / -173; SET_B 212 / -152 | 164 | 38.8 |
| edff | extracted (Magic C) | 101.61 | 283 / 309 | -4 | 227 | – | 246 | 105.8 |
| sdff | extracted (Magic C) | 116.12 | 252 / 273 | -7 | 205 | – | 215 | 105.8 |

| item | value |
|---|---|
| flip-flops in the typ Liberty | 6 |
| of them characterised extracted | 5 |
