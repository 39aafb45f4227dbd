PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin

# WORKERS
# WORKERS=N goes to urban-pi as --workers, to signoff run as -j, and through URBAN_PI_WORKERS to the benches
# that signoff starts.
ifneq ($(WORKERS),)
ifeq ($(shell echo '$(WORKERS)' | grep -x -E '[1-9][0-9]*'),)
$(error WORKERS=$(WORKERS) is not a whole number of at least 1)
endif
export URBAN_PI_WORKERS := $(WORKERS)
endif
WORKER_OPTION := $(if $(WORKERS),--workers $(WORKERS))
SIGNOFF_CORES := $(if $(WORKERS),-j $(WORKERS))

.PHONY: all test characterize signoff full clean

all: characterize signoff

$(BIN)/urban-pi: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e ".[test]"
	touch $@

test: $(BIN)/urban-pi
	$(BIN)/python -m pytest -q

characterize: $(BIN)/urban-pi
	$(BIN)/urban-pi characterize --sample benches/ci.toml $(WORKER_OPTION)

signoff: $(BIN)/urban-pi
	$(BIN)/urban-pi pending signoff/pending
	signoff run signoff/urban_pi.toml $(SIGNOFF_CORES)

# The whole library of every flavour, signed off outside CI before a release
full: $(BIN)/urban-pi
	$(BIN)/urban-pi characterize --sample benches/full.toml $(WORKER_OPTION)
	$(BIN)/urban-pi pending signoff/pending
	bash -c 'set -o pipefail; signoff run signoff/urban_pi_full.toml $(SIGNOFF_CORES) | tee build/signoff.log'

clean:
	rm -rf build
