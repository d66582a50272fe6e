{#- ------------------------------------------------------------------------ -#}
{#- cell.rst.j2    areas, couplings, revision 1 and compaction attempts   -#}
{#- ------------------------------------------------------------------------ -#}
4 Areas and capacitances
========================
{%- set charge_bound = (pixel.figures | selectattr("unit", "equalto", "fC") | first).bound %}
{%- set ran = "``" ~ pixel.run.command ~ "`` at ``" ~ pixel.run.commit ~ "``" %}
{%- set titles = {
  "memory1": "memory 1, ``casc1`` to ``gate1``",
  "memory2": "memory 2, ``casc2`` to ``gate2``",
  "pixel_node": "pixel node, ``in``",
  "gate1_charge": "controls into ``gate1``, net charge",
  "gate2_charge": "controls into ``gate2``, net charge",
} %}

Every figure in this section comes from {{ ran }} (signoff {{ pixel.run.version }}, verdict
{{ pixel.run.verdict }}{% if pixel.run.not_run %}, not run: {{ pixel.run.not_run | join(", ") }}{% endif %}).
Revision 1's figures are those of its extracted cell, kept in
doc/revision1.toml ({{ pixel.run.reference }}).

4.1 Areas
---------

The areas are the bounding boxes that LVS reports, and the area row judges
the cell's. Two column blocks are signed off: ``cds_column`` at the cell's
20 um pitch, with the mirror folded into four rows and the compensation array
into four rows of three units, and ``cds_column_first`` at the first pass's
45.56 um pitch, with its difference mirror in one row. A column block's area
is printed and not judged, and its share per cell is its area divided by the
rows of the column.

.. list-table:: Areas
   :header-rows: 1

   * - Figure
     - Area
     - Run
   * - ``cds_cell``
     - {{ "%.1f" % pixel.areas.cds_cell }} um2
     - {{ ran }}
{%- for column, shares in pixel.shares.items() %}
   * - ``{{ column }}``
     - {{ "%.1f" % pixel.areas[column] }} um2
     - {{ ran }}
{%- for rows, share in shares.items() %}
   * - ``{{ column }}`` per cell, {{ rows }} rows
     - {{ "%.1f" % share }} um2
     - {{ ran }}
{%- if column == "cds_column" %}
   * - ``cds_cell`` with that share, {{ rows }} rows
     - {{ "%.1f" % (pixel.areas.cds_cell + share) }} um2
     - {{ ran }}
{%- endif %}
{%- endfor %}
{%- endfor %}

The first pass of the cell aimed at {{ "{:,}".format(pixel.area_aim.bound) }} um2 or less, which
``cds_cell`` {{ "meets" if pixel.area_aim.met else "misses" }}
({{ pixel.area_aim.verdict }}), and the stretch row at {{ "%g" % pixel.stretch.bound }} um2
({{ pixel.stretch.verdict }}). Section 6 gives the attempts at a compact cell.

4.2 Capacitances
----------------

The capacitances are wiring capacitances of Magic's extracted netlists. Each
memory's drain-to-gate coupling is held at or below revision 1's, because the
droop row fails at about 1.5 times that coupling. The pixel node keeps at
least the wiring capacitance of revision 1's ``in``. Its own figure adds the
drawn node capacitor (a pfet with its gate on ``in`` and the rest on ``vdd``)
at its small-signal capacitance at the node's low end, the least over the
five corners. Each corner is simulated at its own ``vin_min`` figure after
extraction, from the ``write`` bench of the same run, because the node's low
end is where the charge shared with an empty storage node dips it, and the
capacitor's channel is weaker there than in strong inversion. A figure
outside its bound is listed in signoff/pending.

.. list-table:: Capacitances against revision 1
   :header-rows: 1

   * - Figure
     - Cell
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

4.3 Moving lines into the storage gates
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
     - Cell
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
     - Cell
     - Revision 1
     - Swing
{%- for item in pixel.couplings %}
   * - ``{{ item.gate }}``
     - ``{{ item.line }}``
     - {{ "-" if item.pixel is none else "%.3g aF" % (item.pixel * 1000) }}
     - {{ "-" if item.reference is none else "%.3g aF" % (item.reference * 1000) }}
     - {{ "" if item.swing is none else "%+.3g V" % item.swing }}
{%- endfor %}

5 Revision 1
============

Revision 1 was a single cell of {{ "{:,.0f}".format(pixel.areas["revision 1"]) }} um2 that held the
difference mirror and its compensation in every pixel. It met every row that
is measured here, and its layout was retired when the cell above, which
meets the same rows, took its name. The table below gives each row's worst
figure after extraction, revision 1's as its last results report printed it
(``{{ quoted.revision1.command }}`` at ``{{ quoted.revision1.commit }}``) and the cell's from section 2.

.. list-table:: Rows of both revisions after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Revision 1, worst
     - Cell, worst (margin)
{%- for row in rows %}
{%- set mine = row.summaries.get("layout") %}
{%- set theirs = quoted.revision1.rows.get(row.name) %}
   * - ``{{ row.name }}``{{ " (stretch)" if row.stretch else "" }}
     - {{ row.limit }}
     - {% if theirs %}{{ "%.4g" % theirs.value }} {{ row.unit }} at {{ theirs.at }}{% else %}not measured{% endif %}
     - {% if mine %}{{ "%.4g" % mine.value }} {{ row.unit }} at {{ mine.point }} ({{ "%.4g" % mine.margin }} {{ row.unit }}){% else %}not measured{% endif %}
{%- endfor %}

6 Compaction attempts
=====================
{%- if quoted.attempts %}

Each attempt below draws the same circuit, with the column block at its
pitch, and has every row run after extraction at the five locked corners.
The release cell's run is the sign-off run of section 2, and the others
were run outside CI. The couplings and the node capacitance are read from
each attempt's extracted cell as in section 4.

.. list-table:: Compaction attempts
   :header-rows: 1

   * - Attempt
     - Box
     - Storage per gate
     - ``casc1`` to ``gate1``, ``casc2`` to ``gate2``
     - Node
     - Rows missed
     - What limited it
     - Run
{%- for attempt in quoted.attempts %}
   * - {{ attempt.name }}
     - {{ "%.2f" % attempt.width_um }} um x {{ "%.2f" % attempt.height_um }} um = {{ "%.1f" % attempt.area_um2 }} um2
     - {{ attempt.storage }}
     - {{ "%.3g" % attempt.memory1_ff }} fF, {{ "%.3g" % attempt.memory2_ff }} fF
     - {{ "%.4g" % attempt.node_ff }} fF
     - {{ attempt.missed | join(", ") if attempt.missed else "none" }}
     - {{ attempt.limit }}
     - ``{{ attempt.command }}`` at ``{{ attempt.commit }}``
{%- endfor %}

The rows of each attempt are listed below with their worst figure.
{% for attempt in quoted.attempts %}
.. list-table:: {{ attempt.name }}
   :header-rows: 1

   * - Row
     - Worst
{%- for name, figure in attempt.rows.items() %}
   * - ``{{ name }}``
     - {{ "%.4g" % figure.value }} {{ figure.unit }} at {{ figure.at }}
{%- endfor %}
{% endfor %}
{%- else %}

No compaction attempt has been run yet.
{%- endif %}
