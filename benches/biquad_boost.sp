* biquad_boost: differential loop gain of each cell's pfet-cascode booster, broken at its pair's gates
* Run by tenon_sizer.measure.boost_loop, which writes biquad_boost_open: a copy of the sign-off
* netlist of the biquad in which the gates of each booster's input pair (M21, M22) leave the fold
* nodes f1 and f2 for nets of their own, p1 and p2, brought out as ports with the fold nodes.
.param vcm=1.8 vcc=0.8 vc=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Vip inp vcm 0
Vin inn vcm 0

* COPY WITH THE BOOSTERS OPEN
Xopen vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm
+ xgm1_f1 xgm1_p1 xgm1_f2 xgm1_p2 xgm2_f1 xgm2_p1 xgm2_f2 xgm2_p2
+ xgm3_f1 xgm3_p1 xgm3_f2 xgm3_p2 xgmq_f1 xgmq_p1 xgmq_f2 xgmq_p2 biquad_boost_open

* BREAKS
* Series voltage and shunt current injection between each fold node and its pair's gate; the two
* sides of a booster are driven in antiphase, so the differential loop is measured with its
* common-mode loop closed
V1a xgm1_f1 xgm1_p1 dc 0 ac 0
I1a 0 xgm1_p1 dc 0 ac 0
V1b xgm1_f2 xgm1_p2 dc 0 ac 0
I1b 0 xgm1_p2 dc 0 ac 0
V2a xgm2_f1 xgm2_p1 dc 0 ac 0
I2a 0 xgm2_p1 dc 0 ac 0
V2b xgm2_f2 xgm2_p2 dc 0 ac 0
I2b 0 xgm2_p2 dc 0 ac 0
V3a xgm3_f1 xgm3_p1 dc 0 ac 0
I3a 0 xgm3_p1 dc 0 ac 0
V3b xgm3_f2 xgm3_p2 dc 0 ac 0
I3b 0 xgm3_p2 dc 0 ac 0
V4a xgmq_f1 xgmq_p1 dc 0 ac 0
I4a 0 xgmq_p1 dc 0 ac 0
V4b xgmq_f2 xgmq_p2 dc 0 ac 0
I4b 0 xgmq_p2 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set controls = ( -1.45 0 1.3 )
set names = ( low mid high )
set cells = ( xgm1 xgm2 xgm3 xgmq )
let index = 1
foreach name $names
  set control = $controls[$&index]
  alterparam vc = $control
  reset
  let number = 1
  foreach cell $cells
    set side = $&number

    * VOLTAGE INJECTION
    alter v{$side}a ac = 1
    alter v{$side}b ac = -1
    ac dec 20 1 100meg
    let vx = v({$cell}_f1) - v({$cell}_f2)
    let vy = v({$cell}_p1) - v({$cell}_p2)
    wrdata loop_{$cell}_{$name}_v.txt vx vy
    alter v{$side}a ac = 0
    alter v{$side}b ac = 0

    * CURRENT INJECTION
    alter i{$side}a ac = 1
    alter i{$side}b ac = -1
    ac dec 20 1 100meg
    let id = (i(v{$side}a) - i(v{$side}b)) / 2
    wrdata loop_{$cell}_{$name}_i.txt id
    alter i{$side}a ac = 0
    alter i{$side}b ac = 0
    let number = number + 1
  end
  let index = index + 1
end
.endc
.end
