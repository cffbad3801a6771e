Sections 2 and 3 lock into a limit cycle after power-up
=======================================================

After the 10 us supply ramp with TEST low and no input, sections 2 and 3 do
not reach their operating point. The ``function`` bench at tt reads
ramp_out_dev_ua = 46.26 uA (row power_up_idle, at most 0.5 uA), with the leaf
cells as schematics and section 2 as its extracted layout. The row is not met,
and no change to the design is made here.

Cause. The mechanism is that of section 1 (see "Section 1 locked into a limit
cycle after power-up"). In the cycle, n1 and p2 of both sections swing from
rail to rail (about 1.7 V peak to peak from 80 to 90 us), section 2 with a
period of 6.4 us. At code 16 the OTA of 78 units saturates at about 33 uA
(DC sweep at tt, 9.75 uA into ib), and g22 and g11 together can deliver about
37 uA to section 2's n1, against sinkn 23 units into the cell and leg 12 units
out of it. Section 3 is worse placed, with g22 of 95 units on n1 against
sinkn 30, leg 18. The conveyors at p2 clip in both directions as well.

Cost of range. In ``cdi`` the leg sets the fold of both terminals and the
three mirror branches to z and zc, so one unit of leg adds 5 uA of supply
current, and one unit of sinkn adds 1 uA. A DC operating point of ``cdi``
alone at tt (sinkp 9, sinkn 23, ib 4 uA) drew 135.6 uA at leg 12 and
195.9 uA at leg 24. Section 2 at sinkn 36, leg 48 with section 3 at sinkn 42,
leg 54 therefore adds about 385 uA, or about 0.69 mW, which puts the filter
near 2.95 mW against the 2.5 mW limit. With 2.258 mW at tt (``thd`` bench),
the budget of 242 uW allows at most about 134 uA for both sections together.

Attempts. Scratch transients of the whole filter at tt, code 16, with every
cell and section 2 as schematics, supply ramp as in the ``function`` bench.
The figure is the largest deviation of IOUT from its final value from 80 to
90 us.

.. list-table::
   :header-rows: 1

   * - section 2 cdi sinkn, leg
     - section 3 cdi sinkn, leg
     - IOUT deviation
     - result
   * - 23, 12 (as built)
     - 30, 18 (as built)
     - 50.2 uA
     - both sections cycle, n1 and p2 rail to rail
   * - 36, 48
     - 30, 18
     - 63.1 uA
     - section 2's n1 stays regulated (1.8 mV peak to peak), section 3 still
       cycles (n1 925 mV) and drives section 2's z nodes 95 mV
   * - 23, 12
     - 42, 54
     - 38.4 uA
     - section 2 cycles, section 3's n1 still swings 540 mV from its input
   * - 36, 24
     - 42, 24
     - 85.9 uA
     - both cycle (about 115 uA more supply)
   * - 23, 24
     - 30, 24
     - 85.2 uA
     - both cycle (about 90 uA more supply)

The two sizings that fit the power budget make the cycle larger, so a larger
range in the input cells alone cannot meet power_up_idle within 2.5 mW. A fix
that keeps the OTAs out of saturation or keeps the damping effective in
overload is needed.

A clamp on every z node of both sections was tried in the same scratch run
with the input cells as built: an NMOS from VDD and a PMOS to ground, each
with its gate on V_VG and its source on the z node (lvt, 4/0.5 um and
8/0.5 um). IOUT still moved by 53.1 uA from 80 to 90 us, and n1 and p2 of
section 2 still swing rail to rail. Such a clamp holds z only beyond about
0.4 V from V_VG, where the OTAs are already saturated (33 uA from about
0.25 V), so a useful clamp needs a reference near V_VG +- 0.1 V, with its
effect on THD still to be checked. A damping path past n1 was not tried. Moving g11 of section 2 or 3 onto z1 also removes its share
from the Z-copy output, which forms part of each section's response.
Recovery from an input overload burst was not simulated.
