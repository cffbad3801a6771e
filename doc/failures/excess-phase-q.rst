Excess phase raised the Q of the notch sections
===============================================

With the transistor cdi in place, section 3 showed a Q of 11.9 against 8.64
and the passband a 9 dB peak (whole filter, AC at tt, comparator stand-in).

Cause. Each integrator loses a fraction of a degree at f0: the common-gate
inputs and mirrors of cdi (0.2 to 0.8 degree at 1.3 MHz) and the PMOS mirrors
of the OTA (0.4 degree). In a two-integrator loop the lags add to a negative
damping of about their sum in radians, which is a large share of 1/Q = 0.116.

Fix. A kit poly resistor (res_generic_po) in series with each grounded MIM
gives a lead of omega R C at every frequency, which cancels the lag to first
order: 40 Ohm in section 1, 16.6 Ohm in section 2, 67.4 Ohm in section 3. Q is
now 3.939, 8.644 and 8.645 at tt. The lead tracks the capacitor while the lag
tracks the devices, so the residue over corners is judged by the corner runs.
