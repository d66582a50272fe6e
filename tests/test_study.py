# ----------------------------------------------------------------------------
# test_study.py    mismatch share by device group
# ----------------------------------------------------------------------------

import pytest

from primlib.study import sizing as study
from primlib.study.sizing import StudyError

NETLIST = """* cell
.subckt top a b vss
xkeep a b keep_me
xother a b other
xlocal a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends top

.subckt keep_me a b
xk a b a b sky130_fd_pr__pfet_01v8 w=2 l=2
.ends keep_me

.subckt other a b
xo a b a b sky130_fd_pr__nfet_01v8 w=3 l=3
.ends other
"""


def test_only_the_kept_subcircuit_keeps_its_mismatch():
    quiet = study.quiet_except(NETLIST, ["keep_me"]).splitlines()
    assert "xk a b a b sky130_fd_pr__pfet_01v8 w=2 l=2" in quiet
    assert "xo a b a b sky130_fd_pr__nfet_01v8 w=3 l=3 mult=1e12" in quiet
    assert "xlocal a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 mult=1e12" in quiet
    assert "xkeep a b keep_me" in quiet and "xother a b other" in quiet


def test_unknown_group_fails():
    with pytest.raises(StudyError, match="no subcircuit"):
        study.quiet_except(NETLIST, ["pair_inter_cds"])


def write_values(path, values):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'residual_mc,"tt, 3sigma of 40 samples",{value},nA,schematic' for value in values]
    lines.append("residual,tt,12,nA,schematic")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("values", [(-360.0, 300.0), (300.0, -360.0)])
def test_spread_from_the_bounds_in_either_order(tmp_path, values):
    write_values(tmp_path / "values.csv", values)
    mean, sigma = study.spread(tmp_path / "values.csv")
    assert mean == pytest.approx(-30.0)
    assert sigma == pytest.approx(110.0)


@pytest.mark.parametrize("values", [(), (1.0,), (1.0, 2.0, 3.0)])
def test_spread_needs_both_bounds(tmp_path, values):
    write_values(tmp_path / "values.csv", values)
    with pytest.raises(StudyError, match="two bounds"):
        study.spread(tmp_path / "values.csv")


def test_spread_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(StudyError):
        study.spread(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text('row,where,value\nresidual_mc,tt,abc\nresidual_mc,tt,1\n')
    with pytest.raises(StudyError):
        study.spread(tmp_path / "values.csv")


def test_shares_against_hand_calculation():
    split = study.shares({"all": 100.0, "mirror": 80.0, "memories": 60.0})
    assert split == pytest.approx({"mirror": 0.64, "memories": 0.36})


def test_shares_without_spread_fail():
    with pytest.raises(StudyError, match="no spread"):
        study.shares({"all": 0.0, "mirror": 1.0})


# ============================================================================
# storage sizing
# ============================================================================

def test_storage_size_is_set_in_the_cell_list():
    from conftest import ROOT
    listing = (ROOT / "cells" / "cds_cell.toml").read_text()
    changed = study.with_storage(listing, 1, 3)
    lines = [line for line in changed.splitlines() if "rows =" in line]
    assert 'params    = { w = 5.25, l = 5.7, rows = 1, columns = 3, plate = "vss", ring = "none" }' in lines
    assert sum("rows = 1, columns = 3" in line for line in lines) == 1


def test_storage_size_without_the_entry_fails():
    with pytest.raises(StudyError, match="storage_array_pixel"):
        study.with_storage('name = "storage_array_column"\nprimitive = "storage_array"\n'
                           'params = { w = 2, l = 2, rows = 2, columns = 3, plate = "vss" }\n', 1, 1)


@pytest.mark.parametrize("values,expected", [((0.2, -0.3), (-0.3, "b")), ((-0.2, 0.3), (0.3, "b")),
                                             ((0.3, -0.2), (0.3, "a")), ((-0.3, 0.2), (-0.3, "a"))])
def test_worst_by_magnitude_in_either_order(tmp_path, values, expected):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"droop,a,{values[0]},%,schematic\ndroop,b,{values[1]},%,schematic\n")
    assert study.worst(path, "droop") == expected


def test_worst_of_a_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nresidual,a,1,nA,schematic\n")
    with pytest.raises(StudyError, match="no value of droop"):
        study.worst(path, "droop")


# ============================================================================
# mirror sizing
# ============================================================================

def test_mirror_size_is_set_in_the_cell_list():
    from conftest import ROOT
    listing = (ROOT / "cells" / "cds_cell.toml").read_text()
    changed = study.with_mirror(listing, 30, 3.5)
    assert 'params    = { type = "p", w = 30, l = 3.5, fingers = 4' in changed
    assert changed.count("w = 30, l = 3.5") == 1


def test_mirror_size_without_the_entry_fails():
    with pytest.raises(StudyError, match="pair_inter_column"):
        study.with_mirror('name = "pair_inter_column_folded"\nprimitive = "pair_inter"\n'
                          'params = { type = "p", w = 40, l = 4 }\n', 30, 3)


@pytest.mark.parametrize("values", [(53.1, 52.9), (52.9, 53.1)])
def test_lowest_in_either_order(tmp_path, values):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"loop,a,{values[0]},deg,schematic\nloop,b,{values[1]},deg,schematic\n")
    assert study.worst(path, "loop", lowest=True)[0] == 52.9


def test_no_group_kept_quiets_every_transistor():
    quiet = study.quiet_except(NETLIST, [])
    devices = [line for line in quiet.splitlines() if "sky130_fd_pr__" in line]
    assert len(devices) == 3 and all(line.endswith(study.QUIET) for line in devices)


def test_a_group_in_no_block_netlist_fails(tmp_path):
    spice = tmp_path / "build" / "spice"
    spice.mkdir(parents=True)
    for name in study.NETLISTS:
        (spice / f"{name}.spice").write_text(NETLIST)
    with pytest.raises(StudyError, match="no subcircuit pair_inter_cds in the block netlists"):
        study.run_variant(tmp_path, ["pair_inter_cds"])
    assert all((spice / f"{name}.spice").read_text() == NETLIST for name in study.NETLISTS)
