# flow: OpenROAD block flow (issue 6)

    make block        # = python flow/block.py --report reports/block.md   (needs `make cells`)
    python -m pytest -q tests/test_block.py   # whole flow once + planted faults, about 2.5 min on 2 cores
    # options: --netlist tests/cases/block_adder8.v (DCVS cells only), --cells DIR, --views DIR|build,
    #          BLOCK_CELLS=DIR BLOCK_VIEWS=DIR for the tests

Netlists: `tests/cases/block_mixed.v` (default; every cell: an 8-bit DCVS adder with a propagate
tree, plus en -> cmos2diff -> dsl_nand2 -> dsl_xor2 -> dsl_load -> diff2cmos -> flag and a
vref_bias) and `tests/cases/block_adder8.v` (the DCVS cells only). The flow fails when a logic
cell of the LEF is not used, when a pair is not wired true to true, or when any check fails.
Ring sizes (Metal4/5, 1.0 um wide) are flow choices, not template numbers.

| step | tool | where |
|---|---|---|
| views (LEF, site LEF, Liberty typ/slow) | views/build_views.py | build/block/views |
| floorplan on imslice_site, tracks on the column/track grid, end caps, one tap per row (spacing <= tap.max.spacing), IO pins on Metal2 | openroad (flow/block.tcl) | |
| PDN: Metal1 follow-pins VDD/VSS (rail.width), Vref Metal3 stripe on track vref.track of every row, Metal4/5 core ring for VDD/VSS/VREF | pdngen | |
| check_power_grid VDD/VSS/VREF (before and after routing) | psm | |
| global placement (2 threads), detailed placement, fillers, global + detailed routing | gpl, dpl, grt, drt | build/block/*.def, *.odb |
| parasitics | extract_parasitics with the kit's rcx patterns ($FLOW_HOME platform) | build/block/*.spef |
| timing at typ and slow (virtual clock, 10 ns) | sta | build/block/sta_*.log |
| DEF + cell GDS merge | $FLOW_HOME/util/def2stream.py | build/block/block_adder8.gds |
| labels from the DEF pins, flattened top for LVS | klayout.db | build/block/block_adder8_lvs.gds |
| DRC (--no_density), LVS vs the Verilog expanded with the cells' CDL | signoff/ (kit decks) | build/block/drc, lvs |

Every technology number comes from tech/tech.py; flow/block.py writes them into
build/block/params.tcl, which flow/block.tcl reads. Exit status 0 only when every check passes.
No buffer exists on the slice site, so repair_design, CTS and timing-driven placement are skipped.
`--fault vref_float|vref_off|cut_net|m2_short_gap` plants a fault (tests only): Vref stripe-to-ring vias
removed, Vref stripes one track off their pins, a routed Metal2 wire cut, a Metal2 gap below M2.b.
