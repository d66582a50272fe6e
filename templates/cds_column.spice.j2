{#- ------------------------------------------------------------------------ -#}
{#- cds_column.spice.j2    difference mirror block of a column               -#}
{#- ------------------------------------------------------------------------ -#}
* {{ name }}: cds_column from {{ cells.values() | join(", ") }}
.subckt {{ name }} col1 out rd rd_b vbn vpb vdd vss
{% include "blocks/cds_column_body.spice.j2" -%}
.ends {{ name }}
