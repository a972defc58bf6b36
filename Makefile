PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
CONFIG := signoff/pawpulselane.toml
CORNER ?= typical

.PHONY: venv check test signoff lane pulse offset tables channel budget scan wireload2x datasheet clean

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

offset: venv
	signoff sim $(CONFIG) offset --corner $(CORNER)

# GENERATED SOURCES
tables:
	python3 sizing/sweep.py

channel: venv
	$(PYTHON) channel/ladder.py

# NOT BUILT YET
budget scan wireload2x datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
