# ----------------------------------------------------------------------------
# test_model.py    Verilog-A model, its runs and its comparison record
# ----------------------------------------------------------------------------

import json
import math
import shutil

import pytest
from conftest import CASES

from primlib.views import model
from primlib.views.model import ModelError

RUN = CASES / "model" / "cds_run"
DECK = "cds: test deck\n.include cells.spice\nvout out 0 1.2\n.control\ntran 1n 1u\n.endc\n.end\n"


# ============================================================================
# Compilation and parameters
# ============================================================================

def test_openvaf_compiles_the_model(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on the path"
    out = model.compile_model(out=tmp_path / "cds_cell.osdi")
    assert out.stat().st_size > 0


def test_a_model_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text(model.SOURCE.read_text().replace("endmodule", "", 1))
    with pytest.raises(ModelError, match="did not compile"):
        model.compile_model(source, tmp_path / "broken.osdi")


def test_compiling_without_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="openvaf is not on the path"):
        model.compile_model(out=tmp_path / "cds_cell.osdi")


def test_the_committed_parameters_cover_the_compared_corners():
    parameters = model.load_parameters()
    for corner in model.CORNERS:
        cell, column = model.sets_of(parameters, corner)
        assert set(cell) == {*model.CELL_FIXED, *model.CELL_FITTED}
        assert set(column) == {*model.COLUMN_FIXED, *model.COLUMN_FITTED}


def test_a_corner_without_parameters_fails():
    with pytest.raises(ModelError, match="no model parameters for corner ff_hot"):
        model.sets_of(model.load_parameters(), "ff_hot")


@pytest.mark.parametrize("change, message", [
    (("g_leak", "g_lake"), "missing"),
    (("v_step", "v_step = \"x\"\nv_unused"), "unknown"),
    (("v_step      =", "v_step      = \"x\" #"), "not a number"),
    (("[run]", "[ran]"), "no \\[run\\] source"),
])
def test_a_damaged_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "parameters.toml"
    path.write_text(model.PARAMETERS.read_text().replace(*change, 1))
    with pytest.raises(ModelError, match=message):
        model.load_parameters(path)


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text("[corner.tt.cell\nkp = ")
    with pytest.raises(ModelError, match="parameters.toml"):
        model.load_parameters(path)


# ============================================================================
# Decks and figures
# ============================================================================

def test_the_model_deck_replaces_the_cells_and_keeps_one_thread():
    deck = model.model_deck(DECK, "/x/cds_cell.osdi")
    lines = deck.splitlines()
    assert lines[0] == "cds: test deck"
    assert lines[1:5] == [".control", "set num_threads=1", "pre_osdi /x/cds_cell.osdi", ".endc"]
    assert ".include model.spice" in lines and ".include cells.spice" not in lines


@pytest.mark.parametrize("deck", [DECK.replace(".include cells.spice\n", ""),
                                  DECK.replace(".include cells.spice\n", ".include cells.spice\n" * 2)])
def test_a_deck_without_exactly_one_cell_include_fails(deck):
    with pytest.raises(ModelError, match="expected one"):
        model.model_deck(deck, "/x/cds_cell.osdi")


def test_the_wrapper_keeps_the_subcircuit_ports():
    cell, column = model.sets_of(model.load_parameters(), "tt")
    text = model.wrapper(cell, column)
    assert ".subckt cds_cell in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd vss" \
        in text
    assert ".subckt cds_column col1 out rd rd_b vbn vpb vdd vss" in text


def test_the_figures_of_a_run_are_read_in_order():
    found = model.read_run(RUN, "cds")
    assert found["cds.idd_ua"] == [0.013, -0.0001, 0.017, -0.046, 43.073]
    assert found["cds.residual_na"] == [-27.732]
    assert "cds.idd_read" not in found


# 100 ns at 20.1 uA after 900 ns at 19 uA: only the last 100 ns count
def test_the_lone_read_is_the_mean_of_its_last_100_ns():
    assert model.mirrored(RUN) == pytest.approx(20.1, abs=1e-9)


def test_a_run_without_its_lone_read_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "read_settle.txt").unlink()
    with pytest.raises(ModelError, match="no lone read"):
        model.read_run(tmp_path / "run", "cds")


def test_a_garbled_figure_fails():
    with pytest.raises(ModelError, match="residual_na is not a number"):
        model.figures("residual_na = -2x7\n")


def test_an_ngspice_error_voids_the_run():
    with pytest.raises(ModelError, match="ngspice reported an error"):
        model.figures("residual_na = 1\nError: no such vector i(vout)\n")


def test_a_run_without_a_judged_figure_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("residual_na")))
    with pytest.raises(ModelError, match="no figure cds.residual_na"):
        model.read_run(tmp_path / "run", "cds")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ModelError, match="run.log"):
        model.read_run(tmp_path, "droop")


def test_a_transistor_run_without_a_corner_fails(tmp_path):
    (tmp_path / "cds" / "tt_vout_1.2").mkdir(parents=True)
    with pytest.raises(ModelError, match="no cds run at ss_hot"):
        model.points(tmp_path, ("tt", "ss_hot"), ("cds",))


# ============================================================================
# Fitting helpers against hand values
# ============================================================================

# The fitted drift and hold step against their hand values. With the
# memory law's gm of sqrt(2 kp I) at 20 uA, a gate leak of g_leak at the write
# voltage moves the current by gm g_leak V t / c_gate over the 9.8 us between
# the droop bench's two reads, and the hold step's gate offset v_step moves
# it by gm v_step. The memory is written at a drain of
# vth + sqrt(2 I / kp) and read at 1.2 V less the read switch's drop, and
# the drain's own terms add to the hold step.
@pytest.fixture(params=model.CORNERS)
def typical(request):
    corner = model.load_parameters()["corner"][request.param]
    cell = corner["cell"]
    return cell, corner["targets"], math.sqrt(2 * cell["kp"] * 20e-6)


# the gate charges through the sample switch into the memory's gm
def test_the_fitted_time_constant_agrees_with_its_hand_value(typical):
    cell, targets, gm = typical
    tau_ns = 1e9 * cell["c_gate"] * (1 / gm + cell["r_switch"])
    assert tau_ns == pytest.approx(targets["tau_ns"], rel=0.15)


def test_the_fitted_drift_agrees_with_its_hand_value(typical):
    cell, targets, gm = typical
    write_v = cell["vth"] + math.sqrt(2 * 20e-6 / cell["kp"])
    drift_pct = -100 * gm * cell["g_leak"] * write_v * 9.8e-6 / cell["c_gate"] / 20e-6
    assert drift_pct == pytest.approx(targets["after_step_pct"], rel=0.3)


def test_the_fitted_hold_step_agrees_with_its_hand_value(typical):
    cell, targets, gm = typical
    write_v = cell["vth"] + math.sqrt(2 * 20e-6 / cell["kp"])
    step_pct = 100 * gm * cell["v_step"] / 20e-6
    read_v = 1.2 - 20e-6 * cell["r_switch"]
    output_pct = 100 * (cell["g_relative"] * (read_v - write_v)
                        + cell["g_curvature"] * ((read_v - 1.2) ** 2 - (write_v - 1.2) ** 2))
    assert step_pct + output_pct == pytest.approx(targets["hold_step_pct"], rel=0.3, abs=0.003)


# ============================================================================
# Tolerances
# ============================================================================

@pytest.mark.parametrize("figure", list(model.TOLERANCES))
def test_a_difference_at_the_tolerance_is_met_and_just_past_it_is_not(figure):
    tolerance = model.TOLERANCES[figure][0]
    inside = model.judge(figure, [10.0, 10.0], [10.0 + 0.999 * tolerance, 10.0 - 0.999 * tolerance])
    outside = model.judge(figure, [10.0, 10.0], [10.0 + 1.001 * tolerance, 10.0 - 1.001 * tolerance])
    assert [met for _, met in inside] == [True, True]
    assert [met for _, met in outside] == [False, False]


def test_a_figure_without_a_tolerance_fails():
    with pytest.raises(ModelError, match="no tolerance"):
        model.judge("cds.drain_shift_mv", [1.0], [1.0])


def test_unequal_value_counts_fail():
    with pytest.raises(ModelError, match="transistor-level values against"):
        model.judge("cds.idd_ua", [1.0, 2.0], [1.0])


def test_the_comparison_record_holds_its_tolerances():
    record = json.loads(model.RECORD.read_text())
    assert record["digest"] == model.digest(model.SOURCE, model.PARAMETERS, model.__file__), \
        "the record is older than the model or its parameters: run make model"
    misses = model.listed_misses()
    assert model.unmet(record, misses) == []
    for figure in model.TOLERANCES:
        points = {row["point"] for row in record["rows"] if row["figure"] == figure}
        for corner in model.CORNERS:
            assert any(point.startswith(corner + "_") for point in points), (figure, corner)
    assert record["speed"]["ratio"] > 1


def test_an_unlisted_miss_is_reported():
    record = {"rows": [{"figure": "cds.residual_na", "point": "tt_vout_1.0", "met": False},
                       {"figure": "cds.residual_na", "point": "tt_vout_1.2", "met": False}]}
    missed = model.unmet(record, {"tests:model:cds.residual_na:tt_vout_1.2"})
    assert [row["point"] for row in missed] == ["tt_vout_1.0"]


# ============================================================================
# Write time constant
# ============================================================================

SHORT = CASES / "model" / "short"


# errors of 2.0 % and 2.2 % after 20 ns, falling by e^2.5 and e^2 by 40 ns
def test_the_time_constant_of_each_memory_from_two_writes():
    found = model.time_constants(SHORT / "settle", "tt", "40.0")
    assert found == pytest.approx([8.0, 10.0], rel=1e-4)


def test_a_write_that_does_not_settle_fails(tmp_path):
    shutil.copytree(SHORT, tmp_path / "short")
    log = tmp_path / "short" / "settle" / "tt_previous_ua_40.0_write_length_40n" / "run.log"
    log.write_text(log.read_text().replace("-0.16417", "-2.5"))
    with pytest.raises(ModelError, match="does not settle as an exponential"):
        model.time_constants(tmp_path / "short" / "settle", "tt", "40.0")


def test_missing_short_writes_fail():
    with pytest.raises(ModelError, match="no settle run tt_previous_ua_0.0_write_length_20n"):
        model.short_runs(SHORT, "tt")


# 3 um x 4 um of memory and two 8 um x 4 um storage units at 8.3 fF/um2
def test_the_starting_gate_capacitance_is_the_cell_list_gate_area():
    assert model.gate_capacitance() == pytest.approx((12 + 64) * 8.3e-15)


def test_a_cell_list_without_the_cell_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[[cell]]\nname = "x"\nparams = {}\n')
    with pytest.raises(ModelError, match="no gate area of cds_cell"):
        model.gate_capacitance(path)
