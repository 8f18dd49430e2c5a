PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# the corners that CI builds and checks: inv_1 at typ 1.2, 0.6, 0.4 and 0.2 V over -40, 25 and 125 C
CORNERS ?= typ_1p20V_m40C typ_1p20V_25C typ_1p20V_125C typ_0p60V_m40C typ_0p60V_25C typ_0p60V_125C \
           typ_0p40V_m40C typ_0p40V_25C typ_0p40V_125C typ_0p20V_m40C typ_0p20V_25C typ_0p20V_125C
SAMPLES ?= typ_1p20V_25C typ_0p20V_25C
JOBS ?= $(shell nproc)
CELLS ?= sg13g2_inv_1
CORNER_ARGS := $(foreach corner,$(CORNERS),--corner $(corner))
CELL_ARGS := $(foreach cell,$(CELLS),--cell $(cell))
WORKERS ?=
WORKER_ARGS := $(if $(WORKERS),--workers $(WORKERS))
# two cores for the cold build and the full characterisation of bench/build_cost.py; unset, the first two allowed
BENCH_CORES ?=

.PHONY: all lib fits check fullgrid test signoff pending sample bench clean $(addprefix check-,$(CORNERS))

all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

lib: $(VENV)/.installed
	$(PY) -m niscale lib $(CORNER_ARGS) $(CELL_ARGS) --workers $(JOBS)

fits: $(VENV)/.installed
	$(PY) -m niscale fits

# One target per corner, so that `make -j` checks corners side by side; a corner stops at its first miss.
check: pending $(addprefix check-,$(CORNERS))

$(addprefix check-,$(CORNERS)): check-%: $(VENV)/.installed
	$(PY) -m niscale.checks.unseen --corner $*
	$(PY) -m niscale.checks.paths --corner $* --lib build/lib/$*/niscale_sg13g2_$*.lib
	$(PY) -m niscale.checks.mapping --lib build/lib/$*/niscale_sg13g2_$*.lib
	$(PY) -m niscale.checks.playback --corner $*
	$(PY) -m niscale.checks.solver --corner $*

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
	for corner in $(SAMPLES); do cp build/lib/$$corner/niscale_sg13g2_$$corner.lib samples/ || exit 1; done

bench: $(VENV)/.installed
	$(PY) bench/model_table.py
	$(PY) bench/solver_table.py
	$(PY) bench/timing.py
	$(PY) bench/build_cost.py $(if $(BENCH_CORES),--cores $(BENCH_CORES))

clean:
	rm -rf build
