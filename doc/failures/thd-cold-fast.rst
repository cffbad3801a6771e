THD on fast dice at -40 C
=========================

The filter's THD at 2 uA peak and 1 MHz reached -35.4 dB (1.69 %) on fast dice
at -40 C and 1.62 V, against the -40 dB of the specification. The ``thd``
bench runs its only cold corner on slow dice, which the trim gives the highest
code, so it passed there (``signoff sim signoff/mekband.toml thd --corner
tt,ff_hot --samples 0 --at temp=-40 --at vdd=1.62,1.98``, schematic with
section 2 extracted). The table below gives the figures before the fix.

=================  ======  ==========
Corner             Code    THD
=================  ======  ==========
ff, -40 C, 1.62 V  9       -35.42 dB
ff, -40 C, 1.98 V  9       -36.13 dB
tt, -40 C, 1.62 V  15      -37.89 dB
tt, -40 C, 1.98 V  15      -38.35 dB
ss_cold            22      -40.19 dB
tt                 15      -41.76 dB
ff_hot             9       -41.27 dB
=================  ======  ==========

1. Cause
========

The OTA tails scale with (47 + code)/63 x T/300 K, which falls to 0.69 on a
fast die at -40 C, while the signal currents are fixed by the 2 uA full scale.
An OTA's Gm is held by the trim, so its input swing is fixed too, and its
modulation (output peak over tail) rises as the bias falls. At -40 C the input
cells run on 0.78 of their bias whatever the die, so they do not explain the
gap between fast and typical dice.

The stage was found from one transient of the ``thd`` deck at ff, -40 C,
1.62 V and code 9, with a 0 V source on every signal terminal of sections 1
and 3 (scratch deck, schematic, section 2 extracted). The table below gives
the harmonics of the main currents.

====================================  ==========  =========  =========
Current                               Peak (uA)   H2 (dBc)   H3 (dBc)
====================================  ==========  =========  =========
section 1 output (into section 2)     2.19        -38.4      -44.4
section 1 OTAs g12, g22               8.6         -38.3      -45.0
section 2 output (into section 3)     4.99        -44.6      -49.9
section 3 g12 output                  10.4        -38.3      -51.4
section 3 g22 output (n1 and IOUT)    12.9        -36.7      -39.2
section 3 output follower f1          2.27        -34.4      -35.8
IOUT                                  10.6        -37.3      -40.1
====================================  ==========  =========  =========

Section 3 makes the distortion at IOUT. Its low-pass notch passes 2 MHz 18 dB
and 3 MHz 26 dB below 1 MHz (AC of the whole filter at tt), so the second
harmonic of section 1 reaches IOUT near -63 dBc. Within section 3, g22 drives
both n1 and IOUT at the largest current of the filter from the largest swing,
56 mV on z2 against 44 mV on the other z nodes. Its modulation was 0.40
against 0.32 in every other OTA, and its output carried the H3 of IOUT
directly. The follower f1 carries the Z-copy of z1, so it shows the same
harmonics as the n1 current that g22 feeds back. It makes none of its own.

One OTA of 79 units driven alone at 45 mV (ff, -40 C, code 9, scratch deck)
gives the split between the two harmonics. H3 is static, -41.1 dBc at 10 kHz
and -42.1 dBc at 1 MHz. H2 is dynamic, -73.4 dBc at 10 kHz, -61.6 dBc at
300 kHz, -42.5 dBc at 1 MHz and -27.9 dBc at 3 MHz, and it is already in the
difference of the pair currents, not in the output mirrors. Both harmonics
fall with the input swing.

The table below gives each terminal's current range in the same run (smallest
current over a period against its mean). The folds of section 1's second
input cell and of section 3's first input cell came near cut-off at -40 C.

=========================================  ========  ========
Device                                     Mean      Least
=========================================  ========  ========
section 1 conveyor, fold (leg 12)          9.45 uA   0.81 uA
section 3 cdi, n fold (leg 18)             14.1 uA   0.95 uA
section 3 conveyor, fold (leg 18)          14.2 uA   3.57 uA
section 3 follower f1, fold                4.68 uA   2.45 uA
section 1 cdin, n terminal (sinkn 36)      28.3 uA   19.5 uA
section 3 cdi, n terminal (sinkn 30)       23.8 uA   10.9 uA
=========================================  ========  ========

Raising those legs moved THD by 0.4 dB only (attempt 2 below), so they are not
the cause.

2. Attempts
===========

Each attempt was run in the scratch deck named above at ff, -40 C, 1.62 V
(schematic, section 2 extracted). The table below gives THD at IOUT.

==  ======================================================  ==========  =====================================
#   Change                                                  THD         Outcome
==  ======================================================  ==========  =====================================
1   none (the same deck)                                    -35.4 dB
2   legs of section 1 conveyor 24, section 3 cdi 30,        -35.8 dB    the folds stay class A, the
    section 3 conveyor 24                                               harmonics stay, 78 uA more
3   lead capacitors of the OTA at 0 to 2 times (one OTA     H2 -37.3    no cure: a shallow optimum at the
    alone, 45 mV)                                           to -42.6    present value
4   section 3 g22 at 1.5 times its bank current, g12 at     -40.8 dB    met with 0.8 dB margin, 23 uA more
    2/3
5   as 4, with the section 3 cdi leg at 24 and its          -40.9 dB    the legs do not matter
    conveyor at sink 20, leg 12
6   section 3 g22 at 2 times its bank current, g12 at 1/2   -43.3 dB    kept, 59 uA more
==  ======================================================  ==========  =====================================

3. Fix
======

``ota`` and ``ota2`` take a parameter ``gain`` (1 by default), the tail current
per unit of ib. units stays the bank's share of ib, the ib diode stays sized
for it, and every other device scales with units x gain, so the cell runs at
the same current density as before. At gain 1 every device is exactly as
before, so section 2 and every other instance are unchanged.

In section 3, g12 runs at gain 0.5 and g22 at gain 2. f0 follows the product
of their Gm, which is kept, and Q the ratio of that product to g11's, which is
kept too. z2 now swings half as far, so g22's modulation falls from 0.40 to
about 0.2 at the same output current (ff, -40 C), while g12's stays near 0.3
with half the output current. ``mcdta`` passes ``gain1`` and ``gain2`` (1 by default) to
its two OTAs.

The table below gives the supply current of the two OTAs at tt (``thd``).

=========  ========  ========
OTA        Before    After
=========  ========  ========
g12        78.7 uA   39.0 uA
g22        98.5 uA   197.7 uA
=========  ========  ========

4. Results
==========

The table below gives THD before and after the fix (``signoff sim
signoff/mekband.toml thd --corner tt,ss_cold,ff_hot --samples 0`` and the
cold crossings by the command above, schematic with section 2 extracted).
The trim codes are unchanged.

=================  ==========  ==========
Corner             Before      After
=================  ==========  ==========
ff, -40 C, 1.62 V  -35.42 dB   -43.35 dB
ff, -40 C, 1.98 V  -36.13 dB   -44.06 dB
tt, -40 C, 1.62 V  -37.89 dB   -45.52 dB
tt, -40 C, 1.98 V  -38.35 dB   -45.91 dB
ss_cold            -40.19 dB   -47.77 dB
tt                 -41.76 dB   -48.58 dB
ff_hot             -41.27 dB   -50.05 dB
=================  ==========  ==========

Power at tt rose from 2.242 to 2.349 mW. The table below gives the figures of
the ``trimmed`` bench (``signoff sim signoff/mekband.toml trimmed --corner
tt,ss_cold,ff_hot --samples 0``, schematic with section 2 extracted) before
and after the fix.

===========================  =================  =================  =================
Figure                       tt                 ss_cold            ff_hot
===========================  =================  =================  =================
Centre frequency error       0.44 -> 0.64 %     3.30 -> 3.47 %     0.45 -> 0.32 %
Gain                         13.31 -> 13.12     13.23 -> 13.05     13.58 -> 13.35
Passband variation           1.38 -> 1.26       1.37 -> 1.24       1.39 -> 1.26
Rejection, low side          50.47 -> 50.30     48.73 -> 49.10     50.72 -> 50.51
Rejection, high side         47.64 -> 45.51     49.77 -> 47.31     46.86 -> 44.58
===========================  =================  =================  =================

Gain, variation and rejection are in dB. The high side lost about 2 dB
because section 3's notch moved from 2.50 to 2.59 MHz and from -34.2 to
-28.6 dB (AC at tt, code 15). The low-pass current of g22 now exceeds the
high-pass share by 0.7 dB at 2.5 MHz, where they cancelled before. Most of the
difference is V_VG's ripple, which reaches IOUT through g22's inn at twice the
Gm: at 1 MHz V_VG carries 0.29 mV per uA of input at tt (0.86 mV at 2 uA on a
fast die at -40 C), and g22 x V_VG lies 24 dB below the low-pass current at
2.5 MHz against 30 dB before. With V_VG held by an ideal source in the scratch
deck, THD at ff, -40 C, 1.62 V went from -35.4 to -37.3 dB on the earlier
design, and the gain at 1 MHz fell by 1 dB, so that ripple is part of the
tuned response. Input noise at tt rose from 19.25 to 21.72 nA,
because g12 of section 3 now carries half the signal at the same modulation,
and test_count from 0.29 to 0.50 % (``noise`` and ``count`` at tt). The
``function``, ``loop``, ``mcdta`` and ``ota`` benches give the same rows as
before at the three corners, and section 2 still passes its own sign-off
(``signoff run signoff/bq_hpn.toml``) with the new parameter in ``ota``.

The ``ota`` and ``mcdta`` benches place their OTAs at gain 1. In scratch
copies of them with section 3's two OTAs at their new gains, Gm over
temperature is within 1.84 %, Gm over supply within 0.93 % and Gm per unit of
units x gain within 0.88 % of the 78-unit OTA, and gm x Rz of section 3's
integrators is 7148 or more. The 0.88 % (g12 at gain 0.5, ss_cold, against
+0.33 % for g22) is above the 0.5 % that the ``ota_gm_per_unit`` row allows
the default cells. It moves section 3's f0 by about -0.3 % against the other
sections at ss_cold.
