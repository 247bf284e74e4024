* biquad_characterise: centre frequency, Q, peak gain and supply current at twelve controls over the range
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
set controls = ( -1.45 -1.2 -0.95 -0.7 -0.45 -0.2 0.05 0.3 0.55 0.8 1.05 1.3 )
echo "" > controls.txt
echo "" > supply.txt

* CONTROL SWEEP
let index = 1
foreach control $controls
  alterparam vc = $control
  reset
  op
  let idd = -i(vdd)
  echo "sweep_$&index $control $&idd" >> supply.txt
  echo "$&index $control" >> controls.txt
  ac dec 100 200 200k
  let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
  wrdata sweep_{$&index}.txt h
  let index = index + 1
end
.endc
.end
