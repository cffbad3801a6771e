* vref
* ==============================================================================
* vref.sp    V_VG level, noise, PSRR, drift and start-up
* ==============================================================================
.options sparse

* ------------------------------------------------------------------------------
* Supply and bias: the bank's vr output is the real 5 uA PTAT source
* ------------------------------------------------------------------------------
* VDD and IREF ramp together in the transient; op, noise and ac use the DC value.
* IREF is clamped from 90 % of VDD so that supply ripple does not modulate it.
Vdd    vdd 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Biref  vdd iref I=10u*(temper+273.15)/300.15*min(max(v(vdd)/(0.9*{vdd}),0),1)
Vt4    t4  0 DC {vdd} PWL(0 0 10u {vdd})

XB iref 0 0 0 0 t4
+ rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest ib rest vdd 0 biasbank
Vrest  rest 0 0.6

* ------------------------------------------------------------------------------
* Reference and its load: 30 OTA input gates, channels near 0.35 V
* ------------------------------------------------------------------------------
X1 vg ib vdd 0 vref
XLG    tail vg tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 m=30
Vtail  tail 0 0.35

.control
set num_threads=1
set failed = 0
setplot const
let vg_level = -1
let noise_level = -1
let psrr_level = -1

* ------------------------------------------------------------------------------
* Level, noise and PSRR at the corner
* ------------------------------------------------------------------------------
op
set opplot = $curplot
setplot const
let vg_level = {$opplot}.vg

noise v(vg) Vdd dec 10 1e4 1e7
setplot noise1
if abs(frequency[20] - 1e6) < 1
  let const.noise_level = onoise_spectrum[20]*1e9
end
setplot const

ac lin 1 1e6 1e6
set acplot = $curplot
setplot const
let psrr_level = -db({$acplot}.vg)

* ------------------------------------------------------------------------------
* Start-up: VDD, IREF and t4 ramp from zero
* ------------------------------------------------------------------------------
tran 0.1u 100u
let ramp = v(vg)
let miss = abs(ramp[length(ramp)-1] - const.vg_level)
if miss > 1m
  echo "ERROR: vg ends $&miss V away from its operating point"
  set failed = 1
end
let level = const.vg_level - 1m
set level = "$&level"
let reached = -1
meas tran reached when v(vg)=$level cross=last > /dev/null
if reached < 0
  echo "ERROR: vg never comes within 1 mV"
  set failed = 1
end
let startup_time = reached*1e6
set startup_time = "$&startup_time"
setplot const

* ------------------------------------------------------------------------------
* Drift over -40 C to 85 C at this process and supply
* ------------------------------------------------------------------------------
let low = 10
let high = -10
foreach degrees -40 -10 27 55 85
  set temp = $degrees
  op
  set tplot = $curplot
  setplot const
  let level = {$tplot}.vg
  if level < low
    let low = level
  end
  if level > high
    let high = level
  end
end
let drift = (high - low)*1000

if vg_level < 0 or noise_level < 0 or psrr_level < 0 or low > 5
  set failed = 1
end
if $failed = 1
  echo "ERROR: vref bench lost an analysis, no figures printed"
  quit 1
end
echo "vg_v = $&vg_level"
echo "vg_noise_nv = $&noise_level"
echo "psrr_db = $&psrr_level"
echo "vg_drift_mv = $&drift"
echo "vg_startup_us = $startup_time"
.endc
.end
