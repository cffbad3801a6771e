CI time with the drawn core
===========================

Every whole-filter bench simulates section 2 on its extracted layout. The
test-mode transients that the trim needs carry most of the CI time, so they
are kept short: the extraction has its parallel fingers merged, the counter's
timer starts at the end of the sample phase, and only the ``count`` bench
co-simulates the counter.

Failure
-------

A clean-clone ``.ci/run`` took 115 min on 8 cores against an aim of 30 and a
hard limit of 120. One whole-filter test-mode transient of 96 us took 31 min
on one core, and CI ran twenty of them (``trimmed`` at three corners and ten
samples, ``count`` and ``thd`` at three corners, ``noise`` at tt). ``make
run`` took about half an hour.

Cause
-----

Three causes multiplied. They were separated on 12 us of the trim transient
at tt (scratch runs of main c313925, Sparse solver, one core), each run
against the last.

.. list-table::
   :header-rows: 1

   * - Netlist of the run
     - Accepted time points
     - Transient time
   * - Magic's extraction, counter co-simulated, pulse clock
     - 3327
     - 402 s
   * - fingers merged, counter co-simulated, pulse clock
     - 3340
     - 161 s
   * - fingers merged, counter co-simulated, clock without breakpoints
     - 767
     - 81 s
   * - fingers merged, no counter and no clock
     - 699
     - 50 s

* Magic keeps every finger apart. Section 2 came out as 1677 transistors and
  64 MIM units, each with its own evaluation and, with the kit's body
  resistance model, its own internal nodes.
* The pulse source of the 10 MHz clock sets four breakpoints a period.
  After each breakpoint ngspice restarts from a tenth of the distance to the
  next one, so the clock alone raised the time points about five times.
* Each clock edge through the bridge is also an event of the co-simulated
  counter, which costs Newton iterations at every edge, even with a clock
  that sets no breakpoint.
* The counter's timer ran 450 clocks from TEST, so that the longest sample
  phase (29 us after a supply ramp at ss_cold) was covered in every run.

Fix
---

* ``layout/merge_fingers.py`` (``make extract``) merges parallel fingers and
  MIM units of one size into one instance with m = mult = N, so the kit's
  mismatch draw still scales with the total area. Dummies with every
  terminal on one supply are dropped. Wiring capacitors and resistor
  segments stay as extracted. ``signoff/mekband.toml`` names the result in
  ``extracted``, and signoff matches it against the schematic. Section 2
  comes out as 408 instances. ``signoff/bq_hpn.toml`` still signs off on
  Magic's own extraction.
* The bench clock is a hyperbolic tangent of a sine (2.2 ns edges), which
  sets no breakpoint. The bridge takes each edge at the first time point past
  VDD/2, at most one 20 ns step late, which the counter sees as jitter.
* ``testpair`` brings out ``run``, high from the end of the sample phase.
  The counter's timer runs 200 clocks from it, and the test-mode window is
  70 us in place of 96 us.
* The counter only listens to the analog blocks. The trim of ``trimmed``,
  ``thd`` and ``noise`` and the cases of ``testmode`` therefore simulate the
  analog blocks alone and replay the counter's RTL on the recorded TEST, RUN
  and OSC edges afterwards (``tb/counter_replay.sv``, Icarus). The ``count``
  bench keeps the counter co-simulated.
* ``testmode`` runs its five cases one after another, so each CI worker runs
  one ngspice process. The supply-ramp row power_up_idle moved from
  ``function`` to its own ``overload`` bench.

Figures
-------

``signoff sim signoff/mekband.toml BENCH --corner tt`` in the work tree,
whole filter with section 2 extracted and merged:

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Before
     - After
   * - ``trimmed``, without samples
     - 797 s (counter co-simulated)
     - 329 s
   * - ``count``
     - about 31 min
     - 485 s
   * - count at code 16, 27 C, 1.8 V
     - 322
     - 322 (``count``, co-simulated, and ``trimmed``, replayed)
   * - count error
     - 0.29 %
     - 0.29 %
