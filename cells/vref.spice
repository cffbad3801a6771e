* ==============================================================================
* vref.spice    V_VG reference from a divided VBE and PTAT current
* ==============================================================================
* V(m) = a VBE + Ip (R1 || R2), a = R2/(R1 + R2) = 0.71. The PTAT part (Ip x
* 47.6 kOhm, about 0.24 V) cancels the VBE slope, but it also carries the
* absolute sheet resistance (+10 % and -12 % at the res corners). The nominal
* is therefore set at 0.81 V, which centres the ss and ff extremes.

.subckt vref vg ib vdd vss

* ------------------------------------------------------------------------------
* PTAT mirrors: ib sinks in MN0, 5 uA each to the emitter and the divider
* ------------------------------------------------------------------------------
* unit 1.25 uA; their channel-length modulation gives V_VG about 10 mV of
* change from 1.62 V to 1.98 V, which longer L barely reduces
XMN0  ib   ib   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
XMN1  p0   ib   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
XMP0  p0   p0   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
XMP1  e    p0   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
XMP2  m    p0   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4

* ------------------------------------------------------------------------------
* VBE divider with PTAT injection at m
* ------------------------------------------------------------------------------
* smallest vertical PNP: the highest VBE needs the smallest PTAT share
XQ1   vss  vss  e   sky130_fd_pr__pnp_05v5_W0p68L0p68
* R1 67.0 kOhm and R2 163.7 kOhm, solved for 0.81 V and zero slope at tt
XR1   m    e    vss sky130_fd_pr__res_high_po w=0.35 l=66.42
XR2   m    vss  vss sky130_fd_pr__res_high_po w=0.35 l=163.56

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
* 400 kOhm and 9.8 pF: pole near 40 kHz, so the core noise (about 140 nV/rtHz)
* and the supply ripple are down by 28 dB at 1 MHz
XRF   m    vg   vss sky130_fd_pr__res_high_po w=0.35 l=401.0
XCF   vg   vss      sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends vref
