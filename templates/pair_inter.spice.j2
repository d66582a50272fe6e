{#- ------------------------------------------------------------------------ -#}
{#- pair_inter.spice.j2    interdigitated differential pair with end dummies -#}
{#- ------------------------------------------------------------------------ -#}
{%- set model = "sky130_fd_pr__nfet_01v8" if type == "n" else "sky130_fd_pr__pfet_01v8" %}
{%- set body = "vss" if type == "n" else "vdd" %}
{%- set finger = w / fingers %}
{%- set row_count = rows if rows is defined else 1 %}
{%- set share = fingers // row_count -%}
* {{ name }}: pair_inter type={{ type }} w={{ w }} l={{ l }} fingers={{ fingers }} pattern={{ pattern }} dummies={{ dummies }} gates={{ gates }}{{ " rows=%s" % rows if rows is defined else "" }}
.subckt {{ name }} drain_a drain_b {{ "gate_a gate_b" if gates == "split" else "gate" }} source {{ body }}
{%- for k in ("a", "b") %}
{%- set gate = "gate_" ~ k if gates == "split" else "gate" %}

* side {{ k }}
{%- for i in range(fingers) %}
xpair_{{ k }}{{ i }} drain_{{ k }} {{ gate }} source {{ body }} {{ model }} w={{ "%g" % finger }} l={{ "%g" % l }}
{%- endfor %}
{%- endfor %}
{%- if dummies %}
{%- if share % 2 %}
{%- set ends = ("drain_a", "drain_b") %}
{%- elif pattern == "ABBA" and share % 4 %}
{%- set ends = ("drain_a", "drain_a") %}
{%- else %}
{%- set ends = ("source", "source") %}
{%- endif %}
{%- set swapped = {"drain_a": "drain_b", "drain_b": "drain_a", "source": "source"} %}

* end dummies, gates on the body; the inner ones share the row's end diffusions
{%- for r in range(row_count) %}
{%- for k in (0, 1) %}
{%- for j in range(dummies) %}
{%- set end = ends[k] if r % 2 == 0 else swapped[ends[k]] %}
{%- set inner = end if j == dummies - 1 else "source" %}
{%- set label = "%d_%d" % (k, j) if row_count == 1 else "%d_%d_%d" % (r, k, j) %}
xdummy{{ label }} {{ inner }} {{ body }} source {{ body }} {{ model }} w={{ "%g" % finger }} l={{ "%g" % l }}
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- endif %}
.ends {{ name }}
