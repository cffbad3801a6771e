Wiring load on the integrating capacitors
=========================================

The first drawn section 2 put 2.10 pF of wiring between zr1 and vss, and the
same on zr2, which is 4.7 % of the 44.68 pF of C1 and C2 (extracted layout,
signoff's pex check on bq_hpn alone with parasitics "c", commit 6c28120).

Cause. Each 5 x 5 array had one met4 sheet over all its units, joined to the
capm top plates by vias. Magic's extraction counts met4 over the met3 bottom
plate as wiring, at 84 aF/um2, inside the capm area as well, where the top
plate lies between the two metals. About 24,000 um2 of met4 over the plates
gave the 2.1 pF.

Fix. The top plate of every unit is reached by one met4 strip, 1 um wide, on
a column of vias down its middle. The strips run on through the gaps between
units, are joined by 1 um bars in every gap and fed by a bar along the top
edge, under the lead resistor. The capacitor is the same, since capm sets it.
The wiring on zr1 and zr2 is now 338 fF each, 0.76 % of C1 (same check,
commit 554a714). Narrower strips give less load but more series resistance,
which adds to the lead resistor. The lead capacitors inside the OTAs and the
differencing input use one 0.4 um strip each.
