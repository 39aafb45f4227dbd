PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin

.PHONY: all test characterize signoff clean

all: characterize signoff

$(BIN)/urban-pi: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

test: $(BIN)/urban-pi
	$(BIN)/python -m pytest -q

characterize: $(BIN)/urban-pi
	$(BIN)/urban-pi characterize --sample benches/ci.toml

signoff: $(BIN)/urban-pi
	$(BIN)/urban-pi pending signoff/pending
	signoff run signoff/urban_pi.toml

clean:
	rm -rf build
