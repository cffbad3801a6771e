Notch of section 2 low against its pole at the cold corner
==========================================================

Section 2 puts its notch at f0 sqrt(gm21/gm22), with the 22-unit OTA against
the 78-unit one, and the bank holds the ratio of their tail currents at 22/78
(0.28205). The notch-to-pole ratio fn/f0 must be 0.5294 within 1 %. On the
schematic, section 2 alone gave 0.52217 at ss_cold against the lower bound of
0.52411, with 0.52865 at tt and 0.52892 at ff_hot (``bq_hpn`` bench, trim code
16, section 3's input cell as load, ``signoff run signoff/bq_hpn.toml``).

1. Cause
========

The small OTAs gave less Gm per ampere of tail current than the large ones,
and most of all at ss_cold. The ``ota`` bench now places OTAs of 9, 11, 20
(``ota2``), 22, 78, 79 and 95 units on their own outputs of the real bank, at
one current per unit, and prints each one's Gm per unit against that of the
78-unit OTA. The table below gives the deviations before the fix, at 1 MHz,
from ``signoff sim`` of that bench on the schematic. At 10 kHz and at 0.5 MHz
they are the same within 0.2 %, so the loss is a DC effect and not a mirror
pole.

============  ========  ========  ========  ========  ========
Corner        9 units   11 units  20 units  22 units  95 units
============  ========  ========  ========  ========  ========
tt            -2.20 %   -1.68 %   -0.60 %   -0.53 %   -0.02 %
ss_cold       -7.86 %   -5.38 %   -3.31 %   -3.08 %   +0.03 %
ff_hot        -1.15 %   -0.82 %   -0.29 %   -0.24 %   -0.02 %
============  ========  ========  ========  ========  ========

The cause is the pair's drain-source voltage. The gate gq of the pair's
cascodes sits on a diode over three NMOS mirror fingers in series, and the drop
across those fingers becomes the pair's Vds. Below 67 units a mirror finger
stays at the 0.42 um width floor and is made longer instead (0.42 x 1.53 um
at 22 units against 0.49 x 0.5 um at 78 units). The longer finger has a lower
threshold (0.593 V against 0.643 V at ss_cold, reverse short-channel effect),
so the stack drops less. In one-off ngspice runs of the bank with OTAs of 9 to
95 units (schematic, not kept as a bench), the pair's Vds at ss_cold was
60 mV at 9 units, 76 mV at 22 units and 118 mV at 78 units. At -40 C that
is 3 to 6 U_T. The weak-inversion pair at L 0.25 um then has a drain
conductance that is no longer small against its cascode's source conductance,
and part of the signal current is lost.

In the same runs, gq was then driven at the 78-unit OTA's offset from cm in
every OTA, with an ideal source used only for this test. The 22-unit OTA went
from -3.11 % to +0.13 % and the 40-unit one from -1.12 % to +0.32 % at
ss_cold. Of the other candidates, the NMOS output mirror is ratio-exact at DC
because both its sides see one Vds, and its pole costs 0.13 to 0.16 % of
magnitude at 1 MHz at 9 units. The enable switches carry no DC current. The
rest of the spread below 20 units came from the cascode-bias sink XMcb, which
also sits at the width floor below 21.5 units and crosses model bins, so its
share of ib moved from -8.5 % to +9 % with units.

2. Attempts
===========

Each attempt below was run in the one-off decks named above, at tt, ss_cold
and ff_hot, on the schematic. The spread is the largest deviation of Gm per
unit from the 78-unit OTA over 9 to 95 units at 0.5 and 1 MHz.

1. The three stack fingers were given one length at every size (W 3 x
   units/64, L 3.75 um, the mirror finger's W/L). The pair's Vds became the
   same in every OTA but fell to about 60 mV at ss_cold, Gm per ampere of the
   78-unit OTA fell by 7.4 % there, and the spread stayed near 2 %, so the
   temperature law would have been lost.
2. The same fingers at L 8 and 15 um gave the pair about 100 and 140 mV at
   ss_cold, within 20 mV from 9 to 95 units. The spread fell to 0.57 to
   0.61 % (tt and ff_hot), and most of the rest came from XMcb.
3. XMcb was given one length as well, W 5 x units/64 and L 16 um. The spread
   fell to 0.37 %, but the sink then drew 0.135 ib at 78 units instead of
   0.105 ib, and the 78-unit OTA's phase at 1 MHz moved by 0.07 degrees at
   tt and 0.10 degrees at ss_cold. This was rejected, because the Q of the
   high-Q sections moves by about 3 % for every 0.1 degree.

3. Fix
======

Both ``ota`` and ``ota2`` have the two changes below. Every other device,
including the output mirror and the replica stack of its cascode gate, is as
before.

=================  ===============================  =====================
Devices            Before                           After
=================  ===============================  =====================
XMgy1 to XMgy3     w_nmir, l_nmir (mirror fingers)  W 3 x units/64, L 12
XMcb               W 1.25 x units/64 (0.42 min),    W 4 x units/64, L 16
                   L 4 (longer at the floor)
=================  ===============================  =====================

The stack still has three fingers in series under XMg. At 9 units its fingers
are 0.42 um wide. XMcb draws 0.104 ib at 78 units (0.105 ib before), so the
cascode gates and the large OTAs' bias are nearly unchanged. The pair's Vds is
now 134 to 150 mV at ss_cold, 211 to 225 mV at tt and 287 to 298 mV at ff_hot
in the OTAs of 9, 22, 78 and 95 units, against 60 to 122 mV at ss_cold before.
The supply current per ib (6.66 at 78 units, tt) and the class-A output
branch current (1.68 ib) of those OTAs moved by less than 0.4 % at the three
corners. The new devices add about 165 x units/64 um2 of gate area.

4. Results
==========

The table below gives the figures of the ``ota`` bench (``signoff sim``,
schematic) and of the ``bq_hpn`` bench (``signoff sim signoff/bq_hpn.toml``,
schematic) after the fix, and of the same benches on the earlier cells.

================================  ========  ========  ========
Figure                            tt        ss_cold   ff_hot
================================  ========  ========  ========
Gm per unit, largest deviation    2.20 %    7.86 %    1.15 %
  after the fix                   0.35 %    0.16 %    0.46 %
Gm over temperature (95 units)    1.75 %    1.65 %    1.81 %
  after the fix                   1.66 %    1.53 %    1.75 %
Gm over supply (95 units)         0.85 %    0.87 %    0.82 %
  after the fix                   0.76 %    0.78 %    0.75 %
fn/f0 of section 2                0.52865   0.52217   0.52892
  after the fix                   0.53083   0.53066   0.53058
================================  ========  ========  ========

The phase of the 78-unit OTA's Gm at 1 MHz went from -0.380 to -0.371 degrees
at tt, from -0.467 to -0.431 degrees at ss_cold and from -0.407 to -0.398
degrees at ff_hot. Its Gm per ampere rose by 0.8 % at tt, 0.3 % at ss_cold and
1.1 % at ff_hot. These figures come from the one-off decks. The largest
remaining deviation of Gm per unit is the 20-unit ``ota2`` at ff_hot (+0.46 %),
with the 22-unit OTA at +0.41 %.

The whole filter was run at code 16 (``function`` bench) and after the
tester's trim with no mismatch samples (``trimmed`` bench, ``--samples 0``),
on the schematic, before and after the fix. Every row of both benches that
was run stays met. The ``trimmed`` bench was run at tt and ss_cold only.

================================  ===============  ===============
Figure                            tt               ss_cold
================================  ===============  ===============
Selectivity at code 16            50.88 -> 50.44   51.76 -> 50.52
Trim code                         16 -> 15         22 -> 22
Centre frequency error            0.29 -> 0.38 %   3.94 -> 3.52 %
Gain                              13.36 -> 13.27   13.18 -> 12.98
Passband variation                1.48 -> 1.44     1.67 -> 1.54
Rejection, low side               50.68 -> 50.38   47.40 -> 48.28
Rejection, high side              46.68 -> 47.62   50.02 -> 49.96
================================  ===============  ===============

Gain, variation and rejection are in dB.

On the drawn section 2 (extracted, capacitance only, ``signoff run
signoff/bq_hpn.toml`` after the fix) fn/f0 reads 0.52813 at tt, 0.52683 at
ss_cold and 0.52784 at ff_hot, so the row is met at every corner.
