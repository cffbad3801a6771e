* ==============================================================================
* ota.spice    degenerated weak-inversion OTA, one output
* ==============================================================================
* Tail 4 x gain x I(ib). The pair's sources are joined by two weak-inversion
* channels whose gate is held by a stacked diode fed from the tail, so Gm
* follows I_tail / U_T. units is the bank's share of I(ib). Every device but
* the ib diode scales with units x gain (9 or more), so all OTAs run at one
* current density.

.subckt ota inp inn o ib en vdd vss units=64 gain=1

* ---- sizes -------------------------------------------------------------------
.param scale    = {units*gain/64}
.param bank     = {units/64}
.param w_pair   = {58*scale}
.param w_casc   = {10*scale}
.param w_deg    = {111.8*scale}
.param w_diode  = {56*scale}
.param w_tail   = {max(0.42, 10*scale)}
.param l_tail   = {4*w_tail/(10*scale)}
.param w_bias   = {max(0.42, 10*bank)}
.param l_bias   = {4*w_bias/(10*bank)}
.param w_pmir   = {max(0.42, 2*scale)}
.param l_pmir   = {1*w_pmir/(2*scale)}
.param w_pcas   = {max(0.42, 24*scale)}
.param l_pcas   = {2*w_pcas/(24*scale)}
.param w_nmir   = {max(0.42, 0.4*scale)}
.param l_nmir   = {0.5*w_nmir/(0.4*scale)}
.param w_ncas   = {max(0.42, 4*scale)}
.param l_ncas   = {1*w_ncas/(4*scale)}
.param w_sink   = {4*scale}
.param l_sink   = {16}
.param w_gate   = {max(0.42, 2.5*scale)}
.param l_gate   = {0.25*w_gate/(2.5*scale)}
.param w_drop   = {3*scale}
.param l_drop   = {12}
.param w_lead   = {sqrt(1200*scale)}

* junction areas and perimeters of one finger
.param a_pair   = {0.29*w_pair}
.param p_pair   = {2*w_pair+0.58}
.param a_casc   = {0.29*w_casc}
.param p_casc   = {2*w_casc+0.58}
.param a_deg    = {0.29*w_deg}
.param p_deg    = {2*w_deg+0.58}
.param a_diode  = {0.29*w_diode}
.param p_diode  = {2*w_diode+0.58}
.param a_tail   = {0.29*w_tail}
.param p_tail   = {2*w_tail+0.58}
.param a_bias   = {0.29*w_bias}
.param p_bias   = {2*w_bias+0.58}
.param a_pmir   = {0.29*w_pmir}
.param p_pmir   = {2*w_pmir+0.58}
.param a_pcas   = {0.29*w_pcas}
.param p_pcas   = {2*w_pcas+0.58}
.param a_nmir   = {0.29*w_nmir}
.param p_nmir   = {2*w_nmir+0.58}
.param a_ncas   = {0.29*w_ncas}
.param p_ncas   = {2*w_ncas+0.58}
.param a_sink   = {0.29*w_sink}
.param p_sink   = {2*w_sink+0.58}
.param a_gate   = {0.29*w_gate}
.param p_gate   = {2*w_gate+0.58}
.param a_drop   = {0.29*w_drop}
.param p_drop   = {2*w_drop+0.58}

* ---- enable -----------------------------------------------------------------
XMei   enb en  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5  as=0.145 ad=0.145 ps=1.58 pd=1.58
XMeip  enb en  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 as=0.29  ad=0.29  ps=2.58 pd=2.58
* Only the tails are switched. The bias branches stay on when disabled, so the
* large cascode gate nodes need no slewing when the OTA is enabled.
XMon   tg  en  ib  vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
XMoff  tg  enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58

* ---- bias diode and tails, 2 x gain x ib each -------------------------------
XMb    ib  ib  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_bias} l={l_bias} as={a_bias} ad={a_bias} ps={p_bias} pd={p_bias}                               $ 3 uA/sq, L 4 against the Vds gap to the tails
XMt1   s1  tg  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_tail} l={l_tail} as={a_tail} ad={a_tail} ps={p_tail} pd={p_tail} m=2 mult=2                    $ gain x 2 copies of XMb
XMt2   s2  tg  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_tail} l={l_tail} as={a_tail} ad={a_tail} ps={p_tail} pd={p_tail} m=2 mult=2                    $ as XMt1

* ---- input pair and its cascodes --------------------------------------------
* Pair, degeneration and diode fingers stay 7.9 um or wider at units 9, so
* every OTA uses the same model bins for the devices that set Gm.
XM1    e1  inp s1  vss sky130_fd_pr__nfet_01v8_lvt w={w_pair} l={0.25} as={a_pair} ad={a_pair} ps={p_pair} pd={p_pair} m=3 mult=3                      $ 20 nA/sq, weak inversion
XM2    e2  inn s2  vss sky130_fd_pr__nfet_01v8_lvt w={w_pair} l={0.25} as={a_pair} ad={a_pair} ps={p_pair} pd={p_pair} m=3 mult=3                      $ as XM1
XMc1   d1  gq  e1  vss sky130_fd_pr__nfet_01v8_lvt w={w_casc} l={0.25} as={a_casc} ad={a_casc} ps={p_casc} pd={p_casc} m=3 mult=3                      $ holds the pair's Vds off VDD, small for speed
XMc2   d2  gq  e2  vss sky130_fd_pr__nfet_01v8_lvt w={w_casc} l={0.25} as={a_casc} ad={a_casc} ps={p_casc} pd={p_casc} m=3 mult=3                      $ as XMc1

* ---- degeneration -----------------------------------------------------------
* XMd and XMdt carry ib/2 from XMq1 and XMq2. XMd sits at nearly zero Vds like
* XMr1 and XMr2, so their channel conductance follows XMd's current over T.
XMr1   s1  gr  cm  vss sky130_fd_pr__nfet_01v8_lvt w={w_deg} l={2.5} as={a_deg} ad={a_deg} ps={p_deg} pd={p_deg} m=2 mult=2                            $ W/L sets Gm per ib, L 2.5 against 1.1 sets the Gm drift over T
XMr2   s2  gr  cm  vss sky130_fd_pr__nfet_01v8_lvt w={w_deg} l={2.5} as={a_deg} ad={a_deg} ps={p_deg} pd={p_deg} m=2 mult=2                            $ as XMr1
XMd    dm  gr  cm  vss sky130_fd_pr__nfet_01v8_lvt w={w_diode} l={1.1} as={a_diode} ad={a_diode} ps={p_diode} pd={p_diode}                             $ lower half of the diode, near zero Vds
XMdt   gr  gr  dm  vss sky130_fd_pr__nfet_01v8_lvt w={w_diode} l={1.1} as={a_diode} ad={a_diode} ps={p_diode} pd={p_diode} m=8 mult=8                  $ 8x wide upper half keeps XMd near zero Vds

* The sources' lead capacitors cancel the mirrors' excess phase, so the OTA's
* phase at 1 MHz stays that of the earlier cell that the levels were tuned on.
XCs1   s1  vss sky130_fd_pr__cap_mim_m3_1 w={w_lead} l={w_lead}                                                                     $ 2.4 pF x units/64
XCs2   s2  vss sky130_fd_pr__cap_mim_m3_1 w={w_lead} l={w_lead}                                                                     $ as XCs1

* ---- PMOS loads, copies and the degeneration feed ---------------------------
* Low-voltage cascodes on both sides, so every diode and its copies see one
* Vds. A finger carries ib/8 at Vov 0.2 V. L 1 keeps VT high enough at ff, 85 C
* for the diode's cascode to stay saturated.
XMp1   a1  d1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=14 mult=14                  $ diode of the d1 side
XMp1c  d1  vcp a1  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=14 mult=14                  $ wide and L 2 against DIBL, sets the supply rejection
XMp2   a2  d2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=14 mult=14                  $ diode of the d2 side
XMp2c  d2  vcp a2  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=14 mult=14                  $ as XMp1c
XMq1   aq1 d1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=2 mult=2                    $ 1/7 of the d1 diode feeds XMdt
XMq1c  gr  vcp aq1 vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=2 mult=2                    $ as XMp1c
XMq2   aq2 d2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=2 mult=2                    $ signal of XMq1 cancels here
XMq2c  gr  vcp aq2 vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=2 mult=2                    $ as XMp1c
XMp3   a3  d2  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=7 mult=7                    $ half copy of d2 into the NMOS mirror
XMp3c  n3  vcp a3  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=7 mult=7                    $ as XMp1c
XMp4   a4  d1  vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir} m=14 mult=14                  $ full copy of d1, class A at the output
XMp4c  o   vcp a4  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas} m=14 mult=14                  $ as XMp1c

* ---- NMOS mirror to the output, 1 : 2 ---------------------------------------------
XMn3   b3  n3  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_nmir} l={l_nmir} as={a_nmir} ad={a_nmir} ps={p_nmir} pd={p_nmir} m=7 mult=7                    $ one finger ib/8 at Vov 0.15 V
XMn3c  n3  vcn b3  vss sky130_fd_pr__nfet_01v8_lvt w={w_ncas} l={l_ncas} as={a_ncas} ad={a_ncas} ps={p_ncas} pd={p_ncas} m=7 mult=7                    $ L 1 against DIBL
XMn4   b4  n3  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_nmir} l={l_nmir} as={a_nmir} ad={a_nmir} ps={p_nmir} pd={p_nmir} m=14 mult=14                  $ twice XMn3
XMn4c  o   vcn b4  vss sky130_fd_pr__nfet_01v8_lvt w={w_ncas} l={l_ncas} as={a_ncas} ad={a_ncas} ps={p_ncas} pd={p_ncas} m=14 mult=14                  $ as XMn3c

* ---- cascode gates, ib/10 each ----------------------------------------------
* Each cascode gate comes from a stack of replica fingers: a cascode diode on
* three mirror fingers in series, which keeps every mirror finger just saturated.
* XMcb keeps L 16 at every size, because a sink narrowed to the width floor
* and lengthened instead gives a share of ib that drifts with units.
XMcb   vcp ib  vss vss sky130_fd_pr__nfet_01v8_lvt w={w_sink} l={l_sink} as={a_sink} ad={a_sink} ps={p_sink} pd={p_sink}                               $ ib/10 from XMb
XMcx1  x1  vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ PMOS mirror finger
XMcx2  x2  vcp x1  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ PMOS mirror finger
XMcx3  x3  vcp x2  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ PMOS mirror finger
XMcp   vcp vcp x3  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas}                               $ PMOS cascode finger

XMkx1  k1  vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMkx2  k2  vcp k1  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMkx3  k3  vcp k2  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMk    vcn vcp k3  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas}                               $ copy of the vcp stack
XMcn   vcn vcn y3  vss sky130_fd_pr__nfet_01v8_lvt w={w_ncas} l={l_ncas} as={a_ncas} ad={a_ncas} ps={p_ncas} pd={p_ncas}                               $ NMOS cascode finger
XMnx3  y3  vcn y2  vss sky130_fd_pr__nfet_01v8_lvt w={w_nmir} l={l_nmir} as={a_nmir} ad={a_nmir} ps={p_nmir} pd={p_nmir}                               $ NMOS mirror finger
XMnx2  y2  vcn y1  vss sky130_fd_pr__nfet_01v8_lvt w={w_nmir} l={l_nmir} as={a_nmir} ad={a_nmir} ps={p_nmir} pd={p_nmir}                               $ NMOS mirror finger
XMnx1  y1  vcn vss vss sky130_fd_pr__nfet_01v8_lvt w={w_nmir} l={l_nmir} as={a_nmir} ad={a_nmir} ps={p_nmir} pd={p_nmir}                               $ NMOS mirror finger

* gq rides on the sources' midpoint cm, so the pair keeps its Vds at any
* supply. Its current comes from a copy of the vcp stack, never from the pair,
* so no state with the pair and its cascodes off can hold.
* The drop of XMgy1 to XMgy3 is the pair's Vds, and Gm per ampere falls by
* several percent when it nears 4 U_T. They are long fingers of one length at
* every size: mirror fingers at the width floor are longer, have a lower VT
* and gave the small OTAs 40 mV less Vds at -40 C.
XMgx1  g1  vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMgx2  g2  vcp g1  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMgx3  g3  vcp g2  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pmir} l={l_pmir} as={a_pmir} ad={a_pmir} ps={p_pmir} pd={p_pmir}                               $ copy of the vcp stack
XMgk   gq  vcp g3  vdd sky130_fd_pr__pfet_01v8_lvt w={w_pcas} l={l_pcas} as={a_pcas} ad={a_pcas} ps={p_pcas} pd={p_pcas}                               $ copy of the vcp stack
XMg    gq  gq  h3  vss sky130_fd_pr__nfet_01v8_lvt w={w_gate} l={l_gate} as={a_gate} ad={a_gate} ps={p_gate} pd={p_gate}                               $ quarter of an XMc1 finger
XMgy3  h3  gq  h2  vss sky130_fd_pr__nfet_01v8_lvt w={w_drop} l={l_drop} as={a_drop} ad={a_drop} ps={p_drop} pd={p_drop}                               $ sets the pair's Vds
XMgy2  h2  gq  h1  vss sky130_fd_pr__nfet_01v8_lvt w={w_drop} l={l_drop} as={a_drop} ad={a_drop} ps={p_drop} pd={p_drop}                               $ sets the pair's Vds
XMgy1  h1  gq  cm  vss sky130_fd_pr__nfet_01v8_lvt w={w_drop} l={l_drop} as={a_drop} ad={a_drop} ps={p_drop} pd={p_drop}                               $ sets the pair's Vds

.ends ota
