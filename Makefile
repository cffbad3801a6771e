# ==============================================================================
# Makefile    Mekband build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: setup run test pytest signoff cosim plots clean

# ---- build -------------------------------------------------------------------
setup: cosim

cosim:
	$(MAKE) -f rtl/cosim.mk cosim

# ---- main job: the filter at tt ----------------------------------------------------
run: setup
	$(SIGNOFF) sim signoff/mekband.toml function --corner tt
	$(SIGNOFF) sim signoff/mekband.toml trimmed --corner tt

# ---- tests -----------------------------------------------------------------------------
test: setup signoff pytest

signoff:
	@for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open rows"; cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# ---- plots from the last signoff run (matplotlib) -----------------------------------
plots:
	$(PYTHON) doc/plot_response.py

clean:
	rm -rf build
