* biquad_point: centre frequency and Q at one control voltage, for comparing netlists at the same control
.param vcm=1.8 vcc=0.8 vc=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}

* DIFFERENTIAL DRIVE
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad

.control
set wr_singlescale
set wr_vecnames
ac dec 200 200 200k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata point.txt h
.endc
.end
