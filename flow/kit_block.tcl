# A block of the kit's own standard cells (sg13g2_stdcell), placed and routed by plain openroad:
#   openroad -exit flow/kit_block.tcl     (parameters in $::env(KIT_BLOCK_PARAMS), written by flow/kit_block.py)
# The kit side of the equal-terms comparisons (reports/kit_adder_block.md, reports/scanreg_kit_extracted.md):
# the kit's tech LEF, cell LEF and typ Liberty, its CoreSite rows, ORFS's ihp-sg13g2 tracks, Metal1
# follow-pins joined by a Metal4/Metal5 ring, signal routing on Metal2-Metal5 as ORFS routes this kit.
source $::env(KIT_BLOCK_PARAMS)

set t0 [clock milliseconds]
proc step {msg} {
  global t0
  puts [format "\[kit-block %6.1f s\] %s" [expr {([clock milliseconds] - $t0) / 1000.0}] $msg]
}

step "read LEF/Liberty/Verilog"
read_lef $P(tech_lef)
read_lef $P(cell_lef)
read_liberty $P(lib)
read_verilog $P(verilog)
link_design $P(top)

step "floorplan on CoreSite, utilisation $P(util), margin $P(margin) um"
initialize_floorplan -site CoreSite -utilization $P(util) -aspect_ratio $P(aspect) -core_space $P(margin)
source $P(tracks_tcl)

step "power: Metal1 follow-pins, Metal4/Metal5 ring"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths 1.0 -spacings 0.6 -core_offsets 0.84 -nets {VDD VSS}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

step "placement"
set_thread_count 2
set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
global_placement -density $P(density)
detailed_placement
check_placement -verbose
filler_placement {sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose

step "routing"
global_route
detailed_route -output_drc $P(out)/route_drc.rpt -verbose 0 -droute_end_iter 64
set f [open $P(out)/route_drc.rpt r]; set n [regexp -all -line {^\s*violation type} [read $f]]; close $f
puts "ROUTE_DRC $n"
foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net -dont_require_terminals} msg]} { puts "PGCHECK $net FAIL $msg" } \
  else { puts "PGCHECK $net PASS" }
}
write_def $P(out)/$P(top).def
write_verilog $P(out)/$P(top).routed.v
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if {[$m getType] eq "CORE"} {
    set area [expr {$area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
  }
}
set core [[ord::get_db_block] getCoreArea]
puts [format "CELL_AREA %.3f" $area]
puts [format "CORE %.3f %.3f" [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]]
step "done"
