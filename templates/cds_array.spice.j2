{#- ------------------------------------------------------------------------ -#}
{#- cds_array.spice.j2    trimmed pixel matrix over its column blocks        -#}
{#- ------------------------------------------------------------------------ -#}
{%- set rows = 4 %}
{%- set columns = 4 %}
{%- set controls = ["w1", "w1_b", "s1", "s1_b", "w2", "w2_b", "s2", "s2_b", "park", "park_b", "r1", "r1_b", "r2", "r2_b"] %}
{%- set cell = cells.cell %}
{%- set column = cells.column %}
{%- set array = name -%}
* {{ array }}: cds_array of {{ rows }} x {{ columns }} {{ cell }} over {{ column }}

{% with name = cell, cells = roles.cell %}{% include "cds_pixel.spice.j2" %}{% endwith %}
{% with name = column, cells = roles.column %}{% include "cds_column.spice.j2" %}{% endwith %}
.subckt {{ array }}
{%- for r in range(rows) %}{% for c in range(columns) %} in_{{ r }}_{{ c }}{% endfor %}{% endfor %}
{%- for c in range(columns) %} col1_{{ c }} out_{{ c }}{% endfor %}
{%- for r in range(rows) %}{% for control in controls %} {{ control }}_{{ r }}{% endfor %}{% endfor %}
{%- for c in range(columns) %} rd_{{ c }} rd_b_{{ c }}{% endfor %} vcasc vbn vpb vdd vss

* cells, row 0 next to the column blocks
{%- for r in range(rows) %}
{%- for c in range(columns) %}
xcell_{{ r }}_{{ c }} in_{{ r }}_{{ c }} col1_{{ c }} out_{{ c }}
{%- for control in controls %} {{ control }}_{{ r }}{% endfor %} vcasc vdd vss {{ cell }}
{%- endfor %}
{%- endfor %}

* column blocks
{%- for c in range(columns) %}
xcolumn_{{ c }} col1_{{ c }} out_{{ c }} rd_{{ c }} rd_b_{{ c }} vbn vpb vdd vss {{ column }}
{%- endfor %}
.ends {{ array }}
