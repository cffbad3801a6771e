Comparator hysteresis and off current
=====================================

The first comparator used cross-coupled loads, and its hysteresis fell to
6 mV at fs and ff, 85 C. Its output gates of standard pfet_01v8 at L 0.15 um
leaked 150 nA when disabled at ff, 85 C (``comp`` deck).

Cause. The latch loads lose their bistability where the devices are fast and
hot, and a short standard-Vt PMOS leaks at 85 C.

Fix. Hysteresis now comes from a current steered by the output (14.4 mV at tt,
12.0 mV at ss_cold, 16.4 mV at ff_hot). Every standard-Vt PMOS has L of
0.35 um or more, and the disabled current is below 1 nA.
