<!-- ----------------------------------------------------------------------- -->
<!-- README.md    argpixel-primlib overview and commands                      -->
<!-- ----------------------------------------------------------------------- -->

# argpixel-primlib

argpixel-primlib is a library of parameterised sky130A layout primitives for
the readout front ends of monolithic pixel sensors, and of the blocks built
from them. Every cell is generated from Python. One parameter set gives a
Magic 8.3 Tcl script that draws the layout from diffusion, poly, contacts,
local interconnect and metal, and, through separate code, a SPICE netlist
rendered from a Jinja2 template. No kit macro or device PCell is used.

The first release is the dual current-memory CDS cell of the PhotoFET pixel.
The second is the 4-bit double-ramp column ADC.

## 1 Commands

Two commands do all the set-up on a fresh machine, from the root of a clone:
`make` and `make check`. The others below build, test or sign off one part
at a time.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds every cell into `build/` and runs `make signoff` |
| `make check` | installs the Python packages, runs the pytest tests and both sign-off runs, the CDS cell's and then the primitive sweep's, exactly as CI does (`.ci/run`) |
| `make signoff` | builds the CDS cell's list, runs `signoff run signoff/cds_cell.toml`, then the column load check, the node capacitor's AC runs and the coupling and crossing check (section 4.2) |
| `python3 -m primlib.measure.coupling build/signoff/cds_cell` | the coupling and crossing check alone, on the run and the node table that the last `make signoff` left |
| `signoff sim signoff/cds_cell.toml BENCH` | one bench at the five corners, not a sign-off (section 5.2) |
| `make cells` | builds the layouts and netlists alone |
| `make lef` | writes `build/lef/` from the built GDS of `cds_cell` and `cds_column` (part of `make cds-cells`) |
| `make views` | rebuilds the cells and renews the committed LEF in `lef/` and the symbols in `views/` |
| `make model-transistor` | runs the cds, step, droop and settle benches on the extracted cells at tt, ss_hot and ss_cold into `build/model/transistor/` |
| `make model` | compiles the Verilog-A model and compares it with those runs (section 4.6) |
| `make test` | runs the tests alone |
| `make sweep` | signs off the primitive sweep and compares its figures with their hand calculations |
| `make datasheet` | rewrites doc/primitives.rst from the last sweep run |
| `make results` | signs off, runs every bench once more on the schematic and writes doc/cds_cell_results.rst |
| `make report` | rewrites doc/cds_cell_results.rst from the last runs |
| `make variant VARIANT=NAME` | builds `cells/NAME.toml` into `build/NAME/` and runs every row on it, outside CI (section 4.3) |
| `make array-step` | runs the pattern bench and the step bench at tt and compares each array cell with the single cell (section 5.4) |
| `make crossings` | runs the crossings study outside CI and rewrites doc/crossings.rst (section 4.5) |

## 2 Sign-off

Sign-off is the `signoff` command installed on the machine, a tool that the
project needs and does not contain. The project configures it in two files,
each of which includes the locked file of its name. `signoff/cds_cell.toml`
signs off the CDS cell, its column block and the column's instances against the locked
specification `signoff/cds_cell.limits.toml`. `signoff/primlib.toml` signs
off the primitive sweep at the locked corners of `signoff/primlib.limits.toml`
and holds the primitives' own characterisation rows. Every row is judged on
the extracted netlists at the five locked corners. CI runs both
configurations whole and fails when either fails.

### 2.1 Reading the verdict

The last line of `signoff run` is its verdict. The verdicts are listed below.

| Last line | Meaning | Exit status |
|---|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge | 0 |
| `SIGNOFF OPEN` | every failure is a row of `signoff/pending`, with its reason | 0 |
| `SIGNOFF FAIL` | a check failed that `signoff/pending` does not list | 1 |
| `SIGNOFF ERROR` | the configuration could not be read | 2 |

Only `SIGNOFF PASS` is signed off. CI prints `signoff/pending` at its end. A
run of `signoff/cds_cell.toml` empties `build/signoff/cds_cell/` first and
leaves there `report.json` (the verdict, every figure and each check's
items), the specification table `spec/table.md`, every row's values
`spec/values.csv`, and each tool's script and log.

`make` and `make signoff` do not end on the verdict. Their last lines are the
coupling summary, printed by
`python3 -m primlib.measure.coupling build/signoff/cds_cell`: the cell's
capacitances, the node capacitance, the gate couplings, the areas and the
crossing check, closed by a line that counts the figures that pass or are
pending and names any that failed. The verdict stands above them and above
the lines of the node capacitor's AC runs. When the sign-off ends in
`SIGNOFF FAIL`, `make` stops there and prints neither.

## 3 Tools

The tools below must be on the machine. The Python packages are listed in
`pyproject.toml` and installed by both commands.

| Tool | Use |
|---|---|
| Python 3.11 with jinja2, klayout, numpy and pytest | generator, templates, layout reads of the coupling check, tests |
| Magic 8.3 | draws each cell from the generated Tcl and writes GDS |
| `signoff` | DRC, LVS, extraction and the specification table |
| ngspice 45, netgen, KLayout | run by `signoff` |
| sky130A under `$PDK_ROOT` | rules, Magic technology and device models |

## 4 Cells

The primitives are listed below. Each is signed off on its own inside its
guard ring, so its bulk is tapped. `mirror_ncas`, `switch_dummy` and
`storage_array` also take `ring = "none"` (the default is `own`), which
leaves the ring out so that a block's taps serve the devices; such a
variant is checked only inside the block that places it. A guard ring is signed off around one
minimum device whose bulk only the ring taps, so LVS shows that the ring
works as a tap. Their parameters, ranges, pins, sweep variants and measured
figures are in the primitives' datasheet, doc/primitives.rst, written by
`make datasheet` from a sweep run. The 33 sweep variants are listed in
`cells/primlib.toml`.

| Primitive | Parameters | Instances of the CDS cell and its column block |
|---|---|---|
| `mirror_ncas` | `w_mem`, `l_mem`, `w_cas`, `l_cas`, `fingers`, `dummies`, `gates` (`common` or `split`), `ring` | `mirror_ncas_pixel`: memories W = 3 um, L = 4 um, cascodes W = 4 um, L = 0.5 um, one finger, no dummies, split gates, no ring |
| `switch_dummy` | `type` (`n`, `p` or `cmos`), `w`, `l`, `ring` | `switch_dummy_pixel` (no ring) and `switch_dummy_column`: cmos, W = 1 um, L = 0.15 um |
| `guard_ring` | `ring` (`ptap` or `ntap`), `inner_w`, `inner_h`, `width` | none; the cell has its own ring and the column's instances carry theirs |
| `pair_inter` | `type` (`n` or `p`), `w`, `l`, `fingers`, `pattern` (`ABBA` or `ABAB`), `dummies`, `gates`, `rows` (1, 2 or 4, alternate rows with the sides swapped) | `pair_inter_column`: the PMOS difference mirror, W = 40 um, L = 4 um per side in 4 fingers, ABBA, common gate; `pair_inter_column_folded`: the same in four rows for the 20 um pitch |
| `storage_array` | `w`, `l`, `rows`, `columns`, `plate` (`vss` or `pin`), `ring` | `storage_array_pixel`: 1 x 2 units of W = 5.25 um, L = 5.7 um on each memory gate (59.85 um2), no ring, drawn by the cell as one finger; `storage_array_column_folded`: 4 x 3 units of W = 10 um, L = 4 um on `col1`; `storage_array_column` and `storage_array_first`: the first pass's |

The CDS cell is two blocks. `cds_cell` is the part repeated in every pixel:
the memories and cascodes, both storage arrays, the input, sample, park and
read switches, the park load and a pixel node capacitor. `cds_column` sits
once at the foot of each column and holds the difference mirror, its input
and output switches, the gate hold, the level-shift follower with its sink
and enables, and the compensation array on `col1`. Both are rendered from
`cells/cds_cell.toml`: `cds_cell` by the block `compact_pixel`
(`primlib/blocks/compact_pixel.py`, templates `templates/compact_pixel.spice.j2`
and `templates/blocks/cds_pixel_body.spice.j2`) and `cds_column` by
`primlib/blocks/cds_column.py`. The column's entry also renders `cds_bias`,
the column bias that the benches use (replicas behind `vbn` and `vpb`).
Revision 1, a single cell of 6,846 um2 that held the mirror and its
compensation in every pixel, was retired when this pair met every row that it
met. Its figures are kept in doc/revision1_results.rst and its extracted
couplings in doc/revision1.toml.

The cell is a matrix element of 20 um x 20 um, the stretch row's box. It is
drawn flat from its instances' sizes, whose subcircuits the schematic keeps.
The seven switches stand as columns in a row at the bottom, each n half under
its p half, under the 21 metal 2 heights of the row controls, `vdd`, `vss`,
`vcasc` and the local nets. Above them the storage tier holds the two arrays
either side of the memory and cascode strip, under a metal 2 plate and a
metal 4 sheet on `vss`. `col1` and `out` run the cell's full height on
metal 3 at 8.8 um and 10.1 um from its left side, over the memories and never
over an array. Contacted p+ strips along the bottom and the sides tap the
NMOS devices, and n-taps in the switch row tap the PMOS halves. The cells
abut both ways at their 20 um pitch and `cds_column` is drawn at that width
with its lines at the same x; a test keeps them equal, and
`tests/test_compact_pixel.py` runs Magic's DRC over two columns of two cells
on their blocks. The first pass of the cell (`cds_cell_first`, block
`cds_pixel`, 45.81 um x 32.80 um) and its column block with the mirror in one
row (`cds_column_first`) stay in the list, signed off for DRC, LVS and
extraction, and their rows run as the variant `first_pass` (section 4.3).

The sizes of the blocks are listed below. The areas are those that LVS
reported in the sign-off run at 8ea1597 (`CELL.area_um2`), and the widths
and heights those of the drawn boxes.

| Block | Width | Height | Area |
|---|---|---|---|
| `cds_cell` | 20.000 um | 20.000 um | 400.0 um2 |
| `cds_column` | 20.000 um | 117.93 um | 2358.6 um2 |
| `cds_array` | 80.000 um | 197.80 um | 15824 um2 |
| `cds_cell_first` | 45.810 um | 32.800 um | 1502.6 um2 |
| `cds_column_first` | 45.560 um | 55.860 um | 2545.0 um2 |

`cds_column` folds the mirror into four rows of two fingers of W = 5 um a
side, without end dummies so that its ring fits the pitch, and its
compensation into four rows of three units. It is taller than the plan's
estimate of about 67 um, because the folded mirror and compensation are
taller than estimated and the switches need three tiers at that width. Its
share per cell is 147.4 um2 for a column of 16 rows and 9.2 um2 for 256 rows.

The release cell's datasheet, doc/cds_cell.rst with the layout picture
doc/cds_cell.png, is written by `make cell-datasheet` from the last sign-off
run (`python3 -m primlib.report.cell_datasheet`, template
`templates/cds_cell_datasheet.rst.j2`, ports in doc/cds_cell_ports.toml).
The cell's figures on the schematic and after extraction are in
doc/cds_cell_results.rst, written by `make results` (a sign-off run, every
bench once more on the schematic, then the report). The sizing studies
behind the mismatch, storage and mirror sizes were run on revision 1 outside
CI; their tables are kept in doc/studies/ and in revision 1's report. The
study commands below now vary the release cell's instances (the storage in
number of its 5.25 um x 5.7 um units, in one row, the column's mirror in W and
L per side) and have not been run on it yet.

| Study | Command |
|---|---|
| residual spread by device group | `python3 -m primlib.study mismatch --out FILE.csv` |
| storage sizes | `python3 -m primlib.study storage --size 1x2 --size 1x3 --out FILE.csv` |
| mirror sizes | `python3 -m primlib.study mirror --size 40x4 --out FILE.csv` |

### 4.1 Ports

The ports of `cds_cell` are listed below in the order of its subcircuit. Each
switch control comes from the row drivers as a pair of complementary levels,
0 V and `vdd`, and a high level closes the switch it names.

| Port | Direction | Meaning | Level or range |
|---|---|---|---|
| `in` | input | pixel current into the cell | 20 uA pedestal in the benches, node between 0.3 V and 1.6 V |
| `col1` | output | memory 1's current while `r1` is high, onto the column line | held by the column block's follower |
| `out` | output | memory 2's current while `r2` is high, onto the column's output line | held by the column, compliance 1.0 V to 1.4 V; the benches hold it at `vout` = 1.2 V |
| `w1`, `w1_b` | input | input switch, pixel to memory 1 | 0 V or `vdd` |
| `s1`, `s1_b` | input | sample switch of memory 1, whose falling edge ends the write | 0 V or `vdd` |
| `w2`, `w2_b` | input | input switch, pixel to memory 2 | 0 V or `vdd` |
| `s2`, `s2_b` | input | sample switch of memory 2 | 0 V or `vdd` |
| `park`, `park_b` | input | park switch, pixel to the park load between writes | 0 V or `vdd` |
| `r1`, `r1_b` | input | read of memory 1 onto `col1` | 0 V or `vdd` |
| `r2`, `r2_b` | input | read of memory 2 onto `out` | 0 V or `vdd` |
| `vcasc` | bias input | cascode gate | 1.45 V, gate load only |
| `vdd` | supply | n-wells of the PMOS switch halves and the node capacitor's channel | 1.8 V |
| `vss` | supply | ground and substrate | 0 V |

The ports of `cds_column` are `col1 out rd rd_b vbn vpb vdd vss`.

| Port | Direction | Meaning | Level or range |
|---|---|---|---|
| `col1` | input | the column line into the mirror, with the compensation array on it | |
| `out` | output | the mirrored current of memory 1, delivered onto `out`; with memory 2's, I2 - I1, positive into the cell | compliance 1.0 V to 1.4 V |
| `rd`, `rd_b` | input | high while memory 1 of any cell of the column is read; enables the mirror, follower and sink, and opens the gate hold | 0 V or `vdd` |
| `vbn` | bias input | follower sink gate | from the replica of the sink on a 3 uA reference, gate load only |
| `vpb` | bias input | mirror gate voltage held while `rd` is low | from the replica PMOS diode at twice the pedestal, leakage only while `rd` is low |
| `vdd`, `vss` | supply | 1.8 V and 0 V | |

### 4.2 Checks after the sign-off

`make signoff` runs three checks after `signoff run`. The benches take the
cell, its column block and the load of the column's 15 idle cells from
`benches/dut.inc`, which `python3 -m primlib.testbench --write` generates from
an extracted cell; `python3 -m primlib.testbench --check` fails when that load
differs by more than 0.1 % from 15 times what the run's extracted cell puts
on `col1` and `out`. `python3 -m primlib.measure.node` runs the drawn node
capacitor alone (the `node` bench, through `signoff sim`) in an AC run with
`in` at the run's extracted `vin_min` figure of each of the five corners, and
writes `build/signoff/node_cap.csv`. Then
`python3 -m primlib.measure.coupling build/signoff/cds_cell` compares the
extracted cell with revision 1's figures kept in doc/revision1.toml
(`python3 -m primlib.measure.revision1` wrote them from revision 1's last
extraction) and prints the figures below.

- Each memory's drain-to-gate capacitance, at most revision 1's.
- The capacitance on `in`, the cell's wiring plus the node capacitor counted
  at its simulated capacitance at the node's low end, the least over the five
  corners. It must be at least revision 1's. Cox W L of the capacitor is
  printed beside it as the hand check, and the simulated value must lie
  between 0.6 and 1.25 times that.
- The extracted capacitance from every row control, `col1` and `out` into
  `gate1` and `gate2`, beside revision 1's, and the net charge that the
  controls' swings between each sample and its read put on each gate, at most
  0.1 fC on each gate.
- The areas, the column's share per cell for columns of 16 and 256 rows, the
  cell's area against the first pass's aim of 1,000 um2, and the cell's
  area against the stretch row's 400 um2.
- The crossing of `col1` over the `r2` bus, extracted against its hand value,
  within 0.75 to 1.33 times.

The check fails when a figure misses its bound and `signoff/pending` does not
list it as `tests:revision2:FIGURE` (`tests:stretch:area` for the stretch
row), when such a row names a figure that meets its bound, and when the node
capacitor or the crossing lies outside its band.

### 4.3 Variants outside CI

`make variant VARIANT=NAME` builds `cells/NAME.toml`, which must hold a
`cds_cell` and a `cds_column`, into `build/NAME/`, extracts it once
(`signoff run signoff/variant.toml -D build=NAME --only pex`), renders the six
decks into `build/NAME/benches/` with that extraction's column load, and runs
every row of the specification and the own rows as `cds_cell-NAME`. The
compaction attempts of the cell are run this way. signoff keys a pending row
on the run's name and the lock admits no other name, so a variant's open
pattern row stands in `signoff/pending` as a `tool:` row.
### 4.4 The array cds_array

`cds_array` is the trimmed pixel matrix of the pattern row: 4 rows by 4
columns of `cds_cell`, abutted at the cell's pitch, with one `cds_column` at
the foot of each column. It is a `[[block]]` of `cells/cds_cell.toml` that
places the two earlier blocks as subcells (`primlib/blocks/cds_array.py`), and
its schematic (`templates/cds_array.spice.j2`) instantiates the same two
subcircuits, so LVS compares the flattened array with its flattened
schematic. The pitch is read from the cell's drawn box and the column block
must be exactly as wide, with its `col1` and `out` lines on the cell's, or the
build stops. Row 0 is the row next to the column blocks, and column 0 the
leftmost.

The row controls of a row join where its cells abut, as do `col1` and `out`
of a column and the column blocks' `vbn`, `vpb`, `vdd` and `vss`. Nothing
else joins the rows to each other or to the blocks on metal, so every column
carries a metal 4 strap for each of `vcasc`, `vdd` and `vss`, with a via stack
on every bus it crosses, clear of the cells' vss shields. The ports are
listed below in the order of the subcircuit.

| Ports | Meaning |
|---|---|
| `in_R_C` | pixel current of the cell in row R, column C, row by row |
| `col1_C`, `out_C` | column lines of column C, column by column |
| `w1_R` ... `r2_b_R` | the cell's 14 row controls of row R, in the cell's order, row by row |
| `rd_C`, `rd_b_C` | read enable of the column block of column C |
| `vcasc`, `vbn`, `vpb`, `vdd`, `vss` | common to every cell and column block |

In the sign-off run at 3aa8e14 (`make signoff`) the array of compact cells
passed DRC, LVS and extraction, with an area of 15,824 um2
(`cds_array.area_um2`), and the pattern row was met at the five corners. No
cell missed its step, and the worst cell's error was 5.73 nA (ss_cold, the
third pattern, row 2, column 0). The straps run on metal 5, because the
cell's metal 4 sheet covers its storage tier, and land on each bus through a
via stack whose metal 4 pad is moved along a metal 3 jog clear of the sheet.

### 4.5 Crossings outside CI

The crossings study runs the cell's six benches and the primitives'
characterisation benches at 14 points where the specification's ranges
cross: ss with low passives and ff with high passives, sf and fs, each at
-20 C and 85 C, and 1.62 V and 1.98 V at ss_cold, ff_hot and tt.
`signoff/crossings.toml` and `signoff/primlib_crossings.toml` include the
CI configurations' rows and locked corners unchanged and add the 14 points
as corners of their own, which `signoff sim --corner` selects. The Monte
Carlo rows are left out (`--samples 0`). `make crossings-runs` writes the
runs into `build/crossings/`, each with its command and commit, and
`make crossings-doc` writes doc/crossings.rst from them and from the causes
in doc/crossings.toml. The writer fails when a point gives no value, when
a miss has no cause or no `tests:crossings:` row in `signoff/pending`, and
when such a row names no miss. The compact cell's runs at 3aa8e14 took
17.5 minutes on four cores (`make crossings-runs JOBS=4`).

The `operating` bench prints the node voltages of the frame at the end of
each write and of the read, and `operating_devices` prints the cascodes'
and the difference mirror's drain and saturation voltages. The second reads
device parameters and so runs only with `--schematic`. Neither is judged.

### 4.6 Hand-over views

The views of `cds_cell` and `cds_column` are generated from the build, so a
new layout or port list renews them with `make views` and `make model`. The
direction and LEF use of every port are kept in `views/ports.toml`, in the
order of the rendered subcircuits, and every generator fails when that table
and a subcircuit disagree.

| View | File | Written by | Checked by |
|---|---|---|---|
| symbol | `views/cds_cell.sym`, `views/cds_column.sym` | `python3 -m primlib.views.symbol` | tests/test_views.py: pins against the rendered subcircuit, xschem netlists `views/cds_cell_test.sch` into the instance lines of `benches/dut.inc` |
| LEF | `lef/cds_cell.lef`, `lef/cds_column.lef` | Magic's `lef write` on `build/gds/CELL.gds` (`python3 -m primlib.views.lef`) | signoff's `lef` check and `[[rebuilt]]` against `build/lef/` |
| Verilog-A model | `views/cds_cell.va`, parameters `views/cds_cell_model.toml` | `python3 -m primlib.views.model calibrate` | `make model`, record `views/cds_cell_model_comparison.json`, tests/test_model.py |

xschem exits with status 10 whether or not it found every symbol, so the
netlist test reads the netlist it writes. It runs xschem from `views/`,
because xschem finds a symbol beside its schematic only from the
schematic's folder. Magic's LEF pins carry every shape of the port's net,
including li1 and the wells under `vdd` and `vss`, and all other metal is
written as obstructions.

The model is two modules. `cds_column_model` has the ports of `cds_column`,
in the same order. `cds_cell_model` has the 20 ports of `cds_cell` in the
same order, followed by four probe ports (`gate1`, `gate2`, `drain1`,
`drain2`) on the memories' gates and drains. `make model` places it inside a
subcircuit `cds_cell` with the cell's 20 ports, which keeps the four probe
nodes internal where the benches read them (`v(xdut.drain1)`), so that the
benches place the model exactly as they place the cells and a column block
can serve several model pixels. Each memory is a square-law device with a
held gate behind its switches. The hold step is a gate offset while the
sample switch is open (`v_step`), the gate leaks to ground (`g_leak`), and
the delivered current follows the drain voltage about 1.2 V (`g_relative`,
`g_curvature`), so the hold step, the droop over the hold and the output
conductance over the compliance are separate parameters. The column holds
`col1` near `v_col1` while `rd` is high, mirrors the current it sources onto
`out` with a gain error and a slope and curvature over the compliance, and
draws `i_sink` from `vdd`. The write time constant is `c_gate` over the
memory's gm. The supply current is the mirror's two branches and the sink
while `rd` is high, and nothing otherwise.

`make model` compiles the model with OpenVAF for a generic CPU (OpenVAF
builds for the host's CPU unless told otherwise) into `build/model/`, and
runs each deck that `make model-transistor` left, with the extracted cells
replaced by the model, one ngspice thread a run. `make model-transistor`
also runs the settle bench with writes of 20 ns and 40 ns, from which the
write time constant of each memory is taken as 20 ns over the logarithm of
the two errors' ratio. The parameters were fitted at each corner from the
same runs. The time constant after 40 uA gives `c_gate`, starting from the
cell list's gate area at 8.3 fF/um2. The droop bench's hold step at the
three output voltages and its drift give `g_relative`, `g_curvature`,
`v_step` and `g_leak`, solved together from the bench's response to a trial
value of each. Memory 1's lone read at `out` (the cds bench's second run)
gives the mirror's gain, slope and curvature, and the read phase's supply
current at 1.2 V gives `i_sink`. The residual, the step, the other phases'
supply current, the settle figures and the time constant from an empty
memory are therefore predictions, while the droop, the read-phase supply
current at 1.2 V and the time constant after 40 uA are matched by
construction. A corner without parameters is refused.

The tolerances are listed below. A value outside its tolerance fails
`make model` and tests/test_model.py unless `signoff/pending` lists it as
`tests:model:FIGURE:POINT`. The test also refuses a record older than the
model source or its parameters.

| Figure | Tolerance |
|---|---|
| `cds.residual_na` | 20 nA |
| `cds.idd_ua`, each phase | 0.5 uA |
| `step.error_pct` | 0.5 % of the step |
| `droop.droop_pct` | 0.05 % |
| `settle.error_pct` | 0.05 % |
| `settle.tau_ns`, each memory, from 40 uA and from empty | 2 ns |

The committed record, with the parameters fitted by `python3 -m
primlib.views.model calibrate` to the runs of `make model-transistor` on the
extracted compact cell at a54695d, holds all 105 values within their
tolerances. The residual lies within 0.53 nA of the transistor level at
every corner and output voltage, the step error within 0.22 % of the step,
the supply current of every phase within 0.11 uA, the droop within 0.0003 %
(fitted), the 200 ns settle figures within 0.017 %, and the time constant
within 0.47 ns from 40 uA and 1.71 ns from an empty memory. The model
settles with the transistor level's time constant but, on the first-pass
cell, left about twice the transistor level's error after a 20 ns write from
40 uA (3.96 % against 1.90 % at tt); those short-write errors are printed by
the runs and judged only through the time constant. On the cds bench at tt
the model deck ran 5.1 times faster than the extracted one (2.6 s against
13.3 s, one thread each, one after the other). The model deck still loads
the kit's models for the bench's transistor-level bias generator.

## 5 Benches

The benches are plain ngspice decks in `benches/`, run by `signoff` at the five
locked corners. They share `timing.inc` (the row timing of the frame,
make-before-break with 2 ns edges, behind a shortened previous frame) and
`column.inc` (the pixel current source, the column bias and the supplies), and
take the cell on its column block from `dut.inc` (section 4.2). In
`column.inc` an ideal source holds `out` at `vout`, 1.2 V unless a row's
points set 1.0 V or 1.4 V.

| Bench | Figures |
|---|---|
| `cds` | `idd_ua` (one per phase of the frame), `residual_na`, `drain_shift_mv` (one per memory), `idle_vdd_ua`, `idle_vpb_ua`, and `read_settle_ns` from a second run with memory 1 read alone, computed by `python3 -m primlib.measure read_settle` |
| `settle` | `error_pct` of each memory, a 200 ns write against a 2 us write, at `previous_ua` = 0 and 40 |
| `write` | `vin_min_v`, `vin_max_v` and `vin_min_empty_v`, the pixel node range over the frame |
| `step` | `error_pct`, the output change for a step of `step_ua` between the samples, residual subtracted |
| `droop` | `droop_pct`, the current memory 2 alone delivers after `t_hold` (10 us) against the written pedestal `ipedestal`; `hold_step_pct` and `after_step_pct`, its split at the hold step |
| `loop` | `phase_margin_deg`, from the overshoot of a 0.5 uA step into `col1` during a read, computed by `python3 -m primlib.measure loop` |
| `pattern` | `errors`, the cells of `cds_array` whose read difference lies more than 0.25 uA from their step, and each cell's `error_na_PATTERN_R_C`, computed by `python3 -m primlib.measure.pattern` (section 5.4) |

The droop row judges `droop_pct`. It is taken against the written current,
so the hold step (the change of memory 2's current when its sample switch
opens) counts as droop, which is stricter than taking it from the current
held once the switch has opened. A read during the hold would disturb it, so
the bench runs the same sample a second time with `t_hold` cut to 0.2 us.
`hold_step_pct` is that early read against `ipedestal`, and `after_step_pct`
is the 10 us read against the early read, the droop from the held current.
Both reads are taken onto `out` at `vout`, so the hold step also holds the
memory's change of drain voltage from its write to its read. No row judges
the two split figures.

The primitives' characterisation benches are in `benches/primitives/`, each
run on the extracted netlist of one named sweep variant.

| Bench | Variant | Figures |
|---|---|---|
| `mirror` | `mirror_ncas_common` | `copy_error_pct` at an output of 1.2 V and `rout_mohm` from 0.8 V to 1.6 V, 20 uA in |
| `pair_p`, `pair_n` | `pair_inter_p_cds`, `pair_inter_n_split` | `offset_mv`, 40 fixed-seed mismatch samples at every corner |
| `switch`, `switch_n` | `switch_dummy_cmos`, `switch_dummy_n` | `charge_fc` left on a 100 fF hold node at 0.6 V and 1.2 V, the NMOS dummy clocked or static |
| `switch_ron` | `switch_dummy_cmos` | `ron_ohm` at 0.3 V, 0.9 V and 1.5 V |
| `storage` | `storage_array_memory`, `storage_array_cell` | `cap_ff` and `cell_cap_ff` at a gate voltage of 0.6 V, 1.0 V and 1.4 V |

### 5.1 Frame timing

The frame of the CDS benches, set in `benches/timing.inc`, is listed below.
Every time in this section is counted from the start of the run, the time
axis of the waveforms. The parameters of the previous frame are counted the
same way. Those of the frame itself are counted from `frame_start`, which is
1.30 us, so `write1_start` = 0.10 us puts write 1 at 1.40 us. Every edge
takes 2 ns (`edge_time`).

| Phase | Start | Length | Parameters |
|---|---|---|---|
| previous write 1 | 0.10 us | 200 ns | `previous_write1_start`, `previous_write_length` |
| previous write 2 | 0.50 us | 200 ns | `previous_write2_start`, `previous_write_length` |
| previous read 1 and read 2 | 0.80 us | 0.40 us | `previous_read_start`, `previous_read_length` |
| write 1 | 1.40 us | 200 ns | `frame_start`, `write1_start`, `write_length` |
| hold | 1.60 us | 12.60 us | |
| write 2 | 14.20 us | 200 ns | `write2_start`, `write_length` |
| gap | 14.40 us | 0.10 us | |
| read 1 and read 2 | 14.50 us | 1 us | `read1_start`, `read1_length`, `read2_start`, `read2_length` |

A write starts when `park` opens. Its input and sample switches close 10 ns
earlier. At the end of the write the sample switch opens, `park` closes 10 ns
later and the input switch opens 10 ns after that. The pixel current is that
of the previous frame (`iprev`) until 1.29 us and the frame's (`ipix`) from
1.30 us. The `step` bench steps it by `step_ua` at 7.80 us (`t_step`), between
the two writes.

The `settle`, `droop` and `loop` benches move some of these phases in their
own decks. The `droop` bench reads memory 2 alone at 24.40 us, 10 us after its
write ends, and at 14.60 us in its second run. The probe window, which closes
the input switch of memory 1 and opens the park switch during a read, is off
unless a bench sets `probe_enable`. The `loop` bench reads memory 1 alone from
14.50 us for 2 us and opens the probe window at 14.80 us for 1.7 us.

### 5.2 Running a bench

`signoff sim` runs one bench while designing and prints every figure that
the bench prints. It is not a sign-off. The decks need the cell netlists,
models, corners and parameters that `signoff` supplies, so plain ngspice on a
deck fails (`Cannot read environmental variable ROOT`). Build the cells
first, then give the configuration, the bench and, where wanted, a corner and
a point. The example below runs the droop bench at tt with `out` at 1.2 V.

```
make cds-cells
signoff sim signoff/cds_cell.toml droop --corner tt --at vout=1.2
```

On a fresh clone of a049217 with the present droop bench, the second command
printed the lines below after about 25 s. `signoff sim` extracts the cell from
`build/gds/` itself, so the figures are those of the extracted netlist.

```
droop tt vout=1.2: delivered=-1.9989e-05, droop_pct=-0.0548, delivered_short=-1.999e-05, hold_step_pct=-0.0497, after_step_pct=-0.0051025
row droop, met: -0.0548 % (at least -0.5, at most 0.5) at tt vout=1.2
Not a sign-off. Extracted netlists; runs in build/signoff/cds_cell.sim.droop/spec
```

Without `--corner` the bench runs at the five corners, and without `--at` at
every point of its rows. `--schematic` runs it on the schematic netlists in
place of the extracted ones, and `--samples N` sets the number of mismatch
samples of the rows that have any. The runs land in
`build/signoff/cds_cell.sim.BENCH/`, which each run empties first. `spec/table.md` holds the rows' table and
`spec/values.csv` every value, and each run's deck and log are in
`spec/BENCH/CORNER_POINT/` (`run.sp`, `run.log`). Only `signoff run` writes
`report.json`.

### 5.3 Adding a bench

A bench is a deck in `benches/` and a `[[bench]]` entry in
`signoff/cds_cell.toml` that names it. The deck begins with a title line,
includes `$ROOT/benches/timing.inc`, `$ROOT/benches/column.inc` and
`$ROOT/benches/dut.inc` (which places the cell as `xdut` and its column block
as `xcolumn`), and prints each figure as `name = number` from its `.control`
block. A figure that is to be judged also needs a `[[spec]]` row in
`signoff/cds_cell.rows.toml` with the figure as `BENCH.NAME`, its limits
and its unit. The locked limits file is never changed. A printed figure that no
row judges is listed by `signoff sim` and gates nothing. Inner nets are
probed as in the schematic (`v(xdut.drain1)`), and device currents
(`@m...`) only with `--schematic`, because extraction renumbers the
devices.

### 5.4 The pattern bench

`benches/pattern.sp` runs four frames of `cds_array`, each a run of its own
from the same start: frame 0 writes no step, frame 1 a checkerboard of +1 uA
and 0 (+1 uA where row + column is even), frame 2 its complement and frame 3
-1 uA and +0.5 uA on the same squares. `benches/array.inc` places the array
with one column bias for all four blocks, gives every cell its own pixel
source (the 20 uA pedestal, stepped by the cell's `step_R_C` at `t_step`
between the writes) and holds each column's `out` at `vout`. The writes are
those of `timing.inc`, all rows together. The rows are then read one after
another, memory 1 and memory 2 of one row with every column's `rd`, each
read 1 us long and 1.2 us after the last.

| Phase | Start | Length |
|---|---|---|
| previous writes | as in `timing.inc` | |
| previous reads, rows 0 to 3 | 0.80 us, 1.30 us, 1.80 us, 2.30 us | 0.40 us each |
| write 1, all rows | 2.90 us | 200 ns |
| step of every pixel | 9.30 us | |
| write 2, all rows | 15.70 us | 200 ns |
| reads, rows 0 to 3 | 16.00 us, 17.20 us, 18.40 us, 19.60 us | 1 us each |

For each cell and frame the deck prints the `out` current of its column
over the last 100 ns of its row's read and the step its pixel source wrote.
`python3 -m primlib.measure.pattern` takes frame 0's read as each cell's
residual, so a cell's read difference in a later frame is the change of its
read from frame 0's, and its error is that difference less the step. It
prints `errors`, the count over frames 1 to 3 of cells whose error exceeds
0.25 uA, each cell's error in nA as `error_na_PATTERN_R_C`, and the worst
cell (`worst_error_na`, `worst_frame`, `worst_row`, `worst_column`). A cell
line that is missing, repeated or out of shape, or a written step other than
the pattern's, stops it with an error.

The hold between the writes is quiet, so the deck limits ngspice's step to
10 ns instead of 1 ns. At tt on the extracted array the four runs took 81 s
on one core with that limit and 473 s with 1 ns, and no cell's error moved by
more than 0.011 nA.

`make array-step` runs the pattern bench and the step bench at tt, `vout` =
1.2 V, and compares every array cell that carries a 1 uA or -1 uA step with
the single cell's `error_pct` at that step (`python3 -m
primlib.measure.array_step`). They must agree within 2 percentage points,
where a read of the wrong row or column, or of one memory alone, misses by
100 points or more. tests/cases/array_step keeps the two runs compared at
684ccc9 on the compact cell, where the 24 cells lay within 0.021 points of
the single cell (-0.253 % at +1 uA and -0.227 % at -1 uA).

## 6 Repository

| Path | Contents |
|---|---|
| `primlib/` | rules, Tcl writer, device rows, netlist rendering, the build entry point and the benches' device include (`testbench.py`) |
| `primlib/primitives/` | one module per primitive |
| `primlib/blocks/` | the CDS cell and its column block, what blocks share (`placement.py`), and the channel router |
| `primlib/measure/` | figures computed from bench output, the hand calculations and their comparison with a run |
| `primlib/report/` | the CDS cell's results report, the primitives' datasheet and the Monte Carlo timing |
| `primlib/study/` | the sizing studies run outside CI |
| `primlib/views/` | the generators of the symbols, the LEF and the Verilog-A model's parameters and comparison |
| `views/` | the symbols, their test schematic, the port table, the Verilog-A model, its parameters and its comparison record |
| `lef/` | the LEF of `cds_cell` and `cds_column`, as Magic writes it from the build |
| `templates/` | Jinja2 SPICE templates, one per primitive and block (the blocks' bodies in `templates/blocks/`), the benches' device include, and the report and datasheet templates |
| `benches/` | ngspice decks of the CDS cell and their shared includes, and in `benches/primitives/` those of the primitives |
| `cells/` | parameter sets of the cells that are built |
| `signoff/` | sign-off configurations, the locked limits, the own rows of the CDS cell and `pending` |
| `doc/` | the design review table, the CDS cell's results report with the figures it quotes from other runs (`cds_cell_results.toml`), revision 1's report and kept couplings, the primitives' datasheet and the studies' tables in `doc/studies/` |
| `tests/` | pytest tests, with the inputs written here in `tests/cases/` and the fault patches in `tests/faults/` |

Built files go to `build/`. GDS, extracted netlists and waveforms are never
committed.
