OTA transconductance did not follow the PTAT bias
=================================================

The filter's omega0 is Gm/C with a PTAT tail current, so each OTA's Gm per tail
current must fall as 1/T. In the earlier ``ota`` it fell only as T^-0.52 (tt)
and T^-0.35 (ss): at a fixed code the section 3 OTA lost 16.7 % of Gm from the
27 C, 1.8 V trim point to ss_cold, and the trimmed filter missed its centre
frequency by 18.4 % there (``trimmed``, schematic).

1. Cause
========

Four terms added up. The input pair ran at L 0.25 um with a slope factor near
1.4, so its gm per ampere rose with T. The degeneration channels' conductance
per diode ampere rose as T^0.5, because the diode sat at Vds = Vgs while the
channels sit near zero Vds, and the ratio of the two currents moves with Vgs
and so with T. The PMOS copies saw a different Vds from their diodes, and the NMOS
output mirror went into triode at -40 C. The supply moved Gm by 2.8 % through
the same Vds mismatches and through the pair's own drain voltage.

2. Changes
==========

The cell keeps its ports and its function. The changes are listed below.

- The degeneration diode is a stack: an 8x wide upper device holds the lower
  one at a Vds of 60 to 85 mV, close to the channels' own, so the channels'
  conductance follows the diode current. Pair, channels and diode use fingers
  of 7.9 um or wider at units 9, so every OTA sits in the same model bins and
  Gm per ib is flat with units. The channels' L (2.5 um against 1.1 um for the
  diode) sets the remaining drift over T.
- The pair has cascodes whose gate rides on the sources' midpoint, so its Vds
  no longer follows VDD.
- Both sides of each mirror have low-voltage cascodes, so every diode and its
  copies see one Vds. The gates come from replica stacks of the mirror fingers,
  which keep the fingers saturated from ss, -40 C to ff, 85 C.
- The degeneration diode is fed by 1/7 copies of the two PMOS diodes, whose
  signal cancels, so its current is a fixed share of the tail with no bias
  branch of its own.
- The NMOS mirror runs 1 : 2, so its input branch carries half the output
  current. With the degeneration feed this brings the OTA's own supply current
  from 8.3 ib to 6.6 ib at tt. The tails and the class-A output copies are as
  before.
- Two grounded MIM capacitors on the pair's sources keep the phase of Gm at
  1 MHz at the earlier cell's value, which the levels' lead resistors assume
  (note "OTA mirrors too slow for the biquads").
- The enable switches only the tails, so the bias stacks stay settled (note
  "Test oscillation ran away at ss").
- Every m= carries mult=, and the units parameter replaces u.

No change of the bank's bias law was made. The residual drift is a sag of
about 1 % at both ends of the range, which a monotonic law cannot cancel; a
share of constant current on the trimmed master large enough to move it would
also push the trim step over 1.6 % at 85 C.

3. Results
==========

The OTA bench drives the section 3 OTA (units 95) from the real bank with the
PTAT reference, code 16. Figures are in percent of Gm at the corner's process,
27 C and 1.8 V (``ota``, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm_temp_pct
     - gm_supply_pct
     - gm_corner_pct
     - Earlier cell, the same three
   * - tt
     - 1.75
     - 0.85
     - 0.00
     - 12.86, 2.80, 0.00
   * - ss_cold
     - 1.65
     - 0.87
     - 1.62
     - 14.23, 2.94, 16.75
   * - ff_hot
     - 1.81
     - 0.82
     - 1.39
     - 11.45, 2.68, 8.07

Other figures of the cell are given below (tt, 27 C, schematic, ideal PTAT ib
unless the bench is named).

.. list-table::
   :header-rows: 1

   * - Figure
     - New cell
     - Earlier cell
   * - Gm at units 95 (``ota`` bench)
     - 271.8 uS
     - 271.9 uS
   * - Gm per ib, units 78 to 95
     - 22.67 /V
     - 22.67 to 22.72 /V
   * - Gm per ib, units 9 to 22
     - 22.20 to 22.55 /V
     - 23.21 to 23.60 /V
   * - Own supply current
     - 6.6 ib
     - 8.3 ib
   * - HD3 at 12.1 uA peak, ss, -40 C, 1.62 V
     - -41.0 dB
     - -37.2 dB
   * - Phase of Gm at 1 MHz, units 95 / units 9
     - -0.35 / -3.4 degrees
     - -0.37 / -0.45 degrees
   * - Input capacitance, units 95
     - 215 fF
     - 162 fF
   * - Gm change with the output at 0.5 or 1.1 V
     - 0.3 % or less
     - up to 2.0 %

The whole filter after the tester's trim at 27 C is given below (``trimmed``,
schematic, no mismatch samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc error
     - Gain
     - Flatness
     - Rejection low / high
   * - tt
     - 15
     - 0.96 %
     - 13.55 dB
     - 1.37 dB
     - 50.6 / 48.1 dB
   * - ss_cold
     - 22
     - 3.65 %
     - 13.04 dB
     - 1.41 dB
     - 47.7 / 50.3 dB
   * - ff_hot
     - 9
     - 0.75 %
     - 13.69 dB
     - 1.51 dB
     - 50.9 / 47.7 dB

At ss_cold about 2 % of the 3.65 % is the tester's code, two codes below the AC
centre at 27 C; the rest is the drift from 27 C, 1.8 V to -40 C, 1.62 V.

The new cell raises the filter's THD to 1.00 % at ss_cold and 1.34 % at ff_hot
(``thd``, schematic) through its second harmonic at 1 MHz, which is still open
(note "OTA second harmonic at 1 MHz (open)"). Power at tt is 2.63 mW, down from
2.82 mW (``thd``, schematic).
