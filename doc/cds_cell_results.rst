.. ------------------------------------------------------------------------
.. cds_cell_results.rst    CDS cell rows, schematic and extracted
.. ------------------------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2
.. and the run named in section 2; not edited.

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
     - 6 units of W = 2 um, L = 2 um, about 185 fF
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

The figures after extraction come from ``signoff run signoff/cds_cell.toml`` at commit
``9b4a496`` (signoff 1.6c, verdict OPEN),
on the schematic netlists at the five locked corners (tt at 27 C, ss
and ff at -20 C and 85 C, all at 1.8 V). The benches drive the cell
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
after extraction. A negative margin is a miss.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Worst, schematic
     - Margin
   * - ``supply_current``
     - at most 45 uA
     - 43.11 uA at ss_hot
     - 1.892 uA
   * - ``write_settle``
     - at least -1, at most 1 %
     - 0.01299 % at ff_hot previous_ua=0
     - 0.987 %
   * - ``residual``
     - at least -200, at most 200 nA
     - 153 nA at ff_hot vout=1.4
     - 47 nA
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - -359.9 nA at tt, 3sigma of 40 samples
     - 640.1 nA
   * - ``step``
     - at least -5, at most 5 %
     - not measured
     -
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - not measured
     -
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     -
   * - ``area`` (stretch)
     - at most 400 um2
     - not measured
     -
   * - ``read_settle``
     - at most 700 ns
     - 236 ns at ss_cold
     - 464 ns
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.27 mV at ff_hot
     - 17.73 mV
   * - ``vin_min``
     - at least 0.3 V
     - 0.5574 V at ff_hot
     - 0.2574 V
   * - ``vin_max``
     - at most 1.6 V
     - 1.286 V at ss_cold
     - 0.3144 V
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.4178 V at ff_hot
     - 0.1178 V
   * - ``loop``
     - at least 45 deg
     - not measured
     -
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.0201 uA at ff_hot
     - 0.0799 uA
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01127 uA at ff_hot
     - 0.08873 uA


3.1 supply_current
------------------

Largest phase-mean current into vdd over a CDS frame. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: supply_current (cds.idd_ua)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - -0.01399 to 43
   * - ss_cold
     - -0.01364 to 42.91
   * - ss_hot
     - -0.01392 to 43.11
   * - ff_cold
     - -0.01372 to 42.94
   * - ff_hot
     - 0.004938 to 42.93


3.2 write_settle
----------------

Current stored by a 200 ns write against a 2 us write, from an empty or a 40 uA memory. Each point is listed with
the least and greatest value printed there, in %.

.. list-table:: write_settle (settle.error_pct)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt previous_ua=0
     - -0.003847 to -0.0006987
   * - tt previous_ua=40
     - -0.0003993 to 0.001349
   * - ss_cold previous_ua=0
     - -9.998e-05 to 0.0002001
   * - ss_cold previous_ua=40
     - -0.0003499 to 0.002751
   * - ss_hot previous_ua=0
     - 0.0004478 to 0.0004992
   * - ss_hot previous_ua=40
     - -0.0003981 to 0.004842
   * - ff_cold previous_ua=0
     - -0.00195 to 0.0002499
   * - ff_cold previous_ua=40
     - -0.00015 to 0.00015
   * - ff_hot previous_ua=0
     - 0.01023 to 0.01299
   * - ff_hot previous_ua=40
     - -0.01283 to 0.01085


3.3 residual
------------

Output current with equal samples of a 20 uA pixel current, over the output compliance. Each point is listed with
the least and greatest value printed there, in nA.

.. list-table:: residual (cds.residual_na)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt vout=1.0
     - -69.24
   * - tt vout=1.2
     - -20.14
   * - tt vout=1.4
     - 103.2
   * - ss_cold vout=1.0
     - -43.61
   * - ss_cold vout=1.2
     - -9.051
   * - ss_cold vout=1.4
     - 105
   * - ss_hot vout=1.0
     - -125.6
   * - ss_hot vout=1.2
     - -60.3
   * - ss_hot vout=1.4
     - 103.3
   * - ff_cold vout=1.0
     - -45.41
   * - ff_cold vout=1.2
     - -4.088
   * - ff_cold vout=1.4
     - 97.41
   * - ff_hot vout=1.0
     - -47.44
   * - ff_hot vout=1.2
     - 10.31
   * - ff_hot vout=1.4
     - 153


3.4 residual_mc
---------------

Mean +- 3 sigma of the residual over 40 fixed-seed mismatch samples. Each point is listed with
the least and greatest value printed there, in nA.

.. list-table:: residual_mc (cds.residual_na)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt, 3sigma of 40 samples
     - -359.9 to 293.1


3.5 read_settle
---------------

Time after r1 rises, memory 1 read alone, until out stays within 0.5 % of its final value. Each point is listed with
the least and greatest value printed there, in ns.

.. list-table:: read_settle (cds.read_settle_ns)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 200
   * - ss_cold
     - 236
   * - ss_hot
     - 221
   * - ff_cold
     - 233
   * - ff_hot
     - 216


3.6 drain_shift
---------------

Change of each memory drain between the end of its write and the end of its read. Each point is listed with
the least and greatest value printed there, in mV.

.. list-table:: drain_shift (cds.drain_shift_mv)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 0.4019 to 1.182
   * - ss_cold
     - -1.9 to -0.3151
   * - ss_hot
     - -0.2608 to 1.197
   * - ff_cold
     - 0.9114 to 1.174
   * - ff_hot
     - 0.8625 to 2.27


3.7 vin_min
-----------

Lowest pixel node voltage over the frame, writes into a memory that held current. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min (write.vin_min_v)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 0.5798
   * - ss_cold
     - 0.612
   * - ss_hot
     - 0.5908
   * - ff_cold
     - 0.5827
   * - ff_hot
     - 0.5574


3.8 vin_max
-----------

Highest pixel node voltage over the frame. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_max (write.vin_max_v)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 1.182 to 1.182
   * - ss_cold
     - 1.28 to 1.286
   * - ss_hot
     - 1.221 to 1.222
   * - ff_cold
     - 1.153 to 1.153
   * - ff_hot
     - 1.138 to 1.139


3.9 vin_min_empty
-----------------

Lowest pixel node voltage for the write into an empty memory. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min_empty (write.vin_min_empty_v)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 0.4864
   * - ss_cold
     - 0.5135
   * - ss_hot
     - 0.4901
   * - ff_cold
     - 0.4751
   * - ff_hot
     - 0.4178


3.10 idle_vdd
-------------

Current into vdd while neither memory is written or read, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vdd (cds.idle_vdd_ua)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - 0.000169
   * - ss_cold
     - 5.093e-05
   * - ss_hot
     - 0.000746
   * - ff_cold
     - 9.419e-05
   * - ff_hot
     - 0.0201


3.11 idle_vpb
-------------

Current into vpb while r1 is low, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vpb (cds.idle_vpb_ua)
   :header-rows: 1

   * - Point
     - Schematic
   * - tt
     - -7.899e-05
   * - ss_cold
     - 8.537e-06
   * - ss_hot
     - -0.0004306
   * - ff_cold
     - -2.598e-05
   * - ff_hot
     - -0.01127


4 Probes outside CI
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

5 Rows not measured
===================

The rows below have no figure in the run. Each is listed in signoff/pending.

.. list-table:: Rows without a figure
   :header-rows: 1

   * - Row
     - State in the run
   * - ``step``
     - there is no [[bench]] named step yet
   * - ``droop``
     - there is no [[bench]] named droop yet
   * - ``pattern``
     - there is no [[bench]] named pattern yet
   * - ``area``
     - not run
   * - ``loop``
     - there is no [[bench]] named loop yet
