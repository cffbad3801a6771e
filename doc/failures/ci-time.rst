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
  Magic's own extraction. The mismatch of section 2 is now drawn once per
  merged device rather than once per finger: the same spread, other draws,
  so the mismatch samples' figures moved (``signoff/pending``).
* The bench clock is a hyperbolic tangent of a sine (2.2 ns edges), which
  sets no breakpoint. The bridge takes each edge at the first time point past
  VDD/2, at most one 20 ns step late, which the counter sees as jitter.
* ``testpair`` brings out ``run``, high from the end of the sample phase.
  The counter's timer runs 200 clocks from it, and the test-mode window is
  70 us in place of 96 us.
* The counter only listens to the analog blocks. The trim of ``trimmed``,
  ``thd`` and ``noise`` and the test-mode cases therefore simulate the analog
  blocks alone and replay the counter's RTL on the recorded TEST, RUN and OSC
  edges afterwards (``tb/counter_replay.sv``, Icarus). The ``count`` bench
  keeps the counter co-simulated.
* Every test-mode transient ends at the first 1 us checkpoint at which the
  counter is DONE, or at the end of its window (``benches/session.py``:
  ngspice in pipe mode, paused by ``stop when``). The replay, or the
  co-simulated DONE pin, decides at each checkpoint. At tt the trim now ends
  at 59 us of its 70 us; the supply-ramp cases at 71 to 99 us of 109 us.
  After a pause ngspice restarts from a short step, so the points are not
  those of an unpaused run: three pauses in a section 1 run moved z1 by up
  to 5 mV of a growing 50 mV oscillation (a phase shift of about 8 ns); the
  counts of the run of b520572 equal those of the unpaused runs before it
  (322 at tt in ``count`` and ``trimmed``). The start-up figure of ``count``
  (test_startup) takes the settled amplitude from the last 10 us of the
  record, which now end at DONE: at tt it moved from 8.35 to 7.36 us. Up to
  74c7cc9 the z1 record was linearized, which pads a run that ended early
  with its last value up to the tran command's stop time. The start-up
  figures did not move, but ``count`` read the oscillation at 1.0031 MHz at
  tt where its own count gives 0.9938 MHz (322 clocks over 32 periods), so
  the printed k_ratio was 1.0068 in place of 1.0171. The record is now written
  on the run's own points, and ``count`` reads 0.99301 MHz (work-tree run of
  ``signoff sim`` at tt). No row judges f_osc or k_ratio.
* ``trimmed``, ``thd`` and ``noise`` trim the same die at 27 C and 1.8 V. The
  first bench to ask runs the trim, the others wait for it and read its
  count (``benches/shared.py``: keyed by the deck with every included
  file's contents, so only identical circuits, models, seeds and commands
  share). The AC centre frequency at code 16 is shared the same way by
  ``count`` and the five test-mode cases.
* The whole filter's operating point took about 3000 iterations of dynamic
  gmin stepping (about 20 s of every whole-filter run). A nodeset from one
  operating point at code 16, 27 C and 1.8 V on nominal devices, made once
  for each process, brings it to about ten. It only guides Newton's
  method: on sample 7, the trimmed AC gave fc 978.22 kHz without it and
  978.19 kHz with it (scratch runs of b520572's decks). An operating point at
  another code or corner still falls back on gmin stepping.
* The test-mode cases are five benches in place of one that ran them in turn,
  and the supply-ramp and test-mode rows lead the own rows, because signoff
  starts the runs in the order of the rows. Both sign-off configurations run
  side by side in ``make test``.

Figures
-------

Clean clones of main, ``.ci/run`` with an empty HOME on this 8-core machine,
nothing else running:

.. list-table::
   :header-rows: 1

   * - Commit
     - ``.ci/run``
     - of which ``signoff run signoff/mekband.toml``
   * - c313925
     - 115 min
     - 113 min
   * - b520572
     - 28.5 min (1709 s)
     - 25.6 min (spec check 1537 s), after 4 min of ``signoff/bq_hpn.toml``
   * - 74c7cc9 (with the model, counter and flow benches)
     - 29.7 min (1779 s)
     - both configurations side by side; spec check 1629 s, then the three
       planted faults 127 s, most of it the bank fault rerunning the model
       bench with its whole-filter AC at three corners

After the run of 74c7cc9 the bank law moved to its own ``bank_law`` bench,
which runs the bank deck alone, so its planted fault no longer reruns the
whole-filter AC.

In the run of b520572 the thirteen ``trimmed`` runs (three corners, ten
samples) took 6.8 min each with eight runs at once and filled the first 16
minutes; the three ``overload`` supply ramps (90 us of whole-filter
transient each) ended at 25 min, and block decks ended the run.

``make run`` (setup, then ``function`` and ``trimmed`` at tt side by side) on
a clean clone of 81c593e took 5 min 22 s: 24 s of setup, 15 s of signoff's
preparation, the nodeset 33 s, the trim transient 201 s and the AC run 49 s.

``signoff sim signoff/mekband.toml BENCH --corner tt`` in the work tree,
whole filter with section 2 extracted and merged, four benches at once:

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Before (e2015ca, alone)
     - After (b520572)
   * - ``trimmed``, without samples
     - 329 s
     - 283 s
   * - ``count``
     - 485 s
     - 349 s
   * - ``thd``
     - 743 s
     - 346 s (trim shared)
   * - count at code 16, 27 C, 1.8 V
     - 322
     - 322 (``count``, co-simulated, and ``trimmed``, replayed)
   * - count error
     - 0.29 %
     - 0.29 %
