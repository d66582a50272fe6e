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
``storage_array_cell``, which has the sizes of the cell's array in a
ring of its own, in ``signoff sim signoff/primlib.toml storage`` at ``8d08788``. The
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
     - 1 x 2 units of W = 5.25 um, L = 5.7 um,
       458 fF to 476 fF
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
``3aa8e14`` (signoff 1.6c, verdict OPEN),
at the five locked corners (tt at 27 C, ss and ff at -20 C and 85 C, all at
1.8 V). After extraction the benches run on the netlist that Magic extracts
from the cell's layout, with wiring capacitance. The schematic figures come from ``signoff sim
signoff/cds_cell.toml BENCH --schematic`` on the same cells and benches, one run per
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
     - 43.14 uA at ss_hot
     - 43.08 uA at ss_hot
     - 1.861 uA
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.01708 % at ff_hot previous_ua=0
     - -0.003648 % at ff_hot previous_ua=0
     - 0.9829 %
   * - ``residual``
     - at least -200, at most 200 nA
     - -162 nA at ss_hot vout=1.0
     - -126.4 nA at ss_hot vout=1.0
     - 38 nA
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - -392.5 nA at tt, 3sigma of 40 samples
     - -382.1 nA at tt, 3sigma of 40 samples
     - 607.5 nA
   * - ``step``
     - at least -5, at most 5 %
     - -0.6179 % at ss_hot step_ua=1 vout=1.0
     - 0.4268 % at ff_hot step_ua=1 vout=1.4
     - 4.382 %
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - 0.3473 % at ff_cold vout=1.4
     - -0.101 % at ff_hot vout=1.0
     - 0.1527 %
   * - ``pattern``
     - at least 0, at most 0
     - 0  at tt
     - not measured
     - 0 
   * - ``area`` (stretch)
     - at most 400 um2
     - 400 um2 at the bounding box of cds_cell
     - not measured
     - 0 um2
   * - ``read_settle``
     - at most 700 ns
     - 235 ns at ss_hot
     - 225 ns at ss_hot
     - 465 ns
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.505 mV at ff_hot
     - 2.575 mV at ff_hot
     - 17.5 mV
   * - ``vin_min``
     - at least 0.3 V
     - 0.6047 V at ff_hot
     - 0.5778 V at ff_hot
     - 0.3047 V
   * - ``vin_max``
     - at most 1.6 V
     - 1.278 V at ss_cold
     - 1.278 V at ss_cold
     - 0.3219 V
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3514 V at ff_hot
     - 0.335 V at ff_hot
     - 0.05139 V
   * - ``loop``
     - at least 45 deg
     - 53.63 deg at ff_cold
     - 53.72 deg at ff_cold
     - 8.633 deg
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.01985 uA at ff_hot
     - 0.01981 uA at ff_hot
     - 0.08015 uA
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01106 uA at ff_hot
     - -0.01108 uA at ff_hot
     - 0.08894 uA

The rows below moved by more than a quarter of their margin between the
schematic and the extracted netlist.

.. list-table:: Rows that moved
   :header-rows: 1

   * - Row
     - Cause
   * - ``residual``
     - Charge from the cascode drains into the storage gates. The extracted
       netlist of this run has 0.975 fF from casc2 to gate2 and
       1.07 fF from casc1 to gate1, most of it inside the sample switch,
       against the 458 fF to 476 fF of storage on each gate (section 1).
       Each drain moves from its write voltage to its read voltage (``col1`` or
       ``out``), so the stored currents move with vout, in the same sense as the
       mirror's own output conductance.
   * - ``droop``
     - The same coupling from casc2 into gate2. Memory 2's drain moves from its
       write voltage to vout at the read, which shows after extraction as
       -0.21 % at vout = 1.0 V and +0.35 % at 1.4 V.
       The row's figure includes the hold step (section 3.6).
   * - ``vin_min_empty``
     - The extracted pixel node carries the node capacitor and its wiring, so the
       charge it shares with an empty storage node dips it less. On the schematic netlist
       the dip reaches 0.335 V at ff_hot. The row is judged
       after extraction, where it is 0.351 V at ff_hot, a margin
       of 0.051 V.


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
     - -0.08887 to 43.06
     - -0.1036 to 42.99
   * - ss_cold
     - -0.07237 to 42.96
     - -0.08652 to 42.93
   * - ss_hot
     - -0.1026 to 43.14
     - -0.1164 to 43.08
   * - ff_cold
     - -0.07661 to 43.02
     - -0.09113 to 42.95
   * - ff_hot
     - -0.08822 to 43.01
     - -0.09962 to 42.94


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
     - -0.01583 to -0.004788
     - -0.0012 to 0
   * - tt previous_ua=40
     - -0.01598 to -0.004888
     - -0.002246 to -0.0008498
   * - ss_cold previous_ua=0
     - -0.01406 to -0.004596
     - -0.0002499 to 0.0006002
   * - ss_cold previous_ua=40
     - -0.01456 to -0.004397
     - -0.0006002 to -9.995e-05
   * - ss_hot previous_ua=0
     - -0.01529 to -0.005674
     - -0.0005976 to 0.0003498
   * - ss_hot previous_ua=40
     - -0.01584 to -0.005177
     - -0.000249 to 0.0001999
   * - ff_cold previous_ua=0
     - -0.01453 to -0.004243
     - -0.001 to 0
   * - ff_cold previous_ua=40
     - -0.01513 to -0.004443
     - -0.00015 to -4.998e-05
   * - ff_hot previous_ua=0
     - -0.01708 to -0.003683
     - -0.003648 to 0.001345
   * - ff_hot previous_ua=40
     - -0.01523 to -0.005676
     - -0.0007497 to 4.983e-05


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
     - -106.1
     - -71.25
   * - tt vout=1.2
     - -24.61
     - -25.18
   * - tt vout=1.4
     - 129.9
     - 96.09
   * - ss_cold vout=1.0
     - -78.18
     - -45.13
   * - ss_cold vout=1.2
     - -24.07
     - -13.16
   * - ss_cold vout=1.4
     - 153.1
     - 97.42
   * - ss_hot vout=1.0
     - -162
     - -126.4
   * - ss_hot vout=1.2
     - -73.44
     - -67.12
   * - ss_hot vout=1.4
     - 114.8
     - 94.02
   * - ff_cold vout=1.0
     - -80.68
     - -48.13
   * - ff_cold vout=1.2
     - -1.303
     - -8.503
   * - ff_cold vout=1.4
     - 138.1
     - 91.32
   * - ff_hot vout=1.0
     - -112.7
     - -82.51
   * - ff_hot vout=1.2
     - -32.04
     - -26.89
   * - ff_hot vout=1.4
     - 134.8
     - 114.1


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
     - -392.5 to 347.6
     - -382.1 to 289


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
     - -0.4114
     - 0.02877
   * - tt step_ua=1 vout=1.2
     - -0.2535
     - 0.1419
   * - tt step_ua=1 vout=1.4
     - -0.0936
     - 0.1992
   * - tt step_ua=-1 vout=1.0
     - -0.3723
     - 0.02051
   * - tt step_ua=-1 vout=1.2
     - -0.2271
     - 0.115
   * - tt step_ua=-1 vout=1.4
     - -0.07203
     - 0.1619
   * - ss_cold step_ua=1 vout=1.0
     - -0.4544
     - -0.1084
   * - ss_cold step_ua=1 vout=1.2
     - -0.5291
     - -0.06149
   * - ss_cold step_ua=1 vout=1.4
     - -0.1277
     - 0.04848
   * - ss_cold step_ua=-1 vout=1.0
     - -0.4402
     - -0.1023
   * - ss_cold step_ua=-1 vout=1.2
     - -0.5678
     - -0.06161
   * - ss_cold step_ua=-1 vout=1.4
     - -0.1235
     - 0.03272
   * - ss_hot step_ua=1 vout=1.0
     - -0.6179
     - -0.2295
   * - ss_hot step_ua=1 vout=1.2
     - -0.2564
     - 0.1058
   * - ss_hot step_ua=1 vout=1.4
     - -0.057
     - 0.2415
   * - ss_hot step_ua=-1 vout=1.0
     - -0.5338
     - -0.1097
   * - ss_hot step_ua=-1 vout=1.2
     - -0.2327
     - 0.1544
   * - ss_hot step_ua=-1 vout=1.4
     - -0.05656
     - 0.2626
   * - ff_cold step_ua=1 vout=1.0
     - -0.3407
     - -0.0092
   * - ff_cold step_ua=1 vout=1.2
     - -0.249
     - 0.03954
   * - ff_cold step_ua=1 vout=1.4
     - -0.0767
     - 0.07271
   * - ff_cold step_ua=-1 vout=1.0
     - -0.3522
     - -0.01311
   * - ff_cold step_ua=-1 vout=1.2
     - -0.255
     - 0.02947
   * - ff_cold step_ua=-1 vout=1.4
     - -0.08926
     - 0.05873
   * - ff_hot step_ua=1 vout=1.0
     - -0.2883
     - 0.226
   * - ff_hot step_ua=1 vout=1.2
     - -0.1248
     - 0.3521
   * - ff_hot step_ua=1 vout=1.4
     - 0.0053
     - 0.4268
   * - ff_hot step_ua=-1 vout=1.0
     - -0.2669
     - 0.1259
   * - ff_hot step_ua=-1 vout=1.2
     - -0.122
     - 0.2286
   * - ff_hot step_ua=-1 vout=1.4
     - -0.00153
     - 0.2925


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
     - -0.1129
     - -0.0155
   * - tt vout=1.2
     - 0.09785
     - 0.0176
   * - tt vout=1.4
     - 0.2807
     - 0.0346
   * - ss_cold vout=1.0
     - -0.2132
     - -0.0559
   * - ss_cold vout=1.2
     - -0.0777
     - -0.0318
   * - ss_cold vout=1.4
     - 0.2856
     - -0.0021
   * - ss_hot vout=1.0
     - -0.145
     - -0.0198
   * - ss_hot vout=1.2
     - 0.06715
     - 0.04535
   * - ss_hot vout=1.4
     - 0.2311
     - 0.0742
   * - ff_cold vout=1.0
     - -0.0847
     - -0.0291
   * - ff_cold vout=1.2
     - 0.1358
     - -0.00775
   * - ff_cold vout=1.4
     - 0.3473
     - 0.0061
   * - ff_hot vout=1.0
     - -0.1596
     - -0.101
   * - ff_hot vout=1.2
     - 0.0131
     - -0.0536
   * - ff_hot vout=1.4
     - 0.1721
     - -0.0232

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
     - -0.1077
     - -0.005206
     - -0.0101
     - -0.005401
   * - tt vout=1.2
     - 0.1031
     - -0.005195
     - 0.02295
     - -0.005349
   * - tt vout=1.4
     - 0.2859
     - -0.005185
     - 0.04
     - -0.005398
   * - ss_cold vout=1.0
     - -0.2079
     - -0.005311
     - -0.05045
     - -0.005453
   * - ss_cold vout=1.2
     - -0.07245
     - -0.005254
     - -0.0263
     - -0.005501
   * - ss_cold vout=1.4
     - 0.2908
     - -0.005285
     - 0.00335
     - -0.00545
   * - ss_hot vout=1.0
     - -0.1406
     - -0.004406
     - -0.0112
     - -0.008601
   * - ss_hot vout=1.2
     - 0.07155
     - -0.004397
     - 0.05395
     - -0.008595
   * - ss_hot vout=1.4
     - 0.2354
     - -0.00434
     - 0.0828
     - -0.008593
   * - ff_cold vout=1.0
     - -0.0811
     - -0.003603
     - -0.02535
     - -0.003751
   * - ff_cold vout=1.2
     - 0.1394
     - -0.003595
     - -0.00395
     - -0.0038
   * - ff_cold vout=1.4
     - 0.351
     - -0.003637
     - 0.00985
     - -0.00375
   * - ff_hot vout=1.0
     - -0.0531
     - -0.1066
     - 0.01255
     - -0.1135
   * - ff_hot vout=1.2
     - 0.1197
     - -0.1065
     - 0.06005
     - -0.1136
   * - ff_hot vout=1.4
     - 0.2789
     - -0.1065
     - 0.09055
     - -0.1136


3.7 pattern
-----------

Cells of the 4 x 4 array whose read difference misses the written step. Each point is listed with
the least and greatest value printed there, in counts.

.. list-table:: pattern (pattern.errors)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0
     - none
   * - ss_cold
     - 0
     - none
   * - ss_hot
     - 0
     - none
   * - ff_cold
     - 0
     - none
   * - ff_hot
     - 0
     - none


3.8 area
--------

Each point is listed with
the least and greatest value printed there, in um2.

.. list-table:: area (cds_cell.area_um2)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - the bounding box of cds_cell
     - 400
     - none


3.9 read_settle
---------------

Time after r1 rises, memory 1 read alone, until out stays within 0.5 % of its final value. Each point is listed with
the least and greatest value printed there, in ns.

.. list-table:: read_settle (cds.read_settle_ns)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 213
     - 204
   * - ss_cold
     - 199
     - 191
   * - ss_hot
     - 235
     - 225
   * - ff_cold
     - 195
     - 187
   * - ff_hot
     - 229
     - 221


3.10 drain_shift
----------------

Change of each memory drain between the end of its write and the end of its read. Each point is listed with
the least and greatest value printed there, in mV.

.. list-table:: drain_shift (cds.drain_shift_mv)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.5437 to 1.436
     - 0.604 to 1.495
   * - ss_cold
     - -1.601 to 0.2484
     - -1.627 to 0.2587
   * - ss_hot
     - 0.0241 to 1.467
     - 0.0436 to 1.511
   * - ff_cold
     - 1.008 to 1.464
     - 1.101 to 1.537
   * - ff_hot
     - 1.07 to 2.505
     - 1.121 to 2.575


3.11 vin_min
------------

Lowest pixel node voltage over the frame, writes into a memory that held current. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min (write.vin_min_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.638
     - 0.6064
   * - ss_cold
     - 0.674
     - 0.6396
   * - ss_hot
     - 0.6428
     - 0.6098
   * - ff_cold
     - 0.637
     - 0.6092
   * - ff_hot
     - 0.6047
     - 0.5778


3.12 vin_max
------------

Highest pixel node voltage over the frame. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_max (write.vin_max_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 1.176 to 1.181
     - 1.169 to 1.169
   * - ss_cold
     - 1.267 to 1.278
     - 1.27 to 1.278
   * - ss_hot
     - 1.206 to 1.212
     - 1.203 to 1.203
   * - ff_cold
     - 1.152 to 1.154
     - 1.144 to 1.144
   * - ff_hot
     - 1.131 to 1.136
     - 1.128 to 1.128


3.13 vin_min_empty
------------------

Lowest pixel node voltage for the write into an empty memory. Each point is listed with
the least and greatest value printed there, in V.

.. list-table:: vin_min_empty (write.vin_min_empty_v)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.4342
     - 0.3929
   * - ss_cold
     - 0.4645
     - 0.4154
   * - ss_hot
     - 0.4073
     - 0.3927
   * - ff_cold
     - 0.4245
     - 0.3871
   * - ff_hot
     - 0.3514
     - 0.335


3.14 loop
---------

Phase margin of the level-shifted mirror loop. Each point is listed with
the least and greatest value printed there, in deg.

.. list-table:: loop (loop.phase_margin_deg)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 54.3
     - 54.4
   * - ss_cold
     - 53.85
     - 53.78
   * - ss_hot
     - 54.78
     - 54.93
   * - ff_cold
     - 53.63
     - 53.72
   * - ff_hot
     - 54.83
     - 54.96


3.15 idle_vdd
-------------

Current into vdd while neither memory is written or read, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vdd (cds.idle_vdd_ua)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - 0.000166
     - 0.0001664
   * - ss_cold
     - 5.036e-05
     - 5.081e-05
   * - ss_hot
     - 0.000776
     - 0.0007384
   * - ff_cold
     - 9.214e-05
     - 9.257e-05
   * - ff_hot
     - 0.01985
     - 0.01981


3.16 idle_vpb
-------------

Current into vpb while r1 is low, leakage only. Each point is listed with
the least and greatest value printed there, in uA.

.. list-table:: idle_vpb (cds.idle_vpb_ua)
   :header-rows: 1

   * - Point
     - Extracted
     - Schematic
   * - tt
     - -6.022e-05
     - -7.648e-05
   * - ss_cold
     - 2.397e-05
     - 9.271e-06
   * - ss_hot
     - -0.0003981
     - -0.0004246
   * - ff_cold
     - -1.132e-05
     - -2.44e-05
   * - ff_hot
     - -0.01106
     - -0.01108


4 Areas and capacitances
========================

Every figure in this section comes from ``signoff run signoff/cds_cell.toml`` at ``3aa8e14`` (signoff 1.6c, verdict
OPEN).
Revision 1's figures are those of its extracted cell, kept in
doc/revision1.toml (signoff run signoff/cds_cell.toml --only lvs,pex at 39a3091, the last commit with revision 1's layout).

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
     - 400.0 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column``
     - 2358.6 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column`` per cell, 16 rows
     - 147.4 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_cell`` with that share, 16 rows
     - 547.4 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column`` per cell, 256 rows
     - 9.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_cell`` with that share, 256 rows
     - 409.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column_first``
     - 2545.0 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column_first`` per cell, 16 rows
     - 159.1 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - ``cds_column_first`` per cell, 256 rows
     - 9.9 um2
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``

The first pass of the cell aimed at 1,000 um2 or less, which
``cds_cell`` meets
(pass), and the stretch row at 400 um2
(pass). Section 6 gives the attempts at a compact cell.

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
     - 1.069 fF
     - 1.219 fF
     - at most 1.219 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - memory 2, ``casc2`` to ``gate2``
     - 0.9749 fF
     - 1.066 fF
     - at most 1.066 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - pixel node, ``in``
     - 27.43 fF
       (9.971 fF wiring,
       17.46 fF capacitor at ss_cold, ``in`` = 0.674 V)
     - 24.24 fF
     - at least 24.24 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``

The node capacitor's figure comes from ``signoff sim signoff/cds_cell.toml node --at vin=0.605,0.637,0.638,0.643,0.674, biases from the vin_min figures of build/signoff/cds_cell at commit 3aa8e14``. The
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
     - 0.638 V
     - 19.26 fF
     - 23.51 fF
     - 0.819
   * - ss_cold
     - 0.674 V
     - 17.46 fF
     - 23.51 fF
     - 0.743
   * - ss_hot
     - 0.643 V
     - 19.46 fF
     - 23.51 fF
     - 0.828
   * - ff_cold
     - 0.637 V
     - 18.97 fF
     - 23.51 fF
     - 0.807
   * - ff_hot
     - 0.605 V
     - 20.13 fF
     - 23.51 fF
     - 0.856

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
     - -0.03256 fC
     - -0.01093 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - controls into ``gate2``, net charge
     - -0.01442 fC
     - -0.001476 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``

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
     - 54.4 aF
     - 38.8 aF
     - -1.8 V
   * - ``gate1``
     - ``w1_b``
     - 45 aF
     - 32.8 aF
     - +1.8 V
   * - ``gate1``
     - ``s1``
     - 117 aF
     - 181 aF
     - +0 V
   * - ``gate1``
     - ``s1_b``
     - 120 aF
     - 126 aF
     - +0 V
   * - ``gate1``
     - ``w2``
     - 36.4 aF
     - 30.3 aF
     - +0 V
   * - ``gate1``
     - ``w2_b``
     - 30.3 aF
     - 32.1 aF
     - +0 V
   * - ``gate1``
     - ``s2``
     - 34 aF
     - 30.5 aF
     - +0 V
   * - ``gate1``
     - ``s2_b``
     - 28.8 aF
     - 30.5 aF
     - +0 V
   * - ``gate1``
     - ``park``
     - 30.5 aF
     - 30.6 aF
     - +1.8 V
   * - ``gate1``
     - ``park_b``
     - 40.2 aF
     - 30.6 aF
     - -1.8 V
   * - ``gate1``
     - ``r1``
     - 35 aF
     - 30.7 aF
     - +1.8 V
   * - ``gate1``
     - ``r1_b``
     - 34.7 aF
     - 30.4 aF
     - -1.8 V
   * - ``gate1``
     - ``r2``
     - 31.9 aF
     - 30.7 aF
     - +1.8 V
   * - ``gate1``
     - ``r2_b``
     - 31.1 aF
     - 31.1 aF
     - -1.8 V
   * - ``gate1``
     - ``col1``
     - 22.1 aF
     - -
     - 
   * - ``gate1``
     - ``out``
     - 13.7 aF
     - 0 aF
     - 
   * - ``gate2``
     - ``w1``
     - 36.4 aF
     - 31.1 aF
     - +0 V
   * - ``gate2``
     - ``w1_b``
     - 38.5 aF
     - 25.8 aF
     - +0 V
   * - ``gate2``
     - ``s1``
     - 36.8 aF
     - 25.5 aF
     - +0 V
   * - ``gate2``
     - ``s1_b``
     - 30.3 aF
     - 25.4 aF
     - +0 V
   * - ``gate2``
     - ``w2``
     - 41.7 aF
     - 25.8 aF
     - -1.8 V
   * - ``gate2``
     - ``w2_b``
     - 41 aF
     - 25.6 aF
     - +1.8 V
   * - ``gate2``
     - ``s2``
     - 115 aF
     - 166 aF
     - +0 V
   * - ``gate2``
     - ``s2_b``
     - 121 aF
     - 115 aF
     - +0 V
   * - ``gate2``
     - ``park``
     - 31.7 aF
     - 25.7 aF
     - +1.8 V
   * - ``gate2``
     - ``park_b``
     - 36.3 aF
     - 25.8 aF
     - -1.8 V
   * - ``gate2``
     - ``r1``
     - 32.7 aF
     - 25.4 aF
     - +1.8 V
   * - ``gate2``
     - ``r1_b``
     - 32.7 aF
     - 25.6 aF
     - -1.8 V
   * - ``gate2``
     - ``r2``
     - 30.2 aF
     - 25.9 aF
     - +1.8 V
   * - ``gate2``
     - ``r2_b``
     - 32.9 aF
     - 26.3 aF
     - -1.8 V
   * - ``gate2``
     - ``col1``
     - 0 aF
     - -
     - 
   * - ``gate2``
     - ``out``
     - 33.9 aF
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
     - 43.14 uA at ss_hot (1.861 uA)
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.004303 % at ss_hot previous_ua=40
     - -0.01708 % at ff_hot previous_ua=0 (0.9829 %)
   * - ``residual``
     - at least -200, at most 200 nA
     - -160.2 nA at ss_hot vout=1.0
     - -162 nA at ss_hot vout=1.0 (38 nA)
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - 308.8 nA at tt, 3sigma of 40 samples
     - -392.5 nA at tt, 3sigma of 40 samples (607.5 nA)
   * - ``step``
     - at least -5, at most 5 %
     - -0.9076 % at ss_hot step_ua=1 vout=1.0
     - -0.6179 % at ss_hot step_ua=1 vout=1.0 (4.382 %)
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - -0.3578 % at ss_cold vout=1.0
     - 0.3473 % at ff_cold vout=1.4 (0.1527 %)
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     - 0  at tt (0 )
   * - ``area`` (stretch)
     - at most 400 um2
     - 6846 um2 at the bounding box of cds_cell
     - 400 um2 at the bounding box of cds_cell (0 um2)
   * - ``read_settle``
     - at most 700 ns
     - 231 ns at ss_hot
     - 235 ns at ss_hot (465 ns)
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.242 mV at ff_hot
     - 2.505 mV at ff_hot (17.5 mV)
   * - ``vin_min``
     - at least 0.3 V
     - 0.6165 V at ff_hot
     - 0.6047 V at ff_hot (0.3047 V)
   * - ``vin_max``
     - at most 1.6 V
     - 1.324 V at ss_hot
     - 1.278 V at ss_cold (0.3219 V)
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3138 V at ff_hot
     - 0.3514 V at ff_hot (0.05139 V)
   * - ``loop``
     - at least 45 deg
     - 53 deg at ff_cold
     - 53.63 deg at ff_cold (8.633 deg)
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.02016 uA at ff_hot
     - 0.01985 uA at ff_hot (0.08015 uA)
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01125 uA at ff_hot
     - -0.01106 uA at ff_hot (0.08894 uA)

6 Compaction attempts
=====================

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
   * - first pass, adopted first
     - 45.81 um x 32.80 um = 1502.6 um2
     - 64 um2, 1 x 2 units of 8 um x 4 um
     - 1.01 fF, 1 fF
     - 25.93 fF
     - area
     - primitives placed whole under one ring with a bus band between two rows and gaps between instances, at the width of the one-row column block
     - ``signoff run signoff/cds_cell.toml`` at ``8e2fbc5, on the tree before it was committed``
   * - release cell, 59.9 um2 of storage per gate
     - 20.00 um x 20.00 um = 400.0 um2
     - 59.85 um2, 1 x 2 units of 5.25 um x 5.7 um drawn as one finger
     - 1.07 fF, 0.975 fF
     - 27.43 fF
     - none
     - fills 20 um in both directions: seven switch columns at a 1.72 um pitch with the node capacitor and load, and the arrays either side of the 4.6 um memory strip, set the width; 21 metal 2 heights and the 10.5 um storage finger set the height
     - ``signoff run signoff/cds_cell.toml`` at ``3aa8e14``
   * - storage of 47.9 um2 per gate
     - 20.00 um x 19.52 um = 390.3 um2
     - 47.88 um2, 1 x 2 units of 4.2 um x 5.7 um drawn as one finger
     - 1.07 fF, 0.975 fF
     - 27.43 fF
     - none
     - node as its 9.97 fF of wiring plus the release cell's capacitor of the same size (17.46 fF); the memory and cascode strip, 10.5 um tall with both L = 4 um memories, sets the tier once the arrays are shorter than it, so the smaller storage saves 9.7 um2 of box and costs 0.07 % of droop margin
     - ``make variant VARIANT=compact48, with the loop row from signoff sim signoff/variant.toml loop -D build=compact48`` at ``8d08788``

The rows of each attempt are listed below with their worst figure.

.. list-table:: first pass, adopted first
   :header-rows: 1

   * - Row
     - Worst
   * - ``supply_current``
     - 43.15 uA at ss_hot
   * - ``write_settle``
     - -0.003401 % at ss_hot previous_ua=0
   * - ``residual``
     - -162.1 nA at ss_hot vout=1.0
   * - ``residual_mc``
     - -352.9 nA at tt, 3sigma of 40 samples
   * - ``step``
     - -0.6969 % at ss_hot step_ua=1 vout=1.0
   * - ``droop``
     - -0.3139 % at ss_cold vout=1.0
   * - ``area``
     - 1503 um2 at the bounding box of cds_cell
   * - ``read_settle``
     - 233 ns at ss_hot
   * - ``drain_shift``
     - 2.43 mV at ff_hot
   * - ``vin_min``
     - 0.6144 V at ff_hot
   * - ``vin_max``
     - 1.278 V at ss_cold
   * - ``vin_min_empty``
     - 0.3194 V at ff_hot
   * - ``loop``
     - 53.66 deg at ff_cold
   * - ``idle_vdd``
     - 0.02014 uA at ff_hot
   * - ``idle_vpb``
     - -0.01125 uA at ff_hot

.. list-table:: release cell, 59.9 um2 of storage per gate
   :header-rows: 1

   * - Row
     - Worst
   * - ``supply_current``
     - 43.14 uA at ss_hot
   * - ``write_settle``
     - -0.01708 % at ff_hot previous_ua=0
   * - ``residual``
     - -162 nA at ss_hot vout=1.0
   * - ``residual_mc``
     - -392.5 nA at tt, 3sigma of 40 samples
   * - ``step``
     - -0.6179 % at ss_hot step_ua=1 vout=1.0
   * - ``droop``
     - 0.3473 % at ff_cold vout=1.4
   * - ``read_settle``
     - 235 ns at ss_hot
   * - ``drain_shift``
     - 2.505 mV at ff_hot
   * - ``vin_min``
     - 0.6047 V at ff_hot
   * - ``vin_max``
     - 1.278 V at ss_cold
   * - ``vin_min_empty``
     - 0.3514 V at ff_hot
   * - ``loop``
     - 53.63 deg at ff_cold
   * - ``idle_vdd``
     - 0.01985 uA at ff_hot
   * - ``idle_vpb``
     - -0.01106 uA at ff_hot
   * - ``pattern``
     - 0  at tt, and 0 at the four other corners
   * - ``area``
     - 400 um2 at the bounding box of cds_cell

.. list-table:: storage of 47.9 um2 per gate
   :header-rows: 1

   * - Row
     - Worst
   * - ``supply_current``
     - 43.15 uA at ss_hot
   * - ``write_settle``
     - -0.01957 % at ff_hot previous_ua=40
   * - ``residual``
     - -169.4 nA at ss_hot vout=1.0
   * - ``residual_mc``
     - -392.7 nA at tt, 3sigma of 40 samples
   * - ``step``
     - -0.6702 % at ss_cold step_ua=-1 vout=1.2
   * - ``droop``
     - 0.4156 % at ff_cold vout=1.4
   * - ``read_settle``
     - 235 ns at ss_hot
   * - ``drain_shift``
     - 2.499 mV at ff_hot
   * - ``vin_min``
     - 0.6054 V at ff_hot
   * - ``vin_max``
     - 1.279 V at ss_cold
   * - ``vin_min_empty``
     - 0.3825 V at ff_hot
   * - ``idle_vdd``
     - 0.01985 uA at ff_hot
   * - ``idle_vpb``
     - -0.01106 uA at ff_hot
   * - ``loop``
     - 53.64 deg at ff_cold
   * - ``area``
     - 390.3 um2 at the bounding box of cds_cell



7 Probes outside CI
===================

The probes below were each run once on a copy of the project with the bench
changed as listed, to show that the bench resolves what it measures. They
are not part of CI.

.. list-table:: Probes of the benches
   :header-rows: 1

   * - Probe
     - Change to the bench
     - Figure
     - Run
   * - the pattern bench's 10 ns step limit over the hold resolves the reads
     - ``pattern`` with a 1 ns maximum step, at tt, on the extracted array of the first-pass cell (ngspice on the run's own deck with the step limit taken out), in a working copy whose array and bench are those of 86c0681
     - every cell's error within 0.011 nA of the bench's own (worst -3.185 nA against -3.188 nA), in 473 s of one core against 81 s
     - ``signoff sim signoff/cds_cell.toml pattern --corner tt`` at ``86c0681``

8 Rows not measured
===================


Every row has a figure in the run.
