# Library build time and determinism

Written by `make cells-time` (layout/build_time.py): `taskset -c 0,1 make cells JOBS=2` twice from clean cell outputs (build/cells, build/fflib; the generator compiled beforehand), on a machine shared with other jobs (load 4.45 at the end). Target (issue 9): under 120 s, the same GDS bytes both times.

| build | seconds | GDS files | identical to build 1 |
|---|---|---|---|
| 1 | 64.3 | 69 | |
| 2 | 62.3 | 69 | yes |
