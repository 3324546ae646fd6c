# The hand-placed keep_* instances exist to use every row cell: no sizing, no
# removal, and no buffering of their nets (the resizer cannot split a net whose
# load is dont_touch).
foreach inst [get_cells keep_*] {
  set_dont_touch $inst
  foreach pin [get_pins -of_objects $inst] {
    set net [get_nets -of_objects $pin]
    if { $net != "" } { set_dont_touch $net }
  }
}
