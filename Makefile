PYTHON ?= python3
SIGNOFF ?= signoff
# KLayout's Python (klayout.db) and the kit's PCells, for the drawn core
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= $(shell nproc)
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all setup wc test pytest rules signoff pending layout layout-png blocks logic flow plots clean

# MAIN JOB
# the whole circuit at typical, code 16 at 0.6 V
all: wc

wc: setup layout
	$(SIGNOFF) sim signoff/cobandlock.toml wc --corner tt --at code=16 --at vctrl=0.6

# SET-UP
setup: build/.setup

build/.setup: requirements.txt pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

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

# the configurations run side by side, the drawn core's (DRC, LVS and its one row) on two workers and
# the whole circuit's on the rest, so that no more ngspice runs than cores share the machine and no
# run nears its time limit; then their logs in turn
JOBS_CORE := 2
JOBS_MAIN = $(shell n=$$(( $(JOBS) - $(JOBS_CORE) )); [ $$n -ge 1 ] && echo $$n || echo 1)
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
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) scripts/plot_layout.py $< doc/vco_core_layout.png

# DESIGN BENCHES
# the block decks at every corner, at code 0 and 0.6 V where a deck reads them
blocks: setup
	for deck in benches/blocks/*_tb.sp; do \
	  $(PYTHON) scripts/blocksim.py $$deck --corner all --param code=0 --param vctrl=0.6 --jobs 5 || exit 1; \
	done

logic: setup
	$(PYTHON) scripts/logic_bench.py

flow:
	bash flow/run.sh

clean:
	rm -rf build

# DATASHEET PLOTS
# from the last whole signoff run in build/signoff/cobandlock
plots: setup
	$(PYTHON) scripts/plot_datasheet.py
