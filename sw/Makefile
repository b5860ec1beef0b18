# C bring-up on the loop model

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/sw
MODEL   := $(addprefix $(ROOT)/model/,pll_model_pkg.sv pll_reference.sv pll_bias.sv pll_vmid.sv pll_pump.sv \
             pll_pfd.sv pll_arbiter.sv pll_divider.sv pll_filter.sv pll_vco.sv pll_model.sv)
LOGIC   := $(addprefix $(ROOT)/rtl/,pll_pkg.sv pll_reset_sync.sv pll_fbcount.sv pll_watchdog.sv pll_regs.sv \
             pll_trim.sv pll_seq.sv pll_ctrl.sv)
TOP     := $(CURDIR)/sim/bringup_top.sv
HARNESS := $(CURDIR)/sim/bringup_sim.cpp
OBJECTS := $(BUILD)/pll_driver.o $(BUILD)/pll_bringup.o
PARAMS  := $(ROOT)/tests/cases/model_tt.params
BANDS   := $(ROOT)/tests/cases/model_tt.bands

CC      := gcc
CFLAGS  := -std=c99 -O2 -Wall -Wextra -pedantic

# Build every step at plain -O2 and never with -march=native, which gcc 12.2 miscompiles.
# Verilator builds on two jobs at most.
VFLAGS  := --cc --exe --build --timing --timescale 1ns/1ps -Wno-lint -Wno-style -Wno-ZERODLY \
           --top-module bringup_top -Mdir $(BUILD)/obj -j 2 -o $(BUILD)/bringup_sim \
           -CFLAGS "-O2 -I$(CURDIR)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

.PHONY: all driver run clean

all: $(BUILD)/bringup_sim

driver: $(OBJECTS)

$(BUILD):
	mkdir -p $@

$(BUILD)/%.o: %.c pll_driver.h pll_bringup.h | $(BUILD)
	$(CC) $(CFLAGS) -c $< -o $@

# Remove the old program first, because Verilator's own make does not relink it when only the
# driver's objects have changed.
$(BUILD)/bringup_sim: $(OBJECTS) $(TOP) $(HARNESS) $(MODEL) $(LOGIC) Makefile
	rm -f $@
	verilator $(VFLAGS) $(MODEL) $(LOGIC) $(TOP) $(HARNESS) $(OBJECTS)

run: $(BUILD)/bringup_sim
	$(BUILD)/bringup_sim --params $(PARAMS) --bands $(BANDS) --folder $(BUILD)

clean:
	rm -rf $(BUILD)
