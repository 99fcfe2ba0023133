# Cell descriptions

One file per cell, `cells/NAME.cell`: `key value...` lines, `#` starts a comment. `make cells` builds
every file here (`layout/build_cells.py` calls `build/bin/imslice_cell FILE --out build/cells`).

| key | cells | meaning |
|---|---|---|
| `name` | all | cell name (GDS top cell, CDL subckt) |
| `style` | all | `dcvs` (static DCVS logic), `tap`, `fill`, `endcap_left`, `endcap_right` |
| `function` | dcvs | Boolean expression over the inputs (synthesis/expr.cpp grammar: `! & \| ^ ( )`) |
| `inputs` | dcvs | input names; each input X is the differential pin pair `X` / `X_N` |
| `outputs` | dcvs | two names: true output (= function) and complement, e.g. `Y Y_N` |
| `drive` | dcvs | 1 or 2 (informative; the sizes below make x2 real: wider devices) |
| `wn`, `wp` | dcvs | W in um of every nMOS tree device / of both latch pMOS (L is always Gat.a = 0.13) |
| `method` | dcvs | tree synthesis: `kmap` (default), `tabular`, `disjoint` |
| `budget_s` | dcvs | z3 placement budget (s, default 20); past it `make cells` runs the OR-Tools CP-SAT placer (placement/ortools_place.py, never wider than greedy, re-checked in C++), else keeps greedy |
| `route_budget_s` | dcvs | z3 router budget (s, default 30); an unroutable z3 placement falls back to the greedy one |
| `columns` | tap/fill/endcap | width in 0.48 um columns |

A malformed file stops the build with one line `FILE:LINE: CELL: what is wrong` and exit 1.

Limits: `wn`, `wp` >= 0.30 (one contact). Larger W leaves fewer routing tracks between the rows
(x1 with wn 0.50/wp 0.30 has tracks 3..9, x2 with wn 1.00/wp 0.58 has tracks 4..9); if the router
finds no solution within 4 extra columns the cell fails with a message naming the track range.

## What a dcvs cell is

Synthesised nMOS tree pair (synthesis/, foot = VSS), Y's tree conducts when f = 0 and Y_N's when
f = 1, under a cross-coupled sg13_lv_pmos latch (MP0: Y gated by Y_N; MP1: Y_N gated by Y).

## Outputs in build/cells (other stages read these)

| file | content |
|---|---|
| `NAME.cdl` | schematic from the netlist stage, kit card format (`MN0 d g s VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1`); pins: inputs (X, X_N)..., Y, Y_N, VDD, VSS |
| `NAME.gds` | the cell: prBoundary 189/4 (width x 5.04), VDD/VSS Metal1 rails with 8/2 pin and 8/25 labels, signal pins as Metal2 stubs on column centres (10/0, 10/2, label 10/25); true/complement pins on adjacent columns |
| `NAME.png` | picture (klayout.lay) |
| `NAME.place.json` | greedy and z3 columns and wiring, solver used, times, tracks, width |
| `NAME_tt.gds/.cdl` | the cell flattened between two taps (what DRC and LVS check: cells carry no well ties) |
| `array.gds` | every cell in two rows (row 1 mirrored about x, sharing VDD), end caps, a tap after every cell |
| `array_flat.gds/.cdl` | the same, flat, pin labels renamed `r<row>_<cell>_<pin>`, for LVS |
| `summary.json`, `signoff.json` | per-cell results (`layout/signoff_cells.py` writes the second) |
