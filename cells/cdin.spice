* ==============================================================================
* cdin.spice    current-differencing input, one output
* ==============================================================================
* Unit current ib/4. sinkp and sinkn set each terminal's class-A sink, leg the
* folded current of both paths, so z balances at DC. p folds straight into z.
* leg is a multiple of 6, one mirror unit per 6 units.

.subckt cdin p n z vg ib vdd vss sinkp=20 sinkn=20 leg=12

* ---- derived sizes -----------------------------------------------------------
.param units       = {leg/6}
.param foldp       = {sinkp+leg}
.param foldn       = {sinkn+leg}
.param gate_area_p = {0.29*sinkp}
.param gate_edge_p = {2*sinkp+0.58}
.param gate_area_n = {0.29*sinkn}
.param gate_edge_n = {2*sinkn+0.58}

* ---- bias --------------------------------------------------------------------
XMibc     ib   vcn  xib  vss  sky130_fd_pr__nfet_01v8_lvt w=2       l=1                             nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMib      xib  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4      m=4       mult=4       nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ sink unit, Vov 0.2 V
XMrnc     pr   vcn  xrn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5     l=1                             nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMrn      xrn  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrpc     pr   vcp  ur   vdd  sky130_fd_pr__pfet_01v8_lvt w=1       l=1                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrp      ur   pr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3       l=3                             nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ Vov 0.22 V, low noise
XMvcp     vcp  vcp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42    l=4                             nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ VDD - Vth - 2 Vov
XRsh1     vcp  vcq  vss       sky130_fd_pr__res_high_po   w=0.35    l=258.46                                              $ 240 kOhm
XRsh2     vcq  vc2  vss       sky130_fd_pr__res_high_po   w=0.35    l=64.62                                               $ 60 kOhm, fold node near VDD - 0.45 V
XMvc2     vc2  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvnp     vcr  pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRsn      vcr  vcn  vss       sky130_fd_pr__res_high_po   w=0.35    l=269.23                                              $ 250 kOhm, second cascode 0.2 V up
XMvcn     vcn  vcn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42    l=8                             nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ Vth + 2 Vov
XMwn      pw   ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4                             nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMwp      pw   pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ weak inversion

* ---- terminal p --------------------------------------------------------------
XMscp     p    vcn  xsp  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5     l=1      m={sinkp} mult={sinkp} nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMsp      xsp  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4      m={sinkp} mult={sinkp} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgp      fp   ap   p    vss  sky130_fd_pr__nfet_01v8_lvt w={sinkp} l=0.15                          nf=1 as={gate_area_p} ad={gate_area_p} ps={gate_edge_p} pd={gate_edge_p}  $ short for fT
XMtp      up   pr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3       l=3      m={foldp} mult={foldp} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtcp     fp   vcp  up   vdd  sky130_fd_pr__pfet_01v8_lvt w=1       l=1      m={foldp} mult={foldp} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- loop amplifier p --------------------------------------------------------
XMatp     tap  pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsense_p mp   p    tap  tap  sky130_fd_pr__pfet_01v8_lvt w=8       l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 16 um2, weak inversion
XMref_p   op   vg   tap  tap  sky130_fd_pr__pfet_01v8_lvt w=8       l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMlmp     mp   mp   slmp vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslmp    slmp vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=107.7                                               $ 100 kOhm, cuts the load offset 2.5 times
XMlop     op   mp   slop vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslop    slop vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=107.7
XMcsp     ap   op   scsp vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5    m=6       mult=6       nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror density, no offset
XRscsp    scsp vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=17.95                                               $ 16.7 kOhm, same drop as the load
XMpup     ap   pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1      m=3       mult=3       nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRzp      op   kp   vss       sky130_fd_pr__res_high_po   w=0.35    l=64.62                                               $ 60 kOhm
XCcp      kp   vss            sky130_fd_pr__cap_mim_m3_1  w=19.85   l=19.85                                               $ 0.8 pF, zero at 3.3 MHz
XRap      ap   jp   vss       sky130_fd_pr__res_high_po   w=0.35    l=32.31                                               $ 30 kOhm
XCap      jp   vss            sky130_fd_pr__cap_mim_m3_1  w=6.92    l=6.92                                                $ 0.1 pF, lead near 50 MHz

* ---- terminal n --------------------------------------------------------------
XMscn     n    vcn  xsn  vss  sky130_fd_pr__nfet_01v8_lvt w=0.5     l=1      m={sinkn} mult={sinkn} nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMsn      xsn  ib   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=4      m={sinkn} mult={sinkn} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgn      fn   an   n    vss  sky130_fd_pr__nfet_01v8_lvt w={sinkn} l=0.15                          nf=1 as={gate_area_n} ad={gate_area_n} ps={gate_edge_n} pd={gate_edge_n}
XMtn      un   pr   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=3       l=3      m={foldn} mult={foldn} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtcn     fn   vcp  un   vdd  sky130_fd_pr__pfet_01v8_lvt w=1       l=1      m={foldn} mult={foldn} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---- loop amplifier n --------------------------------------------------------
XMatn     tan  pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsense_n mn   n    tan  tan  sky130_fd_pr__pfet_01v8_lvt w=8       l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMref_n   on   vg   tan  tan  sky130_fd_pr__pfet_01v8_lvt w=8       l=2                             nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMlmn     mn   mn   slmn vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslmn    slmn vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=107.7
XMlon     on   mn   slon vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslon    slon vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=107.7
XMcsn     an   on   scsn vss  sky130_fd_pr__nfet_01v8_lvt w=1       l=0.5    m=6       mult=6       nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRscsn    scsn vss  vss       sky130_fd_pr__res_high_po   w=0.35    l=17.95
XMpun     an   pw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=1      m=3       mult=3       nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRzn      on   kn   vss       sky130_fd_pr__res_high_po   w=0.35    l=64.62
XCcn      kn   vss            sky130_fd_pr__cap_mim_m3_1  w=19.85   l=19.85
XRan      an   jn   vss       sky130_fd_pr__res_high_po   w=0.35    l=32.31
XCan      jn   vss            sky130_fd_pr__cap_mim_m3_1  w=6.92    l=6.92

* ---- folds -------------------------------------------------------------------
XMdp      z    vc2  fp   vdd  sky130_fd_pr__pfet_01v8_lvt w=9       l=0.35   m={units} mult={units} nf=1 as=2.61 ad=2.61 ps=18.58 pd=18.58  $ weak inversion
XMdn      dn   vc2  fn   vdd  sky130_fd_pr__pfet_01v8_lvt w=9       l=0.35   m={units} mult={units} nf=1 as=2.61 ad=2.61 ps=18.58 pd=18.58

* ---- path n: NMOS mirror to z ------------------------------------------------
* 2 x 1 um mirror units, 4 um2 a branch at leg = 12
XMncin    dn   vcn  xin  vss  sky130_fd_pr__nfet_01v8_lvt w=3       l=0.5    m={units} mult={units} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMnmin    xin  dn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2       l=1      m={units} mult={units} nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMnmz     xz   dn   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2       l=1      m={units} mult={units} nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMncz     wz   vcn  xz   vss  sky130_fd_pr__nfet_01v8_lvt w=3       l=0.5    m={units} mult={units} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMnqz     z    vcr  wz   vss  sky130_fd_pr__nfet_01v8_lvt w=3       l=0.5    m={units} mult={units} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ second cascode, Rout > 20 MOhm

.ends cdin
