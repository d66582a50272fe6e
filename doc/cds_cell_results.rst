.. --------------------------------------------------------
.. cds_cell_results.rst    CDS cell rows, schematic and extracted
.. --------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2,
.. the run named in section 2 and the runs quoted in doc/cds_cell_results.toml;
.. not edited.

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

The cell is laid out as a matrix element. The row controls, ``vcasc``,
``vdd`` and ``vss`` cross it on metal 2 and ``col1`` and ``out`` run on
metal 3 from its bottom edge to its top, so cells abut in both directions and
the column block abuts under a column of cells. The switches stand in a row
under the buses. The memories and cascodes stand between the two storage
arrays in a tier over the buses, each sample switch under its array, and a
metal 4 sheet on ``vss`` covers the arrays and the memory gates. A p+ ring
and a p+ strip under the ``vss`` bus tap the NMOS devices, and an n-tap
beside each PMOS half taps its well. A drawn pfet on ``in`` adds the node
capacitance that the short wiring of the cell leaves off.

The sizes below are those of the runs in section 2. The storage on each
memory gate is given as the sweep's ``storage`` bench measured it on
``storage_array_cell``, which has the sizes of the cell's array in a
ring of its own, in ``signoff sim signoff/primlib.toml storage`` at ``c7e34e7``. The
figure holds the gate capacitance of the units and their overlaps and the
array's own extracted wiring, in inversion (gate at 1.0 V and 1.4 V), at every corner. The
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
     - 1 x 2 units of W = 8 um, L = 4 um,
       490 fF to 510 fF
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

The extracted figures come from ``signoff run signoff/cds_cell.toml`` at commit
``39a3091-dirty`` (signoff 1.6c, verdict OPEN),
at the five locked corners (tt at 27 C, ss and ff at -20 C and 85 C, all at
1.8 V). After extraction the benches run on the netlist that Magic extracts
from the cell's layout, with wiring capacitance. The schematic figures come from ``signoff sim
signoff/cds_cell.toml BENCH --schematic`` on the same commit, one run per
bench (cds_cell.sim.cds, cds_cell.sim.settle, cds_cell.sim.write, cds_cell.sim.step, cds_cell.sim.droop, cds_cell.sim.loop). Every bench places the cell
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
     - Worst, extracted
     - Worst, schematic
     - Margin
   * - ``supply_current``
     - at most 45 uA
     - 43.15 uA at ss_hot
     - 43.07 uA at ss_hot
     - 1.846 uA
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.003401 % at ss_hot previous_ua=0
     - 0.004898 % at ff_hot previous_ua=40
     - 0.9966 %
   * - ``residual``
     - at least -200, at most 200 nA
     - -162 nA at ss_hot vout=1.0
     - -121.2 nA at ss_hot vout=1.0
     - 37.95 nA
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - -352.9 nA at tt, 3sigma of 40 samples
     - -334 nA at tt, 3sigma of 40 samples
     - 647.1 nA
   * - ``step``
     - at least -5, at most 5 %
     - -0.6969 % at ss_hot step_ua=1 vout=1.0
     - 0.3402 % at ff_hot step_ua=1 vout=1.4
     - 4.303 %
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - -0.3139 % at ss_cold vout=1.0
     - -0.0892 % at ff_hot vout=1.0
     - 0.1861 %
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     - not measured
     -
   * - ``area`` (stretch)
     - at most 400 um2
     - 1503 um2 at the bounding box of cds_cell
     - not measured
     - -1103 um2
   * - ``read_settle``
     - at most 700 ns
     - 233 ns at ss_hot
     - 224 ns at ss_hot
     - 467 ns
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.43 mV at ff_hot
     - 2.457 mV at ff_hot
     - 17.57 mV
   * - ``vin_min``
     - at least 0.3 V
     - 0.6144 V at ff_hot
     - 0.5692 V at ff_hot
     - 0.3144 V
   * - ``vin_max``
     - at most 1.6 V
     - 1.278 V at ss_cold
     - 1.278 V at ss_cold
     - 0.3219 V
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3194 V at ff_hot
     - 0.307 V at ff_hot
     - 0.01942 V
   * - ``loop``
     - at least 45 deg
     - 53.66 deg at ff_cold
     - 53.53 deg at ff_cold
     - 8.66 deg
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.02014 uA at ff_hot
     - 0.0201 uA at ff_hot
     - 0.07986 uA
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01125 uA at ff_hot
     - -0.01127 uA at ff_hot
     - 0.08875 uA

The rows below moved by more than a quarter of their margin between the
schematic and the extracted netlist.

.. list-table:: Rows that moved
   :header-rows: 1

   * - Row
     - Cause
   * - ``residual``
     - Charge from the cascode drains into the storage gates. The extracted
       netlist of this run has 1 fF from casc2 to gate2 and
       1.01 fF from casc1 to gate1, most of it inside the sample switch,
       against the 490 fF to 510 fF of storage on each gate (section 1).
       Each drain moves from its write voltage to its read voltage (``col1`` or
       ``out``), so the stored currents move with vout, in the same sense as the
       mirror's own output conductance.
   * - ``droop``
     - The same coupling from casc2 into gate2. Memory 2's drain moves from its
       write voltage to vout at the read, which shows after extraction as
       -0.31 % at vout = 1.0 V and +0.22 % at 1.4 V.
       The row's figure includes the hold step (section 3.6).
   * - ``vin_min_empty``
     - The extracted pixel node carries the node capacitor and its wiring, so the
       charge it shares with an empty storage node dips it less. On the schematic netlist
       the dip reaches 0.307 V at ff_hot. The row is judged
       after extraction, where it is 0.319 V at ff_hot, a margin
       of 0.019 V.


3.1 supply_current
------------------

Largest phase-mean current into vdd over a CDS frame. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: supply_current (cds.idd_ua)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - -0.04659 to 43.07
     - -0.06932 to 42.98
   * - ss_cold
     - -0.03518 to 42.98
     - -0.0585 to 42.92
   * - ss_hot
     - -0.05634 to 43.15
     - -0.07683 to 43.07
   * - ff_cold
     - -0.03805 to 43.04
     - -0.06173 to 42.94
   * - ff_hot
     - -0.04066 to 43.02
     - -0.05855 to 42.93


3.2 write_settle
----------------

Current stored by a 200 ns write against a 2 us write, from an empty or a 40 uA memory. Each point is listed with
the least and greatest value printed there, in %.

.. list-table:: write_settle (settle.error_pct)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt previous_ua=0
     - -0.00265 to -0.002442
     - -0.00015 to 0.0001997
   * - tt previous_ua=40
     - -0.00255 to -0.002348
     - -0.0014 to 9.987e-05
   * - ss_cold previous_ua=0
     - -0.002245 to -0.002054
     - -5.001e-05 to 9.997e-05
   * - ss_cold previous_ua=40
     - -0.002254 to -0.002001
     - -0.0003499 to -0.0002001
   * - ss_hot previous_ua=0
     - -0.003401 to -0.003233
     - -0.0001993 to 0.001349
   * - ss_hot previous_ua=40
     - -0.003351 to -0.003041
     - -0.0001494 to 0.001499
   * - ff_cold previous_ua=0
     - -0.002399 to -0.001944
     - -9.997e-05 to 0.00075
   * - ff_cold previous_ua=40
     - -0.002449 to -0.0018
     - -0.0001999 to 5e-05
   * - ff_hot previous_ua=0
     - -0.003251 to -0.002288
     - 0.0009467 to 0.001799
   * - ff_hot previous_ua=40
     - -0.003391 to -0.003251
     - 0.0001994 to 0.004898


3.3 residual
------------

Output current with equal samples of a 20 uA pixel current, over the output compliance. Each point is listed with
the least and greatest value printed there, in nA.

.. list-table:: residual (cds.residual_na)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt vout=1.0
     - -108
     - -67.94
   * - tt vout=1.2
     - -27.73
     - -20.98
   * - tt vout=1.4
     - 125.5
     - 101
   * - ss_cold vout=1.0
     - -79.09
     - -42.07
   * - ss_cold vout=1.2
     - -25.53
     - -9.403
   * - ss_cold vout=1.4
     - 148.3
     - 102
   * - ss_hot vout=1.0
     - -162
     - -121.2
   * - ss_hot vout=1.2
     - -74.18
     - -60.85
   * - ss_hot vout=1.4
     - 111.9
     - 99.87
   * - ff_cold vout=1.0
     - -82.71
     - -45
   * - ff_cold vout=1.2
     - -5.055
     - -4.705
   * - ff_cold vout=1.4
     - 133
     - 96.16
   * - ff_hot vout=1.0
     - -113.3
     - -79.17
   * - ff_hot vout=1.2
     - -33.22
     - -22.6
   * - ff_hot vout=1.4
     - 132.9
     - 119.4


3.4 residual_mc
---------------

Mean +- 3 sigma of the residual over 40 fixed-seed mismatch samples. Each point is listed with
the least and greatest value printed there, in nA.

.. list-table:: residual_mc (cds.residual_na)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt, 3sigma of 40 samples
     - -352.9 to 261.7
     - -334 to 244.5


3.5 step
--------

Error of the output change for a 1 uA signal step, residual subtracted, over the output compliance. Each point is listed with
the least and greatest value printed there, in %.

.. list-table:: step (step.error_pct)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt step_ua=1 vout=1.0
     - -0.4668
     - 0.00724
   * - tt step_ua=1 vout=1.2
     - -0.3119
     - 0.1192
   * - tt step_ua=1 vout=1.4
     - -0.1561
     - 0.1759
   * - tt step_ua=-1 vout=1.0
     - -0.4488
     - 0.02439
   * - tt step_ua=-1 vout=1.2
     - -0.3026
     - 0.1186
   * - tt step_ua=-1 vout=1.4
     - -0.1581
     - 0.1667
   * - ss_cold step_ua=1 vout=1.0
     - -0.5129
     - -0.1025
   * - ss_cold step_ua=1 vout=1.2
     - -0.5805
     - -0.05164
   * - ss_cold step_ua=1 vout=1.4
     - -0.1942
     - 0.053
   * - ss_cold step_ua=-1 vout=1.0
     - -0.4963
     - -0.09811
   * - ss_cold step_ua=-1 vout=1.2
     - -0.6104
     - -0.05831
   * - ss_cold step_ua=-1 vout=1.4
     - -0.1848
     - 0.03553
   * - ss_hot step_ua=1 vout=1.0
     - -0.6969
     - -0.2102
   * - ss_hot step_ua=1 vout=1.2
     - -0.3391
     - 0.1227
   * - ss_hot step_ua=1 vout=1.4
     - -0.1426
     - 0.2574
   * - ss_hot step_ua=-1 vout=1.0
     - -0.6131
     - -0.1461
   * - ss_hot step_ua=-1 vout=1.2
     - -0.3153
     - 0.1164
   * - ss_hot step_ua=-1 vout=1.4
     - -0.1449
     - 0.229
   * - ff_cold step_ua=1 vout=1.0
     - -0.3997
     - -0.00123
   * - ff_cold step_ua=1 vout=1.2
     - -0.3085
     - 0.04624
   * - ff_cold step_ua=1 vout=1.4
     - -0.1428
     - 0.08123
   * - ff_cold step_ua=-1 vout=1.0
     - -0.3911
     - -0.01415
   * - ff_cold step_ua=-1 vout=1.2
     - -0.2964
     - 0.02781
   * - ff_cold step_ua=-1 vout=1.4
     - -0.1378
     - 0.05733
   * - ff_hot step_ua=1 vout=1.0
     - -0.3975
     - 0.1388
   * - ff_hot step_ua=1 vout=1.2
     - -0.2358
     - 0.264
   * - ff_hot step_ua=1 vout=1.4
     - -0.1098
     - 0.3402
   * - ff_hot step_ua=-1 vout=1.0
     - -0.3754
     - 0.1124
   * - ff_hot step_ua=-1 vout=1.2
     - -0.2326
     - 0.2149
   * - ff_hot step_ua=-1 vout=1.4
     - -0.1172
     - 0.277


3.6 droop
---------

Change of the current memory 2 alone delivers after 10 us of hold, against the current it held when its sample switch opened, at each end and the middle of the output compliance. Each point is listed with
the least and greatest value printed there, in %.

.. list-table:: droop (droop.droop_pct)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt vout=1.0
     - -0.2195
     - -0.0139
   * - tt vout=1.2
     - -0.01535
     - 0.01885
   * - tt vout=1.4
     - 0.161
     - 0.0357
   * - ss_cold vout=1.0
     - -0.3139
     - -0.0544
   * - ss_cold vout=1.2
     - -0.1825
     - -0.03055
   * - ss_cold vout=1.4
     - 0.1678
     - -0.0012
   * - ss_hot vout=1.0
     - -0.2487
     - -0.01815
   * - ss_hot vout=1.2
     - -0.04245
     - 0.04655
   * - ss_hot vout=1.4
     - 0.1163
     - 0.07515
   * - ff_cold vout=1.0
     - -0.194
     - -0.0272
   * - ff_cold vout=1.2
     - 0.01935
     - -0.00605
   * - ff_cold vout=1.4
     - 0.2229
     - 0.0076
   * - ff_hot vout=1.0
     - -0.2745
     - -0.0892
   * - ff_hot vout=1.2
     - -0.1064
     - -0.04205
   * - ff_hot vout=1.4
     - 0.0474
     - -0.0118

The row's figure is taken against the current written into memory 2
(``ipedestal``), so the step that this current takes when the sample switch
opens is counted as droop, which makes it the stricter figure. The bench
also prints that hold step against the written current
(``hold_step_pct``) and the droop over the hold against the current held
after the step (``after_step_pct``).

The figures that the bench prints beside the row's own are listed below, in %.

.. list-table:: droop, printed beside droop.droop_pct
   :header-rows: 1

   * - Point
     - ``hold_step_pct``, extracted
     - ``after_step_pct``, extracted
     - ``hold_step_pct``, schematic
     - ``after_step_pct``, schematic
   * - tt vout=1.0
     - -0.2147
     - -0.004911
     - -0.0088
     - -0.0051
   * - tt vout=1.2
     - -0.01045
     - -0.004901
     - 0.02395
     - -0.005099
   * - tt vout=1.4
     - 0.1658
     - -0.004892
     - 0.04085
     - -0.005148
   * - ss_cold vout=1.0
     - -0.3089
     - -0.004965
     - -0.0492
     - -0.005203
   * - ss_cold vout=1.2
     - -0.1776
     - -0.004959
     - -0.02535
     - -0.005201
   * - ss_cold vout=1.4
     - 0.1728
     - -0.004991
     - 0.004
     - -0.0052
   * - ss_hot vout=1.0
     - -0.2469
     - -0.001804
     - -0.01005
     - -0.008101
   * - ss_hot vout=1.2
     - -0.04065
     - -0.001801
     - 0.05465
     - -0.008096
   * - ss_hot vout=1.4
     - 0.118
     - -0.001748
     - 0.0833
     - -0.008143
   * - ff_cold vout=1.0
     - -0.1906
     - -0.003406
     - -0.0236
     - -0.003601
   * - ff_cold vout=1.2
     - 0.0228
     - -0.003449
     - -0.00245
     - -0.0036
   * - ff_cold vout=1.4
     - 0.2263
     - -0.003392
     - 0.0112
     - -0.0036
   * - ff_hot vout=1.0
     - -0.1772
     - -0.09742
     - 0.0179
     - -0.1071
   * - ff_hot vout=1.2
     - -0.009
     - -0.09736
     - 0.0652
     - -0.1072
   * - ff_hot vout=1.4
     - 0.1449
     - -0.09736
     - 0.09555
     - -0.1072


3.7 area
--------

Each point is listed with
the least and greatest value printed there, in um2.

.. list-table:: area (cds_cell.area_um2)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - the bounding box of cds_cell
     - 1503
     - none


3.8 read_settle
---------------

Time after r1 rises, memory 1 read alone, until out stays within 0.5 % of its final value. Each point is listed with
the least and greatest value printed there, in ns.

.. list-table:: read_settle (cds.read_settle_ns)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 211
     - 203
   * - ss_cold
     - 199
     - 190
   * - ss_hot
     - 233
     - 224
   * - ff_cold
     - 194
     - 187
   * - ff_hot
     - 227
     - 220


3.9 drain_shift
---------------

Change of each memory drain between the end of its write and the end of its read. Each point is listed with
the least and greatest value printed there, in mV.

.. list-table:: drain_shift (cds.drain_shift_mv)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.5849 to 1.334
     - 0.6033 to 1.376
   * - ss_cold
     - -1.569 to -0.094
     - -1.627 to -0.0998
   * - ss_hot
     - 0.0755 to 1.407
     - 0.043 to 1.427
   * - ff_cold
     - 1.042 to 1.314
     - 1.099 to 1.374
   * - ff_hot
     - 1.13 to 2.43
     - 1.117 to 2.457


3.10 vin_min
------------

Lowest pixel node voltage over the frame, writes into a memory that held current. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min (write.vin_min_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.6473
     - 0.5966
   * - ss_cold
     - 0.6832
     - 0.6301
   * - ss_hot
     - 0.6539
     - 0.6009
   * - ff_cold
     - 0.6444
     - 0.6001
   * - ff_hot
     - 0.6144
     - 0.5692


3.11 vin_max
------------

Highest pixel node voltage over the frame. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_max (write.vin_max_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 1.211 to 1.22
     - 1.17 to 1.17
   * - ss_cold
     - 1.268 to 1.278
     - 1.269 to 1.278
   * - ss_hot
     - 1.245 to 1.256
     - 1.204 to 1.205
   * - ff_cold
     - 1.184 to 1.186
     - 1.145 to 1.145
   * - ff_hot
     - 1.179 to 1.183
     - 1.129 to 1.13


3.12 vin_min_empty
------------------

Lowest pixel node voltage for the write into an empty memory. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min_empty (write.vin_min_empty_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.4261
     - 0.3644
   * - ss_cold
     - 0.4564
     - 0.3834
   * - ss_hot
     - 0.3671
     - 0.3632
   * - ff_cold
     - 0.416
     - 0.3568
   * - ff_hot
     - 0.3194
     - 0.307


3.13 loop
---------

Phase margin of the level-shifted mirror loop. Each point is listed with
the least and greatest value printed there, in deg.

.. list-table:: loop (loop.phase_margin_deg)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 54.23
     - 54.13
   * - ss_cold
     - 54.2
     - 53.55
   * - ss_hot
     - 54.62
     - 54.58
   * - ff_cold
     - 53.66
     - 53.53
   * - ff_hot
     - 54.72
     - 54.68


3.14 idle_vdd
-------------

Current into vdd while neither memory is written or read, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vdd (cds.idle_vdd_ua)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.0001686
     - 0.000169
   * - ss_cold
     - 5.049e-05
     - 5.092e-05
   * - ss_hot
     - 0.0007928
     - 0.0007459
   * - ff_cold
     - 9.369e-05
     - 9.413e-05
   * - ff_hot
     - 0.02014
     - 0.0201


3.15 idle_vpb
-------------

Current into vpb while r1 is low, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vpb (cds.idle_vpb_ua)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - -6.391e-05
     - -7.899e-05
   * - ss_cold
     - 2.234e-05
     - 8.54e-06
   * - ss_hot
     - -0.0004053
     - -0.0004306
   * - ff_cold
     - -1.4e-05
     - -2.598e-05
   * - ff_hot
     - -0.01125
     - -0.01127


4 Areas and capacitances
========================

Every figure in this section comes from ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty`` (signoff 1.6c, verdict
OPEN).
Revision 1's figures are those of its extracted cell, kept in
doc/revision1.toml (signoff run signoff/cds_cell.toml --only lvs,pex at 39a3091, the last commit with revision 1's layout).

4.1 Areas
---------

The areas are the bounding boxes that LVS reports, and the area row judges
the cell's. Two column blocks are signed off: ``cds_column`` at the cell's
pitch, with its difference mirror in one row, and ``cds_column_20`` at a
20 um pitch, with the mirror folded into four rows and the compensation array
into four rows of three units. A column block's area is printed and not
judged, and its share per cell is its area divided by the rows of the column.

.. list-table:: Areas
   :header-rows: 1

   * - Figure
     - Area
     - Run
   * - ``cds_cell``
     - 1502.6 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column``
     - 2545.0 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column`` per cell, 16 rows
     - 159.1 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_cell`` with that share, 16 rows
     - 1661.6 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column`` per cell, 256 rows
     - 9.9 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_cell`` with that share, 256 rows
     - 1512.5 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column_20``
     - 2350.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column_20`` per cell, 16 rows
     - 146.9 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - ``cds_column_20`` per cell, 256 rows
     - 9.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``

The first pass of the cell aimed at 1,000 um2 or less, which
``cds_cell`` misses
(missed, pending), and the stretch row at 400 um2
(missed, pending). Section 6 gives the attempts at a compact cell.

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
   * - memory 1, ``casc1`` to ``gate1``
     - 1.009 fF
     - 1.219 fF
     - at most 1.219 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - memory 2, ``casc2`` to ``gate2``
     - 1.001 fF
     - 1.066 fF
     - at most 1.066 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - pixel node, ``in``
     - 25.93 fF
       (15.69 fF wiring,
       10.24 fF capacitor at ss_cold, ``in`` = 0.683 V)
     - 24.24 fF
     - at least 24.24 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``

The node capacitor's figure comes from ``signoff sim signoff/cds_cell.toml node --at vin=0.614,0.644,0.647,0.654,0.683, biases from the vin_min figures of build/signoff/cds_cell at commit 39a3091-dirty``. The
table below gives it at each corner, with the hand value Cox W L at the oxide
thickness of the kit's pfet_01v8 models (4.23 nm), which
holds in strong inversion only.

.. list-table:: Node capacitor at each corner's low end
   :header-rows: 1

   * - Corner
     - ``in``
     - Simulated
     - Cox W L
     - Ratio
   * - tt
     - 0.647 V
     - 11.27 fF
     - 13.71 fF
     - 0.821
   * - ss_cold
     - 0.683 V
     - 10.24 fF
     - 13.71 fF
     - 0.747
   * - ss_hot
     - 0.654 V
     - 11.38 fF
     - 13.71 fF
     - 0.830
   * - ff_cold
     - 0.644 V
     - 11.12 fF
     - 13.71 fF
     - 0.811
   * - ff_hot
     - 0.614 V
     - 11.77 fF
     - 13.71 fF
     - 0.858

4.3 Moving lines into the storage gates
---------------------------------------

Every line that moves between a sample and its read couples charge into the
storage gate, and that charge moves the stored current. The row controls swing
between 0 V and ``vdd``, and their levels at the end of each sample and at
the start of its read are read from the timing include of the benches. A
control and its complement cancel only where they couple alike. The net
charge of the controls' swings on each gate is judged against at most
0.1 fC. ``col1`` and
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
   * - controls into ``gate1``, net charge
     - 0 fC
     - -0.01093 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``
   * - controls into ``gate2``, net charge
     - 0 fC
     - -0.001476 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``39a3091-dirty``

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
   * - ``gate1``
     - ``w1``
     - 0 aF
     - 38.8 aF
     - -1.8 V
   * - ``gate1``
     - ``w1_b``
     - 0 aF
     - 32.8 aF
     - +1.8 V
   * - ``gate1``
     - ``s1``
     - 93 aF
     - 181 aF
     - +0 V
   * - ``gate1``
     - ``s1_b``
     - 67 aF
     - 126 aF
     - +0 V
   * - ``gate1``
     - ``w2``
     - 0 aF
     - 30.3 aF
     - +0 V
   * - ``gate1``
     - ``w2_b``
     - 0 aF
     - 32.1 aF
     - +0 V
   * - ``gate1``
     - ``s2``
     - 0 aF
     - 30.5 aF
     - +0 V
   * - ``gate1``
     - ``s2_b``
     - 0 aF
     - 30.5 aF
     - +0 V
   * - ``gate1``
     - ``park``
     - 0 aF
     - 30.6 aF
     - +1.8 V
   * - ``gate1``
     - ``park_b``
     - 0 aF
     - 30.6 aF
     - -1.8 V
   * - ``gate1``
     - ``r1``
     - 0 aF
     - 30.7 aF
     - +1.8 V
   * - ``gate1``
     - ``r1_b``
     - 0 aF
     - 30.4 aF
     - -1.8 V
   * - ``gate1``
     - ``r2``
     - 0 aF
     - 30.7 aF
     - +1.8 V
   * - ``gate1``
     - ``r2_b``
     - 0 aF
     - 31.1 aF
     - -1.8 V
   * - ``gate1``
     - ``col1``
     - 38.4 aF
     - -
     - 
   * - ``gate1``
     - ``out``
     - 0 aF
     - 0 aF
     - 
   * - ``gate2``
     - ``w1``
     - 0 aF
     - 31.1 aF
     - +0 V
   * - ``gate2``
     - ``w1_b``
     - 0 aF
     - 25.8 aF
     - +0 V
   * - ``gate2``
     - ``s1``
     - 0 aF
     - 25.5 aF
     - +0 V
   * - ``gate2``
     - ``s1_b``
     - 0 aF
     - 25.4 aF
     - +0 V
   * - ``gate2``
     - ``w2``
     - 0 aF
     - 25.8 aF
     - -1.8 V
   * - ``gate2``
     - ``w2_b``
     - 0 aF
     - 25.6 aF
     - +1.8 V
   * - ``gate2``
     - ``s2``
     - 93.4 aF
     - 166 aF
     - +0 V
   * - ``gate2``
     - ``s2_b``
     - 68.3 aF
     - 115 aF
     - +0 V
   * - ``gate2``
     - ``park``
     - 0 aF
     - 25.7 aF
     - +1.8 V
   * - ``gate2``
     - ``park_b``
     - 0 aF
     - 25.8 aF
     - -1.8 V
   * - ``gate2``
     - ``r1``
     - 0 aF
     - 25.4 aF
     - +1.8 V
   * - ``gate2``
     - ``r1_b``
     - 0 aF
     - 25.6 aF
     - -1.8 V
   * - ``gate2``
     - ``r2``
     - 0 aF
     - 25.9 aF
     - +1.8 V
   * - ``gate2``
     - ``r2_b``
     - 0 aF
     - 26.3 aF
     - -1.8 V
   * - ``gate2``
     - ``col1``
     - 0 aF
     - -
     - 
   * - ``gate2``
     - ``out``
     - 37.3 aF
     - 0 aF
     - 

5 Revision 1
============

Revision 1 was a single cell of 6,846 um2 that held the
difference mirror and its compensation in every pixel. It met every row that
is measured here, and its layout was retired when the cell above, which
meets the same rows, took its name. The table below gives each row's worst
figure after extraction, revision 1's as its last results report printed it
(``signoff run signoff/cds_cell.toml`` at ``06244b8``) and the cell's from section 2.

.. list-table:: Rows of both revisions after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Revision 1, worst
     - Cell, worst (margin)
   * - ``supply_current``
     - at most 45 uA
     - 43.16 uA at ss_hot
     - 43.15 uA at ss_hot (1.846 uA)
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.004303 % at ss_hot previous_ua=40
     - -0.003401 % at ss_hot previous_ua=0 (0.9966 %)
   * - ``residual``
     - at least -200, at most 200 nA
     - -160.2 nA at ss_hot vout=1.0
     - -162 nA at ss_hot vout=1.0 (37.95 nA)
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - 308.8 nA at tt, 3sigma of 40 samples
     - -352.9 nA at tt, 3sigma of 40 samples (647.1 nA)
   * - ``step``
     - at least -5, at most 5 %
     - -0.9076 % at ss_hot step_ua=1 vout=1.0
     - -0.6969 % at ss_hot step_ua=1 vout=1.0 (4.303 %)
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - -0.3578 % at ss_cold vout=1.0
     - -0.3139 % at ss_cold vout=1.0 (0.1861 %)
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     - not measured
   * - ``area`` (stretch)
     - at most 400 um2
     - 6846 um2 at the bounding box of cds_cell
     - 1503 um2 at the bounding box of cds_cell (-1103 um2)
   * - ``read_settle``
     - at most 700 ns
     - 231 ns at ss_hot
     - 233 ns at ss_hot (467 ns)
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.242 mV at ff_hot
     - 2.43 mV at ff_hot (17.57 mV)
   * - ``vin_min``
     - at least 0.3 V
     - 0.6165 V at ff_hot
     - 0.6144 V at ff_hot (0.3144 V)
   * - ``vin_max``
     - at most 1.6 V
     - 1.324 V at ss_hot
     - 1.278 V at ss_cold (0.3219 V)
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3138 V at ff_hot
     - 0.3194 V at ff_hot (0.01942 V)
   * - ``loop``
     - at least 45 deg
     - 53 deg at ff_cold
     - 53.66 deg at ff_cold (8.66 deg)
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.02016 uA at ff_hot
     - 0.02014 uA at ff_hot (0.07986 uA)
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01125 uA at ff_hot
     - -0.01125 uA at ff_hot (0.08875 uA)

6 Compaction attempts
=====================

No compaction attempt has been run yet.


7 Rows not measured
===================

The rows below have no figure in the run. Each is listed in signoff/pending.

.. list-table:: Rows without a figure
   :header-rows: 1

   * - Row
     - State in the run
   * - ``pattern``
     - there is no [[bench]] named pattern yet
