Input regulation lost at 85 C and 1.62 V
========================================

At ff, 1.62 V and 85 C the gain after trim read 14.83 dB at 1 MHz against
the 14.4 dB maximum, and 13.66 dB at ff_hot (``trimmed``, trim code 9,
section 2 extracted, sections 1 and 3 schematic). The Q of each section,
read from V(z1) over the section's own input current in a copy of the same
AC deck with a 0 V source between sections, is given in the table below.

.. list-table::
   :header-rows: 1

   * - Section
     - Design Q
     - ff_hot
     - ff, 1.62 V, 85 C
   * - 1 (cdin)
     - 3.939
     - 4.31
     - 4.63
   * - 2 (cdi, drawn)
     - 8.656
     - 10.26
     - 16.34
   * - 3 (cdi)
     - 8.656
     - 8.99
     - 10.19

1. Cause
========

The fold nodes of the input cells sit at vc2 plus the source-gate voltage of
the fold cascode (XMdp, XMdn). vc2 hangs below VDD by the diode XMvcp and
300 kOhm of res_high_po carrying one PTAT unit current. With the supply at
1.62 V the drop grows with temperature (1.19 uA x 300 kOhm at 85 C) while the
weak-inversion cascode's voltage falls, so at 85 C the fold nodes drop to
0.70 V, under vg. The common-gate input device (XMgp, XMgn) then has 3 mV
across it and is in triode, and the loop amplifier's output rests at VDD. The
terminal is held only by the 1/gm of the fold cascode.

The table below gives the operating point of ``cdi_char`` (schematic, each
cell at its sizes in the levels).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff, 1.62 V, 85 C
   * - cdi fold node fp (V)
     - 0.943
     - 0.938
     - 0.986
     - 0.703
   * - cdi input device Vds (mV)
     - 143
     - 138
     - 186
     - 3
   * - cdi p offset from vg (mV)
     - -0.14
     - -0.32
     - -0.14
     - -99.4
   * - cdin n offset from vg (mV)
     - -0.14
     - -0.31
     - -0.14
     - -102.4
   * - cdi n to z lag at 1.3 MHz (deg)
     - 0.52
     - 0.87
     - 0.48
     - 1.61

The same holds in the whole filter: at the crossing n1 of sections 1, 2 and 3
rests at 0.693, 0.687 and 0.694 V, with vg at 0.795 V. The
unregulated terminals add lag inside each section's loop, which raises Q.
They also swing with the signal (32 kOhm from IIN to section 3's n1 at 1 MHz
against 1.2 kOhm when regulated), and that swing reaches vg through the gate
capacitance of the loop amplifiers and from there every OTA, so section 3's
cdi alone moved section 1's Q from 4.63 to 4.39. The cdin p terminal and the
conveyor stay regulated, because their fold cascode ends on z, which pulls the
fold node up through the cascode in triode. The ``function`` bench watches
only the cdin p terminal, which is why the whole filter looked sound.

The fold node must stay 0.1 V above vg when hot and 0.1 V inside the fold
source's headroom at ss, -40 C, a window of about 0.23 V at 1.62 V, while the
default fold node moves 0.24 V between those corners. In cdi, vc2 also cannot
rise above vcq, the gate of the z outputs' second PMOS cascode, which already
leaves the first cascode only 40 to 70 mV beyond saturation at -40 C.

2. Candidate fix, left out
==========================

cdin dropped vc2 by 40 kOhm instead of 300 kOhm; it has no PMOS z outputs, so
vcq is not needed. Section 3's cdi (through ``mcdta``) ran the fold
parameters of cdi at wfold 1.2 um (fold cascode width) and ldrop 2.15 um
(2 kOhm from vcq to vc2), on section 2's cells as they were before its own
mend: vcq stays where it is, and the narrower cascodes, in
moderate inversion, raise the fold node most when hot and least when cold.
The extraction of section 2 was byte-identical and ``signoff run
signoff/bq_hpn.toml`` passed with it.

It met the gain at the crossing, but on the ten mismatch samples at tt
(``trimmed``, same draws as before, the cdin drop split over its two
resistors so that the draw order holds) it worsened two rows that are
already missed: centre_frequency_mismatch from 7.50 % to 8.43 % (4 of 10
outside against 3) and passband_flatness_mismatch from 5.27 dB to 6.12 dB,
both on sample 5. gain_mismatch improved (12.79 to 14.47 dB against 12.05 to
15.87 dB) and input_offset_mismatch held at 13.5 mV. The change was
therefore taken out again, and the cells are as before. The figures below are
those of the candidate.

3. Attempts
===========

Each attempt was judged in scratch copies of ``cdi_char`` at nine supply,
temperature and process points and of the trimmed AC deck at the crossing
(schematic, section 2 extracted).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 100 kOhm drop in cdin, cdi and both conveyors
     - regulation back, Q 4.32 and 9.29 at the crossing; in cdi vcq rises
       and the first z cascode falls 50 mV into triode at -40 C; fold node
       only 0.85 V when hot
   * - cdi with 1 um fold cascodes and a 10 kOhm shift, cdin at 40 kOhm
     - fold node 0.924 to 1.098 V over all points, Q 9.54 for section 3 at
       the crossing; n to z lag at tt 0.68 deg against 0.52
   * - cdi with 1.2 um cascodes and a 2 kOhm shift, cdin at 40 kOhm
       (candidate)
     - fold node 0.907 to 1.085 V, Q 4.37 and 9.40 at the crossing, gain
       13.88 dB after trim; mismatch rows worse, left out
   * - candidate cells, both conveyors also at 40 kOhm
     - Q 4.37 and 9.45, no gain; conveyor z resistance halves at tt, not kept

4. Figures
==========

The table below gives the whole filter after trim (``trimmed``, schematic,
section 2 extracted) before and with the candidate, as gain at 1 MHz (dB), fc
error (%) and passband flatness (dB).

.. list-table::
   :header-rows: 1

   * - Point
     - Gain before
     - Gain after
     - fc error before
     - fc error after
     - Flatness before
     - Flatness after
   * - tt
     - 13.31
     - 13.37
     - 0.44
     - 0.44
     - 1.38
     - 1.39
   * - ss_cold
     - 13.23
     - 13.28
     - 3.30
     - 3.31
     - 1.37
     - 1.33
   * - ff_hot
     - 13.58
     - 13.66
     - 0.45
     - 0.46
     - 1.39
     - 1.40
   * - ff, 1.62 V, 85 C
     - 14.83
     - 13.88
     - 19.8
     - 20.7
     - 1.86
     - 1.37
   * - tt, 1.62 V, 85 C
     - 13.87
     - 13.35
     - 20.9
     - 21.5
     - 1.80
     - 1.28

The fc error at the crossings stays high because section 2 keeps its own
fault: its cdi (default fold bias) still loses regulation, its Q reaches 14.8,
and its peak at 0.78 MHz becomes the passband maximum that the -3 dB edges
are taken from. Its fix is the same fold bias in ``levels/bq_hpn.spice`` and
the layout. The conveyors keep a fold node of 0.83 V at the crossing,
which holds their input but leaves 2.3 to 3.1 MOhm at z, so ``mcdta`` reads
gm x Rz 535 there (416 before), below the 750 of the corners.

In the same AC deck at ff, 1.62 V and 85 C the candidate gave Q 4.37, 14.8
and 9.40 (4.63, 16.3 and 10.2 before). Section 3 stayed above its ff_hot value
of 8.99 because its narrower fold cascodes lag more when hot (n to z lag of
0.78 deg at 1.3 MHz against 0.48 deg at ff_hot before the change).

The candidate had costs at the sign-off corners, given in the table below
(schematic, section 2 extracted in the whole-filter benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``thd`` thd_pct at tt, ss_cold, ff_hot
     - 0.816, 0.979, 0.864
     - 0.829, 0.991, 0.888
   * - ``thd`` power_mw at tt
     - 2.242
     - 2.241
   * - ``mcdta`` gm_rz at tt, ss_cold, ff_hot
     - 5626, 5307, 5146
     - 2733, 2457, 2504
   * - ``loop`` phase_margin_deg at tt, ss_cold, ff_hot
     - 57.8, 95.9, 46.4
     - 57.8, 95.9, 46.4
   * - cdi n to z lag at 1.3 MHz, tt (deg)
     - 0.52
     - 0.61

With the candidate the least gm x Rz was cdin's z: with its fold node 0.2 V higher, the fold
source's cascode has 0.2 V less across it and its output resistance halves
(z resistance 12 MOhm at tt against 25 MOhm).

A fix that keeps the mismatch rows must keep the fold cascodes' gm: a
vg-referenced bias for vc2 would hold the fold node without narrowing them,
but it adds devices to cdi and so needs section 2's layout as well.
