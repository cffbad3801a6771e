* ota
* ==============================================================================
* ota.sp    OTA transconductance over temperature, supply and size
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, PTAT reference and trim code 16
* ------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Vsupr  vddr 0 {vdd}
Biref  vddr iref i={10u*(temper+273.15)/300.15}
Rref   vdd  iref 10meg
Rt0    t0   0   1k
Rt1    t1   0   1k
Rt2    t2   0   1k
Rt3    t3   0   1k
Rt4    vdd  t4  1k

* corner temperature, read back by the control section
Btemp  tread 0 v=temper

* ------------------------------------------------------------------------------
* Bank, the section 3 OTA on b3a, the other sizes on their own outputs
* ------------------------------------------------------------------------------
XB iref t0 t1 t2 t3 t4
+ b1a b1b b1q b2a b2b b2q b2z ib b3b b3q btp btn
+ c1a c1b c2a c2b c3a c3b f1 f2 vr ck vdd 0 biasbank

Vl1b   b1b 0 0.8
Vl2b   b2b 0 0.8
Vltp   btp 0 0.8
Vltn   btn 0 0.8
Vlc1a  c1a 0 0.8
Vlc1b  c1b 0 0.8
Vlc2a  c2a 0 0.8
Vlc2b  c2b 0 0.8
Vlc3a  c3a 0 0.8
Vlc3b  c3b 0 0.8
Vlf1   f1  0 0.8
Vlf2   f2  0 0.8
Vlvr   vr  0 0.8
Vlck   ck  0 0.8

* inputs at 0.8 V with 1 V differential AC, output into the next conveyor input
Vinp   inp 0 DC 0.8 AC 0.5
Vinn   inn 0 DC 0.8 AC 0.5 180
Vout   out 0 0.8
Ren    vdd en 1k

* section 3's g12 and g22, at half and twice their bank current
X1 inp inn out ib en vdd 0 ota units=95 gain=0.5
Vo95d  o95d  0 0.8
Vo95e  o95e  0 0.8
X95d inp inn o95d o95e b3b en vdd 0 ota2 units=95 gain=2

* every other size of the filter, each on its bank output at one current per unit
Vo9    o9   0 0.8
Vo11   o11  0 0.8
Vo20   o20  0 0.8
Vo20b  o20b 0 0.8
Vo22   o22  0 0.8
Vo78   o78  0 0.8
Vo79   o79  0 0.8
X9   inp inn o9  b2q en vdd 0 ota units=9
X11  inp inn o11 b3q en vdd 0 ota units=11
X20  inp inn o20 o20b b1q en vdd 0 ota2 units=20
X22  inp inn o22 b2z en vdd 0 ota units=22
X78  inp inn o78 b2a en vdd 0 ota units=78
X79  inp inn o79 b1a en vdd 0 ota units=79

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Corner point
* ------------------------------------------------------------------------------
op
let corner_vdd = v(vdd)
let corner_temp = v(tread)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"
ac lin 1 10k 10k
let gm_corner = abs(i(Vout))*1e6
if gm_corner < 1e-3
  echo "ERROR: no transconductance at the corner point"
  set failed = 1
end
set gm_corner = "$&gm_corner"

* ------------------------------------------------------------------------------
* Gm per unit against the 78-unit OTA
* ------------------------------------------------------------------------------
* signed deviations in %, sizes 9 11 20 22 79, 95 at gain 0.5 and 2, at 10 kHz,
* 0.5 and 1 MHz
setplot const
let unit_dev = 0*vector(21) - 100
let point = 0
foreach frequency 10k 500k 1meg
  ac lin 1 $frequency $frequency
  set acplot = $curplot
  setplot const
  let reference = abs({$acplot}.i(Vo78))/78
  if reference < 1e-9
    echo "ERROR: no transconductance from the 78-unit OTA at $frequency"
    set failed = 1
    let reference = 1
  end
  foreach size 9 11 20 22 79
    let unit_dev[point] = (abs({$acplot}.i(Vo$size))/$size/reference - 1)*100
    let point = point + 1
  end
  let unit_dev[point] = (abs({$acplot}.i(Vout))/47.5/reference - 1)*100
  let point = point + 1
  let unit_dev[point] = (abs({$acplot}.i(Vo95d))/190/reference - 1)*100
  let point = point + 1
  destroy $acplot
end
if vecmin(unit_dev) < -50
  echo "ERROR: an OTA of the size sweep gives no transconductance"
  set failed = 1
end
let gm_unit_pct = vecmax(abs(unit_dev))

* ------------------------------------------------------------------------------
* Temperature and supply grid
* ------------------------------------------------------------------------------
* Accumulators live in the const plot, a missing point keeps its -1.
setplot const
let grid = 0*vector(9) - 1
let point = 0
foreach temperature -40 27 85
  foreach supply 1.62 1.8 1.98
    set temp = $temperature
    alter Vdd dc = $supply
    alter Vsupr dc = $supply
    ac lin 1 10k 10k
    set acplot = $curplot
    setplot const
    let grid[point] = abs({$acplot}.i(Vout))*1e6
    let point = point + 1
    destroy $acplot
  end
end

if vecmin(grid) < 1e-3
  echo "ERROR: a transconductance point is missing"
  set failed = 1
end

* grid order: -40 C, 27 C, 85 C, each at 1.62, 1.8, 1.98 V
let gm_nominal = grid[4]
let temp_dev = vector(3)
let temp_dev[0] = abs(grid[1]/gm_nominal - 1)*100
let temp_dev[1] = 0
let temp_dev[2] = abs(grid[7]/gm_nominal - 1)*100
let gm_temp_pct = vecmax(temp_dev)

let supply_dev = vector(6)
let supply_dev[0] = abs(grid[0]/grid[1] - 1)*100
let supply_dev[1] = abs(grid[2]/grid[1] - 1)*100
let supply_dev[2] = abs(grid[3]/grid[4] - 1)*100
let supply_dev[3] = abs(grid[5]/grid[4] - 1)*100
let supply_dev[4] = abs(grid[6]/grid[7] - 1)*100
let supply_dev[5] = abs(grid[8]/grid[7] - 1)*100
let gm_supply_pct = vecmax(supply_dev)

let gm_corner_pct = abs($gm_corner/gm_nominal - 1)*100

if $failed = 1
  echo "ERROR: ota bench failed, no figures printed"
  quit 1
end
let index = 0
foreach name m40_1p62 m40_1p8 m40_1p98 27_1p62 27_1p8 27_1p98 85_1p62 85_1p8 85_1p98
  let value = grid[index]
  echo "gm_us_$name = $&value"
  let index = index + 1
end
echo "gm_temp_pct = $&gm_temp_pct"
echo "gm_supply_pct = $&gm_supply_pct"
echo "gm_corner_pct = $&gm_corner_pct"
let index = 12
foreach size 9 11 20 22 79 95
  let value = unit_dev[index]
  echo "gm_unit_1meg_pct_$size = $&value"
  let index = index + 1
end
echo "gm_unit_pct = $&gm_unit_pct"
.endc
.end
