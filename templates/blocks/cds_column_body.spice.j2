{#- ------------------------------------------------------------------------ -#}
{#- cds_column_body.spice.j2    devices of the column's mirror block         -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" %}
{%- set pfet = "sky130_fd_pr__pfet_01v8" %}
* difference mirror, its input and output switches and gate hold
xmirror mirror_a mirror_b mirror_gate vdd vdd {{ cells.mirror }}
xconnect mirror_a col1 rd rd_b vdd vss {{ cells.switch }}
xdeliver mirror_b out rd rd_b vdd vss {{ cells.switch }}
xhold vpb mirror_gate rd_b rd vdd vss {{ cells.switch }}

* level-shift follower and its sink, both off outside a read
xenable follower_drain rd_b vdd vdd {{ pfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}
xfollower follower_drain col1 mirror_gate vss {{ nfet }} w={{ "%g" % w_follower }} l={{ "%g" % l_follower }}
xsink mirror_gate vbn sink_drain vss {{ nfet }} w={{ "%g" % w_sink }} l={{ "%g" % l_sink }}
xsink_on sink_drain rd vss vss {{ nfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}

* mirror loop compensation on the column line
xcomp col1 vss {{ cells.compensation }}
