# ----------------------------------------------------------------------------
# test_cell_datasheet.py    the release cell's datasheet from a sign-off run
# ----------------------------------------------------------------------------

import shutil

import pytest
from conftest import CASES, ROOT
from shapes import subcircuits
from test_datasheet import write_gds

from primlib import build
from primlib.report import cell_datasheet
from primlib.report.cell_datasheet import CellDatasheetError

CASE = CASES / "cell_datasheet"
SECTIONS = ["1 Description", "2 Ports", "3 Timing", "4 Bias and supply", "5 Figures", "6 Crossings", "7 Area",
            "8 Pin map", "9 Layout", "10 Memory noise"]


def run_folder(tmp_path, values=None, table=None):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", folder / "report.json")
    for name, text in (("values.csv", values), ("table.md", table)):
        if text is None:
            shutil.copy(CASE / name, folder / "spec" / name)
        elif text is not False:
            (folder / "spec" / name).write_text(text)
    return folder


def gathered(tmp_path, **changes):
    return cell_datasheet.gather(run_folder(tmp_path, **changes), "abc1234", config=CASE / "config.toml", root=ROOT)


def figure(context, name):
    return next(row for row in context["rows"] if row["name"] == name)


def replaced(name, old, new):
    text = (CASE / name).read_text()
    assert old in text
    return text.replace(old, new)


# ============================================================================
# the run
# ============================================================================

def test_the_datasheet_names_its_run_and_numbers_its_sections(tmp_path):
    text = cell_datasheet.render(gathered(tmp_path))
    assert "signoff run " in text and "abc1234" in text and "python3 -m primlib.report.cell_datasheet" in text
    positions = [text.index(f"\n{title}\n") for title in SECTIONS]
    assert positions == sorted(positions)


def test_every_row_has_its_worst_and_margin(tmp_path):
    context = gathered(tmp_path)
    assert [row["name"] for row in context["rows"]] == ["supply_current", "residual", "area"]
    assert figure(context, "supply_current")["margin"] == "1.852"
    assert figure(context, "area")["stretch"] and figure(context, "area")["value"] == "390.3"


@pytest.mark.parametrize("missing", ["values", "table"])
def test_a_missing_file_fails(tmp_path, missing):
    with pytest.raises(CellDatasheetError, match=f"cannot read .*{missing}"):
        gathered(tmp_path, **{missing: False})


def test_garbled_values_fail(tmp_path):
    with pytest.raises(CellDatasheetError):
        gathered(tmp_path, values="row;where;value\nresidual;tt;1\n")


def test_a_value_that_is_no_number_fails(tmp_path):
    with pytest.raises(CellDatasheetError):
        gathered(tmp_path, values=replaced("values.csv", "40.5", "forty"))


@pytest.mark.parametrize("table", [
    "| Row | Worst |\n|---|---|\n| area | 390.3 |\n",
    "Row Limit Worst Unit Where Least Greatest Status\n",
    "",
])
def test_a_garbled_table_fails(tmp_path, table):
    with pytest.raises(CellDatasheetError, match="table.md"):
        gathered(tmp_path, table=table)


def test_a_short_line_of_the_table_fails(tmp_path):
    with pytest.raises(CellDatasheetError, match="cannot read the line"):
        gathered(tmp_path, table=replaced("table.md", "| um2 | the bounding box", "| the bounding box"))


def test_a_row_missing_from_the_table_fails(tmp_path):
    text = "\n".join(line for line in (CASE / "table.md").read_text().splitlines() if "area" not in line) + "\n"
    with pytest.raises(CellDatasheetError, match="no line for area"):
        gathered(tmp_path, table=text)


def test_a_table_worst_unlike_the_values_fails(tmp_path):
    with pytest.raises(CellDatasheetError, match="values.csv gives 43.148"):
        gathered(tmp_path, table=replaced("table.md", "| 43.148 | uA", "| 43.5 | uA"))


def test_a_row_just_past_its_limit_shows_a_negative_margin(tmp_path):
    values = replaced("values.csv", "43.148", "45.01")
    table = replaced("table.md", "at most 45 | 43.148 | uA | ss_hot | 40.5 | 43.148 | met",
                     "at most 45 | 45.01 | uA | ss_hot | 40.5 | 45.01 | missed")
    row = figure(gathered(tmp_path, values=values, table=table), "supply_current")
    assert row["margin"] == "-0.01000" and row["status"] == "missed"


def test_a_miss_that_the_table_calls_met_fails(tmp_path):
    values = replaced("values.csv", "43.148", "45.01")
    with pytest.raises(CellDatasheetError, match="margin"):
        gathered(tmp_path, values=values, table=replaced("table.md", "| 43.148 | uA", "| 45.01 | uA"))


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_values_in_both_orders_give_the_worst(tmp_path, reverse):
    header, *body = (CASE / "values.csv").read_text().splitlines()
    groups = {}
    for line in body:
        groups.setdefault(line.split(",")[0], []).append(line)
    lines = [line for group in groups.values() for line in (group[::-1] if reverse else group)]
    context = gathered(tmp_path, values="\n".join([header] + lines) + "\n")
    assert (figure(context, "residual")["value"], figure(context, "residual")["point"]) == ("-169.37", "ss_hot vout=1.0")
    assert (figure(context, "supply_current")["value"], figure(context, "supply_current")["point"]) == ("43.148", "ss_hot")


# ============================================================================
# project files
# ============================================================================

def test_ports_are_those_of_the_rendered_subcircuits():
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    files = dict(build.render_blocks(checked, blocks))
    ports = cell_datasheet.port_table(ROOT / "doc" / "cds_cell_ports.toml")
    for name in ("cds_cell", "cds_column"):
        listed = [port for row in ports[name] for port in row["names"]]
        assert listed == subcircuits(files[name])[name][0]


def test_timing_and_bias_come_from_the_benches(tmp_path):
    timing = cell_datasheet.timing_rows(ROOT / "benches" / "timing.inc")
    assert [(row["phase"], row["length"]) for row in timing["rows"]][:2] == [("write of memory 1", "0.2"),
                                                                            ("hold of memory 1", "12.9")]
    changed = tmp_path / "timing.inc"
    changed.write_text((ROOT / "benches" / "timing.inc").read_text().replace("write_length  = 200n",
                                                                             "write_length  = 250n"))
    assert cell_datasheet.timing_rows(changed)["rows"][0]["length"] == "0.25"
    rows, bench = cell_datasheet.bias_rows(ROOT / "benches" / "column.inc", 1.8)
    assert {row["name"]: row["value"] for row in rows} == {"vdd": "1.8 V", "vcasc": "1.45 V", "isink": "3 uA",
                                                            "ipedestal": "20 uA", "vout": "1.2 V"}


def test_a_missing_or_unreadable_bench_parameter_fails(tmp_path):
    bench = tmp_path / "timing.inc"
    bench.write_text(".param write_length = 200n\n")
    with pytest.raises(CellDatasheetError, match="no .param for"):
        cell_datasheet.timing_rows(bench)
    bench.write_text("".join(f".param {name} = 1u\n" for name in cell_datasheet.TIMING).replace("edge_time = 1u",
                                                                                              "edge_time = {x}"))
    with pytest.raises(CellDatasheetError, match="not a number"):
        cell_datasheet.timing_rows(bench)


def test_crossings_misses_come_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("views:lef    not yet\ntests:crossings:droop_x    -0.65 % at ss_cold_1v62\n")
    assert cell_datasheet.crossing_misses(pending) == [{"key": "tests:crossings:droop_x",
                                                        "reason": "-0.65 % at ss_cold_1v62"}]


def test_area_shares_per_cell():
    area = cell_datasheet.areas({"cds_cell.area_um2": 400.0, "cds_column.area_um2": 2358.6})
    assert [(share["rows"], share["share"]) for share in area["shares"]] == [(16, "147.4"), (256, "9.2")]
    with pytest.raises(CellDatasheetError, match="cds_column"):
        cell_datasheet.areas({"cds_cell.area_um2": 400.0})


# ============================================================================
# pin map, picture and noise
# ============================================================================

def test_lef_pins_are_read_with_their_layers_and_rectangles():
    shapes = cell_datasheet.read_lef(CASES / "lef" / "small.lef")
    assert [(shape["pin"], shape["layer"], shape["rect"]) for shape in shapes] == [
        ("col1", "met3", "8.650 0.000 8.950 20.000"),
        ("vss", "met1", "0.000 0.000 20.000 0.480"),
        ("vss", "met4", "0.500 11.000 19.500 19.500"),
        ("vss", "met1", "0.000 19.520 20.000 20.000"),
    ]


def test_a_garbled_lef_fails(tmp_path):
    lef = tmp_path / "small.lef"
    lef.write_text((CASES / "lef" / "small.lef").read_text().replace("RECT 8.650 0.000 8.950 20.000", "RECT 8.650 0.000"))
    with pytest.raises(CellDatasheetError, match="col1"):
        cell_datasheet.read_lef(lef)
    lef.write_text((CASES / "lef" / "small.lef").read_text().replace("END col1", "END other"))
    with pytest.raises(CellDatasheetError, match="not closed"):
        cell_datasheet.read_lef(lef)


def test_missing_lef_files_are_stated(tmp_path):
    maps = cell_datasheet.pin_maps(tmp_path, "lef")
    assert [item["shapes"] for item in maps] == [None, None]
    context = gathered(tmp_path)
    context["pins"] = maps
    assert "``lef/cds_cell.lef`` does not exist" in cell_datasheet.render(context)
    (tmp_path / "lef").mkdir()
    shutil.copy(CASES / "lef" / "small.lef", tmp_path / "lef" / "cds_cell.lef")
    shapes = cell_datasheet.pin_maps(tmp_path, "lef")[0]["shapes"]
    assert [(shape["pin"], shape["layer"], shape["count"], shape["extent"]) for shape in shapes] == [
        ("col1", "met3", 1, "8.650 0.000 8.950 20.000"),
        ("vss", "met1", 2, "0.000 0.000 20.000 20.000"),
        ("vss", "met4", 1, "0.500 11.000 19.500 19.500"),
    ]
    context["pins"] = cell_datasheet.pin_maps(tmp_path, "lef")
    assert "``lef/cds_cell.lef`` does not exist" not in cell_datasheet.render(context)


def test_the_picture_is_drawn_small(tmp_path):
    gds = tmp_path / "cell.gds"
    write_gds(gds, [(0, 0, 20000, 20000), (8650, 0, 8950, 20000)], [])
    size = cell_datasheet.picture(gds, tmp_path / "cell.png")
    assert 0 < size < cell_datasheet.PICTURE_LIMIT


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(CellDatasheetError, match="no layout"):
        cell_datasheet.picture(tmp_path / "none.gds", tmp_path / "cell.png")


def test_memory_noise_by_hand():
    noise = cell_datasheet.memory_noise(457.6, 20e-6)
    assert noise["rows"][0]["uv"] == "95.14"
    assert float(noise["rows"][1]["uv"]) / float(noise["rows"][0]["uv"]) == pytest.approx((358 / 300) ** 0.5, rel=1e-3)
    assert float(noise["gm"]) == pytest.approx(81.03, rel=1e-3)


def test_the_noise_simulation_lies_near_the_hand_values():
    noise = cell_datasheet.memory_noise(457.6, 20e-6, 1.8)
    for row in noise["rows"]:
        assert float(row["uv"]) < float(row["sim_uv"]) < 3 * float(row["uv"])
    assert float(noise["rows"][0]["sim_gm"]) == pytest.approx(float(noise["gm"]), rel=0.2)


def test_the_noise_deck_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CellDatasheetError, match="PDK_ROOT"):
        cell_datasheet.simulated_noise(457.6, 20e-6, 1.8, 300.0)
