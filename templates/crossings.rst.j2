.. --------------------------------------------------------
.. crossings.rst    CDS cell and primitives at the range crossings
.. --------------------------------------------------------
.. Written by python3 -m primlib.report.crossings from templates/crossings.rst.j2,
.. the runs named in section 2 and the causes in doc/crossings.toml;
.. not edited.
{%- set passives = {"low": "low", "high": "high"} %}
{%- macro holds(flag) -%}{{ "yes" if flag else "**no**" }}{%- endmacro %}

=========================
CDS cell at the crossings
=========================

1 Design
========

The CDS cell and its column block are signed off in CI at five locked
corners, all at a supply of 1.8 V: tt at 27 C, and ss and ff at -20 C and
85 C, each with passives of the same sense (ss with high resistance and
capacitance, ff with low). The crossings study runs the release cell's six
shortest benches once more, outside CI, at the points where the
specification's ranges cross: slow transistors with fast passives and the
reverse, the skewed processes, and the supply ends. Every row of the
specification and every own row is read at each point, on the extracted
netlists of ``cds_cell`` and ``cds_column``. The points are listed below.

.. list-table:: Crossing points
   :header-rows: 1

   * - Point
     - Process
     - Passives
     - Temperature
     - vdd
{%- for corner in crossings %}
   * - ``{{ corner.name }}``
     - {{ corner.process }}
     - {{ corner.res if corner.res is defined else "nominal" }}
     - {{ corner.temp }} C
     - {{ "%.2f" % corner.vdd }} V
{%- endfor %}

Only ``vdd`` moves with the point. It feeds the cell, the column block, the
bias replicas and the row controls, so the switches' gate drive moves with
it. The benches keep ``vcasc`` at 1.45 V, the pixel's own supply at 1.8 V
and ``out`` at ``vout`` (1.2 V unless a row sets 1.0 V or 1.4 V), as in the
sign-off.

2 Runs
======

Every figure in this document comes from the runs below, made by
``make crossings-runs``, whose last four are ``make crossings-probes``. Each
is a ``signoff sim``, not a sign-off, and its folder in ``build/crossings/`` holds its
``spec/values.csv``, ``spec/table.md`` and each point's deck and log. The
values are checked against the run's own ``spec/table.md`` before they are
written here.

.. list-table:: Runs of the study
   :header-rows: 1

   * - Run
     - Commit
     - Netlist
     - Command
{%- for run in [cell_run, operating_run, devices_run] + primitive_runs %}
   * - ``{{ run.name }}``
     - {{ run.commit }}
     - {{ "schematic" if run.schematic else "extracted" }}
     - ``{{ run.command }}``
{%- endfor %}

The rows below were not run at the crossings.

.. list-table:: Rows not run
   :header-rows: 1

   * - Row
     - Reason
{%- for row in cell_rows + primitive_rows if row.not_run %}
   * - ``{{ row.name }}``
     - {{ row.not_run }}
{%- endfor %}
{%- for row in primitive_rows if row.points and row.corners_run | length < crossings | length %}
   * - ``{{ row.name }}``
     - run at {{ row.corners_run | length }} of the {{ crossings | length }} crossings ({{ row.corners_run | join(", ") }}), because its deck has no supply and signoff refuses the supply points for it
{%- endfor %}

3 Rows of the CDS cell
======================

Each table gives, at each crossing, the worst value of the row over its own
settings there, and whether the row holds at every setting of that point.
{%- set section = namespace(number=0) %}
{%- for row in cell_rows if row.points %}
{%- set section.number = section.number + 1 %}
{%- set title = "3." ~ section.number ~ " " ~ row.name %}

{{ title }}
{{ "-" * title | length }}

{{ ("The row ``" ~ row.name ~ "`` (" ~ row.figure ~ ") must be " ~ row.limit() ~ ". Its values at the crossings are listed below.") | wordwrap(76) }}

.. list-table:: {{ row.name }}
   :header-rows: 1

   * - Point
     - {{ row.figure.split(".")[1] }}{{ " (" ~ row.unit ~ ")" if row.unit }}
     - Holds
{%- for line in row.summary %}
   * - {{ line.point }}
     - {{ line.value }}
     - {{ holds(line.holds) }}
{%- endfor %}
{%- if row.causes %}
{%- for entry in row.causes %}

{{ ("The row misses at " ~ entry.points | join(", ") ~ ". " ~ entry.cause_text) | wordwrap(76) }}
{%- endfor %}
{%- else %}

The row holds at every crossing.
{%- endif %}
{%- endfor %}

4 Operating points
==================

The node voltages behind the misses were read at the end of the read with
the ``operating`` bench on the extracted netlist, and each device's drain
voltage against its saturation voltage with the ``operating_devices`` bench
on the schematic, because extraction renumbers the devices. Both ran at the
three settings of ``vout``, at the crossings that miss and at the locked
corners beside them. Voltages are listed below in volts, switch drops in
millivolts. ``col1`` is the column line that memory 1 is read onto, and the
read drop is the voltage across its read switch. Memory 1's read does not
depend on ``vout``, so its table gives the points at ``vout`` = 1.2 V.

.. list-table:: Memory 1 and the column line
   :header-rows: 1

   * - Point
     - col1
     - Read 1 drop (mV)
     - Cascode 1 Vds
     - Cascode 1 Vdsat
     - Drain 1 shift (mV)
{%- for point in operating_points if point.endswith("vout=1.2") %}
{%- set figures = operating[point] %}
   * - {{ point.split()[0] }}
     - {{ "%.3f" % figures.read_col1_v }}
     - {{ "%.0f" % figures.read1_switch_mv }}
     - {{ "%.3f" % figures.read1_cascode_vds_v }}
     - {{ "%.3f" % figures.cascode1_vdsat_v }}
     - {{ "%.1f" % (1e3 * (figures.read_drain1_v - figures.write1_drain1_v)) }}
{%- endfor %}

Memory 2 is read onto ``out``, so its read path depends on ``vout``. The
table below gives it with the difference mirror, whose input side is fed
from ``col1`` and whose output side delivers onto ``out``.

.. list-table:: Memory 2 and the difference mirror
   :header-rows: 1

   * - Point
     - Read 2 drop (mV)
     - Cascode 2 Vds
     - Cascode 2 Vdsat
     - Mirror input Vsd
     - Mirror output Vsd
     - Mirror Vdsat
{%- for point in operating_points %}
{%- set figures = operating[point] %}
   * - {{ point }}
     - {{ "%.0f" % figures.read2_switch_mv }}
     - {{ "%.3f" % figures.read2_cascode_vds_v }}
     - {{ "%.3f" % figures.cascode2_vdsat_v }}
     - {{ "%.3f" % figures.mirror_a_vsd_v }}
     - {{ "%.3f" % figures.mirror_b_vsd_v }}
     - {{ "%.3f" % figures.mirror_b_vdsat_v }}
{%- endfor %}

5 Misses
========

The misses are listed below, each with the row of ``signoff/pending`` that
holds it open.

.. list-table:: Misses at the crossings
   :header-rows: 1

   * - Row
     - Point
     - Figure
     - Limit
     - Pending row
{%- for entry in entries %}
{%- set row = (cell_rows + primitive_rows) | selectattr("name", "equalto", entry.row) | first %}
{%- for point in entry.points %}
   * - ``{{ entry.row }}``
     - {{ point }}
     - {{ figure(entry.row, point) }} {{ row.unit }}
     - {{ row.limit() }}
     - ``{{ entry.pending }}``
{%- endfor %}
{%- endfor %}

No miss is mended in this study. What a mend would cost is given for each
below.
{%- for entry in entries %}
{%- set title = "5." ~ loop.index ~ " " ~ entry.row ~ " at " ~ entry.points | join(", ") %}

{{ title }}
{{ "-" * title | length }}

{{ entry.mend_text | wordwrap(76) }}
{%- endfor %}

6 Mend probes
=============

Two mends were probed on the schematic netlists, each by one command run on
two copies of the tree, one unchanged and one with the change below. The
probes change built netlists only, not the cell's parameters or layout, and
their figures are compared with each other, not with the extracted runs.
{%- for probe in probes %}
{%- set title = "6." ~ loop.index ~ " " ~ probe.name[0] | upper ~ probe.name[1:] %}

{{ title }}
{{ "-" * title | length }}

{{ ("The change was " ~ probe.change ~ ". Both copies were at commit " ~ probe.commit ~ " and ran ``" ~ probe.command ~ "``. The figures before and after the change are listed below.") | wordwrap(76) }}

.. list-table:: {{ probe.name[0] | upper ~ probe.name[1:] }}
   :header-rows: 1

   * - Row
     - Point
     - Before
     - After
     - Limit
{%- for figure in probe.figures %}
   * - ``{{ figure.row }}``
     - {{ figure.point }}
     - {{ figure.before | number }}{{ "" if figure.before_holds else " (misses)" }}
     - {{ figure.after | number }}{{ "" if figure.after_holds else " (misses)" }}
     - {{ figure.limit }}
{%- endfor %}
{%- endfor %}

7 Primitives
============

The primitives' characterisation rows were run at the same crossings on the
extracted sweep variants (runs ``primlib`` and ``storage``). Each row's
worst value over the crossings is listed below.

.. list-table:: Primitive rows at the crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
     - Holds
{%- for row in primitive_rows if row.points %}
{%- set worst = row.worst() %}
   * - ``{{ row.name }}``
     - {{ row.limit() }}
     - {{ worst[1] | number }} {{ row.unit }}
     - {{ row.points[worst[0]].text }}
     - {{ holds(row.margin(worst[1]) >= 0) }}
{%- endfor %}

{%- set missed = [] %}
{%- for row in primitive_rows if row.points %}
{%- for line in row.summary if not line.holds %}
{%- set _ = missed.append((row, line)) %}
{%- endfor %}
{%- endfor %}
{%- if missed %}

The points at which a primitive row misses are listed below. They belong in
the primitives' datasheet, whose rows are judged at the locked corners only.

.. list-table:: Primitive misses
   :header-rows: 1

   * - Row
     - Point
     - Figure
{%- for row, line in missed %}
   * - ``{{ row.name }}``
     - {{ line.point }}
     - {{ line.value }} {{ row.unit }}
{%- endfor %}
{%- for row in primitive_rows %}
{%- for entry in row.causes %}

{{ ("``" ~ row.name ~ "`` misses at " ~ entry.points | join(", ") ~ ". " ~ entry.cause_text) | wordwrap(76) }}
{%- endfor %}
{%- endfor %}
{%- else %}

Every primitive row holds at every crossing it was run at.
{%- endif %}
