# ==============================================================================
# cosim.mk    counter objects for ngspice d_cosim
# ==============================================================================
# Run from the project root: make -f rtl/cosim.mk cosim

ROOT     := $(CURDIR)
OUT      := build/cosim
SOURCES  := rtl/counter.sv rtl/counter_cosim.sv
REPLAY   := rtl/counter.sv tb/counter_replay.sv
IVERILOG ?= iverilog
NGSPICE  ?= ngspice

# ngspice lowers the case of simulation and sim_args. signoff links the object
# into each run folder, but a copy of the include with the root written in
# only works under a root without capitals, so none is made elsewhere.
ifeq ($(shell printf '%s' '$(ROOT)' | tr -d -c 'A-Z'),)
INCLUDES := $(OUT)/counter_cosim.inc
VL_INCLUDES := $(OUT)/counter_cosim_verilator.inc
else
$(info cosim.mk: $(ROOT) holds capitals, so no include copy is written to $(OUT))
endif

.PHONY: cosim cosim-verilator clean-cosim

# ---- Icarus ------------------------------------------------------------------

cosim: $(OUT)/counter_cosim.vvp $(OUT)/counter_replay.vvp $(INCLUDES)

$(OUT)/counter_cosim.vvp: $(SOURCES) | $(OUT)
	$(IVERILOG) -g2012 -Wall -s counter_cosim -o $@ $(SOURCES)

# the counter replayed on the edges of a test-mode record without it
$(OUT)/counter_replay.vvp: $(REPLAY) | $(OUT)
	$(IVERILOG) -g2012 -Wall -s counter_replay -o $@ $(REPLAY)

$(OUT)/counter_cosim.inc: benches/counter_cosim.inc | $(OUT)
	sed 's#\$$ROOT\b#$(ROOT)#g; s#\$${ROOT}#$(ROOT)#g' $< > $@

# ---- Verilator ---------------------------------------------------------------

# The Icarus object runs once per ngspice session, and any analysis before the
# transient (op, ac) uses it up. The Verilator object can be rerun.
cosim-verilator: $(OUT)/counter_cosim.so $(VL_INCLUDES)

$(OUT)/counter_cosim.so: $(SOURCES) | $(OUT)
	rm -rf $(OUT)/verilator && mkdir -p $(OUT)/verilator
	cd $(OUT)/verilator && $(NGSPICE) vlnggen $(ROOT)/rtl/counter_cosim.sv $(ROOT)/rtl/counter.sv
	test -f $(OUT)/verilator/.so
	mv $(OUT)/verilator/.so $@

$(OUT)/counter_cosim_verilator.inc: $(OUT)/counter_cosim.inc
	sed '/The Icarus object serves/,/Run the transient first/d; s#in Icarus#in Verilator#; s#simulation="ivlng" sim_args=\[[^]]*\]#simulation="$(ROOT)/$(OUT)/counter_cosim.so"#' $< > $@
	grep -q 'counter_cosim.so' $@

$(OUT):
	mkdir -p $@

clean-cosim:
	rm -rf $(OUT)
