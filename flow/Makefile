# Control logic through the stock OpenROAD flow

HERE      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RUN       ?= $(HERE)/../build/flow
CORES     ?= 1
WORK      := $(abspath $(RUN))
RESULTS   := $(WORK)/results/sky130hd/pll_ctrl/base
LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
RCX_RULES := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# Port budgets come from the sign-off command's own sdc.tcl, found beside its install
export SIGNOFF_SDC_TCL := $(abspath $(dir $(realpath $(shell command -v signoff)))/../sdc.tcl)

.PHONY: all route timing clean

all: timing

# Synthesis, floorplan, placement, clock trees, routing, final report and GDS
# The stock `make lvs` fails as installed, so the flow stops at the GDS and runs no LVS.
route:
	mkdir -p $(WORK)
	$(MAKE) -C $(WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(HERE)/config.mk \
	  WORK_HOME=$(WORK) NUM_CORES=$(CORES) finish

# Time one corner a session: slow Liberty with maximum RC, fast with minimum RC
define time_corner
cd $(WORK) && CORNER=$(1) LIBERTY=$(LIBERTY)__$(2).lib RCX=$(RCX_RULES).$(3).calibre \
  RESULTS=$(RESULTS) SDC=$(HERE)/pll_ctrl.sdc \
  openroad -no_init -exit -threads $(CORES) $(HERE)/timing.tcl > $(WORK)/timing_$(1).log 2>&1
endef

timing: route
	$(call time_corner,slow,ss_100C_1v60,max)
	$(call time_corner,fast,ff_n40C_1v95,min)

clean:
	rm -rf $(WORK)
