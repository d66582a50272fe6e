{#- ------------------------------------------------------------------------ -#}
{#- cds_bias.spice.j2    column bias replicas behind vbn and vpb            -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" -%}
* {{ name }}: replicas of the follower sink and of the difference mirror
.subckt {{ name }} vbn vpb vdd vss

* sink replica with its enable device held on; fed at vbn
xsink vbn vbn sink_drain vss {{ nfet }} w={{ "%g" % w_sink }} l={{ "%g" % l_sink }}
xsink_on sink_drain vdd vss vss {{ nfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}

* both mirror halves as one diode; fed at vpb with twice the pedestal
xmirror vpb vpb vpb vdd vdd {{ cells.mirror }}
.ends {{ name }}
