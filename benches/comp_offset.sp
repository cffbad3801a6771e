* comp_offset
* ==============================================================================
* comp_offset.sp    comparator threshold left after auto-zero and hold
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bank and V_VG: comp gets ck (2 uA)
* ------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Biref  vdd iref I=10u*(temper+273.15)/300.15
Vt4    t4   0 {vdd}

XB iref 0 0 0 0 t4
+ rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest vr ck vdd 0 biasbank
Vrest  rest 0 0.6

XV vg vr vdd 0 vref

* ------------------------------------------------------------------------------
* Input at V_VG through 10 kOhm while sampling (0..1.5 us), then a +-40 mV
* triangle at 8 mV/us: up through 4.5..14.5 us, down through 14.5..24.5 us.
* The span reaches well past the relay's window, so that a threshold outside
* the window is measured and not lost for want of an edge.
* ------------------------------------------------------------------------------
Bstim  src 0 V = v(vg)
+ + pwl(time, 0, 0, 2u, 0, 4.5u, -0.04, 14.5u, 0.04, 24.5u, -0.04, 1, -0.04)
Rsrc   src inp 10k
Bdiff  diff 0 V = v(inp) - v(vg)

Vsmp   smp  0 PWL(0 {vdd} 1.5u {vdd} 1.505u 0)

* ------------------------------------------------------------------------------
* Comparator, the 1 pF held reference of testpair, the counter's input
* ------------------------------------------------------------------------------
X1 inp ref out vdd smp ck vdd 0 comp
XCref  ref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Cload  out 0 20f

.control
set num_threads=1
save v(out) v(diff) v(ref) v(vdd)
tran 5n 24.5u 0 5n

let supply = v(vdd)
let half = supply[0]/2
set vhalf = "$&half"

let t_up = -1
let t_down = -1
let sampled = 1
let ref_sampled = 1
let ref_held = 1
meas tran sampled     find v(diff) at=1.4u > /dev/null
meas tran ref_sampled find v(ref)  at=1.4u > /dev/null
meas tran ref_held    find v(ref)  at=1.8u > /dev/null
meas tran t_up   when v(out)=$vhalf rise=1 from=4.5u to=14.5u > /dev/null
meas tran t_down when v(out)=$vhalf fall=1 from=14.5u to=24.5u > /dev/null
if t_up < 0 or t_down < 0
  echo "ERROR: no output edge on the triangle"
  quit 1
end
meas tran v_up   find v(diff) at=t_up > /dev/null
meas tran v_down find v(diff) at=t_down > /dev/null

* threshold centre against the level that was sampled, hold step on zref
let offset = ((v_up + v_down)/2 - sampled)*1000
let hyst = (v_up - v_down)*1000
let hold_step = (ref_held - ref_sampled)*1000
echo "offset_mv = $&offset"
echo "hyst_mv = $&hyst"
echo "hold_step_mv = $&hold_step"
.endc
.end
