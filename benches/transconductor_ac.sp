* transconductor_ac: open-loop gain, integrator phase and K at low, mid and high control
* Four copies of the cell share one bias: open outputs (gain and the differential source gain),
* common-mode drive (the source follower gain that gives eta), integrating capacitor (phase)
* and outputs held at vcm (short-circuit Gm).
* Each copy with free outputs has a differential DC servo with a 1e12 s time constant: it
* removes the output offset that open-loop gain would rail, and is open at every AC frequency.

.param vcm=1.8 vcc=0.8 vc=0
.param cint_side=19.8

* SUPPLY, BIAS AND CONTROL
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcp vcp 0 {vcc+vc/2}
Vcn vcn 0 {vcc-vc/2}
Xbias vdd 0 vbn vbp bias_generator

* DIFFERENTIAL DRIVE
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac -0.5

* COMMON-MODE DRIVE
Vic inc vcm dc 0 ac 1

* OPEN OUTPUTS
Xopen vdd 0 opinp opinn outp outn vcp vcn vbn vbp cmo transconductor
Bcmo cmo 0 V = v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))
Eop_p opinp inp opslow 0 -0.5
Eop_n opinn inn opslow 0 0.5
Eop_e operr 0 outp outn 1
Rop operr opslow 1e12
Cop opslow 0 1

* COMMON-MODE INPUT
Xcm vdd 0 cminp cminn cmop cmon vcp vcn vbn vbp cmc transconductor
Bcmc cmc 0 V = v(vbn) + 100*((v(cmop)+v(cmon))/2 - v(vcm))
Ecm_p cminp inc cmslow 0 -0.5
Ecm_n cminn inc cmslow 0 0.5
Ecm_e cmerr 0 cmop cmon 1
Rcm cmerr cmslow 1e12
Ccm cmslow 0 1

* INTEGRATING CAPACITOR
Xint vdd 0 ininp ininn intp intn vcp vcn vbn vbp cmi transconductor
Bcmi cmi 0 V = v(vbn) + 100*((v(intp)+v(intn))/2 - v(vcm))
Ein_p ininp inp inslow 0 -0.5
Ein_n ininn inn inslow 0 0.5
Ein_e inerr 0 intp intn 1
Rin inerr inslow 1e12
Cin inslow 0 1
Xcint intp intn sky130_fd_pr__cap_mim_m3_1 w={cint_side} l={cint_side}

* SHORT-CIRCUIT OUTPUTS
Xshort vdd 0 inp inn shp shn vcp vcn vbn vbp vbn transconductor
Vshp shp vcm 0
Vshn shn vcm 0

.control
set controls = ( -1.45 0 1.3 )
set names = ( low mid high )
let index = 1
foreach name $names
  set control = $controls[$&index]
  alterparam vc = $control
  reset
  ac dec 20 1m 1meg

  let gain = db((v(outp)-v(outn))/(v(opinp)-v(opinn)))
  let gain_int = db((v(intp)-v(intn))/(v(ininp)-v(ininn)))
  let phase = 180/pi*cph((v(intp)-v(intn))/(v(ininp)-v(ininn)))
  let adm = real((v(xopen.srcp)-v(xopen.srcn))/(v(opinp)-v(opinn)))
  let acm = real((v(xcm.srcp)+v(xcm.srcn))/(v(cminp)+v(cminn)))
  let k = (1-adm)/adm - (1-acm)/acm
  let gm = real(i(vshp))*1e6

  meas ac dc_gain_db_$name find gain at=1m
  meas ac unity_hz_$name when gain_int=0
  meas ac phase_deg_$name find phase when gain_int=0
  meas ac phase_8k_deg_$name find phase at=8k
  meas ac a_dm_$name find adm at=1m
  meas ac a_cm_$name find acm at=1m
  meas ac k_$name find k at=1m
  meas ac gm_us_$name find gm at=1m
  let index = index + 1
end
.endc
.end
