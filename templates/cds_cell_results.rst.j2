.. --------------------------------------------------------
.. cds_cell_results.rst    CDS cell rows, schematic and extracted
.. --------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2
.. and the run named in section 2; not edited.
{% set named = {"layout": "extracted", "schematic": "schematic"} %}
{%- set causes = {
  "residual": "Charge from the cascode drains into the storage gates: after shielding, 1.07 fF from casc2 to gate2 and 1.22 fF from casc1 to gate1 remain, most of it inside the sample switch, against about 630 fF on each gate. Each drain moves from its write voltage to its read voltage (the mirror input or out), so the stored currents move with vout, in the same sense as the mirror's own output conductance.",
  "residual_mc": "The spread is the same on both netlists (sigma about 100 nA). The worst bound changed sign because the sample mean moved from -23 nA to +8 nA, about twice the scatter of a 40-sample mean (16 nA), likely because the extracted netlist orders its devices differently, so the fixed seeds draw other values for them.",
  "step": "A 1 uA step reads 9 nA short at 1.0 V after extraction, against 4 nA long on the schematic. The cause was not traced; the coupling into gate2 that moves the droop with vout is the likely one.",
  "droop": "The same coupling from casc2 into gate2: memory 2's drain moves from its write voltage to vout at the read, which shows as -0.36 % at 1.0 V and +0.18 % at 1.4 V.",
  "vin_min_empty": "The routed pixel node carries more wiring capacitance, so the charge it shares with an empty storage node dips it less. On the schematic the dip reaches 0.276 V at ff_hot, below 0.3 V; the row is judged after extraction, where it is 0.314 V, so its margin is thin.",
} %}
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

The sizes below are those of the runs in section 2.

.. list-table:: Main sizes
   :header-rows: 1

   * - Element
     - Size
   * - memories
     - W = 3 um, L = 4 um, 2 fingers, one matched row with the cascodes
   * - cascodes
     - W = 4 um, L = 0.5 um, gate at ``vcasc`` = 1.45 V
   * - storage on each memory gate
     - 16 units of W = 2 um, L = 2 um, about 500 fF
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
{%- if causes %}

The rows below moved by more than a quarter of their margin between the
schematic and the extracted netlist.

.. list-table:: Rows that moved
   :header-rows: 1

   * - Row
     - Cause
{%- for name, cause in causes.items() %}
   * - ``{{ name }}``
     - {{ cause }}
{%- endfor %}
{%- endif %}

{% for row in rows if row.summaries %}
{%- set title = "3." ~ loop.index ~ " " ~ row.name %}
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

{% endfor %}
4 Studies
=========

The sizings below were tried after extraction for the droop and residual
rows, each in a whole run of ``signoff run signoff/cds_cell.toml``. The first
layout had 2 x 3 storage units per gate and no shields, the second added the
vss bus between the gate2 and drain buses of the memory row, a supply bus
between each switch's two sides and 4 x 4 storage units, and the third the
keep-out and vss shields of the storage stubs in the channel.

.. list-table:: Storage and shielding tried after extraction, worst corner
   :header-rows: 1

   * - Commit
     - Storage per gate
     - Residual
     - Droop
     - Write settle
   * - db21f72
     - 2 x 3 units, about 270 fF with the memory
     - +840 nA (ff_cold, 1.4 V)
     - -1.22 % (ss_cold, 1.0 V)
     - -0.0033 % (ss_hot)
   * - f50e94d
     - 4 x 4 units, about 590 fF
     - -233 nA (ss_hot, 1.0 V)
     - -0.517 % (ss_cold, 1.0 V)
     - -0.0055 % (ff_hot)
   * - 0587229
     - 4 x 4 units, shielded stubs
     - -160 nA (ss_hot, 1.0 V)
     - -0.358 % (ss_cold, 1.0 V)
     - -0.0043 % (ss_hot)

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


W = 20 um, L = 2 um misses the residual over the compliance on the schematic
already, because its output conductance is the largest. W = 30 um, L = 3 um
meets every row with more phase margin, but leaves 50 nA of residual margin
on the schematic, and extraction took 35 nA from the W = 40 um, L = 4 um
mirror at the same point. W = 40 um, L = 4 um is kept.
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

Two probes were run once with ``signoff sim signoff/cds_cell.toml BENCH
--schematic`` on copies of the benches, to show that the benches resolve what
they measure. They are not part of CI, and their figures are listed below.

.. list-table:: Probes of the benches
   :header-rows: 1

   * - Probe
     - Change to the bench
     - Figure
   * - write settling resolves an unsettled write
     - ``settle`` with a 10 ns write in place of 200 ns, at tt
     - ``error_pct`` -3.95 % and -3.94 % from an empty memory, -2.30 % from
       40 uA, against at most 0.005 % with the 200 ns write
   * - the time step resolves the pixel node dip
     - ``write`` with a 0.05 ns maximum step, at tt and ff_hot
     - ``vin_min_empty_v`` 0.486 V at tt and 0.417 V at ff_hot, against
       0.486 V and 0.418 V with the bench's own step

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
