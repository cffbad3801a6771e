Relay stuck on one side in mismatch samples
===========================================

In the first mismatch run the test oscillation stopped in 5 of 10 samples at
tt, with z1 parked a few to 17 mV from V_VG, so DONE never rose and the tester
rejected the die (``trimmed``, 10 fixed-seed samples).

Cause. The comparator compared z1 with V_VG. The DC level of z1 is set by the
offsets of g12 and the second cdi, not by V_VG, and in some samples it sat
further from V_VG than the comparator's hysteresis and offset allow. The
relay then injected a constant current, which the two-integrator loop absorbs
at DC, and no cycle reached the other threshold.

Fix. ``testpair`` samples z1 on a 1 pF grounded MIM (zref) while TEST is low
and holds it while TEST is high, and the comparator compares z1 with zref. The
capacitor of the first integrator of section 1 was reduced by the same 1 pF.
