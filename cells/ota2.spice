* ==============================================================================
* ota2.spice   degenerated weak-inversion OTA, two outputs
* ==============================================================================
* Tail 4 x I(ib). Gm = I_tail / (2 n U_T k), k about 4: the pair's sources are
* joined by two weak-inversion channels whose gate tracks a diode fed from the
* tail, so the degeneration conductance follows I_tail / U_T like the pair.

.subckt ota2 inp inn o1 o2 ib en vdd vss u=64

* ---- enable ------------------------------------------------------------------
XMei  enb en vss vss  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMeip enb en vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pulls the bias diode down when disabled, so every mirror of it is off
XMoff ib enb vss vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- bias reference ------------------------------------------------------------
* unit W=2 L=2: Vov about 0.25 V at 10 uA, long for matching
XMb   ib ib vss vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- tails, 2 x ib each ----------------------------------------------------------
XMt1  s1 ib vss vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMt2  s2 ib vss vss   sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- input pair --------------------------------------------------------------------
* W/L 400 keeps the pair in weak inversion (IC about 0.1 at code 31)
XM1   d1 inp s1 vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,5*u/64)} l={0.25*max(0.5,5*u/64)/(5*u/64)} m=20 as={0.29*max(0.5,5*u/64)} ad={0.29*max(0.5,5*u/64)} ps={2*(max(0.5,5*u/64)+0.29)} pd={2*(max(0.5,5*u/64)+0.29)}
XM2   d2 inn s2 vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,5*u/64)} l={0.25*max(0.5,5*u/64)/(5*u/64)} m=20 as={0.29*max(0.5,5*u/64)} ad={0.29*max(0.5,5*u/64)} ps={2*(max(0.5,5*u/64)+0.29)} pd={2*(max(0.5,5*u/64)+0.29)}

* ---- degeneration ------------------------------------------------------------------
* MD carries ib/2 in weak inversion; MR1, MR2 at Vds about 0 then conduct
* (W/L ratio) x ib/2 / U_T each, which gives k about 4
XMr1  s1 gr cm vss    sky130_fd_pr__nfet_01v8_lvt w={max(0.5,5*u/64)} l={0.25*max(0.5,5*u/64)/(5*u/64)} m=24 as={0.29*max(0.5,5*u/64)} ad={0.29*max(0.5,5*u/64)} ps={2*(max(0.5,5*u/64)+0.29)} pd={2*(max(0.5,5*u/64)+0.29)}
XMr2  s2 gr cm vss    sky130_fd_pr__nfet_01v8_lvt w={max(0.5,5*u/64)} l={0.25*max(0.5,5*u/64)/(5*u/64)} m=24 as={0.29*max(0.5,5*u/64)} ad={0.29*max(0.5,5*u/64)} ps={2*(max(0.5,5*u/64)+0.29)} pd={2*(max(0.5,5*u/64)+0.29)}
XMd   gr gr cm vss    sky130_fd_pr__nfet_01v8_lvt w={max(0.5,5*u/64)} l={0.25*max(0.5,5*u/64)/(5*u/64)} m=4 as={0.29*max(0.5,5*u/64)} ad={0.29*max(0.5,5*u/64)} ps={2*(max(0.5,5*u/64)+0.29)} pd={2*(max(0.5,5*u/64)+0.29)}

* ---- PMOS bias branch: ib/2 master for the replica and the NMOS cascode --------
XMrb  pr ib vss vss   sky130_fd_pr__nfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMpr  pr pr vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,3*u/64)} l={1*max(0.5,3*u/64)/(3*u/64)} as={0.29*max(0.5,3*u/64)} ad={0.29*max(0.5,3*u/64)} ps={2*(max(0.5,3*u/64)+0.29)} pd={2*(max(0.5,3*u/64)+0.29)}
XMpd  gr pr vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,3*u/64)} l={1*max(0.5,3*u/64)/(3*u/64)} as={0.29*max(0.5,3*u/64)} ad={0.29*max(0.5,3*u/64)} ps={2*(max(0.5,3*u/64)+0.29)} pd={2*(max(0.5,3*u/64)+0.29)}
XMpn  vcn pr vdd vdd  sky130_fd_pr__pfet_01v8_lvt w={max(0.5,1.5*u/64)} l={1*max(0.5,1.5*u/64)/(1.5*u/64)} as={0.29*max(0.5,1.5*u/64)} ad={0.29*max(0.5,1.5*u/64)} ps={2*(max(0.5,1.5*u/64)+0.29)} pd={2*(max(0.5,1.5*u/64)+0.29)}

* ---- cascode gate biases ---------------------------------------------------------------
* W/L a fifth of the mirror's at a quarter of its current: Vgs = VT + 2 Vov
XMcn  vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l={min(20,2.5*64/u)} as=0.122 ad=0.122 ps=1.42 pd=1.42
XMcb  vcp ib vss vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMcp  vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l={min(20,3.4*64/u)} as=0.122 ad=0.122 ps=1.42 pd=1.42

* ---- PMOS loads and mirrors -------------------------------------------------------------
XMp1  d1 d1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.5*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp2  d2 d2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.5*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp3  a3 d2 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.5*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp3c n3 vcp a3 vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.35*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp4  a4 d1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.5*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp4c o1 vcp a4 vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.35*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}

XMp5  a5 d1 vdd vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.5*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
XMp5c o2 vcp a5 vdd   sky130_fd_pr__pfet_01v8_lvt w={max(0.5,6*u/64)} l={0.35*max(0.5,6*u/64)/(6*u/64)} as={0.29*max(0.5,6*u/64)} ad={0.29*max(0.5,6*u/64)} ps={2*(max(0.5,6*u/64)+0.29)} pd={2*(max(0.5,6*u/64)+0.29)}
* ---- NMOS mirror to the output -------------------------------------------------------------
XMn3  b3 n3 vss vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.5*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}
XMn3c n3 vcn b3 vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.25*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}
XMn4  b4 n3 vss vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.5*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}
XMn4c o1 vcn b4 vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.25*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}

XMn5  b5 n3 vss vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.5*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}
XMn5c o2 vcn b5 vss   sky130_fd_pr__nfet_01v8_lvt w={max(0.5,2.5*u/64)} l={0.25*max(0.5,2.5*u/64)/(2.5*u/64)} as={0.29*max(0.5,2.5*u/64)} ad={0.29*max(0.5,2.5*u/64)} ps={2*(max(0.5,2.5*u/64)+0.29)} pd={2*(max(0.5,2.5*u/64)+0.29)}

.ends ota2
