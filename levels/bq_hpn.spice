* ==============================================================================
* bq_hpn.spice    section 2: high-pass notch biquad
* ==============================================================================
* f0 0.786 MHz, Q 8.656 = I(b2a) / I(b2q), notch at f0 sqrt(I(b2z) / I(b2a)).
* Output: the Z-copy (high-pass) plus g21 (low-pass).

.subckt bq_hpn in out vg b2a b2b b2q b2z c2a c2b vdd vss

* ---- integrator 1 ------------------------------------------------------------
Xm1   in n1 z1 out n1 p2 vg c2a b2q b2a vdd vss mcdta units1=9 units2=78 sinkp=9 sinkn=23 leg=12
XR1   z1 zr1 sky130_fd_pr__res_generic_po w=2 l=0.689
XC1   zr1 vss sky130_fd_pr__cap_mim_m3_1 w=149.32 l=149.32

* ---- integrator 2 ------------------------------------------------------------
Xm2   p2 z2 n1 out vg c2b b2b b2z vdd vss mcdtan units1=78 units2=22 sink=23 leg=12
XR2   z2 zr2 sky130_fd_pr__res_generic_po w=2 l=0.689
XC2   zr2 vss sky130_fd_pr__cap_mim_m3_1 w=149.32 l=149.32

* ---- estimated wire loads ------------------------------------------------------
Cw1   z1 vss 60f
Cw2   z2 vss 60f
Cw3   n1 vss 40f
Cw4   p2 vss 30f
.ends bq_hpn
