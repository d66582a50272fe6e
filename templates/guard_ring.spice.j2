{#- ------------------------------------------------------------------------ -#}
{#- guard_ring.spice.j2    tap ring around its sample device                -#}
{#- ------------------------------------------------------------------------ -#}
{%- set body = "vss" if ring == "ptap" else "vdd" %}
{%- set model = "sky130_fd_pr__nfet_01v8" if ring == "ptap" else "sky130_fd_pr__pfet_01v8" -%}
* {{ name }}: guard_ring ring={{ ring }} inner_w={{ inner_w }} inner_h={{ inner_h }} width={{ width }}
.subckt {{ name }} probe_drain probe_gate probe_source {{ body }}

* sample device, bulk tapped by the ring alone
xprobe probe_drain probe_gate probe_source {{ body }} {{ model }} w=0.42 l=0.15
.ends {{ name }}
