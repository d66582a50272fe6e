# ----------------------------------------------------------------------------
# test_report.py    result tables from a signoff run's figures
# ----------------------------------------------------------------------------

import json
import shutil

import pytest
from conftest import CASES, ROOT

from primlib.report import results as report
from primlib.report.results import ReportError, Row

RUN = CASES / "report"
CONFIG = "tests/cases/report/config.toml"


def loaded(netlist="schematic"):
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    report.read_values(RUN / "values.csv", rows, netlist)
    return {row.name: row for row in rows}


def copy_run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(RUN / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(RUN / "report.json", folder / "report.json")
    shutil.copytree(RUN / "netlists", folder / "netlists")
    (folder / "commit.txt").write_text("abc1234\n")
    return folder


def written(folder, out):
    """The report of a run folder, or None when main fails."""
    status = report.main([CONFIG, "cds_cell_results.rst.j2", "--run", str(folder),
                          "--commit", str(folder / "commit.txt"), "--pending", str(RUN / "pending"),
                          "--out", str(out)])
    return out.read_text() if status == 0 else None


# ============================================================================
# rows, values and the worst of each
# ============================================================================

def test_rows_of_the_limits_file_come_first():
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    assert [row.name for row in rows] == ["supply", "residual", "step", "vin_min"]
    assert (rows[1].low, rows[1].high, rows[3].low, rows[3].high) == (-200, 200, 0.3, None)


def test_values_are_kept_by_point_and_netlist():
    rows = loaded()
    assert rows["supply"].points("schematic") == {"tt": [0.004, 42.9], "ss_hot": [43.1, -0.01]}
    assert rows["supply"].points("layout") == {}
    assert rows["step"].points("schematic") == {}
    assert loaded("layout")["supply"].points("layout") == {"tt": [47.0]}


def test_every_netlist_is_kept_when_none_is_named():
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    report.read_values(RUN / "values.csv", rows)
    supply = {row.name: row for row in rows}["supply"]
    assert supply.worst("schematic") == (43.1, "ss_hot")
    assert supply.worst("layout") == (47.0, "tt")


def test_worst_of_a_lone_maximum():
    assert loaded()["supply"].worst("schematic") == (43.1, "ss_hot")


def test_worst_of_a_lone_minimum():
    row = loaded()["vin_min"]
    assert row.worst("schematic") == (0.557, "ff_hot")
    assert row.margin(0.557) == pytest.approx(0.257)


@pytest.mark.parametrize("first,second,expected", [(-190.0, 150.0, -190.0), (190.0, -150.0, 190.0),
                                                   (150.0, -190.0, -190.0), (-150.0, 190.0, 190.0)])
def test_worst_of_a_window_in_either_order(first, second, expected):
    row = Row("residual", "cds.residual_na", low=-200, high=200, runs={"schematic": {"a": [first], "b": [second]}})
    assert row.worst("schematic")[0] == expected
    assert row.margin(expected) == pytest.approx(10.0)


def test_margin_just_past_a_limit_is_negative():
    row = Row("residual", "cds.residual_na", low=-200, high=200)
    assert row.margin(200.5) == pytest.approx(-0.5)
    assert row.margin(-200.5) == pytest.approx(-0.5)


def test_row_without_a_limit_fails():
    with pytest.raises(ReportError, match="no limit"):
        Row("area", "cds_cell.area_um2").margin(1.0)


# ============================================================================
# the report's figures must agree with values.csv
# ============================================================================

def test_report_agrees():
    rows = list(loaded().values())
    report.read_report(RUN / "report.json", rows, "schematic")
    by_name = {row.name: row for row in rows}
    assert by_name["supply"].signed == 43.1
    assert by_name["step"].status == "there is no [[bench]] named step yet"


def test_report_that_disagrees_fails(tmp_path):
    data = json.loads((RUN / "report.json").read_text())
    data["checks"]["spec"]["figures"]["spec.residual.schematic"]["value"] = -125.6
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match="residual"):
        report.read_report(path, list(loaded().values()), "schematic")


def test_report_without_a_spec_check_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(ReportError, match="no spec check"):
        report.read_report(path, list(loaded().values()), "schematic")


# ============================================================================
# inputs that must fail
# ============================================================================

@pytest.mark.parametrize("text,message", [
    ("row,where,value,unit,netlist\nsupply,tt,4x2,uA,schematic\n", "could not convert"),
    ("row,where,value\nsupply,tt,42\n", "columns"),
    ("row,where,value,unit,netlist\nbias,tt,1,uA,schematic\n", "not in the configuration"),
    ("", "columns"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.read_values(path, report.rows_of(ROOT / CONFIG, ROOT), "schematic")


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.read_values(tmp_path / "values.csv", report.rows_of(ROOT / CONFIG, ROOT), "schematic")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(ReportError):
        report.rows_of(tmp_path / "nothing.toml", ROOT)


# ============================================================================
# the written report
# ============================================================================

def test_main_writes_the_tables(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "report.rst"
    folder = copy_run(tmp_path)
    text = written(folder, out)
    assert "``abc1234``" in text
    assert "``supply``" in text and "43.1 uA" in text and "ss_hot" in text
    assert "``step``" in text and "there is no [[bench]] named step yet" in text
    assert "1.9 uA" in text


# ============================================================================
# revision 2 section
# ============================================================================

def section(text):
    start = text.index("7 Revision 2 pixel and column")
    return text[start:]


def test_main_writes_revision_2(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst"))
    ran = "``signoff run tests/cases/report/config.toml`` at ``abc1234``"
    assert "not run: drc" in text
    for area in ("980.0 um2", "2400.0 um2", "150.0 um2", "1130.0 um2", "9.4 um2", "989.4 um2"):
        assert f"     - {area}\n     - {ran}" in text
    assert "``cds_column`` per pixel, 16 rows" in text and "``cds_pixel`` with that share, 256 rows" in text
    rows = text.split(".. list-table:: Capacitances against revision 1")[1].split("   * - ")[2:]
    assert len(rows) == 3
    assert rows[0].startswith("memory 1, ``casc1`` to ``gate1``")
    assert "1.1 fF" in rows[0] and "1.219 fF" in rows[0] and "at most 1.22 fF" in rows[0] and "pass" in rows[0]
    assert "1.2 fF" in rows[1] and "1.066 fF" in rows[1] and "missed, pending" in rows[1]
    assert "(16.5 fF wiring,\n       18.37 fF capacitor)" in rows[2] and "at least 24.24 fF" in rows[2]
    assert all(ran in row for row in rows)


def test_revision_2_without_a_node_capacitor_says_so(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    pixel = folder / "netlists" / "cds_pixel.spice"
    pixel.write_text(pixel.read_text().replace("X2 vdd in vdd vdd", "X2 vss in vdd vdd"))
    text = section(written(folder, tmp_path / "report.rst"))
    assert "(16.5 fF wiring,\n       no node capacitor drawn)" in text
    assert "FAIL, missed and not pending" in text


@pytest.mark.parametrize("change", ["area", "pixel", "reference", "garbled", "net"])
def test_main_fails_without_a_revision_2_figure(tmp_path, monkeypatch, change):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    pixel = folder / "netlists" / "cds_pixel.spice"
    if change == "area":
        data = json.loads((folder / "report.json").read_text())
        del data["figures"]["cds_column.area_um2"]
        (folder / "report.json").write_text(json.dumps(data))
    elif change == "pixel":
        pixel.unlink()
    elif change == "reference":
        (folder / "netlists" / "cds_cell.spice").unlink()
    elif change == "garbled":
        pixel.write_text(pixel.read_text().replace("Cw0 casc1 gate1 0.7f", "Cw0 casc1 gate1 0.7 f"))
    else:
        pixel.write_text(pixel.read_text().replace("gate2", "gate_2"))
    out = tmp_path / "report.rst"
    assert written(folder, out) is None
    assert not out.exists()


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "report.rst"
    assert report.main([CONFIG, "cds_cell_results.rst.j2", "--run", str(tmp_path / "none"),
                        "--out", str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("text", [None, "", "abc1234 def5678\n"])
def test_main_fails_without_one_commit(tmp_path, monkeypatch, text):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    commit = tmp_path / "named.txt"
    if text is not None:
        commit.write_text(text)
    out = tmp_path / "report.rst"
    assert report.main([CONFIG, "cds_cell_results.rst.j2", "--run", str(folder), "--commit", str(commit),
                        "--out", str(out)]) == 1
    assert not out.exists()


# ============================================================================
# studies
# ============================================================================

def test_study_is_read_with_its_note(tmp_path):
    path = tmp_path / "study.csv"
    path.write_text("# written by a test\ngroup,sigma_na\nmirror,108\nmemories,0.9\n")
    study = report.read_study(path)
    assert study == {"note": "written by a test", "header": ["group", "sigma_na"],
                     "rows": [["mirror", "108"], ["memories", "0.9"]]}


@pytest.mark.parametrize("text,message", [
    ("group,sigma_na\nmirror,108\n", "one note line"),
    ("# note\ngroup,sigma_na\n", "one note line"),
    ("# note\ngroup,sigma_na\nmirror,108,7\n", "unequal"),
])
def test_garbled_study_fails(tmp_path, text, message):
    path = tmp_path / "study.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        report.read_study(path)


def test_missing_study_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        report.read_study(tmp_path / "none.csv")
