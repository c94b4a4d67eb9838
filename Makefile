PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export TMPDIR := /tmp

.PHONY: run test unit sample signoff-sample playback-test thermal-test pending bounds wires library signoff bench thermal clean

$(BIN)/kurowire: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

run: $(BIN)/kurowire
	$(BIN)/kurowire run

unit: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests

sample: $(BIN)/kurowire
	$(BIN)/kurowire run
	$(BIN)/kurowire wires
	$(BIN)/kurowire reduce

signoff-sample:
	signoff run signoff/sample_rc.toml
	signoff run signoff/sample_plain.toml

playback-test: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests/test_playback.py

thermal-test: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests/test_thermal.py

pending:
	@echo "=== signoff/pending, what is not met yet"
	@cat signoff/pending

test: unit sample signoff-sample pending

library: $(BIN)/kurowire
	$(BIN)/kurowire library

signoff:
	signoff run signoff/chains.toml
	signoff run signoff/chains_plain.toml

thermal: $(BIN)/kurowire
	$(BIN)/kurowire thermal

bench: $(BIN)/kurowire
	$(BIN)/kurowire extract
	$(BIN)/kurowire bench

bounds: $(BIN)/kurowire
	$(BIN)/kurowire bounds

wires: $(BIN)/kurowire
	$(BIN)/kurowire wires --report

clean:
	rm -rf build
