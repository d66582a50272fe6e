{#- ------------------------------------------------------------------------ -#}
{#- storage_array.rst.j2    datasheet text of the storage array              -#}
{#- ------------------------------------------------------------------------ -#}

{% macro design() -%}
The storage array adds gate capacitance to a storage node. It is a matrix of
nfet_01v8 units whose gates join one node and whose sources, drains and
bulk form the plate. Rows are flipped in pairs, so two rows share a gate bus
and neighbouring pairs share a plate bus. The gate buses are strapped on the
left and the plate buses on the right. With ``plate = vss`` the plate buses
are tied to the p+ ring; with ``plate = pin`` the plate is a port of its own,
for a plate driven apart from the substrate.

Taps are only in the ring, so the middle of the array must stay within 15 um
of it (LU.2 and LU.3). The shorter side inside the ring is held to 28 um, and
the error for a larger array names the largest count that fits.
{%- endmacro %}

{% macro pins() -%}
The pins are listed below.

=========  ==========================================================
Pin        Function
=========  ==========================================================
``gate``   storage node, every unit's gate
``plate``  sources and drains of every unit, with ``plate = pin`` only
``vss``    p+ ring and bulk; the plate with ``plate = vss``
=========  ==========================================================
{%- endmacro %}

{% macro bench() -%}
The bench ``storage`` holds the gate of ``storage_array_memory`` (the CDS
cell's memory-gate storage, 4 x 4 units of W = 2 um, L = 2 um, plate on vss)
at a DC level and reads the gate current of a 1 V AC source at 1 MHz. The
capacitance is the imaginary part of the admittance over the angular
frequency, so it holds the units, their overlaps and the extracted wiring on
the gate.
{%- endmacro %}

{% macro hand(hand, switch) -%}
In strong inversion each unit gives its oxide capacitance over the channel,
Cox W (L - 2 dlc), and the overlap of both sides, 2 cgso W. The kit's
nfet_01v8 has toxe = {{ "%.3f" % (hand.TOXE_N * 1e9) }} nm, so Cox =
{{ "%.3f" % (hand.cox(hand.TOXE_N) * 1e3) }} fF/um2, dlc =
{{ "%.2f" % (hand.DLC_N * 1e9) }} nm and cgso = {{ "%.3f" % (hand.CGSO_N * 1e10) }}e-10 F/m. One
2 um x 2 um unit gives {{ "%.2f" % hand.storage_unit_ff(2, 2) }} fF and the 16 units
{{ "%.1f" % hand.storage_cap_ff(2, 2, 4, 4) }} fF. The inversion layer's depth and the
poly gate's depletion lower the effective oxide capacitance by 5 % to 15 %,
and the extracted wiring adds about 16 fF, so the guarantee in inversion
(1.0 V and 1.4 V) is at least 430 fF and at most 590 fF.

Below threshold the oxide is in series with the depletion layer. With
ndep = 1.7e17 cm-3 the widest depletion gives
{{ "%.0f" % hand.depletion_floor_ff(2, 2, 4, 4) }} fF for the array, overlaps
included, which is the floor at 0.6 V, where the corners place the units
between weak and strong inversion. The guarantee there is at least 85 fF.
{%- endmacro %}
