* bias
* ==============================================================================
* bias.sp    biasbank trim law, ratios, compliance and start-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, PTAT reference and trim inputs
* ------------------------------------------------------------------------------
* VDD and IREF ramp together in the transient; the operating points use the DC value
Vdd    vdd 0 DC {vdd} PWL(0 0 10u {vdd})
Biref  vdd iref I=10u*(temper+273.15)/300.15*min(max(v(vdd)/(0.9*{vdd}),0),1)

* 1 kOhm driver impedance, real edge in the start-up transient (code 16)
Vt0    s0 0 DC 0 PWL(0 0 1 0)
Vt1    s1 0 DC 0 PWL(0 0 1 0)
Vt2    s2 0 DC 0 PWL(0 0 1 0)
Vt3    s3 0 DC 0 PWL(0 0 1 0)
Vt4    s4 0 DC 0 PWL(0 0 10u {vdd})
Rt0    s0 t0 1k
Rt1    s1 t1 1k
Rt2    s2 t2 1k
Rt3    s3 t3 1k
Rt4    s4 t4 1k

* ------------------------------------------------------------------------------
* Bank and loads at 0.6 V, about one NMOS VGS
* ------------------------------------------------------------------------------
X1 iref t0 t1 t2 t3 t4
+ b1a b1b b1q b2a b2b b2q b2z b3a b3b b3q btp btn
+ c1a c1b c2a c2b c3a c3b f1 f2 vr ck vdd 0 biasbank

Vb1a   b1a 0 0.6
Vb1b   b1b 0 0.6
Vb1q   b1q 0 0.6
Vb2a   b2a 0 0.6
Vb2b   b2b 0 0.6
Vb2q   b2q 0 0.6
Vb2z   b2z 0 0.6
Vb3a   b3a 0 0.6
Vb3b   b3b 0 0.6
Vb3q   b3q 0 0.6
Vbtp   btp 0 0.6
Vbtn   btn 0 0.6
Vc1a   c1a 0 0.6
Vc1b   c1b 0 0.6
Vc2a   c2a 0 0.6
Vc2b   c2b 0 0.6
Vc3a   c3a 0 0.6
Vc3b   c3b 0 0.6
Vf1    f1  0 0.6
Vf2    f2  0 0.6
Vvr    vr  0 0.6
Vck    ck  0 0.6

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set vhigh = "$&supply"
let vtop = supply - 0.45
set vtop = "$&vtop"

* Accumulators live in the const plot. A failed op leaves its -1 in place.
setplot const
let ib1a = 0*vector(32) - 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach source Vt0 Vt1 Vt2 Vt3 Vt4
    if (const.rest % 2) = 1
      alter $source dc = $vhigh
    else
      alter $source dc = 0
    end
    let const.rest = floor(const.rest/2)
  end
  destroy all
  op
  set opplot = $curplot
  setplot const
  let ib1a[$code] = {$opplot}.vb1a#branch
  if $code = 16
    let q_ratio = {$opplot}.vb1a#branch/{$opplot}.vb1q#branch
    let z_ratio = {$opplot}.vb2a#branch/{$opplot}.vb2z#branch
    let i16 = {$opplot}.vb1a#branch
  end
end

if vecmin(ib1a) < 1e-7
  echo "ERROR: an operating point of the code sweep failed"
  set failed = 1
end

let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (ib1a[k+1] - ib1a[k])/i16*100
  let k = k + 1
end
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let down_pct = (ib1a[16] - ib1a[0])/i16*100
let up_pct = (ib1a[31] - ib1a[16])/i16*100
if step_min <= 0
  echo "ERROR: the trim law is not monotonic"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Compliance: b1a swept 0.3 V to VDD-0.45 V against b1q at 0.6 V
* ------------------------------------------------------------------------------
let spread_max = 0
foreach setting 0 16 31
  foreach source Vt0 Vt1 Vt2 Vt3 Vt4
    alter $source dc = 0
  end
  if $setting = 16
    alter Vt4 dc = $vhigh
  end
  if $setting = 31
    foreach source Vt0 Vt1 Vt2 Vt3 Vt4
      alter $source dc = $vhigh
    end
  end
  destroy all
  dc Vb1a 0.3 $vtop 0.01
  set dcplot = $curplot
  setplot const
  let ratio = {$dcplot}.vb1a#branch/{$dcplot}.vb1q#branch
  let ratio = ratio/mean(ratio)
  let spread = (vecmax(ratio) - vecmin(ratio))*100
  if spread > spread_max
    let spread_max = spread
  end
end

* ------------------------------------------------------------------------------
* Start-up: VDD, IREF and t4 ramp from zero, code 16
* ------------------------------------------------------------------------------
foreach source Vt0 Vt1 Vt2 Vt3 Vt4
  alter $source dc = 0
end
alter Vt4 dc = $vhigh
op
set opplot = $curplot
tran 0.1u 40u
set tranplot = $curplot

* slowest output to reach 99 % of its operating point; each must end within 0.1 %
let latest = 0
foreach out b1a b1b b1q b2a b2b b2q b2z b3a b3b b3q btp btn c1a c1b c2a c2b c3a c3b f1 f2 vr ck
  let target = {$opplot}.v{$out}#branch
  let settled = v{$out}#branch
  let miss = abs(settled[length(settled)-1]/target - 1)*100
  if miss > 0.1
    echo "ERROR: output $out ends $&miss % away from its operating point"
    set failed = 1
  end
  let level = 0.99*target
  set level = "$&level"
  let reached = -1
  meas tran reached when v{$out}#branch=$level cross=last > /dev/null
  if reached < 0
    echo "ERROR: output $out never reaches 99 %"
    set failed = 1
  end
  if reached > latest
    let latest = reached
  end
end
let startup_time = latest*1e6
set startup_time = "$&startup_time"
setplot const

if $failed = 1
  echo "ERROR: bias bench failed, no figures printed"
  quit 1
end
echo "trim_step_pct = $&const.step_max"
echo "trim_down_pct = $&const.down_pct"
echo "trim_up_pct = $&const.up_pct"
echo "b1q_ratio = $&const.q_ratio"
echo "b2z_ratio = $&const.z_ratio"
echo "ratio_spread_pct = $&const.spread_max"
echo "startup_us = $startup_time"
.endc
.end
