# The Omwell block through OpenROAD-flow-scripts with the out-of-tree platform in
# platform/omwell. Results land in ../build/flow (never committed).
#   make -C flow            synthesis .. GDS merge of designs/omw_demo
#   make -C flow OMWELL_CORNER=ss OMWELL_BIAS=fwd   the same against another Liberty
OMWELL_HOME := $(abspath ..)
BUILD       := $(OMWELL_HOME)/build/flow
FLOW_HOME   ?= /opt/orfs/flow
DESIGN      ?= omw_demo
RESULTS     := $(BUILD)/work/results/omwell/$(DESIGN)/base
ORFS = $(MAKE) -C $(FLOW_HOME) --no-print-directory \
	DESIGN_CONFIG=$(OMWELL_HOME)/flow/designs/$(DESIGN)/config.mk \
	DESIGN_DIR=$(OMWELL_HOME)/flow/designs/$(DESIGN) \
	PLATFORM_DIR=$(OMWELL_HOME)/flow/platform/omwell \
	OMWELL_HOME=$(OMWELL_HOME) WORK_HOME=$(BUILD)/work

.PHONY: all prep clean-block
all: prep
	$(ORFS) finish
	$(ORFS) gds
	klayout -zz -rd gds=$(RESULTS)/6_final.gds -r gds_nostamp.py && mv $(RESULTS)/6_final.gds.nostamp $(RESULTS)/6_final.gds
	RESULTS_DIR=$(RESULTS) CDL_FILE=$(BUILD)/omwell.cdl OUT=$(BUILD)/$(DESIGN).cdl \
	  openroad -no_init -exit lvs_netlist.tcl > $(BUILD)/lvs_netlist.log

# Run-time copies outside the repository: the kit's KLayout tech with an absolute
# layer map, and the cells' LVS netlists gathered for write_cdl.
prep: $(BUILD)/omwell.lyt $(BUILD)/omwell.cdl
$(BUILD)/omwell.lyt: $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt
	mkdir -p $(BUILD)
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map</map-file>|' $< > $@
$(BUILD)/omwell.cdl: $(wildcard $(OMWELL_HOME)/build/cdl/*.cdl)
	mkdir -p $(BUILD)
	cat $^ > $@

clean-block:
	rm -rf $(BUILD)/work
