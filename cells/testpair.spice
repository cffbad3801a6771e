* ==============================================================================
* testpair.spice    test-mode relay current and start kick
* ==============================================================================
* With test high, a current of ib is pushed into z while osc is high and pulled
* out while it is low, a negative resistance that falls as 1/amplitude. Against
* the degenerated g_p across z the oscillation settles where
* (4/pi) ib / A = g_p, about 40 mV, set by a ratio of bias currents and U_T.
* A 0.5 us kick out of z at the test edge starts it on chip; the tester cannot
* reach IIN. zref holds the DC level of z from normal mode for the comparator,
* so that offsets of a few mV on z cannot park the relay on one side.

.subckt testpair z vg zref osc ib test testb vdd vss

* ---- test inverter -----------------------------------------------------------
XMi1n testb test vss vss  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMi1p testb test vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- bias, off while test is low -------------------------------------------------
XMoff ib testb vss vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb   ib ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- relay current: ib sourced while osc is high, sunk while it is low -------------
XMsp  pk ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpk  pk pk vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMpu  pu pk vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMps  z oscb pu vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMns  z oscb nd vss       sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMnd  nd ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMo1n oscb osc vss vss    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMo1p oscb osc vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- kick timer: 2 x ib into 1 pF, about 0.5 us to the inverter threshold -----------
XMkb  pt ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMkp  pt pt vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkc  c pt vdd vdd        sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkr  c testb vss vss     sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCk   c vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- pulse = test and not(c charged) ---------------------------------------------------
XMi2n cb c vss vss        sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMi2p cb c vdd vdd        sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMa1  kb test na vss      sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMa2  na cb vss vss       sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMa3  kb test vdd vdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMa4  kb cb vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMi3n k kb vss vss        sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMi3p k kb vdd vdd        sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- kick: 6 x ib out of z while the pulse is high, about 75 mV on z1 ---------------
* well above the comparator's hysteresis and offset, so every sample starts
XMks  z k kx vss          sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMki  kx ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=6 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- comparator reference: z sampled while test is low, held while it is high --
XMhn  z testb zref vss    sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMhp  z test zref vdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XCh   zref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends testpair
