{#- ------------------------------------------------------------------------ -#}
{#- cds_pixel_body.spice.j2    devices of the in-pixel part                  -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" %}
{%- set pfet = "sky130_fd_pr__pfet_01v8" %}
* memories and cascodes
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

* read switches onto the column lines
xread1 casc1 col1 r1 r1_b vdd vss {{ cells.switch }}
xread2 casc2 out r2 r2_b vdd vss {{ cells.switch }}

* pixel node capacitor, inverted over the node's range
xnode vdd in vdd vdd {{ pfet }} w={{ "%g" % w_node }} l={{ "%g" % l_node }}
