Differencing input: headroom, offset and mirror ratio
=====================================================

Four faults were met while the regulated inputs of ``cdi``, ``cdin`` and
``cfollow`` were designed (``cdi_char`` and ``loop`` decks, three corners).

A PMOS common-gate input gave more than 1.1 kOhm at 10 MHz, because the weak
weak-inversion slope of pfet_01v8_lvt caps its gm near 0.3 mS at 20 uA. The
input is now an NMOS common-gate device folded upwards.

A single-stage loop amplifier left 5 to 7 mV between the terminal and vg at
ss, because the common-gate gate level differs from the amplifier's load by up
to 0.45 V over corners. A two-stage amplifier at matched current density holds
the offset within 1.3 mV.

Width-ratioed mirrors were off by 7 to 25 % through the narrow-width effect of
this kit. Every mirror is now built of unit devices.

Unequal drain voltages across the NMOS units drove 2 to 3 uA DC out of the
follower. Cascoded references and sinks bring this to 0.57 uA or less.

The first loop amplifiers were compensated by a Miller capacitor between their
two stages, a floating MIM, where every capacitor of this design must be a
grounded cap_mim_m3_1. Each Miller branch was replaced by two grounded RC
branches, one at each stage output. The least phase margin is now 60.5 deg at
ff_hot (``loop``), and the follower's DC output error fell to 0.17 uA or less
once every branch of the follower was built from one unit device.

Known open point: at ss_cold the second-stage load of each loop amplifier has
only about 75 mV across it, so the loop gain is about 73 there, and at 6 uA of
bias the fold node of cdi and cdin leaves the common-gate device near triode.
