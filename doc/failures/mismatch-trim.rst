Trim under mismatch (open)
==========================

On the ten fixed-seed mismatch samples at tt the tester's count of section 1
does not always predict the whole filter's centre frequency. After the trim,
fc lies 0.4 % to 30.4 % from 1 MHz, the gain at 1 MHz spans 7.1 to 17.0 dB and
the passband varies by 1.4 to 7.0 dB (``trimmed``, 10 samples, schematic).
Rejection above 2.2 MHz falls to 29.7 dB on one sample, where it held 37.5 dB
in the first landing's run. Below 0.45 MHz it holds 44.5 dB on every sample.

Two causes are known. The current gains of the differencing inputs spread by
about 1.9 % (1 sigma, ``cdi_char``), against the 0.5 % that the sections'
omega0 may move against each other. And on the three worst samples the trim code
is 5 to 17 codes from where the AC response at 27 C would put it, which is far
more than the gain spread explains: samples 8 and 9 count 377 and 386 where the
other eight count 317 to 339, so their test oscillation runs about 15 % slow
while their filter runs 10 % fast. The test oscillation on those samples has
not been looked at yet; the large-signal state of section 1 after power-up
(``section1-power-up-limit-cycle.rst``) is one candidate. Every m= on a kit device now carries mult=, so the spreads
above are those of the devices as sized.

The rows centre_frequency_mismatch, gain_mismatch, passband_flatness_mismatch,
input_offset_mismatch and rejection_high_mismatch stay open in
``signoff/pending``.
