# DCVS device sizing (schematic level, ngspice)

Written by `python -m characterisation.sizing` (`make char`); raw results in `build/char/sizing/results.json`. Schematic netlists only: no wiring or diffusion-sharing parasitics (the model computes S/D areas from W and ng), so absolute delays will grow after extraction.

## Method

- Gate under test (DUT): every tree nMOS at Wn, both latch pMOS at Wp, L = 0.13 um, sg13_lv devices. Trees: nand2 series A-B on Q and parallel A_N, B_N on QB; xor2 6 devices in 2 levels; maj3 the thesis's shared 8-device carry tree in 3 levels, switching input A on top.
- Stimulus: ideal complementary 30 ps edges -> stage s0 -> stage s1 -> DUT -> 4 loads. s0, s1 and the loads are copies of the DUT (same kind, same size); s1 also drives 3 dummies, so the DUT sees the edges of a gate at fan-out 4. The other inputs hold the values that make the gate a buffer or inverter of A (nand2: B=1; xor2: B=0; maj3: B=1, C=0).
- Delays are measured at VDD/2 from the DUT's true input A to Q and to QB, for both input edges, in the second period of a 250 MHz square wave. 'Q rise'/'Q fall' are referred to input A (so each contains the driver's edge asymmetry); 'avg' is the mean of the four, which equals the per-stage delay of a chain of these gates.
- Power: mean current of the DUT's own supply over one period times VDD, at 250 MHz (one rise and one fall per period); it includes charging the 4 loads and the latch's fight current.
- A point fails when an edge is missing, later than half a period, or the output does not reach within 10 % of both rails.
- Failure ratio: for fixed Wn, the largest Wp/Wn at which the tree still flips the latch to full swing on every input vector (ideal inputs, 1.5 ns per vector), bisected between 0.5 and 64.
- Corners: typ = mos_tt 27 C 1.2 V, slow = mos_ss 125 C 1.08 V, fast = mos_ff -40 C 1.32 V; the failure ratio also at sf = mos_sf 125 C 1.08 V (slow nMOS tree against fast pMOS latch: the worst case for the fight).

## Chosen sizes

Per-finger limits from the slice template: nMOS Activ 2.33 um (y 0.30 to 2.63), pMOS Activ 1.55 um (y 3.25 to 4.80).

Rule: For each cell: Wn of x1 as small as keeps FO4 delay near its best; then the fastest Wp at that Wn whose Wp/Wn stays at most 1/1.5 of the latch failure ratio at the slow corner (the sf skew corner measured milder than slow; the margin is for mismatch and layout parasitics, neither simulated here); x2 doubles both widths at the same ratio.

| cell | size | Wn (um) x ng | Wp (um) x ng | Wp/Wn | failure ratio typ / slow / sf | reason |
|---|---|---|---|---|---|---|
| dcvs_nand2 | x1 | 0.74 x 1 | 0.4 x 1 | 0.54 | 1.07 / 0.85 / 1.15 / 0.92 | Wp/Wn 0.54 against a slow-corner failure ratio of 0.85-0.92 (margin 1.6); fastest Wp at Wn 0.74 at both corners (FO4 typ 219 ps, slow 356 ps); Wn equals the kit nand2_1 nMOS, so the kit comparison is like for like |
| dcvs_nand2 | x2 | 1.5 x 1 | 0.8 x 1 | 0.53 | 1.07 / 0.85 / 1.15 / 0.92 | twice x1 at the same ratio (0.53): same margin to failure; FO4 typ 205 ps, slow 326 ps; driving 8 x1 inputs it is as fast as x1 at FO4 of itself; one finger each (1.5 <= 2.33, 0.8 <= 1.55) |
| dcvs_xor2 | x1 | 0.74 x 1 | 0.4 x 1 | 0.54 | 1.24 / 0.99 / 1.34 / 1.07 | slow failure ratio 0.99-1.07: Wp 0.5 (ratio 0.68, fastest: 292/463 ps) leaves only 1.46 margin, so Wp 0.4 (ratio 0.54, margin 1.8) at 303/479 ps (+4 %) |
| dcvs_xor2 | x2 | 1.5 x 1 | 0.8 x 1 | 0.53 | 1.24 / 0.99 / 1.34 / 1.07 | twice x1 at the same ratio (0.53); one finger each |
| dcvs_maj3 | x1 | 1 x 1 | 0.3 x 1 | 0.30 | 0.68 / 0.54 / 0.73 / 0.54 | the 3-high stack fails already at Wp/Wn 0.54-0.58 at slow; Wp/Wn 0.3 (margin 1.8) at Wn 1.0 is within 4 % of the sweep's best (typ 382 vs 366 ps, slow 614 vs 594 ps); Wn 0.74 at the same ratio is no faster and has less drive |
| dcvs_maj3 | x2 | 2 x 1 | 0.6 x 1 | 0.30 | 0.68 / 0.54 / 0.73 / 0.54 | twice x1 at the same ratio (0.3); one finger each (2.0 <= 2.33) |

Chosen sizes measured (Q rise / Q fall / avg in ps, power in uW at 250 MHz):

| cell | size | load | corner | Q rise | Q fall | QB rise | QB fall | avg | power | ok |
|---|---|---|---|---|---|---|---|---|---|---|
| dcvs_nand2 | x1 | 4 own inputs (FO4) | typ | 302 | 115 | 247 | 210 | 219 | 13.4 | yes |
| dcvs_nand2 | x2 | 4 own inputs (FO4) | typ | 288 | 106 | 229 | 198 | 205 | 25.9 | yes |
| dcvs_nand2 | x2 | 8 x1 inputs | typ | 287 | 106 | 228 | 198 | 205 | 25.8 | yes |
| dcvs_nand2 | x1 | 4 own inputs (FO4) | slow | 491 | 185 | 403 | 344 | 356 | 10.9 | yes |
| dcvs_nand2 | x2 | 4 own inputs (FO4) | slow | 457 | 167 | 364 | 316 | 326 | 20.9 | yes |
| dcvs_nand2 | x2 | 8 x1 inputs | slow | 455 | 166 | 361 | 316 | 325 | 20.8 | yes |
| dcvs_nand2 | x1 | 4 own inputs (FO4) | fast | 200 | 81 | 169 | 140 | 148 | 17.0 | yes |
| dcvs_nand2 | x2 | 4 own inputs (FO4) | fast | 193 | 75 | 158 | 134 | 140 | 32.9 | yes |
| dcvs_nand2 | x2 | 8 x1 inputs | fast | 193 | 75 | 157 | 134 | 140 | 32.8 | yes |
| dcvs_xor2 | x1 | 4 own inputs (FO4) | typ | 302 | 304 | 450 | 157 | 303 | 14.3 | yes |
| dcvs_xor2 | x2 | 4 own inputs (FO4) | typ | 290 | 291 | 432 | 149 | 290 | 28.3 | yes |
| dcvs_xor2 | x2 | 8 x1 inputs | typ | 288 | 291 | 430 | 149 | 289 | 28.1 | yes |
| dcvs_xor2 | x1 | 4 own inputs (FO4) | slow | 478 | 481 | 712 | 247 | 479 | 11.2 | yes |
| dcvs_xor2 | x2 | 4 own inputs (FO4) | slow | 450 | 452 | 670 | 232 | 451 | 22.1 | yes |
| dcvs_xor2 | x2 | 8 x1 inputs | slow | 447 | 451 | 668 | 231 | 449 | 21.9 | yes |
| dcvs_xor2 | x1 | 4 own inputs (FO4) | fast | 205 | 207 | 305 | 108 | 206 | 18.6 | yes |
| dcvs_xor2 | x2 | 4 own inputs (FO4) | fast | 198 | 200 | 295 | 103 | 199 | 36.7 | yes |
| dcvs_xor2 | x2 | 8 x1 inputs | fast | 197 | 200 | 294 | 103 | 198 | 36.4 | yes |
| dcvs_maj3 | x1 | 4 own inputs (FO4) | typ | 363 | 389 | 618 | 156 | 382 | 18.6 | yes |
| dcvs_maj3 | x2 | 4 own inputs (FO4) | typ | 343 | 371 | 592 | 146 | 363 | 35.8 | yes |
| dcvs_maj3 | x2 | 8 x1 inputs | typ | 343 | 371 | 592 | 146 | 363 | 35.8 | yes |
| dcvs_maj3 | x1 | 4 own inputs (FO4) | slow | 587 | 624 | 995 | 249 | 614 | 14.9 | yes |
| dcvs_maj3 | x2 | 4 own inputs (FO4) | slow | 542 | 581 | 930 | 229 | 571 | 28.6 | yes |
| dcvs_maj3 | x2 | 8 x1 inputs | slow | 542 | 581 | 929 | 229 | 570 | 28.6 | yes |
| dcvs_maj3 | x1 | 4 own inputs (FO4) | fast | 246 | 265 | 417 | 110 | 259 | 23.9 | yes |
| dcvs_maj3 | x2 | 4 own inputs (FO4) | fast | 235 | 256 | 405 | 103 | 250 | 45.7 | yes |
| dcvs_maj3 | x2 | 8 x1 inputs | fast | 235 | 256 | 404 | 103 | 250 | 45.8 | yes |

## Against the kit: sg13g2_nand2_1 + sg13g2_inv_1 (both polarities)

Static pair: Y = NAND from sg13g2_nand2_1 (B tied high), YB = AND from sg13g2_inv_1 on Y. Each of Y and YB drives 4 sg13g2_nand2_1 A inputs (Y also drives the inverter); driven by two such pairs, the second at fan-out 4. DCVS: dcvs_nand2 x1 at FO4 of its own kind (4 DCVS inputs on each of Q and QB). Same method, same supply split.

| corner | style | NAND out rise | NAND out fall | AND out rise | AND out fall | avg | power (uW) | ratio avg DCVS/kit | ratio power DCVS/kit |
|---|---|---|---|---|---|---|---|---|---|
| typ | kit nand2_1+inv_1 | 84 | 118 | 229 | 172 | 151 | 14.2 | 1 | 1 |
| typ | dcvs_nand2 x1 | 302 | 115 | 247 | 210 | 219 | 13.4 | 1.45 | 0.95 |
| slow | kit nand2_1+inv_1 | 131 | 182 | 358 | 266 | 234 | 11.0 | 1 | 1 |
| slow | dcvs_nand2 x1 | 491 | 185 | 403 | 344 | 356 | 10.9 | 1.52 | 0.99 |
| fast | kit nand2_1+inv_1 | 57 | 82 | 157 | 115 | 103 | 18.1 | 1 | 1 |
| fast | dcvs_nand2 x1 | 200 | 81 | 169 | 140 | 148 | 17.0 | 1.44 | 0.94 |

## Latch failure point (largest Wp/Wn that still flips to full swing)

| cell | corner | Wn (um) | passes at Wp/Wn | fails at Wp/Wn |
|---|---|---|---|---|
| dcvs_nand2 | typ | 0.74 | 1.07 | 1.15 |
| dcvs_nand2 | slow | 0.74 | 0.85 | 0.92 |
| dcvs_nand2 | fast | 0.74 | 1.15 | 1.24 |
| dcvs_nand2 | sf | 0.74 | 0.92 | 0.99 |
| dcvs_xor2 | typ | 0.74 | 1.24 | 1.34 |
| dcvs_xor2 | slow | 0.74 | 0.99 | 1.07 |
| dcvs_xor2 | fast | 0.74 | 1.34 | 1.45 |
| dcvs_xor2 | sf | 0.74 | 1.07 | 1.15 |
| dcvs_maj3 | typ | 0.74 | 0.68 | 0.73 |
| dcvs_maj3 | slow | 0.74 | 0.54 | 0.58 |
| dcvs_maj3 | fast | 0.74 | 0.73 | 0.79 |
| dcvs_maj3 | sf | 0.74 | 0.54 | 0.58 |
| dcvs_nand2_shared | typ | 0.74 | 1.07 | 1.15 |
| dcvs_nand2_shared | slow | 0.74 | 0.85 | 0.92 |
| dcvs_nand2_shared | fast | 0.74 | 1.24 | 1.34 |
| dcvs_nand2_shared | sf | 0.74 | 0.92 | 0.99 |

## The synthesiser's shared nand2 tree

The layout cells use the synthesised nand2 tree: B at the bottom shared by both outputs, A over it to Q and A_N over it to QB, B_N alone to QB (4 devices; QB also sees a 2-high stack). Same bench; its failure ratio is in the table above (dcvs_nand2_shared).

| Wn | Wp | typ avg (ps) | slow avg (ps) | typ power (uW) | ok |
|---|---|---|---|---|---|
| 0.5 | 0.3 | 260 | 439 | 11.1 | yes |
| 0.74 | 0.3 | 252 | 406 | 12.7 | yes |
| 0.74 | 0.4 | 245 | 398 | 14.6 | yes |
| 0.74 | 0.5 | 255 | 429 | 17.2 | yes |
| 1.5 | 0.8 | 227 | 361 | 27.8 | yes |

## Sweep: average delay at FO4 (ps); rows Wn, columns Wp (um)

![avg delay against Wp/Wn](sizing_delay.png)

### dcvs_nand2, typ: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 225/6.7 | 260/7.8 | 420/14.4 | fail | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 217/8.1 | 228/8.6 | 229/10.0 | 256/12.8 | 351/19.9 | fail | fail | n/r | n/r | n/r |
| 0.74 | 250/10.5 | 253/11.0 | 231/11.9 | 219/13.4 | 222/15.4 | 271/22.4 | fail | n/r | n/r | n/r |
| 1 | 294/13.3 | 293/13.7 | 257/14.6 | 228/15.8 | 215/17.2 | 214/20.7 | 266/31.1 | fail | fail | n/r |
| 1.5 | 382/18.8 | 376/19.2 | 319/20.0 | 270/21.0 | 241/22.1 | 212/24.6 | 203/29.1 | 240/42.7 | fail | fail |
| 2 | 469/24.3 | 459/24.7 | 383/25.4 | 319/26.4 | 278/27.5 | 233/29.6 | 204/33.3 | 199/41.2 | 224/54.0 | fail |
| 3 | 549/30.1 | 535/30.4 | 442/31.2 | 362/32.2 | 311/33.2 | 251/35.1 | 208/38.2 | 181/43.9 | 174/50.2 | 208/74.4 |

### dcvs_nand2, slow: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 404/5.4 | 473/7.0 | fail | fail | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 374/6.3 | 378/6.9 | 386/8.2 | 469/11.7 | fail | fail | fail | n/r | n/r | n/r |
| 0.74 | 429/8.2 | 414/8.6 | 372/9.5 | 356/10.9 | 372/12.8 | 511/18.8 | fail | n/r | n/r | n/r |
| 1 | 505/10.4 | 477/10.8 | 409/11.5 | 362/12.6 | 343/13.8 | 356/17.2 | 498/27.3 | fail | fail | n/r |
| 1.5 | 656/14.6 | 610/15.0 | 504/15.7 | 423/16.6 | 377/17.5 | 334/19.7 | 328/23.9 | 437/39.3 | fail | fail |
| 2 | 795/18.7 | 737/19.2 | 604/19.9 | 497/20.8 | 432/21.7 | 362/23.5 | 321/26.6 | 325/33.8 | 399/49.0 | fail |
| 3 | 900/21.2 | 841/23.0 | 686/24.1 | 557/25.0 | 476/25.8 | 385/27.4 | 321/30.0 | 284/34.9 | 278/40.7 | 379/68.8 |

### dcvs_nand2, fast: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 135/7.5 | 168/9.8 | 243/15.8 | fail | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 145/9.8 | 150/11.0 | 153/12.7 | 170/16.2 | 223/23.4 | fail | fail | n/r | n/r | n/r |
| 0.74 | 172/13.1 | 165/14.0 | 154/15.2 | 148/17.0 | 151/19.5 | 183/28.2 | fail | n/r | n/r | n/r |
| 1 | 205/16.8 | 189/17.5 | 169/18.5 | 153/20.0 | 146/21.8 | 147/26.3 | 183/39.2 | fail | fail | n/r |
| 1.5 | 268/24.0 | 240/24.5 | 208/25.4 | 179/26.7 | 161/28.1 | 144/31.2 | 140/37.1 | 167/54.6 | 369/130.6 | fail |
| 2 | 331/31.3 | 292/31.4 | 249/32.4 | 210/33.6 | 185/34.9 | 156/37.6 | 139/42.2 | 138/52.5 | 157/69.7 | fail |
| 3 | 425/39.4 | 342/39.2 | 289/40.2 | 239/41.4 | 207/42.6 | 169/45.0 | 141/48.8 | 125/56.1 | 121/64.4 | 146/95.7 |

### dcvs_xor2, typ: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 281/6.5 | 298/7.0 | 324/8.7 | 435/13.3 | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 311/8.9 | 319/9.2 | 304/10.2 | 302/11.9 | 320/14.2 | 475/24.7 | fail | n/r | n/r | n/r |
| 0.74 | 362/12.0 | 366/12.2 | 330/13.1 | 303/14.3 | 292/15.7 | 299/19.4 | 392/30.3 | n/r | n/r | n/r |
| 1 | 422/15.4 | 422/15.6 | 371/16.4 | 329/17.5 | 304/18.7 | 283/21.4 | 292/26.8 | 436/48.6 | fail | n/r |
| 1.5 | 536/22.0 | 532/22.1 | 456/22.9 | 390/23.9 | 349/25.0 | 303/27.2 | 276/30.8 | 278/38.9 | 315/51.0 | fail |
| 2 | 645/28.5 | 637/28.6 | 541/29.4 | 455/30.5 | 400/31.5 | 337/33.5 | 292/36.7 | 266/42.9 | 262/49.6 | 341/78.9 |
| 3 | 730/35.2 | 718/35.1 | 605/36.1 | 503/37.1 | 437/38.1 | 359/40.0 | 300/42.8 | 257/47.8 | 234/52.2 | 236/66.0 |

### dcvs_xor2, slow: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 476/4.9 | 498/5.5 | 555/7.1 | 930/13.9 | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 528/6.7 | 520/7.1 | 489/8.0 | 490/9.5 | 533/11.6 | fail | fail | n/r | n/r | n/r |
| 0.74 | 620/9.1 | 595/9.4 | 526/10.1 | 479/11.2 | 463/12.4 | 484/15.6 | 708/27.2 | n/r | n/r | n/r |
| 1 | 725/11.7 | 688/12.0 | 589/12.7 | 516/13.6 | 476/14.6 | 446/16.8 | 470/21.5 | 829/45.6 | fail | n/r |
| 1.5 | 912/16.5 | 857/16.9 | 723/17.7 | 611/18.5 | 543/19.4 | 471/21.2 | 430/24.2 | 441/30.9 | 519/42.0 | fail |
| 2 | fail | 986/19.7 | 848/22.5 | 711/23.5 | 622/24.4 | 521/26.0 | 451/28.6 | 415/33.6 | 412/39.2 | 570/66.2 |
| 3 | fail | fail | 936/27.0 | 777/28.3 | 674/29.2 | 551/30.7 | 459/33.0 | 394/36.9 | 360/40.4 | 370/51.8 |

### dcvs_xor2, fast: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 187/8.3 | 201/9.2 | 222/11.4 | 306/17.7 | 852/53.1 | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 213/11.5 | 211/12.1 | 206/13.3 | 208/15.5 | 224/18.6 | 350/33.6 | fail | n/r | n/r | n/r |
| 0.74 | 250/15.6 | 238/15.9 | 221/17.0 | 206/18.6 | 201/20.4 | 210/25.4 | 291/41.4 | n/r | n/r | n/r |
| 1 | 291/20.1 | 272/20.2 | 245/21.2 | 221/22.6 | 207/24.2 | 196/27.8 | 207/35.2 | 339/68.6 | fail | n/r |
| 1.5 | 369/28.8 | 337/28.5 | 296/29.5 | 258/30.8 | 234/32.2 | 207/35.1 | 192/40.1 | 198/51.2 | 236/70.1 | fail |
| 2 | 445/37.4 | 400/36.9 | 348/37.8 | 298/39.2 | 265/40.5 | 227/43.2 | 200/47.5 | 186/55.9 | 188/65.6 | 266/111.8 |
| 3 | 506/46.7 | 451/45.8 | 388/46.7 | 328/48.1 | 288/49.3 | 240/51.9 | 203/55.6 | 177/62.3 | 164/68.5 | 170/87.8 |

### dcvs_maj3, typ: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 384/11.7 | 418/12.9 | 529/18.3 | fail | fail | fail | n/r | n/r | n/r | n/r |
| 0.74 | 374/13.5 | 387/14.3 | 381/16.4 | 416/20.7 | 544/29.5 | fail | fail | n/r | n/r | n/r |
| 1 | 411/16.4 | 417/17.1 | 382/18.6 | 366/21.2 | 377/24.7 | 510/38.6 | fail | fail | n/r | n/r |
| 1.5 | 508/22.6 | 505/23.1 | 439/24.3 | 387/26.2 | 360/28.3 | 349/33.6 | 416/47.7 | fail | fail | n/r |
| 2 | 611/28.8 | 603/29.3 | 512/30.5 | 436/32.1 | 391/33.9 | 347/37.9 | 339/45.8 | 449/72.7 | fail | fail |
| 3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |

### dcvs_maj3, slow: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 654/9.2 | 703/10.5 | fail | fail | fail | fail | n/r | n/r | n/r | n/r |
| 0.74 | 639/10.5 | 635/11.3 | 629/13.4 | 653/15.6 | fail | fail | fail | n/r | n/r | n/r |
| 1 | 704/12.8 | 678/13.4 | 614/14.9 | 594/17.3 | 629/20.8 | fail | fail | fail | n/r | n/r |
| 1.5 | 799/14.1 | 771/15.5 | 697/19.2 | 611/20.8 | 571/22.7 | 567/27.8 | 587/32.1 | fail | fail | n/r |
| 2 | fail | fail | 767/20.9 | 683/25.3 | 612/26.9 | 548/30.5 | 551/37.9 | fail | fail | fail |
| 3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |

### dcvs_maj3, fast: avg delay (ps) / power (uW)

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 245/13.4 | 291/16.8 | 381/23.9 | fail | fail | fail | n/r | n/r | n/r | n/r |
| 0.74 | 253/16.4 | 261/18.4 | 264/21.1 | 298/26.8 | 399/38.8 | fail | fail | n/r | n/r | n/r |
| 1 | 283/20.4 | 275/21.9 | 259/23.9 | 254/27.2 | 267/31.8 | 380/51.1 | fail | fail | n/r | n/r |
| 1.5 | 355/28.5 | 328/29.5 | 292/31.1 | 263/33.5 | 248/36.2 | 247/43.3 | 311/62.9 | fail | fail | n/r |
| 2 | 429/36.8 | 387/37.5 | 337/38.9 | 292/41.0 | 265/43.2 | 241/48.5 | 242/59.1 | 342/97.6 | fail | fail |
| 3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |

### Q rise / Q fall (ps) at typ

dcvs_nand2:

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 274/149 | 307/182 | 276/548 | fail | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 303/116 | 319/117 | 307/126 | 303/179 | 279/408 | fail | fail | n/r | n/r | n/r |
| 0.74 | 363/125 | 370/123 | 330/116 | 302/115 | 294/126 | 279/243 | fail | n/r | n/r | n/r |
| 1 | 437/140 | 438/136 | 378/123 | 328/114 | 302/111 | 284/121 | 269/245 | fail | fail | n/r |
| 1.5 | 586/166 | 579/161 | 483/143 | 402/126 | 353/116 | 301/107 | 275/110 | 265/194 | fail | fail |
| 2 | 739/185 | 725/180 | 595/161 | 485/142 | 417/128 | 340/112 | 290/104 | 266/112 | 253/174 | fail |
| 3 | 894/191 | 870/188 | 702/172 | 562/152 | 475/137 | 376/117 | 304/102 | 256/94 | 234/96 | 226/174 |

dcvs_xor2:

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | 279/283 | 296/301 | 321/327 | 435/435 | fail | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 310/311 | 318/320 | 302/305 | 299/304 | 317/323 | 475/474 | fail | n/r | n/r | n/r |
| 0.74 | 363/362 | 366/366 | 330/331 | 302/304 | 290/294 | 296/302 | 392/392 | n/r | n/r | n/r |
| 1 | 423/421 | 423/421 | 372/371 | 328/329 | 303/305 | 282/285 | 290/295 | 436/436 | fail | n/r |
| 1.5 | 537/535 | 532/531 | 457/455 | 391/390 | 349/349 | 303/304 | 275/277 | 275/280 | 314/316 | fail |
| 2 | 647/644 | 638/636 | 541/540 | 456/454 | 401/399 | 337/336 | 291/292 | 265/268 | 260/264 | 340/341 |
| 3 | 738/724 | 725/713 | 607/603 | 504/502 | 438/436 | 360/358 | 300/299 | 256/257 | 233/235 | 234/238 |

dcvs_maj3:

| Wn \ Wp | 0.15 | 0.22 | 0.3 | 0.4 | 0.5 | 0.7 | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |
| 0.5 | 374/387 | 410/417 | 517/522 | fail | fail | fail | n/r | n/r | n/r | n/r |
| 0.74 | 355/382 | 370/394 | 370/385 | 409/414 | 529/543 | fail | fail | n/r | n/r | n/r |
| 1 | 383/424 | 390/427 | 363/389 | 353/370 | 368/377 | 497/510 | fail | fail | n/r | n/r |
| 1.5 | 461/528 | 461/523 | 407/452 | 364/396 | 343/366 | 339/352 | 408/412 | fail | fail | n/r |
| 2 | 545/638 | 541/627 | 466/531 | 403/449 | 365/401 | 331/353 | 330/342 | 438/445 | fail | fail |
| 3 | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r | n/r |

