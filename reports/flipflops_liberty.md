# Flip-flop Liberty (views/lib/imslice_ff_<corner>.lib)

Written by `python -m characterisation.ff_liberty_report` from `views/chardata_ff` (`make ff-char`: ngspice on the Magic-extracted (C) layouts of `make ff-cells`, as the combinational cells; a flip-flop with no layout is characterised from its schematic and says so). clk->Q at CLK slew 18.6 ps and 10 fF on Q; setup / hold: the largest over the data pins, rising and falling data, both slews (where clk->Q grows 10 %); recovery / removal of RESET_B / SET_B against CLK; min CLK high: the pulse the SR latch needs. `tests/test_flipflops.py` re-simulates one clk->Q and one setup entry of each cell within 10 % at typ and slow, on the same netlists.

## typ

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 245 / 348 | 6 | 226 | RESET_B 289 / -180 | 256 | 35.5 |
| dff_s | extracted (Magic C) | 91.93 | 291 / 328 | -1 | 214 | SET_B 320 / -227 | 244 | 35.0 |
| dff_rs | extracted (Magic C) | 101.61 | 325 / 288 | -3 | 241 | RESET_B 340 / -269; SET_B 314 / -215 | 253 | 48.1 |
| edff | extracted (Magic C) | 96.77 | 424 / 407 | -17 | 308 | – | 341 | 107.7 |
| sdff | extracted (Magic C) | 96.77 | 324 / 353 | -11 | 251 | – | 269 | 148.7 |
| sdff_rs | extracted (Magic C) | 137.89 | 491 / 464 | -37 | 367 | RESET_B 352 / -262; SET_B 328 / -234 | 405 | 147.6 |

## slow

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 393 / 580 | -15 | 342 | RESET_B 464 / -284 | 439 | 40.7 |
| dff_s | extracted (Magic C) | 91.93 | 476 / 546 | -26 | 326 | SET_B 504 / -300 | 419 | 40.6 |
| dff_rs | extracted (Magic C) | 101.61 | 533 / 472 | -30 | 371 | RESET_B 536 / -300; SET_B 503 / -300 | 454 | 55.7 |
| edff | extracted (Magic C) | 96.77 | 696 / 674 | -49 | 476 | – | 674 | 122.8 |
| sdff | extracted (Magic C) | 96.77 | 525 / 582 | -40 | 385 | – | 469 | 167.3 |
| sdff_rs | extracted (Magic C) | 137.89 | 812 / 772 | -5 | 780 | RESET_B 558 / -300; SET_B 518 / -300 | 839 | 167.6 |

## fast

| flip-flop | netlist | area (um2) | clk->Q rise / fall (ps) | setup (ps) | hold (ps) | recovery / removal (ps) | min CLK high (ps) | leakage (nW) |
|---|---|---|---|---|---|---|---|---|
| dff_r | extracted (Magic C) | 89.51 | 164 / 228 | 17 | 161 | RESET_B 181 / -115 | 168 | 32.8 |
| dff_s | extracted (Magic C) | 91.93 | 191 / 214 | 12 | 154 | SET_B 202 / -145 | 159 | 32.1 |
| dff_rs | extracted (Magic C) | 101.61 | 215 / 192 | 10 | 171 | RESET_B 218 / -173; SET_B 198 / -138 | 167 | 44.0 |
| edff | extracted (Magic C) | 96.77 | 282 / 271 | -2 | 217 | – | 227 | 99.0 |
| sdff | extracted (Magic C) | 96.77 | 216 / 235 | 5 | 179 | – | 181 | 137.5 |
| sdff_rs | extracted (Magic C) | 137.89 | 326 / 309 | -14 | 257 | RESET_B 222 / -167; SET_B 208 / -149 | 268 | 136.5 |

| item | value |
|---|---|
| flip-flops in the typ Liberty | 6 |
| of them characterised extracted | 6 |
