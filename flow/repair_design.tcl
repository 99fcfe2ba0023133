# repair_design / CTS probe on a routed block (flow/README.md): can OpenROAD buffer with this library?
# openroad -exit flow/repair_design.tcl with ODB and LIB in the environment (make block-repair).
read_db $::env(ODB)
read_liberty $::env(LIB)
puts "buffer candidates (OpenROAD: a cell with one input and one output whose function is that input):"
foreach c {dcvs_buf_x2 dcvs_buf_x4} {
  set cell [get_lib_cells */$c]
  puts "  $c: [llength [get_lib_pins -of_objects $cell -filter direction==input]] inputs, [llength [get_lib_pins -of_objects $cell -filter direction==output]] outputs"
}
estimate_parasitics -placement
if {[catch {repair_design -verbose} err]} {
  puts "REPAIR_DESIGN_ERROR $err"
} else {
  puts "REPAIR_DESIGN_OK"
}
report_design_area
exit
