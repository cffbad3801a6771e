OTA mirrors too slow for the biquads
====================================

The first OTA rebuilt for a flat Gm over temperature used long mirror devices
(L up to 20 um at units 9) to hold the mirror ratios over supply. Its Gm held
within 1.4 % over -40 to 85 C and 0.4 % over supply, but the filter lost its
shape: 14.5 dB of passband ripple at code 16 (AC of the whole filter, tt,
schematic) and no test-mode count at tt or ss.

Cause. Excess phase. The gate area of a mirror in strong inversion grows as
L squared for one Vov, and L was scaled as 1/units, so the phase of Gm at
1 MHz went from -0.37 degrees in the earlier cell to -2.7 degrees at units 95
and -107 degrees at units 9 (tt, 27 C, schematic). The lead resistors of the
levels are set for the earlier cell's phase, and the high-Q sections move by
about 3 % of Q for every 0.1 degree of OTA phase.

Fix. Mirror fingers are short (PMOS L 1 um, NMOS L 0.5 um) and scale in width
with units. Their cascodes are long (PMOS L 2 um, NMOS L 1 um) because the
cascode's DIBL, not the mirror's length, sets the supply rejection. The pair
cascodes are small, and two grounded MIM capacitors on the pair's sources give
the phase lead that brings the phase at 1 MHz back to -0.36 degrees at units 95
(-0.37 in the earlier cell). Small OTAs (units 9 to 22) still lag by 1 to 3.4
degrees; they damp or set zeros, where the phase matters far less.
