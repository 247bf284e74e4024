* startup: the supply ramps up in 100 us from discharged nodes; supply current, output common modes and differential outputs against the running operating point
.param vcm=1.8 vcc=0.8 vc=0 ramp=100u stop=1.2m

* SUPPLY AND CONTROL
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Vip inp vcm 0
Vin inn vcm 0
Vstop stop 0 {stop}                  ; run length, read back by the control block

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad

.control
set wr_singlescale
set wr_vecnames

* RUNNING OPERATING POINT
op
let idd = -i(vdd)
let reference = v(vcm)
let cma = (v(bpp)+v(bpn))/2
let cmb = (v(lpp)+v(lpn))/2
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
let control = v(vcp)-v(vcn)
let stop = v(stop)
echo "idd $&idd vcm $&reference cma $&cma cmb $&cmb da $&da db $&db vc $&control stop $&stop" > startup_op.txt

* RAMP FROM DISCHARGED NODES
tran 1u $&stop 0 1u uic
let idd = -i(vdd)
let cma = (v(bpp)+v(bpn))/2
let cmb = (v(lpp)+v(lpn))/2
let da = v(bpp)-v(bpn)
let db = v(lpp)-v(lpn)
wrdata startup.txt idd cma cmb da db
.endc
.end
