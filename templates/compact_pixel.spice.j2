{#- ------------------------------------------------------------------------ -#}
{#- compact_pixel.spice.j2    dense in-pixel part of the CDS cell           -#}
{#- ------------------------------------------------------------------------ -#}
* {{ name }}: compact_pixel from {{ cells.values() | join(", ") }}
.subckt {{ name }} in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd vss
{% include "blocks/cds_pixel_body.spice.j2" -%}
.ends {{ name }}
