.. --------------------------------------------------------
.. cds_cell_results.rst    CDS cell rows, schematic and extracted
.. --------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2,
.. the run named in section 2 and the runs quoted in doc/cds_cell_results.toml;
.. not edited.
{% set named = {"layout": "extracted", "schematic": "schematic"} %}
{%- macro cause(row) -%}
{%- if row.name == "residual" -%}
Charge from the cascode drains into the storage gates. After shielding, the
extracted netlist of this run has {{ "%.3g" % found.coupling.memory2 }} fF from casc2 to gate2 and
{{ "%.3g" % found.coupling.memory1 }} fF from casc1 to gate1, most of it inside the sample switch,
against the {{ "%.0f" % quoted.storage.low }} fF to {{ "%.0f" % quoted.storage.high }} fF of storage on each gate (section 1).
Each drain moves from its write voltage to its read voltage (the mirror
input or out), so the stored currents move with vout, in the same sense as
the mirror's own output conductance.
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
The routed pixel node carries more wiring capacitance, so the charge it
shares with an empty storage node dips it less. On the {{ named[netlists[1]] }} netlist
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
integration time apart, and delivers their difference at ``out``. Memory 1 is
read through a PMOS mirror whose input is lifted by an NMOS source follower, so
the memory's cascode keeps its drain near the write voltage. Between reads the
mirror gate is held at ``vpb``, and the mirror's input and output, the follower
drain and the follower sink are switched off, so the idle cell draws leakage
only. The mirror input node keeps the voltage of the previous read on its
compensation array.

The layout places every primitive whole, each in its own guard ring, in two
rows that face a routing channel. Every net leaves its instance on a metal 3
stub and runs along the channel on a metal 2 track. The controls, biases and
supplies cross the whole cell, so cells abut in a row. The storage tracks
have a vss track on each side, inside the memory row a vss bus separates the
gate2 bus from the drain buses, and inside each switch a supply bus separates
its two sides, because every femtofarad from a node that moves between a
sample and its read into a storage gate shifts the stored current.

The sizes below are those of the runs in section 2. The storage on each
memory gate is given as the sweep's ``storage`` bench measured it on
``{{ quoted.storage.cell }}``, which has the sizes of the cell's array, in
``{{ quoted.storage.command }}`` at ``{{ quoted.storage.commit }}``. The figure holds the gate
capacitance of the units and their overlaps and the array's own extracted
wiring, {{ quoted.storage.bias }}, at every corner. The memory's own gate
and the cell's wiring to the array are not included.

.. list-table:: Main sizes
   :header-rows: 1

   * - Element
     - Size
   * - memories
     - W = 3 um, L = 4 um, 2 fingers, one matched row with the cascodes
   * - cascodes
     - W = 4 um, L = 0.5 um, gate at ``vcasc`` = 1.45 V
   * - storage on each memory gate
     - {{ quoted.storage.size.rows }} x {{ quoted.storage.size.columns }} units of W = {{ quoted.storage.size.w }} um, L = {{ quoted.storage.size.l }} um,
       {{ "%.0f" % quoted.storage.low }} fF to {{ "%.0f" % quoted.storage.high }} fF
   * - switches
     - CMOS, nfet W = 1 um, pfet W = 2 um, L = 0.15 um, half-size dummies on side b
   * - difference mirror
     - pfet, W = 40 um, L = 4 um per side in 4 fingers, ABBA, one dummy each end
   * - follower and sink
     - nfet W = 4 um, L = 0.5 um, and nfet W = 1 um, L = 2 um biased from ``vbn``
   * - loop compensation
     - 12 units of W = 10 um, L = 4 um, about 3.7 pF on the mirror input

2 Runs
======

The {{ named[run.netlist] }} figures come from ``{{ run.command }}`` at commit
``{{ run.commit }}`` (signoff {{ run.version }}, verdict {{ run.verdict }}),
at the five locked corners (tt at 27 C, ss and ff at -20 C and 85 C, all at
1.8 V). After extraction the benches run on the netlist that Magic extracts
from the cell's layout, with wiring capacitance.
{%- if run.others %} The schematic figures come from ``signoff sim
signoff/cds_cell.toml BENCH --schematic`` on the same commit, one run per
bench ({{ run.others | join(", ") }}).{% endif %} The benches drive the cell
from ideal row drivers with 2 ns edges, a 20 uA pixel current source on its
own supply, an ideal ``vcasc`` and ``out``, and a column bias whose ``vbn``
and ``vpb`` come from transistor replicas fed by reference currents (3 uA for
the sink, twice the 20 uA pedestal for the mirror). Each bench starts from a
shortened previous frame that writes and reads both memories, so the frame
starts from the state a hold leaves.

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
4 Studies
=========

The layouts below were tried after extraction for the droop and residual
rows, each in a whole run of ``signoff run signoff/cds_cell.toml`` at the
commit in the first column. The first layout had 2 x 3 storage units per
gate and no shields, the second added the vss bus between the gate2 and
drain buses of the memory row, a supply bus between each switch's two sides
and 4 x 4 storage units, and the third the keep-out and vss shields of the
storage stubs in the channel.

.. list-table:: Storage and shielding tried after extraction, worst corner
   :header-rows: 1

   * - Commit
     - Storage per gate
{%- for name in quoted.layouts[0].figures %}
     - ``{{ name }}``
{%- endfor %}
{%- for layout in quoted.layouts %}
   * - {{ layout.commit }}
     - {{ layout.storage }}
{%- for name, figure in layout.figures.items() %}
     - {{ "%+g" % figure.value }} {{ figure.unit }} at {{ figure.at }}
{%- endfor %}
{%- endfor %}

The studies below were run outside CI with ``python3 -m primlib.study`` on a
copy of the project, on the schematic. Each table is copied from the study's
CSV in doc/studies/, whose note line names the commit and the runs.
{%- if "mismatch" in studies %}

4.1 Mismatch by device group
----------------------------

The residual's spread was measured with the mismatch of every transistor, and
again with the mismatch of one group of devices only. The mismatch of the
other devices is removed by giving the kit's transistors mult = 1e12, because
the kit uses mult only in its threshold mismatch term. The memories calibrate
themselves, so their own mismatch hardly reaches the output, and the mirror
carries almost all of the variance. The CSV was {{ studies.mismatch.note }}.

.. list-table:: Residual spread by group
   :header-rows: 1

{% for cell in studies.mismatch.header %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- for line in studies.mismatch.rows %}
{%- for cell in line %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- if "storage" in studies %}

4.2 Storage sizing
------------------

The storage array on each memory gate was varied, with the figures of the
droop bench after a 0.2 us hold (the hold step), after the 10 us hold of the
row, and of the settle bench, each at its worst corner and point. The CSV was
{{ studies.storage.note }}.

.. list-table:: Storage sizes tried
   :header-rows: 1

{% for cell in studies.storage.header %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- for line in studies.storage.rows %}
{%- for cell in line %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- endfor %}
{%- endif %}
{%- if "mirror" in studies %}

4.3 Mirror sizing
-----------------

The difference mirror was sized against three rows that pull apart: the
Monte Carlo residual wants a large gate, the loop's phase margin a small gate
capacitance, and the residual over the output compliance a low overdrive and
a long channel. Each size below was run with the same 3 uA sink and 3.7 pF of
compensation: the residual's mean +- 3 sigma over 40 samples at tt and 1.2 V,
the worst residual over the corners and output voltages, the lowest phase
margin and the slowest read. The CSV was {{ studies.mirror.note }}.

.. list-table:: Mirror sizes tried
   :header-rows: 1

{% for cell in studies.mirror.header %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- for line in studies.mirror.rows %}
{%- for cell in line %}
   {{ "* -" if loop.first else "  -" }} {{ cell }}
{%- endfor %}
{%- endfor %}


{%- set margins = found.mirror %}
{%- set took = found.residual_took %}

W = 20 um, L = 2 um misses the residual over the compliance on the schematic
already, because its output conductance is the largest. W = 30 um, L = 3 um
meets every row with more phase margin, but leaves
{{ "%.0f" % margins["30x3"].margin }} nA of residual margin on the schematic at {{ margins["30x3"].at }}
{%- if took %}, and extraction
took {{ "%.0f" % took.margin }} nA of margin from the W = 40 um, L = 4 um mirror at {{ took.point }}
in the run of section 2{% endif %}. W = 40 um, L = 4 um is kept.
{%- endif %}
{%- set found = rows | selectattr("name", "equalto", "residual_mc") | list %}
{%- set mc = found[0] if found else none %}
{%- if mc and mc.summaries %}

4.4 Monte Carlo
----------------
{%- for netlist in netlists %}
{%- set values = mc.points(netlist).values() | list %}
{%- if values and values[0] | length == 2 %}
{%- set low = values[0] | min %}{% set high = values[0] | max %}

On the {{ named[netlist] }} netlist the residual over 40 fixed-seed samples at
tt and 1.2 V had a mean of {{ "%.3g" % ((low + high) / 2) }} nA and a sigma of
{{ "%.3g" % ((high - low) / 6) }} nA, so mean +- 3 sigma spans
{{ "%.4g" % low }} nA to {{ "%.4g" % high }} nA.
{%- endif %}
{%- endfor %}
{%- endif %}

5 Probes outside CI
===================

The probes below were each run once on a copy of the project with the bench
changed as listed, to show that the benches resolve what they measure. They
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

6 Rows not measured
===================

The rows below have no figure in the run. Each is listed in signoff/pending.

.. list-table:: Rows without a figure
   :header-rows: 1

   * - Row
     - State in the run
{%- for row in rows if not row.summaries %}
   * - ``{{ row.name }}``
     - {{ row.status }}
{%- endfor %}

{% include "results/revision2.rst.j2" %}
