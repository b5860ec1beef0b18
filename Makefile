# Sampling-clock PLL make targets

CONFIG    := signoff/pll.toml
SIM       := build/signoff/pll.sim
PYTHON    ?= python3
LOGIC_RTL := rtl/pll_pkg.sv rtl/pll_reset_sync.sv rtl/pll_fbcount.sv rtl/pll_watchdog.sv \
             rtl/pll_regs.sv rtl/pll_trim.sv rtl/pll_seq.sv rtl/pll_ctrl.sv

.PHONY: all test lint logic model lock osc pump noise plots signoff ci clean \
        selfstart crossings layout bringup tables icpscale bands

all: test

# Project code tests
test:
	$(PYTHON) -m pytest -q tests

# Logic lint and synthesis check
lint:
	verilator --lint-only -Wall $(LOGIC_RTL) --top-module pll_ctrl
	yosys -q -p "read_slang $(LOGIC_RTL) --top pll_ctrl; synth -top pll_ctrl; stat"

# Logic bench and reset test
logic:
	signoff sim $(CONFIG) logic

# Model bench at the typical corner
model:
	signoff sim $(CONFIG) model --corner tt

# C bring-up code on the loop model in Verilator (build/sw)
bringup:
	$(MAKE) -C sw run

# Whole transistor loop with the logic at the typical corner
lock:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(SIM).loop/spec/loop/tt/phase_error.csv doc/img/lock_tt.png "signoff sim signoff/pll.toml loop --corner tt"

# Oscillator bench and tuning curves
osc:
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) scripts/plot_tuning.py doc/img/tuning_tt.png "signoff sim signoff/pll.toml osc --corner tt" "extracted ring core" $(SIM).osc/spec/osc/tt_temp_-40/tuning.csv $(SIM).osc/spec/osc/tt_temp_125/tuning.csv

# Phase noise by source at the typical corner
noise: model
	$(PYTHON) scripts/plot_phase_noise.py $(SIM).model/spec/model/tt/phase_noise.csv doc/img/phase_noise_tt.png "signoff sim signoff/pll.toml model --corner tt"

plots: lock osc noise

# Pump bench, whole search on transistors, two mismatch samples at one corner (about 27 minutes of
# a core each); CI runs the short form, bench pump of signoff/pll.toml
CORNER ?= tt
pump:
	signoff sim sweeps/pll.toml pump_search --corner $(CORNER) --samples 2 -j 2

# Divider self-start from forced states (design run, tt)
# This mode prints self_start_errors, not the row's figure, so sign-off reports the row unmeasured;
# the target judges the mode's own figure instead.
selfstart:
	-DIV_SELF_START=1 signoff sim $(CONFIG) div --corner tt --out build/selfstart
	grep -q "self_start_errors = 0" build/selfstart/spec/div/tt/command.log

# Crossings: each block's shortest bench at the corners the ranges allow
crossings:
	for corner in ss_cold ff_hot_low ss_rc_low ff_rc_high; do \
	  for bench in core vmid trim pfdarb div; do \
	    signoff sim -j 1 crossings/pll.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner; \
	  done; \
	done

# ICPSCALE table: the production test's band sums at every corner and at the crossings that mix
# device and passive corners, written to benches/icpscale.txt
icpscale:
	signoff sim $(CONFIG) pstep --corner tt,ss,ff --out build/icpscale
	signoff sim crossings/pll.toml pstep --corner ss_rc_low,ff_rc_high,ss_cold --out build/icpscale_crossings
	$(PYTHON) scripts/icpscale_table.py $(CONFIG) build/icpscale crossings/pll.toml build/icpscale_crossings

# Band table: every band of the ring ramped at each point of the model benches, written to
# benches/band_table.txt. A missed row does not stop it: the table takes only the ramps, and the
# generator refuses a point whose run left no band files.
bands:
	rm -rf build/bands
	-BAND_TABLE=measure signoff sim $(CONFIG) model --corner tt,ss,ff --out build/bands/model
	-BAND_TABLE=measure signoff sim $(CONFIG) model_temp --corner tt,ss,ff --at temp=-40,125 --out build/bands/model_temp
	$(PYTHON) scripts/band_table.py --run "make bands (BAND_TABLE=measure signoff sim of the model and model_temp benches) on commit $$(git describe --always --dirty)" build/bands/model build/bands/model_temp

# Ring core layout
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/ring.py

# Whole sign-off of every configuration in signoff/
signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

ci: test signoff

# Datasheet and README tables and run record from the last make signoff
RUN ?= signoff run in make signoff
COMMIT ?=
tables:
	$(PYTHON) scripts/results_table.py build/signoff "$(RUN)" "$(COMMIT)"
	$(PYTHON) scripts/datasheet.py build/signoff "$(RUN)"

# Run record against the tree
.PHONY: tables-check
tables-check:
	$(PYTHON) scripts/results_table.py --check

clean:
	rm -rf build

# Power-up with a 10 us supply ramp to the first count of the band search (DR-10), transistors
# with the logic in co-simulation, at ss (125 C, 1.71 V) and ff (-40 C, 1.89 V) on a core each
.PHONY: powerup
powerup:
	signoff sim sweeps/pll.toml powerup --corner ss,ff -j 2 --out build/powerup
