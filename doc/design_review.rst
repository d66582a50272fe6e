.. ------------------------------------------------------------------------
.. design_review.rst    review findings and their closing runs
.. ------------------------------------------------------------------------

=============
Design review
=============

1 Review
========

The plan of the CDS cell was reviewed four times, and the four reviews are
listed in sections 2 to 5. The first was made before any cell was drawn, by
three reviewers who had no part in the plan, against the requirements and the
locked limits of the specification. The second read the plan and the
specification again before the cell was built. The third, by one reviewer,
read the plan of revision 2 against revision 1's extracted figures, and the
fourth, by one reviewer, the plan of the compact pixel and of the column
block at the pixel's pitch.

The first, third and fourth reviews are recorded in the plan's review,
"Design review of the CDS cell plan" (sections 2 to 4 for the first, section
5 for the third, section 7 for the fourth). Each finding below keeps its
section number there, so findings 2.1 to 4.4 are the first review's, 5.1 to
5.6 the third's and 7.1 to 7.5 the fourth's, and each failing case restates
the finding in brief. The figures of the failing cases are the plan review's
own. Those of the first review come from the reviewers' schematic probes, and
those of the third and fourth from hand work, so none of them is a sign-off
figure.

Revision 1 of the CDS cell is built, laid out whole from the five primitives.
Its sign-off run d7f78c7 passed DRC, LVS and extraction and ran every row of
the specification except the array's pattern row on the extracted netlist at
the five corners. Every row that was run is met except the stretch row on
area (6846 um2 against 400 um2), and the run ended OPEN only on the items of
signoff/pending. The sign-off runs at 9450137 and at 7d72865 gave the same
worst figures for every row. A run named by a commit alone (run d7f78c7) is
``signoff run signoff/cds_cell.toml`` at that commit, and each state below
names the run or the test that closes the finding.

2 Findings of the design review
===============================

The findings are listed in the table below. A finding closed on the schematic
is closed by a named run of its rows at the five corners, and is judged again
by the same rows after extraction. Every row is judged at the five corners.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Change to the design
     - Covered by
     - State
   * - 2.1 Droop bench reads a starved mirror
     - serious
     - With one read control and memory 1 written to 0 A, the idle mirror
       leaked 0.13 uA to 0.34 uA into ``out``. A healthy cell read -1.35 % to
       -1.67 % of droop against the 0.5 % limit.
     - Each memory has its own read control (``r1``, ``r2``). With ``r1`` low
       the mirror adds no current to ``out``, and the droop bench reads
       memory 2 alone with ``r2``. The review compared that read with the
       current that flowed in memory 2 when ``s2`` fell. The bench compares
       it with the written pedestal, which also counts the hold step and so
       is stricter, and prints the step and the droop after it beside that.
     - ``droop``, and a schematic droop run with memory 1 at 0 A and at
       40 uA whose figures must agree within 0.05 %.
     - Closed on the schematic by tests/test_review_runs.py, which runs the
       droop bench through ``signoff sim --schematic`` at ``vout`` = 1.2 V.
       At commit 69420cb, memory 1 at 0 A and at 40 uA gave 0.0310 % and
       0.0302 % (tt), -0.0296 % and -0.0299 % (ss_cold), 0.0633 % and
       0.0640 % (ss_hot), -0.0020 % and -0.0017 % (ff_cold), -0.0202 % and
       -0.0202 % (ff_hot), so the largest difference is 0.0008 %. At tt
       the same run at commit 9c6509c gave the same two figures. The
       figures once given here (0.0659 % at tt) were from an earlier
       commit and no longer reproduce. After extraction the ``droop`` row
       is met, -0.358 % to +0.180 % (run d7f78c7).
   * - 2.2 Shorted cascode caught at one corner only
     - serious
     - With memory 2's cascode shorted, the droop at ``out`` = 1.2 V moved by
       -0.57 % at ss_cold only. At 1.4 V it moved by +0.79 % to +1.14 % at
       every corner (healthy -0.05 % to +0.13 %).
     - The droop row is judged at ``vout`` = 1.0 V, 1.2 V and 1.4 V. The
       added points only tighten the locked row.
     - ``cascode_short`` (must fail ``droop``), and ``droop`` at the three
       output voltages.
     - Closed after extraction. The ``cascode_short`` fault (memory 2's
       cascode drain joined to its source in the schematic and the layout)
       moved the droop to -1.413 % to +1.226 %, 11 of 15 points outside, in
       the faults check of run 7d72865, which plants it in a copy of the
       project. CI runs that check on every sign-off.
   * - 2.3 Halved memory width not caught by the residual
     - serious
     - The cascode holds the memory drain within 1.5 mV to 5.3 mV, so the
       halved memory still calibrates itself. The worst-corner residual moved
       from -26 nA to +42 nA (healthy) to -104 nA to +20 nA (halved), inside
       200 nA.
     - None, because the design is never weakened to catch a fault. The
       argument that the fault is caught was dropped. The fault is planted as
       written, and if it survives extraction it is a listed miss in
       signoff/pending with both figures.
     - ``memory_w_halved`` (must fail ``residual``), or its pending row with
       the healthy and faulty residuals of a named run.
     - Measured after extraction and not caught, so it is listed in
       signoff/pending. With memory 1's W halved (in the layout and the
       schematic, by the ``memory_w_halved`` patch) the residual lay between
       -98.6 nA and +193.8 nA in the faults check of run 7d72865, against
       -160.2 nA to +152.0 nA for the healthy cell in the same run, inside
       the 200 nA limit.
   * - 2.4 Break-before-make park switching lets the pixel node fly
     - serious
     - In the 10 ns gaps between the park and write switches the 20 uA pixel
       current had no path. The pixel node rose to 2.16 V to 2.40 V, above the
       supply, and disturbed the start of every write.
     - The switching is make-before-break. The input switch closes before the
       park switch opens. At the end of a write the sample switch opens, then
       the park switch closes, then the input switch opens. The input and
       sample switches are separate devices. The ``in`` voltage must stay
       between 0.3 V and 1.6 V on every write bench.
     - Own rows ``vin_min`` and ``vin_max``.
     - Closed after extraction. The pixel node stayed between 0.616 V
       (ff_hot) and 1.324 V (ss_hot) over the frame (run d7f78c7).
   * - 3.1 The mirror cannot start within the read at ss_cold
     - serious
     - The gate node, held at ``vdd``, must fall to about 0.46 V on the
       follower sink. With a fixed ``vbn`` the sink drops from 2.5 uA at
       ff_hot to 0.66 uA at ss_cold, and the node took 2.16 us to settle
       against a 1 us read.
     - Between reads the gate node is held at ``vpb`` and the mirror input
       and output are switched off. The sink is biased from a replica on a
       reference current. Start-up (gate capacitance times swing over the
       ss_cold sink current) is budgeted at 300 ns.
     - Own row ``read_settle``, run from the state the hold leaves, and
       ``write_settle`` read through the settled mirror.
     - Closed on the schematic. With the gate held at ``vpb``, a sink of
       3 uA from its replica and 3.7 pF of compensation, the read of
       memory 1 settled within 236 ns at worst on the schematic (ss_cold,
       the ``cds`` bench with ``--schematic`` at 9450137) and within 231 ns
       after extraction (ss_hot; 198 ns at ss_cold). The write-settle error
       was at most 0.0043 % after extraction (run d7f78c7).
   * - 3.2 Read settling set against a final value near zero
     - serious
     - With equal samples the final value is the residual (tens of nA), so a
       0.5 % band is below 0.2 nA, under the simulator's resolution. The row
       would fail on any design or flip on numerical noise.
     - Read settling is measured with ``r1`` alone, where ``out`` carries
       about 20 uA and 0.5 % is about 100 nA. The limit is 700 ns.
     - Own row ``read_settle``.
     - Closed after extraction. The row is measured from the rising edge
       of ``r1`` with ``r1`` alone, against a band of 0.5 % of the
       mirrored 20 uA, and is met at every corner (run d7f78c7).
   * - 3.3 Residual not judged at the ends of the output compliance
     - serious
     - The uncascoded mirror output (W = 20 um, L = 2 um) moved the residual
       by +138 nA to +169 nA at 1.4 V and by about -65 nA at 1.0 V. With the
       memories' +42 nA that reaches about +211 nA.
     - The residual and step rows are judged at ``vout`` = 1.0 V, 1.2 V and
       1.4 V, which only tightens them. The mirror length is chosen from the
       output slope.
     - ``residual`` and ``step`` at the three output voltages.
     - Closed after extraction. With the mirror at W = 40 um, L = 4 um per
       side the residual lay between -160 nA (ss_hot, 1.0 V) and +152 nA
       (ss_cold, 1.4 V), and the step error between -0.91 % and -0.21 %
       (run d7f78c7).
   * - 3.4 The own fault cascode1_short is not caught by the residual
     - serious
     - With memory 1's cascode shorted, its drain moves from 0.99 V to 1.08 V
       at write to 1.12 V to 1.26 V at read. The current rises by only 20 nA
       to 115 nA, inside 200 nA, so the fault entry would fail in CI.
     - The memory drains are labelled (``drain1``, ``drain2``). An own row
       limits each drain's shift between the end of its write and the end of
       its read to 20 mV. The residual is still printed.
     - ``cascode1_short`` (must fail ``drain_shift``), and own row
       ``drain_shift``.
     - Closed after extraction by the ``cascode1_short`` fault. In the
       faults check of run 7d72865 it moved memory 1's drain shift to
       -29.5 mV at ss_cold and 121.6 mV to 210.7 mV at the other corners
       (129.1 mV at tt), outside 20 mV at every corner, while the residual at
       ``vout`` = 1.2 V stayed between -132.8 nA and +9.1 nA. CI runs that
       check on every sign-off.
   * - 3.5 Writing into an empty memory dips the pixel node below 0.3 V
     - serious
     - With ``previous_ua`` = 0 the pixel node (about 80 fF) shares its charge
       with the empty storage node and dips to 0.22 V to 0.23 V for about
       2 ns. No switch timing avoids it, so ``vin_min`` would fail by
       construction.
     - None to the circuit. The empty-memory case is judged by its own row
       with the same 0.3 V limit and listed as a miss while it fails.
       ``vin_min`` stays in force for every other case.
     - Own rows ``vin_min`` and ``vin_min_empty``, and ``write_settle`` at
       ``previous_ua`` = 0.
     - Closed after extraction, with a thin margin. With 4 x 4 storage
       units per gate the write into an empty memory dips the pixel node to
       0.314 V after extraction (ff_hot, run d7f78c7, and the same in run
       7d72865), so ``vin_min_empty`` is met and is not a listed miss. On the
       schematic the same write dips to 0.276 V (``signoff sim
       signoff/cds_cell.toml write --schematic`` at 9450137), because the
       routed pixel node's wiring capacitance is missing there. With 2 x 3
       units the schematic gave 0.418 V at ff_hot (run 9b4a496, on the
       schematic before the cell had a layout). At that commit the ``write``
       bench on the schematic with a 0.05 ns maximum step gave 0.486 V at tt
       against 0.486 V with its own step, so the bench's step resolves the
       dip.
   * - 4.1 The mirror loop oscillates at the size the mismatch budget asks for
     - serious
     - The loop crosses over near 4 Grad/s, far above the gate pole at about
       70 Mrad/s. Phase margin was 8 to 10 degrees at W = 10 um, L = 2 um and
       -5 to 0 degrees at 40 um2, where the read still oscillated after 2 us.
       More follower current would need 40 uA to 100 uA.
     - A gate-capacitor array of about 2 pF compensates the mirror input node
       (1.5 pF gave 40 degrees, 3 pF gave 54 degrees), sized by the loop row
       at ss_cold. Its 240 um2 puts the stretch area row out of reach unless
       a denser capacitor is found.
     - Own row ``loop`` (at least 45 degrees), compared once with a
       loop-break simulation on the schematic.
     - Closed after extraction. With 3.7 pF of compensation and a 3 uA
       sink the loop bench (overshoot of a 0.5 uA step into the mirror
       input during a read) gave 53.0 to 54.0 degrees (run d7f78c7, and the
       same in run 7d72865). At tt on the schematic a loop-broken AC run
       (voltage injection at the follower gate) gave 52.7 degrees against
       53.5 degrees from the step, in tests/test_loop_compare.py at 89d05c6
       and again at a049217.
   * - 4.2 The read does not settle at ss_cold with the gate held at vdd
     - serious
     - With the compensation in place and ``vbn`` fixed at 0.7 V, the sink
       drew 0.50 uA at ss_cold. The mirror delivered 21.30 uA against a final
       19.60 uA in the residual window and settled only after 1.16 us.
     - As for finding 3.1. A start-up current into the gate node (about
       14 uA for 50 ns) is kept as a fallback if the hold alone misses the
       start-up budget.
     - Own row ``read_settle`` at ss_cold, from the state the hold leaves.
     - Closed after extraction. The read settled within 198 ns at ss_cold
       and 231 ns at worst (ss_hot), with the sink biased from its replica
       and the gate held at ``vpb`` (run d7f78c7). The start-up current
       fallback was not needed.
   * - 4.3 The mirror alone uses up the residual limit at the top of the
       compliance
     - serious
     - The PMOS needs 1.30 V to 1.57 V of source-gate voltage, not the
       planned 1.0 V to 1.27 V, so the output device is near triode at
       1.4 V. The mirror error there was -151 nA to -943 nA over the sizes
       tried, before the memories' share and about 49 nA of leakage drift at
       ff_hot.
     - The mirror is sized against the residual and step rows at the three
       output voltages. If no size closes the gap, the mirror input is held
       at the level of ``out``. The compliance is not narrowed, because that
       would weaken the design.
     - ``residual`` and ``step`` at ``vout`` = 1.0 V, 1.2 V and 1.4 V.
     - Closed after extraction without holding the mirror input at the
       level of ``out``. W = 40 um, L = 4 um per side brings the residual
       to -160 nA to +152 nA over the compliance (run d7f78c7).
   * - 4.4 Checked and found within budget
     - none
     - Write settling takes about 6 ns with 300 fF. The ff_hot droop is a
       +0.29 % hold step against -0.19 % of leakage. The mismatch is about
       530 nA at 3 sigma, and the supply 40 uA plus at most 2 uA of sink.
       CI time was estimated, not measured.
     - None needed. The CI time is measured on the built cell against the
       budget of 45 minutes on two cores, beyond which a landing is a
       defect (argpixel-primlib architecture, section 5.6).
     - ``write_settle``, ``droop``, ``residual_mc`` and ``supply_current``,
       and the duration that CI prints.
     - Closed after extraction (run d7f78c7): write settling -0.0043 % at
       worst, droop -0.358 % to +0.180 %, residual mean +- 3 sigma -293 nA
       to +309 nA over 40 samples, supply 43.16 uA. The droop bench's split
       (``signoff sim signoff/cds_cell.toml droop`` at a049217 with the
       present bench, whose ``droop_pct`` figures equal run 7d72865's) puts
       the hold step between -0.352 % (ss_cold, 1.0 V) and +0.184 %
       (ff_cold, 1.4 V) and the droop after it between -0.0023 % (ss_hot)
       and -0.093 % (ff_hot). A whole CI run of .ci/run at 20d23d1, faults
       included, took 529 s on eight cores with 52 minutes of processor
       time. At 9ae9ef9 on a clean clone held to two cores (taskset),
       .ci/run took 1525 s, of which the 40 Monte Carlo runs spanned 388 s,
       within the 45-minute budget.

3 Cases of the second review
============================

A second review read the plan and the specification again before the cell was
built, and simulated nothing. Its case was followed through the plan by
reasoning, and it held for the plan as then written. It is listed in the table
below, with the run that closes it.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 14 30 28 16 12

   * - Case
     - Failing case
     - Change to the design
     - Covered by
     - State
   * - 1 The idle mirror conducts from vdd into vpb and starts each read far
       from its operating point
     - While ``r1`` is low the PMOS gates are held at ``vpb`` (about 0.4 V),
       so the input PMOS is on. Memory 1 is disconnected, so the mirror input
       node rises to 1.8 V. The follower, with its gate at 1.8 V and its
       source at ``vpb``, conducts from ``vdd`` through the hold switch into
       ``vpb``. The replica absorbs only 20 uA, so ``vpb`` is pulled up by
       several hundred millivolts. The idle cell draws up to 20 uA, which
       passes the 45 uA supply row, so that row cannot catch it. At the next
       read the gate node must fall about 0.5 V, which takes about 1 us
       against the 300 ns start-up budget.
     - A rule for the cell's schematic, set before the cell was built. While
       ``r1`` is low the hold switch (clocked by ``r1_b``) holds the mirror
       gate node at ``vpb``, the mirror's input and output switches are open,
       the follower drain is cut from ``vdd`` and the follower sink is off.
       The mirror input node is then held by its compensation array alone, so
       it keeps the voltage of the previous read. The review asked for that
       node to be held at a replica of its operating voltage, which the cell
       does not do because it has no pin for one. Two own rows are in the CDS
       cell's configuration: ``idle_vdd`` (current into ``vdd`` with no write
       or read under way, at most 0.1 uA) and ``idle_vpb`` (current into
       ``vpb`` while ``r1`` is low, within 0.1 uA).
     - Own rows ``idle_vdd`` and ``idle_vpb``, and the ``read_settle`` row.
     - Closed after extraction. The idle cell drew at most 0.020 uA from
       ``vdd`` and 0.011 uA from ``vpb`` (ff_hot, run d7f78c7).

4 Findings of the review of revision 2
======================================

Revision 2 splits the cell into ``cds_pixel`` and ``cds_column``. By the
review's own account (Design review of the CDS cell plan, section 5), one
reviewer read that plan against revision 1's extracted figures and worked its
cases by hand. Its findings are listed below with the runs and tests that cover
them. Both blocks are signed off for DRC, LVS and extraction in CI, and the
rows of the specification were run on the pixel placed on its column block
(``cds_pair``) after extraction at the five corners and in 40 Monte Carlo
samples, outside CI, in the run of ``signoff run signoff/revision2.toml`` at
ffd29dd (run ffd29dd below), and again at 4895690 with the same figures.
Revision 1's figures beside them come from run 7bebb48.

.. list-table:: Findings of the review of revision 2
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Change to the design
     - Covered by
     - State
   * - 5.1 Drain-to-gate coupling in a dense pixel eats the droop margin
     - serious
     - Revision 1's 1.07 fF from ``casc2`` into ``gate2`` moved the droop
       at ss_cold and ``vout`` = 1.0 V from -0.057 % on the schematic to
       -0.358 % after extraction (the droop bench at d7f78c7 with
       ``--schematic``, and run d7f78c7). Scaled by hand, the droop row
       fails at about 1.47 times that coupling (Design review of the CDS
       cell plan, section 5.1).
     - ``casc1``, ``casc2`` and ``in`` are kept from the gate nets by vss
       outside the sample switches, and no stub comes within a metal 3
       pitch of the gate links. The bare sample switch's a bus stops at its
       last a riser, so that fewer gate-side risers cross it. Between a and
       b of ``switch_dummy_pixel`` alone that gives 0.889 fF against
       0.999 fF with the whole bus, extracted by Magic with the sign-off's
       settings at a049217 and on a copy of a049217 with the bus drawn
       whole, outside sign-off.
     - The figures printed by ``python3 -m primlib.measure.coupling`` in
       ``make signoff``, and the ``droop`` and ``residual`` rows on the
       extracted blocks.
     - Closed. Printed figures within revision 1's: 1.009 fF (memory 1)
       and 1.001 fF (memory 2) against 1.219 fF and 1.066 fF (run 7bebb48).
       On the pair the droop row's worst is -0.314 % at ss_cold and
       ``vout`` = 1.0 V against revision 1's -0.358 %, and the residual's
       -162.1 nA at ss_hot and 1.0 V against -160.2 nA (run ffd29dd and
       run 7bebb48). The controls put no net charge on either storage gate
       of the pixel (0 fC against revision 1's -0.011 fC and -0.0015 fC,
       run 7bebb48).
   * - 5.2 Two CDS blocks in CI exceed the time budget
     - serious
     - Two block configurations with all rows would take about 72 minutes,
       against the 45-minute budget.
     - One block configuration runs in CI. ``cds_pixel`` and ``cds_column``
       are signed off there for DRC, LVS and extraction only.
     - The duration that CI prints on two cores.
     - Closed for this landing. The compact cell on its column block is
       the one block configuration of CI, with its array and pattern row,
       and the first pass is signed off there for DRC, LVS and extraction
       only. .ci/run on a clean clone of 684ccc9 with an empty HOME, held to
       two cores (taskset), took 1663 s and exited 0, within the 45-minute
       budget; its spec check took 1057 s and its faults 320 s.
   * - 5.3 The fallback release cell had no array
     - serious
     - If revision 2 missed a row, revision 1 would have no array for the
       pattern row.
     - The revision 2 pixel is ``cds_pixel`` beside ``cds_cell``, and the
       array is built from whichever is the release cell.
     - The pattern row on the release cell's array.
     - Closed: ``cds_array`` (4 x 4 compact cells over their column blocks)
       passed DRC, LVS and extraction, and the pattern row was met at the
       five corners after extraction, no cell missing its step and the worst
       cell 5.73 nA from it at ss_cold (sign-off run at 3aa8e14).
   * - 5.4 The write into an empty memory passes only with revision 1's
       wiring
     - minor
     - Without the channel's wiring on ``in`` the ff_hot dip would reach
       about 0.285 V against the 0.3 V row.
     - A pfet node capacitor with its gate on ``in`` and its channel on
       ``vdd`` makes up the wiring the dense pixel leaves off. It was drawn
       at W = 1 um, L = 1.2 um, and at W = 1.4 um since 484b7ad.
     - The printed pixel node capacitance, and ``vin_min_empty`` on the
       extracted blocks at ff_hot.
     - Closed. Counted at its small-signal capacitance at each corner's
       ``vin_min``, the capacitor gave 7.38 fF at W = 1 um (ss_cold,
       0.689 V), so the node held 23.02 fF against revision 1's 24.24 fF
       (the node bench on the pixel of run 7d72865). At W = 1.4 um it gives
       10.14 fF and the node 25.84 fF (run 7bebb48). ``vin_min_empty`` on the pair
       is 0.3195 V at ff_hot against revision 1's 0.3138 V (run ffd29dd and
       run 7bebb48).
   * - 5.5 The memory row as drawn does not fit a 20 um pitch
     - minor
     - Two two-finger memories with end dummies and both cascodes are about
       27.6 um long.
     - One finger per memory and no end dummies (``mirror_ncas_pixel``).
     - The pixel's bounding box against the area row.
     - Closed. The compact cell draws each memory and its cascode as one
       finger in a single strip and is 20 um x 20 um, 400.0 um2, which meets
       the area row, with every row met after extraction at the five corners
       (sign-off run at 3aa8e14). The first pass was 1502.6 um2.
   * - 5.6 Checked and found within budget
     - none
     - Leakage of 15 idle pixels, the column line's load against the
       compensation, the supply current and headroom, the metal 2 tracks
       and the area estimate.
     - None needed.
     - The revision 2 rows, and the extracted column lines.
     - Closed. The extracted pixel puts 7.25 fF on ``col1`` and on ``out``,
       so 15 idle pixels put 108.8 fF and 108.7 fF on them, against about
       3.7 pF of compensation (run 7bebb48), and the pair's benches carry
       that load. On the pair the idle current into ``vdd`` is at most
       0.020 uA, the supply current 43.15 uA at ss_hot against 45 uA, and
       the loop's phase margin 53.7 degrees at ff_cold (run ffd29dd). The
       buses take 8.26 um of the pixel's height, more than the 4.8 um
       estimate, because the pixel's local tracks take three more heights
       in the band.

5 Findings of the review of the compact pixel and the column block
==================================================================

The fourth review read the plan of the compact pixel and of the column block
at the pixel's pitch (Design review of the CDS cell plan, section 7). Its
findings are listed below. The compact cell (20 um x 20 um) and the
column block at its pitch are the release cell and column block since the
sign-off run at 3aa8e14, whose figures close the findings.

.. list-table:: Findings of the review of the compact pixel and the column block
   :header-rows: 1
   :widths: 14 8 26 26 16 10

   * - Finding
     - Severity
     - Failing case
     - Change to the design
     - Covered by
     - State
   * - 7.1 The switch row has no contacted p-tap within reach
     - serious
     - The compact floorplan's only p-tap was a half strip at the tier's
       edge, 13 um to 20 um from the switch row's n halves, so the full DRC
       of the pixel flags every n and p diffusion (LU.2, LU.3).
     - A whole contacted p-tap strip and a whole n-tap on the switch row's
       outer edge, counted in the floorplan.
     - The DRC of ``cds_pixel`` in CI and the abutment DRC of
       ``tests/test_abutment.py``.
     - Closed. The compact cell has contacted p+ strips along its bottom and
       sides and n-taps in the switch row, and is clean in the full DRC of
       the sign-off and in the abutment DRC of
       ``tests/test_compact_pixel.py`` (sign-off run at 3aa8e14).
   * - 7.2 The area row judges the bounding box, not the pitch
     - serious
     - The estimate's 399.4 um2 was the pitch, and the box runs 0.125 um of
       implant past it on every side, so the same pixel's box is about
       409.5 um2.
     - The box is budgeted at 20 um x 20 um, leaving about 19.3 um of
       pitch height.
     - The area row of the compact pixel's sign-off, which reads the
       bounding box.
     - Closed. The compact cell's implants stay inside its 20 um x 20 um
       pitch, so its bounding box is the pitch, 400.0 um2 (sign-off run at
       3aa8e14).
   * - 7.3 Row controls and ``col1`` reach the storage gates
     - serious
     - One uncancelled 35 aF crossing of a control that swings 1.8 V
       between a sample and its read moves the stored current by about
       0.04 %, and the droop margin is 0.14 % to 0.19 %.
     - The sample switches keep their gate side under ``vdd`` or ``vss``,
       ``col1`` runs clear of the arrays, and every moving line's
       capacitance into ``gate1`` and ``gate2`` is printed with the
       controls' net charge on each gate held to 0.1 fC.
     - The coupling figures of ``make signoff`` (``gate1_charge``,
       ``gate2_charge`` and the table of moving lines), and the droop and
       residual rows of the compact pixel after extraction.
     - Met for the first-pass pixel: no control couples to either gate
       except its own sample switch's, which does not move between the
       sample and the read, so the net charge is 0 fC on each gate, and
       ``col1`` puts 38 aF on ``gate1`` (run 7bebb48). In the compact cell the
       sample switches stand in the switch row under the controls, not with
       their gate side under ``vdd`` or ``vss`` as planned. The control
       buses are ordered so that each control and its complement cross both
       gate lanes alike, and the controls' net charge is -0.033 fC on
       ``gate1`` and -0.014 fC on ``gate2``, within 0.1 fC; ``col1`` puts
       22 aF on ``gate1``. ``in`` puts 297 aF on ``gate1`` and ``load``
       188 aF on ``gate2``; neither is counted in the charge, and the droop
       and residual rows are met after extraction (sign-off run at 3aa8e14).
       Met with that departure.
   * - 7.4 The folded mirror's finger count doubled each side
     - serious
     - A side of W = 40 um drawn as 16 fingers of W = 5 um is 80 um wide,
       which doubles the mirror's gate capacitance and takes the loop's
       phase margin from 53.5 degrees to about 26 to 34 degrees against 45.
     - 8 fingers of W = 5 um a side, 16 in all, in four rows.
     - A test that each side's gate area is 160 um2 at every row count of
       ``pair_inter``, and the loop row on the pair with the folded column
       after extraction.
     - Closed. ``pair_inter`` keeps each side's gate area at W x L at 1, 2
       and 4 rows (``tests/test_pair_rows.py``, and
       ``tests/test_cds_column_pitch.py`` for ``cds_column_20``). On the
       pixel placed on ``cds_column_20`` the loop's phase margin is
       53.67 degrees at ff_cold, against 53.67 degrees with the one-row
       column (``signoff run signoff/revision2.toml -D build=revision2_20``
       at 06244b8, and run 4895690 of the same configuration).
   * - 7.5 The node capacitor was sized at Cox
     - minor
     - The capacitor's simulated capacitance at 0.6 V is 0.85 of Cox W L,
       so a capacitor sized at Cox leaves the node short.
     - The capacitor is counted and sized at its simulated capacitance at
       the node's low end, and the ``in`` net's total after extraction is
       printed.
     - The node capacitance figure of ``make signoff`` at each corner's
       ``vin_min``, and the ``vin_min_empty`` row after extraction.
     - Closed for the first-pass pixel: counted at 10.14 fF (0.74 of
       Cox W L) at ss_cold and 0.689 V, the node holds 25.84 fF against
       revision 1's 24.24 fF (run 7bebb48), and ``vin_min_empty`` on the
       pair is 0.3195 V at ff_hot (run ffd29dd). The compact cell's
       capacitor, W = 2.4 um, L = 1.2 um, counts 17.46 fF at ss_cold and
       0.674 V, and the node holds 27.43 fF with 9.97 fF of wiring;
       ``vin_min_empty`` is 0.3514 V at ff_hot (sign-off run at 3aa8e14).
       Closed.

