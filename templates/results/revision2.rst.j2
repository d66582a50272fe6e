{#- ------------------------------------------------------------------------ -#}
{#- revision2.rst.j2    results section of the revision 2 blocks             -#}
{#- ------------------------------------------------------------------------ -#}
7 Revision 2 pixel and column
=============================
{%- set ran = "``" ~ pixel.run.command ~ "`` at ``" ~ pixel.run.commit ~ "``" %}
{%- set titles = {
  "memory1": "memory 1, ``casc1`` to ``gate1``",
  "memory2": "memory 2, ``casc2`` to ``gate2``",
  "pixel_node": "pixel node, ``in``",
} %}

Revision 2 splits the cell into ``cds_pixel``, which is repeated in every
pixel, and ``cds_column``, one block at the foot of each column. Both are
signed off for DRC, LVS and extraction only, in the same run as revision 1's
``cds_cell``, whose extracted netlist gives the reference capacitances. Every
figure below comes from {{ ran }} (signoff {{ pixel.run.version }}, verdict
{{ pixel.run.verdict }}{% if pixel.run.not_run %}, not run: {{ pixel.run.not_run | join(", ") }}{% endif %}).

The areas are the bounding boxes that LVS reports. The column block's area is
printed and not judged, and its share per pixel is its area divided by the
rows of the column.

.. list-table:: Areas of revision 2
   :header-rows: 1

   * - Figure
     - Area
     - Run
   * - ``cds_pixel``
     - {{ "%.1f" % pixel.areas.cds_pixel }} um2
     - {{ ran }}
   * - ``cds_column``
     - {{ "%.1f" % pixel.areas.cds_column }} um2
     - {{ ran }}
{%- for rows, share in pixel.shares.items() %}
   * - ``cds_column`` per pixel, {{ rows }} rows
     - {{ "%.1f" % share }} um2
     - {{ ran }}
   * - ``cds_pixel`` with that share, {{ rows }} rows
     - {{ "%.1f" % (pixel.areas.cds_pixel + share) }} um2
     - {{ ran }}
{%- endfor %}

This first pass of the pixel aims at {{ "{:,}".format(pixel.area_aim.bound) }} um2 or less, which
``cds_pixel`` {{ "meets" if pixel.area_aim.met else "misses" }}
({{ pixel.area_aim.verdict }}).
{%- if not pixel.area_aim.met %} Its width is held at 44.9 um or
more by the column block, which takes the pixel's width and whose
difference mirror (W = 40 um, L = 4 um per side, 4 fingers each with end
dummies, in its own ring) is one row of that length. Its height is the
lower switch row, the 17 buses with the heights of local tracks beside them, and
the storage tier, where the memories and cascodes (15 um) stand beside the
storage arrays with their sample switches under them (16.9 um). The primitives keep their own
metal 2 buses, so the pixel's buses run beside them and not over them.
Compaction towards the 400 um2 row is a later step, and it needs a narrower
mirror arrangement in the column block as well.
{%- endif %}

The capacitances are wiring capacitances of Magic's extracted netlists. Each
memory's drain-to-gate coupling is held at or below revision 1's, because the
droop row fails at about 1.5 times that coupling. The pixel node keeps at
least the wiring capacitance of revision 1's ``in``, and its own figure adds
the gate capacitance of the drawn node capacitor (a pfet with its gate on
``in``, counted as Cox W L at the oxide thickness of the kit's pfet_01v8
models, {{ "%g" % pixel.oxide_nm }} nm). That value holds while the capacitor's channel is
inverted, so while ``in`` stays more than a threshold below ``vdd``, which
covers the low end of the node where ``vin_min_empty`` is judged. Near
``vin_max`` it gives less. A figure outside its bound is listed in
signoff/pending.

.. list-table:: Capacitances against revision 1
   :header-rows: 1

   * - Figure
     - Revision 2
     - Revision 1
     - Bound
     - Verdict
     - Run
{%- for figure in pixel.figures %}
   * - {{ titles[figure.key] }}
     - {{ "%.4g" % figure.value }} fF
{%- if figure.key == "pixel_node" %}
       ({{ "%.4g" % pixel.wiring }} fF wiring,
       {% if pixel.devices %}{{ "%.4g" % pixel.capacitor }} fF capacitor{% else %}no node capacitor drawn{% endif %})
{%- endif %}
     - {{ "%.4g" % figure.reference }} fF
     - {{ figure.bound_text }}
     - {{ figure.verdict }}
     - {{ ran }}
{%- endfor %}
