Q and notch moved with the bias ratio
=====================================

With one fixed OTA design for every tail, section 2 came out with its notch
1.5 % high and the Q of every section 1 to 6 % off the ratio of the tails
(whole filter, AC at tt, with stand-ins for the blocks not yet built).

Cause. The damping OTAs run at a tenth of the current of the integrating ones.
Their pairs then sit deeper in weak inversion and give more gm per ampere, so a
ratio of currents is not a ratio of transconductances.

Fix. ``ota`` and ``ota2`` take the parameter u, the bias units of their ``ib``
line, and every device that carries tail current is scaled by u/64 (width, or
length where the width would fall under 0.5 um). All OTAs then run at one
current density and gm/I_tail is within 3 % from u = 9 to u = 95.
