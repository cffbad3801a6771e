* ==============================================================================
* biasbank.spice    5-bit trimmed PTAT bias mirror bank
* ==============================================================================
* Every mirror and its cascode are copies of one unit device (m=N), and mult=N
* scales the kit's mismatch draw to the area of the whole branch. The cascode
* gates sit one resistor drop (IREF x 30 kOhm, about 0.3 V) beyond the diode
* gate, which holds each mirror device at Vds ~ 0.25 V with no separate bias
* branch and no start-up circuit: IREF alone turns every branch on.

.subckt biasbank iref t0 t1 t2 t3 t4
+ b1a b1b b1q b2a b2b b2q b2z b3a b3b b3q btp btn
+ c1a c1b c2a c2b c3a c3b f1 f2 vr ck vdd vss

* ------------------------------------------------------------------------------
* NMOS reference, 63 units of IREF/63
* ------------------------------------------------------------------------------
* iref is the NMOS cascode gate, ng the mirror gate
* 30 kOhm sets the mirror Vds (IREF x RN less the cascode body effect)
XRN    iref ng   vss sky130_fd_pr__res_high_po w=0.35 l=28
* cascode unit: the mirror's W, half its L to save area
XMNCR  ng   iref xr  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=63 mult=63
* mirror unit: 0.16 uA at W/L 1/4 (moderate inversion), 16 um2 for DAC matching
XMNR   xr   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=63 mult=63

* ------------------------------------------------------------------------------
* Untrimmed leg and PMOS master (80 units of IREF/80)
* ------------------------------------------------------------------------------
XMNU   xu   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=63 mult=63
XMNCU  pcas iref xu  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=63 mult=63

* pcas is one resistor drop below pgu and biases every PMOS cascode
* 30 kOhm gives the PMOS mirrors Vds near 0.25 V and leaves 0.2 V for the
* cascode at VDD-0.45
XRP    pgu  pcas vss sky130_fd_pr__res_high_po w=0.35 l=28
* mirror unit: 0.125 uA, moderate inversion, long L for output resistance
XMPU   yu   pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=80 mult=80
* cascode unit: wider than the mirror, so it stays saturated at VDD-0.45 (ff, 85 C)
XMPCU  pgu  pcas yu  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=80 mult=80

* ------------------------------------------------------------------------------
* Trim DAC, I_M = IREF/63 x (47 + code)
* ------------------------------------------------------------------------------
* The drain switches sit above the cascodes, so their drop never reaches the
* mirror devices. Each switch gate is the trim input itself.
XMN47  x47  ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=47 mult=47
XMNC47 d47  iref x47 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=47 mult=47
XMS47  pgt  vdd  d47 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* switch: 3 uA at most, and at 1.62 V it may act as a second cascode
XMN0   x0   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNC0  d0   iref x0  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS0   pgt  t0   d0  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

XMN1   x1   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
XMNC1  d1   iref x1  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
XMS1   pgt  t1   d1  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

XMN2   x2   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
XMNC2  d2   iref x2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
XMS2   pgt  t2   d2  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

XMN3   x3   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8
XMNC3  d3   iref x3  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8 mult=8
XMS3   pgt  t3   d3  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

XMN4   x4   ng   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=16 mult=16
XMNC4  d4   iref x4  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=16 mult=16
XMS4   pgt  t4   d4  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Trimmed PMOS master, 80 units of I_M/80
* ------------------------------------------------------------------------------
XMPT   yt   pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=80 mult=80
XMPCT  pgt  pcas yt  vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=80 mult=80

* ------------------------------------------------------------------------------
* Trimmed outputs, N x I_M/80
* ------------------------------------------------------------------------------
XMP1A  y1a  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=79 mult=79
XMC1A  b1a  pcas y1a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=79 mult=79
XMP1B  y1b  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=79 mult=79
XMC1B  b1b  pcas y1b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=79 mult=79
XMP1Q  y1q  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=20 mult=20
XMC1Q  b1q  pcas y1q vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=20 mult=20

XMP2A  y2a  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=78 mult=78
XMC2A  b2a  pcas y2a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=78 mult=78
XMP2B  y2b  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=78 mult=78
XMC2B  b2b  pcas y2b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=78 mult=78
XMP2Q  y2q  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=9 mult=9
XMC2Q  b2q  pcas y2q vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=9 mult=9
XMP2Z  y2z  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=22 mult=22
XMC2Z  b2z  pcas y2z vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=22 mult=22

XMP3A  y3a  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=95 mult=95
XMC3A  b3a  pcas y3a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=95 mult=95
XMP3B  y3b  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=95 mult=95
XMC3B  b3b  pcas y3b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=95 mult=95
XMP3Q  y3q  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=11 mult=11
XMC3Q  b3q  pcas y3q vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=11 mult=11

XMPTP  ytp  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=9 mult=9
XMCTP  btp  pcas ytp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=9 mult=9
XMPTN  ytn  pgt  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=7 mult=7
XMCTN  btn  pcas ytn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=7 mult=7

* ------------------------------------------------------------------------------
* Untrimmed PTAT outputs, N x IREF/80
* ------------------------------------------------------------------------------
XMPC1A yc1a pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC1A c1a  pcas yc1a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPC1B yc1b pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC1B c1b  pcas yc1b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPC2A yc2a pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC2A c2a  pcas yc2a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPC2B yc2b pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC2B c2b  pcas yc2b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPC3A yc3a pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC3A c3a  pcas yc3a vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPC3B yc3b pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCC3B c3b  pcas yc3b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32

XMPF1  yf1  pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCF1  f1   pcas yf1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32
XMPF2  yf2  pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32 mult=32
XMCF2  f2   pcas yf2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=32 mult=32

XMPVR  yvr  pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=40 mult=40
XMCVR  vr   pcas yvr vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=40 mult=40
XMPCK  yck  pgu  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=16 mult=16
XMCCK  ck   pcas yck vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=16 mult=16

.ends biasbank
