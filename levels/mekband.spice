* ==============================================================================
* mekband.spice    analog top: bias, reference, three sections, comparator
* ==============================================================================

.subckt mekband iin iout iref t0 t1 t2 t3 t4 test osc run vdd vss

* ---- bias and reference --------------------------------------------------------
Xbank iref t0 t1 t2 t3 t4 b1a b1b b1q b2a b2b b2q b2z b3a b3b b3q btp btn
+     c1a c1b c2a c2b c3a c3b f1 f2 vr ck vdd vss biasbank
Xref  vg vr vdd vss vref

* ---- filter ----------------------------------------------------------------------
Xs1   iin s12 z1 zref vg osc test testb sample run b1a b1b b1q btp btn c1a c1b vdd vss bq_bp
Xs2   s12 s23 vg b2a b2b b2q b2z c2a c2b vdd vss bq_hpn
Xs3   s23 iout vg b3a b3b b3q c3a c3b f1 f2 vdd vss bq_lpn

* ---- test-mode comparator ---------------------------------------------------------
Xcmp  z1 zref osc test sample ck vdd vss comp

* ---- estimated wire loads ------------------------------------------------------------
Cw1   vg vss 150f
Cw2   s12 vss 40f
Cw3   s23 vss 40f
Cw4   iin vss 60f
Cw5   iout vss 60f
.ends mekband
