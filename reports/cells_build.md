# Library build time and determinism

Written by `make cells-time` (layout/build_time.py): `taskset -c 0,1 make cells JOBS=2` twice from clean cell outputs (build/cells, build/fflib; the generator compiled beforehand), on a machine shared with other jobs (load 7.76 at the end). Target (issue 9): under 120 s, the same GDS bytes both times.

| build | seconds | GDS files | identical to build 1 |
|---|---|---|---|
| 1 | 36.0 | 67 | |
| 2 | 35.7 | 67 | yes |
