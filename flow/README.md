# flow: OpenROAD block flow (issue 6)

    make block        # = python flow/block.py --report reports/block.md   (needs `make cells`)
    python -m pytest -q tests/test_block.py   # whole flow once + planted faults, about 2.5 min on 2 cores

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
`--fault vref_float|vref_off|cut_net|m2_short_gap` plants a fault (tests only).
