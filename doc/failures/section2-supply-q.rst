Q of the drawn section 2 at low supply (fixed)
==============================================

After trim, the whole filter on the extracted section 2 put its centre
frequency 20.9 % low at tt, 1.62 V and 85 C (fc 0.79065 MHz, ``signoff sim
signoff/mekband.toml trimmed --corner tt --samples 0 --at vdd=1.62 --at
temp=85`` on commit 7a537a1). Section 2's pole Q had risen far above the
design value of 8.656, so its lobe near 0.79 MHz stood more than 3 dB over the
passband and the -3 dB band closed round it. The same fault showed at ff and
ss with 1.62 V and at ff with -40 C. The sign-off corners did not show it,
because there the Q stayed between 9.3 and 10.1.

1. Cause
========

Section 2 alone was run in a copy of the ``bq_hpn`` bench deck (100 kOhm
source, section 3's input cell as load, trim code 16). Q was fitted as a
biquad to the z1 response between 0.7 and 1.4 times the pole frequency, and it
agrees with the peak frequency over the -3 dB width within 0.1 %. These are
one-off runs, not kept as benches. The table below gives Q before the fix.

.. list-table::
   :header-rows: 1

   * - Devices, VDD, temperature
     - Extracted
     - Schematic
   * - tt, 1.8 V, 27 C
     - 9.28
     - 7.52
   * - tt, 1.62 V, 27 C
     - 11.93
     - 7.99
   * - tt, 1.62 V, 85 C
     - 12.12
     - 7.79
   * - ff, 1.62 V, 85 C
     - 14.52
     - 8.35
   * - ff, 1.62 V, -40 C
     - 11.34
     - 8.35
   * - ff, 1.98 V, -40 C
     - 11.22
     - 8.22
   * - ss, 1.62 V, 85 C
     - 10.29
     - 7.32
   * - ss, 1.62 V, -40 C
     - 9.23
     - 7.43
   * - ff, 1.98 V, 85 C
     - 9.84
     - 7.83

Most of the rise follows the supply. Removing groups of the extracted
capacitances at tt, 1.8 V against 1.62 V (27 C) and at ff, 1.62 V, 85 C
singled out the node n1, the n terminal of cdi, where g11 and g22 deliver
their currents. Without the 0.43 pF of couplings on n1, Q read 9.13, 9.87 and
10.96, against 9.28, 11.93 and 14.52 with them. Moving those couplings to
ground instead kept most of the rise (11.23 at 1.62 V), so it is the
capacitance on n1 that matters, not the nodes it couples to.

The reason is that cdi loses regulation at 1.62 V. The fold node fn sits at
vc2 plus one PMOS gate-source voltage, and vc2 hangs from the vcp diode below
VDD, so fn follows VDD. The terminal n is held at vg, 0.8 V. At 1.8 V and tt,
the common-gate device XMgn has 138 mV across it. At 1.62 V this falls to
4 mV at tt, 27 C and 3 mV at ff, 85 C, the loop amplifier's output rails at
VDD, n1 drops to 0.78 and 0.70 V, and the impedance at n1 near f0 rises from
1.5 kOhm to 36 to 66 kOhm. With about 0.5 pF on n1 this gives several degrees
of lag. The schematic carries less capacitance on n1 and moves less. The p
terminal of cdi and the conveyor's p2 lose their headroom the same way.

With the supply dependence removed, the rest of the spread follows the
passives. At tt devices, 1.8 V and 27 C, poly and MIM low raise Q from 8.62 to
9.85, while ff devices at nominal poly and MIM read 8.61 (lead of 99 Ohm).
Cold raises Q by about 0.6 and hot lowers it by about 0.5.

2. Fix
======

- ``cdi`` has three new parameters whose defaults keep every other instance
  as it was: ``wfold`` and ``lfold`` size the fold devices XMdp and XMdn, and
  ``ldrop`` is the length of XRsh2. Section 2's cdi uses 4 x 0.5 um folds,
  which run about 0.2 V of overdrive, and a 15 kOhm XRsh2. Both raise fn and
  fp. In the schematic operating points, XMgn keeps 167 mV at tt, 1.62 V,
  27 C and 84 mV at ff, 1.62 V, 85 C (saturation at 87 mV), and n1 holds
  0.795 V there against 0.701 V before.
- ``conveyor`` has the new parameter ``lhead``, the length of XRsh1. Section
  2's conveyor uses 145.38 um (135 kOhm), which lifts its fold node by about
  0.1 V. XMgp still ends near triode at 1.62 V and 85 C (52 mV at ff), but its
  loop now holds p2 at 0.795 V.
- The lead resistors XR1 and XR2 are 40 x 95 um (115 Ohm), so the extracted
  section's Q stays near the design value at every crossing (section 5).

3. Attempts
===========

Each attempt below was run in the one-off deck of section 2 named above, on
the merged extraction, with the parameters edited in the netlist for the
first five.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Q at tt 1.8 V 27 C / tt 1.62 V 27 C / ff 1.62 V 85 C / ss 1.62 V -40 C
     - Result
   * - cdi folds 2 x 0.5 um
     - 9.60 / 9.84 / 11.38 / 9.43
     - supply dependence at tt gone, ff at low supply still high
   * - cdi folds 1 x 0.5 um, 1 x 1 um
     - 10.11 / 10.46 / 12.69 / 9.80 and 13.45 / 14.24 / 20.35 / 11.91
     - a narrower fold adds its own lag
   * - cdi and conveyor folds 2 x 0.5 um
     - 10.49 / 10.91 / 12.25 / 10.15
     - the conveyor's fold carries the signal into z2, so its lag adds
   * - cdi folds 2 x 0.5 um, conveyor drop cut to 200 kOhm
     - 9.67 / 9.97 / 10.92 / 9.47
     - kept, the conveyor part as a shorter XRsh1
   * - cdi folds 4 x 0.5 um, XRsh2 short, conveyor drop cut
     - 9.52 / 9.78 / 10.58 / 9.35
     - kept
   * - the same drawn, ``make extract``, leads 75 Ohm
     - 9.49 / 9.74 / 10.56 / 9.32
     - ff at -40 C 11.70 (1.62 V) and 11.53 (1.98 V)
   * - leads 87, 93 and 99 Ohm
     - 9.03, 8.82 and 8.62 at tt 1.8 V 27 C
     - 99 Ohm kept, ff at -40 C 10.65 (1.62 V)
   * - leads 115 Ohm, after section 3's OTA currents changed
     - whole filter, section 5
     - kept

4. Results
==========

The next table gives section 2's Q after the fix, in the same deck, on the
extraction of the drawn layout and on the schematic.

.. list-table::
   :header-rows: 1

   * - Devices, VDD, temperature
     - Extracted
     - Schematic
   * - tt, 1.8 V, 27 C
     - 8.62
     - 7.00
   * - tt, 1.62 V, 27 C
     - 8.83
     - 7.08
   * - tt, 1.62 V, -40 C
     - 9.31
     - 7.31
   * - tt, 1.62 V, 85 C
     - 8.43
     - 6.93
   * - tt, 1.98 V, -40 C
     - 9.19
     - 7.21
   * - tt, 1.98 V, 85 C
     - 8.00
     - 6.74
   * - ss, 1.62 V, -40 C
     - 8.43
     - 6.86
   * - ss, 1.62 V, 85 C
     - 7.61
     - 6.46
   * - ss, 1.98 V, -40 C
     - 8.23
     - 6.75
   * - ss, 1.98 V, 85 C
     - 7.18
     - 6.28
   * - ff, 1.62 V, -40 C
     - 10.65
     - 7.87
   * - ff, 1.62 V, 85 C
     - 9.60
     - 7.51
   * - ff, 1.98 V, -40 C
     - 10.49
     - 7.74
   * - ff, 1.98 V, 85 C
     - 9.24
     - 7.34

The whole filter after trim is given in the last table, from ``signoff sim
signoff/mekband.toml trimmed --samples 0`` at each corner and with ``--at
vdd=1.62,1.98 --at temp=-40,85``. The figures before the fix are from the
same command on commit 7a537a1 where it was run. At ff_hot the bench now stops
on its offset probe check, which finds 2.8 uV between the trim run's first
transient point and the later operating point (-0.13846 against -0.14123 mV)
with the same trim code, 9. The ff figures are read with the bench's own
functions from the AC data of that run. An ``op`` and the first point of a
``tran`` in one deck of the same netlist differ by 2.9 uV too.

.. list-table::
   :header-rows: 1

   * - Corner
     - fc error (%), before / after
     - Gain (dB)
     - Flatness (dB)
   * - tt, 1.8 V, 27 C
     - 0.44 / 0.14
     - 13.24
     - 1.50
   * - tt, 1.62 V, -40 C
     - \- / 1.88
     - 13.46
     - 1.53
   * - tt, 1.98 V, -40 C
     - \- / 0.35
     - 13.35
     - 1.50
   * - tt, 1.62 V, 85 C
     - 20.9 / 2.24
     - 14.00
     - 1.75
   * - tt, 1.98 V, 85 C
     - \- / 1.30
     - 13.03
     - 1.47
   * - ss_cold (1.62 V, -40 C)
     - 3.30 / 2.98
     - 13.14
     - 1.50
   * - ss, 1.98 V, -40 C
     - \- / 1.58
     - 12.94
     - 1.47
   * - ss, 1.62 V, 85 C
     - \- / 3.11
     - 13.05
     - 1.58
   * - ss, 1.98 V, 85 C
     - \- / 2.13
     - 12.43
     - 1.57
   * - ff, 1.62 V, -40 C
     - \- / 0.17
     - 13.71
     - 1.61
   * - ff, 1.98 V, -40 C
     - \- / 1.73
     - 13.50
     - 1.58
   * - ff, 1.62 V, 85 C
     - 19.8 / 0.30
     - 14.88
     - 1.80
   * - ff_hot (1.98 V, 85 C)
     - 0.45 / 0.63
     - 13.52
     - 1.47

The gain of 14.88 dB at ff, 1.62 V and 85 C is over the 14.4 dB limit. It was
14.83 dB before the fix, so it does not come from section 2.

5. Leads after section 3's change
=================================

The tables of sections 3 and 4 are for 99 Ohm leads, before section 3's g12
and g22 were moved to half and twice their bank current for THD
(``doc/failures/thd-cold-fast.rst``). With that change the clean-clone CI run
of 38945b2 read 18.0 % at ff, 1.62 V, -40 C: section 2's lobe at 0.80 MHz
stood 1.72 dB over the 1 MHz gain and the -3 dB band closed round it. With
115 Ohm leads the lobe stands 1.30 dB over it there and the centre frequency
is 0.25 % off. The table below gives the trimmed filter with 115 Ohm leads
(``signoff sim signoff/mekband.toml trimmed --samples 0`` at every crossing,
work tree on top of 38945b2, schematic with section 2 extracted).

.. list-table::
   :header-rows: 1

   * - Devices
     - fc error (%) at -40 C 1.62 / 1.98 V, 85 C 1.62 / 1.98 V
     - Gain (dB), same order
   * - tt
     - 1.81 / 0.26 / 1.78 / 1.19
     - 13.22 / 13.12 / 13.89 / 12.82
   * - ss
     - 2.85 / 1.48 / 2.59 / 1.91
     - 12.94 / 12.73 / 12.99 / 12.26
   * - ff
     - 0.25 / 1.83 / 0.09 / 0.72
     - 13.43 / 13.25 / 14.70 / 13.27

The gain of 14.70 dB at ff, 1.62 V, 85 C stays over the limit and is not
section 2's (note Input regulation lost at 85 C and 1.62 V).

