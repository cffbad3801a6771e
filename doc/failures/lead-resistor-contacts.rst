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

Fix, not applied: the same 16.6 Ohm drawn 40 um wide and 13.78 um long puts
115 contacts in each row. With that size written into levels/bq_hpn.spice the
layout script follows it unchanged, DRC and LVS stay clean, and the same
extraction gives 5.5 Ohm on each side, most of it in the array feed and the
z track (tried on a scratch copy of the level at commit 554a714). The
schematic is owned by the section 2 design, so the change waits there; the
residue can also be taken off the drawn length.
