* ==============================================================================
* bq_lpn.spice    section 3: low-pass notch biquad
* ==============================================================================
* f0 1.2723 MHz, Q 8.656 = I(b3a) / I(b3q), notch at f0 sqrt(1 + R2/R1) with
* R2/R1 = 18/7 unit resistors. R1 ends on a second follower whose output is
* dumped to vdd, so neither resistor returns to vref.

.subckt bq_lpn in out vg b3a b3b b3q c3a c3b f1 f2 vdd vss

* ---- integrator 1 ------------------------------------------------------------
* The second OTA (g12) runs at half and g22 at twice its bank current, so the
* product that sets f0 is kept and z2 swings half as far. g22 drives the output
* and the n1 feedback at the largest current of the filter, and with the full
* swing its tail ran out of linear range on fast dice at -40 C.
Xm1   in n1 z1 x n1 p2 vg c3a b3q b3a vdd vss mcdta units1=11 units2=95 sinkp=17 sinkn=30 leg=18 gain2=0.5
XR1   z1 zr1 sky130_fd_pr__res_generic_po w=2 l=2.797
XC1   zr1 vss sky130_fd_pr__cap_mim_m3_1 w=127.83 l=127.83

* ---- integrator 2 ------------------------------------------------------------
Xc2   p2 z2 vg c3b vdd vss conveyor sink=29 leg=18
Xg22  z2 vg n1 out b3b vdd vdd vss ota2 units=95 gain=2
XR2   z2 zr2 sky130_fd_pr__res_generic_po w=2 l=2.797
XC2   zr2 vss sky130_fd_pr__cap_mim_m3_1 w=127.83 l=127.83

* ---- high-pass share: R2 into the output follower, R1 into the dump ------------
XR2a  x r2a vss sky130_fd_pr__res_high_po w=1 l=4
XR2b  r2a r2b vss sky130_fd_pr__res_high_po w=1 l=4
XR2c  r2b r2c vss sky130_fd_pr__res_high_po w=1 l=4
XR2d  r2c r2d vss sky130_fd_pr__res_high_po w=1 l=4
XR2e  r2d r2e vss sky130_fd_pr__res_high_po w=1 l=4
XR2f  r2e r2f vss sky130_fd_pr__res_high_po w=1 l=4
XR2g  r2f r2g vss sky130_fd_pr__res_high_po w=1 l=4
XR2h  r2g r2h vss sky130_fd_pr__res_high_po w=1 l=4
XR2i  r2h r2i vss sky130_fd_pr__res_high_po w=1 l=4
XR2j  r2i r2j vss sky130_fd_pr__res_high_po w=1 l=4
XR2k  r2j r2k vss sky130_fd_pr__res_high_po w=1 l=4
XR2l  r2k r2l vss sky130_fd_pr__res_high_po w=1 l=4
XR2m  r2l r2m vss sky130_fd_pr__res_high_po w=1 l=4
XR2n  r2m r2n vss sky130_fd_pr__res_high_po w=1 l=4
XR2o  r2n r2o vss sky130_fd_pr__res_high_po w=1 l=4
XR2p  r2o r2p vss sky130_fd_pr__res_high_po w=1 l=4
XR2q  r2p r2q vss sky130_fd_pr__res_high_po w=1 l=4
XR2r  r2q r2 vss sky130_fd_pr__res_high_po w=1 l=4
XR1a  x r1a vss sky130_fd_pr__res_high_po w=1 l=4
XR1b  r1a r1b vss sky130_fd_pr__res_high_po w=1 l=4
XR1c  r1b r1c vss sky130_fd_pr__res_high_po w=1 l=4
XR1d  r1c r1d vss sky130_fd_pr__res_high_po w=1 l=4
XR1e  r1d r1e vss sky130_fd_pr__res_high_po w=1 l=4
XR1f  r1e r1f vss sky130_fd_pr__res_high_po w=1 l=4
XR1g  r1f r1 vss sky130_fd_pr__res_high_po w=1 l=4
Xf1   r2 out vg f1 vdd vss cfollow sink=10 leg=6
Xf2   r1 vdd vg f2 vdd vss cfollow sink=21 leg=6

* ---- estimated wire loads ------------------------------------------------------
Cw1   z1 vss 60f
Cw2   z2 vss 60f
Cw3   n1 vss 40f
Cw4   p2 vss 30f
Cw5   x vss 40f
.ends bq_lpn
