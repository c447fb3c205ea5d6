# every python step runs in a virtual environment of the project, signoff's scripts too,
# because a distribution's own python3 refuses pip installs
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CORNER ?= typ
TEMP ?=
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := lna_core ptat_bias ef_buffer

.PHONY: setup tables sim test layout model datasheet twotone compression

setup: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) tools/tables.py

sim: setup layout
	$(PYTHON) tools/sim.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) -j $(JOBS)

test: setup layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

layout: setup $(BLOCKS:%=build/layout/%.gds) build/layout/bolsplit.gds

build/layout/%.gds: layout/%.py layout/kit.py circuit/%.spice
	$(PYTHON) layout/$*.py

build/layout/bolsplit.gds: $(wildcard layout/*.py) $(wildcard circuit/*.spice)
	$(PYTHON) layout/bolsplit.py

twotone: setup layout
	$(PYTHON) tools/twotone.py --corner $(CORNER) -j $(JOBS)

compression: setup layout
	$(PYTHON) tools/compression.py --corner $(CORNER) -j $(JOBS)

model: setup layout
	signoff sim signoff/bolsplit.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER) -j 1
	$(PYTHON) -m bolsplit.model build/model/$(CORNER)/spec/model/$(CORNER)/parameters.json --terms

datasheet: setup layout
	$(PYTHON) tools/datasheet.py
