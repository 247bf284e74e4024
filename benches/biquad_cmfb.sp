* biquad_cmfb: loop gain of each CMFB loop broken at its amplifier's output, and the output common mode after a vcm step
* Run by tenon_sizer.measure.cmfb_loop, which writes biquad_open: a copy of the sign-off netlist
* of the biquad whose net cmfba (cmfbb) is split into ca (cb), the CMFB output devices, and
* ga (gb), the Miller and hold capacitors, the sinks' gates and the wiring.
* The vcm step runs on the biquad cell itself.
.param vcm=1.8 vcc=0.8 vc=0 step=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Vip inp vcm 0
Vin inn vcm 0

* COPY WITH THE LOOPS OPEN
Xopen vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm ca ga cb gb biquad_open

* BREAKS
* Series voltage and shunt current injection between the two sides of each split net, so every
* loop through the CMFB amplifier passes the break
Vja ca ga dc 0 ac 0
Ija 0 ga dc 0 ac 0
Vjb cb gb dc 0 ac 0
Ijb 0 gb dc 0 ac 0

* BIQUAD WITH THE VCM STEP
Vstep vcms vcm dc 0 pwl(0 0 20u 0 20.1u {step})
Xdut vdd 0 inp inn sbpp sbpn slpp slpn vcp vcn vcms biquad

.control
set wr_singlescale
set wr_vecnames
set controls = ( -1.45 0 1.3 )
set names = ( low mid high )
let index = 1
foreach name $names
  set control = $controls[$&index]
  alterparam vc = $control
  alterparam step = 0
  reset

  * LOOP GAIN
  alter vja ac = 1
  alter ija ac = 0
  ac dec 20 0.01 100meg
  wrdata loop_a_{$name}_v.txt v(ca) v(ga)
  alter vja ac = 0
  alter ija ac = 1
  ac dec 20 0.01 100meg
  wrdata loop_a_{$name}_i.txt i(vja)
  alter ija ac = 0
  alter vjb ac = 1
  ac dec 20 0.01 100meg
  wrdata loop_b_{$name}_v.txt v(cb) v(gb)
  alter vjb ac = 0
  alter ijb ac = 1
  ac dec 20 0.01 100meg
  wrdata loop_b_{$name}_i.txt i(vjb)
  alter ijb ac = 0

  * VCM STEP
  alterparam step = 0.05
  reset
  tran 0.05u 120u 0 0.05u
  let cm = (v(sbpp)+v(sbpn))/2
  wrdata step_a_{$name}.txt cm
  let cm = (v(slpp)+v(slpn))/2
  wrdata step_b_{$name}.txt cm
  let index = index + 1
end
echo "start 20e-6 size 0.05 band 0.001" > step_window.txt
.endc
.end
