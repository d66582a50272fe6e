{#- ------------------------------------------------------------------------ -#}
{#- storage_array.spice.j2    array of MOS-gate storage capacitors           -#}
{#- ------------------------------------------------------------------------ -#}
{%- set node = "plate" if plate == "pin" else "vss" -%}
* {{ name }}: storage_array w={{ w }} l={{ l }} rows={{ rows }} columns={{ columns }} plate={{ plate }}
.subckt {{ name }} gate{{ " plate" if plate == "pin" else "" }} vss
{%- for r in range(rows) %}

* row {{ r }}
{%- for c in range(columns) %}
xunit{{ r }}_{{ c }} {{ node }} gate {{ node }} vss sky130_fd_pr__nfet_01v8 w={{ "%g" % w }} l={{ "%g" % l }}
{%- endfor %}
{%- endfor %}
.ends {{ name }}
