* mcdta.sp    z-node resistance and gm of the six integrators at code 16

* ---- supply and biases at code 16 (PTAT, as the bank delivers them) -----------
Vdd   vdd 0 {vdd}
Vvg   vgs 0 0.8
Rvg   vgs vg 10k
.param ptat = {1}
Vtst  test 0 0
Vtstb testb 0 {vdd}

.subckt ibias out vdd n=1
Bi    vdd out i={n*0.125u*(temper+273.15)/300.15}
Ri    vdd out 10meg
.ends ibias
.subckt icdi out vdd i=4u
Bi    vdd out i={i*(temper+273.15)/300.15}
Ri    vdd out 10meg
.ends icdi

* ---- section 1 ------------------------------------------------------------------
Xi11  c11 vdd icdi i=4u
Xi12  c12 vdd icdi i=4u
Xb1a  b1a vdd ibias n=79
Xb1b  b1b vdd ibias n=79
Xb1q  b1q vdd ibias n=20
Xbtp  btp vdd ibias n=9
Xbtn  btn vdd ibias n=4
Xc11  p11 n11 z11 vg c11 vdd 0 cdin sinkp=9 sinkn=36 leg=48
Xc12  p12 z12 vg c12 vdd 0 conveyor sink=21 leg=12
Xg111 z11 vg o1 o2 b1q testb vdd 0 ota2 units=20
Xg112 z11 vg o3 b1a vdd vdd 0 ota units=79
Xg122 z12 vg o4 b1b vdd vdd 0 ota units=79
Xgp1  vg z11 z11 btp test vdd 0 ota units=9
Xgn1  z11 zref osc btn test testb2 smp run vdd 0 testpair
Xcmp  z11 zref osc test smp ck vdd 0 comp
Xck   ck vdd ibias n=16

* ---- section 2 ------------------------------------------------------------------
Xi21  c21 vdd icdi i=4u
Xi22  c22 vdd icdi i=4u
Xb2a  b2a vdd ibias n=78
Xb2b  b2b vdd ibias n=78
Xb2q  b2q vdd ibias n=9
Xb2z  b2z vdd ibias n=22
Xc21  p21 n21 z21 zc21 vg c21 vdd 0 cdi sinkp=9 sinkn=23 leg=12
Xc22  p22 z22 vg c22 vdd 0 conveyor sink=23 leg=12
Xg211 z21 vg o5 b2q vdd vdd 0 ota units=9
Xg212 z21 vg o6 b2a vdd vdd 0 ota units=78
Xg222 z22 vg o7 b2b vdd vdd 0 ota units=78
Xg221 z22 vg o8 b2z vdd vdd 0 ota units=22

* ---- section 3 ------------------------------------------------------------------
Xi31  c31 vdd icdi i=4u
Xi32  c32 vdd icdi i=4u
Xb3a  b3a vdd ibias n=95
Xb3b  b3b vdd ibias n=95
Xb3q  b3q vdd ibias n=11
Xc31  p31 n31 z31 zc31 vg c31 vdd 0 cdi sinkp=17 sinkn=30 leg=18
Xc32  p32 z32 vg c32 vdd 0 conveyor sink=29 leg=18
Xg311 z31 vg o9 b3q vdd vdd 0 ota units=11
Xg312 z31 vg o10 b3a vdd vdd 0 ota units=95
Xg322 z32 vg o11 o12 b3b vdd vdd 0 ota2 units=95

* ---- terminals: inputs fed by 100 kOhm, outputs into virtual grounds -----------
Rp11  p11 vgs 100k
Rn11  n11 vgs 100k
Rp12  p12 vgs 100k
Rp21  p21 vgs 100k
Rn21  n21 vgs 100k
Rp22  p22 vgs 100k
Rp31  p31 vgs 100k
Rn31  n31 vgs 100k
Rp32  p32 vgs 100k
Vzc21 zc21 0 0.8
Vzc31 zc31 0 0.8
Vo1   o1 0 0.8
Vo2   o2 0 0.8
Vo3   o3 0 0.8
Vo4   o4 0 0.8
Vo5   o5 0 0.8
Vo6   o6 0 0.8
Vo7   o7 0 0.8
Vo8   o8 0 0.8
Vo9   o9 0 0.8
Vo10  o10 0 0.8
Vo11  o11 0 0.8
Vo12  o12 0 0.8

* ---- z nodes held at the operating point, probed one at a time -----------------
Vz11  z11 0 dc 0.8 ac 0
Vz12  z12 0 dc 0.8 ac 0
Vz21  z21 0 dc 0.8 ac 0
Vz22  z22 0 dc 0.8 ac 0
Vz31  z31 0 dc 0.8 ac 0
Vz32  z32 0 dc 0.8 ac 0

.control
set num_threads=1
foreach node 11 12 21 22 31 32
  alter Vz$node ac = 1
  ac lin 1 10k 10k
  let rz = abs(1 / real(i(Vz$node)))
  alter Vz$node ac = 0
  if $node = 11
    let gm = abs(i(Vo3))
  end
  if $node = 12
    let gm = abs(i(Vo4))
  end
  if $node = 21
    let gm = abs(i(Vo6))
  end
  if $node = 22
    let gm = abs(i(Vo7))
  end
  if $node = 31
    let gm = abs(i(Vo10))
  end
  if $node = 32
    let gm = abs(i(Vo11))
  end
  let prod = gm * rz
  let gm_us = gm * 1e6
  let rz_mohm = rz / 1e6
  echo "gm_us_$node = $&gm_us"
  echo "rz_mohm_$node = $&rz_mohm"
  echo "gm_rz_$node = $&prod"
end
quit
.endc
.end
