.. --------------------------------------------------------
.. revision1_results.rst    revision 1 rows, kept as released
.. --------------------------------------------------------
.. Written by python3 -m primlib.report from templates/cds_cell_results.rst.j2
.. at commit ef4ecfa, from the run named in section 2 and the runs quoted in
.. doc/cds_cell_results.toml at that commit; kept unchanged since revision 2
.. became the release cell. Its generator is in the history at ef4ecfa.

==============================
CDS cell results, revision 1
==============================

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
``storage_array_memory``, which has the sizes of the cell's array, in
``signoff run signoff/primlib.toml`` at ``9bddb04``. The figure holds the gate
capacitance of the units and their overlaps and the array's own extracted
wiring, in inversion (gate at 1.0 V and 1.4 V), at every corner. The memory's own gate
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
     - 4 x 4 units of W = 2 um, L = 2 um,
       503 fF to 525 fF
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

The extracted figures come from ``signoff run signoff/cds_cell.toml`` at commit
``06244b8`` (signoff 1.6c, verdict OPEN),
at the five locked corners (tt at 27 C, ss and ff at -20 C and 85 C, all at
1.8 V). After extraction the benches run on the netlist that Magic extracts
from the cell's layout, with wiring capacitance. The schematic figures come from ``signoff sim
signoff/cds_cell.toml BENCH --schematic`` on the same commit, one run per
bench (cds_cell.sim.cds, cds_cell.sim.settle, cds_cell.sim.write, cds_cell.sim.step, cds_cell.sim.droop, cds_cell.sim.loop). The benches drive the cell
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
     - Worst, extracted
     - Worst, schematic
     - Margin
   * - ``supply_current``
     - at most 45 uA
     - 43.16 uA at ss_hot
     - 43.08 uA at ss_hot
     - 1.839 uA
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.004303 % at ss_hot previous_ua=40
     - 0.004797 % at ff_hot previous_ua=40
     - 0.9957 %
   * - ``residual``
     - at least -200, at most 200 nA
     - -160.2 nA at ss_hot vout=1.0
     - -125 nA at ss_hot vout=1.0
     - 39.83 nA
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - 308.8 nA at tt, 3sigma of 40 samples
     - -355.2 nA at tt, 3sigma of 40 samples
     - 691.2 nA
   * - ``step``
     - at least -5, at most 5 %
     - -0.9076 % at ss_hot step_ua=1 vout=1.0
     - 0.3945 % at ff_hot step_ua=1 vout=1.4
     - 4.092 %
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - -0.3578 % at ss_cold vout=1.0
     - 0.1024 % at ss_hot vout=1.4
     - 0.1422 %
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     - not measured
     -
   * - ``area`` (stretch)
     - at most 400 um2
     - 6846 um2 at the bounding box of cds_cell
     - not measured
     - -6446 um2
   * - ``read_settle``
     - at most 700 ns
     - 231 ns at ss_hot
     - 236 ns at ss_cold
     - 469 ns
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.242 mV at ff_hot
     - 2.247 mV at ff_hot
     - 17.76 mV
   * - ``vin_min``
     - at least 0.3 V
     - 0.6165 V at ff_hot
     - 0.5563 V at ff_hot
     - 0.3165 V
   * - ``vin_max``
     - at most 1.6 V
     - 1.324 V at ss_hot
     - 1.281 V at ss_cold
     - 0.2762 V
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3138 V at ff_hot
     - 0.2757 V at ff_hot
     - 0.0138 V
   * - ``loop``
     - at least 45 deg
     - 53 deg at ff_cold
     - 52.85 deg at ss_cold
     - 8.002 deg
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.02016 uA at ff_hot
     - 0.0201 uA at ff_hot
     - 0.07984 uA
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
     - Charge from the cascode drains into the storage gates. After shielding, the
       extracted netlist of this run has 1.07 fF from casc2 to gate2 and
       1.22 fF from casc1 to gate1, most of it inside the sample switch,
       against the 503 fF to 525 fF of storage on each gate (section 1).
       Each drain moves from its write voltage to its read voltage (the mirror
       input or out), so the stored currents move with vout, in the same sense as
       the mirror's own output conductance.
   * - ``residual_mc``
     - The sigma is 100 nA on the extracted netlist and 111 nA
       on the schematic netlist. The worst bound changed sign
       because the sample mean moved from -23 nA to 7.7 nA,
       1.9 times the scatter of a 40-sample mean (16 nA),
       likely because the extracted netlist orders its devices differently, so
       the fixed seeds draw other values for them.
   * - ``step``
     - At its worst point a 1 uA step reads 9.1 nA short on the
       extracted netlist (ss_hot step_ua=1 vout=1.0), against 3.9 nA long
       on the schematic netlist (ff_hot step_ua=1 vout=1.4). The cause was not
       traced, and the coupling into gate2 that moves the droop with vout is the
       likely one.
   * - ``droop``
     - The same coupling from casc2 into gate2. Memory 2's drain moves from its
       write voltage to vout at the read, which shows after extraction as
       -0.36 % at vout = 1.0 V and +0.18 % at 1.4 V.
       The row's figure includes the hold step (section 3.6).
   * - ``vin_min_empty``
     - The routed pixel node carries more wiring capacitance, so the charge it
       shares with an empty storage node dips it less. On the schematic netlist
       the dip reaches 0.276 V at ff_hot, below the limit. The row is judged
       after extraction, where it is 0.314 V at ff_hot, a margin
       of 0.014 V.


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
     - -0.02004 to 43.08
     - -0.01441 to 42.98
   * - ss_cold
     - -0.01694 to 42.97
     - -0.01397 to 42.92
   * - ss_hot
     - -0.02285 to 43.16
     - -0.01433 to 43.08
   * - ff_cold
     - -0.01746 to 43.05
     - -0.01394 to 42.94
   * - ff_hot
     - -0.005679 to 43.03
     - 0.004564 to 42.94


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
     - -0.003752 to -0.003382
     - -9.996e-05 to 4.993e-05
   * - tt previous_ua=40
     - -0.003752 to -0.0032
     - 0 to 0.0001997
   * - ss_cold previous_ua=0
     - -0.002856 to -0.002789
     - -0.00015 to -5.001e-05
   * - ss_cold previous_ua=40
     - -0.002856 to -0.002655
     - -0.0005501 to 0.0002999
   * - ss_hot previous_ua=0
     - -0.004253 to -0.004171
     - -0.0003984 to -0.0003497
   * - ss_hot previous_ua=40
     - -0.004303 to -0.004142
     - 4.98e-05 to 0.0009493
   * - ff_cold previous_ua=0
     - -0.003 to -0.002736
     - -0.00075 to 4.999e-05
   * - ff_cold previous_ua=40
     - -0.00295 to -0.002752
     - 0.0002999 to 0.0005
   * - ff_hot previous_ua=0
     - -0.004152 to -0.002632
     - -9.992e-05 to 0.00289
   * - ff_hot previous_ua=40
     - -0.004102 to -0.003794
     - 0.0001993 to 0.004797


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
     - -103.2
     - -68.81
   * - tt vout=1.2
     - -24.15
     - -21.05
   * - tt vout=1.4
     - 127.6
     - 101.5
   * - ss_cold vout=1.0
     - -70.73
     - -43.15
   * - ss_cold vout=1.2
     - -18.13
     - -9.725
   * - ss_cold vout=1.4
     - 152
     - 102.9
   * - ss_hot vout=1.0
     - -160.2
     - -125
   * - ss_hot vout=1.2
     - -71.52
     - -61.76
   * - ss_hot vout=1.4
     - 114.3
     - 100.6
   * - ff_cold vout=1.0
     - -76.63
     - -45.07
   * - ff_cold vout=1.2
     - -1.126
     - -4.676
   * - ff_cold vout=1.4
     - 134.7
     - 96.26
   * - ff_hot vout=1.0
     - -111.5
     - -79.16
   * - ff_hot vout=1.2
     - -32.35
     - -22.33
   * - ff_hot vout=1.4
     - 132.8
     - 119.7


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
     - -293.5 to 308.8
     - -355.2 to 309.3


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
     - -0.5764
     - 0.01267
   * - tt step_ua=1 vout=1.2
     - -0.4026
     - 0.1479
   * - tt step_ua=1 vout=1.4
     - -0.2378
     - 0.2183
   * - tt step_ua=-1 vout=1.0
     - -0.5516
     - 0.00626
   * - tt step_ua=-1 vout=1.2
     - -0.3906
     - 0.1189
   * - tt step_ua=-1 vout=1.4
     - -0.237
     - 0.1773
   * - ss_cold step_ua=1 vout=1.0
     - -0.6229
     - -0.1182
   * - ss_cold step_ua=1 vout=1.2
     - -0.6654
     - -0.05228
   * - ss_cold step_ua=1 vout=1.4
     - -0.2627
     - 0.0886
   * - ss_cold step_ua=-1 vout=1.0
     - -0.5948
     - -0.09049
   * - ss_cold step_ua=-1 vout=1.2
     - -0.6863
     - -0.03762
   * - ss_cold step_ua=-1 vout=1.4
     - -0.2565
     - 0.08491
   * - ss_hot step_ua=1 vout=1.0
     - -0.9076
     - -0.3403
   * - ss_hot step_ua=1 vout=1.2
     - -0.4721
     - 0.08359
   * - ss_hot step_ua=1 vout=1.4
     - -0.2389
     - 0.2662
   * - ss_hot step_ua=-1 vout=1.0
     - -0.795
     - -0.1947
   * - ss_hot step_ua=-1 vout=1.2
     - -0.4394
     - 0.1397
   * - ss_hot step_ua=-1 vout=1.4
     - -0.2344
     - 0.2845
   * - ff_cold step_ua=1 vout=1.0
     - -0.478
     - 0.03472
   * - ff_cold step_ua=1 vout=1.2
     - -0.3823
     - 0.08792
   * - ff_cold step_ua=1 vout=1.4
     - -0.2187
     - 0.1228
   * - ff_cold step_ua=-1 vout=1.0
     - -0.4652
     - -0.00498
   * - ff_cold step_ua=-1 vout=1.2
     - -0.3668
     - 0.0422
   * - ff_cold step_ua=-1 vout=1.4
     - -0.2079
     - 0.07531
   * - ff_hot step_ua=1 vout=1.0
     - -0.5176
     - 0.1722
   * - ff_hot step_ua=1 vout=1.2
     - -0.3512
     - 0.2995
   * - ff_hot step_ua=1 vout=1.4
     - -0.2202
     - 0.3945
   * - ff_hot step_ua=-1 vout=1.0
     - -0.4902
     - 0.1654
   * - ff_hot step_ua=-1 vout=1.2
     - -0.343
     - 0.2811
   * - ff_hot step_ua=-1 vout=1.4
     - -0.2235
     - 0.3356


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
     - -0.26
     - -0.0064
   * - tt vout=1.2
     - -0.0548
     - 0.03035
   * - tt vout=1.4
     - 0.1215
     - 0.0496
   * - ss_cold vout=1.0
     - -0.3578
     - -0.0574
   * - ss_cold vout=1.2
     - -0.2265
     - -0.02975
   * - ss_cold vout=1.4
     - 0.1188
     - 0.0059
   * - ss_hot vout=1.0
     - -0.3011
     - -0.01305
   * - ss_hot vout=1.2
     - -0.0849
     - 0.066
   * - ss_hot vout=1.4
     - 0.0782
     - 0.1024
   * - ff_cold vout=1.0
     - -0.2321
     - -0.02355
   * - ff_cold vout=1.2
     - -0.02135
     - -0.00195
   * - ff_cold vout=1.4
     - 0.1799
     - 0.01185
   * - ff_hot vout=1.0
     - -0.3133
     - -0.0681
   * - ff_hot vout=1.2
     - -0.1444
     - -0.01965
   * - ff_hot vout=1.4
     - 0.01035
     - 0.01065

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
     - -0.2549
     - -0.005063
     - -0.0009
     - -0.0055
   * - tt vout=1.2
     - -0.0497
     - -0.005103
     - 0.03585
     - -0.005498
   * - tt vout=1.4
     - 0.1266
     - -0.005094
     - 0.0551
     - -0.005497
   * - ss_cold vout=1.0
     - -0.3523
     - -0.005469
     - -0.05155
     - -0.005853
   * - ss_cold vout=1.2
     - -0.2211
     - -0.005412
     - -0.02385
     - -0.005901
   * - ss_cold vout=1.4
     - 0.1243
     - -0.005443
     - 0.01175
     - -0.005849
   * - ss_hot vout=1.0
     - -0.2989
     - -0.002257
     - -0.00465
     - -0.0084
   * - ss_hot vout=1.2
     - -0.0826
     - -0.002302
     - 0.0744
     - -0.008394
   * - ss_hot vout=1.4
     - 0.0805
     - -0.002298
     - 0.1109
     - -0.008441
   * - ff_cold vout=1.0
     - -0.2284
     - -0.003658
     - -0.01955
     - -0.004001
   * - ff_cold vout=1.2
     - -0.01765
     - -0.003701
     - 0.00205
     - -0.004
   * - ff_cold vout=1.4
     - 0.1835
     - -0.003693
     - 0.01585
     - -0.003999
   * - ff_hot vout=1.0
     - -0.2207
     - -0.09285
     - 0.0379
     - -0.106
   * - ff_hot vout=1.2
     - -0.05165
     - -0.0928
     - 0.0865
     - -0.1061
   * - ff_hot vout=1.4
     - 0.1032
     - -0.0928
     - 0.1168
     - -0.1061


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
     - 6846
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
     - 210
     - 200
   * - ss_cold
     - 198
     - 236
   * - ss_hot
     - 231
     - 221
   * - ff_cold
     - 193
     - 232
   * - ff_hot
     - 226
     - 216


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
     - 0.4189 to 1.185
     - 0.4288 to 1.206
   * - ss_cold
     - -1.841 to -0.2849
     - -1.907 to -0.3254
   * - ss_hot
     - -0.1364 to 1.278
     - -0.1913 to 1.262
   * - ff_cold
     - 0.853 to 1.123
     - 0.9103 to 1.171
   * - ff_hot
     - 0.9946 to 2.242
     - 0.9623 to 2.247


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
     - 0.6515
     - 0.5788
   * - ss_cold
     - 0.6894
     - 0.6108
   * - ss_hot
     - 0.6579
     - 0.5895
   * - ff_cold
     - 0.6489
     - 0.5814
   * - ff_hot
     - 0.6165
     - 0.5563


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
     - 1.252 to 1.272
     - 1.182 to 1.182
   * - ss_cold
     - 1.293 to 1.301
     - 1.271 to 1.281
   * - ss_hot
     - 1.29 to 1.324
     - 1.222 to 1.222
   * - ff_cold
     - 1.22 to 1.224
     - 1.153 to 1.153
   * - ff_hot
     - 1.229 to 1.25
     - 1.138 to 1.138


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
     - 0.4113
     - 0.3249
   * - ss_cold
     - 0.4368
     - 0.3374
   * - ss_hot
     - 0.3745
     - 0.3294
   * - ff_cold
     - 0.3969
     - 0.3133
   * - ff_hot
     - 0.3138
     - 0.2757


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
     - 53.56
     - 53.46
   * - ss_cold
     - 53.66
     - 52.85
   * - ss_hot
     - 53.94
     - 53.94
   * - ff_cold
     - 53
     - 52.86
   * - ff_hot
     - 54.04
     - 54.04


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
     - 0.0001689
   * - ss_cold
     - 5.04e-05
     - 5.079e-05
   * - ss_hot
     - 0.0007936
     - 0.0007458
   * - ff_cold
     - 9.368e-05
     - 9.406e-05
   * - ff_hot
     - 0.02016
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
     - -6.266e-05
     - -7.899e-05
   * - ss_cold
     - 2.343e-05
     - 8.537e-06
   * - ss_hot
     - -0.0004038
     - -0.0004306
   * - ff_cold
     - -1.296e-05
     - -2.598e-05
   * - ff_hot
     - -0.01125
     - -0.01127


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
     - ``residual``
     - ``droop``
     - ``write_settle``
   * - db21f72
     - 2 x 3 units
     - +840 nA at ff_cold vout=1.4
     - -1.22 % at ss_cold vout=1.0
     - -0.0033 % at ss_hot
   * - f50e94d
     - 4 x 4 units
     - -233 nA at ss_hot vout=1.0
     - -0.517 % at ss_cold vout=1.0
     - -0.0055 % at ff_hot
   * - 0587229
     - 4 x 4 units, shielded stubs
     - -160 nA at ss_hot vout=1.0
     - -0.358 % at ss_cold vout=1.0
     - -0.0043 % at ss_hot

The studies below were run outside CI with ``python3 -m primlib.study`` on a
copy of the project, on the schematic. Each table is copied from the study's
CSV in doc/studies/, whose note line names the commit and the runs.

4.1 Mismatch by device group
----------------------------

The residual's spread was measured with the mismatch of every transistor, and
again with the mismatch of one group of devices only. The mismatch of the
other devices is removed by giving the kit's transistors mult = 1e12, because
the kit uses mult only in its threshold mismatch term. The memories calibrate
themselves, so their own mismatch hardly reaches the output, and the mirror
carries almost all of the variance. The CSV was written by python3 -m primlib.study mismatch at commit 89d05c6: cds bench, schematic, tt, vout 1.2 V, 40 samples per group.

.. list-table:: Residual spread by group
   :header-rows: 1


   * - group
     - mean_na
     - sigma_na
     - variance_share
   * - all
     - -33.4
     - 108.8
     - 1.000
   * - mirror
     - -32.57
     - 108.1
     - 0.986
   * - memories
     - -19.96
     - 0.8519
     - 0.000
   * - switches
     - -21.24
     - 11.53
     - 0.011

4.2 Storage sizing
------------------

The storage array on each memory gate was varied, with the figures of the
droop bench after a 0.2 us hold (the hold step), after the 10 us hold of the
row, and of the settle bench, each at its worst corner and point. The CSV was
written by python3 -m primlib.study storage --size 1x1 --size 2x3 --size 4x4 at commit 46d002d: droop with t_hold 0.2 us and 10 us, and settle, schematic, five corners.

.. list-table:: Storage sizes tried
   :header-rows: 1


   * - storage
     - hold_step_pct
     - where
     - droop_pct
     - where
     - settle_pct
     - where
   * - 1 x 1
     - 0.611
     - ff_hot t_hold=0.2u vout=1.4
     - 0.46
     - ss_hot vout=1.4
     - -0.024
     - ff_hot previous_ua=40
   * - 2 x 3
     - 0.253
     - ff_hot t_hold=0.2u vout=1.4
     - 0.188
     - ss_hot vout=1.4
     - 0.013
     - ff_hot previous_ua=0
   * - 4 x 4
     - 0.117
     - ff_hot t_hold=0.2u vout=1.4
     - 0.102
     - ss_hot vout=1.4
     - 0.0048
     - ff_hot previous_ua=40

4.3 Mirror sizing
-----------------

The difference mirror was sized against three rows that pull apart: the
Monte Carlo residual wants a large gate, the loop's phase margin a small gate
capacitance, and the residual over the output compliance a low overdrive and
a long channel. Each size below was run with the same 3 uA sink and 3.7 pF of
compensation: the residual's mean +- 3 sigma over 40 samples at tt and 1.2 V,
the worst residual over the corners and output voltages, the lowest phase
margin and the slowest read. The CSV was written by python3 -m primlib.study mirror --size 20x2 --size 30x3 --size 40x4 at commit 9ae9ef9, on the schematic.

.. list-table:: Mirror sizes tried
   :header-rows: 1


   * - w_um
     - l_um
     - area_um2
     - mc_low_na
     - mc_high_na
     - residual_na
     - where
     - loop_deg
     - read_settle_ns
     - where
   * - 20
     - 2
     - 40
     - -714.8
     - 592.4
     - -249.4
     - ss_hot vout=1.0
     - 75.4
     - 99
     - ff_hot
   * - 30
     - 3
     - 90
     - -473
     - 412
     - -150.2
     - ss_hot vout=1.0
     - 65
     - 155
     - ff_hot
   * - 40
     - 4
     - 160
     - -355.2
     - 309.3
     - -125
     - ss_hot vout=1.0
     - 52.8
     - 236
     - ss_cold

W = 20 um, L = 2 um misses the residual over the compliance on the schematic
already, because its output conductance is the largest. W = 30 um, L = 3 um
meets every row with more phase margin, but leaves
50 nA of residual margin on the schematic at ss_hot vout=1.0, and extraction
took 35 nA of margin from the W = 40 um, L = 4 um mirror at ss_hot vout=1.0
in the run of section 2. W = 40 um, L = 4 um is kept.

4.4 Monte Carlo
----------------

On the extracted netlist the residual over 40 fixed-seed samples at
tt and 1.2 V had a mean of 7.66 nA and a sigma of
100 nA, so mean +- 3 sigma spans
-293.5 nA to 308.8 nA.

On the schematic netlist the residual over 40 fixed-seed samples at
tt and 1.2 V had a mean of -22.9 nA and a sigma of
111 nA, so mean +- 3 sigma spans
-355.2 nA to 309.3 nA.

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
   * - write settling resolves an unsettled write
     - ``settle`` with a 10 ns write in place of 200 ns, at tt
     - ``error_pct`` -35.8 % and -38.1 % from an empty memory, -5.01 % and -5.02 % from 40 uA, against -0.0001 % to 0.0002 % with the 200 ns write
     - ``signoff sim signoff/cds_cell.toml settle --schematic --corner tt`` at ``62d6f73``
   * - the time step resolves the pixel node dip
     - ``write`` with a 0.05 ns maximum step, at tt and ff_hot
     - ``vin_min_empty_v`` 0.3248 V at tt and 0.2755 V at ff_hot, against 0.3249 V and 0.2757 V with the bench's own step
     - ``signoff sim signoff/cds_cell.toml write --schematic --corner tt,ff_hot`` at ``62d6f73``

6 Rows not measured
===================

The rows below have no figure in the run. Each is listed in signoff/pending.

.. list-table:: Rows without a figure
   :header-rows: 1

   * - Row
     - State in the run
   * - ``pattern``
     - there is no [[bench]] named pattern yet

7 Revision 2 pixel and column
=============================

Revision 2 splits the cell into ``cds_pixel``, which is repeated in every
pixel, and ``cds_column``, one block at the foot of each column. Both are
signed off for DRC, LVS and extraction in the same run as revision 1's
``cds_cell``, whose extracted netlist gives the reference capacitances. The rows of the specification run on the pair outside CI, and
section 7.4 gives them. Every figure in sections 7.1 to 7.3 comes from ``signoff run signoff/cds_cell.toml`` at ``06244b8`` (signoff 1.6c, verdict
OPEN).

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
     - 1502.6 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column``
     - 2545.0 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column`` per pixel, 16 rows
     - 159.1 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_pixel`` with that share, 16 rows
     - 1661.6 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column`` per pixel, 256 rows
     - 9.9 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_pixel`` with that share, 256 rows
     - 1512.5 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column_20``
     - 2350.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column_20`` per pixel, 16 rows
     - 146.9 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - ``cds_column_20`` per pixel, 256 rows
     - 9.2 um2
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``

This first pass of the pixel aims at 1,000 um2 or less, which
``cds_pixel`` misses
(missed, pending). Its width is held by the column block,
which takes the pixel's width and whose difference mirror is one row of four
fingers a side, each with its end dummies, in its own ring. Its height is the
lower switch row, the band of 17 buses with the heights of local
tracks beside them, and the storage tier, where the memories and cascodes
stand beside the storage arrays with their sample switches under them. The
primitives keep their own metal 2 buses, so the pixel's buses run beside them
and not over them. Compaction towards the 400 um2 row is a later step, and it
needs a narrower mirror arrangement in the column block as well.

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
   * - memory 1, ``casc1`` to ``gate1``
     - 1.009 fF
     - 1.219 fF
     - at most 1.219 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - memory 2, ``casc2`` to ``gate2``
     - 1.001 fF
     - 1.066 fF
     - at most 1.066 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - pixel node, ``in``
     - 25.84 fF
       (15.69 fF wiring,
       10.14 fF capacitor at ss_cold, ``in`` = 0.689 V)
     - 24.24 fF
     - at least 24.24 fF
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``

The node capacitor's figure comes from ``signoff sim signoff/cds_cell.toml node --at vin=0.616,0.649,0.651,0.658,0.689, biases from the vin_min figures of build/signoff/cds_cell at commit 06244b8``. The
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
     - 0.651 V
     - 11.23 fF
     - 13.71 fF
     - 0.819
   * - ss_cold
     - 0.689 V
     - 10.14 fF
     - 13.71 fF
     - 0.740
   * - ss_hot
     - 0.658 V
     - 11.35 fF
     - 13.71 fF
     - 0.828
   * - ff_cold
     - 0.649 V
     - 11.06 fF
     - 13.71 fF
     - 0.806
   * - ff_hot
     - 0.616 V
     - 11.76 fF
     - 13.71 fF
     - 0.857

7.3 Moving lines into the storage gates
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
     - Revision 2
     - Revision 1
     - Bound
     - Verdict
     - Run
   * - controls into ``gate1``, net charge
     - 0 fC
     - -0.01093 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``
   * - controls into ``gate2``, net charge
     - 0 fC
     - -0.001476 fC
     - magnitude at most 0.1 fC
     - pass
     - ``signoff run signoff/cds_cell.toml`` at ``06244b8``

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
     - 32 aF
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

7.4 Rows on the pixel and its column block
------------------------------------------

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
   * - ``cds_cell-revision2``
     - ``cds_column``, the mirror in one row, at the pixel's width
     - ``signoff run signoff/revision2.toml`` at ``4895690`` (signoff 1.6c, verdict OPEN)
   * - ``cds_cell-revision2_20``
     - ``cds_column_20``, the mirror folded into four rows, at the 20 um pitch, its ``out`` line jogged to the pixel's
     - ``signoff run signoff/revision2.toml -D build=revision2_20`` at ``06244b8`` (signoff 1.6c, verdict OPEN)

The table below gives each row's worst figure and margin beside revision 1's,
from ``signoff run signoff/cds_cell.toml`` at ``06244b8``. A row that a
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
     - ``cds_cell-revision2``, worst (margin)
     - ``cds_cell-revision2_20``, worst (margin)
   * - ``supply_current``
     - at most 45 uA
     - 43.16 uA at ss_hot (1.839 uA)
     - 43.15 uA at ss_hot (1.846 uA, met)
     - 43.16 uA at ss_hot (1.841 uA, met)
   * - ``write_settle``
     - at least -1, at most 1 %
     - -0.004303 % at ss_hot previous_ua=40 (0.9957 %)
     - -0.003351 % at ss_hot previous_ua=0 (0.9966 %, met)
     - -0.003501 % at ss_hot previous_ua=0 (0.9965 %, met)
   * - ``residual``
     - at least -200, at most 200 nA
     - -160.2 nA at ss_hot vout=1.0 (39.83 nA)
     - -162.1 nA at ss_hot vout=1.0 (37.95 nA, met)
     - -168.3 nA at ss_hot vout=1.0 (31.72 nA, met)
   * - ``residual_mc``
     - at least -1000, at most 1000 nA
     - 308.8 nA at tt, 3sigma of 40 samples (691.2 nA)
     - -320.7 nA at tt, 3sigma of 40 samples (679.3 nA, met)
     - -373.9 nA at tt, 3sigma of 40 samples (626.1 nA, met)
   * - ``step``
     - at least -5, at most 5 %
     - -0.9076 % at ss_hot step_ua=1 vout=1.0 (4.092 %)
     - -0.697 % at ss_hot step_ua=1 vout=1.0 (4.303 %, met)
     - -0.6959 % at ss_hot step_ua=1 vout=1.0 (4.304 %, met)
   * - ``droop``
     - at least -0.5, at most 0.5 %
     - -0.3578 % at ss_cold vout=1.0 (0.1422 %)
     - -0.3139 % at ss_cold vout=1.0 (0.1861 %, met)
     - -0.3139 % at ss_cold vout=1.0 (0.1861 %, met)
   * - ``pattern``
     - at least 0, at most 0
     - not measured
     - there is no [[bench]] named pattern yet
     - there is no [[bench]] named pattern yet
   * - ``area`` (stretch)
     - at most 400 um2
     - 6846 um2 at the bounding box of cds_cell (-6446 um2)
     - 4050 um2 at the bounding box of cds_cell (-3650 um2, missed)
     - 6966 um2 at the bounding box of cds_cell (-6566 um2, missed)
   * - ``read_settle``
     - at most 700 ns
     - 231 ns at ss_hot (469 ns)
     - 233 ns at ss_hot (467 ns, met)
     - 235 ns at ss_hot (465 ns, met)
   * - ``drain_shift``
     - at least -20, at most 20 mV
     - 2.242 mV at ff_hot (17.76 mV)
     - 2.43 mV at ff_hot (17.57 mV, met)
     - 2.532 mV at ff_hot (17.47 mV, met)
   * - ``vin_min``
     - at least 0.3 V
     - 0.6165 V at ff_hot (0.3165 V)
     - 0.6144 V at ff_hot (0.3144 V, met)
     - 0.6145 V at ff_hot (0.3145 V, met)
   * - ``vin_max``
     - at most 1.6 V
     - 1.324 V at ss_hot (0.2762 V)
     - 1.278 V at ss_cold (0.3219 V, met)
     - 1.278 V at ss_cold (0.3219 V, met)
   * - ``vin_min_empty``
     - at least 0.3 V
     - 0.3138 V at ff_hot (0.0138 V)
     - 0.3195 V at ff_hot (0.01948 V, met)
     - 0.3197 V at ff_hot (0.01973 V, met)
   * - ``loop``
     - at least 45 deg
     - 53 deg at ff_cold (8.002 deg)
     - 53.67 deg at ff_cold (8.671 deg, met)
     - 53.67 deg at ff_cold (8.666 deg, met)
   * - ``idle_vdd``
     - at most 0.1 uA
     - 0.02016 uA at ff_hot (0.07984 uA)
     - 0.02014 uA at ff_hot (0.07986 uA, met)
     - 0.01985 uA at ff_hot (0.08015 uA, met)
   * - ``idle_vpb``
     - at least -0.1, at most 0.1 uA
     - -0.01125 uA at ff_hot (0.08875 uA)
     - -0.01125 uA at ff_hot (0.08875 uA, met)
     - -0.01105 uA at ff_hot (0.08895 uA, met)

