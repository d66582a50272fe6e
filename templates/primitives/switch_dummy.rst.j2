{#- ------------------------------------------------------------------------ -#}
{#- switch_dummy.rst.j2    datasheet text, switch with its dummy             -#}
{#- ------------------------------------------------------------------------ -#}

{% macro design() -%}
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
{%- endmacro %}

{% macro pins() -%}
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
{%- endmacro %}

{% macro bench() -%}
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
{%- endmacro %}

{% macro hand(hand, switch) -%}
The hand model of the switch (``primlib/measure/switch_hand.py``) takes the
kit's binned BSIM4 parameters of each instance size at tt. The threshold
includes the body effect of the hold voltage, so the nfet at 0.6 V starts
from {{ "%.3f" % switch.threshold(switch.NFET_SWITCH, 0.6) }} V.
While the gate ramps down, half the channel charge W Lcv Cox (Vgs - Vth) and
the overlap on the hold side flow towards the hold node, and the still
conducting channel returns part of it to side ``a`` (the slow-edge case of
Wegmann, Vittoz and Rahali). Below threshold the overlap alone couples the
rest of the swing. For ``switch_dummy_n`` with its dummy held static at
0.6 V this gives {{ "%.3f" % switch.charge_static_n(0.6) }} fC. A dummy that turns on
takes the full channel charge of half the width and both overlaps, so the
clocked cases leave {{ "%+.3f" % switch.charge_clocked_n(0.6) }} fC for the NMOS switch and
{{ "%+.3f" % switch.charge_clocked_cmos(0.6) }} fC for the cmos switch at 0.6 V.

The clocked residuals are differences of nearly equal charges, so the model
gives their size but not their value. At tt and 0.6 V it gives
{{ "%+.3f" % switch.charge_clocked_cmos(0.6) }} fC for the cmos switch, where the extracted figure in
section 4.5 is of the other sign. They are therefore judged only against
their magnitude limits and are not compared with the model.

The on-resistance is 1 / (beta Vgsteff) with the card's mobility and
weak-inversion interpolation, plus the internal and diffusion series
resistance, for each half in parallel. At 0.3 V only the nfet conducts,
{{ "%.0f" % switch.ron(0.3) }} ohm. At 0.9 V and 1.5 V the model gives
{{ "%.0f" % switch.ron(0.9) }} ohm and {{ "%.0f" % switch.ron(1.5) }} ohm.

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
{%- endmacro %}
