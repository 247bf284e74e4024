* {{ header }}
{%- macro mim(name, top, bottom, units) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ b.capacitor_unit_side }} l={{ b.capacitor_unit_side }}{% if units > 1 %} m={{ units }}{% endif %}
{%- endmacro %}
.subckt biquad vdd vss inp inn bpp bpn lpp lpn vcp vcn vcm
XBIAS vdd vss vbn vbp bias_generator
* NODE A
XGM1 vdd vss inp inn bpp bpn vcp vcn vbn vbp cmfba transconductor_q
XGMQ vdd vss bpp bpn bpn bpp vcp vcn vbn vbp cmfba transconductor_q
XGM3 vdd vss lpp lpn bpn bpp vcp vcn vbn vbp cmfba transconductor
XCMA vdd vss bpp bpn vcm vbn cmfba cmfb
{{ mim("C1P", "bpp", "bpn", b.c1_half_units) }}
{{ mim("C1N", "bpn", "bpp", b.c1_half_units) }}
{{ mim("CM1P", "bpp", "cmfba", b.cmfb_miller_units) }}
{{ mim("CM1N", "bpn", "cmfba", b.cmfb_miller_units) }}
{{ mim("CH1", "cmfba", "vss", b.cmfb_hold_units) }}
* NODE B
XGM2 vdd vss bpp bpn lpp lpn vcp vcn vbn vbp cmfbb transconductor
XCMB vdd vss lpp lpn vcm vbn cmfbb cmfb
{{ mim("C2P", "lpp", "lpn", b.c2_half_units) }}
{{ mim("C2N", "lpn", "lpp", b.c2_half_units) }}
{{ mim("CM2P", "lpp", "cmfbb", b.cmfb_miller_units) }}
{{ mim("CM2N", "lpn", "cmfbb", b.cmfb_miller_units) }}
{{ mim("CH2", "cmfbb", "vss", b.cmfb_hold_units) }}
.ends biquad
