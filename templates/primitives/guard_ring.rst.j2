{#- ------------------------------------------------------------------------ -#}
{#- guard_ring.rst.j2    datasheet text of the guard ring                    -#}
{#- ------------------------------------------------------------------------ -#}

{% macro design() -%}
The guard ring is a closed strip of tap diffusion, p+ in the substrate
(``ring = ptap``) or n+ in an n-well (``ring = ntap``), with a contact line
down the middle of its width, local interconnect and a metal 1 strip over
it. Its inner box is the space left for a device group. A block draws the
bare ring around each of its groups. Signed off on its own, the ring
encloses one minimum sample device (an nfet in the p+ ring, a pfet in the
n-well ring) whose bulk only the ring taps, so LVS shows that the ring works
as a tap.

Taps are only in the rings, so the middle of the inner box must stay within
15 um of the ring (LU.2 and LU.3). The shorter inner side is held to 28 um.
{%- endmacro %}

{% macro pins() -%}
The pins are listed below.

==================  ====================================================
Pin                 Function
==================  ====================================================
``probe_drain``     drain of the sample device
``probe_gate``      gate of the sample device
``probe_source``    source of the sample device
``vss`` or ``vdd``  the ring, on metal 1: vss for ptap, vdd for ntap
==================  ====================================================
{%- endmacro %}

{% macro bench() -%}
The guard ring has no characterisation bench. Its figure is the LVS of each
variant in the table above: the sample device's bulk is tied to the ring's
net only through the tap, so a ring that did not tap would leave the bulk on
a net of its own and fail LVS.
{%- endmacro %}

{% macro hand(hand, switch) -%}
{%- endmacro %}
