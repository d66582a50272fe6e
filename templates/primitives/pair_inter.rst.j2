{#- ------------------------------------------------------------------------ -#}
{#- pair_inter.rst.j2    datasheet text of the interdigitated pair           -#}
{#- ------------------------------------------------------------------------ -#}

{% macro design() -%}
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
{%- endmacro %}

{% macro pins() -%}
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
{%- endmacro %}

{% macro bench() -%}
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
{%- endmacro %}

{% macro hand(hand, switch) -%}
In the kit's combined models the only mismatch of nfet_01v8 and pfet_01v8
is a threshold shift of A / sqrt(w l) on every finger, with
A = {{ "%.3f" % (hand.MISMATCH_VTH["p"] * 1e3) }} mV um for the pfet and
{{ "%.3f" % (hand.MISMATCH_VTH["n"] * 1e3) }} mV um for the nfet, where the nfet's
term is also scaled by a geometry factor ({{ "%.4f" % hand.mismatch_factor("n", 10, 4) }} for a
10 um x 4 um finger). The oxide term is commented out in those models, so
there is no beta mismatch. A side of n fingers has sigma / sqrt(n) and the
pair the root sum of its two sides, so 3 sigma of the offset is
3 A sqrt(2 / (W L)) for a side of W x L. That is
{{ "%.3f" % hand.pair_offset_3sigma_mv("p", 40, 4, 4) }} mV for the PMOS pair and
{{ "%.3f" % hand.pair_offset_3sigma_mv("n", 40, 4, 4) }} mV for the NMOS pair. The matching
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
{%- endmacro %}
