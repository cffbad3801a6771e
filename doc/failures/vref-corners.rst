V_VG collapsed at ff, -40 C
===========================

With the bias current fed straight into the divider, the PNP of ``vref`` was
left with almost no current at ff, -40 C and V_VG fell (``vref`` deck, corner
sweep).

Cause. The divider took the whole PTAT current, and the share left for the
emitter vanished where VBE was highest.

Fix. Separate PTAT mirrors feed the emitter and the divider midpoint. The PTAT
part of V_VG carries the absolute sheet resistance (+38 mV and -42 mV at the
res corners with tt devices), so the smallest PNP and a 0.81 V centre are used.
V_VG is 0.809 V at tt, 0.825 V at ss_cold and 0.777 V at ff_hot (``vref``).
