# tsuqa: set-up, tables, tests, sign-off and plots

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/tsuqa.toml

.PHONY: setup tables unit gds signoff test lock agree logic flow plots crossings divfrac clean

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

# qdiv's layout from the kit's PCells, and its extraction with each transistor's fingers
# merged into one device, which the configurations simulate
PDK_ROOT ?= /opt/pdk
gds: build/gds/qdiv.gds build/extracted/qdiv.fingers.spice

build/gds/qdiv.gds: layout/qdiv.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/qdiv.py

build/extracted/qdiv.fingers.spice: build/gds/qdiv.gds ip/qdiv.sp tools/fingers.py | setup
	signoff extract layout/extract.toml qdiv
	python tools/fingers.py build/extracted/qdiv.spice $@

# every configuration's sign-off, then the open items. The drawn qdiv's runs beside the
# main one, whose log is printed as it goes.
SIDE_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

signoff: setup gds
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  echo; echo "$$config:"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

# The whole transistor loop at typical for 32 reference cycles, which CI leaves to the
# settling and ten-cycle runs, and its plot. signoff sim exits 1 when any row of the
# bench misses, so its status is not this job's: the job fails only when the run left
# nothing to plot or lock_tt is not met.
lock: setup gds
	@mkdir -p build/logs
	-TSUQA_LOOP_WHOLE=1 signoff sim $(CONFIG) loop --corner tt 2>&1 | tee build/logs/lock.log
	python -m tsuqa.plots lock build/signoff/tsuqa.sim.loop/spec/loop/tt doc/plots/lock_tt.png
	@grep -q "^row lock_tt, met" build/logs/lock.log || { echo "lock_tt is not met"; exit 1; }

# the phase-domain model against the last typical lock run
agree: setup
	python -m model.step build/signoff/tsuqa.sim.loop/spec/loop/tt

# ctrl logic: reset test and cocotb cases
logic: setup gds
	signoff sim $(CONFIG) logic --corner tt

# ctrl through the stock OpenROAD flow: route violations, slack at slow and fast, area, power
flow: setup
	python flow/run.py

plots: setup gds
	python -m tsuqa.plots layout build/gds/qdiv.gds doc/plots/qdiv_layout.png
	python -m tsuqa.plots tuning build/signoff/tsuqa.sim.osc/spec/osc/tt doc/plots/tuning_tt.png
	python -m tsuqa.plots lock build/signoff/tsuqa.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# block benches at the crossings of the corner ranges, three at a time, and widedet's
# mismatch samples at slow, then the tables of doc/crossings.rst (outside CI)
CROSSINGS := slow_cold fast_hot slow_bcs fast_wcs
CROSSING_BENCHES := force powerup pfdcp qdiv osc div widedet
CROSSING_OUT ?= build/crossings
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(CROSSING_OUT)/$(bench).$(corner).txt)) \
  $(CROSSING_OUT)/widedet.slow_samples.txt

crossings: setup gds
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

# widedet's rows carry no samples key, and --samples still runs that many samples
# beside the nominal run at the given corner, three at a time (each takes about 700 CPU
# seconds at slow)
$(CROSSING_OUT)/widedet.slow_samples.txt:
	/usr/bin/time -f "cpu seconds %U user %S system" \
	  signoff sim $(CONFIG) widedet --corner slow --samples 20 -j 3 \
	  --out $(CROSSING_OUT)/widedet/slow_samples > $@.part 2>&1; \
	  echo "exit status $$?" >> $@.part; mv $@.part $@

# The divfrac bench (benches/divfrac.toml) at tt, slow and fast, the two words of each
# side by side, outside CI: 57 to 85 CPU minutes a corner (make divfrac on e4e7e65). Each
# corner's rows and figures go to build/divfrac/CORNER.txt, whose last line is the run's
# exit status.
DIVFRAC_OUT ?= build/divfrac

divfrac: setup gds
	rm -rf $(DIVFRAC_OUT)
	mkdir -p $(DIVFRAC_OUT)
	git describe --always --dirty > $(DIVFRAC_OUT)/commit.txt
	$(MAKE) -j3 $(foreach corner,tt slow fast,$(DIVFRAC_OUT)/$(corner).txt)

$(DIVFRAC_OUT)/%.txt:
	/usr/bin/time -f "cpu seconds %U user %S system" \
	  signoff sim benches/divfrac.toml divfrac --corner $* -j 2 --out $(DIVFRAC_OUT)/$* \
	  > $@.part 2>&1; echo "exit status $$?" >> $@.part; mv $@.part $@

clean:
	rm -rf build
