# ----------------------------------------------------------------------------
# Makefile    set-up, cell builds, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON    ?= python3
CONFIG    := signoff/cds_cell.toml
VARIANTS  := signoff/variant.toml
SWEEP     := signoff/primlib.toml
BENCHES   := cds settle write step droop loop
CROSSINGS := ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_1v62,ss_cold_1v98,ff_hot_1v62,ff_hot_1v98,tt_1v62,tt_1v98
CROSSINGS_1V8 := ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,sf_cold,sf_hot,fs_cold,fs_hot
OPERATING := tt,ss_cold,ff_hot,fs_hot,ss_cold_1v62,ss_cold_1v98,tt_1v62,ff_hot_1v62
OUTPUTS   := vout=1.0,1.2,1.4
JOBS      ?= 2
DEPENDS   := $(shell $(PYTHON) -c "import shlex, tomllib; print(' '.join(shlex.quote(d) for d in tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")

.PHONY: all setup cells cds-cells lef views model model-transistor sweep-cells signoff sweep variant array-step datasheet cell-datasheet schematic report results crossings crossings-runs crossings-probes crossings-doc test check clean

all: setup cells signoff

# ============================================================================
# Set-up
# ============================================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(DEPENDS)

# ============================================================================
# Cells and sign-off
# ============================================================================

cells: cds-cells sweep-cells

cds-cells:
	$(PYTHON) -m primlib.build cells/cds_cell.toml
	$(MAKE) lef

# LEF of the cell and its column block from their built GDS
lef:
	$(PYTHON) -m primlib.views.lef --build build

# ============================================================================
# Hand-over views
# ============================================================================

# renews the committed LEF and the symbols after a layout or port change
views: cds-cells
	mkdir -p lef
	cp build/lef/cds_cell.lef build/lef/cds_column.lef lef/
	$(PYTHON) -m primlib.views.symbol

# the transistor-level runs that the model is fitted to and compared with,
# on the extracted cells at tt and the rows' worst corners; the short writes
# miss the write_settle row by design, so only a run without values fails
model-transistor: cds-cells
	signoff sim $(CONFIG) cds step droop settle --corner tt,ss_hot,ss_cold --samples 0 -j 2 --out build/model/transistor
	signoff sim $(CONFIG) settle --corner tt,ss_hot,ss_cold --samples 0 -j 2 --at write_length=20n,40n \
	    --at previous_ua=0,40 --out build/model/transistor_short > build/model/transistor_short.txt; status=$$?; \
	if grep -q "not measured" build/model/transistor_short.txt; then exit 1; fi; \
	if [ $$status -ne 0 ] && ! grep -q "row write_settle, missed" build/model/transistor_short.txt; then exit 1; fi

# the Verilog-A model against those runs; calibrate rewrites its parameters
model:
	$(PYTHON) -m primlib.views.model compare

sweep-cells:
	$(PYTHON) -m primlib.build cells/primlib.toml

# the report names the commit that the run started from
signoff: cds-cells
	git describe --always --dirty > build/signoff_commit.txt 2>/dev/null || echo unknown > build/signoff_commit.txt
	signoff run $(CONFIG)
	$(PYTHON) -m primlib.testbench --cell build/signoff/cds_cell/netlists/cds_cell.spice --check benches/dut.inc
	$(PYTHON) -m primlib.measure.node --run build/signoff/cds_cell --config $(CONFIG) --out build/signoff/node_cap.csv
	$(PYTHON) -m primlib.measure.coupling build/signoff/cds_cell --node build/signoff/node_cap.csv

# the primitive sweep, then its figures against their hand calculations
sweep: sweep-cells
	git describe --always --dirty > build/signoff_primlib_commit.txt 2>/dev/null || echo unknown > build/signoff_primlib_commit.txt
	signoff run $(SWEEP)
	$(PYTHON) -m primlib.measure.compare build/signoff/primlib

# a variant of the cell and its column block, outside CI: cells/VARIANT.toml
# is built into build/VARIANT, extracted once for its column load, then run
# as cds_cell-VARIANT
variant:
	test -n "$(VARIANT)"
	$(PYTHON) -m primlib.build cells/$(VARIANT).toml --out build/$(VARIANT)
	git describe --always --dirty > build/signoff_$(VARIANT)_commit.txt 2>/dev/null || echo unknown > build/signoff_$(VARIANT)_commit.txt
	signoff run $(VARIANTS) -D build=$(VARIANT) --only pex
	cp build/signoff/cds_cell-$(VARIANT)/netlists/cds_cell.spice build/$(VARIANT)/cds_cell_extracted.spice
	$(PYTHON) -m primlib.testbench --cell build/$(VARIANT)/cds_cell_extracted.spice --variant build/$(VARIANT)/benches \
	    --build build/$(VARIANT) --source "signoff/variant.toml -D build=$(VARIANT) at $$(cat build/signoff_$(VARIANT)_commit.txt)"
	signoff run $(VARIANTS) -D build=$(VARIANT)

# the array's cells against the single cell's step bench at tt, after
# extraction; tests/cases/array_step keeps two such runs and their commit
array-step: cds-cells
	signoff sim $(CONFIG) pattern --corner tt
	signoff sim $(CONFIG) step --corner tt --at vout=1.2
	$(PYTHON) -m primlib.measure.array_step build/signoff/cds_cell.sim.pattern/spec/pattern/tt/run.log \
	    build/signoff/cds_cell.sim.step/spec/values.csv

# rewrites the primitives' datasheet from the last sweep
datasheet:
	$(PYTHON) -m primlib.report.datasheet --out doc/primitives.rst

# rewrites the release cell's datasheet and its layout picture from the last
# sign-off run
cell-datasheet:
	$(PYTHON) -m primlib.report.cell_datasheet --run build/signoff/cds_cell --commit build/signoff_commit.txt \
	    --out doc/cds_cell.rst

# every bench once more on the schematic, for the side-by-side report; a
# row missed there is a result, a run without a value is not
schematic: cds-cells
	for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --schematic > build/sim_$$bench.txt; status=$$?; \
	    if grep -q "not measured" build/sim_$$bench.txt; then exit 1; fi; \
	    if [ $$status -ne 0 ] && ! grep -q "missed on the schematic" build/sim_$$bench.txt; then exit 1; fi; \
	done

# reads the last sign-off run and the schematic runs in build/signoff
report:
	$(PYTHON) -m primlib.report $(CONFIG) cds_cell_results.rst.j2 --netlist layout \
	    $(foreach bench,$(BENCHES),--also build/signoff/cds_cell.sim.$(bench)) \
	    --out doc/cds_cell_results.rst

results: signoff schematic
	$(MAKE) report

# ============================================================================
# Crossings study, outside CI
# ============================================================================

# One signoff sim per folder of build/crossings, its command line and commit
# kept beside it for the study. A sim exits 1 when a row is missed, which is
# a result; the writer then fails on any point that gave no value.
define crossing
	mkdir -p build/crossings
	git describe --always --dirty > build/crossings/$(1).commit 2>/dev/null || echo unknown > build/crossings/$(1).commit
	echo '$(2) --out build/crossings/$(1)' > build/crossings/$(1).command
	$(2) --out build/crossings/$(1) > build/crossings/$(1).log 2>&1; test $$? -le 1
endef

crossings-runs: cells
	$(call crossing,cds_cell,signoff sim signoff/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS))
	$(MAKE) crossings-probes

# the operating points and the primitives, a few minutes in all
crossings-probes:
	$(call crossing,operating,signoff sim signoff/crossings.toml operating --corner $(OPERATING) --at $(OUTPUTS) -j $(JOBS))
	$(call crossing,devices,signoff sim signoff/crossings.toml operating_devices --schematic --corner $(OPERATING) --at $(OUTPUTS) -j $(JOBS))
	$(call crossing,primlib,signoff sim signoff/primlib_crossings.toml mirror switch switch_n switch_ron --corner $(CROSSINGS) --samples 0 -j $(JOBS))
	$(call crossing,storage,signoff sim signoff/primlib_crossings.toml storage --corner $(CROSSINGS_1V8) --samples 0 -j $(JOBS))

crossings-doc:
	$(PYTHON) -m primlib.report.crossings --runs build/crossings --causes doc/crossings.toml --out doc/crossings.rst

crossings: crossings-runs
	$(MAKE) crossings-doc

# ============================================================================
# Tests
# ============================================================================

test:
	$(PYTHON) -m pytest

# both sign-off runs go ahead when the first fails, and either fails the check
check: setup
	$(MAKE) test
	status=0; $(MAKE) signoff || status=1; $(MAKE) sweep || status=1; exit $$status

clean:
	rm -rf build
