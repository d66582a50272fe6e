# ----------------------------------------------------------------------------
# test_node.py    node capacitor bench and control levels
# ----------------------------------------------------------------------------

import pytest
from conftest import CASES

from primlib.measure import levels, node, parasitics
from primlib.measure.levels import LevelError
from primlib.measure.node import NodeError

PIXEL = CASES / "coupling" / "run" / "netlists" / "cds_cell.spice"


# ============================================================================
# bench command
# ============================================================================

def test_the_drawn_capacitor_is_found_with_its_own_line():
    netlist = parasitics.read(PIXEL)
    devices = node.capacitors(netlist)
    assert [device.name for device in devices] == ["X2"]
    assert node.device_lines(PIXEL, devices) == [
        "X2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4275 pd=3.57 as=0.855 ps=7.14 w=1.5 l=1.5"]


def test_a_capacitor_without_its_size_fails(tmp_path):
    path = tmp_path / "cds_pixel.spice"
    path.write_text(".subckt cds_pixel in vdd\nX0 vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1\n.ends cds_pixel\n")
    with pytest.raises(NodeError, match="has no w or l"):
        node.capacitors(parasitics.read(path))


def test_the_deck_biases_the_gate_and_ties_the_rest():
    text = node.deck("/kit/header.spice", ["X2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.2"], 1.8, 0.65)
    assert "vnode in 0 dc 0.65 ac 1" in text and "vsupply vdd 0 1.8" in text
    assert ".include /kit/header.spice" in text and "imag(-i(vnode))" in text


@pytest.mark.parametrize("vdd,vin", [(1.8, -0.01), (1.8, 1.81), (3.3, 0.6), (0.0, 0.6)])
def test_a_bias_outside_the_node_range_fails(vdd, vin):
    with pytest.raises(NodeError):
        node.deck("header.spice", [], vdd, vin)


@pytest.mark.parametrize("text,message", [
    ("", "found 0"), ("node_cap_ff = 8.3\nnode_cap_ff = 8.4\n", "found 2"),
    ("node_cap_ff = eight\n", "not a number"), ("node_cap_ff = -8.3\n", "not a capacitance"),
    ("node_cap_ff = nan\n", "not a capacitance"),
])
def test_the_simulators_output_must_hold_one_capacitance(text, message):
    with pytest.raises(NodeError, match=message):
        node.parse(text)


def test_the_command_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert node.main([]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


# ============================================================================
# sweep at a run's low ends
# ============================================================================

def values(tmp_path, lines):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(lines))
    return tmp_path


@pytest.mark.parametrize("first,second", [("0.65", "0.62"), ("0.62", "0.65")])
def test_the_low_end_is_the_least_vin_min_of_each_corner(tmp_path, first, second):
    run = values(tmp_path, [f"vin_min,tt,{first},V,layout\n", f"vin_min,tt,{second},V,layout\n",
                            "vin_min,tt,0.40,V,schematic\n", "vin_max,tt,0.20,V,layout\n",
                            "vin_min,ss_cold,0.69,V,layout\n"])
    assert node.biases(run) == {"tt": 0.62, "ss_cold": 0.69}


@pytest.mark.parametrize("lines,message", [
    (["vin_max,tt,1.4,V,layout\n"], "no vin_min"), (["vin_min,tt,low,V,layout\n"], "could not convert"),
    (["vin_min,tt,2.4,V,layout\n"], "not a node voltage"), (["vin_min,,0.6,V,layout\n"], "not a node voltage"),
])
def test_a_run_without_a_usable_low_end_fails(tmp_path, lines, message):
    with pytest.raises(NodeError, match=message):
        node.biases(values(tmp_path, lines))


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(NodeError, match="cannot read"):
        node.biases(tmp_path)


SWEEP = """node tt vin=0.62: node_cap_ff=8.2652
node tt vin=0.65: node_cap_ff=8.102
node ss_cold vin=0.65: node_cap_ff=7.7694
Not a sign-off. Extracted netlists; runs in build/signoff/cds_cell.sim.node/spec
"""


def test_the_sweep_keeps_each_corners_own_low_end():
    assert node.parse_sweep(SWEEP, [("ss_cold", 0.65), ("tt", 0.62)]) == {("ss_cold", 0.65): 7.7694,
                                                                         ("tt", 0.62): 8.2652}


@pytest.mark.parametrize("text,message", [
    (SWEEP.replace("node ss_cold vin=0.65: node_cap_ff=7.7694\n", ""), "ss_cold at 0.65 V"),
    (SWEEP.replace("=7.7694", "=0"), "gives no capacitance"),
    (SWEEP.replace("=7.7694", "=7.7e"), "cannot read"),
])
def test_a_sweep_with_a_point_missing_or_garbled_fails(text, message):
    with pytest.raises(NodeError, match=message):
        node.parse_sweep(text, [("ss_cold", 0.65), ("tt", 0.62)])


def test_the_table_reads_back_what_was_written(tmp_path):
    written = {("tt", 0.652): 8.1, ("ss_cold", 0.689): 7.7}
    node.write_table(tmp_path / "node.csv", "signoff sim signoff/cds_cell.toml node --at vin=0.652,0.689", written)
    note, read = node.read_table(tmp_path / "node.csv")
    assert note.startswith("signoff sim") and read == written


# ============================================================================
# control levels
# ============================================================================

def test_levels_of_the_timing_include():
    found = levels.read()
    for gate, written, other in (("gate1", "w1", "w2"), ("gate2", "w2", "w1")):
        swings = {control: read - sample for control, (sample, read) in found[gate].items()}
        assert swings[written] == pytest.approx(-1.8, abs=1e-6)
        assert swings[written + "_b"] == pytest.approx(1.8, abs=1e-6)
        assert swings[other] == pytest.approx(0, abs=1e-6)
        assert swings["park"] == pytest.approx(1.8, abs=1e-6)
        assert swings["r1"] == swings["r2"] == pytest.approx(1.8, abs=1e-6)
        assert swings["s1"] == swings["s2"] == pytest.approx(0, abs=1e-6)
        assert found[gate]["s1_b"] == pytest.approx((1.8, 1.8), abs=1e-6)


def test_a_missing_timing_include_fails(tmp_path):
    with pytest.raises(LevelError, match="no timing include"):
        levels.read(tmp_path / "timing.inc")


@pytest.mark.parametrize("text,message", [
    ("level_w1_sample_gate1 = 1.8\n", "no level of w1 at the sample and the read of gate1"),
    ("level_w1_sample_gate1 = high\n", "not a number"),
    ("level_w1_sample_gate1 = nan\n", "is nan"),
])
def test_missing_or_garbled_levels_fail(text, message):
    with pytest.raises(LevelError, match=message):
        levels.parse(text)


def test_a_timing_include_that_does_not_simulate_fails(tmp_path):
    (tmp_path / "timing.inc").write_text("vw1 w1 0 pwl(0 0 1n\n")
    with pytest.raises(LevelError):
        levels.read(tmp_path / "timing.inc")


# ============================================================================
# batch runs
# ============================================================================

def test_a_deck_that_fails_raises_and_keeps_its_log(tmp_path):
    from primlib.measure import batch
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nvx a 0 dc\n.control\nrun\nquit 1\n.endc\n.end\n")
    with pytest.raises(NodeError, match="broken.sp"):
        batch.run(deck, NodeError, 60)
    assert (tmp_path / "broken.log").is_file()


def test_a_deck_that_runs_returns_its_output(tmp_path):
    from primlib.measure import batch
    deck = tmp_path / "fine.sp"
    deck.write_text("fine deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"answer = 42\"\n.endc\n.end\n")
    assert "answer = 42" in batch.run(deck, NodeError, 60)
