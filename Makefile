PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
CONFIG := signoff/pawpulselane.toml
CORNER ?= typical

.PHONY: venv check test signoff lane pulse delay offset crossed logic tables channel parameters rtl-lint rtl-synth rtl-loopback \
	budget scan wireload2x datasheet clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF
check: test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

pulse: venv
	signoff sim $(CONFIG) pulse --corner $(CORNER)

delay: venv
	signoff sim $(CONFIG) delay --corner $(CORNER)

offset: venv
	signoff sim $(CONFIG) offset --corner $(CORNER)

# EVERY BLOCK'S SHORTEST BENCH AT THE CROSSED CORNERS, OUTSIDE CI
crossed: venv
	$(PYTHON) benches/crossed.py

# THE LOGIC ON THE MODEL, NO CORNER
logic: venv
	signoff sim $(CONFIG) logic

# GENERATED SOURCES
tables:
	python3 sizing/sweep.py

channel: venv
	$(PYTHON) channel/ladder.py

parameters: venv
	$(PYTHON) model/characterise.py

# LOGIC
RTL := $(wildcard rtl/*.sv)

rtl-lint:
	mkdir -p build
	iverilog -g2012 -o build/slice_logic.vvp -s slice_logic $(RTL)
	verilator --lint-only -Wall --top-module slice_logic $(RTL)

rtl-synth:
	mkdir -p build
	yosys -q -l build/slice_logic_synth.log -p "read_slang $(RTL); synth -top slice_logic; tee -o build/slice_logic_stat.txt stat"
	grep -E "cells|DFF" build/slice_logic_stat.txt

# slice_logic closed on an ideal loopback: bring-up, failures, retraining and the margin scan
rtl-loopback: venv
	$(PYTHON) tb/unit/run_loopback.py $(TESTS)

# NOT BUILT YET
budget scan wireload2x datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
