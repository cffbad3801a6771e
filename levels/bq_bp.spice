* ==============================================================================
* bq_bp.spice    section 1: band-pass biquad with the test mode
* ==============================================================================
* f0 1 MHz, Q 3.939 = I(b1a) / I(b1q). Test mode: g_p across z1 from the TEST
* edge, then g11 off (en = testb) and the relay current of testpair once the
* sample phase is over.

.subckt bq_bp in out z1 zref vg osc test testb sample run b1a b1b b1q btp btn c1a c1b vdd vss

* ---- integrator 1 ------------------------------------------------------------
* sinkn and leg keep n1 regulated when g22 and g11 are driven out of their
* linear range. At sinkn 22, leg 12 n1 clipped, g11's damping was lost and the
* section locked into a 0.2 MHz limit cycle after power-up.
Xc1   in n1 z1 vg c1a vdd vss cdin sinkp=9 sinkn=36 leg=48
Xg11  z1 vg n1 out b1q testb vdd vss ota2 units=20
Xg12  z1 vg p2 b1a vdd vdd vss ota units=79
XR1   z1 zr1 sky130_fd_pr__res_generic_po w=2 l=1.660
* the 1 pF that zref once added to z1 in normal mode is now drawn here
XC1   zr1 vss sky130_fd_pr__cap_mim_m3_1 w=132.24 l=132.24

* ---- integrator 2 ------------------------------------------------------------
Xc2   p2 z2 vg c1b vdd vss conveyor sink=21 leg=12
Xg22  z2 vg n1 b1b vdd vdd vss ota units=79
XR2   z2 zr2 sky130_fd_pr__res_generic_po w=2 l=1.660
XC2   zr2 vss sky130_fd_pr__cap_mim_m3_1 w=131.78 l=131.78

* ---- test mode ---------------------------------------------------------------
Xgp   vg z1 z1 btp test vdd vss ota units=9
Xgn   z1 zref osc btn test testb sample run vdd vss testpair

* ---- estimated wire loads ------------------------------------------------------
Cw1   z1 vss 60f
Cw2   z2 vss 40f
Cw3   n1 vss 40f
Cw4   p2 vss 30f
.ends bq_bp
