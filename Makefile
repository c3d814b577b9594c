# tsuqa: set-up, tables, tests, sign-off and plots

PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/tsuqa.toml

.PHONY: setup tables unit signoff test lock agree logic plots clean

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

clean:
	rm -rf build
