{#- ------------------------------------------------------------------------ -#}
{#- mirror_ncas.rst.j2    datasheet text, cascoded NMOS mirror               -#}
{#- ------------------------------------------------------------------------ -#}

{% macro design() -%}
The mirror holds two nfet_01v8 memory devices and their cascodes. The
memories share one finger row, with end dummies whose terminals are all on
vss, and sit under their gate bus. The two cascodes are islands of their own
below the drain buses, flipped so that their common gate bus (``vcasc``)
lies at the bottom. A vss bus separates the gate2 bus from the drain buses,
so a drain that moves between a write and a read does not couple into
gate2. With ``gates = split`` each memory has its own gate, as a current
memory needs; with ``gates = common`` the two gates are one net, as a mirror
needs.

The memory fingers are laid as two-finger units that share a drain, in the
order 1 2 2 1 1 2 and so on. A finger count that is a multiple of four is
therefore common-centroid (AABBBBAA), while two or six fingers give AABB.
Odd counts start and end on a single finger whose drain is at the row's end.
{%- endmacro %}

{% macro pins() -%}
The pins are listed below.

=======================  ===================================================
Pin                      Function
=======================  ===================================================
``casc1``, ``casc2``     cascode drains, the input and output of a mirror
``drain1``, ``drain2``   memory drains, between memory and cascode
``gate``                 both memory gates, with ``gates = common``
``gate1``, ``gate2``     memory gates, with ``gates = split``
``vcasc``                cascode gates
``vss``                  sources, bulk, dummies and the p+ ring
=======================  ===================================================
{%- endmacro %}

{% macro bench() -%}
The bench ``mirror`` runs ``mirror_ncas_common`` (the CDS cell's sizes with
one gate: memories W = 3 um, L = 4 um, cascodes W = 4 um, L = 0.5 um,
2 fingers, 1 end dummy) as a low-voltage cascode mirror. A 20 uA source
feeds ``casc1``, which is tied to ``gate``, and ``vcasc`` is held at 1.40 V.
A source holds ``casc2`` and steps it over 0.8 V, 1.2 V and 1.6 V. The copy
error is the output current at 1.2 V against the input, and the output
resistance is the chord from 0.8 V to 1.6 V. The output current moves by
parts in 10^4 over the sweep, so the deck sets reltol = 1e-7.

The cascode bias of 1.40 V lies in the middle of the window that the hand
calculation gives over the corners. It must be at least Vgs_cas + Vdsat_mem,
so the memories stay saturated (1.327 V at ss_hot), and at most
0.8 V + Vgs_cas - Vdsat_cas, so the output cascode stays saturated at 0.8 V
(1.460 V at ff_hot). The CDS cell's own 1.45 V would leave the output cascode
10 mV at ff_hot with the output at 0.8 V.
{%- endmacro %}

{% macro hand(hand, switch) -%}
The output resistance of the cascode is
ro_cas + ro_mem + (gm_cas + gmbs_cas) ro_cas ro_mem. The square law gives no
usable output conductance, so gm, gmbs and gds are those of the output side
in the tt operating point of the schematic at 1.2 V: gm_cas =
{{ "%.1f" % (hand.MIRROR_GM * 1e6) }} uS, gmbs_cas = {{ "%.2f" % (hand.MIRROR_GMBS * 1e6) }} uS,
gds_cas = {{ "%.3f" % (hand.MIRROR_GDS_CAS * 1e6) }} uS and gds_mem =
{{ "%.3f" % (hand.MIRROR_GDS_MEM * 1e6) }} uS. That gives
{{ "%.1f" % hand.mirror_rout_mohm() }} Mohm at 1.2 V. Towards 0.8 V the
memory's drain margin shrinks and its gds grows, so the chord from 0.8 V to
1.6 V was taken as {{ hand.MIRROR_CHORD }} of that, {{ "%.1f" % hand.mirror_chord_mohm() }} Mohm.
At ss_hot the memory keeps the least margin and the estimate fell to 27.5 Mohm,
and the guarantee of at least 20 Mohm takes a further margin off that.

The input node sits at the memory's Vgs, {{ "%.3f" % hand.MIRROR_VGS }} V at tt, so an output at
1.2 V draws (1.2 V - Vgs) / Rout more than the input, a copy error of
{{ "%.4f" % hand.mirror_copy_error_pct() }} %. The input lies below 1.2 V at every corner,
so the error is positive, and with at most 0.18 V across 20 Mohm it stays
under 0.05 %, which is the guarantee.

At ss_hot the extracted chord falls under its limit (section 2.5). The hand
calculation scaled the mobility with temperature through ``ute`` alone and
left out ``ua1``, ``ub1``, ``uc1`` and ``at``, so it gave the memory 74 mV of
drain margin at 85 C where the simulation leaves 37 mV at 1.2 V. The row
stays as written and is listed in ``signoff/pending``.
{%- endmacro %}
