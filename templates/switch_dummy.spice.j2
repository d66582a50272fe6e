{#- ------------------------------------------------------------------------ -#}
{#- switch_dummy.spice.j2    switch with half-size charge-cancel dummy      -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" %}
{%- set pfet = "sky130_fd_pr__pfet_01v8" %}
{%- set wp = 2 * w if type == "cmos" else w -%}
* {{ name }}: switch_dummy type={{ type }} w={{ w }} l={{ l }}
.subckt {{ name }} a b on on_b{{ " vdd" if type in ("p", "cmos") else "" }}{{ " vss" if type in ("n", "cmos") else "" }}
{%- if type in ("n", "cmos") %}

* nfet switch and its dummy on side b
xswitch_n a on b vss {{ nfet }} w={{ "%g" % w }} l={{ "%g" % l }}
xdummy_n b on_b b vss {{ nfet }} w={{ "%g" % (w / 2) }} l={{ "%g" % l }}
{%- endif %}
{%- if type in ("p", "cmos") %}

* pfet switch and its dummy on side b
xswitch_p a on_b b vdd {{ pfet }} w={{ "%g" % wp }} l={{ "%g" % l }}
xdummy_p b on b vdd {{ pfet }} w={{ "%g" % (wp / 2) }} l={{ "%g" % l }}
{%- endif %}
.ends {{ name }}
