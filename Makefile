PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
CONFIG := signoff/pawpulselane.toml
CORNER ?= typical
DECK ?= tx_clock_spine_tb.sp

.PHONY: venv check test signoff model lane pulse delay offset logic tables channel parameters rtl-lint rtl-synth rtl-loopback \
	crossed scan trace budget wireload2x datasheet deck clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS AND SIGN-OFF
# pytest and signoff run side by side, because they share nothing and signoff sets CI's wall time
check: venv
	$(MAKE) --no-print-directory -j2 test signoff

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# BENCHES, ONE CORNER
model: venv
	signoff sim $(CONFIG) model --corner $(CORNER)

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

pulse: venv
	signoff sim $(CONFIG) pulse --corner $(CORNER)

delay: venv
	signoff sim $(CONFIG) delay --corner $(CORNER)

offset: venv
	signoff sim $(CONFIG) offset --corner $(CORNER)

# A BLOCK DECK OF BENCHES/, ONE CORNER
deck: venv
	$(PYTHON) benches/block_deck.py $(DECK) --corner $(CORNER)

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

# MODEL BUDGET, ALL THREE CORNERS UNLESS CORNER IS GIVEN
LOSS_DB ?= 6
PARAMETERS ?= model/parameters.toml
BUDGET_CORNERS := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),typical slow fast)

budget: venv
	$(PYTHON) -m model.report --loss-db $(LOSS_DB) --corner $(BUDGET_CORNERS) --parameters $(PARAMETERS) \
		$(if $(CODES),--codes $(CODES)) --plot doc/bathtub_$(LOSS_DB)db.png

# THE LOGIC ON THE MODEL AT ONE CORNER
# A margin scan of lane LANE at CORNER, and the training of lane TRACE_LANE at slow, each from reset
LANE ?= 3
TRACE_LANE ?= 0
MODEL_PARAMETERS ?= model/parameters.toml

scan: venv
	$(PYTHON) tb/margin_map.py --lane $(LANE) --corner $(CORNER) --parameters $(MODEL_PARAMETERS) \
		--png doc/margin_scan_lane$(LANE).png

trace: venv
	$(PYTHON) tb/training_trace.py --lane $(TRACE_LANE) --corner slow --parameters $(MODEL_PARAMETERS) \
		--png doc/training_trace_slow.png

# THE LOGIC AND ITS BUDGET ON THE FIVE MISMATCH DRAWS OF A PARAMETER FILE, NO FIT
# make draws CORNER=slow, with MODEL_PARAMETERS= for another file and JOBS=2 for two logic runs at once
.PHONY: draws
JOBS ?= 1

draws: venv
	$(PYTHON) benches/link.py draws --corner $(CORNER) --parameters $(MODEL_PARAMETERS) --jobs $(JOBS)

# NOT BUILT YET
wireload2x datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
