Notch of section 2 low against its pole at the cold corner
==========================================================

Section 2 alone, on the schematic, gives a notch-to-pole ratio fn/f0 of
0.52217 at ss_cold against the lower bound of 0.52411 (0.5294 less 1 %). It
gives 0.52865 at tt and 0.52892 at ff_hot. These figures come from the
``bq_hpn`` bench (trim code 16, section 3's input cell as load) in
``signoff run signoff/bq_hpn.toml``.

Cause. The notch lies at f0 sqrt(gm21/gm22), and the bank holds the ratio of
the two tail currents at 22/78 (0.28205, read at ss_cold). The two OTAs do not
turn it into the same ratio of transconductances. Fed from the bank, the
22-unit OTA gives 0.2733 of the gm of the 78-unit one at ss_cold, 3.1 % under
the ratio of the currents, against 0.2805 at tt and 0.2813 at ff_hot. With
equal current per unit, gm per unit at ss_cold falls steadily as the OTA gets
smaller: 3.1 % at 22 units, 1.1 % at 40 and 0.3 % at 60, each against 78 units.
The current ratio and these gm figures come from one-off ngspice runs of the
bank and the ota cell at the same corners, which are not kept as benches. The
estimated wire loads play no part, because the ratio moves by less than 0.0001
without them.

Fix. None has been made yet. The OTA's gm per unit of tail current must hold
from 22 to 78 units at the slow, cold corner as well as at tt. Below 67 units
the NMOS mirror of ``ota`` stays at the 0.42 um width floor and is made longer
instead (0.42 x 1.53 um at 22 units), so it is the first place to look. This
has not been isolated.
