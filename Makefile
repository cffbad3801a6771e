# ==============================================================================
# Makefile    Mekband build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: setup python run test pytest signoff cosim layout plots readme clean

# ---- build -------------------------------------------------------------------
setup: python cosim layout

python:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

cosim:
	$(MAKE) -f rtl/cosim.mk cosim

layout:
	$${PYTHON_EXE:?names the Python with the klayout module} layout/bq_hpn.py

# ---- main job: the filter at tt, no mismatch samples -------------------------------
run: setup
	$(SIGNOFF) sim signoff/mekband.toml function --corner tt
	$(SIGNOFF) sim signoff/mekband.toml trimmed --corner tt --samples 0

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

# ---- documents from the last signoff run (make test) ------------------------------
plots:
	$(PYTHON) doc/plot_response.py build/signoff/mekband

readme:
	$(PYTHON) doc/results.py build/signoff/mekband build/signoff/bq_hpn

clean:
	rm -rf build
