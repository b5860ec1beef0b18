# Sampling-clock PLL: make targets. Every target runs from the project's root.
# Sign-off is the machine's `signoff` command; these targets only call it.

CONFIG   := signoff/pll.toml
SIM      := build/signoff/pll.sim
PYTHON   ?= python3

.PHONY: all test lock osc signoff ci clean plots

all: test

# The tests of the project's own code (measurements, scripts).
test:
	$(PYTHON) -m pytest -q tests

# The main job: the whole transistor loop at the typical corner, its lock, power
# and the lock-transient plot.
lock:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) scripts/plot_lock.py $(SIM).loop/spec/loop/tt/phase_error.csv doc/img/lock_tt.png "signoff sim signoff/pll.toml loop --corner tt"

# The oscillator bench at the typical corner, and the tuning-curve plot.
osc:
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) scripts/plot_tuning.py doc/img/tuning_tt.png "signoff sim signoff/pll.toml osc --corner tt" $(SIM).osc/spec/osc/tt_temp_-40/tuning.csv $(SIM).osc/spec/osc/tt_temp_125/tuning.csv

plots: lock osc

# The whole sign-off of every configuration in signoff/ (minutes: run it in the background).
signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

ci: test signoff

clean:
	rm -rf build
