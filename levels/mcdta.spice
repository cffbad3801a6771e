* ==============================================================================
* mcdta.spice    modified CDTA: differencing input and two OTAs
* ==============================================================================
* Z-copy CDTA followed by two separately biased OTAs reading V(z), after the
* modified CDTA of "Current-Mode Sixth-Order Elliptic Band-Pass Filter Using
* MCDTAs", Section 2.1. mcdta has the Z-copy output, mcdtan has none.
* units1, units2: bias units of each OTA, which scale its devices to one current density.
* gain1, gain2: tail current of each OTA per unit of its bias.

.subckt mcdta p n z zc x1 x2 vg icdi ib1 ib2 vdd vss units1=64 units2=64 sinkp=20 sinkn=20 leg=12 gain1=1 gain2=1
Xcdi p n z zc vg icdi vdd vss cdi sinkp={sinkp} sinkn={sinkn} leg={leg}
Xg1  z vg x1 ib1 vdd vdd vss ota units={units1} gain={gain1}
Xg2  z vg x2 ib2 vdd vdd vss ota units={units2} gain={gain2}
.ends mcdta

.subckt mcdtan p z x1 x2 vg icdi ib1 ib2 vdd vss units1=64 units2=64 sink=20 leg=12 gain1=1 gain2=1
Xcdi p z vg icdi vdd vss conveyor sink={sink} leg={leg}
Xg1  z vg x1 ib1 vdd vdd vss ota units={units1} gain={gain1}
Xg2  z vg x2 ib2 vdd vdd vss ota units={units2} gain={gain2}
.ends mcdtan
