* {{ header }}
{%- macro mos(name, d, g, s, b, group, l=None) -%}
{%- set model = "sky130_fd_pr__" ~ group.type ~ "_g5v0d10v5" -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ group.w }} l={{ l if l is not none else group.l }}{% if group.fingers is defined and group.fingers > 1 %} m={{ group.fingers }}{% endif %}
{%- endmacro %}
{%- macro series(prefix, d, g, s, group) -%}
{%- set nodes = [d] + stack_nodes(prefix|lower, group.series) + [s] -%}
{%- for i in range(group.series) %}
{{ mos(prefix ~ letters[i], nodes[i], g, nodes[i + 1], "vss", group) }}
{%- endfor %}
{%- endmacro %}
.subckt cmfb vdd vss outp outn vcm vbn cmfb
* SENSE PAIRS
{{- series("MC1", "x", "outp", "s1", t.sense) }}
{{- series("MC2", "y", "vcm", "s1", t.sense) }}
{{- series("MC3", "x", "outn", "s2", t.sense) }}
{{- series("MC4", "y", "vcm", "s2", t.sense) }}
{{ mos("MT1", "s1", "vbn", "vss", "vss", t.tail) }}
{{ mos("MT2", "s2", "vbn", "vss", "vss", t.tail) }}
* OUTPUT STAGE
{{ mos("MP1", "x", "x", "vdd", "vdd", t.load) }}
{{ mos("MP2", "cmfb", "x", "vdd", "vdd", t.load) }}
{{ mos("MP3", "y", "y", "vdd", "vdd", t.load) }}
{{ mos("MP4", "z", "y", "vdd", "vdd", t.load) }}
{{ mos("MN1", "z", "z", "vss", "vss", t.mirror) }}
{{ mos("MN2", "cmfb", "z", "vss", "vss", t.mirror) }}
.ends cmfb
