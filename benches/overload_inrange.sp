* overload_inrange: recovery after bursts at f0 of 0.6, 0.7 and 1.0 Vpp, inputs under the THD row's
* 1 Vpp, at vc = 1.2 and 1.3 V in the upper part of the control range; run at the crossings
.param vcm=1.8 vcc=0.8 vc=1.3 amp=0 fb=8k tb=0.5m stop=3m hold_bpp=1.8 hold_bpn=1.8 hold_lpp=1.8 hold_lpn=1.8

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Vburst burst 0 {tb}                  ; burst length, read back by the control block
Vstop stop 0 {stop}                  ; run length, read back by the control block

* DIFFERENTIAL DRIVE
* amp is the differential peak-to-peak of the burst, a quarter of it on each side. A B-source has no
* AC, so the AC drive sits in a V-source in series with it
Vip inp ip dc 0 ac 0.5
Bip ip vcm v={amp/4}*sin(2*pi*{fb}*time)*(time < {tb} ? 1 : 0)
Vin inn in dc 0 ac -0.5
Bin in vcm v={-amp/4}*sin(2*pi*{fb}*time)*(time < {tb} ? 1 : 0)

* HELD NODES
* The transient's initial point holds the four nodes at these values and then lets them go. ngspice
* cannot switch an .ic off, and an .if around it voids the kit's parameters, so the bursts hold the
* nodes at their own operating point, which the control block reads first at each control
.ic v(bpp)={hold_bpp} v(bpn)={hold_bpn} v(lpp)={hold_lpp} v(lpn)={hold_lpn}

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad

.control
set wr_singlescale
set wr_vecnames

* CONTROL 1.2 V: OPERATING POINT, CENTRE FREQUENCY AND RUN LENGTHS
alterparam vc = 1.2
alterparam amp = 0
alterparam hold_bpp = 1.8
alterparam hold_bpn = 1.8
alterparam hold_lpp = 1.8
alterparam hold_lpn = 1.8
reset
op
let supply = v(vdd)
let burst = v(burst)
let stop = v(stop)
let bpp = v(bpp)
let bpn = v(bpn)
let lpp = v(lpp)
let lpn = v(lpn)
set supply = "$&supply"
set burst = "$&burst"
set stop = "$&stop"
set bpp = "$&bpp"
set bpn = "$&bpn"
set lpp = "$&lpp"
set lpn = "$&lpn"
ac dec 100 1k 200k
let ph = cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))
meas ac f0 when ph=0 fall=1
set f0 = "$&f0"
echo "f0 $f0 burst_end $burst stop $stop vdd $supply" > vc1p2_window.txt
alterparam hold_bpp = $bpp
alterparam hold_bpn = $bpn
alterparam hold_lpp = $lpp
alterparam hold_lpn = $lpn
alterparam fb = $f0

* 0.6 VPP BURST AT F0, CONTROL 1.2 V
alterparam amp = 0.6
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p2_burst_0p6.txt da db

* 0.7 VPP BURST AT F0, CONTROL 1.2 V
alterparam amp = 0.7
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p2_burst_0p7.txt da db

* 1.0 VPP BURST AT F0, CONTROL 1.2 V
alterparam amp = 1.0
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p2_burst_1p0.txt da db

* CONTROL 1.3 V: OPERATING POINT, CENTRE FREQUENCY AND RUN LENGTHS
alterparam vc = 1.3
alterparam amp = 0
alterparam hold_bpp = 1.8
alterparam hold_bpn = 1.8
alterparam hold_lpp = 1.8
alterparam hold_lpn = 1.8
reset
op
let supply = v(vdd)
let burst = v(burst)
let stop = v(stop)
let bpp = v(bpp)
let bpn = v(bpn)
let lpp = v(lpp)
let lpn = v(lpn)
set supply = "$&supply"
set burst = "$&burst"
set stop = "$&stop"
set bpp = "$&bpp"
set bpn = "$&bpn"
set lpp = "$&lpp"
set lpn = "$&lpn"
ac dec 100 1k 200k
let ph = cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))
meas ac f0 when ph=0 fall=1
set f0 = "$&f0"
echo "f0 $f0 burst_end $burst stop $stop vdd $supply" > vc1p3_window.txt
alterparam hold_bpp = $bpp
alterparam hold_bpn = $bpn
alterparam hold_lpp = $lpp
alterparam hold_lpn = $lpn
alterparam fb = $f0

* 0.6 VPP BURST AT F0, CONTROL 1.3 V
alterparam amp = 0.6
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p3_burst_0p6.txt da db

* 0.7 VPP BURST AT F0, CONTROL 1.3 V
alterparam amp = 0.7
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p3_burst_0p7.txt da db

* 1.0 VPP BURST AT F0, CONTROL 1.3 V
alterparam amp = 1.0
reset
tran 1u $stop 0 1u
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata vc1p3_burst_1p0.txt da db

.endc
.end
