* {{ header }}
{%- macro mos(name, d, g, s, b, group, w=None, l=None, m=1) -%}
{%- set model = "sky130_fd_pr__" ~ group.type ~ "_g5v0d10v5" -%}
{%- set count = m * (group.fingers if group.fingers is defined else 1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ w if w is not none else group.w }} l={{ l if l is not none else group.l }}{% if count > 1 %} m={{ count }}{% endif %}
{%- endmacro %}
{%- macro series(prefix, d, g, s, b, group) -%}
{%- set nodes = [d] + stack_nodes(prefix|lower, group.series) + [s] -%}
{%- for i in range(group.series) %}
{{ mos(prefix ~ letters[i], nodes[i], g, nodes[i + 1], b, group) }}
{%- endfor %}
{%- endmacro %}
{%- macro pass_units(name, drain, output) -%}
{{ mos(name, drain, "vcn", output, "vdd", t.tuning_pass) }}
{%- for unit in range(1, split[1]) %}
{{ mos(name ~ "BCDEFGH"[unit - 1], drain, "vcn", output if unit < split[0] else "dump", "vdd", t.tuning_pass) }}
{%- endfor %}
{%- endmacro %}
.subckt {{ name }} vdd vss inp inn outp outn vcp vcn vbn vbp cmfb
* INPUT PAIR
{{ mos("M1A", "d1", "inp", "x1", "vss", t.input_pair) }}
{{ mos("M1B", "x1", "inp", "srcp", "vss", t.input_pair) }}
{{ mos("M2A", "d2", "inn", "x2", "vss", t.input_pair) }}
{{ mos("M2B", "x2", "inn", "srcn", "vss", t.input_pair) }}
* DEGENERATION
{%- set lengths = t.degeneration.lengths %}
{%- set left = ["srcp"] + stack_nodes("p", lengths|length) + ["mid"] %}
{%- set right = ["mid"] + stack_nodes("n", lengths|length) + ["srcn"] %}
{%- for i in range(lengths|length) %}
{{ mos("M3" ~ letters[i], left[i], "vdd", left[i + 1], "vss", t.degeneration, l=lengths[i]) }}
{%- endfor %}
{%- for i in range(lengths|length) %}
{{ mos("M4" ~ letters[lengths|length - 1 - i], right[i], "vdd", right[i + 1], "vss", t.degeneration, l=lengths[lengths|length - 1 - i]) }}
{%- endfor %}
* TAILS
{{ mos("M15", "srcp", "vbn", "vss", "vss", t.tail) }}
{{ mos("M16", "srcn", "vbn", "vss", "vss", t.tail) }}
* BYPASS
{{ mos("M9", "d1", "vbp", "vdd", "vdd", t.bypass) }}
{{ mos("M10", "d2", "vbp", "vdd", "vdd", t.bypass) }}
* DIVIDER
{{ pass_units("M5", "d1", "f1") }}
{{ mos("M6", "d1", "vcp", "dump", "vdd", t.tuning_dump, m=split[1]) }}
{{ pass_units("M7", "d2", "f2") }}
{{ mos("M8", "d2", "vcp", "dump", "vdd", t.tuning_dump, m=split[1]) }}
* FOLDED CASCODE
{{ mos("M17", "f1", "vbp", "vdd", "vdd", t.fold) }}
{{ mos("M18", "f2", "vbp", "vdd", "vdd", t.fold) }}
{{ mos("M11", "outn", "g11", "f1", "vdd", t.cascode_p) }}
{{ mos("M12", "outp", "g12", "f2", "vdd", t.cascode_p) }}
{{ mos("M13", "outn", "g13", "n1", "vss", t.cascode_n) }}
{{ mos("M14", "outp", "g14", "n2", "vss", t.cascode_n) }}
{{ mos("M19", "n1", "cmfb", "vss", "vss", t.sink) }}
{{ mos("M20", "n2", "cmfb", "vss", "vss", t.sink) }}
* BOOST AMPLIFIERS
* The pfet cascodes' booster is one fully differential folded-cascode amplifier: its nfet pair senses
* the fold nodes, so the two fold nodes are held against each other. The common source bt is the
* common-mode sense: it drives the booster's pfet sources and cascodes, which sets the fold nodes'
* common mode at vdd less a source's VSG plus a pair device's VGS.
{{ mos("M21", "b1", "f1", "bt", "vss", t.boost_pair) }}
{{ mos("M22", "b2", "f2", "bt", "vss", t.boost_pair) }}
{{ mos("M29", "bt", "vbn", "vss", "vss", t.boost_tail) }}
{{ mos("M36", "bt", "vbn", "vss", "vss", t.boost_tail) }}
{{- series("M30", "b1", "bt", "vdd", "vdd", t.boost_source) }}
{{- series("M31", "b2", "bt", "vdd", "vdd", t.boost_source) }}
{{ mos("M32", "g11", "bt", "b1", "vdd", t.boost_cascode) }}
{{ mos("M33", "g12", "bt", "b2", "vdd", t.boost_cascode) }}
{{ mos("M23", "g11", "vbn", "vss", "vss", t.boost_load_n) }}
{{ mos("M24", "g12", "vbn", "vss", "vss", t.boost_load_n) }}
{{ mos("M34", "vss", "g11", "vss", "vss", t.boost_cap) }}
{{ mos("M35", "vss", "g12", "vss", "vss", t.boost_cap) }}
* Antiparallel diodes hold g11 and g12 within a threshold of each other, so that after a starved
* fold node the booster does not return from a rail
{{ mos("M37", "g11", "g11", "g12", "vss", t.boost_clamp) }}
{{ mos("M38", "g12", "g12", "g11", "vss", t.boost_clamp) }}
{{ mos("M25", "g13", "n1", "vss", "vss", t.boost_n) }}
{{ mos("M26", "g14", "n2", "vss", "vss", t.boost_n) }}
{{ mos("M27", "g13", "vbp", "vdd", "vdd", t.boost_load_p) }}
{{ mos("M28", "g14", "vbp", "vdd", "vdd", t.boost_load_p) }}
.ends {{ name }}
