* ==============================================================================
* comp.spice    auto-zeroed hysteretic comparator for the test oscillation
* ==============================================================================
* While sample is high the first stage drives its own inn (zref, the held MIM
* in testpair), so zref settles where s1 equals zref. The second stage then
* compares s1 with zref, and the comparator trips where the first stage stood
* during the sample: its offset, and the shift that a different output level
* would bring, stay on the cap. What remains is the hold step and the second
* stage's offset over the first stage's gain.
* Hysteresis comes from I_T/20 steered into the winning side, about 4 n UT/20
* with the pair in weak inversion, and is off while sampling. Switches,
* pull-ups and logic are standard-Vt devices with every PMOS at L >= 0.35 um,
* because shorter ones leak about 100 nA when off at ff, 85 C.

.subckt comp inp inn out en sample ib vdd vss

* ------------------------------------------------------------------------------
* Enable, sample and bias (ib = 2 uA into ten 0.2 uA units)
* ------------------------------------------------------------------------------
XMEP   enb  en     vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMEN   enb  en     vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMSP   smpb sample vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMSN   smpb sample vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* with en low the bank output rises to VDD and its current stops
XMSW   ib   en     nb   vss sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMB    nb   nb     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=10 mult=10
XMOFF  nb   enb    vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* First stage: 19.2 uA tail, mirror load, output s1
* ------------------------------------------------------------------------------
* three times the first cut's current: the delay was 33 to 36 ns, mostly slewing s1
XMT    t    nb     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=96 mult=96

* W/L 12 keeps the pair near weak inversion, 3 um2 of gate keeps inp under 20 fF
XM1    a    inp    t    vss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  nf=1 as=1.74  ad=1.74  ps=12.58 pd=12.58
XM2    s1   inn    t    vss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5  nf=1 as=1.74  ad=1.74  ps=12.58 pd=12.58

* small load units keep s1 light for speed; their mismatch is sampled away
XM3    a    a      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=12 mult=12
XM4    s1   a      vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=12 mult=12
XMU1   s1   en     vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1    nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* auto-zero switch: minimum lvt device, so its charge on 1 pF is under 1 mV
* and its gate at 0 V is at least 0.3 V below either side in the hold
XMAZ   s1   sample inn  vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Hysteresis: 0.94 uA steered by the output state, off while sampling
* ------------------------------------------------------------------------------
* I_T/20.3 sets 10.5 mV at ss_cold and 13.6 mV at ff_hot, the most that
* keeps the 50 mV sine's delay from the crossing under 30 ns at ff_hot
XMH    hh   nb     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1.18 l=2    nf=1 as=0.342 ad=0.342 ps=2.94 pd=2.94 m=4 mult=4
XMHE   h    smpb   hh   vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMHA   a    y      h    vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMHS   s1   x      h    vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Second stage: s1 against zref, 9.6 uA tail, output s2
* ------------------------------------------------------------------------------
XMT2   t2   nb     vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=48 mult=48

* 0.5 um2 a side: its offset is divided by the first stage's gain of 15 to 30
XM5    s2   s1     t2   vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XM6    b    inn    t2   vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58

* the series switch stops the lvt loads leaking when disabled
XMSS   ss   enb    vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XM7    b    b      ss   vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=6 mult=6
XM8    s2   b      ss   vdd sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=6 mult=6
XMD2   s2   enb    vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Output: y = not s2, x = not y, out = nor(x, enb)
* ------------------------------------------------------------------------------
XMYP   y    s2     vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMYN   y    s2     vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMXP   x    y      vdd  vdd sky130_fd_pr__pfet_01v8     w=1    l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMXN   x    y      vss  vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

XMO1P  no   x      vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=0.35 nf=1 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMO2P  out  enb    no   vdd sky130_fd_pr__pfet_01v8     w=2    l=0.35 nf=1 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMO1N  out  x      vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMO2N  out  enb    vss  vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58

.ends comp
