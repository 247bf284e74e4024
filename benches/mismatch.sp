* mismatch: f0, Q, supply current and the nodes' common modes at the control that gives 8 kHz at tt without mismatch, and the nodes' DC offset at the bottom of the range
* vc is biquad_ac's vc_8k on the extracted biquad at tt (signoff run), fixed for every sample
.param vcm=1.8 vcc=0.8 vc=-0.0438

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

* AT THE FIXED CONTROL
op
let idd = -i(vdd)
let cma = (v(bpp)+v(bpn))/2
let cmb = (v(lpp)+v(lpn))/2
let reference = v(vcm)
echo "idd $&idd cma $&cma cmb $&cmb vcm $&reference" > mismatch_supply.txt
ac dec 200 2k 32k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata mismatch_ac.txt h

* OFFSET AT THE BOTTOM OF THE RANGE
alterparam vc = -1.45
reset
op
let offset_a = v(bpp)-v(bpn)
let offset_b = v(lpp)-v(lpn)
echo "offset_a $&offset_a offset_b $&offset_b" > mismatch_offset.txt
.endc
.end
