# global_connect skips dont_touch instances: lift it while the PDN ties the
# power and bias pins (keep_on.tcl sets it again after).
foreach inst [get_cells keep_*] {
  unset_dont_touch $inst
}
