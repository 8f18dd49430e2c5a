PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# every corner and cell built so far: typ 1.2, 1.0, 0.8, 0.6, 0.4 and 0.2 V over -40, 25 and 125 C, and the kit's
# five other corners
CORNERS ?= typ_1p20V_m40C typ_1p20V_25C typ_1p20V_125C typ_1p00V_m40C typ_1p00V_25C typ_1p00V_125C \
           typ_0p80V_m40C typ_0p80V_25C typ_0p80V_125C typ_0p60V_m40C typ_0p60V_25C typ_0p60V_125C \
           typ_0p40V_m40C typ_0p40V_25C typ_0p40V_125C typ_0p20V_m40C typ_0p20V_25C typ_0p20V_125C \
           typ_1p50V_25C fast_1p32V_m40C fast_1p65V_m40C slow_1p08V_125C slow_1p35V_125C
CELLS ?= sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_buf_1 sg13g2_buf_4
# the CI sample; its corners and cells come from the configuration and the list
SAMPLE ?= signoff/sample.toml
# committed Liberty samples
SAMPLES ?= typ_1p20V_25C typ_0p20V_125C
JOBS ?= $(shell nproc)
CORNER_ARGS := $(foreach corner,$(CORNERS),--corner $(corner))
CELL_ARGS := $(foreach cell,$(CELLS),--cell $(cell))
WORKERS ?=
# input transitions of the timed paths: every index transition of a path's first cell, or the first, middle and last
PATH_TRANSITIONS ?= every
WORKER_ARGS := $(if $(WORKERS),--workers $(WORKERS))
# two cores for the cold builds and the full characterisation of bench/build_cost.py and bench/build_split.py;
# unset, the first two allowed
BENCH_CORES ?=

.PHONY: all lib fits check fullgrid test signoff signoff-all pending samples sample-vars sample-lib sample-check path-rows \
        histograms bench inversion clean $(addprefix check-,$(CORNERS))

all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test,bench]"
	touch $@

lib: $(VENV)/.installed
	$(PY) -m niscale lib $(CORNER_ARGS) $(CELL_ARGS) --workers $(JOBS)

fits: $(VENV)/.installed
	$(PY) -m niscale fits

# One target per corner, so that `make -j` checks corners side by side; a corner stops at its first miss.
# A corner whose build left every cell out has no gates to run, and `niscale written` needs its list row.
check: pending
	corners="$$($(PY) -m niscale written $(CORNER_ARGS))" && \
	$(MAKE) $$(for corner in $$corners; do printf 'check-%s ' $$corner; done)

$(addprefix check-,$(CORNERS)): check-%: $(VENV)/.installed
	$(PY) -m niscale.checks.unseen --corner $*
	$(PY) -m niscale.checks.paths --corner $* --lib build/lib/$*/niscale_sg13g2_$*.lib $(CELL_ARGS) \
	  --transitions $(PATH_TRANSITIONS)
	$(PY) -m niscale.checks.mapping --corner $* --lib build/lib/$*/niscale_sg13g2_$*.lib
	$(PY) -m niscale.checks.playback --corner $*
	$(PY) -m niscale.checks.solver --corner $*

# Every corner runs even after a miss; the target fails at the end if any corner did.
fullgrid: $(VENV)/.installed
	corners="$$($(PY) -m niscale written $(CORNER_ARGS))" || exit 1; \
	status=0; \
	for corner in $$corners; do \
	  $(PY) -m niscale.checks.fullgrid --corner $$corner $(CELL_ARGS) $(WORKER_ARGS) || status=1; \
	done; \
	exit $$status

# one PNG per supply in doc/figures from the full-grid outputs of every corner with a written cell
histograms: $(VENV)/.installed
	corners="$$($(PY) -m niscale written $(CORNER_ARGS))" && \
	$(PY) bench/histograms.py $$(for corner in $$corners; do printf -- '--corner %s ' $$corner; done)

# The supply at which the 125 C delay equals the 25 C delay, by cell and edge, from the surrogate and from ngspice.
# It builds each cell at the typical corners of both temperatures that its search reaches, where not yet built.
inversion: $(VENV)/.installed
	$(PY) -m niscale inversion $(CELL_ARGS) --workers $(JOBS)

test: $(VENV)/.installed
	$(PY) -m pytest -q

signoff:
	signoff run signoff/sg13g2.toml

# every cell at every corner: build, own gates and signoff run signoff/sg13g2.toml, with build/signoff-all.txt
signoff-all: $(VENV)/.installed
	bash bench/signoff_all.sh "$(CORNERS)" "$(CELLS)" $(JOBS)

# The sample's variables come from niscale.sample, which stops make with its message on a missing or garbled
# configuration or a cell or corner outside the locked limits.
sample-vars: $(VENV)/.installed
	@$(PY) -m niscale.sample $(SAMPLE)

sample-lib: $(VENV)/.installed
	vars="$$($(PY) -m niscale.sample $(SAMPLE))" && eval $(MAKE) lib $$vars

sample-check: $(VENV)/.installed
	vars="$$($(PY) -m niscale.sample $(SAMPLE))" && eval $(MAKE) -k -j$(JOBS) check $$vars PATH_TRANSITIONS=picked

# The rows of tests/cases/paths_rows.toml: their cells built at their corners, listed ones too, in a folder of their
# own, and each row timed there. A row that misses while the list leaves one of its cells out there is a listed miss.
path-rows: $(VENV)/.installed
	vars="$$($(PY) -m niscale.checks.paths --row-vars)" && eval $$vars && \
	cells="$$(for cell in $$ROW_CELLS; do printf -- '--cell %s ' $$cell; done)" && \
	$(PY) -m niscale lib $$(for corner in $$ROW_CORNERS; do printf -- '--corner %s ' $$corner; done) $$cells \
	  --out build/rows --keep-listed --workers $(JOBS) || exit 1; \
	status=0; \
	for corner in $$ROW_CORNERS; do \
	  $(PY) -m niscale.checks.paths --corner $$corner --lib build/rows/$$corner/niscale_sg13g2_$$corner.lib \
	    $$cells --transitions rows || status=1; \
	done; \
	exit $$status

pending: $(VENV)/.installed
	$(PY) -m niscale.checks.pending signoff/pending

# The samples hold the CI sample's cells, as the sample build makes them, so they are built in a folder of their own:
# a corner's library keeps every cell ever built into its folder.
samples: $(VENV)/.installed
	rm -rf build/samples && mkdir -p samples
	vars="$$($(PY) -m niscale.sample $(SAMPLE))" && eval $$vars && \
	for corner in $(SAMPLES); do \
	  $(PY) -m niscale lib --corner $$corner $$(for cell in $$CELLS; do printf -- '--cell %s ' $$cell; done) \
	    --out build/samples && \
	  cp build/samples/$$corner/niscale_sg13g2_$$corner.lib samples/ || exit 1; \
	done

bench: $(VENV)/.installed
	$(PY) bench/model_table.py
	$(PY) bench/solver_table.py
	$(PY) bench/timing.py
	$(PY) bench/build_cost.py $(if $(BENCH_CORES),--cores $(BENCH_CORES))
	$(PY) bench/build_split.py $(if $(BENCH_CORES),--cores $(BENCH_CORES))

clean:
	rm -rf build
