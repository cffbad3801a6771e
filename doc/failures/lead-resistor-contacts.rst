Contacts of the lead resistors
==============================

R1 and R2 of section 2 are res_generic_po, 2 um wide and 0.689 um long, for
16.6 Ohm of body. Drawn at that size, each head holds two rows of four poly
contacts. With the kit's 145 to 152 Ohm a contact and the head poly between
the rows, each head adds about 24 Ohm, so the series resistance that sets the
lead is near 65 Ohm instead of 16.6 Ohm.

Magic's resistance extraction shows the same order (bq_hpn alone with
parasitics "rc", commit 554a714, a scratch run). The OTA gates on z1 see
37.8 Ohm between their tap and the body of R1, and 37.8 Ohm lies between the
other end of the body and the top plates of C1; z2 and R2 give 38.1 and
37.8 Ohm. The sign-off extraction keeps capacitance only, so none of this
reaches the simulated netlist.

Cause. A body of 0.34 squares cannot be contacted with much less resistance
than its own at a width of 2 um.

Fix. The same 16.6 Ohm is now drawn 40 um wide and 13.78 um long, which puts
115 contacts in each row of each head. DRC and LVS are clean at that size
(``signoff run signoff/bq_hpn.toml``), and the resistance extraction of a
scratch copy gave 5.5 Ohm on each side, most of it in the array feed and the
z track.

Open. The sign-off extraction keeps capacitance only, so those 11 Ohm of
wiring are not simulated. By estimate (not simulated) they add about 2.4 mrad
of phase lead to each integrator of section 2 at its 0.786 MHz pole, against
the 3.7 mrad that the lead resistor is sized for, and so raise that
section's Q by a few percent. Taking them off the drawn length would make the
silicon right and the simulation wrong by the same amount, so the drawn body
is kept equal to the schematic.
