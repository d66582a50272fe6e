{#- ------------------------------------------------------------------------ -#}
{#- cds_pair.spice.j2    one pixel on its column block                       -#}
{#- ------------------------------------------------------------------------ -#}
* {{ name }}: cds_pair from {{ cells.values() | join(", ") }}
.subckt {{ name }} in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b rd rd_b vcasc vbn vpb vdd vss
{% with cells = roles.pixel %}{% include "blocks/cds_pixel_body.spice.j2" %}{% endwith -%}
{% with cells = roles.column %}{% include "blocks/cds_column_body.spice.j2" %}{% endwith -%}
.ends {{ name }}
