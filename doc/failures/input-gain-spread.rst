Gain spread of the differencing inputs
======================================

The sizing found below (n-path mirror units of 1.5 x 2 um) is not in the
cells yet. It was checked on the cells alone and in ``function``, ``loop`` and
``mcdta`` at tt, but not in the whole filter after trim, where its added lag
should raise the Q of every section, and the whole filter's operating point
with it converged only by gmin stepping at tt. The cells keep their 2 x 1 um
units, and gain_mismatch and passband_flatness_mismatch stay open.

Each section's omega0 and Q follow the n to z current gain of its first input
cell (``cdin`` in section 1, ``cdi`` in sections 2 and 3), because the feedback
of both OTAs enters at n. That gain is the ratio of one NMOS mirror. The p to z
gain of ``cdi`` passes an NMOS mirror and then a PMOS mirror and sets only the
section's gain. ``cdin`` folds p straight into z, so its p to z gain needs no
mirror. Every figure below comes from the schematic.

1. Cause
--------

The kit draws a threshold shift only, 5.46 mV um for nfet_01v8_lvt and
10.89 mV um for pfet_01v8_lvt, divided by sqrt(l w mult). A threshold shift
moves a mirror's ratio of transconductances by about dVth / Vov in strong
inversion. The 2 x 1 um mirror units ran at a Vov of 0.14 V with 0.27 V across
them at tt, so 3.2 mV (one sigma across the pair at section 3 sizes) gave a
gain spread near 2 %.

The draw of one group of devices at a time was switched off (mult = 1e12 on
the group) in one-off ngspice runs of the cells alone at tt, seeds 1 to 10,
which are not kept as benches. The next table gives one sigma over mean.

.. list-table::
   :header-rows: 1

   * - Draw switched off
     - cdi n to z
     - cdi p to z
     - cdin n to z
   * - none
     - 1.65 %
     - 2.13 %
     - 1.44 %
   * - NMOS mirrors
     - 0.12 %
     - 1.14 %
     - 0.21 %
   * - PMOS mirror of cdi
     - 1.65 %
     - 2.15 %
     - 1.44 %
   * - cascodes, folds or sinks
     - 1.61 to 1.66 %
     - 2.13 to 2.16 %
     - 1.40 to 1.46 %

The NMOS mirrors set the n to z spread, and the PMOS mirror adds about 1.1 % to
the p to z spread of ``cdi``.

2. Attempts
-----------

Each attempt was run in the same one-off decks, with the nominal n to z lag of
``cdi`` at 1.3 MHz (section 3 sizes, 0.52 deg as built). Seeds 1 to 30 unless
noted. The rows from 2 x 2 to 1 x 2 um ran without the tool's ngspice
compatibility setting, so they draw other samples than the rest.

.. list-table::
   :header-rows: 1

   * - NMOS mirror unit (n path) and bias
     - cdi n to z
     - cdin n to z
     - Lag (deg)
     - Outcome
   * - 2 x 1 um, as built
     - 2.07 %
     - 2.32 %
     - 0.52
     - reference
   * - 2 x 2, 1.5 x 1.5 or 3 x 2 um, both paths (10 seeds)
     - 0.73 to 0.90 %
     - 0.74 to 0.87 %
     - 0.70 to 1.11
     - area costs lag with little gain in Vov
   * - 2 x 4, 1 x 4 or 1 x 8 um, both paths (10 seeds)
     - 0.8 to 11 %
     - 1.4 to 26 %
     - 2.7 to 16
     - mirror leaves saturation, gain 0.78 to 0.99
   * - 1 x 2 um, vcn 0.1 V higher (XMvcn 0.42 x 12 um)
     - 0.59 %
     - 0.80 %
     - 0.86
     - operating point of the whole filter fails gmin stepping
   * - 1 x 2 um, own cascode bias 0.1 V above vcn, n path only
     - 0.77 %
     - 0.85 %
     - 0.85
     - operating point fails in the ``function`` deck at tt
   * - 1 x 1.5 um, n path only
     - 0.94 %
     - 0.96 %
     - 0.71
     - gain 0.983 at ss_cold, operating point fails in the tester deck
   * - 1.5 x 2 um, n path only
     - 0.85 %
     - 0.86 %
     - 0.97
     - best found, not yet in the cells

With vcn raised, the operating point of the whole filter (tester deck at tt)
failed gmin and source stepping and fell back to a transient operating point,
and the trim and the measurement then saw offsets 3 uV apart. The operating
point of the whole filter is marginal as built too: in a one-off run of the
``function`` deck at tt the original cells needed source stepping. Only the
kept sizing was found to converge by gmin stepping in both the tester and the
``function`` decks at tt. Other corners and samples were not checked.

The 1.5 x 2 um units run at a Vov of 0.19 V (ss_cold) to 0.32 V (ff_hot) with
36 to 66 mV of drain voltage over their saturation voltage. A larger Vov needs
a higher cascode bias, which is what upset the operating point, and the PMOS
fold device above the mirror keeps only 0.21 to 0.28 V across it. The p path
of ``cdi`` is as built, because its gain only scales the section's gain.

3. Result
---------

The next table gives one sigma over mean of each gain on the ten samples of the
``cdi_char`` bench at tt (``signoff sim``), before and after. No device was
added, so every sample draws the same numbers as before.

.. list-table::
   :header-rows: 1

   * - Gain
     - Before
     - After
   * - cdi, n to z (row cdi_gain_spread)
     - 1.85 %
     - 0.76 %
   * - cdi, n to zc
     - 1.26 %
     - 0.43 %
   * - cdi, p to z
     - 1.63 %
     - 1.63 %
   * - cdi, p to zc
     - 1.84 %
     - 1.84 %
   * - cdin, n to z (row cdin_gain_spread)
     - 1.86 %
     - 0.99 %
   * - cdin, p to z
     - 0.002 %
     - 0.002 %

The next table gives what the change costs (nominal devices unless noted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - cdi n to z lag at 1.3 MHz, tt (sample mean), deg
     - 0.52
     - 0.97
   * - cdin n to z lag at 1.3 MHz, tt (sample mean), deg
     - 0.50
     - 0.82
   * - cdi n to z lag, ss_cold / ff_hot, deg
     - 0.87 / 0.48
     - 1.34 / 0.92
   * - cdin n to z lag, ss_cold / ff_hot, deg
     - 0.97 / 0.44
     - 1.29 / 0.75
   * - cdi n to z gain, ss_cold / ff_hot
     - 0.9959 / 0.9990
     - 0.9884 / 0.9967
   * - R_in of n at 10 MHz, tt (sample mean), cdi / cdin, Ohm
     - 1267 / 1593
     - 1307 / 1640

After the change, ``loop`` gives a least phase margin of 67.6, 98.1 and
57.4 deg at tt, ss_cold and ff_hot, and ``mcdta`` a least gm_rz of 8608, 8064
and 8368 (set by the unchanged conveyor of section 3). ``function`` at tt
gives a selectivity of 50.5 dB against 50.4 dB before.

The added lag, 0.0079 rad in the first integrator of sections 2 and 3 and
0.0056 rad in section 1, should raise each Q by about Q times the added lag,
some 7 % in sections 2 and 3 and 2 % in section 1, until the lead resistors of
the levels are set for it (Excess phase raised the Q of the notch sections).
This has not been simulated. The ``trimmed`` bench was not rerun.

Both stretch rows stay open at 0.2 %, and the sections are not yet within the
0.5 % of the budget.

4. Loop amplifier offset
------------------------

The terminal offset (5 mV sigma) comes mostly from the NMOS loads of the loop
amplifier's first stage. With their draw switched off it falls from 5.8 to
2.3 mV, with the input pair's switched off only to 5.2 mV (cdin p, seeds 1 to
30). Loads of 2 x 1 um in place of 1 x 0.5 um, with the second stage resized to
the same density, brought it to 3.6 mV, and the same loads on 200 kOhm to
2.9 mV. The first raised R_in at 10 MHz by 18 % and lowered the least phase
margin at ff_hot from 57.5 to 46.1 deg (``loop``) against 45 deg. The second
raised R_in by about 60 %. Neither was kept, so input_offset_mismatch stays
open.
