* biquad_distortion: distortion of the bandpass output against input amplitude at 8 kHz, control trimmed to 8 kHz
.param vcm=1.8 vcc=0.8 vc=0 swing=1

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}

* DIFFERENTIAL DRIVE
* swing is the differential peak-to-peak, a quarter of it on each side, and is set from the command line
Vip inp vcm dc 0 ac 0.5 sin(0 {swing/4} 8k)
Vin inn vcm dc 0 ac -0.5 sin(0 {-swing/4} 8k)

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad

.control
set wr_singlescale
set wr_vecnames

* TRIM TO 8 KHZ
* The same bisection as biquad_ac and biquad_swing: the bandpass phase at 8 kHz falls through zero as f0 rises past it
set lower = -1.45
set upper = 1.3
set step = 1
while $step <= 12
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alterparam vc = $middle
  reset
  ac lin 1 8k 8k
  let phase = 180/pi*cph((v(bpp)-v(bpn))/(v(inp)-v(inn)))
  set phase = "$&phase"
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
echo "final $final" > distortion_control.txt

* SINE AT 8 KHZ
* About ten time constants 2Q/w0 to settle, then four periods for the spectrum
alterparam vc = $final
reset
tran 0.5u 1.5m 0 0.5u
let vd = v(bpp)-v(bpn)
wrdata swing_out.txt vd
let vi = v(inp)-v(inn)
wrdata swing_in.txt vi
.endc
.end
