.. --------------------------------------------------------
.. crossings.rst    CDS cell and primitives at the range crossings
.. --------------------------------------------------------
.. Written by python3 -m primlib.report.crossings from templates/crossings.rst.j2,
.. the runs named in section 2 and the causes in doc/crossings.toml;
.. not edited.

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
   * - ``ss_low_cold``
     - ss
     - low
     - -20 C
     - 1.80 V
   * - ``ss_low_hot``
     - ss
     - low
     - 85 C
     - 1.80 V
   * - ``ff_high_cold``
     - ff
     - high
     - -20 C
     - 1.80 V
   * - ``ff_high_hot``
     - ff
     - high
     - 85 C
     - 1.80 V
   * - ``sf_cold``
     - sf
     - nominal
     - -20 C
     - 1.80 V
   * - ``sf_hot``
     - sf
     - nominal
     - 85 C
     - 1.80 V
   * - ``fs_cold``
     - fs
     - nominal
     - -20 C
     - 1.80 V
   * - ``fs_hot``
     - fs
     - nominal
     - 85 C
     - 1.80 V
   * - ``ss_cold_1v62``
     - ss
     - high
     - -20 C
     - 1.62 V
   * - ``ss_cold_1v98``
     - ss
     - high
     - -20 C
     - 1.98 V
   * - ``ff_hot_1v62``
     - ff
     - low
     - 85 C
     - 1.62 V
   * - ``ff_hot_1v98``
     - ff
     - low
     - 85 C
     - 1.98 V
   * - ``tt_1v62``
     - tt
     - nominal
     - 27 C
     - 1.62 V
   * - ``tt_1v98``
     - tt
     - nominal
     - 27 C
     - 1.98 V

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
   * - ``cds_cell``
     - 1665771
     - extracted
     - ``signoff sim signoff/crossings.toml cds settle write step droop loop --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_1v62,ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,tt_1v62,tt_1v98 --samples 0 -j 2 --out build/crossings/cds_cell``
   * - ``operating``
     - 967bda4
     - extracted
     - ``signoff sim signoff/crossings.toml operating --corner tt,ss_cold,ff_hot,fs_hot,ss_cold_1v62,ss_cold_1v98,tt_1v62,ff_hot_1v62 --at vout=1.0,1.2,1.4 -j 2 --out build/crossings/operating``
   * - ``devices``
     - 967bda4
     - schematic
     - ``signoff sim signoff/crossings.toml operating_devices --schematic --corner tt,ss_cold,ff_hot,fs_hot,ss_cold_1v62,ss_cold_1v98,tt_1v62,ff_hot_1v62 --at vout=1.0,1.2,1.4 -j 2 --out build/crossings/devices``
   * - ``primlib``
     - 967bda4
     - extracted
     - ``signoff sim signoff/primlib_crossings.toml mirror switch switch_n switch_ron --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_1v62,ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,tt_1v62,tt_1v98 --samples 0 -j 2 --out build/crossings/primlib``
   * - ``storage``
     - 967bda4
     - extracted
     - ``signoff sim signoff/primlib_crossings.toml storage --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 2 --out build/crossings/storage``

The rows below were not run at the crossings.

.. list-table:: Rows not run
   :header-rows: 1

   * - Row
     - Reason
   * - ``residual_mc``
     - Monte Carlo row, left out with --samples 0
   * - ``pattern``
     - its bench pattern is not in the runs
   * - ``area``
     - stretch row, a figure of the layout that no corner moves
   * - ``pair_p_offset``
     - Monte Carlo row, left out with --samples 0
   * - ``pair_p_rows4_offset``
     - Monte Carlo row, left out with --samples 0
   * - ``pair_n_offset``
     - Monte Carlo row, left out with --samples 0
   * - ``storage_cap``
     - run at 8 of the 14 crossings (ss_low_cold, ss_low_hot, ff_high_cold, ff_high_hot, sf_cold, sf_hot, fs_cold, fs_hot), because its deck has no supply and signoff refuses the supply points for it
   * - ``storage_cell_cap``
     - run at 8 of the 14 crossings (ss_low_cold, ss_low_hot, ff_high_cold, ff_high_hot, sf_cold, sf_hot, fs_cold, fs_hot), because its deck has no supply and signoff refuses the supply points for it
   * - ``storage_cell_cap_threshold``
     - run at 8 of the 14 crossings (ss_low_cold, ss_low_hot, ff_high_cold, ff_high_hot, sf_cold, sf_hot, fs_cold, fs_hot), because its deck has no supply and signoff refuses the supply points for it
   * - ``storage_cap_threshold``
     - run at 8 of the 14 crossings (ss_low_cold, ss_low_hot, ff_high_cold, ff_high_hot, sf_cold, sf_hot, fs_cold, fs_hot), because its deck has no supply and signoff refuses the supply points for it

3 Rows of the CDS cell
======================

Each table gives, at each crossing, the worst value of the row over its own
settings there, and whether the row holds at every setting of that point.

3.1 supply_current
------------------

The row ``supply_current`` (cds.idd_ua) must be at most 45 uA. Its values at
the crossings are listed below.

.. list-table:: supply_current
   :header-rows: 1

   * - Point
     - idd_ua (uA)
     - Holds
   * - ss_low_cold
     - 42.978
     - yes
   * - ss_low_hot
     - 43.154
     - yes
   * - ff_high_cold
     - 43.041
     - yes
   * - ff_high_hot
     - 43.02
     - yes
   * - sf_cold
     - 42.928
     - yes
   * - sf_hot
     - 43.059
     - yes
   * - fs_cold
     - 43.09
     - yes
   * - fs_hot
     - 43.189
     - yes
   * - ss_cold_1v62
     - 42.541
     - yes
   * - ss_cold_1v98
     - 43.215
     - yes
   * - ff_hot_1v62
     - 42.739
     - yes
   * - ff_hot_1v98
     - 43.207
     - yes
   * - tt_1v62
     - 42.731
     - yes
   * - tt_1v98
     - 43.264
     - yes

The row holds at every crossing.

3.2 write_settle
----------------

The row ``write_settle`` (settle.error_pct) must be at least -1, at most 1
%. Its values at the crossings are listed below.

.. list-table:: write_settle
   :header-rows: 1

   * - Point
     - error_pct (%)
     - Holds
   * - ss_low_cold previous_ua=40
     - -0.002254
     - yes
   * - ss_low_hot previous_ua=0
     - -0.0034013
     - yes
   * - ff_high_cold previous_ua=40
     - -0.0024494
     - yes
   * - ff_high_hot previous_ua=40
     - -0.0033914
     - yes
   * - sf_cold previous_ua=0
     - -0.002649
     - yes
   * - sf_hot previous_ua=0
     - -0.0034999
     - yes
   * - fs_cold previous_ua=40
     - -0.0022505
     - yes
   * - fs_hot previous_ua=40
     - -0.0032779
     - yes
   * - ss_cold_1v62 previous_ua=0
     - -0.0023698
     - yes
   * - ss_cold_1v98 previous_ua=0
     - -0.0022837
     - yes
   * - ff_hot_1v62 previous_ua=0
     - -0.0031999
     - yes
   * - ff_hot_1v98 previous_ua=0
     - -0.0033512
     - yes
   * - tt_1v62 previous_ua=40
     - -0.0029499
     - yes
   * - tt_1v98 previous_ua=0
     - -0.0028776
     - yes

The row holds at every crossing.

3.3 residual
------------

The row ``residual`` (cds.residual_na) must be at least -200, at most 200
nA. Its values at the crossings are listed below.

.. list-table:: residual
   :header-rows: 1

   * - Point
     - residual_na (nA)
     - Holds
   * - ss_low_cold vout=1.4
     - 148.29
     - yes
   * - ss_low_hot vout=1.0
     - -162.05
     - yes
   * - ff_high_cold vout=1.4
     - 132.97
     - yes
   * - ff_high_hot vout=1.4
     - 132.93
     - yes
   * - sf_cold vout=1.4
     - 189.55
     - yes
   * - sf_hot vout=1.4
     - 185.82
     - yes
   * - fs_cold vout=1.0
     - -144.46
     - yes
   * - fs_hot vout=1.0
     - -230.65
     - **no**
   * - ss_cold_1v62 vout=1.4
     - 1874.1
     - **no**
   * - ss_cold_1v98 vout=1.0
     - -150.68
     - yes
   * - ff_hot_1v62 vout=1.4
     - 2188
     - **no**
   * - ff_hot_1v98 vout=1.0
     - -190.91
     - yes
   * - tt_1v62 vout=1.4
     - 1959.1
     - **no**
   * - tt_1v98 vout=1.0
     - -176.12
     - yes

The row misses at ss_cold_1v62 vout=1.4, tt_1v62 vout=1.4, ff_hot_1v62
vout=1.4. At 1.62 V the output side of the column's difference mirror runs
out of headroom. With ``out`` at 1.4 V it keeps 164 mV of source-drain
voltage at ss_cold_1v62 against a saturation voltage of 196 mV, and 56 mV
more are lost across its output switch. It is then in its linear region and
delivers less than the memory 1 current that its input side carries, so the
residual rises to 1874.1 nA. At 1.8 V the same side keeps 336 mV.

The row misses at fs_hot vout=1.0. The difference mirror's two sides sit at
unequal source-drain voltages. Its input side is fed from ``col1``, which
the level-shift follower holds at 1.389 V at fs_hot against 1.260 V at tt,
so the input side keeps 364 mV while the output side, with ``out`` at 1.0 V,
keeps 706 mV. Both are saturated (saturation voltage 234 mV), so the
difference of 341 mV acts through the mirror's output conductance and it
delivers more than memory 1's current. At tt the difference is 187 mV.
Memory 2's cascode stays saturated, with 313 mV across it, so memory 2 adds
little.

3.4 step
--------

The row ``step`` (step.error_pct) must be at least -5, at most 5 %. Its
values at the crossings are listed below.

.. list-table:: step
   :header-rows: 1

   * - Point
     - error_pct (%)
     - Holds
   * - ss_low_cold step_ua=-1 vout=1.2
     - -0.61039
     - yes
   * - ss_low_hot step_ua=1 vout=1.0
     - -0.69695
     - yes
   * - ff_high_cold step_ua=1 vout=1.0
     - -0.39969
     - yes
   * - ff_high_hot step_ua=1 vout=1.0
     - -0.39745
     - yes
   * - sf_cold step_ua=1 vout=1.0
     - -0.38506
     - yes
   * - sf_hot step_ua=1 vout=1.0
     - -0.46874
     - yes
   * - fs_cold step_ua=1 vout=1.0
     - -0.48914
     - yes
   * - fs_hot step_ua=1 vout=1.0
     - -0.54555
     - yes
   * - ss_cold_1v62 step_ua=1 vout=1.0
     - -1.3677
     - yes
   * - ss_cold_1v98 step_ua=1 vout=1.0
     - -0.39145
     - yes
   * - ff_hot_1v62 step_ua=1 vout=1.0
     - -0.49025
     - yes
   * - ff_hot_1v98 step_ua=1 vout=1.0
     - -0.35335
     - yes
   * - tt_1v62 step_ua=1 vout=1.0
     - -0.90088
     - yes
   * - tt_1v98 step_ua=1 vout=1.0
     - -0.36508
     - yes

The row holds at every crossing.

3.5 droop
---------

The row ``droop`` (droop.droop_pct) must be at least -0.5, at most 0.5 %.
Its values at the crossings are listed below.

.. list-table:: droop
   :header-rows: 1

   * - Point
     - droop_pct (%)
     - Holds
   * - ss_low_cold vout=1.0
     - -0.31385
     - yes
   * - ss_low_hot vout=1.0
     - -0.24865
     - yes
   * - ff_high_cold vout=1.4
     - 0.2229
     - yes
   * - ff_high_hot vout=1.0
     - -0.2745
     - yes
   * - sf_cold vout=1.4
     - 0.23145
     - yes
   * - sf_hot vout=1.0
     - -0.21005
     - yes
   * - fs_cold vout=1.0
     - -0.31805
     - yes
   * - fs_hot vout=1.0
     - -0.23065
     - yes
   * - ss_cold_1v62 vout=1.0
     - -0.65005
     - **no**
   * - ss_cold_1v98 vout=1.0
     - -0.18985
     - yes
   * - ff_hot_1v62 vout=1.0
     - -0.2839
     - yes
   * - ff_hot_1v98 vout=1.0
     - -0.2722
     - yes
   * - tt_1v62 vout=1.0
     - -0.375
     - yes
   * - tt_1v98 vout=1.4
     - 0.15735
     - yes

The row misses at ss_cold_1v62 vout=1.0. Almost all of the figure is the
hold step, -0.6413 %, against -0.0088065 % of droop after it, so the held
charge barely moves once the sample switch has opened. With ``out`` at 1.0
V, memory 2's read switch drops 405 mV at ss_cold_1v62 (257 mV at ss_cold),
because its halves have little gate drive near the middle of a 1.62 V
supply. The cascode is left 76 mV, below its saturation voltage of 137 mV,
so it no longer holds memory 2's drain, which falls by 30.4 mV from its
write voltage, and memory 2 delivers less. At ss_cold_1v98 the row reads
-0.18985 % with the drain within 1.7 mV of its write voltage.

3.6 read_settle
---------------

The row ``read_settle`` (cds.read_settle_ns) must be at most 700 ns. Its
values at the crossings are listed below.

.. list-table:: read_settle
   :header-rows: 1

   * - Point
     - read_settle_ns (ns)
     - Holds
   * - ss_low_cold
     - 199
     - yes
   * - ss_low_hot
     - 233
     - yes
   * - ff_high_cold
     - 194
     - yes
   * - ff_high_hot
     - 227
     - yes
   * - sf_cold
     - 195
     - yes
   * - sf_hot
     - 231
     - yes
   * - fs_cold
     - 195
     - yes
   * - fs_hot
     - 230
     - yes
   * - ss_cold_1v62
     - 248
     - yes
   * - ss_cold_1v98
     - 196
     - yes
   * - ff_hot_1v62
     - 229
     - yes
   * - ff_hot_1v98
     - 227
     - yes
   * - tt_1v62
     - 214
     - yes
   * - tt_1v98
     - 210
     - yes

The row holds at every crossing.

3.7 drain_shift
---------------

The row ``drain_shift`` (cds.drain_shift_mv) must be at least -20, at most
20 mV. Its values at the crossings are listed below.

.. list-table:: drain_shift
   :header-rows: 1

   * - Point
     - drain_shift_mv (mV)
     - Holds
   * - ss_low_cold
     - -1.5686
     - yes
   * - ss_low_hot
     - 1.4075
     - yes
   * - ff_high_cold
     - 1.3137
     - yes
   * - ff_high_hot
     - 2.4296
     - yes
   * - sf_cold
     - -1.4582
     - yes
   * - sf_hot
     - 1.3581
     - yes
   * - fs_cold
     - 1.4917
     - yes
   * - fs_hot
     - 2.1282
     - yes
   * - ss_cold_1v62
     - -28.698
     - **no**
   * - ss_cold_1v98
     - 2.3375
     - yes
   * - ff_hot_1v62
     - 1.1468
     - yes
   * - ff_hot_1v98
     - 4.2571
     - yes
   * - tt_1v62
     - -5.6959
     - yes
   * - tt_1v98
     - 3.1066
     - yes

The row misses at ss_cold_1v62. The miss is memory 1's. It is read onto
``col1``, which sits a fixed level shift above the mirror gate and so
follows ``vdd`` down, to 1.016 V at ss_cold_1v62 from 1.230 V at ss_cold.
There memory 1's read switch has little gate drive and drops 417 mV, so
cascode 1 is left 78 mV against its saturation voltage of 136 mV and memory
1's drain falls by 28.7 mV between its write and its read. Memory 1 then
delivers less, in the sense that raises the residual, which reads 189.64 nA
at the same point, inside its limit.

3.8 vin_min
-----------

The row ``vin_min`` (write.vin_min_v) must be at least 0.3 V. Its values at
the crossings are listed below.

.. list-table:: vin_min
   :header-rows: 1

   * - Point
     - vin_min_v (V)
     - Holds
   * - ss_low_cold
     - 0.68318
     - yes
   * - ss_low_hot
     - 0.6539
     - yes
   * - ff_high_cold
     - 0.64444
     - yes
   * - ff_high_hot
     - 0.61436
     - yes
   * - sf_cold
     - 0.63671
     - yes
   * - sf_hot
     - 0.6063
     - yes
   * - fs_cold
     - 0.69247
     - yes
   * - fs_hot
     - 0.6617
     - yes
   * - ss_cold_1v62
     - 0.74173
     - yes
   * - ss_cold_1v98
     - 0.68122
     - yes
   * - ff_hot_1v62
     - 0.61828
     - yes
   * - ff_hot_1v98
     - 0.61041
     - yes
   * - tt_1v62
     - 0.65435
     - yes
   * - tt_1v98
     - 0.64436
     - yes

The row holds at every crossing.

3.9 vin_max
-----------

The row ``vin_max`` (write.vin_max_v) must be at most 1.6 V. Its values at
the crossings are listed below.

.. list-table:: vin_max
   :header-rows: 1

   * - Point
     - vin_max_v (V)
     - Holds
   * - ss_low_cold
     - 1.2781
     - yes
   * - ss_low_hot
     - 1.2559
     - yes
   * - ff_high_cold
     - 1.1859
     - yes
   * - ff_high_hot
     - 1.1826
     - yes
   * - sf_cold
     - 1.2728
     - yes
   * - sf_hot
     - 1.2197
     - yes
   * - fs_cold
     - 1.2099
     - yes
   * - fs_hot
     - 1.2279
     - yes
   * - ss_cold_1v62
     - 1.2809
     - yes
   * - ss_cold_1v98
     - 1.2845
     - yes
   * - ff_hot_1v62
     - 1.1796
     - yes
   * - ff_hot_1v98
     - 1.1629
     - yes
   * - tt_1v62
     - 1.2034
     - yes
   * - tt_1v98
     - 1.2135
     - yes

The row holds at every crossing.

3.10 vin_min_empty
------------------

The row ``vin_min_empty`` (write.vin_min_empty_v) must be at least 0.3 V.
Its values at the crossings are listed below.

.. list-table:: vin_min_empty
   :header-rows: 1

   * - Point
     - vin_min_empty_v (V)
     - Holds
   * - ss_low_cold
     - 0.45643
     - yes
   * - ss_low_hot
     - 0.36712
     - yes
   * - ff_high_cold
     - 0.41596
     - yes
   * - ff_high_hot
     - 0.31942
     - yes
   * - sf_cold
     - 0.41875
     - yes
   * - sf_hot
     - 0.32251
     - yes
   * - fs_cold
     - 0.45436
     - yes
   * - fs_hot
     - 0.36973
     - yes
   * - ss_cold_1v62
     - 0.47445
     - yes
   * - ss_cold_1v98
     - 0.45597
     - yes
   * - ff_hot_1v62
     - 0.32573
     - yes
   * - ff_hot_1v98
     - 0.31957
     - yes
   * - tt_1v62
     - 0.43461
     - yes
   * - tt_1v98
     - 0.42604
     - yes

The row holds at every crossing.

3.11 loop
---------

The row ``loop`` (loop.phase_margin_deg) must be at least 45 deg. Its values
at the crossings are listed below.

.. list-table:: loop
   :header-rows: 1

   * - Point
     - phase_margin_deg (deg)
     - Holds
   * - ss_low_cold
     - 54.203
     - yes
   * - ss_low_hot
     - 54.625
     - yes
   * - ff_high_cold
     - 53.66
     - yes
   * - ff_high_hot
     - 54.724
     - yes
   * - sf_cold
     - 53.154
     - yes
   * - sf_hot
     - 54.647
     - yes
   * - fs_cold
     - 53.564
     - yes
   * - fs_hot
     - 54.844
     - yes
   * - ss_cold_1v62
     - 52.472
     - yes
   * - ss_cold_1v98
     - 53.619
     - yes
   * - ff_hot_1v62
     - 54.326
     - yes
   * - ff_hot_1v98
     - 54.901
     - yes
   * - tt_1v62
     - 54.208
     - yes
   * - tt_1v98
     - 54.354
     - yes

The row holds at every crossing.

3.12 idle_vdd
-------------

The row ``idle_vdd`` (cds.idle_vdd_ua) must be at most 0.1 uA. Its values at
the crossings are listed below.

.. list-table:: idle_vdd
   :header-rows: 1

   * - Point
     - idle_vdd_ua (uA)
     - Holds
   * - ss_low_cold
     - 5.0487e-05
     - yes
   * - ss_low_hot
     - 0.00079276
     - yes
   * - ff_high_cold
     - 9.3691e-05
     - yes
   * - ff_high_hot
     - 0.020145
     - yes
   * - sf_cold
     - 5.2835e-05
     - yes
   * - sf_hot
     - 0.00084267
     - yes
   * - fs_cold
     - 7.7342e-05
     - yes
   * - fs_hot
     - 0.015267
     - yes
   * - ss_cold_1v62
     - 4.0777e-05
     - yes
   * - ss_cold_1v98
     - 6.842e-05
     - yes
   * - ff_hot_1v62
     - 0.018586
     - yes
   * - ff_hot_1v98
     - 0.022625
     - yes
   * - tt_1v62
     - 0.00015289
     - yes
   * - tt_1v98
     - 0.000199
     - yes

The row holds at every crossing.

3.13 idle_vpb
-------------

The row ``idle_vpb`` (cds.idle_vpb_ua) must be at least -0.1, at most 0.1
uA. Its values at the crossings are listed below.

.. list-table:: idle_vpb
   :header-rows: 1

   * - Point
     - idle_vpb_ua (uA)
     - Holds
   * - ss_low_cold
     - 2.234e-05
     - yes
   * - ss_low_hot
     - -0.00040534
     - yes
   * - ff_high_cold
     - -1.3998e-05
     - yes
   * - ff_high_hot
     - -0.011251
     - yes
   * - sf_cold
     - 1.7747e-05
     - yes
   * - sf_hot
     - -0.00040462
     - yes
   * - fs_cold
     - 8.804e-07
     - yes
   * - fs_hot
     - -0.0086756
     - yes
   * - ss_cold_1v62
     - -4.3169e-06
     - yes
   * - ss_cold_1v98
     - 2.4424e-05
     - yes
   * - ff_hot_1v62
     - -0.011282
     - yes
   * - ff_hot_1v98
     - -0.011248
     - yes
   * - tt_1v62
     - -9.3817e-05
     - yes
   * - tt_1v98
     - -6.2226e-05
     - yes

The row holds at every crossing.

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
   * - tt
     - 1.260
     - 84
     - 0.592
     - 0.133
     - 1.3
   * - ss_cold
     - 1.230
     - 206
     - 0.475
     - 0.115
     - -0.1
   * - ff_hot
     - 1.306
     - 55
     - 0.630
     - 0.155
     - 2.4
   * - fs_hot
     - 1.389
     - 50
     - 0.761
     - 0.156
     - 2.1
   * - ss_cold_1v62
     - 1.016
     - 417
     - 0.078
     - 0.136
     - -28.7
   * - ss_cold_1v98
     - 1.442
     - 72
     - 0.818
     - 0.114
     - 2.3
   * - tt_1v62
     - 1.047
     - 283
     - 0.187
     - 0.138
     - -5.7
   * - ff_hot_1v62
     - 1.093
     - 89
     - 0.386
     - 0.157
     - -0.4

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
   * - tt vout=1.0
     - 171
     - 0.249
     - 0.136
     - 0.471
     - 0.658
     - 0.214
   * - tt vout=1.2
     - 106
     - 0.510
     - 0.133
     - 0.471
     - 0.521
     - 0.214
   * - tt vout=1.4
     - 59
     - 0.755
     - 0.132
     - 0.471
     - 0.347
     - 0.214
   * - ss_cold vout=1.0
     - 257
     - 0.198
     - 0.118
     - 0.471
     - 0.575
     - 0.196
   * - ss_cold vout=1.2
     - 312
     - 0.340
     - 0.116
     - 0.471
     - 0.491
     - 0.196
   * - ss_cold vout=1.4
     - 77
     - 0.772
     - 0.114
     - 0.471
     - 0.336
     - 0.196
   * - ff_hot vout=1.0
     - 84
     - 0.299
     - 0.158
     - 0.443
     - 0.714
     - 0.234
   * - ff_hot vout=1.2
     - 69
     - 0.511
     - 0.156
     - 0.443
     - 0.540
     - 0.234
   * - ff_hot vout=1.4
     - 48
     - 0.730
     - 0.154
     - 0.443
     - 0.356
     - 0.234
   * - fs_hot vout=1.0
     - 115
     - 0.313
     - 0.160
     - 0.364
     - 0.706
     - 0.234
   * - fs_hot vout=1.2
     - 71
     - 0.554
     - 0.158
     - 0.364
     - 0.538
     - 0.234
   * - fs_hot vout=1.4
     - 49
     - 0.773
     - 0.156
     - 0.365
     - 0.354
     - 0.234
   * - ss_cold_1v62 vout=1.0
     - 405
     - 0.076
     - 0.137
     - 0.406
     - 0.410
     - 0.196
   * - ss_cold_1v62 vout=1.2
     - 258
     - 0.393
     - 0.116
     - 0.406
     - 0.319
     - 0.196
   * - ss_cold_1v62 vout=1.4
     - 71
     - 0.777
     - 0.114
     - 0.406
     - 0.164
     - 0.196
   * - ss_cold_1v98 vout=1.0
     - 119
     - 0.333
     - 0.116
     - 0.476
     - 0.765
     - 0.196
   * - ss_cold_1v98 vout=1.2
     - 219
     - 0.432
     - 0.115
     - 0.476
     - 0.664
     - 0.196
   * - ss_cold_1v98 vout=1.4
     - 82
     - 0.767
     - 0.114
     - 0.476
     - 0.512
     - 0.196
   * - tt_1v62 vout=1.0
     - 296
     - 0.132
     - 0.142
     - 0.457
     - 0.484
     - 0.214
   * - tt_1v62 vout=1.2
     - 98
     - 0.518
     - 0.133
     - 0.457
     - 0.345
     - 0.214
   * - tt_1v62 vout=1.4
     - 56
     - 0.758
     - 0.132
     - 0.457
     - 0.174
     - 0.214
   * - ff_hot_1v62 vout=1.0
     - 124
     - 0.261
     - 0.159
     - 0.454
     - 0.530
     - 0.234
   * - ff_hot_1v62 vout=1.2
     - 67
     - 0.513
     - 0.156
     - 0.454
     - 0.362
     - 0.234
   * - ff_hot_1v62 vout=1.4
     - 46
     - 0.732
     - 0.154
     - 0.454
     - 0.181
     - 0.234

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
   * - ``residual``
     - ss_cold_1v62 vout=1.4
     - 1874.1 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - tt_1v62 vout=1.4
     - 1959.1 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - ff_hot_1v62 vout=1.4
     - 2188 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - fs_hot vout=1.0
     - -230.65 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_fs_hot``
   * - ``droop``
     - ss_cold_1v62 vout=1.0
     - -0.65005 %
     - at least -0.5, at most 0.5 %
     - ``tests:crossings:droop_ss_cold_1v62``
   * - ``drain_shift``
     - ss_cold_1v62
     - -28.698 mV
     - at least -20, at most 20 mV
     - ``tests:crossings:drain_shift_ss_cold_1v62``
   * - ``mirror_rout``
     - ss_low_hot
     - 19.98 Mohm
     - at least 20 Mohm
     - ``tests:crossings:mirror_rout``
   * - ``mirror_rout``
     - fs_hot
     - 19.7 Mohm
     - at least 20 Mohm
     - ``tests:crossings:mirror_rout``
   * - ``switch_ron_mid``
     - ss_cold_1v62 vcm=0.9
     - 310930 ohm
     - at most 49000 ohm
     - ``tests:crossings:switch_ron_mid``

No miss is mended in this study. What a mend would cost is given for each
below.

5.1 residual at ss_cold_1v62 vout=1.4, tt_1v62 vout=1.4, ff_hot_1v62 vout=1.4
-----------------------------------------------------------------------------

The output side would need its saturation voltage below the 164 mV that it
keeps at ss_cold_1v62, from 196 mV now, which in strong inversion asks for
about 1.4 times the W of each side at the same L. The probe of section 6.2
widened both sides 1.5 times on the schematic. The residual at 1.4 V fell by
only about 40 %, still several times its limit, while the loop's phase
margin fell below 45 degrees, the read settling doubled and the residual at
fs_hot came to miss. Widening the mirror is therefore no mend. A mend has to
give the output side of ``cds_column`` and ``cds_column_20`` headroom that a
1.62 V supply does not leave, or the output compliance has to end below 1.4
V at low supply, which the specification does not give.

5.2 residual at fs_hot vout=1.0
-------------------------------

The mirror's output resistance, or the place of ``col1`` in the output
compliance, has to change. A longer mirror L at the same W/L raises the
output resistance and doubles the pair's area at twice the L. A wider mirror
makes it worse, as the probe of section 6.2 shows. A cascoded output costs
one saturation voltage of headroom, which the 1.62 V points lack already
(section 5.1). A smaller level shift in the follower would bring ``col1``
towards the middle of the compliance, at the price of the 1.4 V end. Each
changes sizes of ``cds_column``, and none of these three was simulated.

5.3 droop at ss_cold_1v62 vout=1.0
----------------------------------

The read switch may drop no more than about 313 mV, ``vout`` less the write
voltage of the drain and the cascode's saturation voltage, against 405 mV
now. Scaled linearly that is 1.3 times the W of both halves of ``r2``, more
because the switch conducts near its threshold there. The probe of section
6.1 doubled ``r1`` and ``r2`` on the schematic. It closed the drain_shift
miss and cut the droop at this point by about two thirds, where on the
schematic it did not miss to begin with. The other figures of the probe
moved little, and the residual at 1.4 V missed as before. The probe kept the
load of the 15 idle cells on ``col1`` and ``out`` that ``benches/dut.inc``
takes from the unchanged extracted cell, so the loop's phase margin with the
larger switches is not known. The read switches sit in every cell, so the
mend enlarges ``cds_cell``, adds their capacitance on ``out`` and ``col1``
for every idle cell of a column, and moves the loop's phase margin and the
read settling. It touches the cell's sizes and layout and is left to them.

5.4 drain_shift at ss_cold_1v62
-------------------------------

The same mend as for the droop row, applied to ``r1``. With ``col1`` at
1.016 V the switch may drop about 331 mV against 417 mV now. A larger level
shift in the column's follower would lift ``col1`` instead, and would widen
the gap between the mirror's two sides that section 5.2 describes.

5.5 mirror_rout at ss_low_hot, fs_hot
-------------------------------------

The limit and the bench stay as the primitives' datasheet gives them, and no
mend was tried.

5.6 switch_ron_mid at ss_cold_1v62 vcm=0.9
------------------------------------------

The mend is the cell's (section 5.3). The primitive keeps its row.

6 Mend probes
=============

Two mends were probed on the schematic netlists, each by one command run on
two copies of the tree, one unchanged and one with the change below. The
probes change built netlists only, not the cell's parameters or layout, and
their figures are compared with each other, not with the extracted runs.

6.1 Read switches at twice the W
--------------------------------

The change was r1 and r2 of cds_cell (xread1, xread2) drawn from a copy of
switch_dummy_pixel with every W doubled, in build/spice/cds_cell.spice. Both
copies were at commit 804d810 and ran ``signoff sim signoff/crossings.toml
cds droop --schematic --corner ss_cold_1v62,ss_cold --samples 0 -j 2 --out
build/sim_cd``. The figures before and after the change are listed below.

.. list-table:: Read switches at twice the W
   :header-rows: 1

   * - Row
     - Point
     - Before
     - After
     - Limit
   * - ``drain_shift``
     - ss_cold_1v62
     - -29.045 (misses)
     - -9.3696
     - at least -20, at most 20 mV
   * - ``droop``
     - ss_cold_1v62 vout=1.0
     - -0.27295
     - -0.0946
     - at least -0.5, at most 0.5 %
   * - ``droop``
     - ss_cold vout=1.0
     - -0.0544
     - -0.0397
     - at least -0.5, at most 0.5 %
   * - ``residual``
     - ss_cold_1v62 vout=1.2
     - 137.01
     - 106.07
     - at least -200, at most 200 nA
   * - ``residual``
     - ss_cold_1v62 vout=1.4
     - 1783.1 (misses)
     - 1758.9 (misses)
     - at least -200, at most 200 nA
   * - ``read_settle``
     - ss_cold_1v62
     - 241
     - 239
     - at most 700 ns

6.2 Difference mirror at 1.5 times the W
----------------------------------------

The change was every device of pair_inter_column at W = 15 um in place of 10
um, L = 4 um, in build/spice/cds_column.spice. Both copies were at commit
804d810 and ran ``signoff sim signoff/crossings.toml cds loop --schematic
--corner ss_cold_1v62,tt_1v62,ff_hot_1v62,fs_hot --samples 0 -j 2 --out
build/sim_cl``. The figures before and after the change are listed below.

.. list-table:: Difference mirror at 1.5 times the W
   :header-rows: 1

   * - Row
     - Point
     - Before
     - After
     - Limit
   * - ``residual``
     - ss_cold_1v62 vout=1.4
     - 1783.1 (misses)
     - 1085.4 (misses)
     - at least -200, at most 200 nA
   * - ``residual``
     - tt_1v62 vout=1.4
     - 1894.7 (misses)
     - 1126.8 (misses)
     - at least -200, at most 200 nA
   * - ``residual``
     - ff_hot_1v62 vout=1.4
     - 2155.1 (misses)
     - 1290 (misses)
     - at least -200, at most 200 nA
   * - ``residual``
     - fs_hot vout=1.0
     - -186.81
     - -229.48 (misses)
     - at least -200, at most 200 nA
   * - ``loop``
     - ss_cold_1v62
     - 52.774
     - 41.25 (misses)
     - at least 45 deg
   * - ``read_settle``
     - ff_hot_1v62
     - 222
     - 428
     - at most 700 ns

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
   * - ``mirror_copy_error``
     - at least 0, at most 0.05 %
     - 0.011345 %
     - ss_low_cold
     - yes
   * - ``mirror_rout``
     - at least 20 Mohm
     - 19.7 Mohm
     - fs_hot
     - **no**
   * - ``switch_charge``
     - at least -0.6, at most 0.6 fC
     - -0.26045 fC
     - fs_hot va=1.2
     - yes
   * - ``switch_n_charge``
     - at least -0.35, at most 0.35 fC
     - 0.14525 fC
     - ff_hot_1v98 va=0.6
     - yes
   * - ``switch_n_charge_static``
     - at least -0.85, at most 0 fC
     - -0.6895 fC
     - ff_hot_1v98 clocked=0 va=0.6
     - yes
   * - ``switch_ron_low``
     - at most 1800 ohm
     - 1474.1 ohm
     - ss_low_hot vcm=0.3
     - yes
   * - ``switch_ron_mid``
     - at most 49000 ohm
     - 310930 ohm
     - ss_cold_1v62 vcm=0.9
     - **no**
   * - ``switch_ron_high``
     - at most 3900 ohm
     - 2931.2 ohm
     - ss_cold_1v98 vcm=1.5
     - yes
   * - ``storage_cap``
     - at least 430, at most 590 fF
     - 524.89 fF
     - ff_high_cold vgate=1.4
     - yes
   * - ``storage_cell_cap``
     - at least 430, at most 590 fF
     - 489.23 fF
     - fs_hot vgate=1.0
     - yes
   * - ``storage_cell_cap_threshold``
     - at least 85, at most 590 fF
     - 436.3 fF
     - sf_hot vgate=0.6
     - yes
   * - ``storage_cap_threshold``
     - at least 85, at most 590 fF
     - 445.77 fF
     - sf_hot vgate=0.6
     - yes

The points at which a primitive row misses are listed below. They belong in
the primitives' datasheet, whose rows are judged at the locked corners only.

.. list-table:: Primitive misses
   :header-rows: 1

   * - Row
     - Point
     - Figure
   * - ``mirror_rout``
     - ss_low_hot
     - 19.98 Mohm
   * - ``mirror_rout``
     - fs_hot
     - 19.7 Mohm
   * - ``switch_ron_mid``
     - ss_cold_1v62 vcm=0.9
     - 310930 ohm

``mirror_rout`` misses at ss_low_hot, fs_hot. The mirror bench is a DC sweep
fed from an ideal current source, so neither the passives nor ``vdd`` move
its figure, and ss_low_hot gives the figure of the locked ss_hot corner,
which stands as ``primlib:spec:mirror_rout``. The fs_hot figure of 19.7 Mohm
was not probed further.

``switch_ron_mid`` misses at ss_cold_1v62 vcm=0.9. At 0.9 V on both sides
and a 1.62 V gate swing each half of the CMOS switch has at most 0.9 V of
gate drive, near the slow cold thresholds, so the resistance rises to 310930
ohm. The cell's read switches have the same sizes and show the same weakness
in section 4.
