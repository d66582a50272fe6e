# ----------------------------------------------------------------------------
# test_datasheet.py    the primitives' datasheet from a sign-off run
# ----------------------------------------------------------------------------

import json
import shutil

import pytest
from conftest import CASES, ROOT

from primlib import PRIMITIVES, params
from primlib.measure import compare
from primlib.report import datasheet
from primlib.report.datasheet import DatasheetError

CASE = CASES / "datasheet"
STORAGE = compare.Comparison("storage_cap", "tt vgate=1.4",
                             lambda p: compare.hand.storage_cap_ff(p["w"], p["l"], p["rows"], p["columns"]), 0.8, 1.1)


def run_folder(tmp_path, values=None, report=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    if values is None:
        shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    else:
        (folder / "spec" / "values.csv").write_text(values)
    if report is None:
        shutil.copy(CASE / "report.json", folder / "report.json")
    else:
        (folder / "report.json").write_text(json.dumps(report))
    return folder


def gathered(tmp_path, **changes):
    return datasheet.gather(CASE / "config.toml", CASE / "cells.toml", run_folder(tmp_path, **changes), "abc1234",
                            [STORAGE])


# ============================================================================
# numbers and places
# ============================================================================

@pytest.mark.parametrize("value, text", [(521.897, "521.9"), (0.012345, "0.01235"), (-1.5, "-1.500"),
                                         (0, "0"), (12345678.0, "1.235e+07"), (40.0, "40.00")])
def test_numbers_keep_four_figures(value, text):
    assert datasheet.number(value) == text


@pytest.mark.parametrize("where, place", [("tt vgate=1.4", ("tt", "vgate=1.4")), ("ff_hot", ("ff_hot", "")),
                                          ("tt, 3sigma of 40 samples", ("tt", "3sigma of 40 samples"))])
def test_places_split_into_corner_and_point(where, place):
    assert datasheet.split_where(where) == place


def test_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown corner"):
        datasheet.split_where("sf vgate=1.4")


# ============================================================================
# parameters
# ============================================================================

@pytest.mark.parametrize("kind", sorted(PRIMITIVES))
def test_every_parameter_has_an_error_past_its_range(kind):
    listing = compare.load_toml(ROOT / "cells" / "primlib.toml")["cell"]
    base = next(entry["params"] for entry in listing if entry["primitive"] == kind)
    rows = datasheet.parameter_rows(kind, base)
    assert [row["name"] for row in rows] == [spec.name for spec in PRIMITIVES[kind].SCHEMA]
    for row in rows:
        assert f"parameter {row['name']} = " in row["error"] and "allowed" in row["error"]


def test_a_generator_that_accepts_a_value_past_its_range_fails(monkeypatch):
    monkeypatch.setattr(PRIMITIVES["storage_array"], "check", lambda cell, values: values)
    with pytest.raises(DatasheetError, match="was accepted"):
        datasheet.parameter_rows("storage_array", {"w": 2, "l": 2, "rows": 4, "columns": 4, "plate": "vss"})


@pytest.mark.parametrize("spec, value", [(params.Length("w", 0.42, 40), 40.005), (params.Count("rows", 1, 8), 9),
                                         (params.Length("w", 0.84, 10, step=10), 10.01),
                                         (params.Choice("plate", ("vss", "pin")), "other")])
def test_values_just_past_the_range(spec, value):
    assert datasheet.past_range(spec) == value


# ============================================================================
# the run
# ============================================================================

def test_values_are_kept_by_row_point_and_corner(tmp_path):
    values = datasheet.by_corner(compare.read_values(run_folder(tmp_path) / "spec" / "values.csv"))
    assert values["storage_cap"]["vgate=1.4"]["tt"] == [521.897]
    assert values["storage_cap"]["vgate=1.0"] == {"tt": [508.394]}


@pytest.mark.parametrize("lines", [["x,tt,-1.5,mV,layout", "x,tt,2.5,mV,layout"],
                                   ["x,tt,2.5,mV,layout", "x,tt,-1.5,mV,layout"]])
def test_a_spread_reads_low_to_high_in_either_order(tmp_path, lines):
    folder = run_folder(tmp_path, values="row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    values = datasheet.by_corner(compare.read_values(folder / "spec" / "values.csv"))
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "b.x_mv"\ncell = "c"\nmin = -3\nmax = 3\n')
    rows = datasheet.figure_rows(config, {"c": "pair_inter"}, values, {"x": {"status": "pass", "text": "met"}})
    assert rows["pair_inter"][0]["points"][0]["corners"]["tt"] == "-1.500 to 2.500"


def test_the_datasheet_carries_the_run_and_every_figure(tmp_path):
    text = datasheet.render(gathered(tmp_path))
    assert "commit abc1234" in text and "verdict\nOPEN" in text
    for figure in ("521.9", "523.1", "518.5", "524.9", "520.5", "508.4", "219.3", "406.1"):
        assert figure in text
    assert "506.3" not in text
    assert "agrees" in text and "| fail" not in text


def test_a_failed_check_shows_in_the_variant_table(tmp_path):
    context = gathered(tmp_path)
    ring = context["primitives"]["guard_ring"]["variants"][0]
    assert ring["checks"] == {"drc": "pass", "lvs": "fail", "pex": "pass"}


@pytest.mark.parametrize("change, message", [
    ({"values": "row,where,value,unit,netlist\nstorage_cap,tt vgate=1.4,abc,fF,layout\n"}, "could not convert"),
    ({"values": "row,where,value\nstorage_cap,tt,1\n"}, "columns"),
    ({"values": "row,where,value,unit,netlist\nother,tt vgate=1.4,1,fF,layout\n"}, "no extracted value"),
    ({"report": {"checks": {}}}, "not a sign-off report"),
    ({"report": {"figures": {}, "checks": {"drc": {"items": []}}}}, "no area"),
])
def test_missing_or_garbled_runs_fail(tmp_path, change, message):
    with pytest.raises((DatasheetError, compare.CompareError), match=message):
        gathered(tmp_path, **change)


def test_a_missing_check_item_fails(tmp_path):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["lvs"]["items"].pop()
    with pytest.raises(DatasheetError, match="no lvs item for guard_ring_p"):
        gathered(tmp_path, report=report)


def test_a_row_on_a_cell_outside_the_sweep_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "storage_cap"\nfigure = "s.c"\ncell = "cds_cell"\nmin = 1\n')
    with pytest.raises(DatasheetError, match="not a sweep variant"):
        datasheet.figure_rows(config, {"storage_array_memory": "storage_array"}, {"storage_cap": {"": {"tt": [1.0]}}}, {})


def test_main_fails_without_a_commit(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert datasheet.main(["--run", str(run_folder(tmp_path)), "--commit", str(tmp_path / "none"),
                           "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_an_area_that_is_not_a_number_fails(tmp_path):
    report = json.loads((CASE / "report.json").read_text())
    report["figures"]["guard_ring_p.area_um2"] = "406"
    with pytest.raises(DatasheetError, match="no area for guard_ring_p"):
        gathered(tmp_path, report=report)


@pytest.mark.parametrize("status, words", [("pass", "Met at every point"), ("fail", "Missed, and listed")])
def test_each_row_carries_its_verdict(tmp_path, status, words):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["status"] = status
    assert words in datasheet.render(gathered(tmp_path, report=report))


@pytest.mark.parametrize("items", [[], [{"name": "storage_cap", "status": "skipped", "text": ""}]])
def test_a_row_without_a_verdict_fails(tmp_path, items):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["spec"]["items"] = items
    with pytest.raises(DatasheetError, match="no verdict"):
        gathered(tmp_path, report=report)
