* function.sp    whole filter, three tones, transient at code 16

* ---- supply, bias, controls ---------------------------------------------------
Vdd   vdd 0 {vdd}
Biref vdd iref i={10u*(temper+273.15)/300.15}
Rref  vdd iref 10meg
Vt0   t0d 0 0
Vt1   t1d 0 0
Vt2   t2d 0 0
Vt3   t3d 0 0
Vt4   t4d 0 {vdd}
Vtest testd 0 0
Rt0   t0d t0 1k
Rt1   t1d t1 1k
Rt2   t2d t2 1k
Rt3   t3d t3 1k
Rt4   t4d t4 1k
Rtest testd test 1k

* ---- source: mixer as 0.6 uA tones in 100 kOhm, returned to 0.80 V --------------
Vret  ret 0 0.8
Rsrc  ret iin 100k
Csrc  iin 0 0.5p
Isig  ret iin sin(0 0.6u 1meg) 
Isl   ret iin sin(0 0.6u 0.3meg)
Ish   ret iin sin(0 0.6u 3meg)

* ---- load: the next stage's conveyor input at 0.80 V ------------------------------
Vload iout 0 0.8

Xdut  iin iout iref t0 t1 t2 t3 t4 test osc vdd 0 mekband

.include levels/mcdta.spice
.include levels/bq_bp.spice
.include levels/bq_hpn.spice
.include levels/bq_lpn.spice
.include levels/mekband.spice

.control
set num_threads=1
save v(iin) v(xdut.vg) i(vload) i(vret) i(vdd)
op
let vin_dc = v(iin)
let vg_dc = v(xdut.vg)
let iout0 = i(vload)
let vin_offset_mv = abs(vin_dc - vg_dc) * 1000
let iout_dc_ua = abs(iout0) * 1e6
let vg_v = vg_dc
let iin_dc_ua = abs(vin_dc - 0.8) / 100e3 * 1e6
echo "vin_offset_mv = $&vin_offset_mv"
echo "iout_dc_ua = $&iout_dc_ua"
echo "vg_v = $&vg_v"
echo "iin_dc_ua = $&iin_dc_ua"
tran 5n 60u 0 20n
linearize i(vload)
wrdata function_out.txt i(vload)
quit
.endc
.end
