PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNERS ?= typ_1p20V_25C
CELLS ?= sg13g2_inv_1
CORNER_ARGS := $(foreach corner,$(CORNERS),--corner $(corner))
CELL_ARGS := $(foreach cell,$(CELLS),--cell $(cell))
WORKERS ?=
WORKER_ARGS := $(if $(WORKERS),--workers $(WORKERS))

.PHONY: all lib fits check fullgrid test signoff pending sample bench clean

all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

lib: $(VENV)/.installed
	$(PY) -m niscale lib $(CORNER_ARGS) $(CELL_ARGS)

fits: $(VENV)/.installed
	$(PY) -m niscale fits

check: $(VENV)/.installed
	$(PY) -m niscale.checks.pending signoff/pending
	for corner in $(CORNERS); do \
	  $(PY) -m niscale.checks.unseen --corner $$corner || exit 1; \
	  $(PY) -m niscale.checks.paths --corner $$corner --lib build/lib/$$corner/niscale_sg13g2_$$corner.lib || exit 1; \
	  $(PY) -m niscale.checks.mapping --lib build/lib/$$corner/niscale_sg13g2_$$corner.lib || exit 1; \
	  $(PY) -m niscale.checks.playback --corner $$corner || exit 1; \
	  $(PY) -m niscale.checks.solver --corner $$corner || exit 1; \
	done

# Every corner runs even after a miss; the target fails at the end if any corner did.
fullgrid: $(VENV)/.installed
	status=0; \
	for corner in $(CORNERS); do \
	  $(PY) -m niscale.checks.fullgrid --corner $$corner $(CELL_ARGS) $(WORKER_ARGS) || status=1; \
	done; \
	exit $$status

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/sg13g2.toml

pending: $(VENV)/.installed
	$(PY) -m niscale.checks.pending signoff/pending

sample: lib
	mkdir -p samples
	cp build/lib/typ_1p20V_25C/niscale_sg13g2_typ_1p20V_25C.lib samples/

bench: $(VENV)/.installed
	$(PY) bench/model_table.py
	$(PY) bench/solver_table.py
	$(PY) bench/timing.py

clean:
	rm -rf build
