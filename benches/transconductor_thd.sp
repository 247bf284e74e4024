* transconductor_thd: output current distortion at 1 Vpp differential and 1 kHz, outputs held at vcm
.param vcm=1.8 vcc=0.8 vc=0 amplitude=0.25 frequency=1k

* SUPPLY, BIAS AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Xbias vdd 0 vbn vbp bias_generator

* DRIVE
Vip inp vcm dc 0 sin(0 {amplitude} {frequency})
Vin inn vcm dc 0 sin(0 {-amplitude} {frequency})

* OUTPUTS HELD AT VCM
Xdut vdd 0 inp inn shp shn vcp vcn vbn vbp vbn transconductor
Vshp shp vcm 0
Vshn shn vcm 0

.control
set wr_singlescale
set wr_vecnames
set controls = ( -1.45 0 1.3 )
set names = ( low mid high )
let index = 1
foreach name $names
  set control = $controls[$&index]
  alterparam vc = $control
  reset
  tran 1u 5m 1m
  linearize
  let current = i(vshp) - i(vshn)
  wrdata thd_{$name}.txt current
  let index = index + 1
end
.endc
.end
