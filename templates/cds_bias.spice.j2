{#- ------------------------------------------------------------------------ -#}
{#- cds_bias.spice.j2    column bias replicas for vbn and vpb                -#}
{#- ------------------------------------------------------------------------ -#}
{%- set nfet = "sky130_fd_pr__nfet_01v8" %}
{%- set pfet = "sky130_fd_pr__pfet_01v8" %}
{%- set mirror = roles.mirror -%}
* {{ name }}: replicas of the follower sink and of the difference mirror
.subckt {{ name }} vbn vpb vdd vss

* sink replica with its enable device held on; fed at vbn
xsink vbn vbn sink_drain vss {{ nfet }} w={{ "%g" % w_sink }} l={{ "%g" % l_sink }}
xsink_on sink_drain vdd vss vss {{ nfet }} w={{ "%g" % w_enable }} l={{ "%g" % l_enable }}

* the fingers of both mirror halves as one diode; fed at vpb with twice the pedestal
{%- for i in range(2 * mirror.fingers) %}
xmirror{{ i }} vpb vpb vdd vdd {{ pfet }} w={{ "%g" % (mirror.w / mirror.fingers) }} l={{ "%g" % mirror.l }}
{%- endfor %}
.ends {{ name }}
