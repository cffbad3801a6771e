* ==============================================================================
* testpair.spice    test-mode sequencer, relay current and start kick
* ==============================================================================
* The relay pushes ib into z while osc is high and pulls it out while osc is
* low, a negative resistance that falls as 1/amplitude. Against the
* degenerated g_p across z the oscillation settles where (4/pi) ib / A = g_p,
* about 45 mV.
* Test mode opens with a sample phase: relay and kick are off, testb keeps
* the normal damping on, and sample makes the comparator follow z onto zref.
* The phase ends on a timer started by TEST and held back by the power-on
* reset, so TEST may be high at power-up. Then zref is held, a 0.5 us kick
* pulls z down and the relay runs. Timers are currents into grounded MIMs.

.subckt testpair z zref osc ib test testb sample run vdd vss

* ---- bias: on in test mode and during the power-on reset ---------------------
XMb   ib    ib    vss vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58
XMoff ib    boff  vss vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMqn  pq    ib    vss vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58
XMqp  pq    pq    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    as=0.29  ad=0.29  ps=2.58 pd=2.58

* ---- power-on reset: pd high until p charges ----------------------------------
* ib/10 into 2.3 pF gives about 19 us from the bias at tt (29 us at ss_cold,
* 13 us at ff_hot), which V_VG's filter needs to settle after the supply
XMpc  p     pq    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    as=0.122 ad=0.122 ps=1.42 pd=1.42
XCp   p     vss   sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* weak keeper: holds p high once the bias is off, and snaps the edge
XMkp  p     pd    vdd vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    as=0.122 ad=0.122 ps=1.42 pd=1.42
XMp1p pd    p     vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMp1n pd    p     vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMp2p pn    pd    vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMp2n pn    pd    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* boff = nor(test, pd)
XMb1p bo    test  vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMb2p boff  pd    bo  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMb1n boff  test  vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMb2n boff  pd    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ---- sample timer: cs held low unless test and the reset is over ---------------
* rs = nand(test, pn)
XMr1p rs    test  vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMr2p rs    pn    vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMr1n rs    test  r1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMr2n r1    pn    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ib/4 into 1.2 pF reaches the inverter threshold in 4.5 us at tt (3.4 us at
* ff_hot, 6.7 us at ss_cold)
XMsc  cs    pq    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=8    as=0.29  ad=0.29  ps=2.58 pd=2.58
XMsr  cs    rs    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCs   cs    vss   sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* testb (damping on) = not cs, run (sample done, to the counter) = cs
XMt1p testb cs    vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMt1n testb cs    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMt2p run   testb vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMt2n run   testb vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* sample = and(test, testb)
XMs1p sn    test  vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMs2p sn    testb vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMs1n sn    test  s1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMs2n s1    testb vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMs3p sample sn   vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMs3n sample sn   vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ---- kick timer: 2 x ib into 1.35 pF, about 0.5 us to the threshold -------------
XMkc  c     pq    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    as=0.29  ad=0.29  ps=2.58 pd=2.58 m=2 mult=2
XMkr  c     testb vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XCk   c     vss   sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XMc1p cb    c     vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMc1n cb    c     vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* k = and(run, cb)
XMk1p kb    run   vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMk2p kb    cb    vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMk1n kb    run   k1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMk2n k1    cb    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMk3p k     kb    vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMk3n k     kb    vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ---- kick: 6 x ib out of z while k is high, about 75 mV on z1 ------------------
* well above the comparator's hysteresis, so every sample starts
XMks  z     k     kx  vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  as=0.29  ad=0.29  ps=2.58 pd=2.58
XMki  kx    ib    vss vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58 m=6 mult=6

* ---- relay: ib pushed while osc is high, pulled while it is low, after run ---------
* gp = nand(osc, run)
XMg1p gp    osc   vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMg2p gp    run   vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMg1n gp    osc   g1  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMg2n g1    run   vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* gn = nor(osc, testb)
XMh1p h1    osc   vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMh2p gn    testb h1  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMh1n gn    osc   vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMh2n gn    testb vss vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

XMsp  pk    ib    vss vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58
XMpk  pk    pk    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58
XMpu  pu    pk    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58
XMps  z     gp    pu  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMns  z     gn    nd  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMnd  nd    ib    vss vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    as=0.58  ad=0.58  ps=4.58 pd=4.58

* ---- comparator reference: 1 pF, driven by comp while sample is high -------------
XCh   zref  vss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends testpair
