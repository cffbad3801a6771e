* cdi_char: cdi, cdin and cfollow characterisation

*===============================================================================
* cdi_char.sp    characterisation of the input-side cells
*===============================================================================

*-------------------------------------------------------------------------------
* Shared: supply for the reference stand-ins, 0.8 V return of the sources
*-------------------------------------------------------------------------------
Vret      ret   0     0.8
.param ptat = 1

*-------------------------------------------------------------------------------
* cdi: bias 4 uA PTAT, 100 kOhm and 0.5 pF sources, outputs held at 0.8 V
*-------------------------------------------------------------------------------
Vdda     avdd  0     {vdd}
Vavg     avgs  0     0.8
Ravg     avgs  avg   10k
Baib     avdd  aib   I = 4u * (temper + 273.15) / 300.15
Rap      asp   ret   100k
Cap      asp   0     0.5p
Iap      0     asp   dc 0 ac 0
Vap      asp   ap   0
Ran      asn   ret   100k
Can      asn   0     0.5p
Ian      0     asn   dc 0 ac 0
Van      asn   an   0
Vaz     az   0     dc 0.8 ac 0
Vazc     azc   0     dc 0.8 ac 0
Xa        ap an az azc avg aib avdd 0 cdi

*-------------------------------------------------------------------------------
* cdin: bias 4 uA PTAT, 100 kOhm and 0.5 pF sources, outputs held at 0.8 V
*-------------------------------------------------------------------------------
Vddb     bvdd  0     {vdd}
Vbvg     bvgs  0     0.8
Rbvg     bvgs  bvg   10k
Bbib     bvdd  bib   I = 4u * (temper + 273.15) / 300.15
Rbp      bsp   ret   100k
Cbp      bsp   0     0.5p
Ibp      0     bsp   dc 0 ac 0
Vbp      bsp   bp   0
Rbn      bsn   ret   100k
Cbn      bsn   0     0.5p
Ibn      0     bsn   dc 0 ac 0
Vbn      bsn   bn   0
Vbz     bz   0     dc 0.8 ac 0
Xb        bp bn bz bvg bib bvdd 0 cdin

*-------------------------------------------------------------------------------
* cfollow_ib5: bias 5 uA PTAT, 100 kOhm and 0.5 pF sources, outputs held at 0.8 V
*-------------------------------------------------------------------------------
Vddc     cvdd  0     {vdd}
Vcvg     cvgs  0     0.8
Rcvg     cvgs  cvg   10k
Bcib     cvdd  cib   I = 5u * (temper + 273.15) / 300.15
Rcin      csin   ret   100k
Ccin      csin   0     0.5p
Icin      0     csin   dc 0 ac 0
Vcin      csin   cin   0
Vcout     cout   0     dc 0.8 ac 0
Xc        cin cout cvg cib cvdd 0 cfollow

*-------------------------------------------------------------------------------
* cfollow_ib2: bias 2 uA PTAT, 100 kOhm and 0.5 pF sources, outputs held at 0.8 V
*-------------------------------------------------------------------------------
Vddd     dvdd  0     {vdd}
Vdvg     dvgs  0     0.8
Rdvg     dvgs  dvg   10k
Bdib     dvdd  dib   I = 2u * (temper + 273.15) / 300.15
Rdin      dsin   ret   100k
Cdin      dsin   0     0.5p
Idin      0     dsin   dc 0 ac 0
Vdin      dsin   din   0
Vdout     dout   0     dc 0.8 ac 0
Xd        din dout dvg dib dvdd 0 cfollow

*-------------------------------------------------------------------------------
* Start-up: supply and bias ramp from zero in 10 us, nodes start at 0 V
*-------------------------------------------------------------------------------
Vramp     rvdd  0     pwl(0 0 10u {vdd})
Vsadd     savdd  rvdd  0
Vsavg     savgs  0     pwl(0 0 10u 0.8)
Rsavg     savgs  savg   10k
Bsaib     savdd  saib   I = 4u * (temper + 273.15) / 300.15 * min(1, time / 10u)
Rsap     sap   ret   100k
Csap     sap   0     0.5p
Rsan     san   ret   100k
Csan     san   0     0.5p
Vsaz    saz  0     0.8
Vsazc    sazc  0     0.8
Xsa       sap san saz sazc savg saib savdd 0 cdi
Vsbdd     sbvdd  rvdd  0
Vsbvg     sbvgs  0     pwl(0 0 10u 0.8)
Rsbvg     sbvgs  sbvg   10k
Bsbib     sbvdd  sbib   I = 4u * (temper + 273.15) / 300.15 * min(1, time / 10u)
Rsbp     sbp   ret   100k
Csbp     sbp   0     0.5p
Rsbn     sbn   ret   100k
Csbn     sbn   0     0.5p
Vsbz    sbz  0     0.8
Xsb       sbp sbn sbz sbvg sbib sbvdd 0 cdin
Vscdd     scvdd  rvdd  0
Vscvg     scvgs  0     pwl(0 0 10u 0.8)
Rscvg     scvgs  scvg   10k
Bscib     scvdd  scib   I = 5u * (temper + 273.15) / 300.15 * min(1, time / 10u)
Rscin     scin   ret   100k
Cscin     scin   0     0.5p
Vscout    scout  0     0.8
Xsc       scin scout scvg scib scvdd 0 cfollow

.control
set num_threads=1
op
let idd = -i(Vdda) * 1e6
echo "cdi_idd_ua = $&idd"
let off = (v(ap) - v(avg)) * 1e3
echo "cdi_p_offset_mv = $&off"
let off = (v(an) - v(avg)) * 1e3
echo "cdi_n_offset_mv = $&off"
let idc = i(Vaz) * 1e6
echo "cdi_z_dc_ua = $&idc"
let idc = i(Vazc) * 1e6
echo "cdi_zc_dc_ua = $&idc"
let idd = -i(Vddb) * 1e6
echo "cdin_idd_ua = $&idd"
let off = (v(bp) - v(bvg)) * 1e3
echo "cdin_p_offset_mv = $&off"
let off = (v(bn) - v(bvg)) * 1e3
echo "cdin_n_offset_mv = $&off"
let idc = i(Vbz) * 1e6
echo "cdin_z_dc_ua = $&idc"
let idd = -i(Vddc) * 1e6
echo "cfollow_ib5_idd_ua = $&idd"
let off = (v(cin) - v(cvg)) * 1e3
echo "cfollow_ib5_in_offset_mv = $&off"
let idc = i(Vcout) * 1e6
echo "cfollow_ib5_out_dc_ua = $&idc"
let idd = -i(Vddd) * 1e6
echo "cfollow_ib2_idd_ua = $&idd"
let off = (v(din) - v(dvg)) * 1e3
echo "cfollow_ib2_in_offset_mv = $&off"
let idc = i(Vdout) * 1e6
echo "cfollow_ib2_out_dc_ua = $&idc"

* input resistance and transfer, one terminal at a time
alter @Iap[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(ap) / i(Vap))
echo "cdi_p_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(ap) / i(Vap))
echo "cdi_p_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = i(Vaz) / i(Vap)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdi_p_z_gain = $&g"
echo "cdi_p_z_lag_deg = $&lag"
let h = i(Vazc) / i(Vap)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdi_p_zc_gain = $&g"
echo "cdi_p_zc_lag_deg = $&lag"
alter @Iap[acmag] = 0
alter @Ian[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(an) / i(Van))
echo "cdi_n_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(an) / i(Van))
echo "cdi_n_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = -i(Vaz) / i(Van)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdi_n_z_gain = $&g"
echo "cdi_n_z_lag_deg = $&lag"
let h = -i(Vazc) / i(Van)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdi_n_zc_gain = $&g"
echo "cdi_n_zc_lag_deg = $&lag"
alter @Ian[acmag] = 0
alter @Ibp[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(bp) / i(Vbp))
echo "cdin_p_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(bp) / i(Vbp))
echo "cdin_p_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = i(Vbz) / i(Vbp)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdin_p_z_gain = $&g"
echo "cdin_p_z_lag_deg = $&lag"
alter @Ibp[acmag] = 0
alter @Ibn[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(bn) / i(Vbn))
echo "cdin_n_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(bn) / i(Vbn))
echo "cdin_n_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = -i(Vbz) / i(Vbn)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cdin_n_z_gain = $&g"
echo "cdin_n_z_lag_deg = $&lag"
alter @Ibn[acmag] = 0
alter @Icin[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(cin) / i(Vcin))
echo "cfollow_ib5_in_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(cin) / i(Vcin))
echo "cfollow_ib5_in_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = i(Vcout) / i(Vcin)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cfollow_ib5_in_out_gain = $&g"
echo "cfollow_ib5_in_out_lag_deg = $&lag"
alter @Icin[acmag] = 0
alter @Idin[acmag] = 1
ac lin 1 1k 1k
let r = abs(v(din) / i(Vdin))
echo "cfollow_ib2_in_rin_1k_ohm = $&r"
ac lin 1 10meg 10meg
let r = abs(v(din) / i(Vdin))
echo "cfollow_ib2_in_rin_10m_ohm = $&r"
ac lin 1 1.3meg 1.3meg
let h = i(Vdout) / i(Vdin)
let g = abs(h)
let lag = -180 / pi * cph(h)
echo "cfollow_ib2_in_out_gain = $&g"
echo "cfollow_ib2_in_out_lag_deg = $&lag"
alter @Idin[acmag] = 0

* output resistance at 100 kHz
alter @Vaz[acmag] = 1
ac lin 1 100k 100k
let r = -1e-6 / real(i(Vaz))
echo "cdi_z_rout_mohm = $&r"
alter @Vaz[acmag] = 0
alter @Vazc[acmag] = 1
ac lin 1 100k 100k
let r = -1e-6 / real(i(Vazc))
echo "cdi_zc_rout_mohm = $&r"
alter @Vazc[acmag] = 0
alter @Vbz[acmag] = 1
ac lin 1 100k 100k
let r = -1e-6 / real(i(Vbz))
echo "cdin_z_rout_mohm = $&r"
alter @Vbz[acmag] = 0
alter @Vcout[acmag] = 1
ac lin 1 100k 100k
let r = -1e-6 / real(i(Vcout))
echo "cfollow_ib5_out_rout_mohm = $&r"
alter @Vcout[acmag] = 0
alter @Vdout[acmag] = 1
ac lin 1 100k 100k
let r = -1e-6 / real(i(Vdout))
echo "cfollow_ib2_out_rout_mohm = $&r"
alter @Vdout[acmag] = 0

* start-up from an unpowered state
tran 10n 40u uic
meas tran sa_idd find i(Vsadd) at=40u
let idd = -sa_idd * 1e6
echo "cdi_startup_idd_ua = $&idd"
meas tran sa_p find v(sap) at=40u
meas tran sa_pvg find v(savg) at=40u
let off = (sa_p - sa_pvg) * 1e3
echo "cdi_p_startup_offset_mv = $&off"
meas tran sa_n find v(san) at=40u
meas tran sa_nvg find v(savg) at=40u
let off = (sa_n - sa_nvg) * 1e3
echo "cdi_n_startup_offset_mv = $&off"
meas tran sb_idd find i(Vsbdd) at=40u
let idd = -sb_idd * 1e6
echo "cdin_startup_idd_ua = $&idd"
meas tran sb_p find v(sbp) at=40u
meas tran sb_pvg find v(sbvg) at=40u
let off = (sb_p - sb_pvg) * 1e3
echo "cdin_p_startup_offset_mv = $&off"
meas tran sb_n find v(sbn) at=40u
meas tran sb_nvg find v(sbvg) at=40u
let off = (sb_n - sb_nvg) * 1e3
echo "cdin_n_startup_offset_mv = $&off"
meas tran sc_idd find i(Vscdd) at=40u
let idd = -sc_idd * 1e6
echo "cfollow_ib5_startup_idd_ua = $&idd"
meas tran sc_in find v(scin) at=40u
meas tran sc_invg find v(scvg) at=40u
let off = (sc_in - sc_invg) * 1e3
echo "cfollow_ib5_in_startup_offset_mv = $&off"
.endc

.end
