# ----------------------------------------------------------------------------
# test_report.py    result tables from a signoff run's figures
# ----------------------------------------------------------------------------

import json
import shutil

import jinja2
import pytest
from conftest import CASES, ROOT

from primlib.report import results as report
from primlib.report.results import ReportError, Row

RUN = CASES / "report"
CONFIG = "tests/cases/report/config.toml"
CASE_FILES = ["--cells", "tests/cases/report/cells.toml", "--quoted", "tests/cases/report/quoted.toml",
              "--node", "tests/cases/report/node_cap.csv"]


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


def written(folder, out, *more):
    """The report of a run folder, or None when main fails."""
    status = report.main([CONFIG, "cds_cell_results.rst.j2", "--run", str(folder),
                          "--commit", str(folder / "commit.txt"), "--pending", str(RUN / "pending"),
                          *CASE_FILES, *more, "--out", str(out)])
    return out.read_text() if status == 0 else None


# ============================================================================
# rows, values and the worst of each
# ============================================================================

def test_rows_of_the_limits_file_come_first():
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    assert [row.name for row in rows] == ["supply", "residual", "step", "vin_min", "area"]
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


@pytest.mark.parametrize("checks", [{}, {"spec": {"items": []}}, {"spec": {"items": [], "figures": []}}])
def test_report_without_a_spec_check_fails(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {}, "checks": checks}))
    with pytest.raises(ReportError, match="no spec check"):
        report.read_report(path, list(loaded().values()), "schematic")


@pytest.mark.parametrize("text", [None, "", '{"figures": {}, "checks": ', '["figures", "checks"]',
                                  '{"checks": {"spec": {}}}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError, match="not a sign-off report"):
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
    without_revision_2(monkeypatch)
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
    table = text.split(".. list-table:: Capacitances against revision 1")[1].split("\n\n")[1]
    rows = table.split("   * - ")[2:]
    assert len(rows) == 3
    assert rows[0].startswith("memory 1, ``casc1`` to ``gate1``")
    assert "1.1 fF" in rows[0] and "1.219 fF" in rows[0] and "at most 1.219 fF" in rows[0] and "pass" in rows[0]
    assert "1.2 fF" in rows[1] and "1.066 fF" in rows[1] and "missed, pending" in rows[1]
    assert "(16.5 fF wiring,\n       14 fF capacitor at tt, ``in`` = 0.630 V)" in rows[2]
    assert "at least 24.24 fF" in rows[2]
    assert all(ran in row for row in rows)
    charges = text.split(".. list-table:: Net charge of the controls on each storage gate")[1].split("\n\n")[1]
    assert charges.count("   * - controls into ``gate") == 2 and "magnitude at most 0.1 fC" in charges
    assert "``gate1``\n     - ``w1``" in text and "Node capacitor at each corner's low end" in text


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
    assert report.main([CONFIG, "cds_cell_results.rst.j2", "--run", str(tmp_path / "none"), *CASE_FILES,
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
                        *CASE_FILES, "--out", str(out)]) == 1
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


# ============================================================================
# figures quoted from other runs
# ============================================================================

QUOTED = RUN / "quoted.toml"


def quoted_text(tmp_path, old, new):
    path = tmp_path / "quoted.toml"
    text = QUOTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def test_quoted_figures_keep_their_runs():
    quoted = report.read_quoted(QUOTED, report.rows_of(ROOT / CONFIG, ROOT))
    assert (quoted["storage"]["low"], quoted["storage"]["high"], quoted["storage"]["commit"]) == (503.0, 524.9,
                                                                                                  "def5678")
    assert quoted["probes"][0]["commit"] == "fed9876"
    assert [layout["commit"] for layout in quoted["layouts"]] == ["aaa1111", "bbb2222"]
    assert quoted["layouts"][1]["figures"]["step"] == {"value": 0.25, "at": "tt step_ua=-1 vout=1.4", "unit": "%"}


@pytest.mark.parametrize("old, new, message", [
    ('commit   = "def5678"\n', "", r"\[storage\]: no commit"),
    ("low_ff   = 503.0", "low_ff   = 525.0", "low_ff is above high_ff"),
    ("high_ff  = 524.9", 'high_ff  = "524.9"', "high_ff is not a number"),
    ('commit  = "fed9876"\n', "", "probe 1: no commit"),
    ("step = { value = -0.5", "stop = { value = -0.5", "stop is not a row"),
    ("step = { value = 0.25", "supply = { value = 0.25", "different rows"),
    ('value = 840, at = "ff_cold vout=1.4"', 'value = 840', "residual: no at"),
    ("[storage]", "[storage]\nbroken = ", "quoted.toml"),
])
def test_garbled_quoted_figures_fail(tmp_path, old, new, message):
    with pytest.raises(ReportError, match=message):
        report.read_quoted(quoted_text(tmp_path, old, new), report.rows_of(ROOT / CONFIG, ROOT))


@pytest.mark.parametrize("table, message", [("probe", r"no \[\[probe\]\]"), ("layout", r"no \[\[layout\]\]")])
def test_quoted_figures_without_a_table_fail(tmp_path, table, message):
    kept = [part for part in QUOTED.read_text().split("\n[[") if not part.startswith(table + "]]")]
    path = tmp_path / "quoted.toml"
    path.write_text("\n[[".join(kept))
    with pytest.raises(ReportError, match=message):
        report.read_quoted(path, report.rows_of(ROOT / CONFIG, ROOT))


def test_missing_quoted_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="none.toml"):
        report.read_quoted(tmp_path / "none.toml", report.rows_of(ROOT / CONFIG, ROOT))


def storage(tmp_path, rows):
    cells = tmp_path / "cells.toml"
    cells.write_text((RUN / "cells.toml").read_text().replace("rows = 4", f"rows = {rows}", 1))
    return cells


def test_storage_size_is_that_of_the_measured_array(tmp_path):
    quoted = report.read_quoted(QUOTED, report.rows_of(ROOT / CONFIG, ROOT))
    assert report.storage_size(RUN / "cells.toml", quoted["storage"])["rows"] == 4


@pytest.mark.parametrize("rows", [3, 5])
def test_storage_of_other_sizes_fails(tmp_path, rows):
    quoted = report.read_quoted(QUOTED, report.rows_of(ROOT / CONFIG, ROOT))
    with pytest.raises(ReportError, match="is not storage_array_cds"):
        report.storage_size(storage(tmp_path, rows), quoted["storage"])


def test_storage_without_its_instance_fails(tmp_path):
    quoted = report.read_quoted(QUOTED, report.rows_of(ROOT / CONFIG, ROOT))
    quoted["storage"]["instance"] = "storage_array_none"
    with pytest.raises(ReportError, match="has no cell storage_array_none"):
        report.storage_size(RUN / "cells.toml", quoted["storage"])


# ============================================================================
# figures the causes quote from the run
# ============================================================================

def test_couplings_come_from_the_reference_netlist(tmp_path):
    found = report.couplings(RUN)
    assert found == {"memory1": pytest.approx(1.2193), "memory2": pytest.approx(1.0661)}
    with pytest.raises(ReportError, match="cds_cell.spice"):
        report.couplings(tmp_path)


def summarised(*rows, netlists=("layout", "schematic")):
    report.summarise(list(rows), list(netlists))
    return rows


@pytest.mark.parametrize("first, second, moves", [(-160.0, -149.9, True), (-160.0, -150.1, False),
                                                  (-150.0, -162.6, True), (-150.0, -162.4, False)])
def test_a_row_moves_past_a_quarter_of_its_margin(first, second, moves):
    row, = summarised(Row("residual", "cds.residual_na", low=-200, high=200,
                          runs={"layout": {"a": [first]}, "schematic": {"a": [second]}}))
    assert report.moved([row], ["layout", "schematic"]) == ([row] if moves else [])


def test_nothing_moves_on_one_netlist():
    row, = summarised(Row("residual", "cds.residual_na", low=-200, high=200, runs={"layout": {"a": [-160.0]}}),
                      netlists=("layout",))
    assert report.moved([row], ["layout"]) == []


@pytest.mark.parametrize("value, sense", [(-0.9076, "short"), (0.3945, "long")])
def test_a_step_error_reads_as_a_current(value, sense):
    row, = summarised(Row("step", "step.error_pct", low=-5, high=5,
                          runs={"layout": {"ss_hot step_ua=-1 vout=1.0": [value], "tt step_ua=1 vout=1.4": [0.1]}}),
                      netlists=("layout",))
    reading = report.step_reading(row, "layout")
    assert reading["na"] == pytest.approx(abs(value) * 10)
    assert (reading["sense"], reading["step_ua"], reading["vout"]) == (sense, -1, 1.0)


def test_a_step_without_its_size_fails():
    row, = summarised(Row("step", "step.error_pct", low=-5, high=5, runs={"layout": {"tt vout=1.0": [0.5]}}),
                      netlists=("layout",))
    with pytest.raises(ReportError, match="no number for step_ua"):
        report.step_reading(row, "layout")


@pytest.mark.parametrize("low_end, high_end", [([-0.36, -0.23], [0.18, 0.01]), ([-0.23, -0.36], [0.01, 0.18])])
def test_droop_ends_take_the_largest_at_each_end(low_end, high_end):
    points = {"ss_cold vout=1.0": [low_end[0]], "tt vout=1.0": [low_end[1]], "tt vout=1.2": [-0.9],
              "ff_cold vout=1.4": [high_end[0]], "ff_hot vout=1.4": [high_end[1]]}
    row = Row("droop", "droop.droop_pct", low=-1, high=1, runs={"layout": points})
    assert report.ends(row, "layout") == {"low": {"vout": 1.0, "value": -0.36}, "high": {"vout": 1.4, "value": 0.18}}


def test_droop_ends_need_two_output_voltages():
    row = Row("droop", "droop.droop_pct", low=-1, high=1, runs={"layout": {"tt vout=1.0": [0.1]}})
    with pytest.raises(ReportError, match="fewer than two"):
        report.ends(row, "layout")


@pytest.mark.parametrize("bounds", [[-293.5, 308.8], [308.8, -293.5]])
def test_a_sample_mean_shift_in_scatters_of_the_mean(bounds):
    row = Row("residual_mc", "cds.residual_na", low=-1000, high=1000, samples=40,
              runs={"layout": {"tt": bounds}, "schematic": {"tt": [-355.2, 309.3]}})
    shift = report.mean_shift(row, ["layout", "schematic"])
    assert shift["layout"] == {"mean": pytest.approx(7.65), "sigma": pytest.approx(100.383, abs=1e-3)}
    assert shift["scatter"] == pytest.approx(100.383 / 40 ** 0.5, abs=1e-3)
    assert shift["ratio"] == pytest.approx((7.65 + 22.95) / shift["scatter"])


@pytest.mark.parametrize("points, samples, message", [({"tt": [1.0]}, 40, "two bounds"),
                                                      ({"tt": [1.0, 2.0], "ff": [1.0, 2.0]}, 40, "two bounds"),
                                                      ({"tt": [1.0, 2.0]}, None, "no sample count")])
def test_a_garbled_spread_fails(points, samples, message):
    row = Row("residual_mc", "cds.residual_na", low=-1000, high=1000, samples=samples,
              runs={"layout": points, "schematic": {"tt": [1.0, 2.0]}})
    with pytest.raises(ReportError, match=message):
        report.mean_shift(row, ["layout", "schematic"])


def test_extraction_took_margin_at_the_worst_point():
    row, = summarised(Row("residual", "cds.residual_na", low=-200, high=200,
                          runs={"layout": {"ss_hot vout=1.0": [-160.2], "tt vout=1.4": [127.6]},
                                "schematic": {"ss_hot vout=1.0": [-125.0], "tt vout=1.4": [101.5]}}))
    assert report.extraction_took(row, ["layout", "schematic"]) == {"point": "ss_hot vout=1.0",
                                                                    "margin": pytest.approx(35.2)}
    assert report.extraction_took(row, ["layout"]) is None


MIRROR = {"header": ["w_um", "l_um", "residual_na", "where", "loop_deg", "where"],
          "rows": [["20", "2", "-249.4", "ss_hot vout=1.0", "75.4", "ff_hot"],
                   ["30", "3", "-150.2", "ss_hot vout=1.0", "65", "ff_hot"]]}


def test_study_margins_against_the_residual_row():
    row = Row("residual", "cds.residual_na", low=-200, high=200)
    margins = report.study_margins(MIRROR, row)
    assert margins["30x3"] == {"margin": pytest.approx(49.8), "at": "ss_hot vout=1.0"}
    assert margins["20x2"]["margin"] == pytest.approx(-49.4)


@pytest.mark.parametrize("study, message", [
    ({"header": ["w_um", "l_um", "where"], "rows": []}, "no 'residual_na'"),
    ({"header": MIRROR["header"], "rows": [["30", "3", "-150,2", "ss_hot", "65", "ff_hot"]]}, "could not convert"),
])
def test_a_garbled_mirror_study_fails(study, message):
    with pytest.raises(ReportError, match=message):
        report.study_margins(study, Row("residual", "cds.residual_na", low=-200, high=200))


# ============================================================================
# figures printed beside the droop row
# ============================================================================

DROOP = RUN / "droop"
POINTS = {"ss_cold vout=1.0": [-0.3578], "ff_cold vout=1.4": [0.1799]}


def droop_run(tmp_path, suffix=""):
    folder = tmp_path / f"run{suffix}"
    for point in POINTS:
        log = folder / "spec" / "droop" / report.point_folder(point) / "run.log"
        log.parent.mkdir(parents=True)
        shutil.copy(DROOP / f"{report.point_folder(point)}{suffix}.txt", log)
    return folder


def droop_row():
    return Row("droop", "droop.droop_pct", low=-0.5, high=0.5, unit="%",
               runs={"layout": dict(POINTS), "schematic": dict(POINTS)})


def test_figures_printed_beside_the_row_are_read_by_point(tmp_path):
    row = droop_row()
    report.read_beside(row, {"layout": [droop_run(tmp_path)], "schematic": [droop_run(tmp_path, "_before")]})
    assert row.beside == {"layout": {"ss_cold vout=1.0": {"hold_step_pct": [-0.2511], "after_step_pct": [-0.1071]},
                                     "ff_cold vout=1.4": {"hold_step_pct": [0.1234], "after_step_pct": [0.0564]}}}
    assert row.unprinted == ["schematic"]


def test_a_row_without_printed_figures_reads_nothing(tmp_path):
    row = Row("residual", "cds.residual_na", low=-200, high=200, runs={"layout": {"tt": [1.0]}})
    report.read_beside(row, {"layout": [tmp_path]})
    assert (row.beside, row.unprinted) == ({}, [])


@pytest.mark.parametrize("change, message", [("missing", "0 logs of droop at ss_cold vout=1.0"),
                                             ("disagrees", "prints droop_pct"),
                                             ("partly", "at some points only"),
                                             ("garbled", "prints droop_pct")])
def test_printed_figures_that_do_not_fit_the_run_fail(tmp_path, change, message):
    folder = droop_run(tmp_path)
    log = folder / "spec" / "droop" / "ss_cold_vout_1.0" / "run.log"
    if change == "missing":
        log.unlink()
    elif change == "disagrees":
        log.write_text(log.read_text().replace("droop_pct = -0.3578", "droop_pct = -0.3579"))
    elif change == "partly":
        log.write_text("droop_pct = -0.3578\n")
    else:
        log.write_text(log.read_text().replace("droop_pct = -0.3578", "droop_pct = -0.35.78"))
    with pytest.raises(ReportError, match=message):
        report.read_beside(droop_row(), {"layout": [folder]})


def test_a_log_found_in_two_runs_fails(tmp_path):
    folder = droop_run(tmp_path)
    with pytest.raises(ReportError, match="2 logs of droop"):
        report.read_beside(droop_row(), {"layout": [folder, folder]})


# ============================================================================
# the sections written from them
# ============================================================================

def without_revision_2(monkeypatch):
    """Render with the revision 2 section left out, which has tests of its own."""
    loader = jinja2.ChoiceLoader([jinja2.DictLoader({"results/revision2.rst.j2": ""}),
                                  jinja2.FileSystemLoader(str(ROOT / "templates"))])
    monkeypatch.setattr(report, "environment",
                        lambda: jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                                                   keep_trailing_newline=True))
    monkeypatch.setattr(report, "revision2", lambda *args: None)


def test_main_writes_the_quoted_figures_with_their_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    without_revision_2(monkeypatch)
    text = written(copy_run(tmp_path), tmp_path / "report.rst")
    assert "4 x 4 units of W = 2 um, L = 2 um,\n       503 fF to 525 fF" in text
    assert "``signoff run signoff/primlib.toml`` at ``def5678``" in text
    assert "``signoff sim tests/cases/report/config.toml write --schematic`` at ``fed9876``" in text
    assert "   * - aaa1111\n     - 2 x 3 units\n     - +840 nA at ff_cold vout=1.4\n     - -0.5 % at" in text
    assert "630" not in text and "590" not in text


def test_main_fails_when_the_storage_is_not_the_measured_array(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    without_revision_2(monkeypatch)
    out = tmp_path / "report.rst"
    assert written(copy_run(tmp_path), out, "--cells", str(storage(tmp_path, 5))) is None
    assert not out.exists()


def test_main_writes_the_causes_of_rows_that_moved(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    without_revision_2(monkeypatch)
    folder = copy_run(tmp_path)
    text = written(folder, tmp_path / "report.rst", "--netlist", "layout", "--also", str(folder),
                   "--study", "mirror=doc/studies/mirror.csv")
    moved = text.split(".. list-table:: Rows that moved")[1].split("\n\n\n")[0]
    assert "   * - ``supply``\n     - The cause was not traced." in moved
    assert "``residual``" not in moved
    assert "between the\nschematic and the extracted netlist" in text
    assert "leaves\n50 nA of residual margin on the schematic at ss_hot vout=1.0. W = 40 um" in text


def rendered_droop(tmp_path, monkeypatch, sources):
    without_revision_2(monkeypatch)
    rows = report.rows_of(ROOT / CONFIG, ROOT) + [droop_row()]
    for row in rows:
        report.read_beside(row, sources)
    report.summarise(rows, ["layout", "schematic"])
    quoted = report.read_quoted(QUOTED, rows)
    quoted["storage"]["size"] = report.storage_size(RUN / "cells.toml", quoted["storage"])
    run = {"command": "signoff run x", "commit": "abc1234", "version": "test", "verdict": "OPEN",
           "netlist": "layout", "others": []}
    found = {"coupling": report.couplings(RUN), "moved": []}
    text = report.render(rows, "cds_cell_results.rst.j2", run, ["layout", "schematic"], quoted=quoted, found=found)
    return text.split("droop\n-----")[1].split("\n4 Studies")[0]


def test_the_droop_row_lists_the_hold_step_beside_it(tmp_path, monkeypatch):
    section = rendered_droop(tmp_path, monkeypatch, {"layout": [droop_run(tmp_path)],
                                                     "schematic": [droop_run(tmp_path, "_before")]})
    assert "taken against the current written into memory 2" in section
    assert "The bench of the schematic run printed neither\n``hold_step_pct`` nor ``after_step_pct``." in section
    assert "   * - ss_cold vout=1.0\n     - -0.2511\n     - -0.1071" in section
    assert "``hold_step_pct``, extracted" in section and "``hold_step_pct``, schematic" not in section


def test_an_older_droop_run_is_said_to_lack_the_hold_step(tmp_path, monkeypatch):
    section = rendered_droop(tmp_path, monkeypatch, {"layout": [droop_run(tmp_path, "_before")],
                                                     "schematic": [droop_run(tmp_path / "other", "_before")]})
    assert "The bench of the extracted run printed neither" in section
    assert "The bench of the schematic run printed neither" in section
    assert "printed beside" not in section


# ============================================================================
# revision 2's rows beside revision 1's
# ============================================================================

def test_revision_2_rows_stand_beside_revision_1s(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    other = copy_run(tmp_path / "revision2")
    values = other / "spec" / "values.csv"
    values.write_text(values.read_text().replace("supply,tt,47.0,uA,layout", "supply,tt,44.9,uA,layout"))
    data = json.loads((other / "report.json").read_text())
    data["checks"]["spec"]["figures"]["spec.supply"]["value"] = 44.9
    (other / "report.json").write_text(json.dumps(data))
    (other / "commit.txt").write_text("def5678\n")
    text = written(folder, tmp_path / "report.rst", "--netlist", "layout", "--revision2", CONFIG,
                   "--revision2-run", str(other), "--revision2-commit", str(other / "commit.txt"))
    table = text.split(".. list-table:: Rows of both revisions after extraction")[1].split("\n\n")[1]
    rows = table.split("   * - ")[2:]
    supply = [row for row in rows if row.startswith("``supply``")][0]
    assert "at ``def5678``" in text
    assert "     - 47 uA at tt (-2 uA)\n     - 44.9 uA at tt (0.1 uA, met)" in supply


def test_revision_2_runs_need_their_commits(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert written(copy_run(tmp_path), tmp_path / "report.rst", "--revision2", CONFIG) is None


def test_revision_2_rows_not_run_say_so(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = written(copy_run(tmp_path), tmp_path / "report.rst")
    assert "No row has been run on revision 2 yet" in text


def test_a_missing_revision_2_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert written(copy_run(tmp_path), tmp_path / "report.rst", "--revision2", CONFIG, "--revision2-run",
                   str(tmp_path / "none"), "--revision2-commit", str(tmp_path / "none.txt")) is None


def test_a_revision_2_run_made_with_a_setting_names_it(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    config = tmp_path / "pair.toml"
    config.write_text('name = "config-$build"\n' + (ROOT / CONFIG).read_text() + '\n[vars]\nbuild = "one"\n')
    other = copy_run(tmp_path / "pair")
    data = json.loads((other / "report.json").read_text())
    for name, expected in (("config-two", " -D build=two"), ("config-one", "")):
        data["name"] = name
        (other / "report.json").write_text(json.dumps(data))
        pair = report.revision2_rows(config, ROOT, other, other / "commit.txt")
        assert pair["run"]["command"] == f"signoff run {config}{expected}"
