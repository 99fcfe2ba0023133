# flow: OpenROAD block flow (issues 6, 13)

    make block                                   # every cell (tests/cases/block_mixed.v, vectors block_mixed.vec) -> reports/block.md
    make block NETLIST=tests/cases/block_add8_io.v [TOP=block_add8_io]   # any netlist -> reports/block_add8_io.md
    python flow/block.py --netlist X.v [--top T] [--out DIR] [--rows N] [--util 0.5] [--vectors X.vec]
                         [--sim-corners typ slow] [--views DIR|build] [--skip-signoff] [--report R.md]
    make dsl-sta                                 # after the DSL block: STA per vector beside its simulation -> reports/dsl_sta.md
    make block-repair                            # after the adder block: repair_design probe -> see reports/block_repair.md
    python -m pytest -q tests/test_blocks.py     # adder + DSL datapath + planted faults (8.7 min measured on a loaded machine, 2 jobs)
    python -m pytest -q tests/test_block.py      # every-cell block + power-grid/Vref faults

Block timing comes from one spec, `tech/timing.tech` (every value with its reason): clock period (per block
where a block needs its own), clock port, propagation and uncertainty (setup, hold), input/output delays,
input transition, output load, derates, limits, and per corner its Liberty files, their operating conditions
and its RC set. A name the spec does not define (a misspelt corner, a period for a block that is not in
tests/cases) or a line without a reason ends the run with one error naming file and line. `python
flow/block_sta.py --out build/block/<top>` re-times a routed block from it; a run of flow/block.py ends with
the STA section (setup WNS/TNS, hold WNS/TNS, limit violations, the Liberty and parasitics read, per corner)
headed by the spec it read.

flow/spec_check.py checks the set-up: it reads the spec with its own reader (no code of flow/block_sta.py,
which writes the SDC) and compares it with everything OpenSTA holds after the set-up: its whole write_sdc,
every command and flag (clock, waveform, uncertainty, propagation, I/O delays per port, clock edge, rise/fall
and min/max, loads, transitions, derates per kind, path, edge and side, limits), the Liberty files read and
their operating conditions, the SPEF read (its R and C totals over the raw extraction) and the design's
ports. A command or flag the spec does not name (a false path, a multicycle, a latency, a per-cell derate)
fails, named with its line of the write_sdc. tests/test_block_timing.py edits the written SDC or STA
script of a routed block (each value, each foreign command) and plants flow bugs as patches under
tests/patches/ (values() damaged, a false path, a negative uncertainty, a data-only derate): the check
names each.

Any structural Verilog netlist of library cells (one module, named port connections) goes through;
the report names the netlist given. Exit 0 only when every check passes. One verdict per check,
printed at the end and written to `result.json` ("checks") and the report:

| check | how | fails when |
|---|---|---|
| power grid VDD / VSS (/ VREF) | check_power_grid before and after routing | a rail, stripe or pin is not joined; VREF is checked only when a cell of the netlist has a VREF pin, else `n/a` (no Vref stripe or ring is built) |
| routing DRC | detailed_route's report | any violation |
| antenna | check_antennas with ANTENNAGATEAREA/ANTENNADIFFAREA from the LEF (views/antenna.py) | a violation, or a LEF without antenna data |
| taps aligned | the routed DEF: tap x positions of every row | any row with a tap in another column (LU.a/LU.b/pSD.l follow) |
| Liberty corners (spec) | each Liberty file the timing spec names against the spec's operating conditions (name, process, voltage, temperature in its header) | a swapped or mislabelled corner |
| STA <corner> setup / hold | OpenSTA set up from the timing spec only (tech/timing.tech, flow/block_sta.py): its SDC, the corner's Liberty files and RC set; DSL cells timed by their arcs at vref_bias's Vref (views/dsl_arcs.py) | setup (max) or hold (min) WNS below the spec's required slack (0), or **no timed path** ("No paths found": e.g. a Liberty without arcs), naming the worst path |
| STA <corner> pulse width | report_check_types -min_pulse_width on every clock pin: the clock's high and low time at the pin (its propagated edges) against the Liberty's min_pulse_width_high / _low | any phase shorter, naming pin and phase |
| STA <corner> pulse width limits | every clock pin (OpenSTA's is_clock pins) has a Liberty minimum for its high and its low phase | a phase without one (it cannot be checked), naming pin and phase |
| STA <corner> limits | report_check_types: max slew, capacitance, fanout (the spec's design limits and the Liberty's own pin limits) | any violator, naming the worst pin |
| STA <corner> table range | flow/sta_ranges.py: report_dcalc of every timing arc of every instance, late and early; each table variable (input slew, load, constrained and related pin transition) against its table's index range | any lookup outside its table's range (OpenSTA extrapolates it), named in the report one row per pin pair, arc, variable and side |
| STA <corner> constraints | warnings, check_setup (unclocked register pins, unconstrained endpoints, loops) | any |
| STA <corner> applied = spec | flow/spec_check.py: what OpenSTA holds (its whole write_sdc, the Liberty files and SPEF it read, the SPEF's R and C over the raw extraction, its ports) against the spec read by the check's own reader | any value not the spec's, named with its spec line; any command or flag the spec does not name, named with its write_sdc line; a record the check cannot read |
| merged DRC (kit) | run_drc.py --no_density on the merged GDS | any violation |
| LVS kit / LVS netgen (hierarchical) | the merged GDS keeps the cells as subcells; reference = the Verilog netlist with each cell's CDL as a .SUBCKT with two bulk pins (NW, SUB) that the block ties to VDD/VSS as the taps do | any mismatch; a symmetric XOR tree cannot be paired the wrong way: instance pins are compared pin by pin |
| post-layout sim typ / slow | flow/block_sim.py: Magic C extraction of the flattened merged GDS, ngspice with the vectors of `<netlist>.vec` (tests/cases), every output bit beyond 80 % / below 20 % of VDD | any bit wrong or between the rails |
| Verilog reference | iverilog on the same netlist with views/lib/imslice.v models, same vectors | a wrong vector (then the vector file or a model is wrong) |

Floorplan: rows (unless `--rows`) make the core three times as wide as tall at `--util` (block_mixed routed in 4 min on 6 rows and not in 12 min on 10); then columns are added
until the stretch between an end cap and the first tap holds the widest cell of the netlist (else
detailed placement fails with DPL-0036). Taps: one every `tap.max.spacing` at the same columns in
every row (flow/block.tcl; OpenROAD's place_tapcells staggers them, and the merged layout then
fails LU.a, LU.b and pSD.l).

| step | tool | where |
|---|---|---|
| views (LEF, site LEF, Liberty typ/slow/fast) | views/build_views.py (`--views build`) or the committed views/lib | build/block/<top>/views |
| flip-flops (laid out: dff_r, dff_s, dff_rs, edff, sdff) | views/lib/imslice_ff.lef and imslice_ff_<corner>.lib beside the library's, GDS/CDL from build/fflib (`--ff-cells`); a CLK port becomes the STA clock; a cell wider than a row's end segment (18.0 um) is floorplanned between two taps | tests/cases/block_ff2.v: `make block-ff`, reports/block_ff2.md |
| floorplan, tracks on the column/track grid, end caps, aligned taps, IO pins on Metal2 | openroad (flow/block.tcl) | |
| PDN: Metal1 follow-pins VDD/VSS, Vref Metal3 stripe on track vref.track (only with a VREF pin), Metal4/5 ring | pdngen | |
| global/detailed placement, fillers, global/detailed routing, check_antennas | gpl, dpl, grt, drt, ant | build/block/<top>/*.def, *.odb |
| parasitics per RC set, STA per corner | extract_parasitics (the kit's one RC set) then adjust_rc per RC set of the spec (<top>_rc_typ/max/min.spef), sta | sta_<corner>.sdc/.tcl/.log, applied_<corner>.sdc |
| DEF + cell GDS merge, labels | $FLOW_HOME/util/def2stream.py, klayout.db | <top>_lvs.gds (hierarchical) |
| DRC, LVS kit + netgen | signoff/ (kit decks), flow/block_checks.py | drc/, lvs/, lvs_netgen/ |
| post-layout simulation + Verilog reference | flow/block_sim.py (Magic, ngspice, iverilog) | sim/ |

`--fault` plants a fault (tests only): `vref_float` (stripe-to-ring vias removed), `vref_off` (stripes
one track off), `cut_net` (a routed Metal2 wire cut), `m2_short_gap` (a Metal2 gap below M2.b),
`tap_shift` (one tap of the second row moved one column).
Every technology number comes from tech/tech.py via build/block/<top>/params.tcl. No single-input
buffer exists on the slice site (dcvs_buf_x2/x4 are differential), so repair_design, CTS and
timing-driven placement are not run: `make block-repair` runs repair_design on the routed adder with
dcvs_buf_x2/x4 in the Liberty and it stops with RSZ-0022 "no buffers found" (reports/block_repair.md).

## Blocks of the kit's own cells (the kit side of a comparison)

`flow/kit_block.py` + `flow/kit_block.tcl`: a netlist of sg13g2_stdcell cells placed and routed by plain
openroad on the kit's CoreSite rows (kit tech LEF, cell LEF, typ Liberty read where they lie; ORFS's
ihp-sg13g2 make_tracks.tcl; Metal1 follow-pins, a Metal4/Metal5 ring; signals on Metal2-Metal5), merged with
the kit's GDS by def2stream.py, labelled and flattened as our blocks (`block.label`), kit DRC and kit LVS
against the kit's own CDL, and Magic-extracted (C) as our blocks are. Capacitor-only nodes of the extraction
(the lone GatPoly piece of each sg13g2_fill_1/2 filler: 47 and 98 per block) get 1 Tohm to VSS so that ngspice's matrix is not singular. Used by
`make kit-register` (4 x sg13g2_sdfbbp_1, reports/scanreg_kit_extracted.md) and `make kit-adder` (the kit-cell
8-bit adder, reports/kit_adder_block.md); `tests/test_kitside.py` rebuilds both without sign-off (about 25 s each).
