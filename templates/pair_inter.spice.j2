{#- ------------------------------------------------------------------------ -#}
{#- pair_inter.spice.j2    interdigitated differential pair with end dummies -#}
{#- ------------------------------------------------------------------------ -#}
{%- set model = "sky130_fd_pr__nfet_01v8" if type == "n" else "sky130_fd_pr__pfet_01v8" %}
{%- set body = "vss" if type == "n" else "vdd" %}
{%- set finger = w / fingers -%}
* {{ name }}: pair_inter type={{ type }} w={{ w }} l={{ l }} fingers={{ fingers }} pattern={{ pattern }} dummies={{ dummies }} gates={{ gates }}
.subckt {{ name }} drain_a drain_b {{ "gate_a gate_b" if gates == "split" else "gate" }} source {{ body }}
{%- for k in ("a", "b") %}
{%- set gate = "gate_" ~ k if gates == "split" else "gate" %}

* side {{ k }}
{%- for i in range(fingers) %}
xpair_{{ k }}{{ i }} drain_{{ k }} {{ gate }} source {{ body }} {{ model }} w={{ "%g" % finger }} l={{ "%g" % l }}
{%- endfor %}
{%- endfor %}
{%- if dummies %}
{%- if fingers % 2 %}
{%- set ends = ("drain_a", "drain_b") %}
{%- elif pattern == "ABBA" and fingers % 4 %}
{%- set ends = ("drain_a", "drain_a") %}
{%- else %}
{%- set ends = ("source", "source") %}
{%- endif %}

* end dummies, gates on the body; the inner ones share the row's end diffusions
{%- for k in (0, 1) %}
{%- for j in range(dummies) %}
{%- set inner = ends[k] if j == dummies - 1 else "source" %}
xdummy{{ k }}_{{ j }} {{ inner }} {{ body }} source {{ body }} {{ model }} w={{ "%g" % finger }} l={{ "%g" % l }}
{%- endfor %}
{%- endfor %}
{%- endif %}
.ends {{ name }}
