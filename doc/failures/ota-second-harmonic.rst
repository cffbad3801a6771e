OTA second harmonic at 1 MHz (open)
===================================

With the rebuilt OTA the filter's THD at 2 uA peak is 0.97 % at tt, 1.00 % at
ss_cold and 1.34 % at ff_hot (``thd``, schematic), against the specification's
1 % and 0.73 % at worst before. The second harmonic dominates (-38 to -41 dB at
IOUT), where the earlier cell left -48 to -64 dB.

Cause. Every OTA in the levels is driven single-ended (inn on vg), so the
pair's sources carry half the input as a common-mode swing. At 1 MHz that swing
drives current into the capacitance on the source nodes, and the common-mode
and differential parts of the pair current mix into a second harmonic. At
10 kHz the OTA's HD2 is -86 dB; at 1 MHz it is -48 dB at units 79 and 38 mV
(tt, one OTA driven from a voltage source, schematic). Exchanging parts with
the earlier cell shows where it comes from: the earlier pair and degeneration
with the new mirrors give -65.7 dB, the new stacked diode and long channels
alone bring -45.8 dB, and the source lead capacitors on the earlier
degeneration bring -41.1 dB. The pair cascodes and the new pair are not
involved.

Attempts, each a whole-filter transient at a fixed code (scratch runs of the
``thd`` netlist, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - THD tt / ss_cold / ff_hot
     - Why it missed
   * - Committed cell
     - 0.97 / 1.00 / 1.34 % (``thd`` bench)
     - as above
   * - Channels at L 1.5 um, diode 0.8 um
     - - / 1.23 / 1.28 %
     - OTA HD2 at 1 MHz only from -48.8 to -54.5 dB; the loop lifts it
   * - No lead capacitors, lead moved into the levels' resistors
     - 1.37 / - / 1.64 %
     - the channels' own capacitance then carries the common mode

Status. The cell's second harmonic is not fixed. The filter's THD now meets
the specification at every corner and cold crossing through a lower swing on
section 3's g22 (``doc/failures/thd-cold-fast.rst``). The temperature law needs the stacked diode, and the
earlier, smaller degeneration that keeps the second harmonic low does not give
it. A degeneration whose capacitance to ground is small, or a pair driven
differentially, is the next step.
