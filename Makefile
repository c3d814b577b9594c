# tsuqa: set-up, tables, tests, sign-off and plots

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/tsuqa.toml

.PHONY: setup tables unit signoff test lock agree logic plots crossings clean

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# gm/ID and delay tables from the kit
tables: setup
	python tools/gmid.py

unit: setup
	python -m pytest -q tests

# every check of the sign-off, then the open items
signoff: setup
	signoff run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

# the typical lock run on transistors and its plots
lock: setup
	signoff sim $(CONFIG) loop --corner tt
	python -m tsuqa.plots lock build/signoff/tsuqa.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# the phase-domain model against the last typical lock run
agree: setup
	python -m model.step build/signoff/tsuqa.sim.loop/spec/loop/tt

# ctrl logic: reset test and cocotb cases
logic: setup
	signoff sim $(CONFIG) logic --corner tt

plots: setup
	python -m tsuqa.plots tuning build/signoff/tsuqa.sim.osc/spec/osc/tt doc/plots/tuning_tt.png
	python -m tsuqa.plots lock build/signoff/tsuqa.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# block benches at the crossings of the corner ranges, three at a time, then the tables of
# doc/crossings.rst (outside CI)
CROSSINGS := slow_cold fast_hot slow_bcs fast_wcs
CROSSING_BENCHES := force powerup pfdcp qdiv osc div
CROSSING_OUT ?= build/crossings
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSING_OUT)/$(bench).$(corner).txt))

crossings: setup
	rm -rf $(CROSSING_OUT)
	mkdir -p $(CROSSING_OUT)
	git describe --always --dirty > $(CROSSING_OUT)/commit.txt
	$(MAKE) -j3 $(CROSSING_RUNS)
	python tools/crossings.py $(CROSSING_OUT) doc/crossings.rst

# A missed row makes signoff exit non-zero, so the status goes into the log and the
# other runs go on. CPU seconds include the ngspice children.
$(CROSSING_OUT)/%.txt:
	/usr/bin/time -f "cpu seconds %U user %S system" \
	  signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out $(CROSSING_OUT)/$(subst .,/,$*) > $@.part 2>&1; \
	  echo "exit status $$?" >> $@.part; mv $@.part $@

clean:
	rm -rf build
