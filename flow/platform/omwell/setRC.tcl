# The kit platform's RC set-up, used where it lies
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
