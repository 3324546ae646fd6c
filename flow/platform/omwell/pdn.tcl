# Omwell power grid. Every double-height row carries VSS on both outer edges, VDD in
# the middle and a VPW and a VNW track of their own (y 1.26 and 6.30 in an R0 row,
# swapped in an MX row), so `-followpins` (alternating VDD/VSS) cannot serve them:
# each net is a plain Metal1 stripe set on the rows' pitch, run to the block edge (a
# net with a single strap would otherwise keep no stripe). One TopMetal1 strap per
# strap column (the omw_fill_4 columns that tapcell.tcl placed), nets in turn, so
# every via stack stands on a fill cell and never on a cell's own Metal2.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
add_global_connection -net {VPW} -pin_pattern {^VPW$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VNW VPW}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

set row 7.56
set rail 0.30
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch $row -offset 0 -nets {VSS} \
  -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch $row -offset 3.78 -nets {VDD} \
  -extend_to_boundary
foreach {net y_r0} {VPW 1.26 VNW 6.30} {
  add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch [expr 2 * $row] \
    -offset $y_r0 -nets [list $net] -extend_to_boundary
  add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch [expr 2 * $row] \
    -offset [expr 2 * $row - $y_r0] -nets [list $net] -extend_to_boundary
}

# Strap columns: the fills of the first row, left to right
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core_x0 [[$block getCoreArea] xMin]
set columns {}
foreach inst [$block getInsts] {
  if {[string match "OMW_STRAP_0_*" [$inst getName]]} {
    lappend columns [[$inst getBBox] xMin]
  }
}
set columns [lsort -integer $columns]
set strap_w 1.64
set nets {VDD VSS VPW VNW}
if {[llength $columns] < [llength $nets]} {
  utl::error PDN 9001 "omwell: [llength $columns] strap columns for [llength $nets] nets; widen the core"
}
set i 0
foreach x $columns {
  set net [lindex $nets [expr $i % [llength $nets]]]
  # a single strap's offset is its centre line: the middle of the fill
  set offset [expr (double($x - $core_x0) / $dbu) + 0.96]
  add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_w -pitch 10000 \
    -offset $offset -nets [list $net] -number_of_straps 1
  incr i
}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
