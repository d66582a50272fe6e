.. --------------------------------------------------------
.. primitives.rst    datasheet of the layout primitives
.. --------------------------------------------------------
.. Written by python3 -m primlib.report.datasheet from templates/primitives.rst.j2
.. and the sign-off run named in section 1; not edited.
{%- set titles = {
  "mirror_ncas": "Cascoded NMOS mirror (mirror_ncas)",
  "pair_inter": "Interdigitated differential pair (pair_inter)",
  "switch_dummy": "Switch with charge-cancel dummy (switch_dummy)",
  "storage_array": "MOS-gate storage array (storage_array)",
  "guard_ring": "Guard ring (guard_ring)",
} %}
{%- set order = ["mirror_ncas", "pair_inter", "switch_dummy", "storage_array", "guard_ring"] %}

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
um on the {{ grid }} nm grid. A value below the kit's minimum, off the grid or
outside the generator's range stops the build with an error that names the
cell, the parameter and the allowed range, and no file is written.

Every figure in this datasheet comes from one run of ``{{ run.command }}``
at commit {{ run.commit }} (signoff {{ run.version }}, verdict
{{ run.verdict }}), which signs off every sweep variant for DRC, LVS and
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
{%- for corner in corner_rows %}
   * - {{ corner.name }}
     - {{ corner.process }}
     - {{ "%g" % corner.vdd }} V
     - {{ "%g" % corner.temp }} C
     - {{ corner.res }}
     - {{ corner.cap }}
{%- endfor %}

Each figure's limit is the value this datasheet guarantees. It was set from
the hand calculation of its section before the corner runs and is never
eased. The hand value at one point is compared with the extracted figure at
tt by ``python3 -m primlib.measure.compare``, which fails when the ratio
leaves its band. Every band lies inside 0.5 to 2, so a factor of 2 or a
swapped sign fails.
{% for kind in order if kind in primitives %}
{%- set section = primitives[kind] %}
{%- set number = loop.index + 1 %}
{%- import "primitives/" ~ kind ~ ".rst.j2" as text %}

{{ number }} {{ titles[kind] }}
{{ "=" * (titles[kind] | length + (number | string | length) + 1) }}

{{ number }}.1 Design
{{ "-" * ((number | string | length) + 9) }}

{{ text.design() }}

{{ number }}.2 Parameters
{{ "-" * ((number | string | length) + 13) }}

The parameters are listed below with the error that a value just past the
upper end of the range gives.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Range
     - Value tried
     - Error
{%- for parameter in section.parameters %}
   * - ``{{ parameter.name }}``
     - {{ parameter.unit or "-" }}
     - {{ parameter.allowed }}
     - {{ parameter.value }}
     - {{ parameter.error }}
{%- endfor %}

{{ number }}.3 Pins
{{ "-" * ((number | string | length) + 7) }}

{{ text.pins() }}

{{ number }}.4 Sweep variants
{{ "-" * ((number | string | length) + 17) }}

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
{%- for variant in section.variants %}
   * - ``{{ variant.name }}``
     - {{ variant.params }}
     - {{ "%.2f" % variant.width }} x {{ "%.2f" % variant.height }}
     - {{ "%.1f" % variant.area }}
     - {{ variant.checks.drc }}
     - {{ variant.checks.lvs }}
     - {{ variant.checks.pex }}
{%- endfor %}

{{ number }}.5 Figures
{{ "-" * ((number | string | length) + 10) }}

{% if section.rows -%}
{{ text.bench() }}
{% for row in section.rows %}
Row ``{{ row.name }}`` on ``{{ row.cell }}``: {{ row.about }}. Limit: {{ row.limit }}.
{% if row.met %}Met at every point. {% else %}Missed, and listed in ``signoff/pending``. {% endif -%}
The worst figure: {{ row.verdict }}.
{%- if row.crossings %} At the crossings of the specification's ranges, outside CI
(doc/crossings.rst), it misses: {{ row.crossings }}.
{%- endif %}

.. list-table::
   :header-rows: 1

   * - Point
{%- for corner in corners %}
     - {{ corner }}
{%- endfor %}
{%- for point in row.points %}
   * - {{ point.point }}
{%- for corner in corners %}
     - {{ point.corners[corner] or "-" }}
{%- endfor %}
{%- endfor %}
{% endfor %}
{{ number }}.6 Hand calculation
{{ "-" * ((number | string | length) + 19) }}

{{ text.hand(hand, switch) }}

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
{%- for comparison in section.comparisons %}
   * - ``{{ comparison.row }}``
     - {{ comparison.point }}
     - {{ comparison.hand }}
     - {{ comparison.simulated }}
     - {{ comparison.ratio }}
     - {{ comparison.band }}
     - {{ "agrees" if comparison.passed else "disagrees" }}
{%- endfor %}
{%- else -%}
{{ text.bench() }}
{%- endif %}
{% endfor %}
