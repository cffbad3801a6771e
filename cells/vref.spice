* ==============================================================================
* vref.spice    V_VG reference from VBE and on-chip dVBE/R
* ==============================================================================
* V(m) = a VBE(QE) + Im (R1 || R2) with a = R2/(R1 + R2) and Im = 2 dVBE/R0, so
* the PTAT part is 2 (R1 || R2)/R0 x n U_T ln 8 and carries only a ratio of
* like poly resistors. The amplifier forces a = b, which sets dVBE across R0.

.subckt vref vg ib vdd vss

* ------------------------------------------------------------------------------
* Amplifier bias from the bank
* ------------------------------------------------------------------------------
* four units sink ib, so each unit mirror carries a quarter (1.25 uA)
XMN0  ib   ib   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4 mult=4
XMNT  t    ib   vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Loop amplifier
* ------------------------------------------------------------------------------
* 32 um2 each: the pair offset reaches vg multiplied by about 5.3
XMNA  p    a    t   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB  d    b    t   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPL1 d    d    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPL2 p    d    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* PTAT core, 1 to 8 unit PNPs
* ------------------------------------------------------------------------------
* Unit copies of one model, so the density ratio is exact. The larger kit
* PNP has its own Is and XTI and would not give a clean ln 8.
XQA   vss  vss  a   sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB1  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB2  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB3  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB4  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB5  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB6  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB7  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
XQB8  vss  vss  b2  sky130_fd_pr__pnp_05v5_W0p68L0p68
* 44 kOhm: 55 mV of dVBE gives 1.26 uA a branch at 27 C
XR0   b    b2   vss sky130_fd_pr__res_high_po w=0.35 l=44
* long L: V_VG moves less than 1 mV from 1.62 V to 1.98 V
XMP1  a    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMP2  b    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* With no core current the amplifier inputs sit below its common-mode range
* and p floats high. MNK then holds s low and MPS pulls p down until the core
* current lifts s to VDD through MPK. The leg costs about 0.15 uA.
XMNK  s    ib   vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPK  s    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPS  vss  s    p   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Output divider
* ------------------------------------------------------------------------------
XMP4  e    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XQE   vss  vss  e   sky130_fd_pr__pnp_05v5_W0p68L0p68
* two units: Im = 2.5 uA into the divider
XMP3  m    p    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=2 mult=2
* R1 172 kOhm and R2 366 kOhm, solved for 0.80 V and zero slope at 27 C
XR1   m    e    vss sky130_fd_pr__res_high_po w=0.35 l=171.65
XR2   m    vss  vss sky130_fd_pr__res_high_po w=0.35 l=366.27
* 3.2 pF on R1 || R2 (117 kOhm): first filter pole near 430 kHz
XCM   m    vss      sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------
* 400 kOhm and 9.8 pF: second pole near 40 kHz, against core noise and ripple
XRF   m    vg   vss sky130_fd_pr__res_high_po w=0.35 l=401.0
XCF   vg   vss      sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends vref
