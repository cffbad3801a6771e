Test oscillation ran away at ss
===============================

With the rebuilt OTA the test-mode oscillation at ss, 27 C, 1.8 V grew to
700 mV on z1 and the counter never raised DONE (``trimmed``, ss_cold,
schematic). At tt it settled at 45 mV.

Cause. The damping OTA g_p is enabled by TEST. Its enable pulled the bias diode
down, so every bias branch was off and the cascode gate vcp sat near VDD. On
enable, ib/8 had to slew the gates of 53 cascode fingers, about 3 pF, which took
4 us at ss. The section ran without damping meanwhile and its amplitude left
the range that the relay can hold.

Fix. The enable now switches only the tail gates (XMon, XMoff). The bias diode
and the cascode gate stacks stay on, at 3 x ib/8 of standby current, and g_p
damps within 1 us of TEST rising.
