# Benchmark: all 65,536 four-input functions, synthesised and verified

Host: 8 cores, x86_64; one thread. Wall time of the whole sweep: 23.281593850 s.
Per-method time (s) is the last column (kmap and tabular include the disjoint comparison they make).

| functions | method | verified by the switch-network check | mean devices | max devices | mean levels | max levels | fewer devices than disjoint | more levels than disjoint | disjoint kept | time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| all 65536 4-input | disjoint | 65534 of 65534 | 19.616 | 44 | 3.547 | 4 | - | - | - | 3.02 |
| all 65536 4-input | kmap | 65534 of 65534 | 13.361 | 18 | 3.678 | 4 | 64518 | 8616 | 0 | 9.62 |
| all 65536 4-input | tabular | 65534 of 65534 | 13.361 | 18 | 3.678 | 4 | 64518 | 8616 | 0 | 10.27 |

| functions | tabular more devices than kmap | tabular fewer than kmap |
|---|---|---|
| all 65536 4-input | 0 | 0 |
all verified, shared <= disjoint everywhere
