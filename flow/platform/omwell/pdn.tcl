# Omwell power grid. Every double-height row carries VSS on both outer edges, VDD in
# the middle and a VPW and a VNW track of their own (y 1.26 and 6.30 in an R0 row,
# swapped in an MX row), so `-followpins` (alternating VDD/VSS) cannot serve them:
# each net is a plain Metal1 stripe set on the rows' pitch, strapped on TopMetal1.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VNW} -pin_pattern {^VNW$} -power
add_global_connection -net {VPW} -pin_pattern {^VPW$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VNW VPW}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

set row 7.56
set rail 0.30
# Rails and middle supply: one stripe per row edge / row middle
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch $row -offset 0 -nets {VSS}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch $row -offset 3.78 -nets {VDD}
# Bias tracks: R0 rows (even) and MX rows (odd) place them mirror-wise
foreach {net y_r0} {VPW 1.26 VNW 6.30} {
  add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch [expr 2 * $row] \
    -offset $y_r0 -nets [list $net]
  add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail -pitch [expr 2 * $row] \
    -offset [expr 2 * $row - $y_r0] -nets [list $net]
}
# TopMetal1 straps, one per net, 12 um apart (closer stripes of different nets were
# dropped by pdngen in the trial runs)
set strap_pitch 48.0
set strap_offset 6.0
foreach net {VSS VDD VPW VNW} {
  add_pdn_stripe -grid {grid} -layer {TopMetal1} -width 1.80 -pitch $strap_pitch \
    -offset $strap_offset -nets [list $net]
  set strap_offset [expr $strap_offset + 12.0]
}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
