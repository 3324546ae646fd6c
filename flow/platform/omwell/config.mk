# Omwell platform for OpenROAD-flow-scripts (out of tree: PLATFORM_DIR points here).
# The kit's technology LEF, RC set-up and routing adjustments are used where they lie
# in $(FLOW_HOME)/platforms/ihp-sg13g2; Omwell's own views come from the repository.
export PROCESS = ihp-sg13g2
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
OMWELL_HOME ?= $(abspath $(PLATFORM_DIR)/../../..)
# Built by the repository's `make` (never committed)
OMWELL_BUILD ?= $(OMWELL_HOME)/build

export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(OMWELL_HOME)/lef/omwell.lef

# Liberty: corner and bias chosen with OMWELL_CORNER (tt|ss) and OMWELL_BIAS (zero|fwd)
OMWELL_CORNER ?= tt
OMWELL_BIAS ?= zero
export LIB_FILES = $(OMWELL_HOME)/lib/omwell_$(OMWELL_CORNER)_$(OMWELL_BIAS).lib
export GDS_FILES = $(sort $(wildcard $(OMWELL_BUILD)/gds/omw_*.gds))

# Not for synthesis or sizing: frame, spacer and analog cells
export DONT_USE_CELLS += omw_tap omw_end omw_fill_1 omw_fill_2 omw_fill_4 omw_decap_4 \
                         omw_senselatch_1
export FILL_CELLS ?= omw_decap_4 omw_fill_4 omw_fill_2 omw_fill_1

export TIEHI_CELL_AND_PORT = omw_tiehi HI
export TIELO_CELL_AND_PORT = omw_tielo LO
export MIN_BUF_CELL_AND_PORTS = omw_buf_1 A X
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export ABC_DRIVER_CELL = omw_buf_4
export ABC_LOAD_IN_FF = 6.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

# Floorplan: the double-height site, bias tracks, taps every 15 um (LU.a/LU.b: 20 um)
export PLACE_SITE = OmwellSite
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export CORE_MARGIN ?= 4.8
export MACRO_PLACE_HALO ?= 10 10

export PLACE_DENSITY ?= 0.60

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules

# KLayout tech for the GDS merge: the kit's .lyt with an absolute layer-map path,
# written into the build folder by flow/Makefile
export KLAYOUT_TECH_FILE = $(OMWELL_BUILD)/flow/omwell.lyt
export KLAYOUT_DRC_FILE ?= $(KIT_PLATFORM)/drc/sg13g2_minimal.lydrc
export CDL_FILE = $(OMWELL_BUILD)/flow/omwell.cdl

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
