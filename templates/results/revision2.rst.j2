{#- ------------------------------------------------------------------------ -#}
{#- revision2.rst.j2    results section of the revision 2 blocks             -#}
{#- ------------------------------------------------------------------------ -#}
7 Revision 2 pixel and column
=============================
{%- set charge_bound = (pixel.figures | selectattr("unit", "equalto", "fC") | first).bound %}
{%- set ran = "``" ~ pixel.run.command ~ "`` at ``" ~ pixel.run.commit ~ "``" %}
{%- set titles = {
  "memory1": "memory 1, ``casc1`` to ``gate1``",
  "memory2": "memory 2, ``casc2`` to ``gate2``",
  "pixel_node": "pixel node, ``in``",
  "gate1_charge": "controls into ``gate1``, net charge",
  "gate2_charge": "controls into ``gate2``, net charge",
} %}

Revision 2 splits the cell into ``cds_pixel``, which is repeated in every
pixel, and ``cds_column``, one block at the foot of each column. Both are
signed off for DRC, LVS and extraction in the same run as revision 1's
``cds_cell``, whose extracted netlist gives the reference capacitances.
{%- if pairs %} The rows of the specification run on the pair outside CI, and
section 7.4 gives them.{% else %} No row of the specification has been run on
them yet.{% endif %} Every figure in sections 7.1 to 7.3 comes from {{ ran }} (signoff {{ pixel.run.version }}, verdict
{{ pixel.run.verdict }}{% if pixel.run.not_run %}, not run: {{ pixel.run.not_run | join(", ") }}{% endif %}).

7.1 Areas
---------

The areas are the bounding boxes that LVS reports. Two column blocks are
signed off: ``cds_column`` at the first-pass pixel's width, with its
difference mirror in one row, and ``cds_column_20`` at a 20 um pitch, with
the mirror folded into four rows and the compensation array into four rows
of three units. A column block's area is printed and not judged, and its
share per pixel is its area divided by the rows of the column.

.. list-table:: Areas of revision 2
   :header-rows: 1

   * - Figure
     - Area
     - Run
   * - ``cds_pixel``
     - {{ "%.1f" % pixel.areas.cds_pixel }} um2
     - {{ ran }}
{%- for column, shares in pixel.shares.items() %}
   * - ``{{ column }}``
     - {{ "%.1f" % pixel.areas[column] }} um2
     - {{ ran }}
{%- for rows, share in shares.items() %}
   * - ``{{ column }}`` per pixel, {{ rows }} rows
     - {{ "%.1f" % share }} um2
     - {{ ran }}
{%- if column == "cds_column" %}
   * - ``cds_pixel`` with that share, {{ rows }} rows
     - {{ "%.1f" % (pixel.areas.cds_pixel + share) }} um2
     - {{ ran }}
{%- endif %}
{%- endfor %}
{%- endfor %}

This first pass of the pixel aims at {{ "{:,}".format(pixel.area_aim.bound) }} um2 or less, which
``cds_pixel`` {{ "meets" if pixel.area_aim.met else "misses" }}
({{ pixel.area_aim.verdict }}).
{%- if not pixel.area_aim.met %} Its width is held by the column block,
which takes the pixel's width and whose difference mirror is one row of four
fingers a side, each with its end dummies, in its own ring. Its height is the
lower switch row, the band of {{ pixel.buses }} buses with the heights of local
tracks beside them, and the storage tier, where the memories and cascodes
stand beside the storage arrays with their sample switches under them. The
primitives keep their own metal 2 buses, so the pixel's buses run beside them
and not over them. Compaction towards the 400 um2 row is a later step, and it
needs a narrower mirror arrangement in the column block as well.
{%- endif %}

7.2 Capacitances
----------------

The capacitances are wiring capacitances of Magic's extracted netlists. Each
memory's drain-to-gate coupling is held at or below revision 1's in the same
run, because the droop row fails at about 1.5 times that coupling. The pixel
node keeps at least the wiring capacitance of revision 1's ``in``. Its own
figure adds the drawn node capacitor (a pfet with its gate on ``in`` and the
rest on ``vdd``) at its small-signal capacitance at the node's low end, the
least over the five corners. Each corner is simulated at its own ``vin_min``
figure after extraction, taken from revision 1's ``write`` bench in the same
run, because the node's low end is where the charge shared with an empty
storage node dips it, and the capacitor's channel is weaker there than in
strong inversion. Revision 2's own ``vin_min`` replaces it once its rows are
run. A figure outside its bound is listed in signoff/pending.

.. list-table:: Capacitances against revision 1
   :header-rows: 1

   * - Figure
     - Revision 2
     - Revision 1
     - Bound
     - Verdict
     - Run
{%- for figure in pixel.figures if figure.unit == "fF" %}
   * - {{ titles[figure.key] }}
     - {{ "%.4g" % figure.value }} fF
{%- if figure.key == "pixel_node" %}
       ({{ "%.4g" % pixel.wiring }} fF wiring,
       {% if pixel.capacitor.devices %}{{ "%.4g" % pixel.capacitor.simulated }} fF capacitor at {{ pixel.capacitor.corner }}, ``in`` = {{ "%.3f" % pixel.capacitor.vin }} V{% else %}no node capacitor drawn{% endif %})
{%- endif %}
     - {{ "%.4g" % figure.reference }} fF
     - {{ figure.bound_text }}
     - {{ figure.verdict }}
     - {{ ran }}
{%- endfor %}
{%- if pixel.capacitor.devices %}

The node capacitor's figure comes from ``{{ pixel.capacitor.note }}``. The
table below gives it at each corner, with the hand value Cox W L at the oxide
thickness of the kit's pfet_01v8 models ({{ "%g" % pixel.oxide_nm }} nm), which
holds in strong inversion only.

.. list-table:: Node capacitor at each corner's low end
   :header-rows: 1

   * - Corner
     - ``in``
     - Simulated
     - Cox W L
     - Ratio
{%- for (corner, vin), value in pixel.capacitor.table.items() %}
   * - {{ corner }}
     - {{ "%.3f" % vin }} V
     - {{ "%.4g" % value }} fF
     - {{ "%.4g" % pixel.capacitor.hand }} fF
     - {{ "%.3f" % (value / pixel.capacitor.hand) }}
{%- endfor %}
{%- endif %}

7.3 Moving lines into the storage gates
---------------------------------------

Every line that moves between a sample and its read couples charge into the
storage gate, and that charge moves the stored current. The row controls swing
between 0 V and ``vdd``, and their levels at the end of each sample and at
the start of its read are read from the timing include of the benches. A
control and its complement cancel only where they couple alike. The net
charge of the controls' swings on each gate is judged against at most
{{ "%g" % charge_bound }} fC. ``col1`` and
``out`` move with the column, not with the timing include, so their
capacitances are printed and not counted in the charge.

.. list-table:: Net charge of the controls on each storage gate
   :header-rows: 1

   * - Figure
     - Revision 2
     - Revision 1
     - Bound
     - Verdict
     - Run
{%- for figure in pixel.figures if figure.unit == "fC" %}
   * - {{ titles[figure.key] }}
     - {{ "%.4g" % figure.value }} fC
     - {{ "%.4g" % figure.reference }} fC
     - {{ figure.bound_text }}
     - {{ figure.verdict }}
     - {{ ran }}
{%- endfor %}

The table below gives each moving line's capacitance into each gate and,
for a control, its swing from the sample to the read. A dash stands for a net
that the cell does not have.

.. list-table:: Moving lines into the storage gates
   :header-rows: 1

   * - Gate
     - Line
     - Revision 2
     - Revision 1
     - Swing
{%- for item in pixel.couplings %}
   * - ``{{ item.gate }}``
     - ``{{ item.line }}``
     - {{ "-" if item.pixel is none else "%.3g aF" % (item.pixel * 1000) }}
     - {{ "-" if item.reference is none else "%.3g aF" % (item.reference * 1000) }}
     - {{ "" if item.swing is none else "%+.3g V" % item.swing }}
{%- endfor %}

7.4 Rows on the pixel and its column block
------------------------------------------
{%- if pairs %}

Revision 2's rows run on ``cds_pair``, the pixel placed on a column block and
signed off as revision 2's ``cds_cell``, after extraction at the five locked
corners, with revision 1's benches. The column lines carry the capacitance
that 15 idle pixels put on them, from the extracted pixel. The runs are listed
below.

.. list-table:: Runs of revision 2
   :header-rows: 1

   * - Run name
     - Column block
     - Run
{%- for pair in pairs %}
   * - ``{{ pair.run.name }}``
     - {{ "``cds_column_20``, the mirror folded into four rows, at the 20 um pitch, its ``out`` line jogged to the pixel's" if pair.run.name.endswith("_20") else "``cds_column``, the mirror in one row, at the pixel's width" }}
     - ``{{ pair.run.command }}`` at ``{{ pair.run.commit }}`` (signoff {{ pair.run.version }}, verdict {{ pair.run.verdict }})
{%- endfor %}

The table below gives each row's worst figure and margin beside revision 1's,
from {{ "``" ~ run.command ~ "`` at ``" ~ run.commit ~ "``" }}. A row that a
run left unmeasured gives its state instead. The area row there reads the
pair's bounding box, one pixel with a whole column block, and section 7.1
gives the pixel alone and each column's share per pixel. The pattern row of
the revision 2 runs stands in ``signoff/pending`` as a ``tool:`` row, because
the lock admits no other run name.

.. list-table:: Rows of both revisions after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Revision 1, worst (margin)
{%- for pair in pairs %}
     - ``{{ pair.run.name }}``, worst (margin)
{%- endfor %}
{%- for row in rows %}
{%- set mine = row.summaries.get("layout") %}
   * - ``{{ row.name }}``{{ " (stretch)" if row.stretch else "" }}
     - {{ row.limit }}
     - {% if mine %}{{ "%.4g" % mine.value }} {{ row.unit }} at {{ mine.point }} ({{ "%.4g" % mine.margin }} {{ row.unit }}){% else %}not measured{% endif %}
{%- for pair in pairs %}
{%- set other = pair.rows.get(row.name) %}
{%- set theirs = other.summaries.get("layout") if other else none %}
     - {% if not other %}not in the configuration{% elif theirs %}{{ "%.4g" % theirs.value }} {{ row.unit }} at {{ theirs.point }} ({{ "%.4g" % theirs.margin }} {{ row.unit }}, {{ "met" if theirs.margin >= 0 else "missed" }}){% else %}{{ other.status }}{% endif %}
{%- endfor %}
{%- endfor %}
{%- else %}

No row has been run on revision 2 yet. ``make revision2`` runs them.
{%- endif %}
