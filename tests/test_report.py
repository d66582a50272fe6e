# ----------------------------------------------------------------------------
# test_report.py    result tables from a signoff run's figures
# ----------------------------------------------------------------------------

import functools
import json
import shutil

import pytest
from conftest import CASES, ROOT

from primlib.measure import coupling
from primlib.report import results as report
from primlib.report.results import ReportError, Row

RUN = CASES / "report"
CONFIG = "tests/cases/report/config.toml"
QUOTED = RUN / "quoted.toml"
KEPT = RUN / "revision1.toml"
CASE_FILES = ["--cells", "tests/cases/report/cells.toml", "--quoted", "tests/cases/report/quoted.toml",
              "--node", "tests/cases/report/node_cap.csv"]
RAN = "``signoff run tests/cases/report/config.toml`` at ``abc1234``"
MEASURE = coupling.measure


def keep(monkeypatch, path):
    # Hand coupling.measure the case's kept figures, because the report has
    # no option for them and would read doc/revision1.toml.
    monkeypatch.setattr(coupling, "measure", functools.partial(MEASURE, kept=path))


@pytest.fixture(autouse=True)
def case_kept_figures(monkeypatch):
    keep(monkeypatch, KEPT)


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


SECTIONS = ["4 Areas and capacitances", "5 Revision 1", "6 Compaction attempts", "7 Probes outside CI",
            "8 Rows not measured"]


def section(text, number):
    """One of sections 4 to 6 of a written report."""
    start = text.index(SECTIONS[number - 4])
    return text[start:text.index(SECTIONS[number - 3], start)]


def table_rows(text, title):
    """The body rows of a list-table, each as its text."""
    table = text.split(f".. list-table:: {title}\n")[1].split("\n\n")[1]
    return table.split("   * - ")[2:]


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
    out = tmp_path / "report.rst"
    folder = copy_run(tmp_path)
    text = written(folder, out)
    assert "``abc1234``" in text
    assert "``supply``" in text and "43.1 uA" in text and "ss_hot" in text
    assert "``step``" in text and "there is no [[bench]] named step yet" in text
    assert "1.9 uA" in text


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
# areas and capacitances of the cell
# ============================================================================

def test_main_writes_the_areas_and_capacitances(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst"), 4)
    assert "not run: drc" in text and "(made-up revision 1 extraction of the report tests)" in text
    for area in ("980.0 um2", "2400.0 um2", "150.0 um2", "1130.0 um2", "9.4 um2", "989.4 um2", "1600.0 um2",
                 "100.0 um2", "6.2 um2"):
        assert f"     - {area}\n     - {RAN}" in text
    assert "``cds_column`` per cell, 16 rows" in text and "``cds_cell`` with that share, 256 rows" in text
    assert "``cds_column_first`` with that share" not in text
    assert "``cds_cell`` meets\n(pass)" in text and "stretch row at 400 um2\n(missed, pending)" in text
    rows = table_rows(text, "Capacitances against revision 1")
    assert len(rows) == 3
    assert rows[0].startswith("memory 1, ``casc1`` to ``gate1``")
    assert "1.1 fF" in rows[0] and "1.219 fF" in rows[0] and "at most 1.219 fF" in rows[0] and "pass" in rows[0]
    assert "1.2 fF" in rows[1] and "1.066 fF" in rows[1] and "missed, pending" in rows[1]
    assert "(16.5 fF wiring,\n       14 fF capacitor at tt, ``in`` = 0.630 V)" in rows[2]
    assert "at least 24.24 fF" in rows[2]
    assert all(RAN in row for row in rows)
    charges = table_rows(text, "Net charge of the controls on each storage gate")
    assert len(charges) == 2 and all("magnitude at most 0.1 fC" in row for row in charges)
    assert "``gate1``\n     - ``w1``" in text and "Node capacitor at each corner's low end" in text


def test_a_cell_without_a_node_capacitor_says_so(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    cell = folder / "netlists" / "cds_cell.spice"
    cell.write_text(cell.read_text().replace("X2 vdd in vdd vdd", "X2 vss in vdd vdd"))
    text = section(written(folder, tmp_path / "report.rst"), 4)
    assert "(16.5 fF wiring,\n       no node capacitor drawn)" in text
    assert "FAIL, missed and not pending" in text
    assert "Node capacitor at each corner's low end" not in text


@pytest.mark.parametrize("change", ["area", "cell", "kept", "garbled", "net"])
def test_main_fails_without_a_figure_of_the_cell(tmp_path, monkeypatch, change):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    cell = folder / "netlists" / "cds_cell.spice"
    if change == "area":
        data = json.loads((folder / "report.json").read_text())
        del data["figures"]["cds_column.area_um2"]
        (folder / "report.json").write_text(json.dumps(data))
    elif change == "cell":
        cell.unlink()
    elif change == "kept":
        keep(monkeypatch, tmp_path / "none.toml")
    elif change == "garbled":
        cell.write_text(cell.read_text().replace("Cw0 casc1 gate1 0.7f", "Cw0 casc1 gate1 0.7 f"))
    else:
        cell.write_text(cell.read_text().replace("gate2", "gate_2"))
    out = tmp_path / "report.rst"
    assert written(folder, out) is None
    assert not out.exists()


# ============================================================================
# figures quoted from other runs
# ============================================================================

def quoted_text(tmp_path, old, new):
    path = tmp_path / "quoted.toml"
    text = QUOTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def quoted_cut(tmp_path, start, end=None, more=""):
    """The case's quoted figures with the text from start up to end left out and more added."""
    path = tmp_path / "quoted.toml"
    text = QUOTED.read_text()
    rest = text[text.index(end):] if end else ""
    path.write_text(text[:text.index(start)] + rest + more)
    return path


def quoted(path=QUOTED):
    return report.read_quoted(path, report.rows_of(ROOT / CONFIG, ROOT))


def test_quoted_figures_keep_their_runs():
    found = quoted()
    assert (found["storage"]["low"], found["storage"]["high"], found["storage"]["commit"]) == (503.0, 524.9,
                                                                                               "def5678")
    revision1 = found["revision1"]
    assert (revision1["command"], revision1["commit"]) == ("signoff run signoff/cds_cell.toml", "fed9876")
    assert list(revision1["rows"]) == ["supply", "residual", "step", "vin_min"]
    assert revision1["rows"]["step"] == {"value": -0.9076, "at": "ss_hot step_ua=1 vout=1.0", "unit": "%"}
    assert [attempt["commit"] for attempt in found["attempts"]] == ["aaa1111", "bbb2222"]
    first = found["attempts"][0]
    assert (first["name"], first["area_um2"], first["width_um"], first["height_um"]) == ("pitch_20", 620.4, 20.0,
                                                                                          31.02)
    assert (first["memory1_ff"], first["memory2_ff"], first["node_ff"]) == (1.31, 1.18, 25.3)
    assert first["rows"]["residual"] == {"value": 200.4, "at": "ff_cold vout=1.4", "unit": "nA"}
    assert [attempt["missed"] for attempt in found["attempts"]] == [["residual"], []]


@pytest.mark.parametrize("old, new, message", [
    ('commit   = "def5678"\n', "", r"\[storage\]: no commit"),
    ("low_ff   = 503.0", "low_ff   = 525.0", "low_ff is above high_ff"),
    ("high_ff  = 524.9", 'high_ff  = "524.9"', "high_ff is not a number"),
    ("[storage]", "[storage]\nbroken = ", "quoted.toml"),
    ('commit  = "fed9876"\n', "", r"\[revision1\]: no commit"),
    ('name  = "step"', 'name  = "stop"', r"\[revision1\] row 3: stop is not a row of the configuration"),
    ('name  = "step"', 'name  = "supply"', r"\[revision1\] row 3: supply is quoted twice"),
    ("value = 43.16", 'value = "43.16"', r"\[revision1\] row 1: value is not a number"),
    ("value = 43.16", "value = nan", r"\[revision1\] row 1: value is not a number"),
    ('at    = "ss_hot"\n', "", r"\[revision1\] row 1: no at"),
    ('name  = "residual"\nvalue = 200.4', 'name  = "stop"\nvalue = 200.4',
     "attempt 1 row 2: stop is not a row of the configuration"),
    ('name  = "vin_min"\nvalue = 0.301', 'name  = "supply"\nvalue = 0.301', "attempt 1 row 3: supply is quoted twice"),
    ("value = 200.4", 'value = "200.4 nA"', "attempt 1 row 2: value is not a number"),
])
def test_garbled_quoted_figures_fail(tmp_path, old, new, message):
    with pytest.raises(ReportError, match=message):
        quoted(quoted_text(tmp_path, old, new))


def test_quoted_figures_without_revision_1_fail(tmp_path):
    with pytest.raises(ReportError, match=r"\[revision1\]: missing"):
        quoted(quoted_cut(tmp_path, "[revision1]", "[[attempt]]"))


def test_revision_1_without_a_row_fails(tmp_path):
    with pytest.raises(ReportError, match=r"\[revision1\]: no row"):
        quoted(quoted_cut(tmp_path, "[[revision1.row]]", "[[attempt]]"))


ATTEMPT_KEYS = ["name", "command", "commit", "storage", "limit", "area_um2", "width_um", "height_um", "memory1_ff",
                "memory2_ff", "node_ff"]


@pytest.mark.parametrize("key", ATTEMPT_KEYS)
def test_an_attempt_without_a_key_fails(tmp_path, key):
    head, attempts = QUOTED.read_text().split("[[attempt]]\n", 1)
    lines = attempts.splitlines(keepends=True)
    lines.remove(next(line for line in lines if line.split("=")[0].strip() == key))
    path = tmp_path / "quoted.toml"
    path.write_text(head + "[[attempt]]\n" + "".join(lines))
    with pytest.raises(ReportError, match=rf"attempt 1: (no {key}|{key} is not a number \(None\))"):
        quoted(path)


def test_an_attempt_without_a_row_fails(tmp_path):
    with pytest.raises(ReportError, match="attempt 1: no row"):
        quoted(quoted_cut(tmp_path, "[[attempt.row]]"))


def test_quoted_figures_without_attempts_are_read(tmp_path):
    assert quoted(quoted_cut(tmp_path, "[[attempt]]"))["attempts"] == []


@pytest.mark.parametrize("name, value, missed", [
    ("residual", 200.1, True), ("residual", -200.1, True), ("residual", 199.9, False), ("residual", -199.9, False),
    ("supply", 45.1, True), ("supply", 44.9, False), ("vin_min", 0.299, True), ("vin_min", 0.301, False),
])
def test_an_attempt_misses_a_row_just_past_its_limit(tmp_path, name, value, missed):
    row = f'[[attempt.row]]\nname  = "{name}"\nvalue = {value}\nat    = "tt"\n'
    found = quoted(quoted_cut(tmp_path, "[[attempt.row]]", more=row))
    assert found["attempts"][0]["missed"] == ([name] if missed else [])


def test_missing_quoted_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="none.toml"):
        quoted(tmp_path / "none.toml")


def storage(tmp_path, rows):
    cells = tmp_path / "cells.toml"
    cells.write_text((RUN / "cells.toml").read_text().replace("rows = 4", f"rows = {rows}", 1))
    return cells


def test_storage_size_is_that_of_the_measured_array():
    assert report.storage_size(RUN / "cells.toml", quoted()["storage"])["rows"] == 4


@pytest.mark.parametrize("rows", [3, 5])
def test_storage_of_other_sizes_fails(tmp_path, rows):
    with pytest.raises(ReportError, match="is not storage_array_pixel"):
        report.storage_size(storage(tmp_path, rows), quoted()["storage"])


def test_storage_without_its_instance_fails():
    found = quoted()
    found["storage"]["instance"] = "storage_array_none"
    with pytest.raises(ReportError, match="has no cell storage_array_none"):
        report.storage_size(RUN / "cells.toml", found["storage"])


# ============================================================================
# figures the causes quote from the run
# ============================================================================

def test_couplings_come_from_the_cells_netlist(tmp_path):
    found = report.couplings(RUN)
    assert found == {"memory1": pytest.approx(1.1), "memory2": pytest.approx(1.2)}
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

def test_main_writes_the_quoted_figures_with_their_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = written(copy_run(tmp_path), tmp_path / "report.rst")
    assert "4 x 4 units of W = 2 um, L = 2 um,\n       503 fF to 525 fF" in text
    assert "``storage_array_cell``" in text
    assert "``signoff sim signoff/primlib.toml storage`` at ``def5678``" in text
    assert "(``signoff run signoff/cds_cell.toml`` at ``fed9876``)" in text


def test_main_fails_when_the_storage_is_not_the_measured_array(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "report.rst"
    assert written(copy_run(tmp_path), out, "--cells", str(storage(tmp_path, 5))) is None
    assert not out.exists()


def test_main_fails_on_garbled_quoted_figures(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "report.rst"
    path = quoted_cut(tmp_path, "[revision1]", "[[attempt]]")
    assert written(copy_run(tmp_path), out, "--quoted", str(path)) is None
    assert not out.exists()


def test_main_writes_the_causes_of_rows_that_moved(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = copy_run(tmp_path)
    text = written(folder, tmp_path / "report.rst", "--netlist", "layout", "--also", str(folder))
    moved = text.split(".. list-table:: Rows that moved")[1].split("\n\n\n")[0]
    assert "   * - ``supply``\n     - The cause was not traced." in moved
    assert "``residual``" not in moved
    assert "between the\nschematic and the extracted netlist" in text


def rendered_droop(tmp_path, sources):
    rows = report.rows_of(ROOT / CONFIG, ROOT) + [droop_row()]
    for row in rows:
        report.read_beside(row, sources)
    report.summarise(rows, ["layout", "schematic"])
    figures = report.read_quoted(QUOTED, rows)
    figures["storage"]["size"] = report.storage_size(RUN / "cells.toml", figures["storage"])
    run = {"command": "signoff run x", "commit": "abc1234", "version": "test", "verdict": "OPEN",
           "netlist": "layout", "others": []}
    folder = copy_run(tmp_path / "cell")
    pixel = report.cell_figures(folder, RUN / "pending", CONFIG, "abc1234", RUN / "node_cap.csv")
    found = {"coupling": report.couplings(folder), "moved": []}
    text = report.render(rows, "cds_cell_results.rst.j2", run, ["layout", "schematic"], pixel=pixel, quoted=figures,
                         found=found)
    return text.split("droop\n-----")[1].split("\n4 Areas and capacitances")[0]


def test_the_droop_row_lists_the_hold_step_beside_it(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    section = rendered_droop(tmp_path, {"layout": [droop_run(tmp_path)], "schematic": [droop_run(tmp_path, "_before")]})
    assert "taken against the current written into memory 2" in section
    assert "The bench of the schematic run printed neither\n``hold_step_pct`` nor ``after_step_pct``." in section
    assert "   * - ss_cold vout=1.0\n     - -0.2511\n     - -0.1071" in section
    assert "``hold_step_pct``, extracted" in section and "``hold_step_pct``, schematic" not in section


def test_an_older_droop_run_is_said_to_lack_the_hold_step(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    section = rendered_droop(tmp_path, {"layout": [droop_run(tmp_path, "_before")],
                                        "schematic": [droop_run(tmp_path / "other", "_before")]})
    assert "The bench of the extracted run printed neither" in section
    assert "The bench of the schematic run printed neither" in section
    assert "printed beside" not in section


# ============================================================================
# revision 1's rows beside the cell's
# ============================================================================

def test_revision_1s_rows_stand_beside_the_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst", "--netlist", "layout"), 5)
    assert "single cell of 6,846 um2" in text
    assert "(``signoff run signoff/cds_cell.toml`` at ``fed9876``)" in text
    rows = {row.split("``")[1]: row for row in table_rows(text, "Rows of both revisions after extraction")}
    assert list(rows) == ["supply", "residual", "step", "vin_min", "area"]
    assert "     - 43.16 uA at ss_hot\n     - 47 uA at tt (-2 uA)" in rows["supply"]
    assert "     - 0.6165 V at ff_hot\n     - 0.61 V at ff_hot (0.31 V)" in rows["vin_min"]
    assert "     - -0.9076 % at ss_hot step_ua=1 vout=1.0\n     - not measured" in rows["step"]
    assert "     - not measured\n     - not measured" in rows["area"]


def test_revision_1s_area_comes_from_the_kept_figures(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    kept = tmp_path / "revision1.toml"
    kept.write_text(KEPT.read_text().replace("area_um2 = 6846.3", "area_um2 = 7123.4"))
    keep(monkeypatch, kept)
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst"), 5)
    assert "single cell of 7,123 um2" in text


# ============================================================================
# compaction attempts
# ============================================================================

def test_attempts_are_written_with_their_boxes_and_missed_rows(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst"), 6)
    attempts = table_rows(text, "Compaction attempts")
    assert len(attempts) == 2
    assert attempts[0].rstrip() == ("pitch_20\n     - 20.00 um x 31.02 um = 620.4 um2\n     - 2 x 3 units\n"
                                    "     - 1.31 fF, 1.18 fF\n     - 25.3 fF\n     - residual\n"
                                    "     - the storage arrays' height\n"
                                    "     - ``signoff run signoff/variant.toml -D variant=pitch_20`` at ``aaa1111``")
    assert attempts[1].startswith("stacked\n     - 28.00 um x 29.00 um = 812.0 um2\n     - 4 x 4 units")
    assert "     - none\n     - the metal 3 tracks over the switches" in attempts[1]
    assert "   * - ``residual``\n     - 200.4 nA at ff_cold vout=1.4" in text.split(".. list-table:: pitch_20")[1]
    assert "   * - ``step``\n     - 0.25 % at tt step_ua=-1 vout=1.4" in text.split(".. list-table:: stacked")[1]
    assert "No compaction attempt" not in text


def test_without_attempts_the_section_says_so(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = quoted_cut(tmp_path, "[[attempt]]")
    text = section(written(copy_run(tmp_path), tmp_path / "report.rst", "--quoted", str(path)), 6)
    assert "No compaction attempt has been run yet." in text
    assert "list-table" not in text


def test_probes_are_written_with_their_runs(tmp_path):
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    path = tmp_path / "quoted.toml"
    path.write_text((RUN / "quoted.toml").read_text() + '\n[[probe]]\nshows = "a probe"\nchange = "a change"\n'
                    'figure = "a figure"\ncommand = "signoff sim x"\ncommit = "abc1234"\n')
    assert report.read_quoted(path, rows)["probes"] == [
        {"shows": "a probe", "change": "a change", "figure": "a figure", "command": "signoff sim x",
         "commit": "abc1234"}]


def test_a_probe_without_its_run_fails(tmp_path):
    rows = report.rows_of(ROOT / CONFIG, ROOT)
    path = tmp_path / "quoted.toml"
    path.write_text((RUN / "quoted.toml").read_text() + '\n[[probe]]\nshows = "a probe"\nchange = "a change"\n'
                    'figure = "a figure"\ncommand = "signoff sim x"\n')
    with pytest.raises(report.ReportError, match="probe 1"):
        report.read_quoted(path, rows)
