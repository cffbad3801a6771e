* comp
* ==============================================================================
* comp.sp    comparator hysteresis, delay, input load and off state
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bank and V_VG: comp gets ck (2 uA), inn gets the real vg node
* ------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vddc   vddc 0 {vdd}
Biref  vdd iref I=10u*(temper+273.15)/300.15
Vt4    t4   0 {vdd}

XB iref 0 0 0 0 t4
+ rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest vr ckb vdd 0 biasbank
Vrest  rest 0 0.6
Vib    ckb  ib 0

XV vg vr vdd 0 vref

* ------------------------------------------------------------------------------
* Stimulus at inp, 10 kOhm source
* ------------------------------------------------------------------------------
* 0..1.5 us: sample phase at V_VG, then zref is held
* 2..25 us: +-30 mV triangle (6 mV/us) for the trip levels
* 26..30 us: 1 MHz sine of 50 mV, 30..38 us: 150 mV; en falls at 34 us
Bstim  src 0 V = v(vg)
+ + pwl(time, 0, 0, 2u, 0, 5u, -0.03, 15u, 0.03, 25u, -0.03, 26u, 0, 1, 0)
+ + pwl(time, 0, 0, 26u, 0, 26.001u, 0.05, 30u, 0.05, 30.001u, 0.15, 1, 0.15)
+   * sin(2*3.14159265358979*1e6*(time - 26u))
Vac    src2 src DC 0 AC 1
Vstep  src3 src2 DC 0
Rsrc   src3 inp 10k
Bdiff  diff 0 V = v(inp) - v(vg)

Ven    en   0 DC {vdd} PWL(0 {vdd} 34u {vdd} 34.001u 0)
Vsmp   smp  0 DC 0 PWL(0 {vdd} 1.5u {vdd} 1.505u 0)

* ------------------------------------------------------------------------------
* Comparator, its held reference and its load (the counter's adc_bridge input
* plus wiring)
* ------------------------------------------------------------------------------
X1 inp ref out en smp ib vddc 0 comp
XCref  ref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* gives the operating point a level; drifts zref by about 0.1 mV in 38 us
Rref   ref vg 10G
Cload  out 0 20f

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Input capacitance at 1 MHz: enabled with the input 40 mV either side of zref
* and while sampling, then disabled
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set vhigh = "$&supply"
let half = supply/2
set vhalf = "$&half"
let low_limit = 0.1*supply
set low_limit = "$&low_limit"
alter Vstep dc = 0.04
ac lin 1 1e6 1e6
let cin_high = abs(imag(i(Vac)))/(2*pi*1e6)*1e15
set cin_high = "$&cin_high"
alter Vstep dc = -0.04
ac lin 1 1e6 1e6
let cin_low = abs(imag(i(Vac)))/(2*pi*1e6)*1e15
set cin_low = "$&cin_low"
alter Vstep dc = 0
alter Vsmp dc = $vhigh
ac lin 1 1e6 1e6
let cin_on = abs(imag(i(Vac)))/(2*pi*1e6)*1e15
alter Vsmp dc = 0
if $cin_high > cin_on
  let cin_on = $cin_high
end
if $cin_low > cin_on
  let cin_on = $cin_low
end
set cin_on = "$&cin_on"
alter Ven dc = 0
ac lin 1 1e6 1e6
let cin_off = abs(imag(i(Vac)))/(2*pi*1e6)*1e15
set cin_off = "$&cin_off"
alter Ven dc = $vhigh

* ------------------------------------------------------------------------------
* Transient: trip levels, delay, off state
* ------------------------------------------------------------------------------
tran 0.05n 38u 0 0.5n

let t_up = -1
let t_down = -1
meas tran t_up   when v(out)=$vhalf rise=1 from=5u to=15u > /dev/null
meas tran t_down when v(out)=$vhalf fall=1 from=15u to=25u > /dev/null
meas tran v_up   find v(diff) at=t_up > /dev/null
meas tran v_down find v(diff) at=t_down > /dev/null
if t_up < 0 or t_down < 0
  echo "ERROR: no output edge on the triangle"
  set failed = 1
end
let hyst = (v_up - v_down)*1000
set trip_up = "$&v_up"
set trip_down = "$&v_down"

* worst delay over both amplitudes, edges in the second and fourth cycles
let worst = 0
let worst_zero = 0
foreach start 26.9u 28.9u 30.9u 32.9u
  let in_r = -1
  let out_r = -1
  let in_f = -1
  let out_f = -1
  let zero_r = -1
  let zero_f = -1
  meas tran in_r   when v(diff)=$trip_up rise=1 from=$start > /dev/null
  meas tran out_r  when v(out)=$vhalf rise=1 from=$start > /dev/null
  meas tran in_f   when v(diff)=$trip_down fall=1 from=$start > /dev/null
  meas tran out_f  when v(out)=$vhalf fall=1 from=$start > /dev/null
  meas tran zero_r when v(diff)=0 rise=1 from=$start > /dev/null
  meas tran zero_f when v(diff)=0 fall=1 from=$start > /dev/null
  let rise_delay = out_r - in_r
  let fall_delay = out_f - in_f
  let rise_zero = out_r - zero_r
  let fall_zero = out_f - zero_f
  if in_r < 0 or out_r < 0 or in_f < 0 or out_f < 0 or zero_r < 0 or zero_f < 0
    echo "ERROR: an edge is missing after $start"
    set failed = 1
  end
  if rise_delay < 0 or fall_delay < 0 or rise_delay > 500n or fall_delay > 500n
    echo "ERROR: delay measurement failed after $start"
    set failed = 1
  end
  foreach edge rise_delay fall_delay
    if $edge > worst
      let worst = $edge
    end
  end
  foreach edge rise_zero fall_zero
    if $edge > worst_zero
      let worst_zero = $edge
    end
  end
end
let delay = worst*1e9
let delay_zero = worst_zero*1e9

* off state: comp supply plus whatever still flows into ib
let i_supply = 1
let i_bias = 1
let out_peak = 10
meas tran i_supply avg i(Vddc) from=36u to=38u > /dev/null
meas tran i_bias   avg i(Vib)  from=36u to=38u > /dev/null
meas tran out_peak max v(out)  from=34.1u to=38u > /dev/null
let off_current = (abs(i_supply) + abs(i_bias))*1e9
let out_low = out_peak lt $low_limit

if $failed = 1
  echo "ERROR: comp bench failed, no figures printed"
  quit 1
end
echo "hyst_mv = $&hyst"
echo "delay_ns = $&delay"
echo "delay_from_crossing_ns = $&delay_zero"
echo "off_current_na = $&off_current"
echo "out_low_when_off = $&out_low"
echo "cin_on_ff = $cin_on"
echo "cin_off_ff = $cin_off"
.endc
.end
