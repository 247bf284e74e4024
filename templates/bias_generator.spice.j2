* {{ header }}
{%- macro mos(name, d, g, s, b, group, l=None, m=1) -%}
{%- set model = "sky130_fd_pr__" ~ group.type ~ "_g5v0d10v5" -%}
{%- set count = m * (group.fingers if group.fingers is defined else 1) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ group.w }} l={{ l if l is not none else group.l }}{% if count > 1 %} m={{ count }}{% endif %}
{%- endmacro %}
{%- macro series(prefix, d, g, s, group, b="vss") -%}
{%- set nodes = [d] + stack_nodes(prefix|lower, group.series) + [s] -%}
{%- for i in range(group.series) %}
{{ mos(prefix ~ letters[i], nodes[i], g, nodes[i + 1], b, group, m=group.units) }}
{%- endfor %}
{%- endmacro %}
.subckt bias_generator vdd vss vbn vbp
* BETA MULTIPLIER
{{- series("MA", "ref", "ref", "vss", t.reference) }}
{{- series("MB", "vbp", "ref", "rs", t.multiplied) }}
{%- set lengths = t.replica.lengths %}
{%- set nodes = ["rs"] + stack_nodes("r", lengths|length) + ["vss"] %}
{%- for i in range(lengths|length) %}
{{ mos("MR" ~ letters[i], nodes[i], "vdd", nodes[i + 1], "vss", t.replica, l=lengths[i]) }}
{%- endfor %}
{{- series("MP1", "vbp", "vbp", "vdd", t.mirror, "vdd") }}
{{- series("MP2", "ref", "vbp", "vdd", t.mirror, "vdd") }}
* NMOS MASTER
{{- series("MP3", "vbn", "vbp", "vdd", t.master_p, "vdd") }}
{{- series("MN3", "vbn", "vbn", "vss", t.master_n) }}
* START-UP
{{ mos("MS1", "vdd", "vbp", "ref", "vss", t.startup_inject) }}
.ends bias_generator
