* biquad_ac: tuning range, the control trimmed to 8 kHz, Q and supply current there, ringing after a kick, common mode at full swing
.param vcm=1.8 vcc=0.8 vc=0 kick=0 swing=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}

* DIFFERENTIAL DRIVE
* A 0.2 V, 10 us pulse rings the filter at about 35 mV; the sine is the 1 Vpp differential full
* swing, a quarter of swing on each side
Vip inp ip dc 0 ac 0.5 pulse(0 {kick/2} 20u 0.1u 0.1u 10u 1)
Vsp ip vcm dc 0 sin(0 {swing/4} 8k)
Vin inn in dc 0 ac -0.5 pulse(0 {-kick/2} 20u 0.1u 0.1u 10u 1)
Vsn in vcm dc 0 sin(0 {-swing/4} 8k)

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad

.control
set wr_singlescale
set wr_vecnames
set controls = ( -1.45 -1.2 -0.95 -0.7 -0.45 -0.2 0.05 0.3 0.55 0.8 1.05 1.3 )
echo "" > controls.txt
echo "" > supply.txt

* TUNING SWEEP
let index = 1
foreach control $controls
  alterparam vc = $control
  reset
  op
  let idd = -i(vdd)
  echo "sweep_$&index $control $&idd" >> supply.txt
  echo "$&index $control" >> controls.txt
  ac dec 40 2 1meg
  let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
  wrdata sweep_{$&index}.txt h
  let index = index + 1
end

* TRIM TO 8 KHZ
* The bandpass phase at 8 kHz falls through zero as f0 rises past it, so its sign steers a bisection
* Shell variables carry the search, because every analysis starts a plot that hides earlier vectors
set lower = -1.45
set upper = 1.3
echo "" > trim.txt
set step = 1
while $step <= 12
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alterparam vc = $middle
  reset
  ac lin 1 8k 8k
  let phase = 180/pi*cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))
  set phase = "$&phase"
  echo "step $step $middle $phase" >> trim.txt
  if $phase < 0
    set lower = $middle
  else
    set upper = $middle
  end
  let next = $step + 1
  set step = "$&next"
end
let final = ($lower + $upper)/2
set final = "$&final"
echo "range -1.45 1.3" >> trim.txt
echo "final $final" >> trim.txt

* AT THE TRIMMED CONTROL
alterparam vc = $final
reset
op
let idd = -i(vdd)
echo "centre $final $&idd" >> supply.txt
ac dec 200 1k 64k
let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
wrdata centre.txt h
let magnitude = mag(h)
let peak = vecmax(magnitude)
let edge = peak/sqrt(2)
meas ac f_lower when magnitude=edge rise=1
meas ac f_upper when magnitude=edge fall=1
let q_8k_meas = sqrt(f_lower*f_upper)/(f_upper-f_lower)
print q_8k_meas

* KICK
alterparam kick = 0.2
reset
tran 0.5u 700u 0 0.5u
let vd = v(bpp)-v(bpn)
wrdata kick.txt vd
echo "pulse_end 30.2e-6" > kick_window.txt

* FULL SWING
alterparam kick = 0
alterparam swing = 1
reset
tran 1u 1m 0 1u
let cma = (v(bpp)+v(bpn))/2
let cmb = (v(lpp)+v(lpn))/2
wrdata swing.txt cma cmb
let reference = v(vcm)[0]
echo "from 6.25e-4 vcm $&reference" > swing_window.txt
.endc
.end
