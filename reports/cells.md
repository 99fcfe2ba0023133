# Cells: area, solver, sign-off

From reports/cells.json (`make report`). Rows counts device rows (nMOS rows + the pMOS row); solver seconds are wall time of placement + routing (budgets are z3 rlimit counts, the maze router's are rounds). Kit DRC / Magic DRC / LVS: the cell between two taps.

| cell | engine | columns | area um2 | kit both polarities um2 | met | devices (fingers) | rows | solver | solver s | kit DRC | Magic DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cmos2dcvs | v2 | 9 | 21.77 |  |  | 4 (6) | 3 | z3 + maze | 0.651 | 0 | 0 | match |
| cmos2diff | v1 | 8 | 19.35 |  |  | 4 (4) | 2 | z3 + z3 router | 0.084 | 0 | 0 | match |
| dcvs_buf_x2 | v2 | 5 | 12.1 |  |  | 4 (6) | 3 | z3 + maze | 0.096 | 0 | 0 | match |
| dcvs_buf_x4 | v2 | 9 | 21.77 |  |  | 8 (12) | 3 | z3 + maze | 0.374 | 0 | 0 | match |
| dcvs_maj3_x1 | v2 | 17 | 41.13 | 29.03 (nand2_1 + nand2_1 + o21ai_1 + inv_1) | **no** | 10 (10) | 2 | z3 + maze | 3.957 | 0 | 0 | match |
| dcvs_maj3_x1_v2 | v2 | 17 | 41.13 | 29.03 (nand2_1 + nand2_1 + o21ai_1 + inv_1) | **no** | 10 (10) | 2 | z3 + maze | 3.608 | 0 | 0 | match |
| dcvs_maj3_x2 | v2 | 17 | 41.13 |  |  | 10 (10) | 2 | z3 + maze | 4.233 | 0 | 0 | match |
| dcvs_maj3_x4 | v2 | 34 | 82.25 |  |  | 10 (20) | 2 | z3 rlimit hit -> greedy + local search + maze | 7.064 | 0 | 0 | match |
| dcvs_nand2_x1 | v2 | 9 | 21.77 | 12.7 (nand2_1 + inv_1) | **no** | 6 (10) | 3 | z3 + maze | 2.65 | 0 | 0 | match |
| dcvs_nand2_x1_v2 | v2 | 9 | 21.77 | 12.7 (nand2_1 + inv_1) | **no** | 6 (10) | 3 | z3 + maze | 2.155 | 0 | 0 | match |
| dcvs_nand2_x2 | v2 | 9 | 21.77 |  |  | 6 (6) | 2 | z3 + maze | 0.184 | 0 | 0 | match |
| dcvs_nand2_x2_v2 | v2 | 9 | 21.77 |  |  | 6 (6) | 2 | z3 + maze | 0.134 | 0 | 0 | match |
| dcvs_nand2_x4 | v2 | 17 | 41.13 |  |  | 6 (12) | 2 | z3 (rlimit: best found) + maze | 1.008 | 0 | 0 | match |
| dcvs_xor2_x1 | v2 | 7 | 16.93 | 19.96 (xor2_1 + inv_1) | yes | 8 (8) | 3 | z3 + maze | 0.443 | 0 | 0 | match |
| dcvs_xor2_x1_v2 | v2 | 7 | 16.93 | 19.96 (xor2_1 + inv_1) | yes | 8 (8) | 3 | z3 + maze | 0.418 | 0 | 0 | match |
| dcvs_xor2_x2 | v2 | 13 | 31.45 |  |  | 8 (8) | 2 | z3 + maze | 0.876 | 0 | 0 | match |
| dcvs_xor2_x2_v2 | v2 | 13 | 31.45 |  |  | 8 (8) | 2 | z3 + maze | 0.587 | 0 | 0 | match |
| dcvs_xor2_x4 | v2 | 25 | 60.48 |  |  | 8 (16) | 2 | z3 rlimit hit -> greedy + local search + maze | 1.314 | 0 | 0 | match |
| diff2cmos | v2 | 8 | 19.35 |  |  | 6 (6) | 3 | z3 + maze | 0.259 | 0 | 0 | match |
| dsl_load | v1 | 7 | 16.93 |  |  | 4 (4) | 2 | z3 + z3 router | 0.158 | 0 | 0 | match |
| dsl_maj3_x1 | v2 | 36 | 87.09 |  |  | 20 (20) | 2 | z3 rlimit hit -> greedy + maze | 2.741 | 0 | 0 | match |
| dsl_nand2_x1 | v1 | 21 | 50.8 |  |  | 12 (12) | 2 | z3(resource limit: best found) + z3 router | 9.147 | 0 | 0 | match |
| dsl_nand2_x2 | v2 | 20 | 48.38 |  |  | 12 (20) | 3 | z3 (rlimit: best found) + local search + maze | 3.066 | 0 | 0 | match |
| dsl_xor2_x1 | v1 | 26 | 62.9 |  |  | 14 (14) | 2 | z3(resource limit: best found) + z3 router | 13.624 | 0 | 0 | match |
| dsl_xor2_x2 | v2 | 25 | 60.48 |  |  | 14 (24) | 3 | clustered (2 groups) + maze | 4.508 | 0 | 0 | match |
| vref_bias | v2 | 3 | 7.26 |  |  | 3 (3) | 3 | z3 + maze | 0.02 | 0 | 0 | match |
| vref_trim | v2 | 28 | 67.74 |  |  | 28 (28) | 3 | z3 rlimit hit -> greedy + maze | 16.005 | 0 | 0 | match |
