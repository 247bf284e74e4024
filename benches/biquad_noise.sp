* biquad_noise: input-referred noise over the -3 dB band at the 8 kHz control, with each device group's share
* Run by tenon_sizer.measure.noise. It writes biquad_probe, a flat copy of the sign-off netlist of the
* biquad with an idle unit AC current source across each two-terminal element of the zero-current
* triode groups, and puts the lines that print their gds and run each injection at the PROBES mark.
.param vcm=1.8 vcc=0.8 vc=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}

* DIFFERENTIAL DRIVE
* One source drives both inputs, so .noise refers the noise to the differential input
Vd d 0 dc 0 ac 1
Ep inp vcm d 0 0.5
En inn vcm d 0 -0.5

Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad_probe

.control
set sqrnoise

* TRIM TO 8 KHZ
* The same bisection as biquad_ac: the bandpass phase at 8 kHz falls through zero as f0 rises past it
set lower = -1.45
set upper = 1.3
set step = 1
while $step <= 12
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alterparam vc = $middle
  reset
  ac lin 1 8k 8k
  let phase = 180/pi*cph((v(bpp)-v(bpn))/v(d))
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
echo "final $final" > noise_control.txt
alterparam vc = $final
reset

* RESPONSE AND NOISE
* The sweep holds the -3 dB band for Q down to 2.6 with f0 2% off 8 kHz
ac lin 91 6k 10.5k
write noise_response.raw v(bpp) v(bpn) v(d)
noise v(bpp,bpn) vd lin 91 6k 10.5k 1
setplot previous
write noise_spectra.raw

* PROBES
.endc
.end
