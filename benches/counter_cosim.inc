* ==============================================================================
* counter_cosim.inc    counter co-simulated in Icarus through d_cosim
* ==============================================================================
* Needs .param vdd and the object from 'make -f rtl/cosim.mk cosim'.
* The Icarus object serves one analysis in an ngspice session, and an op or ac
* run ahead of the transient uses it up (COUNT then stays 0 and ngspice prints
* "mismatched XSPICE/co-simulator input counts"). Run the transient first.

* ---- analog to digital -------------------------------------------------------
acounter_adc [rst_n test run_ctr osc_ctr clk] [counter_rst_n counter_test counter_run counter_osc counter_clk] counter_adc

* ---- counter -----------------------------------------------------------------
* d_cosim takes a vector most significant bit first, as in a Verilog
* concatenation, so the lists below read {rst_n, test, run, osc, clk} and {done, count}.
acounter [counter_rst_n counter_test counter_run counter_osc counter_clk]
+ [counter_done counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0]
+ counter_vvp

* ---- digital to analog -------------------------------------------------------
acounter_dac [counter_done counter_q9 counter_q8 counter_q7 counter_q6 counter_q5 counter_q4 counter_q3 counter_q2 counter_q1 counter_q0]
+ [done count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] counter_dac

* ---- models ------------------------------------------------------------------
* XSPICE devices make ngspice lower trtol from 7 to 1 for the whole circuit,
* which nearly doubles the cost of a transistor-level transient. The counter
* only samples edges, so the default is restored.
.option xtrtol=7
.model counter_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/counter_cosim.vvp"] delay=10p
.model counter_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
