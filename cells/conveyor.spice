* ==============================================================================
* conveyor.spice    single regulated current input
* ==============================================================================
* Unit current ib/4. sink sets the class-A sink at p, leg the current folded
* into z, which a cascoded sink of the same units takes back out.
* A shorter XRsh1 (lhead) lifts the fold node, so XMgp keeps its drain voltage
* at low supply.

.subckt conveyor p z vg ib vdd vss sink=20 leg=12 lhead=258.46

* ---- derived sizes -----------------------------------------------------------
.param units       = {leg/6}
.param fold        = {sink+leg}
.param gate_area   = {0.29*sink}
.param gate_edge   = {2*sink+0.58}

* ---- bias --------------------------------------------------------------------
XMibc     ib   vcn  xib  vss  sky130_fd_pr__nfet_01v8_lvt w=2      l=1                             nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMib      xib  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m=4       mult=4       nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ sink unit, Vov 0.2 V
XMrnc     pr   vcn  xrn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1                             nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMrn      xrn  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrpc     pr   vcp  ur   vdd  sky130_fd_pr__pfet_01v8_lvt w=1      l=1                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrp      ur   pr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3      l=3                             nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ Vov 0.22 V, low noise
XMvcp     vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42   l=4                             nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ VDD - Vth - 2 Vov
XRsh1     vcp  vcq  vss       sky130_fd_pr__res_high_po   w=0.35   l={lhead}                                              $ 240 kOhm at the default
XRsh2     vcq  vc2  vss       sky130_fd_pr__res_high_po   w=0.35   l=64.62                                                $ 60 kOhm, fold node near VDD - 0.45 V
XMvc2     vc2  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvnp     vcr  pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRsn      vcr  vcn  vss       sky130_fd_pr__res_high_po   w=0.35   l=269.23                                               $ 250 kOhm, second cascode 0.2 V up
XMvcn     vcn  vcn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42   l=8                             nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ Vth + 2 Vov
XMwn      pw   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMwp      pw   pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ weak inversion

* ---- terminal ----------------------------------------------------------------
XMscp     p    vcn  xsp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m={sink}  mult={sink}  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMsp      xsp  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m={sink}  mult={sink}  nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgp      fp   ap   p    vss  sky130_fd_pr__nfet_01v8_lvt w={sink} l=0.15                          nf=1 as={gate_area} ad={gate_area} ps={gate_edge} pd={gate_edge}  $ short for fT
XMtp      up   pr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3      l=3      m={fold}  mult={fold}  nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtcp     fp   vcp  up   vdd  sky130_fd_pr__pfet_01v8_lvt w=1      l=1      m={fold}  mult={fold}  nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- loop amplifier ----------------------------------------------------------
XMatp     tap  pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsense_p mp   p    tap  tap  sky130_fd_pr__pfet_01v8_lvt w=8      l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 16 um2, weak inversion
XMref_p   op   vg   tap  tap  sky130_fd_pr__pfet_01v8_lvt w=8      l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMlmp     mp   mp   slmp vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslmp    slmp vss  vss       sky130_fd_pr__res_high_po   w=0.35   l=107.7                                                $ 100 kOhm, cuts the load offset 2.5 times
XMlop     op   mp   slop vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslop    slop vss  vss       sky130_fd_pr__res_high_po   w=0.35   l=107.7
XMcsp     ap   op   scsp vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5    m=6       mult=6       nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror density, no offset
XRscsp    scsp vss  vss       sky130_fd_pr__res_high_po   w=0.35   l=17.95                                                $ 16.7 kOhm, same drop as the load
XMpup     ap   pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8      l=1      m=3       mult=3       nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRzp      op   kp   vss       sky130_fd_pr__res_high_po   w=0.35   l=64.62                                                $ 60 kOhm
XCcp      kp   vss            sky130_fd_pr__cap_mim_m3_1  w=19.85  l=19.85                                                $ 0.8 pF, zero at 3.3 MHz
XRap      ap   jp   vss       sky130_fd_pr__res_high_po   w=0.35   l=32.31                                                $ 30 kOhm
XCap      jp   vss            sky130_fd_pr__cap_mim_m3_1  w=6.92   l=6.92                                                 $ 0.1 pF, lead near 50 MHz

* ---- fold and z balance ------------------------------------------------------
XMdp      z    vc2  fp   vdd  sky130_fd_pr__pfet_01v8_lvt w=9      l=0.35   m={units} mult={units} nf=1 as=2.61 ad=2.61 ps=18.58 pd=18.58  $ weak inversion
XMkz      xk   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m={leg}   mult={leg}   nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkcz     wk   vcn  xk   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m={leg}   mult={leg}   nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMkqz     z    vcr  wk   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m={leg}   mult={leg}   nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ second cascode, Rout > 20 MOhm

.ends conveyor
