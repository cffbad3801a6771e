* ==============================================================================
* testpair.spice    test-mode negative transconductance and start kick
* ==============================================================================
* With test high, an undegenerated weak-inversion pair pushes current into z in
* phase with V(z) - V(vg), so section 1 oscillates until the pair saturates. A
* 0.5 us current kick out of z at the test edge starts the oscillation on chip;
* the tester cannot reach IIN.

.subckt testpair z vg ib test testb vdd vss

* ---- test inverter -----------------------------------------------------------
XMi1n testb test vss vss  sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMi1p testb test vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- bias, off while test is low -------------------------------------------------
XMoff ib testb vss vss    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMb   ib ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---- negative transconductance, tail 4 x ib ------------------------------------------
XMt   s ib vss vss        sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* W/L 200 at 1.5 uA a side: deep weak inversion, saturates near 4 n U_T
XM1   d1 z s vss          sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2   z vg s vss          sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMp1  d1 d1 vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMp2  z d1 vdd vdd        sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- kick timer: 2 x ib into 1 pF, about 0.5 us to the inverter threshold -----------
XMkb  pk ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMkp  pk pk vdd vdd       sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkc  c pk vdd vdd        sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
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

* ---- kick: 2 x ib out of z while the pulse is high -----------------------------------
XMks  z k kx vss          sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMki  kx ib vss vss       sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends testpair
