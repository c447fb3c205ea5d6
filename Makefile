PYTHON ?= python3
# python with the klayout module, for the layout script
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= typ
TEMP ?=
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tables sim test layout model datasheet twotone

setup: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

tables: setup
	$(PYTHON) tools/tables.py

sim: setup
	$(PYTHON) tools/sim.py --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) -j $(JOBS)

test: setup layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

layout: build/layout/lna_core.gds

build/layout/lna_core.gds: layout/lna_core.py
	$(PYTHON_EXE) layout/lna_core.py

twotone: setup layout
	$(PYTHON) tools/twotone.py --corner $(CORNER) -j $(JOBS)

model: setup layout
	signoff sim signoff/bolsplit.toml model --corner $(CORNER) --samples 0 --out build/model/$(CORNER) -j 1
	$(PYTHON) -m bolsplit.model build/model/$(CORNER)/spec/model/$(CORNER)/parameters.json --terms

datasheet: setup layout
	$(PYTHON) tools/datasheet.py
