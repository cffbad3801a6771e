*===================================================================================================
* cdin.spice    current-differencing input without Z-copy
*===================================================================================================
.subckt cdin p n z vg ib vdd vss

*---------------------------------------------------------------------------------------------------
* Bias: unit reference and cascode gates
*---------------------------------------------------------------------------------------------------
XMibc      ib    vcn   xib   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=1     nf=1 as=0.58   ad=0.58   ps=4.58   pd=4.58         $ reference cascode, sets the unit VDS to that of every sink
XMib       xib   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=4   $ bias input diode, four units of ib/4 each
XMrnc      pr    vcn   xrn   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=1     nf=1 as=0.145  ad=0.145  ps=1.58   pd=1.58         $ cascode of the PMOS reference leg
XMrn       xrn   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit pulls ib/4 from the PMOS reference
XMrpc      pr    vcp   ur    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1      l=1     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ reference cascode at the fold-source density, matches VDS
XMrp       ur    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     nf=1 as=0.87   ad=0.87   ps=6.58   pd=6.58         $ PMOS reference unit, Vov 0.22 V at tt for low noise
XMvcp      vcp   vcp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42   l=4     nf=1 as=0.122  ad=0.122  ps=1.42   pd=1.42         $ long narrow diode, VCP = VDD - (Vth + 2 Vov)
XRsh1      vcp   vcq   vss        sky130_fd_pr__res_high_po    w=0.35   l=258.46                                                                    $ 240 kOhm, second PMOS cascode gate about 0.2 V below VCP
XRsh2      vcq   vc2   vss        sky130_fd_pr__res_high_po    w=0.35   l=64.62                                                                    $ 60 kOhm, fold gate VC2 puts the fold node near VDD - 0.45 V
XMvc2      vc2   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit sinks the VCP string current
XMvnp      vcr   pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ weak-inversion source for the NMOS cascode string
XRsn       vcr   vcn   vss        sky130_fd_pr__res_high_po    w=0.35   l=269.23                                                                    $ 250 kOhm, upper NMOS cascode gate about 0.2 V above VCN
XMvcn      vcn   vcn   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42   l=8     nf=1 as=0.122  ad=0.122  ps=1.42   pd=1.42         $ long narrow diode, VCN = Vth + 2 Vov
XMwn       pw    ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ one unit feeds the weak-inversion PMOS reference
XMwp       pw    pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ weak-inversion PMOS reference for the loop amplifiers

*---------------------------------------------------------------------------------------------------
* Terminal p: class-A sink and common-gate input
*---------------------------------------------------------------------------------------------------
XMscp      p     vcn   xsp   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=1     nf=1 as=2.9    ad=2.9    ps=20.58  pd=20.58        $ terminal sink cascode, matches the unit VDS
XMsp       xsp   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=20  $ terminal class-A sink, 5 ib, Vov 0.2 V, L 4 for low 1/f noise
XMgp       fp    ap    p     vss  sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.15  nf=1 as=5.8    ad=5.8    ps=40.58  pd=40.58        $ common-gate input, L 0.15 for fT, carries 5 ib plus the input

*---------------------------------------------------------------------------------------------------
* Terminal p: fold source
*---------------------------------------------------------------------------------------------------
XMtp       up    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     nf=1 as=0.87   ad=0.87   ps=6.58   pd=6.58   m=40  $ fold source, L 3 and Vov 0.22 V, its noise adds to the signal
XMtcp      fp    vcp   up    vdd  sky130_fd_pr__pfet_01v8_lvt  w=40     l=1     nf=1 as=11.6   ad=11.6   ps=80.58  pd=80.58        $ fold source cascode, L 1 keeps the fold node high impedance

*---------------------------------------------------------------------------------------------------
* Terminal p: loop amplifier
*---------------------------------------------------------------------------------------------------
XMatp      tap   pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ amplifier tail, 1 unit of the weak-inversion reference
XMsense_p  mp    p     tap   tap  sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier sensing input (cut here by benches/loop.py)
XMref_p    op    vg    tap   tap  sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier reference input at vg
XMlmp      mp    mp    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror diode, W/L 2 at 0.5 uA keeps the mirror pole above 150 MHz
XMlop      op    mp    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror output, VDS matched to the diode so the offset is zero
XMcsp      ap    op    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=6   $ second stage, same density as the mirror so the offset stays zero
XMpup      ap    pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58  m=3   $ second stage load, weak inversion so the gate can reach 1.47 V at ss
XRzp       op    kp    vss        sky130_fd_pr__res_high_po    w=0.35   l=64.62                                                                    $ 60 kOhm, first-stage gain above the zero
XCcp       kp    vss              sky130_fd_pr__cap_mim_m3_1   w=19.85  l=19.85                                                                    $ 0.8 pF to ground, dominant pole at op, zero at 3.3 MHz
XRap       ap    jp    vss        sky130_fd_pr__res_high_po    w=0.35   l=32.31                                                                    $ 30 kOhm, second-stage zero near 50 MHz for phase lead
XCap       jp    vss              sky130_fd_pr__cap_mim_m3_1   w=6.92   l=6.92                                                                     $ 0.1 pF to ground, second stage integrates, crossover 38 to 50 MHz

*---------------------------------------------------------------------------------------------------
* Terminal n: class-A sink and common-gate input
*---------------------------------------------------------------------------------------------------
XMscn      n     vcn   xsn   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=1     nf=1 as=2.9    ad=2.9    ps=20.58  pd=20.58        $ terminal sink cascode, matches the unit VDS
XMsn       xsn   ib    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=4     nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=20  $ terminal class-A sink, 5 ib, Vov 0.2 V, L 4 for low 1/f noise
XMgn       fn    an    n     vss  sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.15  nf=1 as=5.8    ad=5.8    ps=40.58  pd=40.58        $ common-gate input, L 0.15 for fT, carries 5 ib plus the input

*---------------------------------------------------------------------------------------------------
* Terminal n: fold source
*---------------------------------------------------------------------------------------------------
XMtn       un    pr    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     nf=1 as=0.87   ad=0.87   ps=6.58   pd=6.58   m=40  $ fold source, L 3 and Vov 0.22 V, its noise adds to the signal
XMtcn      fn    vcp   un    vdd  sky130_fd_pr__pfet_01v8_lvt  w=40     l=1     nf=1 as=11.6   ad=11.6   ps=80.58  pd=80.58        $ fold source cascode, L 1 keeps the fold node high impedance

*---------------------------------------------------------------------------------------------------
* Terminal n: loop amplifier
*---------------------------------------------------------------------------------------------------
XMatn      tan   pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58        $ amplifier tail, 1 unit of the weak-inversion reference
XMsense_n  mn    n     tan   tan  sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier sensing input (cut here by benches/loop.py)
XMref_n    on    vg    tan   tan  sky130_fd_pr__pfet_01v8_lvt  w=4      l=0.5   nf=1 as=1.16   ad=1.16   ps=8.58   pd=8.58         $ loop amplifier reference input at vg
XMlmn      mn    mn    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror diode, W/L 2 at 0.5 uA keeps the mirror pole above 150 MHz
XMlon      on    mn    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58         $ mirror output, VDS matched to the diode so the offset is zero
XMcsn      an    on    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1      l=0.5   nf=1 as=0.29   ad=0.29   ps=2.58   pd=2.58   m=6   $ second stage, same density as the mirror so the offset stays zero
XMpun      an    pw    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=1     nf=1 as=2.32   ad=2.32   ps=16.58  pd=16.58  m=3   $ second stage load, weak inversion so the gate can reach 1.47 V at ss
XRzn       on    kn    vss        sky130_fd_pr__res_high_po    w=0.35   l=64.62                                                                    $ 60 kOhm, first-stage gain above the zero
XCcn       kn    vss              sky130_fd_pr__cap_mim_m3_1   w=19.85  l=19.85                                                                    $ 0.8 pF to ground, dominant pole at op, zero at 3.3 MHz
XRan       an    jn    vss        sky130_fd_pr__res_high_po    w=0.35   l=32.31                                                                    $ 30 kOhm, second-stage zero near 50 MHz for phase lead
XCan       jn    vss              sky130_fd_pr__cap_mim_m3_1   w=6.92   l=6.92                                                                     $ 0.1 pF to ground, second stage integrates, crossover 38 to 50 MHz

*---------------------------------------------------------------------------------------------------
* Fold: p goes straight to z, n through the NMOS mirror
*---------------------------------------------------------------------------------------------------
XMdp       z     vc2   fp    vdd  sky130_fd_pr__pfet_01v8_lvt  w=30     l=0.35  nf=1 as=8.7    ad=8.7    ps=60.58  pd=60.58        $ common-gate fold, weak inversion, L 0.35 for fT
XMdn       dn    vc2   fn    vdd  sky130_fd_pr__pfet_01v8_lvt  w=30     l=0.35  nf=1 as=8.7    ad=8.7    ps=60.58  pd=60.58        $ common-gate fold, weak inversion, L 0.35 for fT
XMncin     dn    vcn   xin   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5   nf=1 as=2.9    ad=2.9    ps=20.58  pd=20.58        $ input cascode of the low-voltage NMOS mirror
XMnmin     xin   dn    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.35  nf=1 as=0.58   ad=0.58   ps=4.58   pd=4.58         $ NMOS mirror input, L 0.35 keeps the mirror pole above 1 GHz
XMnmon0    xon0  dn    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.35  nf=1 as=0.58   ad=0.58   ps=4.58   pd=4.58         $ NMOS mirror output, copy of the input device
XMncon0    won0  vcn   xon0  vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5   nf=1 as=2.9    ad=2.9    ps=20.58  pd=20.58        $ first output cascode
XMncqn0    z     vcr   won0  vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5   nf=1 as=2.9    ad=2.9    ps=20.58  pd=20.58        $ second output cascode, Rout above 20 MOhm at ff_hot

.ends cdin
