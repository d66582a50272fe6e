{#- ------------------------------------------------------------------------ -#}
{#- dut_pair.inc.j2    revision 2 pair and its column load                   -#}
{#- ------------------------------------------------------------------------ -#}
* dut.inc: revision 2's cds_cell, the pixel on its column block, written by
* python3 -m primlib.testbench from the extracted pixel {{ pixel }}

.include $ROOT/{{ build }}/spice/cds_bias.spice
xdut in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b rd rd_b vcasc vbn vpb vdd 0 cds_cell

* {{ idle }} idle pixels on the column lines
{%- for line, farads in loads.items() %}
cidle_{{ line }} {{ line }} 0 {{ "%.6g" % farads }}
{%- endfor %}
