export DESIGN_NAME = omw_demo
export DESIGN_NICKNAME = omw_demo
export PLATFORM = omwell

export VERILOG_FILES = $(DESIGN_DIR)/omw_demo.v
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
# One thread: global placement with several threads stalls on these hosts
export NUM_CORES = 1
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/keep_on.tcl
export PRE_PDN_TCL = $(DESIGN_DIR)/keep_off.tcl
export POST_PDN_TCL = $(DESIGN_DIR)/keep_on.tcl
export TNS_END_PERCENT = 100

# Repeatable: the detailed router's random seed fixed (ORFS passes OR_SEED as -or_seed),
# and every iterative step bounded by a count, never by seconds (ORFS's defaults, named here)
export OR_SEED = 42
export DETAILED_ROUTE_END_ITERATION = 64
export MAX_REPAIR_ANTENNAS_ITER_GRT = 5
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -congestion_report_iter_step 5 -verbose
