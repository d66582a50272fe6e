.. --------------------------------------------------------
.. primitives.rst    datasheet of the layout primitives
.. --------------------------------------------------------
.. Written by python3 -m primlib.report.datasheet from templates/primitives.rst.j2
.. and the sign-off run named in section 1; not edited.

===========================
argpixel-primlib primitives
===========================

1 Library
=========

The library holds five sky130A layout primitives for the analog front ends of
pixel sensors. Each is its own cell, drawn by Python as Magic Tcl from
diffusion, poly, contacts, local interconnect and metal, and each has a SPICE
netlist rendered from its own Jinja2 template, so the layout and the
schematic come from one parameter set through separate code. No kit macro or
device PCell is used. Devices are ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8``.

Every primitive is drawn inside its own guard ring by default, and the ring
is then the only tap of its bulk, so a cell placed alone is tapped and a
missing ring shows in LVS. Ports are labelled on metal 2 buses that cross
the whole cell, and the ring is the supply port on metal 1.

``mirror_ncas``, ``switch_dummy`` and ``storage_array`` take a ``ring``
parameter. ``ring = own``, the default, draws the ring as above, and
``ring = none`` leaves it out, so that the taps of the block that places the
cell serve its devices. That block must place its taps so that every
diffusion of the bare cell lies within 15 um of a tap of its type (LU.2 and
LU.3). A bare cell has no tap of its own, so it cannot pass DRC or LVS
alone, and it is signed off only inside the block that places it. The 17
sweep variants of these three primitives were redrawn with ``ring = none``
and signed off alone for DRC and LVS on a copy of the project at commit
62d6f73 (``signoff run`` with ``--only drc,lvs``), and every one failed.
Each broke LU.2 or LU.3, and LVS found each body on a net of its own, or no
drawn shape for the supply port where the ring had been its only shape.
Every sweep variant in this datasheet keeps its own ring.

Parameters are checked before anything is drawn or written. Lengths are in
um on the 5 nm grid. A value below the kit's minimum, off the grid or
outside the generator's range stops the build with an error that names the
cell, the parameter and the allowed range, and no file is written.

Every figure in this datasheet comes from one run of ``signoff run signoff/primlib.toml``
at commit ce1504e-dirty (signoff 1.6c, verdict
OPEN), which signs off every sweep variant for DRC, LVS and
extraction and runs each characterisation bench on the extracted
netlist at the corners below. Each mismatch row draws its fixed-seed samples
at every corner it lists, and its section gives the count.

The corners of the run are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.8 V
     - -20 C
     - high
     - high
   * - ss_hot
     - ss
     - 1.8 V
     - 85 C
     - high
     - high
   * - ff_cold
     - ff
     - 1.8 V
     - -20 C
     - low
     - low
   * - ff_hot
     - ff
     - 1.8 V
     - 85 C
     - low
     - low

Each figure's limit is the value this datasheet guarantees. It was set from
the hand calculation of its section before the corner runs and is never
eased. The hand value at one point is compared with the extracted figure at
tt by ``python3 -m primlib.measure.compare``, which fails when the ratio
leaves its band. Every band lies inside 0.5 to 2, so a factor of 2 or a
swapped sign fails.


2 Cascoded NMOS mirror (mirror_ncas)
====================================

2.1 Design
----------

The mirror holds two nfet_01v8 memory devices and their cascodes. The
memories share one finger row, with end dummies whose terminals are all on
vss, and sit under their gate bus. The two cascodes are islands of their own
below the drain buses, flipped so that their common gate bus (``vcasc``)
lies at the bottom. A vss bus separates the gate2 bus from the drain buses,
so a drain that moves between a write and a read does not couple into
gate2. With ``gates = split`` each memory has its own gate, as a current
memory needs; with ``gates = common`` the two gates are one net, as a mirror
needs.

The memory fingers are laid as two-finger units that share a drain, in the
order 1 2 2 1 1 2 and so on. A finger count that is a multiple of four is
therefore common-centroid (AABBBBAA), while two or six fingers give AABB.
Odd counts start and end on a single finger whose drain is at the row's end.

2.2 Parameters
--------------

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
   * - ``w_mem``
     - um
     - 0.42 um to 40 um on the 5 nm grid
     - 40.005
     - parameter w_mem = 40.005 is outside the generator's range; allowed: 0.42 um to 40 um on the 5 nm grid
   * - ``l_mem``
     - um
     - 0.15 um to 20 um on the 5 nm grid
     - 20.005
     - parameter l_mem = 20.005 is outside the generator's range; allowed: 0.15 um to 20 um on the 5 nm grid
   * - ``w_cas``
     - um
     - 0.42 um to 40 um on the 5 nm grid
     - 40.005
     - parameter w_cas = 40.005 is outside the generator's range; allowed: 0.42 um to 40 um on the 5 nm grid
   * - ``l_cas``
     - um
     - 0.15 um to 4 um on the 5 nm grid
     - 4.005
     - parameter l_cas = 4.005 is outside the generator's range; allowed: 0.15 um to 4 um on the 5 nm grid
   * - ``fingers``
     - -
     - whole numbers 1 to 8
     - 9
     - parameter fingers = 9 is outside the generator's range; allowed: whole numbers 1 to 8
   * - ``dummies``
     - -
     - whole numbers 0 to 2
     - 3
     - parameter dummies = 3 is outside the generator's range; allowed: whole numbers 0 to 2
   * - ``gates``
     - -
     - one of common, split
     - other
     - parameter gates = 'other' is not a known setting; allowed: one of common, split
   * - ``ring``
     - -
     - one of own, none (default own)
     - other
     - parameter ring = 'other' is not a known setting; allowed: one of own, none (default own)

2.3 Pins
--------

The pins are listed below.

=======================  ===================================================
Pin                      Function
=======================  ===================================================
``casc1``, ``casc2``     cascode drains, the input and output of a mirror
``drain1``, ``drain2``   memory drains, between memory and cascode
``gate``                 both memory gates, with ``gates = common``
``gate1``, ``gate2``     memory gates, with ``gates = split``
``vcasc``                cascode gates
``vss``                  sources, bulk, dummies and the p+ ring
=======================  ===================================================

2.4 Sweep variants
------------------

The variants below were signed off in the run of section 1. Width and height
are those of the layout the run flattened and extracted, ring included, and
the area is the one the run reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Width x height (um)
     - Area (um2)
     - DRC
     - LVS
     - Extraction
   * - ``mirror_ncas_min``
     - w_mem = 0.42, l_mem = 0.15, w_cas = 0.42, l_cas = 0.15, fingers = 1, dummies = 0, gates = common
     - 5.12 x 10.05
     - 51.5
     - pass
     - pass
     - pass
   * - ``mirror_ncas_common``
     - w_mem = 3, l_mem = 4, w_cas = 4, l_cas = 0.5, fingers = 2, dummies = 1, gates = common
     - 28.75 x 12.71
     - 365.4
     - pass
     - pass
     - pass
   * - ``mirror_ncas_odd``
     - w_mem = 1.26, l_mem = 0.15, w_cas = 1.26, l_cas = 0.15, fingers = 3, dummies = 2, gates = split
     - 8.27 x 10.51
     - 86.9
     - pass
     - pass
     - pass
   * - ``mirror_ncas_four``
     - w_mem = 8, l_mem = 2, w_cas = 8, l_cas = 1, fingers = 4, dummies = 1, gates = common
     - 25.87 x 13.21
     - 341.7
     - pass
     - pass
     - pass
   * - ``mirror_ncas_tall``
     - w_mem = 10, l_mem = 20, w_cas = 10, l_cas = 4, fingers = 1, dummies = 2, gates = split
     - 125.15 x 29.67
     - 3713.2
     - pass
     - pass
     - pass
   * - ``mirror_ncas_large``
     - w_mem = 40, l_mem = 20, w_cas = 40, l_cas = 4, fingers = 8, dummies = 2, gates = split
     - 409.07 x 19.67
     - 8046.4
     - pass
     - pass
     - pass

2.5 Figures
-----------

The bench ``mirror`` runs ``mirror_ncas_common`` (the CDS cell's sizes with
one gate: memories W = 3 um, L = 4 um, cascodes W = 4 um, L = 0.5 um,
2 fingers, 1 end dummy) as a low-voltage cascode mirror. A 20 uA source
feeds ``casc1``, which is tied to ``gate``, and ``vcasc`` is held at 1.40 V.
A source holds ``casc2`` and steps it over 0.8 V, 1.2 V and 1.6 V. The copy
error is the output current at 1.2 V against the input, and the output
resistance is the chord from 0.8 V to 1.6 V. The output current moves by
parts in 10^4 over the sweep, so the deck sets reltol = 1e-7.

The cascode bias of 1.40 V lies in the middle of the window that the hand
calculation gives over the corners. It must be at least Vgs_cas + Vdsat_mem,
so the memories stay saturated (1.327 V at ss_hot), and at most
0.8 V + Vgs_cas - Vdsat_cas, so the output cascode stays saturated at 0.8 V
(1.460 V at ff_hot). The CDS cell's own 1.45 V would leave the output cascode
10 mV at ff_hot with the output at 0.8 V.

Row ``mirror_copy_error`` on ``mirror_ncas_common``: output over input current less 1, 20 uA in, output at 1.2 V, vcasc 1.40 V. Limit: at least 0, at most 0.05 %.
Met at every point. The worst figure: 0.0113452 % (at least 0, at most 0.05) at ss_cold; 5 values from 0.011345 to 0.020695.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - -
     - 0.01470
     - 0.01135
     - 0.01992
     - 0.01193
     - 0.02069

Row ``mirror_rout`` on ``mirror_ncas_common``: output resistance as the chord from 0.8 V to 1.6 V, 20 uA in, vcasc 1.40 V. Limit: at least 20 Mohm.
Missed, and listed in ``signoff/pending``. The worst figure: 19.9795 Mohm (at least 20) at ss_hot; 5 values from 19.98 to 78.884, 1 outside. At the crossings of the specification's ranges, outside CI
(doc/crossings.rst), it misses: 19.70 Mohm at fs_hot and 19.98 Mohm at ss_low_hot against at least 20 Mohm (crossings run of the primitives at 2270db6); ss_low_hot repeats ss_hot of primlib:spec:mirror_rout, fs_hot was not probed (doc/crossings.rst section 7).

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - -
     - 46.61
     - 58.29
     - 19.98
     - 78.88
     - 32.30

2.6 Hand calculation
--------------------

The output resistance of the cascode is
ro_cas + ro_mem + (gm_cas + gmbs_cas) ro_cas ro_mem. The square law gives no
usable output conductance, so gm, gmbs and gds are those of the output side
in the tt operating point of the schematic at 1.2 V: gm_cas =
251.1 uS, gmbs_cas = 43.35 uS,
gds_cas = 2.443 uS and gds_mem =
2.207 uS. That gives
55.5 Mohm at 1.2 V. Towards 0.8 V the
memory's drain margin shrinks and its gds grows, so the chord from 0.8 V to
1.6 V was taken as 0.8 of that, 44.4 Mohm.
At ss_hot the memory keeps the least margin and the estimate fell to 27.5 Mohm,
and the guarantee of at least 20 Mohm takes a further margin off that.

The input node sits at the memory's Vgs, 1.051 V at tt, so an output at
1.2 V draws (1.2 V - Vgs) / Rout more than the input, a copy error of
0.0134 %. The input lies below 1.2 V at every corner,
so the error is positive, and with at most 0.18 V across 20 Mohm it stays
under 0.05 %, which is the guarantee.

At ss_hot the extracted chord falls under its limit (section 2.5). The hand
calculation scaled the mobility with temperature through ``ute`` alone and
left out ``ua1``, ``ub1``, ``uc1`` and ``at``, so it gave the memory 74 mV of
drain margin at 85 C where the simulation leaves 37 mV at 1.2 V. The row
stays as written and is listed in ``signoff/pending``.

The comparison below is the one ``python3 -m primlib.measure.compare`` made
on the run of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Point
     - Hand
     - Extracted
     - Ratio
     - Band
     - Result
   * - ``mirror_rout``
     - tt
     - 44.38
     - 46.61
     - 1.050
     - 0.67 to 1.5
     - agrees
   * - ``mirror_copy_error``
     - tt
     - 0.01339
     - 0.01470
     - 1.097
     - 0.67 to 1.5
     - agrees


3 Interdigitated differential pair (pair_inter)
===============================================

3.1 Design
----------

The pair holds two devices of one type, side a and side b, interdigitated
in a finger row with a common source. A drain always lies between two
fingers of one side, and sources and drains alternate. ABBA is mirror
symmetric, so common-centroid, for every even finger count: in two-finger
units (AABBBBAA) when the count is a multiple of four, which ends on the
source and gives both drains equal diffusion, and finger by finger (ABBA)
otherwise, which ends on ``drain_a`` and gives it one diffusion more. ABAB
alternates two-finger units. Odd counts give the same row in both patterns,
a single finger of each side at the ends. End dummies have their gates on
the body and share the row's end diffusions.

An NMOS pair sits in a p+ ring and a PMOS pair in an n-well ring. With
``gates = common`` both sides share one gate, as in a mirror; with
``gates = split`` each side has its own.

With ``rows`` = 2 or 4 the fingers are folded into a stack of rows, and
``w`` stays the total width of a side, so the gate area of a side is W x L
at every row count. Each row holds an equal share of both sides' fingers,
laid out as above with its own end dummies, and every second row exchanges
side a and side b (ABBA over BAAB), which puts the centroids of both sides
at the middle of the stack in x and in y. A finger count that does not
divide into the rows is refused. The rows go in pairs that share the gate
and body buses between them, and each row keeps its diffusion buses on its
outer side. Metal 1 straps join the copies of each bus. They run over the
middle of gate fingers where the finger pitch is at least 0.8 um, and
beside the rows otherwise. The ring joins the body buses. A stack that is
more than 28 um across inside its ring in both directions is refused, so
that every device stays within 15 um of a tap.

3.2 Parameters
--------------

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
   * - ``type``
     - -
     - one of n, p
     - other
     - parameter type = 'other' is not a known setting; allowed: one of n, p
   * - ``w``
     - um
     - 0.42 um to 80 um on the 5 nm grid
     - 80.005
     - parameter w = 80.005 is outside the generator's range; allowed: 0.42 um to 80 um on the 5 nm grid
   * - ``l``
     - um
     - 0.15 um to 20 um on the 5 nm grid
     - 20.005
     - parameter l = 20.005 is outside the generator's range; allowed: 0.15 um to 20 um on the 5 nm grid
   * - ``fingers``
     - -
     - whole numbers 1 to 16
     - 17
     - parameter fingers = 17 is outside the generator's range; allowed: whole numbers 1 to 16
   * - ``pattern``
     - -
     - one of ABBA, ABAB
     - other
     - parameter pattern = 'other' is not a known setting; allowed: one of ABBA, ABAB
   * - ``dummies``
     - -
     - whole numbers 0 to 2
     - 3
     - parameter dummies = 3 is outside the generator's range; allowed: whole numbers 0 to 2
   * - ``gates``
     - -
     - one of common, split
     - other
     - parameter gates = 'other' is not a known setting; allowed: one of common, split
   * - ``rows``
     - -
     - one of 1, 2, 4 (default 1)
     - other
     - parameter rows = 'other' is not a known setting; allowed: one of 1, 2, 4 (default 1)

3.3 Pins
--------

The pins are listed below.

===========================  ================================================
Pin                          Function
===========================  ================================================
``drain_a``, ``drain_b``     drains of side a and side b
``gate``                     both gates, with ``gates = common``
``gate_a``, ``gate_b``       gates of side a and side b, with ``gates = split``
``source``                   common source
``vss`` or ``vdd``           body, dummy gates and the ring (vss for n, vdd for p)
===========================  ================================================

3.4 Sweep variants
------------------

The variants below were signed off in the run of section 1. Width and height
are those of the layout the run flattened and extracted, ring included, and
the area is the one the run reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Width x height (um)
     - Area (um2)
     - DRC
     - LVS
     - Extraction
   * - ``pair_inter_min``
     - type = n, w = 0.42, l = 0.15, fingers = 1, pattern = ABBA, dummies = 0, gates = common
     - 2.95 x 5.33
     - 15.7
     - pass
     - pass
     - pass
   * - ``pair_inter_p_cds``
     - type = p, w = 40, l = 4, fingers = 4, pattern = ABBA, dummies = 1, gates = common
     - 44.90 x 15.48
     - 695.1
     - pass
     - pass
     - pass
   * - ``pair_inter_n_split``
     - type = n, w = 40, l = 4, fingers = 4, pattern = ABBA, dummies = 1, gates = split
     - 45.19 x 15.83
     - 715.4
     - pass
     - pass
     - pass
   * - ``pair_inter_odd3``
     - type = p, w = 3, l = 0.5, fingers = 3, pattern = ABAB, dummies = 2, gates = split
     - 10.30 x 6.94
     - 71.5
     - pass
     - pass
     - pass
   * - ``pair_inter_odd5``
     - type = n, w = 7.5, l = 1, fingers = 5, pattern = ABBA, dummies = 1, gates = common
     - 17.35 x 6.87
     - 119.2
     - pass
     - pass
     - pass
   * - ``pair_inter_abab``
     - type = p, w = 6, l = 0.15, fingers = 6, pattern = ABAB, dummies = 0, gates = split
     - 8.26 x 6.48
     - 53.5
     - pass
     - pass
     - pass
   * - ``pair_inter_large``
     - type = n, w = 80, l = 20, fingers = 8, pattern = ABBA, dummies = 2, gates = split
     - 407.99 x 15.83
     - 6458.5
     - pass
     - pass
     - pass
   * - ``pair_inter_p_rows2``
     - type = p, w = 40, l = 4, fingers = 8, pattern = ABBA, dummies = 1, gates = common, rows = 2
     - 44.90 x 18.40
     - 826.2
     - pass
     - pass
     - pass
   * - ``pair_inter_p_rows4``
     - type = p, w = 40, l = 4, fingers = 8, pattern = ABBA, dummies = 1, gates = common, rows = 4
     - 27.78 x 35.16
     - 976.7
     - pass
     - pass
     - pass
   * - ``pair_inter_n_rows2``
     - type = n, w = 12, l = 1, fingers = 6, pattern = ABAB, dummies = 2, gates = split, rows = 2
     - 15.19 x 13.21
     - 200.7
     - pass
     - pass
     - pass
   * - ``pair_inter_n_rows4``
     - type = n, w = 16, l = 0.5, fingers = 16, pattern = ABAB, dummies = 1, gates = split, rows = 4
     - 12.25 x 20.89
     - 255.9
     - pass
     - pass
     - pass

3.5 Figures
-----------

The benches ``pair_p`` and ``pair_n`` run ``pair_inter_p_cds`` (the CDS
cell's difference mirror: PMOS, W = 40 um, L = 4 um a side in 4 fingers,
ABBA, 1 dummy, common gate) and ``pair_inter_n_split`` (the same size in
NMOS with split gates, tied in the bench). Side a is a diode fed 20 uA, and a
controlled source holds ``drain_b`` at the voltage of ``drain_a``. The
offset is (I_b - I_a) / gm, with gm of side a from a DC sweep of the diode
current over 19, 20 and 21 uA. It is positive when side b conducts more at
equal gate and drain voltages, which for a threshold mismatch is
abs(Vth_a) - abs(Vth_b). Each row takes 40 fixed-seed mismatch samples at
every corner and judges the mean minus and plus 3 sigma.

The bench ``pair_p_rows4`` runs the same test on ``pair_inter_p_rows4``,
which folds the gate area of ``pair_inter_p_cds`` into four rows: 8 fingers
of W = 5 um a side, with 1 dummy at each end of each row. Its row has the
same limit as ``pair_p``.

Row ``pair_p_offset`` on ``pair_inter_p_cds``: input offset, side a as a 20 uA diode, drains equal. Limit: at least -2.8, at most 2.8 mV.
Met at every point. The worst figure: 2.608842 mV (at least -2.8, at most 2.8) at ss_hot, 3sigma of 40 samples; 10 values from -2.4147 to 2.6088.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 3sigma of 40 samples
     - -2.396 to 2.588
     - -2.385 to 2.577
     - -2.415 to 2.609
     - -2.381 to 2.573
     - -2.412 to 2.606

Row ``pair_p_rows4_offset`` on ``pair_inter_p_rows4``: input offset of the four-row pair, side a as a 20 uA diode, drains equal. Limit: at least -2.8, at most 2.8 mV.
Met at every point. The worst figure: 2.196774 mV (at least -2.8, at most 2.8) at ss_hot, 3sigma of 40 samples; 10 values from -2.1765 to 2.1968.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 3sigma of 40 samples
     - -2.157 to 2.177
     - -2.146 to 2.166
     - -2.176 to 2.197
     - -2.143 to 2.163
     - -2.174 to 2.194

Row ``pair_n_offset`` on ``pair_inter_n_split``: input offset, gates tied, side a as a 20 uA diode, drains equal. Limit: at least -1.6, at most 1.6 mV.
Met at every point. The worst figure: -1.192641 mV (at least -1.6, at most 1.6) at ss_cold, 3sigma of 40 samples; 10 values from -1.1926 to 1.1273.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 3sigma of 40 samples
     - -1.190 to 1.124
     - -1.193 to 1.127
     - -1.188 to 1.122
     - -1.191 to 1.125
     - -1.186 to 1.120

3.6 Hand calculation
--------------------

In the kit's combined models the only mismatch of nfet_01v8 and pfet_01v8
is a threshold shift of A / sqrt(w l) on every finger, with
A = 5.856 mV um for the pfet and
3.356 mV um for the nfet, where the nfet's
term is also scaled by a geometry factor (0.9978 for a
10 um x 4 um finger). The oxide term is commented out in those models, so
there is no beta mismatch. A side of n fingers has sigma / sqrt(n) and the
pair the root sum of its two sides, so 3 sigma of the offset is
3 A sqrt(2 / (W L)) for a side of W x L. That is
1.964 mV for the PMOS pair and
1.123 mV for the NMOS pair. The matching
constants carry no corner or temperature term, so the hand value holds at
every corner.

A 40-sample estimate of the mean plus 3 sigma scatters by about 12 % (one
sigma), and the guarantee allows three of those, a factor of 1.4 rounded up:
at most 2.8 mV for the PMOS pair and 1.6 mV for the NMOS pair, each way.
The comparison takes 3 sigma as half the spread between the two ends, and
its band of 0.7 to 1.4 holds that sampling error.

The PMOS pair's 40 seeds draw high on the extracted netlist. A run of 300
samples of the same bench at tt, made outside CI at commit a0aae75 with
``signoff sim signoff/primlib.toml pair_p --samples 300 --corner tt``, gave
3 sigma of 2.214 mV, 1.13 times the hand value. The pfet's current answers a
threshold shift with 1.03 times its gm, which the hand calculation takes as
exactly gm. The seeds also draw other values on the schematic, whose devices
come in another order.

The comparison below is the one ``python3 -m primlib.measure.compare`` made
on the run of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Point
     - Hand
     - Extracted
     - Ratio
     - Band
     - Result
   * - ``pair_p_offset``
     - tt, 3sigma of 40 samples
     - 1.964
     - 2.492
     - 1.269
     - 0.7 to 1.4
     - agrees
   * - ``pair_n_offset``
     - tt, 3sigma of 40 samples
     - 1.123
     - 1.157
     - 1.030
     - 0.7 to 1.4
     - agrees


4 Switch with charge-cancel dummy (switch_dummy)
================================================

4.1 Design
----------

The switch joins side ``a`` to side ``b``, and a dummy of half its width
with both diffusions on ``b`` takes back the charge the switch leaves there
when it opens. Side ``b`` is therefore the hold side. The dummy's gate is
driven by the complement of the switch's gate. A ``cmos`` switch is an nfet
and a pfet of twice its width in parallel, each with its dummy, so ``on``
drives the nfet switch and the pfet dummy and ``on_b`` the pfet switch and
the nfet dummy. Each half sits in its own guard ring, the nfet half in p+ and
the pfet half in an n-well ring. A supply bus tied to the half's ring runs
between the ``a`` and ``b`` buses, so a sample switch's two sides do not
couple into the stored node.

4.2 Parameters
--------------

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
   * - ``type``
     - -
     - one of n, p, cmos
     - other
     - parameter type = 'other' is not a known setting; allowed: one of n, p, cmos
   * - ``w``
     - um
     - 0.84 um to 10 um on the 10 nm grid
     - 10.01
     - parameter w = 10.01 is outside the generator's range; allowed: 0.84 um to 10 um on the 10 nm grid
   * - ``l``
     - um
     - 0.15 um to 2 um on the 5 nm grid
     - 2.005
     - parameter l = 2.005 is outside the generator's range; allowed: 0.15 um to 2 um on the 5 nm grid
   * - ``ring``
     - -
     - one of own, none (default own)
     - other
     - parameter ring = 'other' is not a known setting; allowed: one of own, none (default own)

4.3 Pins
--------

The pins are listed below.

==================  =====================================================
Pin                 Function
==================  =====================================================
``a``               driven side
``b``               hold side, with the dummy's diffusions
``on``              nfet switch gate and pfet dummy gate, high to close
``on_b``            pfet switch gate and nfet dummy gate, low to close
``vdd``             n-well ring and pfet bulk (types p and cmos)
``vss``             p+ ring and nfet bulk (types n and cmos)
==================  =====================================================

4.4 Sweep variants
------------------

The variants below were signed off in the run of section 1. Width and height
are those of the layout the run flattened and extracted, ring included, and
the area is the one the run reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Width x height (um)
     - Area (um2)
     - DRC
     - LVS
     - Extraction
   * - ``switch_dummy_n_min``
     - type = n, w = 0.84, l = 0.15
     - 4.04 x 6.21
     - 25.1
     - pass
     - pass
     - pass
   * - ``switch_dummy_n``
     - type = n, w = 1, l = 0.15
     - 4.04 x 6.37
     - 25.7
     - pass
     - pass
     - pass
   * - ``switch_dummy_p``
     - type = p, w = 2.5, l = 0.5
     - 4.75 x 7.98
     - 37.9
     - pass
     - pass
     - pass
   * - ``switch_dummy_cmos``
     - type = cmos, w = 1, l = 0.15
     - 8.54 x 7.48
     - 63.8
     - pass
     - pass
     - pass
   * - ``switch_dummy_cmos_large``
     - type = cmos, w = 10, l = 2
     - 15.74 x 25.48
     - 400.9
     - pass
     - pass
     - pass

4.5 Figures
-----------

Three benches cover the switch. ``switch`` opens ``switch_dummy_cmos`` (the
CDS cell's switch: W = 1 um, L = 0.15 um, the pfet at 2 um) with side ``a``
held at 0.6 V or 1.2 V and a 100 fF hold node on ``b``. ``on`` falls while
``on_b`` rises, both with the CDS cell's 2 ns edges. The charge is the hold
voltage's step, from before the edge to 12 ns after it, times everything on
the hold node: the 100 fF and the cell's own share, read at 1 MHz on an open
copy of the same extracted cell. ``switch_n`` does the same for
``switch_dummy_n``, an NMOS switch at the same size whose dummy gate is a pin
of its own. There the dummy is either clocked as designed or held at 0 V,
its level while the switch is closed, which shows the switch's charge alone.
In the cmos type ``on_b`` also drives the pfet switch, so the dummy cannot be
held apart there. ``switch_ron`` closes ``switch_dummy_cmos`` with both
sides 5 mV either side of 0.3 V, 0.9 V or 1.5 V and divides the 10 mV by the
current.

The NMOS switch cannot conduct at 1.2 V, where its threshold with body
effect exceeds its gate drive, so its 1.2 V points measure overlap coupling
alone. The cmos switch is weakest near 0.9 V, where both halves sit close to
threshold.

Row ``switch_charge`` on ``switch_dummy_cmos``: charge left on 100 fF hold when the CDS switch opens, dummies clocked, 2 ns edges. Limit: at least -0.6, at most 0.6 fC.
Met at every point. The worst figure: -0.223959 fC (at least -0.6, at most 0.6) at ff_hot va=1.2; 10 values from -0.22396 to -0.0031396.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - va=0.6
     - -0.02000
     - -0.03210
     - -0.04306
     - -0.003140
     - -0.04353
   * - va=1.2
     - -0.1394
     - -0.09933
     - -0.1604
     - -0.1298
     - -0.2240

Row ``switch_n_charge`` on ``switch_dummy_n``: charge left on 100 fF hold when the NMOS switch opens, dummy clocked, 2 ns edges. Limit: at least -0.35, at most 0.35 fC.
Met at every point. The worst figure: 0.0750508 fC (at least -0.35, at most 0.35) at ff_hot va=0.6; 10 values from 0.0043438 to 0.075051.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - va=0.6
     - 0.05694
     - 0.03380
     - 0.04261
     - 0.06844
     - 0.07505
   * - va=1.2
     - 0.007146
     - 0.007777
     - 0.006850
     - 0.005682
     - 0.004344

Row ``switch_n_charge_static`` on ``switch_dummy_n``: charge left on 100 fF hold by the NMOS switch alone, dummy gate held at 0 V. Limit: at least -0.85, at most 0 fC.
Met at every point. The worst figure: -0.660381 fC (at least -0.85, at most 0) at ff_hot clocked=0 va=0.6; 10 values from -0.66038 to -0.47415.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - clocked=0 va=0.6
     - -0.6423
     - -0.6256
     - -0.6447
     - -0.6379
     - -0.6604
   * - clocked=0 va=1.2
     - -0.4971
     - -0.4741
     - -0.4843
     - -0.5124
     - -0.5302

Row ``switch_ron_low`` on ``switch_dummy_cmos``: CDS switch on-resistance, both sides at 0.3 V, 10 mV across. Limit: at most 1800 ohm.
Met at every point. The worst figure: 1474.14 ohm (at most 1800) at ss_hot vcm=0.3; 5 values from 792.17 to 1474.1.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vcm=0.3
     - 1071
     - 1075
     - 1474
     - 792.2
     - 1073

Row ``switch_ron_mid`` on ``switch_dummy_cmos``: CDS switch on-resistance, both sides at 0.9 V, 10 mV across. Limit: at most 49000 ohm.
Met at every point. The worst figure: 39887 ohm (at most 49000) at ss_cold vcm=0.9; 5 values from 3887.2 to 39887. At the crossings of the specification's ranges, outside CI
(doc/crossings.rst), it misses: 310.9 kohm at ss_cold_1v62 vcm = 0.9 V against at most 49 kohm (crossings run of the primitives at 2270db6); both halves have little gate drive at mid-supply on 1.62 V (doc/crossings.rst section 7).

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vcm=0.9
     - 9889
     - 39887
     - 10096
     - 7760
     - 3887

Row ``switch_ron_high`` on ``switch_dummy_cmos``: CDS switch on-resistance, both sides at 1.5 V, 10 mV across. Limit: at most 3900 ohm.
Met at every point. The worst figure: 2804.33 ohm (at most 3900) at ss_cold vcm=1.5; 5 values from 2016.1 to 2804.3.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vcm=1.5
     - 2364
     - 2804
     - 2621
     - 2108
     - 2016

4.6 Hand calculation
--------------------

The hand model of the switch (``primlib/measure/switch_hand.py``) takes the
kit's binned BSIM4 parameters of each instance size at tt. The threshold
includes the body effect of the hold voltage, so the nfet at 0.6 V starts
from 0.864 V.
While the gate ramps down, half the channel charge W Lcv Cox (Vgs - Vth) and
the overlap on the hold side flow towards the hold node, and the still
conducting channel returns part of it to side ``a`` (the slow-edge case of
Wegmann, Vittoz and Rahali). Below threshold the overlap alone couples the
rest of the swing. For ``switch_dummy_n`` with its dummy held static at
0.6 V this gives -0.549 fC. A dummy that turns on
takes the full channel charge of half the width and both overlaps, so the
clocked cases leave +0.074 fC for the NMOS switch and
+0.073 fC for the cmos switch at 0.6 V.

The clocked residuals are differences of nearly equal charges, so the model
gives their size but not their value. At tt and 0.6 V it gives
+0.073 fC for the cmos switch, where the extracted figure in
section 4.5 is of the other sign. They are therefore judged only against
their magnitude limits and are not compared with the model.

The on-resistance is 1 / (beta Vgsteff) with the card's mobility and
weak-inversion interpolation, plus the internal and diffusion series
resistance, for each half in parallel. At 0.3 V only the nfet conducts,
1011 ohm. At 0.9 V and 1.5 V the model gives
8556 ohm and 2288 ohm.

The same equations, re-binned and at each corner's temperature and
threshold shift, set the limits. The charge limits add half the split term,
the least certain part, and the layout's coupling from ``b`` to the gate
lines (0.09 fC clocked, 0.18 fC static): at most 0.6 fC either way for the
cmos switch, 0.35 fC for the NMOS switch clocked, and -0.85 fC to 0 fC with
the dummy static, since a falling nfet gate can only take charge from the
hold node. The resistance limits take the worst corner times 1.3 in strong
inversion (1800 ohm at 0.3 V, 3900 ohm at 1.5 V) and times 1.5 at 0.9 V
(49000 ohm), where the current depends on a threshold close to the gate
voltage.

The comparison below is the one ``python3 -m primlib.measure.compare`` made
on the run of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Point
     - Hand
     - Extracted
     - Ratio
     - Band
     - Result
   * - ``switch_n_charge_static``
     - tt clocked=0 va=0.6
     - -0.5490
     - -0.6423
     - 1.170
     - 0.65 to 1.5
     - agrees
   * - ``switch_ron_low``
     - tt vcm=0.3
     - 1011
     - 1071
     - 1.059
     - 0.65 to 1.5
     - agrees


5 MOS-gate storage array (storage_array)
========================================

5.1 Design
----------

The storage array adds gate capacitance to a storage node. It is a matrix of
nfet_01v8 units whose gates join one node and whose sources, drains and
bulk form the plate. Rows are flipped in pairs, so two rows share a gate bus
and neighbouring pairs share a plate bus. The gate buses are strapped on the
left and the plate buses on the right. With ``plate = vss`` the plate buses
are tied to the p+ ring; with ``plate = pin`` the plate is a port of its own,
for a plate driven apart from the substrate.

Taps are only in the ring, so the middle of the array must stay within 15 um
of it (LU.2 and LU.3). The shorter side inside the ring is held to 28 um, and
the error for a larger array names the largest count that fits.

5.2 Parameters
--------------

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
   * - ``w``
     - um
     - 0.42 um to 10 um on the 5 nm grid
     - 10.005
     - parameter w = 10.005 is outside the generator's range; allowed: 0.42 um to 10 um on the 5 nm grid
   * - ``l``
     - um
     - 0.15 um to 20 um on the 5 nm grid
     - 20.005
     - parameter l = 20.005 is outside the generator's range; allowed: 0.15 um to 20 um on the 5 nm grid
   * - ``rows``
     - -
     - whole numbers 1 to 8
     - 9
     - parameter rows = 9 is outside the generator's range; allowed: whole numbers 1 to 8
   * - ``columns``
     - -
     - whole numbers 1 to 16
     - 17
     - parameter columns = 17 is outside the generator's range; allowed: whole numbers 1 to 16
   * - ``plate``
     - -
     - one of vss, pin
     - other
     - parameter plate = 'other' is not a known setting; allowed: one of vss, pin
   * - ``ring``
     - -
     - one of own, none (default own)
     - other
     - parameter ring = 'other' is not a known setting; allowed: one of own, none (default own)

5.3 Pins
--------

The pins are listed below.

=========  ==========================================================
Pin        Function
=========  ==========================================================
``gate``   storage node, every unit's gate
``plate``  sources and drains of every unit, with ``plate = pin`` only
``vss``    p+ ring and bulk; the plate with ``plate = vss``
=========  ==========================================================

5.4 Sweep variants
------------------

The variants below were signed off in the run of section 1. Width and height
are those of the layout the run flattened and extracted, ring included, and
the area is the one the run reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Width x height (um)
     - Area (um2)
     - DRC
     - LVS
     - Extraction
   * - ``storage_array_min``
     - w = 0.42, l = 0.15, rows = 1, columns = 1, plate = vss
     - 3.55 x 4.41
     - 15.7
     - pass
     - pass
     - pass
   * - ``storage_array_memory``
     - w = 2, l = 2, rows = 4, columns = 4, plate = vss
     - 12.19 x 17.99
     - 219.3
     - pass
     - pass
     - pass
   * - ``storage_array_cell``
     - w = 5.25, l = 5.7, rows = 1, columns = 2, plate = vss
     - 15.03 x 9.24
     - 138.9
     - pass
     - pass
     - pass
   * - ``storage_array_odd``
     - w = 1, l = 1, rows = 5, columns = 7, plate = pin
     - 12.03 x 16.99
     - 204.4
     - pass
     - pass
     - pass
   * - ``storage_array_long``
     - w = 3, l = 20, rows = 1, columns = 1, plate = pin
     - 23.35 x 6.99
     - 163.2
     - pass
     - pass
     - pass
   * - ``storage_array_edge``
     - w = 5, l = 4, rows = 3, columns = 16, plate = vss
     - 71.55 x 22.99
     - 1644.9
     - pass
     - pass
     - pass
   * - ``storage_array_large``
     - w = 10, l = 0.5, rows = 8, columns = 16, plate = pin
     - 15.55 x 97.99
     - 1523.7
     - pass
     - pass
     - pass

5.5 Figures
-----------

The bench ``storage`` holds the gate of ``storage_array_memory`` (the CDS
cell's memory-gate storage, 4 x 4 units of W = 2 um, L = 2 um, plate on vss)
at a DC level and reads the gate current of a 1 V AC source at 1 MHz. The
capacitance is the imaginary part of the admittance over the angular
frequency, so it holds the units, their overlaps and the extracted wiring on
the gate.

Row ``storage_cap`` on ``storage_array_memory``: gate capacitance of the CDS storage array in inversion, plate on vss, 1 MHz. Limit: at least 430, at most 590 fF.
Met at every point. The worst figure: 524.894 fF (at least 430, at most 590) at ff_cold vgate=1.4; 10 values from 502.95 to 524.89.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vgate=1.0
     - 508.4
     - 510.1
     - 503.0
     - 513.2
     - 506.4
   * - vgate=1.4
     - 521.9
     - 523.1
     - 518.5
     - 524.9
     - 520.5

Row ``storage_cell_cap`` on ``storage_array_cell``: gate capacitance of the release cell's storage array in inversion, plate on vss, 1 MHz. Limit: at least 430, at most 590 fF.
Met at every point. The worst figure: 457.559 fF (at least 430, at most 590) at ss_hot vgate=1.0; 10 values from 457.56 to 476.12.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vgate=1.0
     - 461.9
     - 463.9
     - 457.6
     - 465.8
     - 459.7
   * - vgate=1.4
     - 473.8
     - 475.2
     - 471.0
     - 476.1
     - 472.1

Row ``storage_cell_cap_threshold`` on ``storage_array_cell``: gate capacitance of the release cell's storage array near threshold, plate on vss, 1 MHz. Limit: at least 85, at most 590 fF.
Met at every point. The worst figure: 405.401 fF (at least 85, at most 590) at ff_hot vgate=0.6; 5 values from 384.02 to 405.4.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vgate=0.6
     - 396.9
     - 384.0
     - 395.5
     - 399.6
     - 405.4

Row ``storage_cap_threshold`` on ``storage_array_memory``: gate capacitance of the CDS storage array near threshold, plate on vss, 1 MHz. Limit: at least 85, at most 590 fF.
Met at every point. The worst figure: 441.905 fF (at least 85, at most 590) at ff_hot vgate=0.6; 5 values from 409.67 to 441.9.

.. list-table::
   :header-rows: 1

   * - Point
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - vgate=0.6
     - 429.0
     - 409.7
     - 428.0
     - 431.5
     - 441.9

5.6 Hand calculation
--------------------

In strong inversion each unit gives its oxide capacitance over the channel,
Cox W (L - 2 dlc), and the overlap of both sides, 2 cgso W. The kit's
nfet_01v8 has toxe = 4.148 nm, so Cox =
8.325 fF/um2, dlc =
9.88 nm and cgso = 2.449e-10 F/m. One
2 um x 2 um unit gives 33.95 fF and the 16 units
543.2 fF. The inversion layer's depth and the
poly gate's depletion lower the effective oxide capacitance by 5 % to 15 %,
and the extracted wiring adds about 16 fF, so the guarantee in inversion
(1.0 V and 1.4 V) is at least 430 fF and at most 590 fF.

Below threshold the oxide is in series with the depletion layer. With
ndep = 1.7e17 cm-3 the widest depletion gives
86 fF for the array, overlaps
included, which is the floor at 0.6 V, where the corners place the units
between weak and strong inversion. The guarantee there is at least 85 fF.

The comparison below is the one ``python3 -m primlib.measure.compare`` made
on the run of section 1.

.. list-table::
   :header-rows: 1

   * - Row
     - Point
     - Hand
     - Extracted
     - Ratio
     - Band
     - Result
   * - ``storage_cap``
     - tt vgate=1.4
     - 543.2
     - 521.9
     - 0.961
     - 0.8 to 1.1
     - agrees


6 Guard ring (guard_ring)
=========================

6.1 Design
----------

The guard ring is a closed strip of tap diffusion, p+ in the substrate
(``ring = ptap``) or n+ in an n-well (``ring = ntap``), with a contact line
down the middle of its width, local interconnect and a metal 1 strip over
it. Its inner box is the space left for a device group. A block draws the
bare ring around each of its groups. Signed off on its own, the ring
encloses one minimum sample device (an nfet in the p+ ring, a pfet in the
n-well ring) whose bulk only the ring taps, so LVS shows that the ring works
as a tap.

Taps are only in the rings, so the middle of the inner box must stay within
15 um of the ring (LU.2 and LU.3). The shorter inner side is held to 28 um.

6.2 Parameters
--------------

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
   * - ``ring``
     - -
     - one of ptap, ntap
     - other
     - parameter ring = 'other' is not a known setting; allowed: one of ptap, ntap
   * - ``inner_w``
     - um
     - 4 um to 200 um on the 5 nm grid
     - 200.005
     - parameter inner_w = 200.005 is outside the generator's range; allowed: 4 um to 200 um on the 5 nm grid
   * - ``inner_h``
     - um
     - 5 um to 200 um on the 5 nm grid
     - 200.005
     - parameter inner_h = 200.005 is outside the generator's range; allowed: 5 um to 200 um on the 5 nm grid
   * - ``width``
     - um
     - 0.29 um to 2 um on the 5 nm grid
     - 2.005
     - parameter width = 2.005 is outside the generator's range; allowed: 0.29 um to 2 um on the 5 nm grid

6.3 Pins
--------

The pins are listed below.

==================  ====================================================
Pin                 Function
==================  ====================================================
``probe_drain``     drain of the sample device
``probe_gate``      gate of the sample device
``probe_source``    source of the sample device
``vss`` or ``vdd``  the ring, on metal 1: vss for ptap, vdd for ntap
==================  ====================================================

6.4 Sweep variants
------------------

The variants below were signed off in the run of section 1. Width and height
are those of the layout the run flattened and extracted, ring included, and
the area is the one the run reports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Parameters
     - Width x height (um)
     - Area (um2)
     - DRC
     - LVS
     - Extraction
   * - ``guard_ring_n_min``
     - ring = ntap, inner_w = 4, inner_h = 5, width = 0.29
     - 4.94 x 5.94
     - 29.3
     - pass
     - pass
     - pass
   * - ``guard_ring_p``
     - ring = ptap, inner_w = 30, inner_h = 12, width = 0.41
     - 31.07 x 13.07
     - 406.1
     - pass
     - pass
     - pass
   * - ``guard_ring_p_long``
     - ring = ptap, inner_w = 200, inner_h = 5, width = 0.29
     - 200.83 x 5.83
     - 1170.8
     - pass
     - pass
     - pass
   * - ``guard_ring_n_square``
     - ring = ntap, inner_w = 28, inner_h = 28, width = 2
     - 32.36 x 32.36
     - 1047.2
     - pass
     - pass
     - pass
   * - ``guard_ring_p_large``
     - ring = ptap, inner_w = 28, inner_h = 200, width = 2
     - 32.25 x 204.25
     - 6587.1
     - pass
     - pass
     - pass

6.5 Figures
-----------

The guard ring has no characterisation bench. Its figure is the LVS of each
variant in the table above: the sample device's bulk is tied to the ring's
net only through the tap, so a ring that did not tap would leave the bulk on
a net of its own and fail LVS.

