Test oscillation died away
==========================

In the first test-mode run the kick left 7 mV on z1 and the oscillation
decayed, so DONE never rose (``count`` at tt).

Cause. The undegenerated pair of ``testpair`` had 4 bias units, which made its
negative conductance about equal to the degenerated g_p instead of 1.5 times
it, and the small losses of the loop won.

Fix. btn carries 7 units. Section 1 alone then settles to 0.2 to 0.26 V peak on
z1 within 24 us at tt, ss_cold and ff_hot (section 1 alone, plain ngspice).
