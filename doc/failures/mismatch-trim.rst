Trim under mismatch (open)
==========================

On the ten fixed-seed mismatch samples at tt the tester's count of section 1
does not always predict the whole filter's centre frequency. After the trim,
fc lies 0.2 % to 9.1 % from 1 MHz with 5 samples outside 4 %, the gain at
1 MHz spans 11.3 to 15.4 dB and the passband varies by 1.4 to 5.4 dB
(``trimmed``, 10 samples, schematic, with section 1's cdin at sinkn 36,
leg 48). Rejection holds 43.1 dB above 2.2 MHz and 45.0 dB below 0.45 MHz on
every sample.

Slow test oscillation on samples 8 and 9 (fixed)
------------------------------------------------

Before the fix samples 8 and 9 counted 377 and 386 where the other eight
counted 317 to 339, and the trim landed 5 to 17 codes off.

Cause. Their test oscillation ran in the overload state of the failure note
"Section 1 locked into a limit cycle after power-up". Run alone in the test
mode at code 16 (scratch transients of the whole filter with the sample's
mismatch, tt, schematic), z1 swung about 90 mV peak where the other samples
swing 45 mV, n1 and p2 left regulation (p2 from 0.14 V to 1.02 V) and the
oscillation ran at 0.848 MHz and 0.830 MHz. At 45 mV g12 already delivers
about 10 uA into p2 and g22 as much into n1, so n1's 12 uA out of the cell
left little room for the samples' offsets.

Attempt 1: section 1's cdin at sinkn 36 and leg 48, the power-up fix. The
same runs give 46 mV and 1.019 MHz on sample 8, 48 mV and 1.004 MHz on
sample 9, and the terminals stay regulated. In ``trimmed`` (10 samples, tt)
the counts at code 16 now span 314 to 338 (samples 8 and 9: 314 and 319) and
rejection_high_mismatch is met. Against the peak of z1 in an AC run at
code 16, the test oscillation runs 0.969 times as fast on sample 1, 0.968 on
sample 8 and 0.971 on sample 9, so the count tracks section 1 on every sample
that was looked at.

Sections that do not track (open)
---------------------------------

The fc, gain and flatness that remain come from sections 2 and 3 moving
against section 1. In the same AC runs at code 16 the z1 peaks of sections
1, 2 and 3 sit at 1.028, 0.817 and 1.280 MHz on sample 1 and at 1.034, 0.749
and 1.243 MHz on sample 9, where fc after trim is 9.1 % high with 4.5 dB of
passband variation. The current gains of the differencing inputs spread by
1.85 % (cdi) and 0.94 % (cdin, 1.86 % before the wider n mirror), 1 sigma in
``cdi_char``, against the 0.5 % that the sections' omega0 may move against
each other. Every m= on a kit device carries mult=, so these are the spreads
of the devices as sized.

The rows centre_frequency_mismatch, gain_mismatch, passband_flatness_mismatch
and input_offset_mismatch stay open in ``signoff/pending``.

With section 2 extracted
------------------------

Since the whole-filter benches simulate section 2's extracted layout, every
finger of it draws its own mismatch. In the clean-clone ``.ci/run`` of commit
90b58ee the ten samples read fc 0.33 % to 19.4 % after trim (3 of 10 outside
4 %; sample 7 peaks at one section's pole), gain 12.28 to 15.17 dB, passband
variation 1.17 to 3.25 dB and input offset 0.44 to 13.5 mV, while rejection
held 48.0 dB below and 46.0 dB above the band on every sample.
