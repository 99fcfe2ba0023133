# Cells: area, solver, sign-off

From reports/cells.json (`make report`). Rows counts device rows (nMOS rows + the pMOS row); solver seconds are wall time of placement + routing (budgets are z3 rlimit counts, the maze router's are rounds). Kit DRC / Magic DRC / LVS: the cell between two taps.

| cell | engine | columns | area um2 | kit both polarities um2 | met | devices (fingers) | rows | solver | solver s | kit DRC | Magic DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cmos2dcvs | v1 | 5 | 12.1 |  |  | 4 (4) | 2 | z3 + z3 router | 0.056 | 0 | 0 | match |
| cmos2diff | v1 | 8 | 19.35 |  |  | 4 (4) | 2 | z3 + z3 router | 0.118 | 0 | 0 | match |
| dcvs_buf_x2 | v1 | 5 | 12.1 |  |  | 4 (4) | 2 | z3 + z3 router | 0.07 | 0 | 0 | match |
| dcvs_buf_x4 | v1 | 9 | 21.77 |  |  | 8 (8) | 2 | z3 + z3 router | 0.407 | 0 | 0 | match |
| dcvs_maj3_x1 | v2 | 17 | 41.13 | 29.03 (nand2_1 + nand2_1 + o21ai_1 + inv_1) | **no** | 10 (10) | 2 | z3 + maze | 3.08 | 0 | 0 | match |
| dcvs_maj3_x1_v2 | v2 | 17 | 41.13 | 29.03 (nand2_1 + nand2_1 + o21ai_1 + inv_1) | **no** | 10 (10) | 2 | z3 + maze | 2.58 | 0 | 0 | match |
| dcvs_maj3_x2 | v2 | 17 | 41.13 |  |  | 10 (10) | 2 | z3 + maze | 2.702 | 0 | 0 | match |
| dcvs_nand2_x1 | v1 | 9 | 21.77 | 12.7 (nand2_1 + inv_1) | **no** | 6 (6) | 2 | z3 + z3 router | 0.181 | 0 | 0 | match |
| dcvs_nand2_x1_v2 | v2 | 9 | 21.77 | 12.7 (nand2_1 + inv_1) | **no** | 6 (10) | 3 | z3 + maze | 2.375 | 0 | 0 | match |
| dcvs_nand2_x2 | v2 | 9 | 21.77 |  |  | 6 (6) | 2 | z3 + maze | 0.388 | 0 | 0 | match |
| dcvs_nand2_x2_v2 | v2 | 9 | 21.77 |  |  | 6 (6) | 2 | z3 + maze | 0.387 | 0 | 0 | match |
| dcvs_xor2_x1 | v2 | 8 | 19.35 | 19.96 (xor2_1 + inv_1) | yes | 8 (8) | 3 | z3 + maze | 1.108 | 0 | 0 | match |
| dcvs_xor2_x1_v2 | v2 | 8 | 19.35 | 19.96 (xor2_1 + inv_1) | yes | 8 (8) | 3 | z3 + maze | 0.932 | 0 | 0 | match |
| dcvs_xor2_x2 | v2 | 13 | 31.45 |  |  | 8 (8) | 2 | z3 + maze | 1.579 | 0 | 0 | match |
| dcvs_xor2_x2_v2 | v2 | 13 | 31.45 |  |  | 8 (8) | 2 | z3 + maze | 1.493 | 0 | 0 | match |
| diff2cmos | v1 | 8 | 19.35 |  |  | 6 (6) | 2 | z3 + z3 router | 0.114 | 0 | 0 | match |
| dsl_load | v1 | 7 | 16.93 |  |  | 4 (4) | 2 | z3 + z3 router | 0.239 | 0 | 0 | match |
| dsl_nand2_x1 | v1 | 21 | 50.8 |  |  | 12 (12) | 2 | z3(resource limit: best found) + z3 router | 7.466 | 0 | 0 | match |
| dsl_xor2_x1 | v1 | 26 | 62.9 |  |  | 14 (14) | 2 | z3(resource limit: best found) + z3 router | 9.629 | 0 | 0 | match |
| vref_bias | v1 | 5 | 12.1 |  |  | 3 (3) | 2 | z3 + z3 router | 0.032 | 0 | 0 | match |
| vref_trim | v1 | 28 | 67.74 |  |  | 28 (28) | 2 | ortools (z3 budget hit) + z3 router | 3.61 | 0 | 0 | match |
