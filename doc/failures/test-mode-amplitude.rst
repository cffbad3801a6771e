Test oscillation too large and too slow
=======================================

With 7 bias units in the undegenerated g_n pair the test oscillation grew, but
it settled at 0.21 V on z1 and ran at 0.55 MHz against an fc of 1.01 MHz, so
DONE never rose within the run (``count`` at tt).

Cause. An undegenerated weak-inversion pair limits near 2 n U_T, so the planned
negative conductance settles the amplitude at 0.1 V or more. The integrating
OTAs reach a quarter of their tail at 45 mV and saturate at that amplitude,
which slows both integrators. Closer to g_n = g_p the amplitude falls, but it
then hangs on a ratio of two differently made transconductances and the
frequency moved by 3 to 21 % between neighbouring unit counts.

Fix. The g_n pair is replaced by a relay current of I(ib) steered by the
comparator output, against the degenerated g_p. The amplitude is set by a ratio
of bias currents and U_T and settles at 44 to 46 mV within 12 us at every
corner (section 1 with the comparator, plain ngspice).
