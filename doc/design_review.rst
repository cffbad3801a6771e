==============================
Mekband design review findings
==============================

1. Findings against the plan
============================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it on the ideal equations and simulated no
circuit. The table below keeps each finding, its severity, the fix that went
into the plan and the test or run that covers it now. A run named here is a
bench of ``signoff/mekband.toml``; its rows and their state are in the
datasheet and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - The differencing inputs and the follower had no reference, so their
       inputs sat at a device's V_GS, 50 to 67 mV higher at -40 C. Through the
       100 kOhm source that is up to 0.67 uA DC into IIN, and a 50 mV offset
       between follower input and R1 return drives 1.4 uA out of IOUT.
     - ``vg`` port on cdi, cdin and cfollow. Each input is regulated to vg by
       its own loop amplifier.
     - ``function`` prints vin_offset_mv and iout_dc_ua at every corner (own
       rows input_offset <= 10 mV and output_dc <= 0.5 uA).
   * - DR-2
     - serious
     - R1 returned to vref would carry 8.4 uA of section 3's signal into every
       OTA reference, a loop that errs by 0.9 dB at 30 Ohm and oscillates at
       300 Ohm. vref noise of 100 nV/rtHz alone would use 28.6 nA of 30 nA.
     - R1 ends on a second cfollow input that is dumped to VDD. vref drives
       gates only and is filtered by a grounded MIM.
     - ``noise`` runs with vref in the netlist. ``trimmed`` flatness and
       ``loop`` at every corner.
   * - DR-3
     - serious
     - If a re-read of the netlist redraws the mismatch, the after-trim
       mismatch rows judge a sample other than the one trimmed.
     - Trim and measurement run the identical netlist with the same seed. The
       DC input offset is printed in both steps and the bench fails if they
       differ.
     - ``trimmed``, ``thd`` and ``noise`` print probe_trim_mv and
       probe_measure_mv and exit non-zero on a difference above 1 uV.
   * - DR-4
     - serious
     - K was defined as f_osc/fc but used as fc = K x 320 MHz / COUNT, which
       errs by 2.0 % and trims 1.3 codes high.
     - K = fc/f_osc at tt.
     - ``tests/test_trim.py`` with K other than 1; ``count`` at every corner.
   * - DR-5
     - serious
     - A 1 us kick has a spectral null at 1 MHz and leaves the oscillation to
       grow from almost nothing.
     - The kick is a 0.5 us pulse. It is now made on chip (see case A-1).
     - ``count`` prints startup_us at every corner (test_startup row).
   * - DR-6
     - serious
     - COUNT is 0 before DONE, so the procedure divided by zero. Counts outside
       the trim range were clamped silently and the die shipped 5 % off.
     - The procedure needs DONE and 242 <= COUNT <= 399 and rejects the die
       otherwise.
     - ``tests/test_trim.py``: counts 0, 241, 400, 1023 and DONE low raise
       TrimReject.
   * - DR-7
     - serious
     - A window opened by 16 settling cycles counted an oscillation that was
       still growing, which took the count error to 1.65 %.
     - The counter waits on a timer, then counts 32 cycles. The timer runs
       200 CLK periods from the end of the sample phase of DR-12 (DR-25).
     - ``rtl/counter.sv``; ``count`` at every corner; the counter's own
       self-checking testbench and reset test (``counter`` bench, rows
       counter_bench and counter_reset) and its OpenROAD flow (``flow``).
   * - DR-8
     - serious
     - Ten OTAs with two mirrored outputs each and full Z-copies did not fit
       2.5 mW.
     - Second outputs only where they carry signal (ota2 twice), Z-copy only
       in the first cdi of sections 2 and 3.
     - ``thd`` prints power_mw (power row) and the supply current of every
       block.
   * - DR-9
     - serious
     - The centre-frequency stack passed 4 % and a trim range of exactly 25 %
       failed its own row on a 0.1 % mirror error.
     - Bank law I = I_u (47 + code), I_u = IREF/63: -25.4 %, +23.8 %, step
       1.59 %.
     - ``bias`` prints the step and both ends (own rows); ``trimmed``
       centre_frequency at every corner.
   * - DR-10
     - minor
     - A weak-inversion degenerated pair stays a tanh, so -50 dB HD3 per OTA is
       out of reach at the planned tail ratio.
     - Budget -41 dB HD3 per OTA at ss, -40 C.
     - ``thd`` at every corner.
   * - DR-11
     - minor
     - gm*Rz was to be measured on section 2, but section 3 has about 30 %
       less.
     - The least gm*Rz over all six integrators is printed.
     - ``mcdta`` (own row gm_rz >= 750).

2. Second review
================

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A-1
     - serious
     - The test mode needed a 0.5 us pulse on IIN, which the production tester
       cannot reach because IIN is driven by the mixer. Grown from noise, the
       oscillation misses the 40 us start-up limit and is counted while still
       growing.
     - ``testpair`` makes the kick on chip: a timer started at the end of the
       sample phase sinks 6 x I(ib) from z1 for about 0.5 us. The benches and the tester
       apply no pulse to IIN.
     - ``count`` (test_startup and test_count at every corner).
   * - A-2
     - serious
     - V_VG had no tolerance and the bench returned the source to V_VG itself,
       which hides the DC current that a mixer at a fixed level drives into
       IIN when V_VG moves.
     - V_VG is 0.80 V +- 50 mV at every corner, from a VBE and PTAT reference
       rather than a PTAT current in a resistor. The bench returns source and
       load to a fixed 0.80 V.
     - ``function`` prints vg_v (own row vg_level) and iin_dc_ua.

3. Change to the test mode
==========================

The planned undegenerated g_n settles the oscillation near 0.1 to 0.2 V on z1.
The integrating OTAs of this design reach a quarter of their tail at 45 mV, so
at that amplitude they saturate and the test oscillation ran at 0.55 MHz
against an fc of 1.01 MHz (``count`` at tt, first cut). The g_n pair was
replaced by a relay current: ``testpair`` pushes I(ib) into z1 while the
comparator output is high and pulls it out while it is low. The amplitude then
settles where (4/pi) I(ib) / A equals g_p, about 45 mV at tt, ss_cold and
ff_hot (section 1 with the comparator, plain ngspice). The comparator's delay and
hysteresis add a small phase lag that pulls f_osc by about 1 %, which K absorbs.
The comparator compares z1 with zref, a 1 pF grounded MIM that the comparator
itself charges during the sample phase of DR-12, so that zref holds z1's
resting level less the comparator's own offset. This change and the sample
phase were reviewed at the first landing (section 4) and are covered by
the test-mode case benches, ``count`` at every corner and the mismatch samples
of ``trimmed``, whose trim runs the test mode.

4. Review at the first landing
==============================

The circuit as built was read and measured at the first landing: the trim code
swept in AC at each corner, one OTA's Gm over temperature with a PTAT tail,
each block's supply current, and the relay test mode on a stand-in resonator.
The test-mode change of section 3 was reviewed on its own at the same time.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - serious
     - With TEST high at power-up, zref was held from the first moment near
       0 V, OSC stayed high and DONE never rose. The same when TEST was raised
       again 1 us after falling or within about 20 us of power-up.
     - Test mode opens with an on-chip sample phase, started by the TEST edge
       and by a power-on reset. Relay and kick stay off while comp follows
       onto zref. Then zref is held, the kick is made and the relay enabled.
     - test-mode case benches power_ramp, retest and late_test (own rows on DONE
       and the count error at every corner). Section 1 no longer locks into
       a limit cycle after the supply ramp (failure note "Section 1 locked
       into a limit cycle after power-up"). The ``overload`` row
       power_up_idle ramps the supply in normal mode and is open for
       sections 2 and 3.
   * - DR-13
     - serious
     - comp's offset (sigma 14 mV at tt) was as large as the window in which
       the relay oscillates, so about one die in seven would be rejected.
     - comp is auto-zeroed onto zref in the sample phase, which leaves the
       hold step.
     - test-mode case benches offset_plus and offset_minus, +-25 mV in series
       at comp's input. Own row on
       comp's residual offset over the mismatch samples.
   * - DR-14
     - serious
     - At a fixed code fc moved -16.8 % at ss_cold and +8.4 % at ff_hot from
       the 27 C trim point, because the OTA's Gm per tail current followed
       T^-0.52 instead of T^-1.
     - Pair and degeneration in weak inversion and tracking, mirrors whose
       gain holds over temperature and supply.
     - ``ota`` prints Gm over -40 to 85 C and 1.62 to 1.98 V at each process
       (own rows ota_gm_temp, ota_gm_supply). ``trimmed`` at every corner.
   * - DR-15
     - serious
     - After trim, 6 of the 10 mismatch samples left the passband limits,
       which gated only at the corners. Kit devices with m= and no mult=
       drew one unit's spread for all copies.
     - Every m= on a kit device carries mult=. The devices that set each
       section's omega0, Q and zero are sized to track within 0.5 %.
     - ``trimmed`` on the 10 samples (own rows centre_frequency_mismatch,
       gain_mismatch, passband_flatness_mismatch, input_offset_mismatch),
       ``cdi_char`` gain spread. Open (``doc/failures/mismatch-trim.rst``).
   * - DR-16
     - serious
     - Power was 2.82 mW at tt against 2.5 mW. The six differencing inputs took
       701 uA and each OTA drew 8.3 ib, 1.5 ib of it bias overhead.
     - The second cell of each section is a single-input ``conveyor``,
       class-A bias is set per terminal, and each OTA draws 6.6 ib in place
       of 8.3 ib.
     - ``thd`` prints power_mw and the supply current of every block.
   * - DR-17
     - minor
     - The tester's code at 27 C on ss sat 1.6 codes below the AC centre,
       because the relay frequency error moves with comp's delay and
       hysteresis.
     - The trim point itself is judged, and the comparator is faster with
       less hysteresis.
     - ``trimmed`` prints fc_point_error_pct (own row trim_point).

5. Review after the corners work
================================

The landed design was read and measured again after the corners work: the
cells, the failure notes, a clean-clone CI run, the extracted ``bq_hpn``, the
ideal cascade's section sensitivities and one overload transient of the whole
filter at tt. A further reviewer then read the fixes proposed for these
findings (DR-23 to DR-27). Rows marked open are listed in ``signoff/pending``
or wait for later work.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-18
     - serious
     - After a 10 us supply ramp, and after a 1 MHz burst of twice full
       scale, sections 2 and 3 lock into a rail-to-rail limit cycle
       (IOUT about 41 uA off its DC value at tt).
     - Open. The damping path must survive overload and draw nothing in
       normal operation.
     - ``overload`` row power_up_idle (open), and a burst row to come.
   * - DR-19
     - serious
     - Sections do not track under mismatch: 3 of 10 samples put fc outside
       4 % after trim. One OTA's Gm spreads 2.45 % and the input cell's
       n-to-z gain 1.65 to 2.1 %.
     - Open. Every mirror in the omega0 path sized for 0.4 %.
     - ``trimmed`` mismatch rows (open).
   * - DR-20
     - moderate
     - At 85 C and 1.62 V the input cells' fold nodes fall under vg and
       their terminals lose regulation, in the block benches and in the whole
       filter alike.
     - Mended in section 2 (DR-28). Open in sections 1 and 3.
     - Crossing reruns in ``doc/crossings.rst`` (listed in
       ``signoff/pending``).
   * - DR-21
     - serious
     - CI took 115 min on 8 cores against 30, because one whole-filter
       test-mode transient took 31 min with the drawn core (every finger
       its own device) and CI runs twenty of them.
     - Whole-filter benches simulate the extraction with parallel fingers
       merged (``layout/merge_fingers.py``, signoff's ``extracted`` key).
       The test-mode window is 70 us (DR-25), the bench clock has no
       breakpoints, and every test-mode transient ends at the first 1 us
       checkpoint with DONE high. The trim, the AC fc at code 16 and an
       operating-point nodeset are made once and shared by the benches that
       need them, and the test-mode cases are one bench each. A clean-clone
       ``.ci/run`` of b520572 took 28.5 min. See
       ``doc/failures/ci-time.rst``.
     - The clean-clone CI time, in the closing record of each landing.
   * - DR-22
     - minor
     - Thin margins: THD 0.979 % at ss_cold, comparator delay 29.5 ns,
       phase margin 45.1 deg at ff_hot on section 2's input cell (p
       terminal, schematic ``loop`` run with the loop bench taking each
       cell's sizes from the levels; before that the bench ran section 2's
       cdi and conveyor at the default fold and head sizes, 46.4 deg).
     - Open.
     - ``thd``, ``loop`` and ``comp`` at every corner.
   * - DR-23
     - serious
     - A passive clamp on z cannot serve DR-18, and a class-A range that
       covers the saturated OTAs costs 0.6 to 1 mW.
     - Only fixes that draw nothing in normal operation are pursued.
     - power_up_idle, gm_rz, thd.
   * - DR-24
     - serious
     - The OTA tails follow the code, so a large-signal row judged at code
       16 alone misses dies that need code 31.
     - The overload row runs at code 31.
     - The overload row, to come.
   * - DR-25
     - serious
     - The counter's timer could not simply be cut: with TEST high through
       the supply ramp the sample phase alone lasts up to 29 us.
     - ``testpair`` brings out ``run``, high once the sample phase is over.
       The counter's 200-clock timer starts on it, so the window no longer
       waits for the longest sample phase.
     - test-mode case benches power_ramp and late_test, ``count`` (test_count,
       test_startup) at every corner.
   * - DR-26
     - moderate
     - Feedback brought into z without a mirror leaves the Z-copy without
       it, and low-side rejection falls to 14.9 dB.
     - Copies go into zc as well.
     - rejection_low.
   * - DR-27
     - moderate
     - The overload bursts exceed what IIN's own terminal takes.
     - Clipping at IIN is allowed during the burst. The row judges recovery.
     - The overload row, to come.

6. Review at the supply and temperature ends
============================================

The trimmed filter was run at every crossing of 1.62 and 1.98 V with -40 and
85 C on each process. Each finding has one row below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-28
     - serious
     - At 1.62 V section 2's input cell loses regulation, its drawn n1
       capacitance adds lag and Q reaches 14.5: fc 20.9 % off at tt, 85 C.
     - Section 2's input-cell folds and drops resized, leads 115 Ohm.
     - centre_frequency_crossings.
   * - DR-29
     - serious
     - THD -35.4 dB at ff, -40 C, 1.62 V: the trim gives fast cold dice the
       least OTA bias, and section 3's g22 swings most.
     - Section 3's g22 at twice, g12 at half their bank current.
     - thd_cold.
   * - DR-30
     - moderate
     - Gain 14.8 dB at ff, 85 C, 1.62 V: the Q of sections 1 and 3 rises as
       their input cells lose regulation (DR-20).
     - Open. A fold-bias fix worsened the mismatch rows.
     - gain_crossings (open).
