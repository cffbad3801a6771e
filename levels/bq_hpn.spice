* ==============================================================================
* bq_hpn.spice    section 2: high-pass notch biquad
* ==============================================================================
* f0 0.786 MHz, Q 8.656 = I(b2a) / I(b2q), notch at f0 sqrt(I(b2z) / I(b2a)).
* Output: the Z-copy (high-pass) plus g21 (low-pass).

.subckt bq_hpn in out vg b2a b2b b2q b2z c2a c2b vdd vss

* ---- integrator 1 ------------------------------------------------------------
* Xc1: narrow long folds and a short XRsh2 lift the fold nodes, so XMgp and
* XMgn stay saturated and hold in and n1 at vg down to 1.62 V.
Xc1   in n1 z1 out vg c2a vdd vss cdi sinkp=9 sinkn=23 leg=12 wfold=4 lfold=0.5 ldrop=16.155
Xg11  z1 vg n1 b2q vdd vdd vss ota units=9
Xg12  z1 vg p2 b2a vdd vdd vss ota units=78
* XR1: 115 Ohm lead; its phase lead cancels the drawn cells' excess phase, so
* the extracted section's Q stays near the design value at every crossing. Wide, so the contact heads
* add little.
XR1   z1 zr1 sky130_fd_pr__res_generic_po w=40 l=95
* C1: 5 x 5 units of 29.49 um, 43.96 pF; the drawn z1 node adds about
* 0.85 pF, so the node keeps the 44.7 pF that the section was tuned on.
XC1_00 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_01 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_02 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_03 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_04 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_05 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_06 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_07 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_08 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_09 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_10 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_11 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_12 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_13 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_14 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_15 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_16 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_17 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_18 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_19 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_20 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_21 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_22 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_23 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC1_24 zr1 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49

* ---- integrator 2 ------------------------------------------------------------
* Xc2: a shorter XRsh1 lifts the fold node, so XMgp holds p2 at vg down to 1.62 V
Xc2   p2 z2 vg c2b vdd vss conveyor sink=23 leg=12 lhead=145.38
Xg22  z2 vg n1 b2b vdd vdd vss ota units=78
Xg21  z2 vg out b2z vdd vdd vss ota units=22
XR2   z2 zr2 sky130_fd_pr__res_generic_po w=40 l=95         $ as XR1
* C2: as C1; the drawn z2 node adds about 0.77 pF
XC2_00 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_01 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_02 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_03 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_04 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_05 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_06 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_07 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_08 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_09 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_10 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_11 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_12 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_13 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_14 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_15 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_16 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_17 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_18 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_19 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_20 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_21 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_22 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_23 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49
XC2_24 zr2 vss sky130_fd_pr__cap_mim_m3_1 w=29.49 l=29.49

.ends bq_hpn
