PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all setup wc test pytest rules signoff pending blocks logic flow plots clean

# MAIN JOB
# the whole circuit at typical, code 16 at 0.6 V
all: wc

wc: setup
	$(SIGNOFF) sim signoff/cobandlock.toml wc --corner tt --at code=16 --at vctrl=0.6

# SET-UP
setup: build/.setup

build/.setup: requirements.txt pyproject.toml
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

# TESTS
# pytest, the layout rules of the drawn core, every sign-off configuration whole, then the open rows
test: setup
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

pytest:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-line spacing on the core's GDS; a missing GDS or an empty layer fails
rules: setup
	$(PYTHON) -m cobandlock.rules build/gds/vco_core.gds vco_core

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open rows (signoff/pending)"; cat signoff/pending

# DESIGN BENCHES
blocks: setup
	for deck in benches/blocks/*_tb.sp; do \
	  $(PYTHON) scripts/blocksim.py $$deck --corner all --jobs 5 || exit 1; \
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
