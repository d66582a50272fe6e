{#- ------------------------------------------------------------------------ -#}
{#- cds_cell.spice.j2    dual current-memory CDS cell                        -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" %}
{%- set pfet = "sky130_fd_pr__pfet_01v8" -%}
* {{ name }}: cds_cell from {{ cells.values() | join(", ") }}
.subckt {{ name }} in out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vbn vpb vdd vss

* memories and cascodes, one matched row
xcore casc1 casc2 drain1 drain2 gate1 gate2 vcasc vss {{ cells.core }}

* storage on each memory gate
xstore1 gate1 vss {{ cells.storage }}
xstore2 gate2 vss {{ cells.storage }}

* input switches, pixel to cascode drain
xinput1 in casc1 w1 w1_b vdd vss {{ cells.switch }}
xinput2 in casc2 w2 w2_b vdd vss {{ cells.switch }}

* sample switches, dummies on the gate side
xsample1 casc1 gate1 s1 s1_b vdd vss {{ cells.switch }}
xsample2 casc2 gate2 s2 s2_b vdd vss {{ cells.switch }}

* park switch and park load
xpark in load park park_b vdd vss {{ cells.switch }}
xload load load vss vss {{ nfet }} w={{ "%g" % w_load }} l={{ "%g" % l_load }}

* read switches
xread1 casc1 mirror_in r1 r1_b vdd vss {{ cells.switch }}
xread2 casc2 out r2 r2_b vdd vss {{ cells.switch }}

* difference mirror, its input and output switches and gate hold
xmirror mirror_a mirror_b mirror_gate vdd vdd {{ cells.mirror }}
xconnect mirror_a mirror_in r1 r1_b vdd vss {{ cells.switch }}
xdeliver mirror_b out r1 r1_b vdd vss {{ cells.switch }}
xhold vpb mirror_gate r1_b r1 vdd vss {{ cells.switch }}

* level-shift follower and its sink, both off outside a read
xenable follower_drain r1_b vdd vdd {{ pfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}
xfollower follower_drain mirror_in mirror_gate vss {{ nfet }} w={{ "%g" % w_follower }} l={{ "%g" % l_follower }}
xsink mirror_gate vbn sink_drain vss {{ nfet }} w={{ "%g" % w_sink }} l={{ "%g" % l_sink }}
xsink_on sink_drain r1 vss vss {{ nfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}

* mirror loop compensation
xcomp mirror_in vss {{ cells.compensation }}
.ends {{ name }}
