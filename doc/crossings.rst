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
     - 3aa8e14-dirty
     - extracted
     - ``signoff sim signoff/crossings.toml cds settle write step droop loop --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_1v62,ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,tt_1v62,tt_1v98 --samples 0 -j 4 --out build/crossings/cds_cell``
   * - ``operating``
     - 2270db6
     - extracted
     - ``signoff sim signoff/crossings.toml operating --corner tt,ss_cold,ff_hot,fs_hot,ss_cold_1v62,ss_cold_1v98,tt_1v62,ff_hot_1v62 --at vout=1.0,1.2,1.4 -j 4 --out build/crossings/operating``
   * - ``devices``
     - 2270db6
     - schematic
     - ``signoff sim signoff/crossings.toml operating_devices --schematic --corner tt,ss_cold,ff_hot,fs_hot,ss_cold_1v62,ss_cold_1v98,tt_1v62,ff_hot_1v62 --at vout=1.0,1.2,1.4 -j 4 --out build/crossings/devices``
   * - ``primlib``
     - 2270db6
     - extracted
     - ``signoff sim signoff/primlib_crossings.toml mirror switch switch_n switch_ron --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_1v62,ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,tt_1v62,tt_1v98 --samples 0 -j 4 --out build/crossings/primlib``
   * - ``storage``
     - 2270db6
     - extracted
     - ``signoff sim signoff/primlib_crossings.toml storage --corner ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot --samples 0 -j 4 --out build/crossings/storage``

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
     - 42.963
     - yes
   * - ss_low_hot
     - 43.139
     - yes
   * - ff_high_cold
     - 43.022
     - yes
   * - ff_high_hot
     - 43.013
     - yes
   * - sf_cold
     - 42.899
     - yes
   * - sf_hot
     - 43.034
     - yes
   * - fs_cold
     - 43.078
     - yes
   * - fs_hot
     - 43.203
     - yes
   * - ss_cold_1v62
     - 42.514
     - yes
   * - ss_cold_1v98
     - 43.195
     - yes
   * - ff_hot_1v62
     - 42.735
     - yes
   * - ff_hot_1v98
     - 43.201
     - yes
   * - tt_1v62
     - 42.719
     - yes
   * - tt_1v98
     - 43.25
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
     - -0.014559
     - yes
   * - ss_low_hot previous_ua=40
     - -0.015836
     - yes
   * - ff_high_cold previous_ua=40
     - -0.015127
     - yes
   * - ff_high_hot previous_ua=0
     - -0.017079
     - yes
   * - sf_cold previous_ua=0
     - -0.014995
     - yes
   * - sf_hot previous_ua=40
     - -0.01633
     - yes
   * - fs_cold previous_ua=40
     - -0.013835
     - yes
   * - fs_hot previous_ua=40
     - -0.016282
     - yes
   * - ss_cold_1v62 previous_ua=0
     - -0.014852
     - yes
   * - ss_cold_1v98 previous_ua=40
     - -0.014747
     - yes
   * - ff_hot_1v62 previous_ua=0
     - -0.017873
     - yes
   * - ff_hot_1v98 previous_ua=0
     - -0.016333
     - yes
   * - tt_1v62 previous_ua=0
     - -0.01553
     - yes
   * - tt_1v98 previous_ua=40
     - -0.015532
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
     - 153.05
     - yes
   * - ss_low_hot vout=1.0
     - -162
     - yes
   * - ff_high_cold vout=1.4
     - 138.13
     - yes
   * - ff_high_hot vout=1.4
     - 134.85
     - yes
   * - sf_cold vout=1.4
     - 203.8
     - **no**
   * - sf_hot vout=1.4
     - 194.01
     - yes
   * - fs_cold vout=1.0
     - -146.21
     - yes
   * - fs_hot vout=1.0
     - -242.81
     - **no**
   * - ss_cold_1v62 vout=1.4
     - 1916.9
     - **no**
   * - ss_cold_1v98 vout=1.0
     - -150.13
     - yes
   * - ff_hot_1v62 vout=1.4
     - 2218.4
     - **no**
   * - ff_hot_1v98 vout=1.0
     - -193.62
     - yes
   * - tt_1v62 vout=1.4
     - 1993.9
     - **no**
   * - tt_1v98 vout=1.0
     - -176.6
     - yes

The row misses at ss_cold_1v62 vout=1.4, tt_1v62 vout=1.4, ff_hot_1v62
vout=1.4, ss_cold_1v62 vout=1.2. At 1.62 V the output side of the column's
difference mirror runs out of headroom. With ``out`` at 1.4 V it keeps 164
mV of source-drain voltage at ss_cold_1v62 against a saturation voltage of
197 mV, and 56 mV more are lost across its output switch. It is then in its
linear region and delivers less than the memory 1 current that its input
side carries, so the residual rises to 1916.9 nA. At 1.8 V the same side
keeps 336 mV. With ``out`` at 1.2 V it keeps 319 mV against 197 mV, near the
edge of saturation, and the residual there lies just past the limit, at
206.03 nA.

The row misses at sf_cold vout=1.4. The residual at sf_cold and ``out`` =
1.4 V is 203.8 nA, just past the limit, in the sense of the low-supply
misses (section 5.1), where the output side of the difference mirror loses
headroom at the top of the compliance. At sf the PMOS mirror is fast and its
saturation voltage low, but at -20 C the follower's NMOS is slow, so
``col1`` sits higher and the input side keeps less source-drain voltage than
the output side. This point was not run in the operating-point bench, so the
split between the two causes is not measured.

The row misses at fs_hot vout=1.0. The difference mirror's two sides sit at
unequal source-drain voltages. Its input side is fed from ``col1``, which
the level-shift follower holds at 1.399 V at fs_hot against 1.271 V at tt,
so the input side keeps 355 mV while the output side, with ``out`` at 1.0 V,
keeps 706 mV. Both are saturated (saturation voltage 236 mV), so the
difference of 351 mV acts through the mirror's output conductance and it
delivers more than memory 1's current. At tt the difference is 196 mV.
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
     - -0.56776
     - yes
   * - ss_low_hot step_ua=1 vout=1.0
     - -0.61792
     - yes
   * - ff_high_cold step_ua=-1 vout=1.0
     - -0.35217
     - yes
   * - ff_high_hot step_ua=1 vout=1.0
     - -0.28835
     - yes
   * - sf_cold step_ua=1 vout=1.0
     - -0.33982
     - yes
   * - sf_hot step_ua=1 vout=1.0
     - -0.41128
     - yes
   * - fs_cold step_ua=-1 vout=1.0
     - -0.429
     - yes
   * - fs_hot step_ua=1 vout=1.0
     - -0.47361
     - yes
   * - ss_cold_1v62 step_ua=1 vout=1.0
     - -1.3133
     - yes
   * - ss_cold_1v98 step_ua=1 vout=1.0
     - -0.35374
     - yes
   * - ff_hot_1v62 step_ua=1 vout=1.0
     - -0.39491
     - yes
   * - ff_hot_1v98 step_ua=-1 vout=1.0
     - -0.2956
     - yes
   * - tt_1v62 step_ua=1 vout=1.0
     - -0.78355
     - yes
   * - tt_1v98 step_ua=-1 vout=1.0
     - -0.3338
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
   * - ss_low_cold vout=1.4
     - 0.28555
     - yes
   * - ss_low_hot vout=1.4
     - 0.2311
     - yes
   * - ff_high_cold vout=1.4
     - 0.34735
     - yes
   * - ff_high_hot vout=1.4
     - 0.17215
     - yes
   * - sf_cold vout=1.4
     - 0.3534
     - yes
   * - sf_hot vout=1.4
     - 0.20245
     - yes
   * - fs_cold vout=1.4
     - 0.29135
     - yes
   * - fs_hot vout=1.4
     - 0.2483
     - yes
   * - ss_cold_1v62 vout=1.0
     - -0.5524
     - **no**
   * - ss_cold_1v98 vout=1.4
     - 0.2828
     - yes
   * - ff_hot_1v62 vout=1.4
     - 0.19485
     - yes
   * - ff_hot_1v98 vout=1.0
     - -0.15895
     - yes
   * - tt_1v62 vout=1.4
     - 0.28505
     - yes
   * - tt_1v98 vout=1.4
     - 0.27845
     - yes

The row misses at ss_cold_1v62 vout=1.0. Almost all of the figure is the
hold step, -0.54305 %, against -0.009401 % of droop after it, so the held
charge barely moves once the sample switch has opened. With ``out`` at 1.0
V, memory 2's read switch drops 405 mV at ss_cold_1v62 (257 mV at ss_cold),
because its halves have little gate drive near the middle of a 1.62 V
supply. The cascode is left 76 mV, below its saturation voltage of 137 mV,
so it no longer holds memory 2's drain, which falls by 30.4 mV from its
write voltage, and memory 2 delivers less. At ss_cold_1v98 the row reads
-0.08185 % with the drain within 1.7 mV of its write voltage.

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
     - 235
     - yes
   * - ff_high_cold
     - 195
     - yes
   * - ff_high_hot
     - 229
     - yes
   * - sf_cold
     - 196
     - yes
   * - sf_hot
     - 233
     - yes
   * - fs_cold
     - 196
     - yes
   * - fs_hot
     - 232
     - yes
   * - ss_cold_1v62
     - 250
     - yes
   * - ss_cold_1v98
     - 197
     - yes
   * - ff_hot_1v62
     - 231
     - yes
   * - ff_hot_1v98
     - 228
     - yes
   * - tt_1v62
     - 215
     - yes
   * - tt_1v98
     - 212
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
     - -1.6008
     - yes
   * - ss_low_hot
     - 1.4671
     - yes
   * - ff_high_cold
     - 1.4645
     - yes
   * - ff_high_hot
     - 2.5046
     - yes
   * - sf_cold
     - -1.3318
     - yes
   * - sf_hot
     - 1.4704
     - yes
   * - fs_cold
     - 1.5818
     - yes
   * - fs_hot
     - 2.1596
     - yes
   * - ss_cold_1v62
     - -27.325
     - **no**
   * - ss_cold_1v98
     - 2.3992
     - yes
   * - ff_hot_1v62
     - 1.0808
     - yes
   * - ff_hot_1v98
     - 4.3
     - yes
   * - tt_1v62
     - -4.5507
     - yes
   * - tt_1v98
     - 3.1583
     - yes

The row misses at ss_cold_1v62. The miss is memory 1's. It is read onto
``col1``, which sits a fixed level shift above the mirror gate and so
follows ``vdd`` down, to 1.028 V at ss_cold_1v62 from 1.242 V at ss_cold.
There memory 1's read switch has little gate drive and drops 426 mV, so
cascode 1 is left 80 mV against its saturation voltage of 135 mV and memory
1's drain falls by 27.3 mV between its write and its read. Memory 1 then
delivers less, in the sense that raises the residual, which reads 206.03 nA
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
     - 0.67402
     - yes
   * - ss_low_hot
     - 0.64282
     - yes
   * - ff_high_cold
     - 0.63701
     - yes
   * - ff_high_hot
     - 0.60474
     - yes
   * - sf_cold
     - 0.62877
     - yes
   * - sf_hot
     - 0.59708
     - yes
   * - fs_cold
     - 0.68346
     - yes
   * - fs_hot
     - 0.65048
     - yes
   * - ss_cold_1v62
     - 0.70092
     - yes
   * - ss_cold_1v98
     - 0.67542
     - yes
   * - ff_hot_1v62
     - 0.60585
     - yes
   * - ff_hot_1v98
     - 0.60386
     - yes
   * - tt_1v62
     - 0.64023
     - yes
   * - tt_1v98
     - 0.63841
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
     - 1.2124
     - yes
   * - ff_high_cold
     - 1.1538
     - yes
   * - ff_high_hot
     - 1.1356
     - yes
   * - sf_cold
     - 1.2554
     - yes
   * - sf_hot
     - 1.1731
     - yes
   * - fs_cold
     - 1.1773
     - yes
   * - fs_hot
     - 1.1817
     - yes
   * - ss_cold_1v62
     - 1.2798
     - yes
   * - ss_cold_1v98
     - 1.2526
     - yes
   * - ff_hot_1v62
     - 1.1351
     - yes
   * - ff_hot_1v98
     - 1.1051
     - yes
   * - tt_1v62
     - 1.1718
     - yes
   * - tt_1v98
     - 1.1556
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
     - 0.46447
     - yes
   * - ss_low_hot
     - 0.40735
     - yes
   * - ff_high_cold
     - 0.42455
     - yes
   * - ff_high_hot
     - 0.35139
     - yes
   * - sf_cold
     - 0.42527
     - yes
   * - sf_hot
     - 0.35006
     - yes
   * - fs_cold
     - 0.46416
     - yes
   * - fs_hot
     - 0.41092
     - yes
   * - ss_cold_1v62
     - 0.48195
     - yes
   * - ss_cold_1v98
     - 0.4657
     - yes
   * - ff_hot_1v62
     - 0.35605
     - yes
   * - ff_hot_1v98
     - 0.35353
     - yes
   * - tt_1v62
     - 0.44184
     - yes
   * - tt_1v98
     - 0.43526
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
     - 53.849
     - yes
   * - ss_low_hot
     - 54.784
     - yes
   * - ff_high_cold
     - 53.633
     - yes
   * - ff_high_hot
     - 54.825
     - yes
   * - sf_cold
     - 53.218
     - yes
   * - sf_hot
     - 54.741
     - yes
   * - fs_cold
     - 53.62
     - yes
   * - fs_hot
     - 55.032
     - yes
   * - ss_cold_1v62
     - 52.583
     - yes
   * - ss_cold_1v98
     - 53.699
     - yes
   * - ff_hot_1v62
     - 54.406
     - yes
   * - ff_hot_1v98
     - 55.01
     - yes
   * - tt_1v62
     - 54.368
     - yes
   * - tt_1v98
     - 54.447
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
     - 5.0364e-05
     - yes
   * - ss_low_hot
     - 0.000776
     - yes
   * - ff_high_cold
     - 9.2135e-05
     - yes
   * - ff_high_hot
     - 0.019852
     - yes
   * - sf_cold
     - 5.2712e-05
     - yes
   * - sf_hot
     - 0.00082302
     - yes
   * - fs_cold
     - 7.6466e-05
     - yes
   * - fs_hot
     - 0.015092
     - yes
   * - ss_cold_1v62
     - 4.0655e-05
     - yes
   * - ss_cold_1v98
     - 6.8296e-05
     - yes
   * - ff_hot_1v62
     - 0.018284
     - yes
   * - ff_hot_1v98
     - 0.022339
     - yes
   * - tt_1v62
     - 0.00015027
     - yes
   * - tt_1v98
     - 0.00019646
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
     - 2.3966e-05
     - yes
   * - ss_low_hot
     - -0.00039812
     - yes
   * - ff_high_cold
     - -1.132e-05
     - yes
   * - ff_high_hot
     - -0.011058
     - yes
   * - sf_cold
     - 2.0176e-05
     - yes
   * - sf_hot
     - -0.0003956
     - yes
   * - fs_cold
     - 2.8903e-06
     - yes
   * - fs_hot
     - -0.0085583
     - yes
   * - ss_cold_1v62
     - -4.1744e-06
     - yes
   * - ss_cold_1v98
     - 2.5699e-05
     - yes
   * - ff_hot_1v62
     - -0.01109
     - yes
   * - ff_hot_1v98
     - -0.011055
     - yes
   * - tt_1v62
     - -9.1601e-05
     - yes
   * - tt_1v98
     - -5.8695e-05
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
     - 1.271
     - 81
     - 0.605
     - 0.133
     - 1.4
   * - ss_cold
     - 1.242
     - 177
     - 0.514
     - 0.115
     - 0.2
   * - ff_hot
     - 1.316
     - 54
     - 0.641
     - 0.155
     - 2.5
   * - fs_hot
     - 1.399
     - 49
     - 0.772
     - 0.156
     - 2.2
   * - ss_cold_1v62
     - 1.028
     - 426
     - 0.080
     - 0.135
     - -27.3
   * - ss_cold_1v98
     - 1.453
     - 70
     - 0.831
     - 0.114
     - 2.4
   * - tt_1v62
     - 1.058
     - 269
     - 0.210
     - 0.137
     - -4.6
   * - ff_hot_1v62
     - 1.104
     - 86
     - 0.399
     - 0.156
     - -0.2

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
     - 0.462
     - 0.658
     - 0.215
   * - tt vout=1.2
     - 106
     - 0.510
     - 0.133
     - 0.462
     - 0.521
     - 0.215
   * - tt vout=1.4
     - 59
     - 0.755
     - 0.132
     - 0.462
     - 0.347
     - 0.215
   * - ss_cold vout=1.0
     - 257
     - 0.198
     - 0.118
     - 0.463
     - 0.575
     - 0.197
   * - ss_cold vout=1.2
     - 312
     - 0.340
     - 0.116
     - 0.463
     - 0.491
     - 0.197
   * - ss_cold vout=1.4
     - 77
     - 0.772
     - 0.114
     - 0.463
     - 0.336
     - 0.197
   * - ff_hot vout=1.0
     - 84
     - 0.299
     - 0.158
     - 0.434
     - 0.714
     - 0.235
   * - ff_hot vout=1.2
     - 69
     - 0.511
     - 0.156
     - 0.434
     - 0.540
     - 0.235
   * - ff_hot vout=1.4
     - 48
     - 0.730
     - 0.154
     - 0.434
     - 0.356
     - 0.235
   * - fs_hot vout=1.0
     - 115
     - 0.313
     - 0.160
     - 0.355
     - 0.706
     - 0.236
   * - fs_hot vout=1.2
     - 71
     - 0.554
     - 0.158
     - 0.355
     - 0.538
     - 0.236
   * - fs_hot vout=1.4
     - 49
     - 0.773
     - 0.156
     - 0.355
     - 0.354
     - 0.236
   * - ss_cold_1v62 vout=1.0
     - 405
     - 0.076
     - 0.137
     - 0.403
     - 0.410
     - 0.197
   * - ss_cold_1v62 vout=1.2
     - 258
     - 0.393
     - 0.116
     - 0.403
     - 0.319
     - 0.197
   * - ss_cold_1v62 vout=1.4
     - 72
     - 0.777
     - 0.114
     - 0.403
     - 0.164
     - 0.197
   * - ss_cold_1v98 vout=1.0
     - 119
     - 0.333
     - 0.116
     - 0.466
     - 0.765
     - 0.197
   * - ss_cold_1v98 vout=1.2
     - 219
     - 0.432
     - 0.115
     - 0.466
     - 0.664
     - 0.197
   * - ss_cold_1v98 vout=1.4
     - 82
     - 0.767
     - 0.114
     - 0.466
     - 0.512
     - 0.197
   * - tt_1v62 vout=1.0
     - 296
     - 0.132
     - 0.142
     - 0.450
     - 0.484
     - 0.215
   * - tt_1v62 vout=1.2
     - 98
     - 0.518
     - 0.133
     - 0.450
     - 0.345
     - 0.215
   * - tt_1v62 vout=1.4
     - 56
     - 0.758
     - 0.132
     - 0.450
     - 0.174
     - 0.215
   * - ff_hot_1v62 vout=1.0
     - 124
     - 0.261
     - 0.159
     - 0.445
     - 0.530
     - 0.235
   * - ff_hot_1v62 vout=1.2
     - 67
     - 0.513
     - 0.156
     - 0.445
     - 0.362
     - 0.235
   * - ff_hot_1v62 vout=1.4
     - 46
     - 0.732
     - 0.154
     - 0.445
     - 0.181
     - 0.235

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
     - 1916.9 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - tt_1v62 vout=1.4
     - 1993.9 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - ff_hot_1v62 vout=1.4
     - 2218.4 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - ss_cold_1v62 vout=1.2
     - 206.03 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_low_supply``
   * - ``residual``
     - sf_cold vout=1.4
     - 203.8 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_sf_cold``
   * - ``residual``
     - fs_hot vout=1.0
     - -242.81 nA
     - at least -200, at most 200 nA
     - ``tests:crossings:residual_fs_hot``
   * - ``droop``
     - ss_cold_1v62 vout=1.0
     - -0.5524 %
     - at least -0.5, at most 0.5 %
     - ``tests:crossings:droop_ss_cold_1v62``
   * - ``drain_shift``
     - ss_cold_1v62
     - -27.325 mV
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

5.1 residual at ss_cold_1v62 vout=1.4, tt_1v62 vout=1.4, ff_hot_1v62 vout=1.4, ss_cold_1v62 vout=1.2
----------------------------------------------------------------------------------------------------

The output side would need its saturation voltage below the 164 mV that it
keeps at ss_cold_1v62, from 197 mV now, which in strong inversion asks for
about 1.4 times the W of each side at the same L. The probe of section 6.2
widened both sides 1.5 times on the schematic. The residual at 1.4 V fell by
only about 40 %, still several times its limit, while the loop's phase
margin fell below 45 degrees, the read settling doubled and the residual at
fs_hot came to miss. Widening the mirror is therefore no mend. A mend has to
give the output side of ``cds_column`` and ``cds_column_first`` headroom
that a 1.62 V supply does not leave, or the output compliance has to end
below 1.4 V at low supply, which the specification does not give.

5.2 residual at sf_cold vout=1.4
--------------------------------

The mends of section 5.1 and of the fs_hot miss apply: more headroom for the
mirror's output side, or a higher output resistance. None was simulated at
this point.

5.3 residual at fs_hot vout=1.0
-------------------------------

The mirror's output resistance, or the place of ``col1`` in the output
compliance, has to change. A longer mirror L at the same W/L raises the
output resistance and doubles the pair's area at twice the L. A wider mirror
makes it worse, as the probe of section 6.2 shows. A cascoded output costs
one saturation voltage of headroom, which the 1.62 V points lack already
(section 5.1). A smaller level shift in the follower would bring ``col1``
towards the middle of the compliance, at the price of the 1.4 V end. Each
changes sizes of ``cds_column``, and none of these three was simulated.

5.4 droop at ss_cold_1v62 vout=1.0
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

5.5 drain_shift at ss_cold_1v62
-------------------------------

The same mend as for the droop row, applied to ``r1``. With ``col1`` at
1.028 V the switch may drop about 344 mV against 426 mV now. A larger level
shift in the column's follower would lift ``col1`` instead, and would widen
the gap between the mirror's two sides that section 5.2 describes.

5.6 mirror_rout at ss_low_hot, fs_hot
-------------------------------------

The limit and the bench stay as the primitives' datasheet gives them, and no
mend was tried.

5.7 switch_ron_mid at ss_cold_1v62 vcm=0.9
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
copies were at commit 0a5c77a and ran ``signoff sim signoff/crossings.toml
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
0a5c77a and ran ``signoff sim signoff/crossings.toml cds loop --schematic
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
     - 456.99 fF
     - fs_hot vgate=1.0
     - yes
   * - ``storage_cell_cap_threshold``
     - at least 85, at most 590 fF
     - 408.7 fF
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
