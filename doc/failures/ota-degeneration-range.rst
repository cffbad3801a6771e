OTA degeneration ran out of current
===================================

The first OTA joined the sources of its weak-inversion pair by two
weak-inversion channels sized for k = 4. At a quarter of the tail current the
output was 17 % short of linear and HD3 was -26 dB (tt, DC sweep of
``cells/ota.spice`` in plain ngspice).

Cause. A weak-inversion channel conducts at most its forward current, which is
tied to its conductance by U_T. For k = 4 that limit is I_1 / (n (k - 1)), about
the signal current that crosses the degeneration at full scale, so the
degeneration saturated exactly where it was needed.

Fix. The degeneration devices were widened six-fold (k about 2.4) and the
output cascode gate was lowered so the copies stay saturated at high current.
HD3 at a quarter of the tail is now -44 dB at tt and -41.5 dB at ss, -40 C. The
larger gm per ampere is taken up by larger integrating capacitors (33 to 45 pF).
