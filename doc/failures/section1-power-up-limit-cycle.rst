Section 1 locked into a limit cycle after power-up
==================================================

After a 10 us supply ramp with TEST low, section 1 settled into a large
oscillation instead of its operating point: z1 swung from -0.66 V to +0.32 V
about V_VG with a period of about 5 us, and the test oscillation never formed
(``testmode`` cases power_ramp and late_test at tt and ff_hot, DONE low,
schematic).

Cause. The state belongs to section 1 itself, not to the power-up order. In
scratch transients of the ``testmode`` netlist without the counter (tt,
schematic), the same cycle followed a 40 uA pull of 0.5 us on z1 (about
0.57 V) from the DC operating point, a push of the same size, and a supply
ramp with V_VG replaced by a source that ramps with the supply. In the cycle
n1 and p2 swing from 0.03 V to 1.72 V and the output of cdin's n-terminal loop
amplifier from 0.08 V to 1.81 V. The n terminal can take sinkn units into the
cell and leg units out of it (22 uA and 12 uA with c1a at 4 uA), while g22 and
g11 each deliver up to 4 ib (about 40 uA and 10 uA at code 16) once z1 and z2
leave their linear range. The sum then clips, n1 leaves regulation and g11's
damping is lost with it. The loop amplifier's slow return from the rail adds
the delay that keeps the cycle going.

Fix. Section 1's cdin runs at sinkn 36 and leg 48, so n1 stays regulated for
the currents that the OTAs deliver in overload. The cell itself is unchanged.

The sizes below were tried in the same scratch transients, each after the
supply ramp and after pulls of 40 uA and 80 uA and a push of 40 uA on z1 or of
80 uA on z2. A size passes when z1 is back within 5 mV of its operating point
20 us later.

.. list-table::
   :header-rows: 1

   * - cdin sinkn, leg
     - conveyor sink, leg
     - result
   * - 22, 12 (before)
     - 21, 12
     - cycle at tt, ss_cold and ff_hot, code 16
   * - 22, 18
     - 21, 12
     - cycle at tt
   * - 22, 24
     - 21, 12
     - passes at tt, cycle at ff_hot
   * - 22, 36
     - 21, 12
     - passes at tt and ff_hot, cycle at ss_cold code 31
   * - 22, 36
     - 21, 24
     - cycle at ff_hot: a larger conveyor range makes it worse
   * - 22, 48
     - 21, 12
     - cycle at ss_cold code 31 (into the cell, so sinkn matters too)
   * - 30, 48 and 36, 42
     - 21, 12
     - pass at ss_cold and ff_hot, code 31
   * - 36, 48 (chosen)
     - 21, 12
     - passes at tt, ss_cold and ff_hot, codes 0, 16 and 31

The chosen sizes pass the same cases again with the later OTA whose Gm per
unit holds from 9 to 95 units (tt, ss_cold and ff_hot, codes 16 and 31).

Feeding g11's damping output straight into z1, past the n terminal, was also
tried and left a smaller cycle (-0.50 V to +0.17 V at tt), because g22 alone
still overloads n1.

With the fix, and with the OTA before that change, the ``testmode`` rows
hold at tt (power_ramp count 326, error 0.21 %, late_test error 0.10 %), at
ss_cold (error 0.49 %) and at ff_hot (error 0.33 %). At tt the cost
is 2.258 mW against 2.101 mW (``thd``), 19.37 nA rms of input noise against
18.44 nA (``noise``) and a least gm x Rz of 5582 (``mcdta``). THD at tt is
0.799 % (``thd``) and the least loop phase margin stays 67.6 degrees
(``loop``). All are schematic runs.

Sections 2 and 3 lock in the same way. The row power_up_idle (``function``
bench: supply ramp, TEST low, no input) reads 45.0 uA at tt, 30.4 uA at
ss_cold and 55.1 uA at ff_hot, with the terminals of both later sections
swinging from rail to rail. In a scratch run at tt with section 2's cdi at
sinkn 36, leg 48 and section 3's at sinkn 42, leg 54, IOUT still moved by
about 50 uA until 50 us and came within 0.11 uA of its DC value only after
75 us, so those sizes are marginal. Sections 2 and 3 are not changed here,
and the same sizing in both would put power near 2.56 mW.
