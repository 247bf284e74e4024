* biquad_model: the Verilog-A model against the extracted biquad at the low end, the 8 kHz control and the high end
* Run by tenon_sizer.measure.model_error, which compiles the model into the run folder and
* writes the model's corner and the table's 8 kHz control in place of @CORNER@ and @MIDDLE@.
.param vcm=1.8 vcc=0.8 vc=0

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5

* EXTRACTED BIQUAD AND MODEL
Xdut vdd 0 inp inn bpp bpn lpp lpn vcp vcn vcm biquad
Vmdd mdd 0 {vdd}
Nmodel mdd 0 inp inn mbpp mbpn mlpp mlpn vcp vcn vcm biquad_va
.model biquad_va biquad corner=@CORNER@

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set controls = ( -1.45 @MIDDLE@ 1.3 )
set names = ( low middle high )
echo "" > supply.txt
let index = 1
foreach name $names
  set control = $controls[$&index]
  alterparam vc = $control
  reset
  op
  let extracted = -i(vdd)
  let model = -i(vmdd)
  echo "$name $control $&extracted $&model" >> supply.txt
  ac dec 400 100 300k
  let h = (v(bpp)-v(bpn))/(v(inp)-v(inn))
  wrdata extracted_{$name}.txt h
  let h = (v(mbpp)-v(mbpn))/(v(inp)-v(inn))
  wrdata model_{$name}.txt h
  let index = index + 1
end
.endc
.end
