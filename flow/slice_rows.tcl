# Placement of a slice column: the instances of bit i in row i, left to right, in the order given,
# each row's orientation kept, skipping the taps and end caps already placed. Sourced by
# flow/block.tcl (flow/block.py --place-tcl) with $::slice_rows = {{row inst inst ...} ...}, set by
# the file that sources this one. detailed_placement after it only checks (the placement is legal).
set block [ord::get_db_block]
set rows [$block getRows]
foreach spec $::slice_rows {
  set r [lindex $spec 0]
  set row [lindex $rows $r]
  set y [lindex [$row getOrigin] 1]
  set orient [$row getOrient]
  # occupied x ranges in this row (taps, end caps)
  set busy {}
  foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] eq "NONE"} continue
    set bb [$inst getBBox]
    if {[$bb yMin] == $y} { lappend busy [list [$bb xMin] [$bb xMax]] }
  }
  set busy [lsort -integer -index 0 $busy]
  set x [lindex [lindex $busy 0] 1]
  foreach name [lrange $spec 1 end] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "slice_rows: no instance $name" }
    set w [[$inst getMaster] getWidth]
    foreach b $busy {
      if {$x < [lindex $b 1] && $x + $w > [lindex $b 0]} { set x [lindex $b 1] }
    }
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus PLACED
    set x [expr {$x + $w}]
  }
}
puts "slice_rows: [llength $::slice_rows] rows placed"
