.. --------------------------------------------------------
.. cds_cell_results.rst    CDS cell rows, schematic and extracted
.. --------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2,
.. the run named in section 2 and the runs quoted in doc/cds_cell_results.toml;
.. not edited.
{% set named = {"layout": "extracted", "schematic": "schematic"} %}
{%- macro cause(row) -%}
{%- if row.name == "residual" -%}
Charge from the cascode drains into the storage gates. The extracted
netlist of this run has {{ "%.3g" % found.coupling.memory2 }} fF from casc2 to gate2 and
{{ "%.3g" % found.coupling.memory1 }} fF from casc1 to gate1, most of it inside the sample switch,
against the {{ "%.0f" % quoted.storage.low }} fF to {{ "%.0f" % quoted.storage.high }} fF of storage on each gate (section 1).
Each drain moves from its write voltage to its read voltage (``col1`` or
``out``), so the stored currents move with vout, in the same sense as the
mirror's own output conductance.
{%- elif row.name == "residual_mc" -%}
{%- set shift = found.residual_mc -%}
{%- set first = shift[netlists[0]] -%}{%- set second = shift[netlists[1]] -%}
The sigma is {{ "%.3g" % first.sigma }} nA on the {{ named[netlists[0]] }} netlist and {{ "%.3g" % second.sigma }} nA
on the {{ named[netlists[1]] }} netlist. The worst bound
{{- " changed sign" if (row.summaries[netlists[0]].value > 0) != (row.summaries[netlists[1]].value > 0) else " moved" }}
because the sample mean moved from {{ "%.2g" % second.mean }} nA to {{ "%.2g" % first.mean }} nA,
{{ "%.1f" % shift.ratio }} times the scatter of a {{ shift.samples }}-sample mean ({{ "%.2g" % shift.scatter }} nA),
likely because the extracted netlist orders its devices differently, so
the fixed seeds draw other values for them.
{%- elif row.name == "step" -%}
{%- set first = found.step[netlists[0]] -%}{%- set second = found.step[netlists[1]] -%}
At its worst point a {{ "%g" % first.step_ua }} uA step reads {{ "%.2g" % first.na }} nA {{ first.sense }} on the
{{ named[netlists[0]] }} netlist ({{ first.point }}), against {{ "%.2g" % second.na }} nA {{ second.sense }}
on the {{ named[netlists[1]] }} netlist ({{ second.point }}). The cause was not
traced, and the coupling into gate2 that moves the droop with vout is the
likely one.
{%- elif row.name == "droop" -%}
{%- set ends = found.droop -%}
The same coupling from casc2 into gate2. Memory 2's drain moves from its
write voltage to vout at the read, which shows after extraction as
{{ "%+.2f" % ends.low.value }} % at vout = {{ "%.1f" % ends.low.vout }} V and {{ "%+.2f" % ends.high.value }} % at {{ "%.1f" % ends.high.vout }} V.
The row's figure includes the hold step (section 3.{{ row.number }}).
{%- elif row.name == "vin_min_empty" -%}
{%- set first = row.summaries[netlists[0]] -%}{%- set second = row.summaries[netlists[1]] -%}
The extracted pixel node carries the node capacitor and its wiring, so the
charge it shares with an empty storage node dips it less. On the {{ named[netlists[1]] }} netlist
the dip reaches {{ "%.3g" % second.value }} V at {{ second.point }}
{%- if second.margin < 0 %}, below the limit{% endif %}. The row is judged
after extraction, where it is {{ "%.3g" % first.value }} V at {{ first.point }}, a margin
of {{ "%.2g" % first.margin }} V.
{%- else -%}
The cause was not traced.
{%- endif -%}
{%- endmacro %}
=================
CDS cell results
=================

1 Design
========

The cell stores the pixel current in two cascoded NMOS memories, one
integration time apart. ``r1`` puts memory 1's cascode drain on the column
line ``col1`` and ``r2`` puts memory 2's on ``out``. The column block at the
foot of each column takes the difference: ``col1`` is the input of a PMOS
mirror lifted by an NMOS source follower, so the memory's cascode keeps its
drain near the write voltage, and the mirror's output meets memory 2's
current at ``out``. ``rd`` enables the column block while memory 1 of any
cell of the column is read. Between reads the mirror gate is held at ``vpb``
and the follower and its sink are switched off, so an idle column draws
leakage only. The compensation array sits on ``col1``.

The cell is laid out as a matrix element of 20 um x 20 um. The row
controls, ``vcasc``, ``vdd`` and ``vss`` cross it on metal 2 and ``col1`` and
``out`` run on metal 3 from its bottom edge to its top, so cells abut in both
directions and the column block abuts under a column of cells. Its devices
are drawn flat. The seven switches stand as columns in a row at the bottom,
each n half under its p half, and the control buses are ordered so that each
control and its complement cross the two storage gates' lanes alike. The
memories and cascodes stand in one strip between the two storage arrays in a
tier over the buses, under a metal 2 plate and a metal 4 sheet on ``vss``.
Contacted p+ strips tap the NMOS devices and n-taps in the switch row tap
the PMOS halves. A drawn pfet on ``in`` adds the node capacitance that the
short wiring of the cell leaves off.

The sizes below are those of the runs in section 2. The storage on each
memory gate is given as the sweep's ``storage`` bench measured it on
``{{ quoted.storage.cell }}``, which has the sizes of the cell's array in a
ring of its own, in ``{{ quoted.storage.command }}`` at ``{{ quoted.storage.commit }}``. The
figure holds the gate capacitance of the units and their overlaps and the
array's own extracted wiring, {{ quoted.storage.bias }}, at every corner. The
memory's own gate and the cell's wiring to the array are not included.

.. list-table:: Main sizes
   :header-rows: 1

   * - Element
     - Size
   * - memories
     - W = 3 um, L = 4 um, one finger each, one row with the cascodes
   * - cascodes
     - W = 4 um, L = 0.5 um, gate at ``vcasc`` = 1.45 V
   * - storage on each memory gate
     - {{ quoted.storage.size.rows }} x {{ quoted.storage.size.columns }} units of W = {{ quoted.storage.size.w }} um, L = {{ quoted.storage.size.l }} um,
       {{ "%.0f" % quoted.storage.low }} fF to {{ "%.0f" % quoted.storage.high }} fF
   * - switches
     - CMOS, nfet W = 1 um, pfet W = 2 um, L = 0.15 um, half-size dummies on side b
   * - park load
     - nfet W = 3 um, L = 4 um, diode-connected
   * - node capacitor
     - pfet on ``in``, its channel on ``vdd`` (section 4.2)
   * - difference mirror (column)
     - pfet, W = 40 um, L = 4 um per side in 4 fingers, ABBA, one dummy each end
   * - follower and sink (column)
     - nfet W = 4 um, L = 0.5 um, and nfet W = 1 um, L = 2 um biased from ``vbn``
   * - loop compensation (column)
     - 12 units of W = 10 um, L = 4 um, about 3.7 pF on ``col1``

2 Runs
======

The {{ named[run.netlist] }} figures come from ``{{ run.command }}`` at commit
``{{ run.commit }}`` (signoff {{ run.version }}, verdict {{ run.verdict }}),
at the five locked corners (tt at 27 C, ss and ff at -20 C and 85 C, all at
1.8 V). After extraction the benches run on the netlist that Magic extracts
from the cell's layout, with wiring capacitance.
{%- if run.others %} The schematic figures come from ``signoff sim
signoff/cds_cell.toml BENCH --schematic`` on the same cells and benches, one run per
bench ({{ run.others | join(", ") }}).{% endif %} Every bench places the cell
on its column block, with the capacitance that 15 idle cells put on ``col1``
and ``out`` (from the extracted cell, written in benches/dut.inc and checked
against the run's extraction). The benches drive the cell from ideal row
drivers with 2 ns edges, a 20 uA pixel current source on its own supply, an
ideal ``vcasc`` and ``out``, and a column bias whose ``vbn`` and ``vpb`` come
from transistor replicas fed by reference currents (3 uA for the sink, twice
the 20 uA pedestal for the mirror). Each bench starts from a shortened
previous frame that writes and reads both memories, so the frame starts from
the state a hold leaves. The sizing studies and the probes of the benches
were made on revision 1 and are kept in its results report.

3 Results
=========

The table below gives the worst figure of each row over its corners and
points, on each netlist, and the margin to the limit of the worst figure
of the first column. A negative margin is a miss.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
{%- for netlist in netlists %}
     - Worst, {{ named[netlist] }}
{%- endfor %}
     - Margin
{%- for row in rows %}
   * - ``{{ row.name }}``{{ " (stretch)" if row.stretch else "" }}
     - {{ row.limit }}
{%- for netlist in netlists %}
{%- set summary = row.summaries.get(netlist) %}
{%- if summary %}
     - {{ "%.4g" % summary.value }} {{ row.unit }} at {{ summary.point }}
{%- else %}
     - not measured
{%- endif %}
{%- endfor %}
{%- if row.summary %}
     - {{ "%.4g" % row.summary.margin }} {{ row.unit }}
{%- else %}
     -
{%- endif %}
{%- endfor %}
{%- if found.moved %}

The rows below moved by more than a quarter of their margin between the
{{ named[netlists[1]] }} and the {{ named[netlists[0]] }} netlist.

.. list-table:: Rows that moved
   :header-rows: 1

   * - Row
     - Cause
{%- for row in found.moved %}
   * - ``{{ row.name }}``
     - {{ cause(row) | indent(7) }}
{%- endfor %}
{%- endif %}

{% for row in rows if row.summaries %}
{%- set title = "3." ~ row.number ~ " " ~ row.name %}
{{ title }}
{{ "-" * (title | length) }}

{% if row.about %}{{ row.about[0] | upper }}{{ row.about[1:] }}. {% endif %}Each point is listed with
the least and greatest value printed there, in {{ row.unit or "counts" }}.

.. list-table:: {{ row.name }} ({{ row.figure }})
   :header-rows: 1

   * - Point
{%- for netlist in netlists %}
     - {{ named[netlist] | capitalize }}
{%- endfor %}
{%- set points = [] %}
{%- for netlist in netlists %}
{%- for point in row.points(netlist) %}
{%- if point not in points %}{% set _ = points.append(point) %}{% endif %}
{%- endfor %}
{%- endfor %}
{%- for point in points %}
   * - {{ point }}
{%- for netlist in netlists %}
{%- set values = row.points(netlist).get(point) %}
{%- if values %}
     - {{ "%.4g" % (values | min) }}{% if values | length > 1 %} to {{ "%.4g" % (values | max) }}{% endif %}
{%- else %}
     - none
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- if row.name == "droop" %}

The row's figure is taken against the current written into memory 2
(``ipedestal``), so the step that this current takes when the sample switch
opens is counted as droop, which makes it the stricter figure. The bench
also prints that hold step against the written current
(``hold_step_pct``) and the droop over the hold against the current held
after the step (``after_step_pct``).
{%- for netlist in row.unprinted %} The bench of the {{ named[netlist] }} run printed neither
{% for name in row.beside_names %}``{{ name }}``{{ " nor " if not loop.last }}{% endfor %}.
{%- endfor %}
{%- endif %}
{%- if row.beside %}

The figures that the bench prints beside the row's own are listed below, in {{ row.unit }}.

.. list-table:: {{ row.name }}, printed beside {{ row.figure }}
   :header-rows: 1

   * - Point
{%- for netlist in netlists if netlist in row.beside %}
{%- for name in row.beside_names %}
     - ``{{ name }}``, {{ named[netlist] }}
{%- endfor %}
{%- endfor %}
{%- for point in points %}
   * - {{ point }}
{%- for netlist in netlists if netlist in row.beside %}
{%- for name in row.beside_names %}
{%- set values = row.beside[netlist].get(point, {}).get(name) %}
{%- if values %}
     - {{ "%.4g" % (values | min) }}{% if values | length > 1 %} to {{ "%.4g" % (values | max) }}{% endif %}
{%- else %}
     - none
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endfor %}
{%- endif %}

{% endfor %}
{% include "results/cell.rst.j2" %}

7 Probes outside CI
===================
{% if quoted.probes %}
The probes below were each run once on a copy of the project with the bench
changed as listed, to show that the bench resolves what it measures. They
are not part of CI.

.. list-table:: Probes of the benches
   :header-rows: 1

   * - Probe
     - Change to the bench
     - Figure
     - Run
{%- for probe in quoted.probes %}
   * - {{ probe.shows }}
     - {{ probe.change }}
     - {{ probe.figure }}
     - ``{{ probe.command }}`` at ``{{ probe.commit }}``
{%- endfor %}
{%- else %}
No probe has been run on the release cell's benches.
{%- endif %}

8 Rows not measured
===================

{% set unmeasured = rows | rejectattr("summaries") | list -%}
{% if unmeasured -%}
The rows below have no figure in the run. Each is listed in signoff/pending.

.. list-table:: Rows without a figure
   :header-rows: 1

   * - Row
     - State in the run
{%- for row in unmeasured %}
   * - ``{{ row.name }}``
     - {{ row.status }}
{%- endfor %}
{%- else %}
Every row has a figure in the run.
{%- endif %}
