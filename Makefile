# Ulucap: the front door. `make neuron` builds the default point; `make test` is what CI runs.
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
POINT ?= neuron
SPEC ?= specs/$(POINT).toml
BUILD := build
TABLES := $(BUILD)/tables
JOBS ?= $(shell nproc)

.PHONY: neuron test tables size layout build signoff check-guard pytest pending clean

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

# Redraws the layout of the built point from its design.json (the faults' build step).
layout: $(BIN)/ulucap
	$(BIN)/python -m ulucap.layout $(BUILD)/$(POINT)

check-guard: $(BIN)/ulucap
	$(BIN)/python -m ulucap check-guard $(BUILD)/$(POINT)/layout/ota_fc.gds --cell ota_fc

pytest: $(BIN)/ulucap
	@date "+== pytest starts at %T"
	$(BIN)/pytest -q

signoff:
	@date "+== signoff starts at %T"
	signoff run -v signoff/lif_neuron.toml
	signoff run signoff/sc_synapse.toml

pending:
	@echo "signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# What CI runs: tables, the default point, the tests, the sign-off, the open list.
test: tables build pytest signoff pending

clean:
	rm -rf $(BUILD)
