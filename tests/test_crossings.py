# ----------------------------------------------------------------------------
# test_crossings.py    the crossings study's writer
# ----------------------------------------------------------------------------

import shutil

import pytest
from conftest import CASES, ROOT

from primlib.report import crossings
from primlib.report.crossings import CrossingsError, Row

CASE = CASES / "crossings"
HEADER = "row,where,value,unit,netlist\n"


def copied(tmp_path):
    """The case's runs, causes and pending list in a folder of their own."""
    shutil.copytree(CASE / "runs", tmp_path / "runs")
    shutil.copy(CASE / "causes.toml", tmp_path / "causes.toml")
    shutil.copy(CASE / "pending", tmp_path / "pending")
    return tmp_path


def written(folder):
    """The document of a copied case, or None when the writer fails."""
    out = folder / "crossings.rst"
    status = crossings.main(["--runs", str(folder / "runs"), "--causes", str(folder / "causes.toml"),
                             "--pending", str(folder / "pending"), "--out", str(out)])
    return out.read_text() if status == 0 else None


def row_with(values, low=-200.0, high=200.0):
    """A row with one point per list of values."""
    row = Row("residual", "cds.residual_na", unit="nA", low=low, high=high)
    for index, listed in enumerate(values):
        row.points[(f"corner{index}", ())] = {"text": f"corner{index}", "values": list(listed)}
    return row


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ============================================================================
# limits
# ============================================================================

@pytest.mark.parametrize("value, missed", [(200.001, True), (200.0, False), (199.999, False),
                                           (-200.001, True), (-200.0, False), (-199.999, False)])
def test_a_value_just_past_either_limit_is_a_miss(value, missed):
    row = row_with([[value]])
    assert (crossings.misses([row]) != []) == missed


def test_a_row_with_one_limit_misses_on_that_side_only():
    row = row_with([[1e9], [0.30001], [0.29999]], low=0.3, high=None)
    assert [key[0] for _, key in crossings.misses([row])] == ["corner2"]


def test_a_row_without_limits_is_refused():
    with pytest.raises(CrossingsError, match="no limit"):
        row_with([[1.0]], low=None, high=None).margin(1.0)


# ============================================================================
# worst values
# ============================================================================

@pytest.mark.parametrize("values", [[150.0, -190.0], [-190.0, 150.0]])
def test_the_worst_at_a_point_is_the_least_margin_in_either_order(values):
    assert row_with([values]).worst_at(("corner0", ())) == -190.0


@pytest.mark.parametrize("values, corner", [([[150.0], [-190.0]], "corner1"), ([[-190.0], [150.0]], "corner0")])
def test_the_worst_of_a_row_is_its_worst_point_in_either_order(values, corner):
    point, value = row_with(values).worst()
    assert (point[0], value) == (corner, -190.0)


@pytest.mark.parametrize("values, shown", [([[12.0, -250.0], [210.0]], "-250"), ([[210.0], [12.0, -250.0]], "-250")])
def test_a_corner_line_shows_its_worst_setting_in_either_order(values, shown):
    row = row_with(values)
    lines = crossings.summary(row, ["corner0", "corner1"])
    assert [line["holds"] for line in lines] == [False, False]
    assert shown in [line["value"] for line in lines]


# ============================================================================
# values.csv
# ============================================================================

def test_the_case_is_written_with_its_misses_and_runs(tmp_path):
    text = written(copied(tmp_path))
    assert text is not None
    assert "Written by python3 -m primlib.report.crossings" in text
    assert "signoff sim tests/cases/crossings/cell.toml cds --corner slow_low,fast_high" in text
    assert "abc1234" in text
    assert "The row misses at slow_low vout=1.4." in text
    assert "``tests:crossings:switch_ron_mid``" in text
    assert "residual_mc" in text and "--samples 0" in text


def test_a_missing_values_line_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "runs/cds_cell/spec/values.csv", "residual,fast_high vout=1.0,-150.2,nA,layout\n", "")
    with pytest.raises(CrossingsError, match="no value of residual at fast_high vout=1"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)
    assert written(folder) is None


@pytest.mark.parametrize("old, new, message", [
    ("-150.2,nA", "abc,nA", "could not convert"),
    ("-150.2,nA", "nan,nA", "not a number"),
    ("fast_high vout=1.0", "fast_high vout", "not NAME=VALUE"),
    ("fast_high vout=1.0", "vout=1.0", "names no corner"),
    ("fast_high vout=1.0", "fast_high vout=one", "not a number"),
    ("fast_high vout=1.0", "fast_high vout=1.2", "not a point of the run"),
    ("residual,fast_high vout=1.0", "resid,fast_high vout=1.0", "not in"),
    ("-150.2,nA,layout", "-150.2,nA,", "column is empty"),
    ("-150.2,nA,layout", "-150.2,uA,layout", "unit"),
    ("-150.2,nA,layout", "-150.2,nA,schematic", "extracted"),
])
def test_a_garbled_values_line_fails(tmp_path, old, new, message):
    folder = copied(tmp_path)
    replace_line(folder / "runs/cds_cell/spec/values.csv", old, new)
    with pytest.raises(CrossingsError, match=message):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_values_file_without_its_header_fails(tmp_path):
    folder = copied(tmp_path)
    path = folder / "runs/cds_cell/spec/values.csv"
    path.write_text(path.read_text().replace(HEADER, ""))
    with pytest.raises(CrossingsError, match="columns"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_missing_values_file_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "runs/primlib/spec/values.csv").unlink()
    assert written(folder) is None


def test_a_worst_that_table_md_does_not_give_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "runs/cds_cell/spec/table.md", "| 1874.1 |", "| 1870.1 |")
    with pytest.raises(CrossingsError, match="table.md 1870.1"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_status_that_table_md_does_not_give_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "runs/primlib/spec/table.md", "| missed |", "| met |")
    with pytest.raises(CrossingsError, match="missed here, met in table.md"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


# ============================================================================
# commands and logs
# ============================================================================

@pytest.mark.parametrize("text, message", [
    ("signoff run tests/cases/crossings/cell.toml", "not a signoff sim command"),
    ("signoff sim tests/cases/crossings/cell.toml cds --samples 0", "names no corners"),
    ("signoff sim tests/cases/crossings/cell.toml cds --corner", "has no value"),
])
def test_a_garbled_command_fails(tmp_path, text, message):
    folder = copied(tmp_path)
    (folder / "runs/cds_cell.command").write_text(text + "\n")
    with pytest.raises(CrossingsError, match=message):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_run_at_other_corners_than_the_crossings_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "runs/cds_cell.command", "--corner slow_low,fast_high", "--corner slow_low,tt")
    with pytest.raises(CrossingsError):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_missing_commit_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "runs/operating.commit").unlink()
    with pytest.raises(CrossingsError, match="commit"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_missing_operating_log_fails(tmp_path):
    folder = copied(tmp_path)
    shutil.rmtree(folder / "runs/devices/spec/operating_devices/fast_high_vout_1.4")
    with pytest.raises(CrossingsError, match="no run at fast_high vout=1.4"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_figure_printed_twice_in_a_log_fails(tmp_path):
    folder = copied(tmp_path)
    path = folder / "runs/operating/spec/operating/slow_low_vout_1.0/run.log"
    path.write_text(path.read_text() + "read_col1_v = 1.0\n")
    with pytest.raises(CrossingsError, match="printed twice"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_folder_name_gives_its_settings():
    assert crossings.folder_settings("ss_cold_vout_1.0", "ss_cold") == (("vout", 1.0),)
    assert crossings.folder_settings("ss_cold_1v62_vout_1.0", "ss_cold") is None
    assert crossings.folder_settings("sf_hot_previous_ua_40", "sf_hot") == (("previous_ua", 40.0),)
    assert crossings.folder_settings("tt", "tt") == ()


# ============================================================================
# causes and pending rows
# ============================================================================

def test_a_miss_without_a_cause_fails(tmp_path):
    folder = copied(tmp_path)
    text = (folder / "causes.toml").read_text()
    (folder / "causes.toml").write_text(text[:text.index("[[miss]]\nrow     = \"switch_ron_mid\"")])
    with pytest.raises(CrossingsError, match="no cause for switch_ron_mid at slow_low vcm=0.9"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_cause_for_a_point_that_holds_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "causes.toml", 'points  = ["slow_low vout=1.4"]',
                 'points  = ["slow_low vout=1.4", "fast_high vout=1.4"]')
    with pytest.raises(CrossingsError, match="holds at fast_high vout=1.4"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_cause_without_its_pending_row_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "pending", "tests:crossings:switch_ron_mid ", "tests:other:switch_ron_mid ")
    with pytest.raises(CrossingsError, match="not a tests:crossings: row"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_pending_row_without_its_miss_fails(tmp_path):
    folder = copied(tmp_path)
    path = folder / "pending"
    path.write_text(path.read_text() + "tests:crossings:droop   met long ago\n")
    with pytest.raises(CrossingsError, match="tests:crossings:droop names no miss"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


def test_a_cause_naming_a_missing_figure_fails(tmp_path):
    folder = copied(tmp_path)
    replace_line(folder / "causes.toml", "mirror_b_vsd_v", "mirror_c_vsd_v")
    with pytest.raises(CrossingsError, match="cause of residual"):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)


# ============================================================================
# probes of mends
# ============================================================================

def test_a_probe_figure_is_judged_on_both_sides(tmp_path):
    text = written(copied(tmp_path))
    assert "1783.1 (misses)" in text
    assert "199.5\n" in text


@pytest.mark.parametrize("old, new, message", [
    ("after = 199.5", "after = \"low\"", "no number after"),
    ("after = 199.5", "after = nan", "no number after"),
    ('row = "residual", point = "slow_low vout=1.4"', 'row = "gain", point = "slow_low vout=1.4"', "row gain"),
    ('commit  = "abc1234"', 'commit  = ""', "no commit"),
])
def test_a_garbled_probe_fails(tmp_path, old, new, message):
    folder = copied(tmp_path)
    replace_line(folder / "causes.toml", old, new)
    with pytest.raises(CrossingsError, match=message):
        crossings.study(folder / "runs", folder / "causes.toml", folder / "pending", ROOT)
