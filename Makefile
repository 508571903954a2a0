PYTHON ?= python3
SIGNOFF ?= signoff
# KLayout's Python (klayout.db) and the kit's PCells, for the drawn core
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= $(shell nproc)
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all help setup wc test pytest rules signoff pending layout layout-png blocks crossings logic band-table flow plots clean

# MAIN JOB
# the whole circuit at typical, code 16 at 0.6 V, and its figures; a demonstration, not the sign-off
all: wc

help:
	@echo "make, make wc    the whole circuit at typical, code 16, 0.6 V, and its figures (the main job, about 10 minutes)"
	@echo "make test        pytest, the layout and its rule check, every sign-off configuration, the open rows"
	@echo "make setup       the Python packages of pyproject.toml"
	@echo "make pytest      the measurement and model tests"
	@echo "make layout      build/gds/vco_core.gds from layout/vco_core.py"
	@echo "make layout-png  doc/vco_core_layout.png from the GDS"
	@echo "make rules       LU.b and wide-line spacing on the drawn core"
	@echo "make signoff     signoff run on signoff/cobandlock.toml and signoff/vco_core.toml"
	@echo "make pending     the open rows (signoff/pending)"
	@echo "make blocks      the block decks of benches/blocks at every corner (design benches)"
	@echo "make crossings   the wc and divider benches at the crossings of the ranges (CROSSING=name for one)"
	@echo "make logic       the band search's self-checking bench and reset test in Icarus"
	@echo "make band-table  tb/band_table_model_tt.svh from a model bench run at tt (RUN=folder, COMMIT=name)"
	@echo "make flow        the stock OpenROAD flow on the band search"
	@echo "make plots       the datasheet's plots from the last signoff run (LABEL names it)"

# signoff sim's status also judges f_low and f_high, rows of other codes: main_job reads the run instead
wc:
	@$(PYTHON) -m cobandlock.main_job plan
	@$(MAKE) --no-print-directory setup layout
	@rm -rf build/signoff/cobandlock.sim.wc
	@$(SIGNOFF) sim signoff/cobandlock.toml wc --corner tt --at code=16 --at vctrl=0.6 > build/main_job.log 2>&1 || true
	@$(PYTHON) -m cobandlock.main_job build/signoff/cobandlock.sim.wc

# SET-UP
setup: build/.setup

# the dependencies that pyproject.toml lists, with its test extra; the package itself runs from the tree
build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print('\n'.join(p['dependencies'] + p['optional-dependencies']['test']))" > build/requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r build/requirements.txt
	touch $@

# TESTS
# pytest, the drawn core's layout and its rule check, every sign-off configuration whole, then the open rows
test: setup
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-line spacing on the core's GDS; a missing GDS or an empty layer fails
rules: setup layout
	$(PYTHON) -m cobandlock.rules build/gds/vco_core.gds vco_core

# the configurations run side by side, the drawn core's (DRC, LVS and its one row, about 17 minutes
# of work) on one worker and the whole circuit's on every core: the core's worker shares a core for
# its 17 minutes and leaves the whole circuit every core for the rest of the run; then their logs
JOBS_CORE := 1
JOBS_MAIN = $(JOBS)
signoff:
	@mkdir -p build; status=0; \
	$(SIGNOFF) run signoff/cobandlock.toml -j $(JOBS_MAIN) > build/cobandlock.signoff.log 2>&1 & main=$$!; \
	$(SIGNOFF) run signoff/vco_core.toml -j $(JOBS_CORE) > build/vco_core.signoff.log 2>&1 & core=$$!; \
	wait $$main || status=1; wait $$core || status=1; \
	for config in cobandlock vco_core; do \
	  echo "== signoff run signoff/$$config.toml"; cat build/$$config.signoff.log; \
	done; exit $$status

pending:
	@echo "== open rows (signoff/pending)"; cat signoff/pending

# LAYOUT
# the drawn core, from its script and the kit's PCells; its picture for the docs
layout: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/vco_core.py $@

layout-png: build/gds/vco_core.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) -m cobandlock.layout_plot $< doc/vco_core_layout.png

# DESIGN BENCHES
# the block decks at every corner, at code 0 and 0.6 V where a deck reads them
blocks: setup
	for deck in benches/blocks/*_tb.sp; do \
	  $(PYTHON) -m cobandlock.blocksim $$deck --corner all --param code=0 --param vctrl=0.6 --jobs 5 || exit 1; \
	done

# the crossings of the specification's ranges, outside sign-off; results go to the design notes
CROSSING ?=
crossings: setup layout
	$(PYTHON) -m cobandlock.crossings --jobs $(JOBS) $(if $(CROSSING),--corner $(CROSSING))

logic: setup
	$(PYTHON) -m cobandlock.logic_bench

# the logic bench's table: the model at tt from a model bench run (signoff sim ... model --corner tt)
RUN ?= build/signoff/cobandlock.sim.model/spec/model/tt
band-table: setup
	$(PYTHON) -m cobandlock.band_table $(RUN)/model_parameters.json tb/band_table_model_tt.svh --run "$(COMMIT)"

flow:
	bash flow/run.sh

clean:
	rm -rf build

# DATASHEET PLOTS
# from the last whole signoff run in build/signoff/cobandlock
LABEL ?= run: signoff run signoff/cobandlock.toml
plots: setup
	$(PYTHON) -m cobandlock.plots --label "$(LABEL)"
