*===================================================================================================
* cfollow.spice    regulated current follower
*===================================================================================================
.subckt cfollow in out vg ib vdd vss

*---------------------------------------------------------------------------------------------------
* Bias: unit reference and cascode gates
*---------------------------------------------------------------------------------------------------
XMibc      ib    vcn   xib   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=1     nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58   m=4   $ reference cascode, four unit cascodes so every sink sits at the same VDS
XMib       xib   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=4   $ bias input diode, four units of ib/4 each
XMrnc      pr    vcn   xrn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=1     nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58         $ cascode of the PMOS reference leg
XMrn       xrn   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit pulls ib/4 from the PMOS reference
XMrpc      pr    vcp   ur    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     nf=1 as=1.74   ad=1.74   ps=12.58  pd=12.58        $ reference cascode, the unit of the fold source cascode
XMrp       ur    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     nf=1 as=0.87   ad=0.87   ps=6.58   pd=6.58         $ PMOS reference unit, Vov 0.22 V at tt for low noise
XMvcp      vcs   vcs   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     nf=1 as=1.74   ad=1.74   ps=12.58  pd=12.58        $ replica of the cascode unit, VCP follows its VSG over corners
XRcp       vcs   vcp   vss        sky130_fd_pr__res_high_po    w=0.35   l=323.1                                                                    $ 300 kOhm, holds the fold source VSD near 0.3 V at every corner
XRsh       vcp   vc2   vss        sky130_fd_pr__res_high_po    w=0.35   l=161.55                                                                   $ 150 kOhm, fold node 0.3 to 0.47 V above the terminal at 5 uA
XMvc2      vc2   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit sinks the VCP string current
XMvnp      vcr   pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ weak-inversion source for the NMOS cascode string
XRsn       vcr   vcn   vss        sky130_fd_pr__res_high_po    w=0.35   l=269.23                                                                    $ 250 kOhm, upper NMOS cascode gate about 0.2 V above VCN
XMvcn      vcn   vcn   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=8     nf=1 as=0.122  ad=0.122  ps=1.42   pd=1.42         $ long narrow diode, VCN = Vth + 2 Vov
XMwn       pw    ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit feeds the weak-inversion PMOS reference
XMwp       pw    pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ weak-inversion PMOS reference for the loop amplifiers

*---------------------------------------------------------------------------------------------------
* Terminal in: class-A sink and common-gate input
*---------------------------------------------------------------------------------------------------
XMscin     in    vcn   xsin  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=1     nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58   m=20  $ terminal sink cascode, twenty reference units
XMsin      xsin  ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=20  $ terminal class-A sink, 5 ib, Vov 0.2 V, L 4 for low 1/f noise
XMgin      fi    ain   in    vss  sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.15  nf=1 as=5.8    ad=5.8    ps=40.58  pd=40.58        $ common-gate input, L 0.15 for fT, carries 5 ib plus the input

*---------------------------------------------------------------------------------------------------
* Terminal in: fold source
*---------------------------------------------------------------------------------------------------
XMtin      uin   pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     nf=1 as=0.87   ad=0.87   ps=6.58   pd=6.58   m=40  $ fold source, L 3 and Vov 0.22 V, its noise adds to the signal
XMtcin     fi    vcp   uin   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     nf=1 as=1.74   ad=1.74   ps=12.58  pd=12.58  m=40  $ fold source cascode, forty reference units

*---------------------------------------------------------------------------------------------------
* Terminal in: loop amplifier
*---------------------------------------------------------------------------------------------------
XMatin     tain  pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ amplifier tail, 1 unit of the weak-inversion reference
XMsense_in min   in    tain  tain sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier sensing input (cut here by benches/loop.py)
XMref_in   oin   vg    tain  tain sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier reference input at vg
XMlmin     min   min   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror diode, W/L 2 at 0.5 uA keeps the mirror pole above 150 MHz
XMloin     oin   min   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror output, VDS matched to the diode so the offset is zero
XMcsin     ain   oin   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=6   $ second stage, same density as the mirror so the offset stays zero
XMpuin     ain   pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58  m=3   $ second stage load, weak inversion so the gate can reach 1.47 V at ss
XRzin      oin   kin   vss        sky130_fd_pr__res_high_po    w=0.35   l=64.62                                                                    $ 60 kOhm, first-stage gain above the zero
XCcin      kin   vss              sky130_fd_pr__cap_mim_m3_1   w=22.21  l=22.21                                                                    $ 1 pF to ground, dominant pole at oin, zero at 2.7 MHz
XRain      ain   jin   vss        sky130_fd_pr__res_high_po    w=0.35   l=21.54                                                                    $ 20 kOhm, second-stage zero near 65 MHz for phase lead
XCain      jin   vss              sky130_fd_pr__cap_mim_m3_1   w=7.6    l=7.6                                                                      $ 0.12 pF to ground, second stage integrates, crossover 51 to 65 MHz at 5 uA

*---------------------------------------------------------------------------------------------------
* Fold to out and output bias sink
*---------------------------------------------------------------------------------------------------
XMdi       out   vc2   fi    vdd  sky130_fd_pr__pfet_01v8_lvt  w=30     l=0.35  nf=1 as=8.7    ad=8.7    ps=60.58  pd=60.58        $ common-gate fold, weak inversion, L 0.35 for fT
XMko       xk    ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=20  $ output bias sink, cancels the fold current at out
XMkc       out   vcn   xk    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=1     nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58   m=20  $ output bias sink cascode, twenty reference units so out copies the input sink

.ends cfollow
