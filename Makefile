PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
export TMPDIR := /tmp

.PHONY: run test unit cells sample signoff-sample playback-test thermal-test inversion-test pending bounds wires library signoff bench thermal report inversion boost spread rings htree clean

$(BIN)/kurowire: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

run: $(BIN)/kurowire
	$(BIN)/kurowire run

unit: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests

# CI sweeps one chain at 0.1 V steps; make inversion sweeps every chain at 25 mV
sample: $(BIN)/kurowire
	$(BIN)/kurowire run
	$(BIN)/kurowire map
	$(BIN)/kurowire energy --corners tt_025C_0v40
	$(BIN)/kurowire htree --ci
	$(BIN)/kurowire inversion --chains c_buf8_m4_10mm --step 0.1

signoff-sample:
	signoff run signoff/sample_rc.toml
	signoff run signoff/sample_plain.toml
	signoff run signoff/sample_boost.toml

playback-test: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests/test_playback.py

inversion-test: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests/test_inversion.py

thermal-test: $(BIN)/kurowire
	$(BIN)/python -m pytest -q tests/test_thermal.py

report: $(BIN)/kurowire
	$(BIN)/kurowire report

pending:
	@echo "=== signoff/pending, what is not met yet"
	@cat signoff/pending

test: unit sample signoff-sample report pending

library: $(BIN)/kurowire
	$(BIN)/kurowire library
	$(BIN)/kurowire map

signoff: $(BIN)/kurowire
	signoff run signoff/chains.toml
	signoff run signoff/chains_plain.toml
	signoff run signoff/boost.toml
	$(BIN)/kurowire report --release

thermal: $(BIN)/kurowire
	$(BIN)/kurowire thermal

boost: $(BIN)/kurowire
	$(BIN)/kurowire boost

spread: $(BIN)/kurowire
	$(BIN)/kurowire spread --plot

inversion: $(BIN)/kurowire
	$(BIN)/kurowire inversion

# after make library; the full study of the three trees, 200 samples each
htree: $(BIN)/kurowire
	$(BIN)/kurowire htree

# after make library, whose libraries the rings are timed with
rings: $(BIN)/kurowire
	$(BIN)/kurowire wires --rings all
	$(BIN)/kurowire reduce
	$(BIN)/kurowire rings --report

bench: $(BIN)/kurowire
	$(BIN)/kurowire extract
	$(BIN)/kurowire bench

bounds: $(BIN)/kurowire
	$(BIN)/kurowire bounds

cells: $(BIN)/kurowire
	$(BIN)/kurowire cells

wires: $(BIN)/kurowire
	$(BIN)/kurowire wires --report

clean:
	rm -rf build
