Spurious peak of the filter on the extracted section 2 (fixed)
==============================================================

Section 2 alone was clean on its extracted layout: DRC and LVS passed and
fn/f0 read 0.52813, 0.52683 and 0.52784 at tt, ss_cold and ff_hot
(``signoff run signoff/bq_hpn.toml``). In the whole filter it was not. With
the extracted core in place of the schematic, the response after trim peaked
at 0.78 MHz, section 2's pole, more than 3 dB above the rest of the passband,
so the centre frequency read 0.776 MHz at tt (22.4 %) and 0.782 MHz at
ff_hot (21.8 %). The same commit with section 2 as its schematic gave 0.76 %
at ff_hot (``trimmed --samples 0``, scratch runs of commit 214d505).
Raising the lead resistors from 16.6 to 41.5 Ohm moved it only to 21.9 %.

Cause
-----

The deck of the ``bq_hpn`` bench (section 2 alone, 100 kOhm source, section
3's input cell as load) was run at tt with groups of the extracted
capacitances removed, and section 2's pole read from z1: its frequency at the
peak and Q as that frequency over the -3 dB width. These are one-off runs of
the extraction of commit e15db68, not kept as benches.

.. list-table::
   :header-rows: 1

   * - Netlist
     - f0 (MHz)
     - Q
     - Notch (MHz)
   * - schematic
     - 0.7921
     - 9.34
     - 0.4205
   * - extracted
     - 0.7714
     - 13.16
     - 0.4074
   * - extracted, couplings inside each cell removed
     - 0.7701
     - 9.34
     - 0.4079
   * - extracted, couplings between the cell ports removed
     - 0.7857
     - 12.23
     - 0.4152
   * - extracted, only the capacitances to the supplies kept
     - 0.7839
     - 8.90
     - 0.4157

Two faults sat in the drawn cells, and one in the section.

1. Couplings inside the cells add excess phase. Those of the two 78-unit OTAs
   g12 and g22 raised Q by about 1.7 each, those of cdi and the conveyor by
   about 0.5 each. The largest single term was the 71 fF between the PMOS
   diode nodes d1 and d2, which carry the signal in antiphase and ran on
   neighbouring channel tracks. Removing it alone brought Q to 11.8.
2. Each OTA's input trunks inp and inn ran side by side over the cell's
   height, which coupled z1 and z2 to vg by 125 and 109 fF. The vg node is
   held only by vref and its 10 pF, so it followed the z nodes, and every OTA
   referred to it. Removing these two terms raised f0 by 1.3 %.
3. The drawn z1 and z2 nodes carry 0.85 and 0.77 pF more than the schematic,
   1.8 % of the integrating capacitance, which lowered f0 by as much.

Fix
---

- ``layout/bq_hpn.py`` never places an antiphase pair (d1 and d2, inp and
  inn) on neighbouring tracks or trunks. The z to vg couplings fell to 6.6 and
  5.8 fF and d1 to d2 to 19 fF.
- The lead resistors R1 and R2 were raised from 16.6 to 75 Ohm (40 x 62 um),
  so their phase lead cancels the drawn cells' excess phase.
- The MIM units were made 29.49 um (43.96 pF each array), so the z nodes
  with their wiring keep the 44.7 pF that the section was tuned on.

The next table compares section 2 on its extracted layout after the fix
with its schematic before it, in the same deck (one-off runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz), schematic / extracted
     - Q, schematic / extracted
     - Notch (MHz), schematic / extracted
   * - tt
     - 0.7921 / 0.7916
     - 9.34 / 9.34
     - 0.4205 / 0.4183
   * - ss_cold
     - 0.6959 / 0.7003
     - 9.38 / 9.29
     - 0.3694 / 0.3690
   * - ff_hot
     - 0.8781 / 0.8745
     - 9.60 / 9.87
     - 0.4659 / 0.4616

The whole filter on the extracted section 2, ``signoff sim
signoff/mekband.toml trimmed --corner tt --samples 0`` on an earlier step of
the fix (leads of 78 Ohm, d1 and d2 still side by side at one channel's end,
Q 9.29 at tt in the table's deck), read a centre
frequency error of 0.43 %, gain 13.31 dB, passband flatness 1.38 dB and
rejection 50.5 and 47.6 dB, against 0.40 %, 13.28 dB, 1.36 dB, 50.4 and
47.7 dB of the whole filter on the schematic of section 2 before the fix (the
clean-clone run of commit a1d33db).

In ``signoff run signoff/mekband.toml`` on the same step (commit 5edd949) the
whole filter after trim read fc errors of 0.43, 3.27 and 0.45 %, passband
flatness 1.38, 1.37 and 1.38 dB and gain 13.31, 13.23 and 13.60 dB at tt,
ss_cold and ff_hot. The same run caught one bench still on section 2's
schematic: the ``testmode`` bench took its reference fc from a whole-filter
AC run without section 2 among its cells, so its count errors rose to 1.50 %
at tt and 1.78 % at ff_hot. That bench now lists section 2, and the bench
helper refuses a whole-filter netlist in which the drawn section 2 is not
the extracted one.

The schematic of section 2 now holds the drawn values, so alone it runs at Q
7.55 and 1.6 % above its f0 at tt. It is only the source for LVS, and no
bench simulates it in the whole filter.

The extracted netlist has 1862 device lines and about 3000 capacitances, against
330 device lines in the schematic. A 10 us run of the ``function``
deck took 88 s on it against 20 s on the schematic, and the ``trimmed``
bench at tt took 24 min against 5.6 min (the last on 8 busy cores in a
clean-clone run, the first on an idle machine). The whole ``signoff run
signoff/mekband.toml`` took 89 min against about 17 min before.

Loop margin with the drawn terminal capacitance
-----------------------------------------------

The extraction puts 0.50 pF on n1 and 0.44 pF on p2, where the ``loop``
bench had assumed 50 fF of wiring. With 0.5 pF at every terminal the least
phase margin is 57.8 deg at tt and 46.5 deg at ff_hot (cdi, p terminal),
against 45 deg, so the bench now uses 0.5 pF.
