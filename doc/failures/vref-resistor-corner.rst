V_VG followed the poly resistor corner
======================================

``vref`` made V_VG as a VBE plus a PTAT current from the bank times a
poly resistance. The PTAT part (about 0.24 V) scaled with the absolute sheet
resistance of res_high_po, so V_VG moved with the resistor corner. The signoff
corners pair slow devices with high resistors and fast devices with low ones,
and there the two errors partly cancelled. The crossings that the
specification's ranges allow did not cancel, and ff_hot_rchigh reached
0.879 V against the 0.85 V limit.

1. Cause
--------

The bank's PTAT current is set off chip and does not follow the on-chip
resistors. Its product with the divider resistance (R1 || R2) therefore carried
the +10 % and -12 % of the res corners into the PTAT term, 25 to 30 mV.

2. Fix
------

The PTAT current is now made on chip as dVBE/R0. One unit PNP and eight unit
copies of the same model run at equal currents from matched PMOS sources, and
a five-transistor amplifier forces their two nodes equal, so dVBE = n U_T ln 8
falls across R0. Two copies of the branch current feed the divider, which gives

V_VG = a VBE + 2 (R1 || R2)/R0 x n U_T ln 8,  a = R2/(R1 + R2)

R0, R1 and R2 are all res_high_po of the same width, so only their ratio
remains. The bank's 5 uA now biases only the amplifier tail and the start-up
sink. The start-up pulls the common gate line down while the core carries no
current, and it releases when the core current lifts its sense node to VDD.
Without it the core stays off at tt and ss_cold in the start-up transient.

3. Figures
----------

The table below gives the ``vref`` bench at the three signoff corners and the
four crossings, before and after the change (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - V_VG before (V)
     - V_VG after (V)
     - Noise at 1 MHz (nV/rtHz)
     - PSRR at 1 MHz (dB)
     - Drift (mV)
     - Start-up (us)
   * - tt
     - 0.809
     - 0.800
     - 5.1
     - 83.7
     - 4.8
     - 45.8
   * - ss_cold
     - 0.825
     - 0.797
     - 3.7
     - 84.1
     - 4.8
     - 56.8
   * - ff_hot
     - 0.776
     - 0.796
     - 7.2
     - 81.6
     - 4.8
     - 36.7
   * - ss_cold_rclow
     - 0.764
     - 0.795
     - 7.0
     - 75.1
     - 5.5
     - 38.4
   * - ff_hot_lowvdd
     - 0.768
     - 0.795
     - 7.2
     - 76.4
     - 4.7
     - 37.6
   * - ff_hot_rchigh
     - 0.879
     - 0.796
     - 3.8
     - 88.7
     - 4.2
     - 57.3
   * - ss_hot_lowvdd
     - 0.837
     - 0.799
     - 4.2
     - 83.8
     - 4.8
     - 56.1

The ``function`` bench gives vg_v of the whole filter as 0.800 V at tt,
0.797 V at ss_cold and 0.796 V at ff_hot (schematic).

The next table gives the remaining figures of the cell at tt, ss_cold and
ff_hot. The supply current is the operating point of the cell's own VDD with
the real bank (schematic, scratch deck), and the bank's 5 uA is not in it. The
loop gain is taken at the amplifier output by double injection (schematic,
scratch deck).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - supply current (uA), 13.0 at tt before
     - 7.5
     - 5.5
     - 9.6
   * - loop gain at 10 Hz (dB)
     - 30.4
     - 29.9
     - 30.3
   * - loop crossover (MHz)
     - 0.71
     - 0.79
     - 0.63
   * - phase margin (deg)
     - 84.5
     - 83.7
     - 84.9

V_VG moves less than 1 mV from 1.62 V to 1.98 V at each of the three corners.
Over the 10 mismatch samples at tt, one sigma of V_VG is 5.8 mV against 6.0 mV
before (schematic, scratch deck). The amplifier offset reaches vg multiplied by
about 5.3.
