* mismatch_ends: centre frequency and supply current at both ends of the declared control range, for the rows under mismatch
.param vcm=1.8 vcc=0.8 vc=-1.45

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

* BOTTOM OF THE RANGE
op
let idd = -i(vdd)
echo "idd $&idd" > ends_low_supply.txt
ac dec 40 10 200k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata ends_low.txt h

* TOP OF THE RANGE
alterparam vc = 1.3
reset
op
let idd = -i(vdd)
echo "idd $&idd" > ends_high_supply.txt
ac dec 40 10 200k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata ends_high.txt h
.endc
.end
