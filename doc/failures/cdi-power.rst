Input cells: supply current, gain spread and output DC
=====================================================

The first landing drew 1580 uA at tt, of which the differencing inputs and the
followers took about 800 uA. Their mirror gains also spread by several percent
over mismatch, and the output carried 1.48 uA of DC at ff_hot. All figures
below are schematic.

1. Supply current
-----------------

Cause. Every cell ran each terminal at the same class-A current, 20 uA in
sections 1 and 2 and 30 uA in section 3, although the input terminals of
sections 1 and 2 carry 2 uA peak and the output follower 3 uA. The second cell
of every section had an n terminal that nothing drives, with its sink, fold
source and loop amplifier still biased. The follower that dumps R1's current
to VDD had an output sink that only wasted current.

Fix. The second cell of each section is ``conveyor``, a single regulated input
whose fold current is taken back out of z by a cascoded sink of the same unit.
``cdi``, ``cdin``, ``conveyor`` and ``cfollow`` take the sink of each terminal
and the folded leg as parameters, in units of ib/4. The levels size each sink
to at least 2.6 times the peak current of its terminal (AC with 2 uA at IIN,
tt) and each leg that reaches an output to at least 1.4 times it. The
low-current terminals keep 9 units (10 in the follower), because with 6 units
the pole of the terminal came close to the loop crossover and the phase margin
at ff_hot fell to 49.6 deg. Every bank output for these cells is 32 units
(4 uA).

The table below gives the supply current of each input cell (whole-filter
transient at tt, code 16, each block's VDD through its own 0 V source).

.. list-table::
   :header-rows: 1

   * - Instance
     - Before (uA)
     - After (uA)
   * - section 1, first cell (cdin)
     - 93.2
     - 68.4
   * - section 1, second cell (conveyor)
     - 93.2
     - 41.9
   * - section 2, first cell (cdi)
     - 113.2
     - 105.8
   * - section 2, second cell (conveyor)
     - 93.2
     - 43.9
   * - section 3, first cell (cdi)
     - 169.4
     - 151.4
   * - section 3, second cell (conveyor)
     - 139.1
     - 56.1
   * - output follower
     - 61.1
     - 24.7
   * - R1 follower
     - 12.8
     - 12.8
   * - whole filter
     - 1580
     - 1278

The R1 follower's output sink draws from VDD through its out pin and is not in
its own figure. It fell from 20 to 6 units. The ``thd`` bench gives 2.28 mW at
tt against 2.82 mW before.

2. Current gain over mismatch
-----------------------------

Cause. No m= copy carried mult=, so the kit drew one unit's spread for all
copies, and the NMOS mirror units were 1.2 x 0.35 um. The n to z gain of cdi
spread by 8.7 % (one sigma, cell alone at tt).

Fix. Every m= copy carries mult=. The NMOS mirrors are built of 2 x 1 um units,
one unit a branch for every 6 units of leg, and the PMOS mirror of cdi of
3.6 x 1 um units. The p path of ``cdin`` and of ``conveyor`` is a plain fold
and needs no mirror.

The next table gives one sigma of each gain over the 10 mismatch samples of the
``cdi_char`` bench at tt.

.. list-table::
   :header-rows: 1

   * - Gain
     - Sigma
   * - cdi, n to z
     - 1.85 %
   * - cdi, n to zc
     - 1.25 %
   * - cdi, p to z
     - 1.59 %
   * - cdin, n to z
     - 1.86 %
   * - cdin, p to z
     - 0.002 %
   * - conveyor, p to z
     - 0.006 %

The 0.2 % that the sections' tracking needs is not reached by the mirrors. Three
sizings were tried on the n path of cdi (cell alone at tt, 12 samples, lag at
1.3 MHz):

* 1 to 1.5 um2 units at L = 0.5 um: 6.8 to 7.4 %, no added lag.
* 4 um2 a branch at L = 1 um, the sizing kept: 3.6 % in that run, 0.2 deg
  more lag.
* 4 to 8 um2 at L = 2 to 4 um: 1.7 to 2.0 %, 0.6 to 2.7 deg more lag, and the
  mirror leaves saturation (gain 0.97).

Area alone cannot close the gap, because the mirror node's pole falls as the
area rises at a fixed leg current.

3. Output DC at ff_hot
----------------------

Cause. At ff_hot the input cascode of the PMOS mirror in cdi fell into triode
and its output copies carried 5 % more than the leg. The excess of section 3's
cdi (1.0 uA at z) was returned by g22 and so appeared at IOUT.

Fix. The PMOS mirror units and their cascodes are 1 um long, so the mirror
copies hold their drain voltage and the cascode stays saturated. The
``function`` bench gives an output DC of 0.065 uA at tt, 0.038 uA at ss_cold
and 0.002 uA at ff_hot.

4. Terminal offset
------------------

Cause. The loop amplifiers' pair (4 x 0.5 um) and mirror load (1 x 0.5 um)
gave 13 to 26 mV of offset at the terminals (one sigma, ``cdi_char`` at tt),
which reached IIN.

Fix. The pair is 8 x 2 um, and the mirror load and the second stage have
source resistors with 50 mV across them. One sigma is now 4.8 to 8.4 mV. A
load of 1 x 2 um without resistors left 35 deg of phase margin at ff_hot. The
resistors also slow the loop crossover from about 35 MHz to 14 MHz at tt, and
R_in at 10 MHz rises to 1.2 to 3.1 kOhm.

5. Figures at the corners
-------------------------

The table below gives the checks after these changes (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``loop`` least phase margin (deg)
     - 67.6
     - 98.1
     - 57.4
   * - ``mcdta`` gm_rz
     - 8594
     - 6479
     - 9619
   * - ``function`` vin_offset_mv
     - 0.14
     - 0.61
     - 0.13
   * - ``function`` iout_dc_ua
     - 0.065
     - 0.038
     - 0.002
   * - ``function`` selectivity_db
     - 49.7
     - 42.7
     - 49.6
