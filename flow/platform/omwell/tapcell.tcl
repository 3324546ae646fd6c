# Row frame, placed before the cells (all FIXED):
#  - omw_end at both ends of every row: closes each isolated p-well's NWell ring;
#  - omw_tap every 28.8 um in the same columns in every row (LU.a/LU.b ask at most
#    20 um from any Activ to a tap; each double-height row is a p-well of its own, so
#    no checkerboard), wide enough apart for the widest cell between two taps;
#  - after every tap but the first an omw_fill_4: the strap columns. Cells may carry
#    Metal2 across their rails and bias tracks, so the power via stacks land only on
#    these fills (pdn.tcl puts one TopMetal1 strap on each).
set tap_pitch_sites 60
set db [ord::get_db]
set block [ord::get_db_block]
set end_m [$db findMaster omw_end]
set tap_m [$db findMaster omw_tap]
set fill_m [$db findMaster omw_fill_4]
set site_w [[[lindex [$block getRows] 0] getSite] getWidth]

proc omw_place {block master name x y orient} {
  set inst [odb::dbInst_create $block $master $name]
  $inst setOrient $orient
  $inst setLocation $x $y
  # setLocation places the origin; move so the bbox starts at x
  set bb [$inst getBBox]
  $inst setLocation [expr 2 * $x - [$bb xMin]] [expr 2 * $y - [$bb yMin]]
  $inst setPlacementStatus FIRM ;# DEF FIXED
  return $inst
}

set r 0
foreach row [$block getRows] {
  set bb [$row getBBox]
  set x0 [$bb xMin]; set x1 [$bb xMax]; set y [$bb yMin]
  set flipped [expr {[$row getOrient] eq "MX"}]
  set end_w [$end_m getWidth]
  omw_place $block $end_m "OMW_END_L_$r" $x0 $y [expr {$flipped ? "MX" : "R0"}]
  omw_place $block $end_m "OMW_END_R_$r" [expr $x1 - $end_w] $y [expr {$flipped ? "R180" : "MY"}]
  set orient [expr {$flipped ? "MX" : "R0"}]
  set x [expr $x0 + $end_w]
  set k 0
  set last [expr $x1 - $end_w - [$tap_m getWidth]]
  while {$x <= $last} {
    omw_place $block $tap_m "OMW_TAP_${r}_$k" $x $y $orient
    if {$k >= 1 && $x + [$tap_m getWidth] + [$fill_m getWidth] <= $last} {
      omw_place $block $fill_m "OMW_STRAP_${r}_$k" [expr $x + [$tap_m getWidth]] $y $orient
    }
    incr k
    set next [expr $x + $tap_pitch_sites * $site_w]
    if {$next > $last && $x < $last} { set next $last }
    set x $next
  }
  incr r
}
