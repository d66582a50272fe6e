# ----------------------------------------------------------------------------
# test_coupling.py    revision 2 pixel capacitances and block areas
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
from pathlib import Path

import pytest
from conftest import CASES, ROOT

from primlib.measure import coupling, hand, levels, parasitics
from primlib.measure.coupling import CouplingError
from primlib.measure.parasitics import NetlistError

CASE = CASES / "coupling"
CONFIG = "signoff/cds_cell.toml"
KEPT = CASE / "revision1.toml"

# the case pixel: memory 1 at 1.10 fF, memory 2 at 1.05 fF, 16.5 fF of
# wiring on in and a 1.5 um x 1.5 um node capacitor, whose node table gives
# 15 fF at ss_cold, the least of the run's low ends
MEMORY1_LINE = "Cw1 gate1 casc1 4.0e-16"
MEMORY2_LINE = "Cw3 gate2 casc2 50a"
NODE_LINE = "Cw4 in vss 5.5F"
NODE_CAPACITOR_FF = 3.9 * 8.854e-12 / 4.23e-9 * 1.5e-6 * 1.5e-6 * 1e15
NODE_SIMULATED_FF = 15.0
NODE_TABLE = CASE / "node_cap.csv"

# the case's kept revision 1: memory bounds of 1.2193 fF and 1.0661 fF, a
# node floor of 24.2443 fF and an area of 6846.3 um2
KEPT_MEMORY1 = '"casc1 gate1" = 1.2193'
KEPT_MEMORY2 = '"casc2 gate2" = 1.0661'
KEPT_NODE = "in = 24.2443"


STRETCH_ROW = "tests:stretch:area   980 um2 against the stretch row's 400 um2\n"


@pytest.fixture(autouse=True)
def case_crossing(monkeypatch):
    """The case layouts draw col1 over an r2 bus, so the crossing is judged on r2 here."""
    monkeypatch.setattr(coupling, "CROSSING_NET", "r2")


def run_folder(tmp_path, pixel=None, kept=None, pending="", figures=None, table=None, stretch=STRETCH_ROW):
    """A copy of the case run and kept figures with lines replaced, its pending file and node table."""
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    (tmp_path / "node_cap.csv").write_text(table if table is not None else NODE_TABLE.read_text())
    shutil.copy(KEPT, tmp_path / "revision1.toml")
    for path, changes in ((folder / "netlists" / "cds_cell.spice", pixel), (tmp_path / "revision1.toml", kept)):
        text = path.read_text()
        for old, new in (changes or {}).items():
            assert old in text
            text = text.replace(old, new)
        path.write_text(text)
    if figures is not None:
        data = json.loads((folder / "report.json").read_text())
        data["figures"] = figures
        (folder / "report.json").write_text(json.dumps(data))
    (tmp_path / "pending").write_text(pending + stretch)
    return folder


def measure(folder, tmp_path, config=CONFIG, pending="pending", table="node_cap.csv", kept="revision1.toml",
            timing=levels.TIMING):
    """coupling.measure on a run folder with the files that run_folder left beside it."""
    return coupling.measure(folder, tmp_path / pending, config, "abc1234", tmp_path / table, timing,
                            tmp_path / kept)


def measured(tmp_path, **changes):
    return measure(run_folder(tmp_path, **changes), tmp_path)


def main_arguments(folder, tmp_path, commit="commit.txt"):
    return [str(folder), "--pending", str(tmp_path / "pending"), "--commit", str(tmp_path / commit),
            "--node", str(tmp_path / "node_cap.csv"), "--kept", str(tmp_path / "revision1.toml")]


def by_key(result):
    return {figure.key: figure for figure in result.figures}


# ============================================================================
# reader
# ============================================================================

@pytest.mark.parametrize("text,expected", [
    ("1.2193e-15", 1.2193e-15), ("0.7f", 0.7e-15), ("0.7F", 0.7e-15), ("50a", 50e-18), ("0.001p", 1e-15),
    ("2n", 2e-9), ("3u", 3e-6), ("1.5e-12m", 1.5e-15), (".5", 0.5), ("-1e-18", -1e-18),
])
def test_values_with_suffixes(text, expected):
    assert parasitics.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "0.7fF", "f", "", "1..2", "1e", "nan", "1meg"])
def test_values_that_are_no_number_fail(text):
    with pytest.raises(ValueError):
        parasitics.value(text)


def test_netlist_is_read():
    netlist = parasitics.read(CASE / "run" / "netlists" / "cds_cell.spice")
    assert netlist.cell == "cds_cell"
    assert netlist.ports[-3:] == ("vcasc", "vdd", "vss") and len(netlist.ports) == 20
    assert netlist.between("casc1", "gate1") == pytest.approx(1.1e-15)
    assert netlist.between("gate1", "casc1") == pytest.approx(1.1e-15)
    assert netlist.between("casc2", "gate2") == pytest.approx(1.05e-15)
    assert netlist.between("gate1", "gate2") == 0
    assert netlist.total("in") == pytest.approx(16.5e-15)
    node = [d for d in netlist.devices if d.name == "X2"][0]
    assert (node.model, node.terminals, node.w, node.l, node.line) == \
        ("sky130_fd_pr__pfet_01v8", ("vdd", "in", "vdd", "vdd"), 1.5, 1.5, 6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read .*none.spice"):
        parasitics.read(tmp_path / "none.spice")


@pytest.mark.parametrize("case,message", [
    ("garbled_c.spice", r"garbled_c.spice:4: expected C<name>"),
    ("garbled_value.spice", r"garbled_value.spice:3: '0.7fF' is not a number"),
    ("no_subckt.spice", r"no_subckt.spice:2: Cw0 before .subckt"),
    ("no_ends.spice", r"no_ends.spice:2: cds_cell has no .ends"),
])
def test_garbled_netlists_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        parasitics.read(CASE / case)


@pytest.mark.parametrize("text,message", [
    (".subckt cell a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15u\n.ends cell\n", ":2: l=1.5e-07 is not in um"),
    (".subckt cell a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1x\n.ends cell\n", ":2: w: '1x' is not a number"),
    (".subckt cell a b\nRw0 a b 12.5\n.ends cell\n", ":2: a wire resistor"),
    (".subckt cell a b\nCw0 a b 1f\n.ends other\n", ":3: .ends other closes cell"),
    (".subckt cell a b\n.ends cell\nCw0 a b 1f\n", ":3: Cw0 after .ends"),
    (".subckt cell a b\n.subckt inner c\n", ":2: a second .subckt"),
    ("+ a b\n", ":1: a continuation line"),
    ("* nothing but a comment\n", "no .subckt"),
])
def test_other_garbled_lines_fail(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=re.escape(message)):
        parasitics.read(path)


def test_net_not_in_the_netlist_fails():
    netlist = parasitics.read(CASE / "no_gate2.spice")
    with pytest.raises(NetlistError, match=r"no_gate2.spice:2: net gate2 is not in cds_cell"):
        netlist.between("casc2", "gate2")
    with pytest.raises(NetlistError, match="net vbn is not"):
        netlist.total("vbn")


# ============================================================================
# figures and their bounds
# ============================================================================

def test_case_run_passes(tmp_path):
    result = measured(tmp_path)
    figures = by_key(result)
    assert figures["memory1"].value == pytest.approx(1.1)
    assert figures["memory1"].reference == pytest.approx(1.2193)
    assert figures["memory2"].value == pytest.approx(1.05)
    assert figures["memory2"].reference == pytest.approx(1.0661)
    assert result.wiring == pytest.approx(16.5)
    assert result.capacitor.hand == pytest.approx(NODE_CAPACITOR_FF)
    assert result.capacitor.simulated == pytest.approx(NODE_SIMULATED_FF)
    assert (result.capacitor.corner, result.capacitor.vin) == ("ss_cold", 0.689)
    assert figures["pixel_node"].value == pytest.approx(16.5 + NODE_SIMULATED_FF)
    assert figures["pixel_node"].bound == pytest.approx(24.2443)
    assert figures["gate1_charge"].value == pytest.approx(0.0, abs=1e-12)
    assert figures["gate2_charge"].value == pytest.approx(0.036)
    assert figures["gate2_charge"].reference == pytest.approx(0.045)
    assert [figure.verdict for figure in result.figures] == ["pass"] * 5
    assert result.failed == []
    assert result.run["reference"] == "made-up revision 1 extraction of the coupling tests"


def test_node_capacitor_of_the_kit_oxide():
    assert hand.cox(hand.TOXE_P) * 1.5e-6 * 1.5e-6 * 1e15 == pytest.approx(18.367, abs=1e-3)


@pytest.mark.parametrize("key,line,value,passed", [
    ("memory1", MEMORY1_LINE, "Cw1 gate1 casc1 0.520f", False),
    ("memory1", MEMORY1_LINE, "Cw1 gate1 casc1 0.519f", True),
    ("memory2", MEMORY2_LINE, "Cw3 gate2 casc2 67a", False),
    ("memory2", MEMORY2_LINE, "Cw3 gate2 casc2 66a", True),
])
def test_memory_just_past_its_bound(tmp_path, key, line, value, passed):
    figure = by_key(measured(tmp_path, pixel={line: value}))[key]
    assert figure.met is passed
    assert figure.failed is not passed


@pytest.mark.parametrize("key,line,value,passed", [
    ("memory1", KEPT_MEMORY1, '"casc1 gate1" = 1.0999', False),
    ("memory1", KEPT_MEMORY1, '"casc1 gate1" = 1.1001', True),
    ("memory2", KEPT_MEMORY2, '"casc2 gate2" = 1.0499', False),
    ("memory2", KEPT_MEMORY2, '"casc2 gate2" = 1.0501', True),
])
def test_memory_bound_moved_just_past_the_pixel(tmp_path, key, line, value, passed):
    figure = by_key(measured(tmp_path, kept={line: value}))[key]
    assert figure.bound == pytest.approx(float(value.split()[-1]))
    assert figure.met is passed


@pytest.mark.parametrize("offset,passed", [(-0.001, True), (0.001, False)])
def test_node_floor_moved_just_past_the_pixel(tmp_path, offset, passed):
    floor = 16.5 + NODE_SIMULATED_FF + offset
    figure = by_key(measured(tmp_path, kept={KEPT_NODE: f"in = {floor:.6f}"}))["pixel_node"]
    assert figure.bound == pytest.approx(floor)
    assert figure.met is passed


@pytest.mark.parametrize("offset,passed", [(-0.001, False), (0.001, True)])
def test_node_just_past_revision_1(tmp_path, offset, passed):
    # in vss of the pixel set so the node lands offset fF from revision 1's 24.2443 fF
    in_vss = 24.2443 + offset - (16.5 - 5.5) - NODE_SIMULATED_FF
    figure = by_key(measured(tmp_path, pixel={NODE_LINE: f"Cw4 in vss {in_vss:.6f}f"}))["pixel_node"]
    assert figure.value == pytest.approx(24.2443 + offset, abs=1e-6)
    assert figure.met is passed


@pytest.mark.parametrize("memory1,memory2,worse", [("0.53f", "50a", "memory1"), ("0.3f", "80a", "memory2")])
def test_unequal_memories_in_either_order(tmp_path, memory1, memory2, worse):
    result = measured(tmp_path, pixel={MEMORY1_LINE: f"Cw1 gate1 casc1 {memory1}",
                                       MEMORY2_LINE: f"Cw3 gate2 casc2 {memory2}"})
    assert [figure.key for figure in result.failed] == [worse]
    figures = by_key(result)
    assert figures["memory1"].value == pytest.approx(0.7 + parasitics.value(memory1) * 1e15)
    assert figures["memory2"].value == pytest.approx(1.0 + parasitics.value(memory2) * 1e15)


def test_node_without_a_capacitor_counts_wiring_only(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASE / "no_capacitor.spice", folder / "netlists" / "cds_cell.spice")
    result = measure(folder, tmp_path)
    assert result.capacitor.simulated == 0 and result.capacitor.devices == []
    assert by_key(result)["pixel_node"].value == pytest.approx(30.0)
    assert "none drawn" in coupling.table(result)


def test_areas_and_column_share(tmp_path):
    result = measured(tmp_path)
    assert result.areas == {"cds_cell": 980.0, "cds_column": 2400.0, "cds_column_first": 1600.0, "revision 1": 6846.3}
    assert result.shares == {"cds_column": {16: 150.0, 256: 9.375}, "cds_column_first": {16: 100.0, 256: 6.25}}
    assert result.area_aim.reference == 6846.3
    text = coupling.table(result)
    assert "cds_column per cell, 256 rows" in text and "989.4" in text and "1130.0" in text
    assert "cds_column_first per cell, 16 rows" in text and "100.0" in text


def test_revision_1s_area_comes_from_the_kept_figures(tmp_path):
    result = measured(tmp_path, kept={"area_um2 = 6846.3": "area_um2 = 7000.5"},
                      figures=dict(areas(980.0), **{"revision 1.area_um2": 1.0}))
    assert result.areas["revision 1"] == 7000.5
    assert result.stretch.reference == 7000.5


def test_a_run_without_the_narrow_column_fails(tmp_path):
    figures = areas(980.0)
    del figures["cds_column_first.area_um2"]
    with pytest.raises(CouplingError, match="no cds_column_first.area_um2"):
        measured(tmp_path, figures=figures)


def areas(cell):
    return {"cds_cell.area_um2": cell, "cds_column.area_um2": 2400.0, "cds_column_first.area_um2": 1600.0}


@pytest.mark.parametrize("pixel,pending,failed", [
    (1000.0, "", False),                                          # at the aim
    (1000.1, "", True),                                           # just past it, not listed
    (1000.1, "tests:revision2:pixel_area   over the aim\n", False),  # just past it, listed
    (999.9, "tests:revision2:pixel_area   over the aim\n", True),    # met but still listed
])
def test_pixel_area_against_the_first_pass_aim(tmp_path, pixel, pending, failed):
    result = measured(tmp_path, figures=areas(pixel), pending=pending)
    assert (result.area_aim in result.failed) == failed
    assert result.area_aim.unit == "um2" and result.area_aim.bound == coupling.AREA_AIM
    assert "pixel_area" in coupling.table(result)


def test_pending_rows_outside_the_lock_heading_are_not_read(tmp_path):
    result = measured(tmp_path, figures=areas(1500.0), pending="cds_cell:revision2:pixel_area   old key\n")
    assert result.area_aim in result.failed


# ============================================================================
# inputs that must fail
# ============================================================================

def test_missing_pixel_netlist_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "netlists" / "cds_cell.spice").unlink()
    with pytest.raises(CouplingError, match="cannot read .*cds_cell.spice"):
        measure(folder, tmp_path)


def test_missing_kept_figures_fail(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(CouplingError, match="none.toml"):
        measure(folder, tmp_path, kept="none.toml")


@pytest.mark.parametrize("old,new,message", [
    (KEPT_MEMORY2, "", "no casc2 gate2"),
    (KEPT_NODE, "", "no total on in"),
    (KEPT_MEMORY1, '"casc1 gate1" = -1.2193', "negative, not finite"),
    (KEPT_NODE, "in = 24.2443 fF", "revision1.toml"),
])
def test_garbled_kept_figures_fail(tmp_path, old, new, message):
    folder = run_folder(tmp_path, kept={old: new})
    with pytest.raises(CouplingError, match=message):
        measure(folder, tmp_path)


@pytest.mark.parametrize("case,message", [
    ("garbled_c.spice", "cds_cell.spice:4: expected C"), ("no_subckt.spice", "cds_cell.spice:2: Cw0 before"),
    ("no_gate2.spice", "net gate2 is not in cds_cell"),
])
def test_garbled_pixel_fails(tmp_path, case, message):
    folder = run_folder(tmp_path)
    shutil.copy(CASE / case, folder / "netlists" / "cds_cell.spice")
    with pytest.raises(CouplingError, match=message):
        measure(folder, tmp_path)


@pytest.mark.parametrize("figures,message", [
    ({"cds_cell.area_um2": 980.0}, "no cds_column.area_um2"),
    ({"cds_cell.area_um2": "980", "cds_column.area_um2": 2400.0}, "no cds_cell.area_um2"),
    ({"cds_cell.area_um2": 0, "cds_column.area_um2": 2400.0}, "no cds_cell.area_um2"),
    ({"cds_pixel.area_um2": 980.0, "cds_column.area_um2": 2400.0, "cds_column_first.area_um2": 1600.0},
     "no cds_cell.area_um2"),
])
def test_missing_area_fails(tmp_path, figures, message):
    with pytest.raises(CouplingError, match=message):
        measured(tmp_path, figures=figures)


def test_run_of_another_configuration_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(CouplingError, match="not of signoff/primlib.toml"):
        measure(folder, tmp_path, config="signoff/primlib.toml")


def test_missing_pending_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(CouplingError, match="cannot read"):
        measure(folder, tmp_path, pending="none")


# ============================================================================
# pending rows
# ============================================================================

OVER = {MEMORY2_LINE: "Cw3 gate2 casc2 0.2f"}


def test_missed_and_listed_passes(tmp_path):
    pending = "tests:*   own tests\ntests:revision2:memory2   1.2 fF from casc2 to gate2\n"
    result = measured(tmp_path, pixel=OVER, pending=pending)
    figure = by_key(result)["memory2"]
    assert not figure.met and figure.listed and not figure.failed
    assert figure.verdict == "missed, pending"
    assert result.failed == []


def test_missed_and_not_listed_fails(tmp_path):
    result = measured(tmp_path, pixel=OVER, pending="cds_cell:spec:pattern   not built\n")
    assert [figure.key for figure in result.failed] == ["memory2"]
    assert by_key(result)["memory2"].verdict == "FAIL, missed and not pending"


def test_listed_but_met_fails(tmp_path):
    result = measured(tmp_path, pending="tests:revision2:memory1   1.3 fF once\n")
    assert [figure.key for figure in result.failed] == ["memory1"]
    assert by_key(result)["memory1"].verdict == "FAIL, met but still pending"


def test_wildcard_row_with_one_miss_is_not_stale(tmp_path):
    result = measured(tmp_path, pixel=OVER, pending="tests:revision2:memory*   memory 2 over\n")
    assert result.failed == []


def test_row_naming_no_figure_fails(tmp_path):
    with pytest.raises(CouplingError, match="pending:1: tests:revision2:memory3 names no figure"):
        measured(tmp_path, pending="tests:revision2:memory3   typo\n")


# ============================================================================
# crossing against its hand value
# ============================================================================

# metal 3 0.4 um wide over metal 2 0.3 um wide, both long:
# 0.4 x 0.3 x 86.19 + 2 x 0.3 x 69.85 + 2 x 0.4 x 44.43 = 87.7968 aF,
# and without the lower wire's edges 52.2528 aF
UPPER = (0, -5000, 400, 5000)
LOWER = (-5000, 0, 5000, 300)


def test_crossing_hand_value():
    assert hand.crossing_af(UPPER, LOWER) == pytest.approx(87.7968)
    assert hand.crossing_af(UPPER, LOWER, shielded=2) == pytest.approx(52.2528)
    turned = ((-5000, 0, 5000, 400), (0, -5000, 300, 5000))
    assert hand.crossing_af(*turned) == pytest.approx(87.7968)


@pytest.mark.parametrize("factor,passed", [(1.0, True), (2.0, False), (0.5, False), (1.3, True), (0.76, True)])
def test_crossing_comparison(factor, passed):
    expected, found, ratio, result = coupling.crossing_comparison(UPPER, LOWER, 87.7968e-18 * factor)
    assert expected == pytest.approx(87.7968)
    assert ratio == pytest.approx(factor)
    assert result is passed


@pytest.mark.parametrize("band", [(0.5, 1.5), (0.8, 2.0), (1.1, 1.5), (0.7, 0.9)])
def test_band_that_passes_a_factor_of_2_is_refused(band):
    with pytest.raises(CouplingError, match="band"):
        coupling.crossing_comparison(UPPER, LOWER, 87.7968e-18, band=band)


@pytest.mark.parametrize("lower", [(-5000, 0, 200, 300), (100, 0, 300, 300), (-5000, 0, 5000, -300)])
def test_wires_that_do_not_cross_fail(lower):
    with pytest.raises(CouplingError):
        coupling.crossing_comparison(UPPER, lower, 87.7968e-18)


def test_shielded_edges_count_close_neighbours_under_the_line():
    track = (-5000, 0, 5000, 280)
    below, above = (-5000, -420, 5000, -140), (-5000, 420, 5000, 700)
    far, aside = (-5000, 700, 5000, 980), (1000, 420, 5000, 700)
    assert coupling.shielded_edges(track, [track, below, above], UPPER) == 2
    assert coupling.shielded_edges(track, [track, above], UPPER) == 1
    assert coupling.shielded_edges(track, [track, far, aside], UPPER) == 0


def draw_pixel(path, labels=True, moved=0):
    """A made-up pixel: col1 on metal 3 over the r2 bus, a vss bus close below it and one far above."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cds_cell")
    m2, m2_label = layout.layer(69, 20), layout.layer(69, 5)
    m3, m3_label = layout.layer(70, 20), layout.layer(70, 5)
    cell.shapes(m3).insert(db.Box(*UPPER))
    cell.shapes(m2).insert(db.Box(LOWER[0], LOWER[1] + moved, LOWER[2], LOWER[3] + moved))
    cell.shapes(m2).insert(db.Box(-5000, -420, 5000, -140))
    cell.shapes(m2).insert(db.Box(-5000, 1000, 5000, 1280))
    names = ("col1", "r2", "vss", "vdd") if labels else ("label0x", "label1x", "label2x", "label3x")
    cell.shapes(m3_label).insert(db.Text(names[0], 200, 4000))
    for name, y in zip(names[1:], (150, -280, 1140)):
        cell.shapes(m2_label).insert(db.Text(name, 4000, y))
    layout.write(str(path))


def pixel_run(tmp_path, **changes):
    """A run folder holding the flat pixel with renamed labels, and the layout it was given."""
    folder = tmp_path / "run"
    (folder / "cells" / "cds_cell").mkdir(parents=True)
    draw_pixel(folder / "cells" / "cds_cell" / "flat.gds", labels=False, **changes)
    draw_pixel(tmp_path / "cds_cell.gds")
    return folder, tmp_path / "cds_cell.gds"


def test_pixel_wires_come_from_the_runs_layout(tmp_path):
    line, track, shielded = coupling.pixel_wires(*pixel_run(tmp_path))
    assert line == UPPER
    assert track == (UPPER[0] - coupling.CROSSING_REACH, 0, UPPER[2] + coupling.CROSSING_REACH, 300)
    assert shielded == 1
    assert hand.crossing_af(line, track, shielded) == pytest.approx(87.7968 - 0.4 * 44.43)


def test_a_layout_other_than_the_runs_fails(tmp_path):
    with pytest.raises(CouplingError, match="not the layout of the run"):
        coupling.pixel_wires(*pixel_run(tmp_path, moved=10))


def test_a_run_without_the_pixel_layout_fails(tmp_path):
    folder, given = pixel_run(tmp_path)
    (folder / "cells" / "cds_cell" / "flat.gds").unlink()
    with pytest.raises(CouplingError, match="no layout at"):
        coupling.pixel_wires(folder, given)


def test_a_garbled_layout_fails(tmp_path):
    folder, given = pixel_run(tmp_path)
    given.write_bytes(b"not a layout")
    with pytest.raises(CouplingError, match="not a GDS file"):
        coupling.pixel_wires(folder, given)


def test_a_line_without_its_label_fails(tmp_path):
    import klayout.db as db
    folder, given = pixel_run(tmp_path)
    layout = db.Layout()
    layout.read(str(given))
    layout.cell("cds_cell").shapes(layout.layer(70, 5)).clear()
    layout.write(str(given))
    with pytest.raises(CouplingError, match="labels stand elsewhere|0 m3 labels named col1"):
        coupling.pixel_wires(folder, given)


def test_kit_holds_the_coefficients():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's numbers cannot be checked"
    tech = (Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech").read_text()

    # the first set after the nominal variants line is the default style's
    nominal = tech[tech.index("variants (),(orig),(si)"):]
    for statement, number in (("defaultoverlap     allm3 metal3 allm2 metal2", hand.METAL3_METAL2_AREA),
                              ("defaultsideoverlap allm3 metal3 allm2 metal2", hand.METAL3_EDGE_FRINGE),
                              ("defaultsideoverlap allm2 metal2 allm3 metal3", hand.METAL2_EDGE_FRINGE)):
        found = re.search(re.escape(statement) + r"\s+([\d.]+)", nominal)
        assert found and float(found.group(1)) == number, statement

    models = (Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    start = models.index(".subckt  sky130_fd_pr__pfet_01v8 ")
    body = models[start:models.index(".ends", start)]
    oxides = set(re.findall(r"toxe = ([\d.Ee+-]+)", body))
    assert {float(value) for value in oxides} == {hand.TOXE_P}


# ============================================================================
# command line
# ============================================================================

def fixed_wires(run, given):
    return UPPER, LOWER, 0


def test_main_prints_the_run_and_passes(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, pixel={"Cw9 col1 r2 42.13e-18": "Cw9 col1 r2 87.8a"})
    (tmp_path / "commit.txt").write_text("abc1234\n")
    monkeypatch.setattr(coupling, "pixel_wires", fixed_wires)
    status = coupling.main(main_arguments(folder, tmp_path))
    out = capsys.readouterr().out
    assert status == 0, out
    assert "signoff run signoff/cds_cell.toml at commit abc1234" in out
    assert "revision 1  made-up revision 1 extraction of the coupling tests" in out
    assert "memory2" in out and "at most 1.066 fF" in out and "at least 24.24 fF" in out
    assert "gate2_charge" in out and "magnitude at most 0.1 fC" in out
    assert "ratio 1.000" in out


@pytest.mark.parametrize("pixel,pending", [
    (OVER, ""),                                                     # missed, not listed
    ({}, "tests:revision2:pixel_node   below revision 1\n"),     # stale row
    ({"Cw9 col1 r2 42.13e-18": "Cw9 col1 r2 175.6a"}, ""),           # crossing a factor 2 off
    ({NODE_LINE: "Cw4 in vss 5.5x"}, ""),                           # garbled
])
def test_main_fails(tmp_path, monkeypatch, pixel, pending):
    folder = run_folder(tmp_path, pixel=pixel, pending=pending)
    (tmp_path / "commit.txt").write_text("abc1234\n")
    monkeypatch.setattr(coupling, "pixel_wires", fixed_wires)
    assert coupling.main(main_arguments(folder, tmp_path)) == 1


def test_main_fails_without_a_commit(tmp_path, monkeypatch):
    folder = run_folder(tmp_path)
    monkeypatch.setattr(coupling, "pixel_wires", fixed_wires)
    assert coupling.main(main_arguments(folder, tmp_path, commit="none.txt")) == 1


def test_main_fails_without_the_kept_figures(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    (tmp_path / "commit.txt").write_text("abc1234\n")
    (tmp_path / "revision1.toml").unlink()
    monkeypatch.setattr(coupling, "pixel_wires", fixed_wires)
    assert coupling.main(main_arguments(folder, tmp_path)) == 1
    assert "revision1.toml" in capsys.readouterr().err


# ============================================================================
# moving lines into the storage gates
# ============================================================================

# park swings +1.8 V and w1 -1.8 V from the sample to the read of either gate
@pytest.mark.parametrize("line,passed", [
    ("Cw20 park gate1 55.5a", True), ("Cw20 park gate1 55.6a", False),
    ("Cw20 w1 gate1 55.5a", True), ("Cw20 w1 gate1 55.6a", False),
])
def test_gate_charge_just_past_its_bound_in_either_sense(tmp_path, line, passed):
    result = measured(tmp_path, pixel={"Cw11 casc2 out 0.8f\n": f"Cw11 casc2 out 0.8f\n{line}\n"})
    figure = by_key(result)["gate1_charge"]
    sense = -1 if " w1 " in line else 1
    assert figure.value == pytest.approx(sense * parasitics.value(line.split()[-1]) * 1.8e15, abs=1e-9)
    assert figure.met is passed


@pytest.mark.parametrize("gate1,gate2,worse", [("60a", "20a", "gate1_charge"), ("20a", "60a", "gate2_charge")])
def test_unequal_gate_charges_in_either_order(tmp_path, gate1, gate2, worse):
    result = measured(tmp_path, pixel={"Cw14 park gate2 20a": f"Cw14 park gate2 {gate2}\nCw21 r1 gate1 {gate1}"})
    assert [figure.key for figure in result.failed] == [worse]


def test_complements_cancel_only_where_they_couple_alike(tmp_path):
    result = measured(tmp_path, pixel={"Cw13 w1_b gate1 10a": "Cw13 w1_b gate1 4a"})
    assert by_key(result)["gate1_charge"].value == pytest.approx(-6e-3 * 1.8)


def test_lines_are_printed_and_not_charged(tmp_path):
    result = measured(tmp_path)
    col1 = [item for item in result.couplings if item.line == "col1" and item.gate == "gate1"][0]
    assert (col1.pixel, col1.reference, col1.swing) == (pytest.approx(0.03), None, None)
    text = coupling.table(result)
    assert "gate1  col1" in text and "r2" in text


PARK_KEPT = {'"park gate1" = 0\n': "", '"park_b gate1" = 0\n': "", '"park gate2" = 0\n': "",
             '"park_b gate2" = 0\n': ""}


def test_a_control_missing_from_the_kept_figures_fails(tmp_path):
    folder = run_folder(tmp_path, kept=PARK_KEPT)
    with pytest.raises(CouplingError, match="no park net in the reference netlist"):
        measure(folder, tmp_path)


def test_a_control_kept_into_one_gate_only_fails(tmp_path):
    folder = run_folder(tmp_path, kept={'"park gate2" = 0\n': ""})
    with pytest.raises(CouplingError, match="no park gate2 capacitance is kept"):
        measure(folder, tmp_path)


def test_a_control_missing_from_the_pixel_fails(tmp_path):
    folder = run_folder(tmp_path, pixel={" park park_b": "", "Cw14 park gate2 20a\n": ""})
    with pytest.raises(CouplingError, match="no park net in the pixel netlist"):
        measure(folder, tmp_path)


def test_a_timing_include_without_a_control_fails(tmp_path):
    folder = run_folder(tmp_path)
    timing = tmp_path / "timing.inc"
    timing.write_text("\n".join(line for line in levels.TIMING.read_text().splitlines()
                                if not line.startswith("br2_b")) + "\n")
    with pytest.raises(CouplingError, match="r2_b"):
        measure(folder, tmp_path, timing=timing)


# ============================================================================
# node capacitor at the run's low end
# ============================================================================

@pytest.mark.parametrize("tt,ss_cold,least", [("16.0", "15.0", ("ss_cold", 15.0)), ("14.0", "15.0", ("tt", 14.0))])
def test_the_least_capacitance_over_the_corners_is_counted(tmp_path, tt, ss_cold, least):
    table = NODE_TABLE.read_text().replace("tt,0.652,16.0", f"tt,0.652,{tt}").replace("ss_cold,0.689,15.0",
                                                                                         f"ss_cold,0.689,{ss_cold}")
    result = measured(tmp_path, table=table)
    assert (result.capacitor.corner, result.capacitor.simulated) == least


@pytest.mark.parametrize("ratio,agrees", [(0.599, False), (0.601, True), (1.249, True), (1.251, False),
                                          (0.5, False), (2.0, False)])
def test_the_simulated_capacitor_against_cox_w_l(tmp_path, ratio, agrees):
    value = NODE_CAPACITOR_FF * ratio
    table = NODE_TABLE.read_text().replace("16.0", f"{value + 1:.6f}").replace("17.0", f"{value + 2:.6f}") \
        .replace("15.0", f"{value:.6f}")
    assert measured(tmp_path, table=table).capacitor.agrees is agrees


def test_a_node_band_that_passes_a_factor_of_2_is_absent():
    low, high = coupling.NODE_BAND
    assert 0.5 < low <= 1 <= high < 2


@pytest.mark.parametrize("table,message", [
    ("# note\ncorner,vin_v,cap_ff\ntt,0.652,16.0\nss_cold,0.689,15.0\n", "ff_hot at 0.616 V"),
    ("# note\ncorner,vin_v,cap_ff\ntt,0.652,16.0\nss_cold,0.689,15.0\nff_hot,0.626,17\n", "not the node table"),
    ("# note\ncorner,vin_v,cap_ff\ntt,0.652,sixteen\n", "cannot read"),
    ("corner,vin_v,cap_ff\ntt,0.652,16.0\n", "one note line"),
    ("# note\ncorner,vin,cap\ntt,0.652,16.0\n", "one note line"),
    ("# note\ncorner,vin_v,cap_ff\ntt,0.652,-16.0\n", "cannot read"),
])
def test_a_stale_or_garbled_node_table_fails(tmp_path, table, message):
    with pytest.raises(CouplingError, match=message):
        measured(tmp_path, table=table)


def test_a_missing_node_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(CouplingError, match="cannot read the node table"):
        measure(folder, tmp_path, table="none.csv")


def test_a_node_capacitor_off_its_hand_value_fails_main(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, table=NODE_TABLE.read_text().replace("15.0", "5.0"))
    (tmp_path / "commit.txt").write_text("abc1234\n")
    monkeypatch.setattr(coupling, "pixel_wires", fixed_wires)
    assert coupling.main(main_arguments(folder, tmp_path)) == 1


# ============================================================================
# stretch row
# ============================================================================

@pytest.mark.parametrize("cell,listed,failed", [
    (400.0, False, False),       # at the row
    (400.1, False, True),        # just past it, not listed
    (400.1, True, False),        # just past it, listed
    (399.9, True, True),         # met but still listed
])
def test_the_stretch_row_stays_listed_until_met(tmp_path, cell, listed, failed):
    result = measured(tmp_path, figures=areas(cell), stretch=STRETCH_ROW if listed else "")
    assert (result.stretch in result.failed) is failed
    assert result.stretch.bound == 400 and result.stretch.value == cell
    assert result.stretch.reference == 6846.3


def test_a_configuration_without_a_stretch_row_fails(tmp_path):
    config = tmp_path / "cds_cell.toml"
    config.write_text('[[spec]]\nname = "area"\nfigure = "cds_cell.area_um2"\nmax = 400\n')
    with pytest.raises(CouplingError, match="one stretch row"):
        coupling.stretch_row(config)
    assert coupling.stretch_row(CONFIG) == ("cds_cell", 400.0)
