# ----------------------------------------------------------------------------
# test_datasheet.py    the primitives' datasheet from a sign-off run
# ----------------------------------------------------------------------------

import json
import shutil
import struct
import tomllib

import pytest
from conftest import CASES, ROOT

from primlib import PRIMITIVES, params
from primlib.measure import compare
from primlib.report import datasheet
from primlib.report.datasheet import DatasheetError

CASE = CASES / "datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STORAGE = compare.Comparison("storage_cap", "tt vgate=1.4",
                             lambda p: compare.hand.storage_cap_ff(p["w"], p["l"], p["rows"], p["columns"]), 0.8, 1.1)


def gds_real(value):
    exponent = 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def record(kind, kind_of_data, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, kind_of_data) + body


def write_gds(path, boxes, labels):
    """A flattened GDS file of boxes and labels on a 1 nm grid."""
    date = struct.pack(">12h", *([2026, 1, 1, 0, 0, 0] * 2))
    data = record(0x00, 2, struct.pack(">h", 600)) + record(0x01, 2, date) + record(0x02, 6, b"LIB\0")
    data += record(0x03, 5, gds_real(1e-3) + gds_real(1e-9)) + record(0x05, 2, date) + record(0x06, 6, b"flat")
    for x0, y0, x1, y1 in boxes:
        data += record(0x08, 0) + record(0x0D, 2, struct.pack(">h", 65)) + record(0x0E, 2, struct.pack(">h", 20))
        data += record(0x10, 3, struct.pack(">10i", x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)) + record(0x11, 0)
    for x, y, text in labels:
        name = text.encode() + b"\0" * (len(text) % 2)
        data += record(0x0C, 0) + record(0x0D, 2, struct.pack(">h", 68)) + record(0x16, 2, struct.pack(">h", 16))
        data += record(0x10, 3, struct.pack(">2i", x, y)) + record(0x19, 6, name) + record(0x11, 0)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data + record(0x07, 0) + record(0x04, 0))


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
    with open(CASE / "layouts.toml", "rb") as handle:
        for name, layout in tomllib.load(handle).items():
            write_gds(folder / "cells" / name / "flat.gds", layout["boxes"], layout["labels"])
    return folder


def gathered(tmp_path, **changes):
    return datasheet.gather(CASE / "config.toml", CASE / "cells.toml", run_folder(tmp_path, **changes), "abc1234",
                            [STORAGE], root=ROOT)


def case_report():
    return json.loads((CASE / "report.json").read_text())


def with_corners(report, text):
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "corners":
            item["text"] = text
    return report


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
    assert datasheet.split_where(where, CORNERS) == place


def test_an_unknown_corner_fails():
    with pytest.raises(DatasheetError, match="unknown corner"):
        datasheet.split_where("sf vgate=1.4", CORNERS)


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
    values = datasheet.by_corner(compare.read_values(run_folder(tmp_path) / "spec" / "values.csv"), CORNERS)
    assert values["storage_cap"]["vgate=1.4"]["tt"] == [521.897]
    assert values["storage_cap"]["vgate=1.0"] == {"tt": [508.394]}


@pytest.mark.parametrize("lines", [["x,tt,-1.5,mV,layout", "x,tt,2.5,mV,layout"],
                                   ["x,tt,2.5,mV,layout", "x,tt,-1.5,mV,layout"]])
def test_a_spread_reads_low_to_high_in_either_order(tmp_path, lines):
    folder = run_folder(tmp_path, values="row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    values = datasheet.by_corner(compare.read_values(folder / "spec" / "values.csv"), CORNERS)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "x"\nfigure = "b.x_mv"\ncell = "c"\nmin = -3\nmax = 3\n')
    rows = datasheet.figure_rows(config, {"c": "pair_inter"}, values, {"x": {"status": "pass", "text": "met"}},
                                 CORNERS)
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
    ({"report": {"figures": {}, "checks": {"drc": {"items": []}}}}, "no spec check"),
    ({"report": {"figures": {}, "checks": {"spec": {"items": [{"name": "corners", "text": ", ".join(CORNERS)}]}}}},
     "no area"),
])
def test_missing_or_garbled_runs_fail(tmp_path, change, message):
    with pytest.raises((DatasheetError, compare.CompareError), match=message):
        gathered(tmp_path, **change)


def test_a_missing_check_item_fails(tmp_path):
    report = json.loads((CASE / "report.json").read_text())
    report["checks"]["lvs"]["items"].pop()
    with pytest.raises(DatasheetError, match="no lvs item for guard_ring_p"):
        gathered(tmp_path, report=report)


def test_a_garbled_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "report.json").write_text('{"figures": {')
    with pytest.raises(DatasheetError, match="not a sign-off report"):
        datasheet.gather(CASE / "config.toml", CASE / "cells.toml", folder, "abc1234", [STORAGE], root=ROOT)


def test_a_row_on_a_cell_outside_the_sweep_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "storage_cap"\nfigure = "s.c"\ncell = "cds_cell"\nmin = 1\n')
    with pytest.raises(DatasheetError, match="not a sweep variant"):
        datasheet.figure_rows(config, {"storage_array_memory": "storage_array"},
                              {"storage_cap": {"": {"tt": [1.0]}}}, {}, CORNERS)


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
    report["checks"]["spec"]["items"] = items + [{"name": "corners", "status": "pass", "text": ", ".join(CORNERS)}]
    with pytest.raises(DatasheetError, match="no verdict"):
        gathered(tmp_path, report=report)


# ============================================================================
# corners of the run
# ============================================================================

@pytest.mark.parametrize("text, order", [("tt, ss_cold, ss_hot, ff_cold, ff_hot", CORNERS),
                                         ("ff_hot, ff_cold, ss_hot, ss_cold, tt", CORNERS[::-1])])
def test_corners_come_from_the_run_in_its_order(tmp_path, text, order):
    context = gathered(tmp_path, report=with_corners(case_report(), text))
    assert context["corners"] == order
    assert [corner["name"] for corner in context["corner_rows"]] == order
    rows = {corner["name"]: corner for corner in context["corner_rows"]}
    assert rows["tt"] == {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"}
    assert (rows["ss_cold"]["temp"], rows["ss_cold"]["res"]) == (-20, "high")
    text = datasheet.render(context)
    assert text.index("   * - " + order[0] + "\n") < text.index("   * - " + order[-1] + "\n")


def test_a_value_at_a_corner_the_run_does_not_name_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unknown corner in 'ff_hot vgate=1.4'"):
        gathered(tmp_path, report=with_corners(case_report(), "tt, ss_cold, ss_hot, ff_cold"))


@pytest.mark.parametrize("text", ["", "tt, , ff_hot", "tt, tt, ss_cold, ss_hot, ff_cold, ff_hot", None])
def test_a_garbled_list_of_corners_fails(tmp_path, text):
    report = with_corners(case_report(), text)
    with pytest.raises(DatasheetError, match="no list of corners"):
        gathered(tmp_path, report=report)


def test_a_run_without_corners_fails(tmp_path):
    report = case_report()
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "corners"]
    with pytest.raises(DatasheetError, match="no list of corners"):
        gathered(tmp_path, report=report)


def test_a_corner_without_its_supply_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(DatasheetError, match="corner tt of .* lacks a number"):
        datasheet.corner_rows(config, ["tt"], ROOT)


def test_a_run_corner_missing_from_the_configuration_fails(tmp_path):
    report = with_corners(case_report(), "tt, ss_cold, ss_hot, ff_cold, ff_hot, sf_hot")
    with pytest.raises(DatasheetError, match="corner sf_hot is not in"):
        gathered(tmp_path, report=report)


# ============================================================================
# sizes of the run's layouts
# ============================================================================

def test_sizes_come_from_the_run_layout_without_its_labels(tmp_path):
    context = gathered(tmp_path)
    variants = {variant["name"]: variant for section in context["primitives"].values()
                for variant in section["variants"]}
    memory, ring = variants["storage_array_memory"], variants["guard_ring_p"]
    assert (memory["width"], memory["height"], memory["area"]) == (pytest.approx(12.19), pytest.approx(17.99), 219.3)
    assert (ring["width"], ring["height"]) == (pytest.approx(31.07), pytest.approx(13.07))
    assert "12.19 x 17.99" in datasheet.render(context)


@pytest.mark.parametrize("area, passes", [(219.2981 * 1.0009, True), (219.2981 * 1.0011, False),
                                          (219.2981 * 0.9991, True), (219.2981 * 0.9989, False)])
def test_the_layout_must_agree_with_the_reported_area(tmp_path, area, passes):
    report = case_report()
    report["figures"]["storage_array_memory.area_um2"] = area
    if passes:
        gathered(tmp_path, report=report)
    else:
        with pytest.raises(DatasheetError, match="storage_array_memory: the run's layout is 12.19 um x 17.99 um"):
            gathered(tmp_path, report=report)


def garble(path, change):
    data = path.read_bytes()
    if change == "truncated":
        path.write_bytes(data[:-30])
    elif change == "reference":
        at = data.index(bytes([0x00, 0x04, 0x08, 0x00]))
        path.write_bytes(data[:at] + bytes([0x00, 0x04, 0x0A, 0x00]) + data[at + 4:])
    elif change == "text":
        path.write_text("flat.gds written by hand\n")
    elif change == "empty":
        path.write_bytes(b"")
    else:
        path.unlink()


@pytest.mark.parametrize("change, message", [("truncated", "not a GDS file|end of library"),
                                             ("reference", "not a flattened layout"),
                                             ("text", "not a GDS file"), ("empty", "end of library"),
                                             ("missing", "cannot read")])
def test_a_missing_or_garbled_layout_fails(tmp_path, change, message):
    folder = run_folder(tmp_path)
    garble(folder / "cells" / "guard_ring_p" / "flat.gds", change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.gather(CASE / "config.toml", CASE / "cells.toml", folder, "abc1234", [STORAGE], root=ROOT)


# ============================================================================
# misses at the crossings
# ============================================================================

def test_crossing_misses_are_read_by_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tests:*   own\ntests:crossings:mirror_rout   19.70 Mohm at fs_hot\n"
                    "tests:crossings:switch_ron_mid   310.9 kohm\nviews:lef   not yet\n")
    assert datasheet.crossing_misses(path) == {"mirror_rout": "19.70 Mohm at fs_hot", "switch_ron_mid": "310.9 kohm"}


def test_a_crossing_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("tests:crossings:mirror_rout\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no reason"):
        datasheet.crossing_misses(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.crossing_misses(tmp_path / "pending")
