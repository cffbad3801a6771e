* cdi_char.sp    input-side cells alone: offset, DC, gains, R_in, Rout

* ---- shared: return of the 100 kOhm sources, reference at vg ----------------
Vret   ret   0     0.8
Vdd    vdd   0     {vdd}
Vvgs   vgs   0     0.8
Rvg    vgs   vg    10k

* ---- cdi as in section 3 --------------------------------------------------------
Baib   vdd   aib   i={4u*(temper+273.15)/300.15}
Rap    asp   ret   100k
Cap    asp   0     0.5p
Iap    0     asp   dc 0 ac 0
Vap    asp   ap    0
Ran    asn   ret   100k
Can    asn   0     0.5p
Ian    0     asn   dc 0 ac 0
Van    asn   an    0
Vaz    az    0     dc 0.8 ac 0
Vazc   azc   0     dc 0.8 ac 0
Xa     ap an az azc vg aib vdd 0 cdi sinkp=17 sinkn=30 leg=18

* ---- cdin as in section 1 --------------------------------------------------------
Bbib   vdd   bib   i={4u*(temper+273.15)/300.15}
Rbp    bsp   ret   100k
Cbp    bsp   0     0.5p
Ibp    0     bsp   dc 0 ac 0
Vbp    bsp   bp    0
Rbn    bsn   ret   100k
Cbn    bsn   0     0.5p
Ibn    0     bsn   dc 0 ac 0
Vbn    bsn   bn    0
Vbz    bz    0     dc 0.8 ac 0
Xb     bp bn bz vg bib vdd 0 cdin sinkp=9 sinkn=36 leg=48

* ---- conveyor as in section 3 -----------------------------------------------------
Bcib   vdd   cib   i={4u*(temper+273.15)/300.15}
Rcp    csp   ret   100k
Ccp    csp   0     0.5p
Icp    0     csp   dc 0 ac 0
Vcp    csp   cp    0
Vcz    cz    0     dc 0.8 ac 0
Xc     cp cz vg cib vdd 0 conveyor sink=29 leg=18

* ---- output follower of section 3 --------------------------------------------------
Bdib   vdd   dib   i={4u*(temper+273.15)/300.15}
Rdin   dsin  ret   100k
Cdin   dsin  0     0.5p
Idin   0     dsin  dc 0 ac 0
Vdin   dsin  din   0
Vdout  dout  0     dc 0.8 ac 0
Xd     din dout vg dib vdd 0 cfollow sink=10 leg=6

.control
set num_threads=1
op
let value = (v(ap) - v(vg)) * 1e3
echo "cdi_p_offset_mv = $&value"
let value = (v(an) - v(vg)) * 1e3
echo "cdi_n_offset_mv = $&value"
let value = i(Vaz) * 1e6
echo "cdi_z_dc_ua = $&value"
let value = i(Vazc) * 1e6
echo "cdi_zc_dc_ua = $&value"
let value = (v(bp) - v(vg)) * 1e3
echo "cdin_p_offset_mv = $&value"
let value = (v(bn) - v(vg)) * 1e3
echo "cdin_n_offset_mv = $&value"
let value = i(Vbz) * 1e6
echo "cdin_z_dc_ua = $&value"
let value = (v(cp) - v(vg)) * 1e3
echo "conveyor_offset_mv = $&value"
let value = i(Vcz) * 1e6
echo "conveyor_z_dc_ua = $&value"
let value = (v(din) - v(vg)) * 1e3
echo "cfollow_offset_mv = $&value"
let value = i(Vdout) * 1e6
echo "cfollow_out_dc_ua = $&value"

* gain at 100 kHz, lag at 1.3 MHz, R_in at 10 MHz, one source at a time
alter @Iap[acmag] = 1
ac lin 1 100k 100k
let value = real(i(Vaz))
echo "cdi_p_z_gain = $&value"
let value = real(i(Vazc))
echo "cdi_p_zc_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(i(Vaz))
echo "cdi_p_z_lag_deg = $&value"
let value = -180 / pi * cph(i(Vazc))
echo "cdi_p_zc_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(ap) / i(Vap))
echo "cdi_p_rin_10m_ohm = $&value"
alter @Iap[acmag] = 0

alter @Ian[acmag] = 1
ac lin 1 100k 100k
let value = real(-i(Vaz))
echo "cdi_n_z_gain = $&value"
let value = real(-i(Vazc))
echo "cdi_n_zc_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(-i(Vaz))
echo "cdi_n_z_lag_deg = $&value"
let value = -180 / pi * cph(-i(Vazc))
echo "cdi_n_zc_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(an) / i(Van))
echo "cdi_n_rin_10m_ohm = $&value"
alter @Ian[acmag] = 0

alter @Ibp[acmag] = 1
ac lin 1 100k 100k
let value = real(i(Vbz))
echo "cdin_p_z_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(i(Vbz))
echo "cdin_p_z_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(bp) / i(Vbp))
echo "cdin_p_rin_10m_ohm = $&value"
alter @Ibp[acmag] = 0

alter @Ibn[acmag] = 1
ac lin 1 100k 100k
let value = real(-i(Vbz))
echo "cdin_n_z_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(-i(Vbz))
echo "cdin_n_z_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(bn) / i(Vbn))
echo "cdin_n_rin_10m_ohm = $&value"
alter @Ibn[acmag] = 0

alter @Icp[acmag] = 1
ac lin 1 100k 100k
let value = real(i(Vcz))
echo "conveyor_z_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(i(Vcz))
echo "conveyor_z_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(cp) / i(Vcp))
echo "conveyor_rin_10m_ohm = $&value"
alter @Icp[acmag] = 0

alter @Idin[acmag] = 1
ac lin 1 100k 100k
let value = real(i(Vdout))
echo "cfollow_out_gain = $&value"
ac lin 1 1.3meg 1.3meg
let value = -180 / pi * cph(i(Vdout))
echo "cfollow_out_lag_deg = $&value"
ac lin 1 10meg 10meg
let value = abs(v(din) / i(Vdin))
echo "cfollow_rin_10m_ohm = $&value"
alter @Idin[acmag] = 0

* output resistance at 100 kHz
alter @Vaz[acmag] = 1
ac lin 1 100k 100k
let value = -1 / real(i(Vaz)) / 1e6
echo "cdi_z_rout_mohm = $&value"
alter @Vaz[acmag] = 0
alter @Vazc[acmag] = 1
ac lin 1 100k 100k
let value = -1 / real(i(Vazc)) / 1e6
echo "cdi_zc_rout_mohm = $&value"
alter @Vazc[acmag] = 0
alter @Vbz[acmag] = 1
ac lin 1 100k 100k
let value = -1 / real(i(Vbz)) / 1e6
echo "cdin_z_rout_mohm = $&value"
alter @Vbz[acmag] = 0
alter @Vcz[acmag] = 1
ac lin 1 100k 100k
let value = -1 / real(i(Vcz)) / 1e6
echo "conveyor_z_rout_mohm = $&value"
alter @Vcz[acmag] = 0
alter @Vdout[acmag] = 1
ac lin 1 100k 100k
let value = -1 / real(i(Vdout)) / 1e6
echo "cfollow_out_rout_mohm = $&value"
alter @Vdout[acmag] = 0
quit
.endc
.end
