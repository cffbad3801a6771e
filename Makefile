# ==============================================================================
# Makefile    Mekband build, main run and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: setup python run test pytest signoff cosim layout extract plots readme tuning trim-yield clean

# ---- build -------------------------------------------------------------------
setup: python cosim extract

python:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

cosim:
	$(MAKE) -f rtl/cosim.mk cosim

layout:
	$${PYTHON_EXE:?names the Python with the klayout module} layout/bq_hpn.py

# Magic's extraction of the drawn core, then its parallel fingers merged for
# the whole-filter benches
extract: layout
	$(SIGNOFF) extract signoff/bq_hpn.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/bq_hpn.spice build/extracted/bq_hpn_merged.spice

# ---- main job: the filter at tt, no mismatch samples -------------------------------
# the two benches run side by side, and their reports follow when both end
run: setup
	@mkdir -p build
	@$(SIGNOFF) sim signoff/mekband.toml function --corner tt > build/run_function.log 2>&1 & pid=$$!; \
	$(SIGNOFF) sim signoff/mekband.toml trimmed --corner tt --samples 0 > build/run_trimmed.log 2>&1; trimmed=$$?; \
	wait $$pid; function=$$?; \
	cat build/run_function.log build/run_trimmed.log; \
	test $$function -eq 0 && test $$trimmed -eq 0

# ---- tests -----------------------------------------------------------------------------
# pytest (half a minute, most of it the counter's Verilator build) runs beside
# the sign-off, and each target's output is printed whole
test: setup
	@$(MAKE) --no-print-directory -j2 --output-sync=target signoff pytest

# The configurations run side by side (section 2's takes about four minutes,
# mostly on one or two cores), each into its own log, printed when all end.
# build/shared_runs holds runs that several benches share (benches/shared.py);
# each sign-off starts without it.
signoff:
	@rm -rf build/shared_runs build/logs; mkdir -p build/logs
	@pids=""; for config in $(RUNS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== open rows"; cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# ---- documents from the last signoff run (make test) ------------------------------
plots:
	$(PYTHON) doc/plot_response.py build/signoff/mekband
	$(PYTHON) doc/plot_noise.py build/signoff/mekband

readme:
	$(PYTHON) doc/results.py build/signoff/mekband build/signoff/bq_hpn
	$(PYTHON) doc/datasheet.py build/signoff/mekband build/signoff/bq_hpn

# ---- records from the model, outside CI ---------------------------------------------
# tuning: fc against code at the three corners, from the model records of the
# last signoff run (make test)
tuning:
	$(PYTHON) -m model.tuning build/signoff/mekband

# trim-yield: model block runs at every corner at 27 C and 1.8 V and at the
# supply and temperature extremes, and on the ten mismatch samples at tt; each
# signoff sim empties its folder, so the records are copied out after each
MODEL_SIM := build/signoff/mekband.sim.model/spec/model
trim-yield: setup
	rm -rf build/model/corners build/model/samples
	-$(SIGNOFF) sim signoff/mekband.toml model --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.8
	mkdir -p build/model/corners/point && cp -r $(MODEL_SIM)/. build/model/corners/point/
	-$(SIGNOFF) sim signoff/mekband.toml model --corner tt,ss_cold,ff_hot --at temp=-40,85 --at vdd=1.62,1.98
	mkdir -p build/model/corners/extremes && cp -r $(MODEL_SIM)/. build/model/corners/extremes/
	-$(SIGNOFF) sim signoff/mekband.toml model --corner tt --samples 10
	mkdir -p build/model/samples && cp -r $(MODEL_SIM)/. build/model/samples/
	$(PYTHON) -m model.trim_yield build/model/corners build/model/samples

clean:
	rm -rf build
