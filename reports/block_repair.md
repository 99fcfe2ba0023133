# repair_design on a routed block (issue 13, goal 4)

`make block-repair` (flow/repair_design.tcl) on the routed 8-bit adder (`make block NETLIST=tests/cases/block_add8_io.v`),
Liberty views/lib/imslice_typ.lib with dcvs_buf_x2 and dcvs_buf_x4 in it. Measured 2026-12-16 on this machine (OpenROAD 26Q2).

| step | result |
|---|---|
| buffer candidates | dcvs_buf_x2: 2 inputs (A, A_N), 2 outputs (Y, Y_N); dcvs_buf_x4: the same |
| repair_design -verbose | `[ERROR RSZ-0022] no buffers found`: nothing inserted |
| CTS (clock_tree_synthesis) | not run: it needs the same single-input buffer (-buf_list) |

Why: OpenROAD's resizer takes as a buffer only a cell with one input and one output whose function is
that input. The library's buffers are differential (a pair in, a pair out), so a differential net would need
a pair-aware buffering step that OpenROAD does not have; the flow therefore runs neither repair_design,
CTS nor timing-driven placement. A single-ended CMOS buffer on the slice site would let repair_design
work on the CMOS nets only (block inputs, diff2cmos outputs); the differential nets would still not be buffered.
