Spurious peak of the filter on the extracted section 2 (open)
=============================================================

Section 2 alone is clean on its extracted layout: DRC and LVS pass and fn/f0
reads 0.52813, 0.52683 and 0.52784 at tt, ss_cold and ff_hot
(``signoff run signoff/bq_hpn.toml``). In the whole filter it is not. With
the extracted core in place of the schematic, the response after trim peaks
at 0.78 MHz, section 2's pole, more than 3 dB above the rest of the passband,
so the centre frequency reads 0.776 MHz at tt (22.4 %) and 0.782 MHz at
ff_hot (21.8 %), with gain 12.4 and 12.6 dB and flatness in 0.85 to 1.18 MHz
still under 2 dB. The same commit with section 2 as its schematic gives
0.76 % at ff_hot (``trimmed --samples 0``, scratch runs of commit 214d505).
Section 2's pole therefore stands higher on the layout, which points to a Q
raised by the drawn wiring.

Attempt 1. The lead resistors R1 and R2 were raised from 16.6 to 41.5 Ohm
(40 x 34.45 um, DRC and LVS clean) to add phase lead. The centre frequency
moved only from 22.4 % to 21.9 % at tt and stayed at 21.5 % at ff_hot, so the
excess phase of the wiring is not what sets the peak, or is far larger than
the estimate.

Read of the extraction, not yet simulated one by one: n1 and p2 carry 0.49
and 0.43 pF, against 0.04 and 0.03 pF estimated, and p2 couples 56 fF to z2
and n1 15 fF to out and 16 fF to in in the met4 channel between the rows.

Until the cause is found, the whole-filter benches simulate section 2's
schematic, and the item extracted_core stays in ``signoff/pending``.
