# The routed block as CDL for the kit's LVS. -include_fillers: the decap cells carry
# devices, so the netlist must hold them as the layout does.
read_db $::env(RESULTS_DIR)/6_final.odb
write_cdl -include_fillers -masters $::env(CDL_FILE) $::env(OUT)
