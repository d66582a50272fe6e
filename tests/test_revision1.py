# ----------------------------------------------------------------------------
# test_revision1.py    revision 1's kept figures, written and read
# ----------------------------------------------------------------------------

import json
import math
import shutil

import pytest
from conftest import CASES, ROOT

from primlib.measure import parasitics, revision1
from primlib.measure.parasitics import NetlistError
from primlib.measure.revision1 import ReferenceError

CASE = CASES / "coupling"
KEPT = CASE / "revision1.toml"
NETLIST = CASE / "run" / "netlists" / "cds_cell.spice"
SOURCE = "made-up revision 1 extraction of the coupling tests"


def written(tmp_path, changes):
    """A copy of the case's kept figures with lines replaced."""
    text = KEPT.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "revision1.toml"
    path.write_text(text)
    return path


def frozen(tmp_path, netlist, area=980.0):
    path = tmp_path / "revision1.toml"
    path.write_text(revision1.freeze(netlist, area, SOURCE))
    return revision1.load(path)


# ============================================================================
# freeze and load
# ============================================================================

def test_freeze_then_load_gives_the_netlists_figures(tmp_path):
    netlist = parasitics.read(NETLIST)
    kept = frozen(tmp_path, netlist)
    assert (kept.source, kept.area) == (SOURCE, 980.0)
    assert kept.total("in") == pytest.approx(netlist.total("in"), rel=5e-6)
    pairs = list(revision1.MEMORIES) + [(line, gate) for gate in revision1.GATES for line in revision1.LINES]
    for first, second in pairs:
        assert kept.between(first, second) == pytest.approx(netlist.between(first, second), rel=5e-6, abs=1e-24)
    assert kept.between("col1", "gate1") == pytest.approx(30e-18)


def test_values_keep_six_significant_digits(tmp_path):
    path = tmp_path / "cds_cell.spice"
    path.write_text(NETLIST.read_text().replace("Cw1 gate1 casc1 4.0e-16", "Cw1 gate1 casc1 4.123456789e-16"))
    netlist = parasitics.read(path)
    kept = frozen(tmp_path, netlist, area=1234.56789)
    assert '"casc1 gate1" = 1.11235\n' in (tmp_path / "revision1.toml").read_text()
    assert kept.between("casc1", "gate1") == pytest.approx(1.1123456789e-15, rel=5e-6)
    assert kept.between("casc1", "gate1") != netlist.between("casc1", "gate1")
    assert kept.area == pytest.approx(1234.57, rel=1e-9)


def test_freezing_a_netlist_without_a_gate_fails():
    netlist = parasitics.read(CASE / "no_gate2.spice")
    with pytest.raises(NetlistError, match="net gate2 is not in cds_cell"):
        revision1.freeze(netlist, 980.0, SOURCE)


def test_the_case_file_loads():
    kept = revision1.load(KEPT)
    assert kept.between("casc1", "gate1") == pytest.approx(1.2193e-15)
    assert kept.between("casc2", "gate2") == pytest.approx(1.0661e-15)
    assert kept.total("in") == pytest.approx(24.2443e-15)
    assert kept.area == 6846.3


# ============================================================================
# kept files that must fail
# ============================================================================

@pytest.mark.parametrize("old,new,message", [
    ('"casc1 gate1" = 1.2193\n', "", "no casc1 gate1"),
    ('"casc2 gate2" = 1.0661\n', "", "no casc2 gate2"),
    ("in = 24.2443\n", "", "no total on in"),
    ("in = 24.2443\n", "vss = 24.2443\n", "no total on in"),
])
def test_a_missing_memory_pair_or_node_total_fails(tmp_path, old, new, message):
    with pytest.raises(ReferenceError, match=message):
        revision1.load(written(tmp_path, {old: new}))


@pytest.mark.parametrize("key", ['"casc1"', '"gate1 gate1"', '"casc1 gate1 in"', '"casc1  casc1"'])
def test_a_garbled_key_fails(tmp_path, key):
    with pytest.raises(ReferenceError, match="does not name two nets"):
        revision1.load(written(tmp_path, {'"r2 gate2" = 0.025': f"{key} = 0.025"}))


def test_a_pair_kept_twice_fails(tmp_path):
    with pytest.raises(ReferenceError, match="'gate1 casc1' is kept twice"):
        revision1.load(written(tmp_path, {'"r2 gate2" = 0.025': '"gate1 casc1" = 0.5'}))


@pytest.mark.parametrize("old,new", [
    ('"casc1 gate1" = 1.2193', '"casc1 gate1" = -1.2193'),
    ('"r2 gate2" = 0.025', '"r2 gate2" = -1e-9'),
    ("in = 24.2443", "in = nan"),
    ("in = 24.2443", "in = inf"),
    ('"casc2 gate2" = 1.0661', '"casc2 gate2" = -inf'),
    ("area_um2 = 6846.3", "area_um2 = 0"),
    ("area_um2 = 6846.3", "area_um2 = -6846.3"),
    ("area_um2 = 6846.3", "area_um2 = nan"),
])
def test_a_negative_or_non_finite_value_fails(tmp_path, old, new):
    with pytest.raises(ReferenceError, match="negative, not finite"):
        revision1.load(written(tmp_path, {old: new}))


@pytest.mark.parametrize("old,new", [
    ("area_um2 = 6846.3", 'area_um2 = "6846.3"'),
    ("area_um2 = 6846.3", "area_um2 = true"),
    ("in = 24.2443", 'in = "24.2443"'),
    ('"r2 gate2" = 0.025', '"r2 gate2" = [0.025]'),
])
def test_a_value_that_is_no_number_fails(tmp_path, old, new):
    with pytest.raises(ReferenceError, match="is not a number"):
        revision1.load(written(tmp_path, {old: new}))


@pytest.mark.parametrize("old,new,message", [
    ('source   = "made-up revision 1 extraction of the coupling tests"\n', "", "cannot read the kept figures"),
    ('source   = "made-up revision 1 extraction of the coupling tests"', "source = 1", "missing its source"),
    ("area_um2 = 6846.3\n", "", "cannot read the kept figures"),
    ("[between]", "[pairs]", "cannot read the kept figures"),
    ("in = 24.2443", "in = 24.2443 fF", "revision1.toml"),
])
def test_a_missing_source_or_table_fails(tmp_path, old, new, message):
    with pytest.raises(ReferenceError, match=message):
        revision1.load(written(tmp_path, {old: new}))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ReferenceError, match="none.toml"):
        revision1.load(tmp_path / "none.toml")


# ============================================================================
# kept figures read like a netlist
# ============================================================================

def test_between_in_either_order():
    kept = revision1.load(KEPT)
    assert kept.between("casc1", "gate1") == kept.between("gate1", "casc1") == pytest.approx(1.2193e-15)
    assert kept.between("gate2", "r2") == kept.between("r2", "gate2") == pytest.approx(25e-18)
    assert kept.between("out", "gate1") == 0


@pytest.mark.parametrize("ask", [
    lambda kept: kept.between("col1", "gate1"),
    lambda kept: kept.between("gate1", "vbn"),
    lambda kept: kept.total("vss"),
    lambda kept: kept.require("gate1", "col1"),
])
def test_an_unknown_net_fails(ask):
    with pytest.raises(NetlistError, match="col1|vbn|vss"):
        ask(revision1.load(KEPT))


def test_a_pair_left_out_fails_rather_than_reading_zero(tmp_path):
    kept = revision1.load(written(tmp_path, {'"park gate2" = 0\n': ""}))
    assert kept.between("park", "gate1") == 0
    with pytest.raises(NetlistError, match="no gate2 park capacitance is kept"):
        kept.between("gate2", "park")


def test_a_net_against_itself_fails():
    with pytest.raises(NetlistError, match="gate1 and itself"):
        revision1.load(KEPT).between("gate1", "gate1")


def test_nets_are_those_of_the_kept_pairs_and_totals():
    nets = revision1.load(KEPT).nets
    assert {"casc1", "casc2", "gate1", "gate2", "in", "out", "park", "r2_b"} <= nets
    assert "col1" not in nets and "vss" not in nets


# ============================================================================
# command line
# ============================================================================

def run_folder(tmp_path, report=True, netlist=True):
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    if netlist:
        shutil.copy(NETLIST, folder / "netlists" / "cds_cell.spice")
    if report:
        (folder / "report.json").write_text(json.dumps({"name": "cds_cell", "figures": {"cds_cell.area_um2": 980.0}}))
    return folder


def test_main_writes_a_file_that_loads(tmp_path, capsys):
    out = tmp_path / "kept.toml"
    assert revision1.main([str(run_folder(tmp_path)), "--source", SOURCE, "--out", str(out)]) == 0
    assert capsys.readouterr().out == out.read_text()
    kept = revision1.load(out)
    assert (kept.source, kept.area) == (SOURCE, 980.0)
    assert kept.between("gate1", "casc1") == pytest.approx(1.1e-15)


@pytest.mark.parametrize("report,netlist,message", [
    (False, True, "report.json"),
    (True, False, "cds_cell.spice"),
])
def test_main_fails_without_an_input(tmp_path, capsys, report, netlist, message):
    out = tmp_path / "kept.toml"
    folder = run_folder(tmp_path, report=report, netlist=netlist)
    assert revision1.main([str(folder), "--source", SOURCE, "--out", str(out)]) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_without_the_area(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").write_text(json.dumps({"figures": {"cds_column.area_um2": 2400.0}}))
    assert revision1.main([str(folder), "--source", SOURCE, "--out", str(tmp_path / "kept.toml")]) == 1


# ============================================================================
# the committed figures
# ============================================================================

def test_the_committed_figures_hold_revision_1s_bounds():
    kept = revision1.load(ROOT / "doc" / "revision1.toml")
    assert kept.between("casc1", "gate1") * 1e15 == pytest.approx(1.2193, abs=5e-7)
    assert kept.between("casc2", "gate2") * 1e15 == pytest.approx(1.06606, abs=5e-7)
    assert kept.total("in") * 1e15 == pytest.approx(24.2443, abs=5e-7)
    assert math.isfinite(kept.area) and kept.area > 0

    # col1 is revision 2's; every other line is kept into both gates
    lines = [line for line in revision1.LINES if line != "col1"]
    assert "col1" not in kept.nets
    assert all(kept.between(line, gate) >= 0 for gate in revision1.GATES for line in lines)
