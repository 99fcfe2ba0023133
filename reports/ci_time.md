# CI time on 2 cores: before and after the kit DRC batches (issue 14)

Both runs: `CI=true PYTEST_ADDOPTS=--junitxml=... taskset -c 0,1 bash .ci/run` on a clean clone of branch
`cispeed` (before: eb9d1a6, after: b030d7e), 2 cores of the shared 8-core machine. Table by
`python -m signoff.ci_time --run before=... --run after=...`.

| run | .ci/run (min) | pytest (min) | result | machine load (8 cores) |
|---|---|---|---|---|
| before (eb9d1a6) | 70.8 | 66.8 | 373 passed, 0 skipped | 13-18 |
| after (b030d7e) | 31.0 | 24.2 | 379 passed, 0 skipped | 10-17 |

The machine was busier during the first run: files this work did not touch ran about 1.7x slower
there (test_blocks 7.5 -> 6.1, test_reference_lvs 4.9 -> 2.8, test_clocked 7.2 -> 4.1 min). Scaled by
that, the files changed here went down 2-3x on their own: test_layout 32.9 -> 8.0, test_engine2
12.3 -> 2.3, test_fflayout 14.6 -> 4.2, test_extraction 11.8 -> 3.6 min. In the after run the two
workers finished together (sum 48.2 worker-minutes, pytest 24.2 min); the 6.8 min before pytest are
the venvs, the C++ build, `make all`'s cells, flip-flops and views, and ctest (1.0 min).

What took the time back (no check dropped, every planted fault kept):
- **Kit DRC in batches** (`signoff/drc_batch.py`): one `run_drc.py` run costs about 40 s of fixed
  time (two decks), whatever the cell; the targets of `layout/signoff_cells.py` (24 in build/cells,
  10 flip-flop targets, 8 engine-v2 targets), the offset arrays and scan register, and the kit cells
  and arrays of tests/test_signoff.py now go through one run each, the cells 50 um apart (> 2 x
  20 um, the longest reach of the deck: LU.a/LU.b) and each marker handed back to the cell it lies
  in. The cross-hierarchy M1.b cut in tests/test_signoff.py is the batch's planted fault (only the
  cut array fails, on M1.b, beside a clean copy).
- **Built once:** test_fflayout and test_dsl read build/fflib and build/cells that `make all` just
  built; test_layout compares its fresh build with make's instead of building a third time.
- **Extracted once:** test_extraction's functional check and every-cell device check read one C-mode
  extraction per cell and engine (klayout-pex of dcvs_nand2_x1 ran twice).
- **Order:** tests/conftest.py hands out the longest files first, by these sums.

## Per file (sum of the test times of the worker that ran it)

| file | before (min) | tests | after (min) | tests |
|---|---|---|---|---|
| test_layout.py | 32.9 | 39 | 8.0 | 39 |
| test_fflayout.py | 14.6 | 20 | 4.2 | 20 |
| test_engine2.py | 12.3 | 13 | 2.3 | 13 |
| test_block.py | 12.1 | 10 | 5.5 | 10 |
| test_extraction.py | 11.8 | 21 | 3.6 | 21 |
| test_signoff.py | 11.8 | 31 | 5.3 | 31 |
| test_blocks.py | 7.5 | 10 | 6.1 | 10 |
| test_clocked.py | 7.2 | 17 | 4.1 | 17 |
| test_reference_lvs.py | 4.9 | 38 | 2.8 | 38 |
| test_flipflops.py | 4.4 | 19 | 2.5 | 19 |
| test_dsl.py | 1.9 | 14 | 0.8 | 14 |
| test_dsl_family.py | 1.5 | 14 | 0.6 | 14 |
| test_views_lib.py | 1.4 | 21 | 1.1 | 21 |
| test_char.py | 1.3 | 15 | 0.6 | 15 |
| test_postlayout.py | 1.0 | 18 | 0.6 | 18 |
| test_view_sources.py | 0.3 | 4 | 0.1 | 4 |
| test_views.py | 0.1 | 18 | 0.0 | 18 |
| test_targets.py | 0.0 | 12 | 0.0 | 12 |
| test_ci.py | 0.0 | 5 | 0.0 | 5 |
| test_synth_cli.py | 0.0 | 25 | 0.0 | 25 |
| test_tech_kit.py | 0.0 | 5 | 0.0 | 5 |
| test_tech.py | 0.0 | 4 | 0.0 | 4 |
| test_drc_batch.py | 0.0 | 0 | 0.0 | 2 |
| test_one_reader.py | 0.0 | 0 | 0.0 | 4 |
| **sum (worker-minutes)** | **127.0** | 373 | **48.2** | 379 |
