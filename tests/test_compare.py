# ----------------------------------------------------------------------------
# test_compare.py    hand calculations against simulated figures
# ----------------------------------------------------------------------------

import pytest
from conftest import ROOT

from primlib.measure import compare, hand
from primlib.measure.compare import Comparison, CompareError

CONFIG = ROOT / "signoff" / "primlib.toml"
CELLS = ROOT / "cells" / "primlib.toml"
HEADER = "row,where,value,unit,netlist\n"


def storage(low=0.8, high=1.1):
    return Comparison("storage_cap", "tt vgate=1.4", lambda p: 100.0, low, high)


def offset():
    return Comparison("storage_cap", "tt, 3sigma of 40 samples", lambda p: 2.0, 0.7, 1.4, "3sigma")


def run(tmp_path, lines):
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return tmp_path


def judged(tmp_path, comparison, lines):
    values = compare.read_values(run(tmp_path, lines) / "spec" / "values.csv")
    rows = compare.row_cells(CONFIG)
    return compare.judge([comparison], rows, compare.cell_params(CELLS), values)[0]


# ============================================================================
# bands
# ============================================================================

@pytest.mark.parametrize("low, high", [(0.5, 1.2), (0.8, 2.0), (1.1, 1.5), (0.7, 0.9), (0.4, 1.0)])
def test_a_band_that_would_pass_a_factor_of_two_is_refused(low, high):
    with pytest.raises(CompareError):
        Comparison("storage_cap", "tt", lambda p: 1.0, low, high)


def test_an_unknown_statistic_is_refused():
    with pytest.raises(CompareError):
        Comparison("storage_cap", "tt", lambda p: 1.0, 0.8, 1.2, "sigma")


@pytest.mark.parametrize("value, passed", [(109.9, True), (110.1, False), (80.1, True), (79.9, False),
                                           (-100.0, False), (200.0, False), (50.0, False)])
def test_ratio_just_inside_and_just_past_each_bound(tmp_path, value, passed):
    result = judged(tmp_path, storage(), [f"storage_cap,tt vgate=1.4,{value},fF,layout"])
    assert result[4] is passed
    assert result[3] == pytest.approx(value / 100.0)


def test_schematic_values_are_not_compared(tmp_path):
    with pytest.raises(CompareError, match="no extracted value"):
        judged(tmp_path, storage(), ["storage_cap,tt vgate=1.4,100,fF,schematic"])


# ============================================================================
# statistics
# ============================================================================

@pytest.mark.parametrize("lines", [["storage_cap,\"tt, 3sigma of 40 samples\",-1.5,mV,layout",
                                    "storage_cap,\"tt, 3sigma of 40 samples\",2.5,mV,layout"],
                                   ["storage_cap,\"tt, 3sigma of 40 samples\",2.5,mV,layout",
                                    "storage_cap,\"tt, 3sigma of 40 samples\",-1.5,mV,layout"]])
def test_three_sigma_is_half_the_spread_in_either_order(tmp_path, lines):
    result = judged(tmp_path, offset(), lines)
    assert result[2] == pytest.approx(2.0)
    assert result[4]


def test_three_sigma_needs_both_ends(tmp_path):
    with pytest.raises(CompareError, match="two ends"):
        judged(tmp_path, offset(), ["storage_cap,\"tt, 3sigma of 40 samples\",2.5,mV,layout"])


def test_a_single_value_point_with_two_values_fails(tmp_path):
    with pytest.raises(CompareError, match="expected one"):
        judged(tmp_path, storage(), ["storage_cap,tt vgate=1.4,100,fF,layout", "storage_cap,tt vgate=1.4,101,fF,layout"])


# ============================================================================
# missing and garbled input
# ============================================================================

@pytest.mark.parametrize("line, message", [("storage_cap,tt vgate=1.4,abc,fF,layout", "could not convert"),
                                           ("storage_cap,tt vgate=1.4,nan,fF,layout", "finite"),
                                           ("storage_cap,tt vgate=1.0,100,fF,layout", "no extracted value")])
def test_garbled_or_missing_values_fail(tmp_path, line, message):
    with pytest.raises(CompareError, match=message):
        judged(tmp_path, storage(), [line])


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,point,value\nstorage_cap,tt,1\n")
    with pytest.raises(CompareError, match="columns"):
        compare.read_values(tmp_path / "values.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError, match="cannot read"):
        compare.read_values(tmp_path / "values.csv")


def test_a_row_outside_the_configuration_fails(tmp_path):
    comparison = Comparison("no_such_row", "tt", lambda p: 1.0, 0.8, 1.2)
    with pytest.raises(CompareError, match="not in the configuration"):
        judged(tmp_path, comparison, ["no_such_row,tt,1,fF,layout"])


def test_a_zero_hand_value_fails(tmp_path):
    comparison = Comparison("storage_cap", "tt vgate=1.4", lambda p: 0.0, 0.8, 1.2)
    with pytest.raises(CompareError, match="zero"):
        judged(tmp_path, comparison, ["storage_cap,tt vgate=1.4,1,fF,layout"])


def test_main_fails_on_a_miss_and_on_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    good = hand.storage_cap_ff(2, 2, 4, 4)
    monkeypatch.setattr(compare, "COMPARISONS", [compare.COMPARISONS[0]])
    assert compare.main([str(run(tmp_path, [f"storage_cap,tt vgate=1.4,{good},fF,layout"]))]) == 0
    assert compare.main([str(run(tmp_path, [f"storage_cap,tt vgate=1.4,{2 * good},fF,layout"]))]) == 1
    assert compare.main([str(tmp_path / "nothing")]) == 1
    assert "FAIL" in capsys.readouterr().out


# ============================================================================
# hand values
# ============================================================================

def test_oxide_capacitance_of_the_thin_oxide():
    assert hand.cox(hand.TOXE_N) * 1e3 == pytest.approx(8.32, rel=1e-3)


def test_storage_unit_is_oxide_area_and_two_overlaps():
    # 2 um x 2 um at 8.325 fF/um2 less the two dlc, and 0.49 fF of overlap a side
    assert hand.storage_unit_ff(2, 2) == pytest.approx(8.3246 * 2 * (2 - 0.01976) + 2 * 0.4898, rel=1e-4)
    assert hand.storage_cap_ff(2, 2, 4, 4) == pytest.approx(16 * hand.storage_unit_ff(2, 2))


def test_depletion_floor_lies_well_below_inversion():
    floor = hand.depletion_floor_ff(2, 2, 4, 4)
    assert 0.1 < floor / hand.storage_cap_ff(2, 2, 4, 4) < 0.25


def test_pair_offset_follows_the_gate_area_of_a_side():
    assert hand.pair_offset_3sigma_mv("p", 40, 4, 4) == pytest.approx(3 * 5.856 / (40 * 4) ** 0.5 * 2 ** 0.5, rel=1e-9)
    assert hand.pair_offset_3sigma_mv("p", 40, 4, 2) == pytest.approx(hand.pair_offset_3sigma_mv("p", 40, 4, 4))
    assert hand.pair_offset_3sigma_mv("n", 40, 4, 4) == pytest.approx(1.123, abs=1e-3)
    assert hand.pair_offset_3sigma_mv("p", 10, 1, 1) == pytest.approx(2 * hand.pair_offset_3sigma_mv("p", 40, 1, 1))


def test_mirror_output_resistance_and_copy_error():
    assert hand.mirror_rout_mohm() == pytest.approx(55.47, abs=0.01)
    assert hand.mirror_chord_mohm() == pytest.approx(0.8 * hand.mirror_rout_mohm())
    assert hand.mirror_copy_error_pct() == pytest.approx(100 * 0.1486 / (55.47e6 * 20e-6), rel=1e-3)


# ============================================================================
# switch model
# ============================================================================

def test_switch_threshold_rises_with_the_hold_voltage():
    from primlib.measure import switch_hand
    low, high = (switch_hand.threshold(switch_hand.NFET_SWITCH, vsb) for vsb in (0.0, 0.6))
    assert 0.4 < low < high < low + 0.4


def test_static_nfet_charge_is_negative_and_between_its_limits():
    from primlib.measure import switch_hand
    channel, overlap = switch_hand.gate(switch_hand.NFET_SWITCH)
    charge = switch_hand.charge_static_n(0.6)
    assert charge == pytest.approx(-0.549, abs=1e-3)

    # the slow edge returns part of the half channel, the overlap couples the whole swing at most
    assert -(channel / 2 + overlap * switch_hand.VDD) * 1e15 < charge < -overlap * switch_hand.VDD * 1e15 * 0.5


def test_a_switch_that_cannot_conduct_couples_its_overlap_alone():
    from primlib.measure import switch_hand
    overlap = switch_hand.gate(switch_hand.NFET_SWITCH)[1]
    assert switch_hand.switch_charge(switch_hand.NFET_SWITCH, 1.5, 104e-15) == pytest.approx(overlap * 1.8)


def test_cmos_on_resistance_is_below_either_half():
    from primlib.measure import switch_hand
    assert switch_hand.ron(0.3) == pytest.approx(1011, abs=1)
    n = switch_hand.channel(switch_hand.NFET_SWITCH, 1.8 - 0.9, 0.9)["resistance"]
    p = switch_hand.channel(switch_hand.PFET_SWITCH, 0.9, 0.9)["resistance"]
    assert switch_hand.ron(0.9) == pytest.approx(n * p / (n + p))
    assert switch_hand.ron(0.9) < min(n, p)


def test_every_comparison_names_a_row_and_a_sweep_cell():
    rows = compare.row_cells(CONFIG)
    params = compare.cell_params(CELLS)
    for comparison in compare.COMPARISONS:
        assert rows[comparison.row] in params
        assert comparison.where.startswith("tt")
