# imslice block flow for plain openroad:  openroad -exit flow/block.tcl
# Every number comes from $::env(BLOCK_PARAMS), a Tcl file written by flow/block.py from tech/tech.py
# (site, pitches, rail width, Vref track) and the block's floorplan; no technology number lives here.
source $::env(BLOCK_PARAMS)

set t0 [clock milliseconds]
proc step {msg} {
  global t0
  puts [format "\[block %6.1f s\] %s" [expr {([clock milliseconds] - $t0) / 1000.0}] $msg]
}

step "read LEF/Liberty/Verilog"
read_lef $P(tech_lef)
read_lef $P(site_lef)
read_lef $P(cell_lef)
read_liberty $P(lib_typ)
read_verilog $P(verilog)
link_design $P(top)

step "floorplan on $P(site) (core $P(core_w) x $P(core_h) um, $P(rows) rows)"
initialize_floorplan -site $P(site) \
  -die_area  [list 0 0 $P(die_w) $P(die_h)] \
  -core_area [list $P(margin) $P(margin) [expr {$P(margin) + $P(core_w)}] [expr {$P(margin) + $P(core_h)}]]

# Tracks: every metal on the 0.48 column grid (x) and the 0.42 horizontal grid (y) of the slice template.
foreach layer $P(grid_layers) {
  make_tracks $layer -x_offset $P(col_offset) -x_pitch $P(col_pitch) -y_offset $P(trk_offset) -y_pitch $P(trk_pitch)
}
foreach layer $P(kit_track_layers) { make_tracks $layer }

step "end caps and taps (distance $P(tap_distance) um)"
place_endcaps -left_edge $P(endcap_left) -right_edge $P(endcap_right)
# One tap in every slice (row), evenly spread so that no point of a row is further than half the
# tap spacing from a tap (place_tapcells staggers taps and leaves every other row without one).
set block [ord::get_db_block]
set tapm [[ord::get_db] findMaster $P(tap)]
set col [ord::microns_to_dbu $P(col_pitch)]
set corex [ord::microns_to_dbu $P(margin)]
set corew [ord::microns_to_dbu $P(core_w)]
set ntap [expr {int(ceil(double($P(core_w)) / $P(tap_distance)))}]
set k 0
foreach row [$block getRows] {
  set y [lindex [$row getOrigin] 1]
  set orient [$row getOrient]
  for {set i 0} {$i < $ntap} {incr i} {
    set xc [expr {$corex + ($i + 0.5) * $corew / $ntap}]
    set x [expr {$corex + round(($xc - [$tapm getWidth] / 2.0 - $corex) / $col) * $col}]
    set inst [odb::dbInst_create $block $tapm "TAP_$k"]
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    incr k
  }
}
puts "placed $k taps ($ntap per row, the same columns in every row)"
if {$P(fault) eq "tap_shift"} {
  # Planted fault (tests only): one tap of the second row moved one column right.
  set inst [$block findInst "TAP_$ntap"]
  set loc [$inst getLocation]
  $inst setPlacementStatus PLACED
  $inst setLocation [expr {[lindex $loc 0] + $col}] [lindex $loc 1]
  $inst setPlacementStatus FIRM
  step "PLANTED FAULT: TAP_$ntap moved one column"
}

step "IO pins on $P(pin_ver_layer), top and bottom edges"
place_pins -hor_layers $P(pin_hor_layer) -ver_layers $P(pin_ver_layer) \
  -exclude left:* -exclude right:* -min_distance 2 -min_distance_in_tracks

step "power grid: Metal1 follow-pins VDD/VSS, core ring[expr {$P(has_vref) ? ", Vref stripe on Metal3 track $P(vref_track)" : " (no cell has a VREF pin: no Vref stripe)"}]"
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
if {$P(has_vref)} {
  add_global_connection -net VREF -pin_pattern {^VREF$} -power
  global_connect
  set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VREF
} else {
  global_connect
  set_voltage_domain -name CORE -power VDD -ground VSS
}
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers $P(ring_layers) -widths $P(ring_width) -spacings $P(ring_spacing) \
  -core_offsets $P(ring_offset) -nets $P(pg_nets)
add_pdn_stripe -grid core -layer Metal1 -width $P(rail_width) -followpins -extend_to_core_ring
if {$P(has_vref)} {
  add_pdn_stripe -grid core -layer $P(vref_layer) -width $P(vref_width) -pitch $P(row_h) \
    -offset $P(vref_offset) -nets {VREF} -extend_to_core_ring
  add_pdn_connect -grid core -layers [list $P(vref_layer) $P(ring_vlayer)]
}
add_pdn_connect -grid core -layers [list Metal1 $P(ring_vlayer)]
add_pdn_connect -grid core -layers $P(ring_layers)
pdngen
if {$P(fault) eq "vref_float"} {
  # Planted fault (tests only): remove the vias that join the Vref stripes to the ring.
  set n 0
  foreach sw [[$block findNet VREF] getSWires] {
    foreach w [$sw getWires] {
      if {![$w isVia]} continue
      set v [$w getTechVia]
      if {$v eq "NULL"} { set v [$w getBlockVia] }
      if {[[$v getBottomLayer] getName] eq $P(vref_layer)} { odb::dbSBox_destroy $w; incr n }
    }
  }
  step "PLANTED FAULT: $n vias between the Vref stripes and the ring removed"
}

step "placement (global, $P(threads) threads; no timing-driven mode: the library has no buffer)"
set_thread_count $P(threads)
set_routing_layers -signal $P(route_layers)
if {$P(place_tcl) ne ""} {
  # Placement given by the design (e.g. one bit per row, flow/slice_rows.tcl): source it, then pins.
  source $P(place_tcl)
  place_pins -hor_layers $P(pin_hor_layer) -ver_layers $P(pin_ver_layer) \
    -exclude left:* -exclude right:* -min_distance 2 -min_distance_in_tracks
} else {
global_placement -density $P(density) -skip_io
place_pins -hor_layers $P(pin_hor_layer) -ver_layers $P(pin_ver_layer) \
  -exclude left:* -exclude right:* -min_distance 2 -min_distance_in_tracks
global_placement -density $P(density)
}
detailed_placement
check_placement -verbose
filler_placement $P(fillers)
check_placement -verbose

step "power grid check (VDD, VSS, VREF)"
set pg_ok 1
foreach net $P(pg_nets) {
  if {[catch {check_power_grid -net $net -dont_require_terminals -error_file $P(out)/pg_$net.rpt} msg]} {
    puts "PGCHECK $net FAIL $msg"
    set pg_ok 0
  } else {
    puts "PGCHECK $net PASS"
  }
}

if {$P(stop) eq "pg"} { write_db $P(out)/pdn.odb; puts "PG_OK $pg_ok"; step "stopped after the power grid check"; exit }
step "global routing"
global_route -congestion_report_file $P(out)/congestion.rpt
step "detailed routing"
detailed_route -output_drc $P(out)/route_drc.rpt -output_maze $P(out)/maze.log -verbose 0 -droute_end_iter 64
step "routing done"
set f [open $P(out)/route_drc.rpt r]; set n [regexp -all -line {^\s*violation type} [read $f]]; close $f
puts "ROUTE_DRC $n"
check_antennas
foreach net $P(pg_nets) {
  if {[catch {check_power_grid -net $net -dont_require_terminals -error_file $P(out)/pg_routed_$net.rpt} msg]} { puts "PGCHECK_ROUTED $net FAIL $msg"; set pg_ok 0 } \
  else { puts "PGCHECK_ROUTED $net PASS" }
}

write_def $P(out)/$P(top).def
write_verilog $P(out)/$P(top).routed.v
write_db $P(out)/$P(top).odb

# Metrics: instances, utilisation, wire length per net (for the true/complement comparison).
set block [ord::get_db_block]
set f [open $P(out)/metrics.tcl.txt w]
set ninst 0; set nlogic 0; set area_logic 0.0
foreach inst [$block getInsts] {
  incr ninst
  set m [$inst getMaster]
  if {[$m getType] eq "CORE"} {
    incr nlogic
    set area_logic [expr {$area_logic + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
  }
  puts $f "inst [$inst getName] [$m getName] [$m getType]"
}
close $f
set signal {}
foreach net [$block getNets] { if {[$net getSigType] eq "SIGNAL"} { lappend signal [$net getName] } }
report_wire_length -net $signal -detailed_route -file $P(out)/wirelength.csv
puts "PG_OK $pg_ok"
step "done"
