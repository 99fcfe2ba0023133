# views: LEF, Verilog, Liberty from the one cell description

| file | from | written by |
|---|---|---|
| `lib/imslice_site.lef` | `tech/slice_template.tech` (site.name, column.pitch, slice.height) | `lef.site_lef` |
| `lib/imslice.lef` | `build/cells/<cell>.gds` (prBoundary, pin shapes, other metal as OBS) + `cells/<cell>.cell` (directions, class) | `lef.py` |
| `lib/imslice.v` | `cells/*.cell` (function, pins) + typ delays from `chardata/typ` | `verilog.py` |
| `lib/imslice_<corner>.lib` | `chardata/<corner>/*.json` + `cells/*.cell` (functions) | `liberty.py` |
| `chardata/<corner>/<cell>.json` | ngspice on the Magic C-only extraction of `build/cells/<cell>.gds` (`extraction/pex.py`, Magic C; `--source schematic` for the CDL, `--netlist` for any other) | `characterise.py` |

Commands:
- `python views/untimed_char.py [--only CELL..] [--corners typ slow fast]` -> pins and leakage of the untimed cells in `views/chardata`.
- `python views/characterise.py [--only CELL..] [--corners typ slow fast] [--netlist CELL=file]` -> `views/chardata`
  (process pool, progress lines; 3-6 min for the six DCVS cells x two corners on 2 cores). An edge that has
  not settled to within 10 % of its rail is re-run with a 3x, then 9x longer window; then it is an error.
- `python views/build_views.py --cells build/cells --out views/lib --physical-data` -> every view (and the
  geometry-only data files of the cells that are not characterised).
- Tests: `tests/test_views.py` (toy cells in tests/cases/views_tiny, planted faults) and
  `tests/test_views_lib.py` (committed views; `VIEWS_BUILT_CELLS=dir` points at another build).
- `python -m views.check_lef --lef views/lib/imslice.lef --gds-dir build/cells` -> every LEF pin on its GDS shape.
- `python views/check_resim.py --lib views/lib/imslice_typ.lib --corner typ [--netlist CELL=extracted.spice]`
  -> one arc per cell re-simulated (fresh extraction by default), within 10 % of its table.
- `views.liberty.compare_liberty(lib, chardata, rel_tol)` -> list of differences (tolerance is the caller's).

Conventions:
- LEF: a pin is the `<layer>.pin` shapes under its label (signal pins Metal2, VDD/VSS Metal1 rails with
  `SHAPE ABUTMENT`, VREF Metal3 `USE POWER`); where a label has no `.pin` shape, the merged drawn polygon under
  it. All other Metal1-3 is OBS. Classes: tap `CORE WELLTAP`, fill `CORE SPACER`, end caps `ENDCAP PRE/POST`.
- Liberty: units 1ns / 1pF / 1V / 1nW / 1pJ; `pg_pin` VDD/VSS; tap/fill/end caps `is_physical_only`,
  `dont_use` with area only. Corners typ (mos_tt 27 C 1.2 V), slow (mos_ss 125 C 1.08 V), fast (mos_ff
  -40 C 1.32 V, as the kit's fast_1p32V_m40C). NLDM arcs: the DCVS cells, dcvs_buf, and the full-swing
  interface cells cmos2dcvs and diff2cmos (views/characterise.py; single-ended pins handled). The others
  (DSL gates, dsl_load, cmos2diff, vref_bias; DSL gets a datasheet instead) have no arcs: area, pg_pins
  (VREF as `pg_type : internal_power`), directions, function, and the input capacitance and leakage
  measured by views/untimed_char.py (VREF 0.80 V, DSL high 0.40 V; vref_bias: its standing current).
- LEF antenna data: ANTENNAGATEAREA (W x L of the gates on the pin) and ANTENNADIFFAREA (W x Act.c of
  the diffusion on the pin, the least the rules allow) from the cell's CDL (views/antenna.py).
- Interface cells take their function from the style: cmos2diff Y = A (single-ended A), Y_N = !A;
  diff2cmos Y = A (pair A/A_N); dsl_load Y = A, Y_N = !A (pair A/A_N). vref_bias has no logic.
- Differential inputs: the Verilog model computes Y = f(true inputs), Y_N = !f, and drives both outputs X when
  any X/X_N pair is not complementary. Liberty has arcs from both X and X_N (same tables: one event; opposite
  timing_sense).
- Characterisation bench: ideal complementary ramps on X/X_N (20-80 % slew = index_1), the same load on Y and
  Y_N (index_2), other inputs at the first sensitising vector; internal energy = supply energy of the edge less
  static leakage less c V^2 for the rising output, half to each output's arc.
