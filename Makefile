# ------------------------------------------------------------------
# Makefile: build, test and sign off a Ulucap point
# ------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
POINT ?= neuron
SPEC ?= specs/$(POINT).toml
BUILD := build
TABLES := $(BUILD)/tables
JOBS ?= $(shell nproc)

.PHONY: neuron test tables size netlist layout build signoff check-guard check-centroid crossings pytest pending clean

neuron: $(BIN)/ulucap tables build

$(BIN)/ulucap: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

tables: $(BIN)/ulucap
	@date "+== tables starts at %T"
	$(BIN)/python -m ulucap tables --out $(TABLES) --jobs $(JOBS)

size: $(BIN)/ulucap
	$(BIN)/python -m ulucap size $(SPEC) --tables $(TABLES) --out $(BUILD)

build: $(BIN)/ulucap
	@date "+== build starts at %T"
	$(BIN)/python -m ulucap build $(SPEC) --tables $(TABLES) --out $(BUILD)
	$(BIN)/python -m ulucap predict $(SPEC) --tables $(TABLES) --out $(BUILD)

# Netlists of the built point written again from its design.json (the faults' build step)
netlist: $(BIN)/ulucap
	$(BIN)/python -m ulucap netlist $(SPEC) --out $(BUILD)

# Layout of the built point redrawn from its design.json (the faults' build step)
layout: $(BIN)/ulucap
	$(BIN)/python -m ulucap.layout $(BUILD)/$(POINT)

check-guard: $(BIN)/ulucap
	$(BIN)/python -m ulucap check-guard $(BUILD)/$(POINT)/layout/ota_fc.gds --cell ota_fc

check-centroid: $(BIN)/ulucap
	$(BIN)/python -m ulucap check-centroid $(BUILD)/$(POINT)/layout/cap_array.gds --cell cap_array

# Outside CI: ota_dc on the extracted OTA at the crossings of the corners
crossings: $(BIN)/ulucap
	$(BIN)/python -m ulucap.crossings signoff/lif_neuron.toml --point $(BUILD)/$(POINT) --doc doc/ota_fc.md --jobs $(JOBS)

# pytest takes the tables swept above, checked against their index, rather than sweeping its own
pytest: $(BIN)/ulucap
	@date "+== pytest starts at %T"
	ULUCAP_TABLES=$(abspath $(TABLES)) $(BIN)/pytest -q -n $(JOBS)

# the core-seconds of every ngspice run follow the neuron's sign-off
signoff: $(BIN)/ulucap
	@date "+== signoff starts at %T"
	signoff run -v signoff/lif_neuron.toml
	$(BIN)/python -m ulucap costs $(BUILD)/signoff/lif_neuron-$(POINT)
	signoff run signoff/sc_synapse.toml

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# CI
test: tables build check-centroid pytest signoff pending

clean:
	rm -rf $(BUILD)
