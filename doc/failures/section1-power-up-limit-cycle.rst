Section 1 locks into a limit cycle after power-up (open)
=========================================================

After a 10 us supply ramp with TEST low, section 1 settles into a large
oscillation instead of its operating point: z1 swings from -0.66 V to +0.32 V
about V_VG and stays there to the end of the run (``testmode`` cases
power_ramp and late_test at tt and ff_hot, schematic). The test oscillation
then never forms and DONE stays low. At ss_cold the same cases pass with the
rebuilt OTA, while the cells before it showed the limit cycle at ss_cold only.

The operating point itself is stable. From the DC solution the whole filter
recovers from a 20 uA and from a 200 uA pulse of 1 us and 2 us into IIN
within 15 us at tt (scratch runs of the ``function`` netlist, schematic), and
one ``ota`` at units 20 has a monotonic DC transfer from -0.7 V to +0.7 V. So
the cycle is a second, large-signal state that only the power-up reaches, and
it is not yet known which block holds it.

No bench of the normal mode ramps the supply. The ``function`` bench starts
from the DC operating point, so its rows do not see this. The testmode rows
power_ramp and late_test stay open in ``signoff/pending`` until the state is
found and removed. No design attempt has been recorded on it yet.
