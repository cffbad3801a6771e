* ==============================================================================
* cfollow.spice    regulated current follower
* ==============================================================================
* Unit current ib/4. sink sets the class-A sink at in, leg the current folded
* to out, which a cascoded sink of the same units takes back out.

.subckt cfollow in out vg ib vdd vss sink=20 leg=6

* ---- derived sizes -----------------------------------------------------------
.param fold        = {sink+leg}
.param gate_area   = {0.29*sink}
.param gate_edge   = {2*sink+0.58}

* ---- bias --------------------------------------------------------------------
XMibc      ib    vcn   xib   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m=4      mult=4      nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ sink cascode unit
XMib       xib   ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m=4      mult=4      nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ sink unit, Vov 0.2 V
XMrnc      pr    vcn   xrn   vss   sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1                           nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMrn       xrn   ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMrpc      pr    vcp   ur    vdd   sky130_fd_pr__pfet_01v8_lvt w=6      l=1                           nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMrp       ur    pr    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=3      l=3                           nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ Vov 0.22 V, low noise
XMvcp      vcs   vcs   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=6      l=1                           nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ replica of the cascode unit
XRcp       vcs   vcp   vss         sky130_fd_pr__res_high_po   w=0.35   l=323.1                                           $ 300 kOhm, fold source VSD near 0.3 V
XRsh       vcp   vc2   vss         sky130_fd_pr__res_high_po   w=0.35   l=161.55                                          $ 150 kOhm
XMvc2      vc2   ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMvnp      vcr   pw    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8      l=1                           nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRsn       vcr   vcn   vss         sky130_fd_pr__res_high_po   w=0.35   l=269.23                                          $ 250 kOhm, second cascode 0.2 V up
XMvcn      vcn   vcn   vss   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42   l=8                           nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ Vth + 2 Vov
XMwn       pw    ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4                           nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMwp       pw    pw    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8      l=1                           nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ weak inversion

* ---- terminal ----------------------------------------------------------------
XMscin     in    vcn   xsin  vss   sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m={sink} mult={sink} nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMsin      xsin  ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m={sink} mult={sink} nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMgin      fi    ain   in    vss   sky130_fd_pr__nfet_01v8_lvt w={sink} l=0.15                        nf=1 as={gate_area} ad={gate_area} ps={gate_edge} pd={gate_edge}  $ short for fT
XMtin      uin   pr    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=3      l=3      m={fold} mult={fold} nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMtcin     fi    vcp   uin   vdd   sky130_fd_pr__pfet_01v8_lvt w=6      l=1      m={fold} mult={fold} nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* ---- loop amplifier ----------------------------------------------------------
XMatin     tain  pw    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8      l=1                           nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMsense_in min   in    tain  tain  sky130_fd_pr__pfet_01v8_lvt w=8      l=2                           nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 16 um2, weak inversion
XMref_in   oin   vg    tain  tain  sky130_fd_pr__pfet_01v8_lvt w=8      l=2                           nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMlmin     min   min   slmin vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5                         nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRslmin    slmin vss   vss         sky130_fd_pr__res_high_po   w=0.35   l=107.7                                           $ 100 kOhm, cuts the load offset 2.5 times
XMloin     oin   min   sloin vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5                         nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRsloin    sloin vss   vss         sky130_fd_pr__res_high_po   w=0.35   l=107.7
XMcsin     ain   oin   scsin vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=0.5    m=6      mult=6      nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ mirror density, no offset
XRscsin    scsin vss   vss         sky130_fd_pr__res_high_po   w=0.35   l=17.95                                           $ 16.7 kOhm, same drop as the load
XMpuin     ain   pw    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=8      l=1      m=3      mult=3      nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRzin      oin   kin   vss         sky130_fd_pr__res_high_po   w=0.35   l=64.62                                           $ 60 kOhm
XCcin      kin   vss               sky130_fd_pr__cap_mim_m3_1  w=22.21  l=22.21                                           $ 1 pF, zero at 2.7 MHz
XRain      ain   jin   vss         sky130_fd_pr__res_high_po   w=0.35   l=21.54                                           $ 20 kOhm
XCain      jin   vss               sky130_fd_pr__cap_mim_m3_1  w=7.6    l=7.6                                             $ 0.12 pF, lead near 65 MHz

* ---- fold to out and output sink ---------------------------------------------
XMdi       out   vc2   fi    vdd   sky130_fd_pr__pfet_01v8_lvt w=1.5    l=0.35   m={leg}  mult={leg}  nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58  $ weak inversion
XMko       xk    ib    vss   vss   sky130_fd_pr__nfet_01v8_lvt w=1      l=4      m={leg}  mult={leg}  nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMkc       out   vcn   xk    vss   sky130_fd_pr__nfet_01v8_lvt w=0.5    l=1      m={leg}  mult={leg}  nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends cfollow
