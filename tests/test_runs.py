# ----------------------------------------------------------------------------
# test_runs.py    readers of sign-off run files
# ----------------------------------------------------------------------------

import pytest

from primlib import runs


class Refused(RuntimeError):
    pass


def test_a_garbled_toml_file_raises_the_callers_error(tmp_path):
    (tmp_path / "a.toml").write_text("name = \n")
    with pytest.raises(Refused, match="a.toml"):
        runs.load_toml(tmp_path / "a.toml", Refused)


def test_values_keep_their_line_numbers(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nx,tt,1,fF,layout\ny,tt,2,fF,schematic\n")
    lines = runs.values_table(tmp_path / "values.csv", Refused)
    assert [(number, line["row"]) for number, line in lines] == [(2, "x"), (3, "y")]


@pytest.mark.parametrize("text", ["", "row,where,value,unit\nx,tt,1,fF\n", "row,where,value,unit,netlist,extra\n"])
def test_a_table_without_the_five_columns_fails(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(Refused, match="columns"):
        runs.values_table(tmp_path / "values.csv", Refused)


@pytest.mark.parametrize("text, good", [("abc1234\n", True), ("", False), ("abc1234 dirty\n", False)])
def test_a_commit_file_names_one_commit(tmp_path, text, good):
    (tmp_path / "commit.txt").write_text(text)
    if good:
        assert runs.commit(tmp_path / "commit.txt", Refused) == "abc1234"
    else:
        with pytest.raises(Refused):
            runs.commit(tmp_path / "commit.txt", Refused)


def test_a_missing_commit_file_fails(tmp_path):
    with pytest.raises(Refused, match="no record"):
        runs.commit(tmp_path / "none.txt", Refused)


def test_a_report_holds_the_tables_asked_for(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"a.area_um2": 1.0}, "checks": {}}')
    data = runs.report(tmp_path / "report.json", Refused, "figures", "checks")
    assert data["figures"] == {"a.area_um2": 1.0}


@pytest.mark.parametrize("text", ['{"figures": [1, 2]}', '{"checks": {}}', "[1]", "{figures", ""])
def test_a_report_without_its_figures_or_garbled_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(Refused, match="not a sign-off report"):
        runs.report(tmp_path / "report.json", Refused, "figures")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(Refused, match="not a sign-off report"):
        runs.report(tmp_path / "report.json", Refused)


def test_a_configuration_adds_its_includes_first(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n[[spec]]\nname = "a"\n')
    (tmp_path / "rows.toml").write_text('[[spec]]\nname = "b"\n')
    (tmp_path / "one.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "c"\n')
    (tmp_path / "two.toml").write_text('include = ["limits.toml", "rows.toml"]\n[[spec]]\nname = "c"\n')
    one = runs.configuration(tmp_path / "one.toml", Refused, tmp_path)
    two = runs.configuration(tmp_path / "two.toml", Refused, tmp_path)
    assert [row["name"] for row in one["spec"]] == ["a", "c"] and one["kind"] == "analog"
    assert [row["name"] for row in two["spec"]] == ["a", "b", "c"]


@pytest.mark.parametrize("include", ['"none.toml"', '["limits.toml", 3]', "4"])
def test_a_configuration_with_a_bad_include_fails(tmp_path, include):
    (tmp_path / "limits.toml").write_text("")
    (tmp_path / "one.toml").write_text(f"include = {include}\n")
    with pytest.raises(Refused):
        runs.configuration(tmp_path / "one.toml", Refused, tmp_path)
