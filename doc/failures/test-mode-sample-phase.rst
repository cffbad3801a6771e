Comparator reference held from power-up
=======================================

Test mode now opens with a sample phase. While it lasts, relay and kick are
off, g11 keeps the normal damping on, and the comparator's first stage drives
its own reference input, so zref settles at z1's resting level less the
comparator's offset. The phase ends about 5 us after TEST rises (3.4 us at
ff_hot, 6.7 us at ss_cold), or later while the power-on reset of
``testpair`` is still active (about 19 us after the bias comes up at tt,
13 us at ff_hot, 29 us at ss_cold). zref is then held, a 0.5 us kick pulls z1
down and the relay runs.

Failure
-------

With zref held from the first moment, TEST high at power-up left zref near
0 V, OSC stayed high, the relay pushed a DC current that section 1 absorbs
and DONE never rose. TEST raised again 1 us after falling, or within about
20 us of power-up, held a zref that z1 had already left. The comparator's own
offset was as large as the relay's window (sigma 14 mV over 60 mismatch
samples at tt).

Cause
-----

zref sampled z1 only while TEST was low, and nothing restarted the sample
when the supply or z1 moved under it. The comparator had no means to remove
its offset, which came mostly from small lvt PMOS loads.

Fix
---

``testpair`` contains the sequencer: a power-on reset, a sample timer and the
kick timer, each a current into a grounded MIM. ``comp`` has a sample input.
During the sample its first stage is a follower onto zref with the hysteresis
off. Its second stage compares s1 with zref, so the first stage trips at
exactly the output level it held during the sample. The 1 pF that zref used
to add to z1 in normal mode is drawn in C1 instead, so normal mode is
unchanged and test mode now sees the same z1 capacitance. K was taken again
from the ``count`` bench at tt (1.0231). The counter waits 450 clock periods
after TEST, because the slowest start-up is 36.9 us after the counter's reset
with TEST tied high through a supply ramp at ss_cold.

Figures
-------

The table below gives the figures after the fix, schematic, each from the
named bench of ``signoff/mekband.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``testmode`` cases with DONE (of 5)
     - 5
     - 4
     - 5
   * - ``testmode`` worst count error
     - 0.04 %
     - 0.71 %
     - 0.62 %
   * - ``testmode`` power_ramp ready after reset
     - 22.4 us
     - 36.9 us
     - 15.1 us
   * - ``count`` count error
     - 0.04 %
     - 0.71 %
     - 0.62 %
   * - ``comp_offset`` threshold after hold
     - 0.26 mV
     - 0.21 mV
     - 0.49 mV
   * - ``comp`` hysteresis
     - 12.3 mV
     - 10.7 mV
     - 13.7 mV
   * - ``comp`` delay from the crossing
     - 27.4 ns
     - 26.2 ns
     - 29.8 ns

On 30 mismatch samples at tt (``comp_offset``) the threshold after hold lies
within -1.42 to +2.03 mV at mean plus and minus 3 sigma (sigma 0.58 mV),
against 14 mV sigma before. The relay keeps oscillating with an offset
applied after the hold from -15 to +20 mV at each of the three corners, so
the row allows 10 mV.

At 27 C and 1.8 V on the ss process the count predicts fc at code 16 within
0.45 % (``count`` at ss_cold with temp 27 and vdd 1.8, schematic: 0.8731 MHz
predicted, 0.8691 MHz from AC), against about 2 % before. The tester still
chooses code 25 there (``trimmed`` at ss_cold), because the gap left to the
AC centre comes from the bank law, not from the relay.

The ``late_test`` case fails at ss_cold. Section 1 falls into a rail-to-rail
limit cycle in normal mode during the 10 us supply ramp, before TEST rises,
and the sample phase cannot stop it. The whole filter with the cells from
before this change does the same at ss_cold, code 16, so the fault is in the
filter's large-signal behaviour and stays listed in ``signoff/pending``.
