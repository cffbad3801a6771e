* ==============================================================================
* comp.spice    hysteretic comparator for the test oscillation
* ==============================================================================
* Hysteresis comes from the output: I_T/16 is steered into the side that is
* winning, so the trip width is about 4 n UT / 16 with the pair in weak
* inversion. Latch-type hysteresis (cross-coupled loads) lost its
* bistability at fs and ff, 85 C. Switches, pull-ups and logic are
* standard-Vt devices, and every standard PMOS has L >= 0.35 um, because
* at 0.15 um the off output stage leaks about 100 nA at ff, 85 C.

.subckt comp inp inn out en ib vdd vss

* ------------------------------------------------------------------------------
* Enable and bias (ib = 2 uA into ten 0.2 uA units)
* ------------------------------------------------------------------------------
XMEP   enb  en   vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMEN   enb  en   vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* with en low the bank output rises to VDD and its current stops
XMSW   ib   en   nb   vss sky130_fd_pr__nfet_01v8     w=1   l=0.5  nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMB    nb   nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=10 mult=10
XMOFF  nb   enb  vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Input stage: 6.4 uA tail, mirror load, output s1
* ------------------------------------------------------------------------------
XMT    t    nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=32 mult=32

* W/L 8 keeps the pair in weak inversion, 2 um2 of gate keeps inp under 20 fF
XM1    a    inp  t    vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1 as=1.16  ad=1.16  ps=8.58 pd=8.58
XM2    s1   inn  t    vss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5  nf=1 as=1.16  ad=1.16  ps=8.58 pd=8.58

* small load units keep s1 light, so the delay stays near 10 ns
XM3    a    a    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=4 mult=4
XM4    s1   a    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=4 mult=4
XMU1   s1   en   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=1   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Hysteresis: 0.4 uA steered by the output state
* ------------------------------------------------------------------------------
XMH    h    nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=2 mult=2
XMHA   a    y    h    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMHS   s1   x    h    vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Second stage: PMOS common source into a 1.6 uA sink
* ------------------------------------------------------------------------------
* the series switch stops the lvt leakage when disabled
XMSS   ss   enb  vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
* the load unit, so s2 trips where s1 balances
XM6    s2   s1   ss   vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 m=2 mult=2
XM7    s2   nb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=2    nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 m=8 mult=8
XMD2   s2   enb  vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Output: y = not s2, x = not y, out = nor(x, enb)
* ------------------------------------------------------------------------------
XMYP   y    s2   vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMYN   y    s2   vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMXP   x    y    vdd  vdd sky130_fd_pr__pfet_01v8     w=1   l=0.35 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMXN   x    y    vss  vss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

XMO1P  no   x    vdd  vdd sky130_fd_pr__pfet_01v8     w=2   l=0.35 nf=1 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMO2P  out  enb  no   vdd sky130_fd_pr__pfet_01v8     w=2   l=0.35 nf=1 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMO1N  out  x    vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMO2N  out  enb  vss  vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58

.ends comp
