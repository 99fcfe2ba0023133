# Cell descriptions

One file per cell, `cells/NAME.cell`: `key value...` lines, `#` starts a comment. `make cells` builds
every file here (`layout/build_cells.py` calls `build/bin/imslice_cell FILE --out build/cells`).

| key | cells | meaning |
|---|---|---|
| `name` | all | cell name (GDS top cell, CDL subckt) |
| `style` | all | `dcvs` (static DCVS logic), `dsl` (DSL logic), `dsl_load` (DSL end load), `cmos2diff`, `diff2cmos`, `vref_bias`, `tap`, `fill`, `endcap_left`, `endcap_right` |
| `function` | dcvs, dsl | Boolean expression over the inputs (synthesis/expr.cpp grammar: `! & \| ^ ( )`) |
| `inputs` | dcvs, dsl, dsl_load, cmos2diff, diff2cmos | input names; each input X is the differential pin pair `X` / `X_N` (cmos2diff: the single CMOS pin `X`; dsl_load/cmos2diff/diff2cmos take one input) |
| `outputs` | dcvs, dsl, dsl_load, cmos2diff, diff2cmos | two names: true output (= function) and complement, e.g. `Y Y_N`; diff2cmos: one name (single-ended) |
| `drive` | dcvs | 1 or 2 (informative; the sizes below make x2 real: wider devices) |
| `wn`, `wp` | all with devices | W in um of every nMOS (tree, DSL cascode, diode) / of every pMOS (latch, DSL load, diode) (L is always Gat.a = 0.13) |
| `method` | dcvs | tree synthesis: `kmap` (default), `tabular`, `disjoint` |
| `budget_s` | all with devices | z3 placement budget (s, default 20); dcvs: past it `make cells` runs the OR-Tools CP-SAT placer (placement/ortools_place.py, never wider than greedy, re-checked in C++), else keeps greedy. Other styles: the z3 placement also bounds the nets crossing any column by the free tracks, and stops on z3's deterministic resource limit `rlimit` = budget_s x 1e6 (same result on a loaded machine; the best placement found is kept, placer `z3(resource limit: best found)`; the timeout 3 x budget_s stays as a guard) |
| `route_budget_s` | dcvs | z3 router budget (s, default 30); an unroutable z3 placement falls back to the greedy one |
| `columns` | tap/fill/endcap | width in 0.48 um columns |

A key the style does not use is an error too. A malformed file stops the build with one line `FILE:LINE: CELL: what is wrong` and exit 1.

Limits: `wn`, `wp` >= 0.30 (one contact). Larger W leaves fewer routing tracks between the rows
(x1 with wn 0.50/wp 0.30 has tracks 3..9, x2 with wn 1.00/wp 0.58 has tracks 4..9); if the router
finds no solution within 4 extra columns the cell fails with a message naming the track range.

## What a dcvs cell is

Synthesised nMOS tree pair (synthesis/, foot = VSS), Y's tree conducts when f = 0 and Y_N's when
f = 1, under a cross-coupled sg13_lv_pmos latch (MP0: Y gated by Y_N; MP1: Y_N gated by Y).

## The other styles (mission step 3)

Every pin list ends `VDD VSS`; cells that use Vref have the pin `VREF` **on Metal3**: a 0.20 um strap
on the template's Vref track (track 6, y = 2.52) across the whole cell (Metal3.pin 30/2, label 30/25),
dropped by Via2/Via1 onto a short Metal1 wire on track 6 at each VREF gate. Rails never carry Vref.

| style | devices | pins (CDL order) |
|---|---|---|
| `dsl` | per input X a cross-coupled nMOS-pMOS load (thesis appendix D, m1..m4): MP VDD->g_X gated by X_N, MP VDD->g_X_N gated by X, cascode MC g_X->X and g_X_N->X_N gated by VREF; the synthesised trees (same synthesiser as dcvs), gated by the full-swing g_X / g_X_N, with open drains Y / Y_N and foot VSS | X, X_N ..., Y, Y_N, VREF, VDD, VSS |
| `dsl_load` | the load of one input pair alone: the DSL end load (termination) after the last gate; Y / Y_N are its full-swing nodes (Y follows A) | A, A_N, Y, Y_N, VREF, VDD, VSS |
| `cmos2diff` | thesis fig 4.5: an inverter makes !A, two open-drain nMOS pull Y low when A = 0 and Y_N low when A = 1; drives a DSL gate's open-source inputs | A, Y, Y_N, VDD, VSS |
| `diff2cmos` | DCVS buffer (nMOS gated by A_N / A under a cross-coupled pMOS latch) and an output inverter: Y = A at full swing | A, A_N, Y, VDD, VSS |
| `vref_bias` | diode-connected pMOS VDD->VREF over two diode-connected nMOS VREF->n_mid->VSS | VREF (output), VDD, VSS |

DSL signal convention: a DSL node is high (about Vref - Vthn) for 1 and pulled low for 0; a DSL
output pair needs a load: the next DSL gate's inputs or a `dsl_load`. DC behaviour and the stated
windows are tested in tests/test_dsl.py (netlists/dc_bench.py); see reports/layout.md.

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

## Clocked (precharged) DCVS cells: `cells/clocked/`, style `clocked`

Kept in their own folder so that `make cells`, the library views and the mixed OpenROAD block stay
as they are; `make clocked-cells` builds them (with tap, fill and end caps) into build/clocked/cells,
`make clocked-signoff` signs them off. Netlist: netlists/clocked.cpp. Report: reports/clocked.md.

| key | meaning |
|---|---|
| `function`, `inputs`, `outputs`, `wn`, `wp`, `method`, `budget_s` | as for `dcvs`; every nMOS (trees, foot, inverter nMOS) is `wn`, every pMOS (precharge, keepers, inverter pMOS) `wp` |
| `foot` | `clocked`: an nMOS foot gated by CLK under both trees (inputs may be high in precharge); `none`: no foot (every input comes from a clocked cell, low in precharge) |
| `foot_fingers` | parallel foot devices (strength without a second W) |
| `inv_fingers` | parallel pMOS in each output inverter |
| `inv_n_stack` | nMOS in series in each output inverter (weakens it; it only resets the output in precharge) |

Pins: `X`, `X_N` per input, `CLK`, `Y`, `Y_N`, `VDD`, `VSS`. Devices: the synthesised trees on the
dynamic nodes `dp` (falls when f = 1) and `dn` (falls when f = 0); precharge pMOS MPC0/MPC1 gated by
CLK; cross-coupled keepers MPK0 (on dp, gated by dn) and MPK1; output inverters Y = !dp, Y_N = !dn.
