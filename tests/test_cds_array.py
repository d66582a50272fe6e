# ----------------------------------------------------------------------------
# test_cds_array.py    pixel matrix: ports, instances, pitch and straps
# ----------------------------------------------------------------------------

from collections import Counter

import pytest
from conftest import ROOT
from shapes import flat_devices, subcircuits

from primlib import build
from primlib.blocks import cds_array
from primlib.blocks.channel import RouteError
from primlib.layout import tcl


@pytest.fixture(scope="module")
def made():
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    spice = dict(build.render_blocks(checked, blocks))
    layouts = dict(build.draw_blocks(checked, blocks, build.render(checked)))
    return spice, layouts


@pytest.fixture(scope="module")
def placed(made):
    _, layouts = made
    parts = {"cell": (None, None, layouts["cds_cell"]), "column": (None, None, layouts["cds_column"])}
    return cds_array.layout("cds_array", {}, parts)


# ============================================================================
# Schematic
# ============================================================================

def test_ports_in_order(made, placed):
    spice, _ = made
    ports, _ = subcircuits(spice["cds_array"])["cds_array"]
    layout, _ = placed
    assert ports == cds_array.PORTS == [p.name for p in layout.ports]
    assert ports[:2] == ["in_0_0", "in_0_1"] and ports[-5:] == ["vcasc", "vbn", "vpb", "vdd", "vss"]
    assert len(ports) == 16 + 8 + 4 * 14 + 8 + 5


def test_sixteen_cells_and_four_columns(made):
    spice, _ = made
    cells = subcircuits(spice["cds_array"])
    lines = cells["cds_array"][1]
    assert Counter(words[-1] for words in lines) == {"cds_cell": 16, "cds_column": 4}
    assert flat_devices(cells, "cds_array") == (Counter({k: 16 * v for k, v in flat_devices(cells, "cds_cell").items()})
                                                + Counter({k: 4 * v for k, v in flat_devices(cells, "cds_column").items()}))


def test_rows_share_controls_and_columns_share_lines(made):
    spice, _ = made
    lines = {words[0]: words[1:] for words in subcircuits(spice["cds_array"])["cds_array"][1]}
    cell_ports = subcircuits(spice["cds_cell"])["cds_cell"][0]
    for r in range(4):
        for c in range(4):
            nets = dict(zip(cell_ports, lines[f"xcell_{r}_{c}"]))
            assert nets["in"] == f"in_{r}_{c}"
            assert (nets["col1"], nets["out"]) == (f"col1_{c}", f"out_{c}")
            assert nets["r1"] == f"r1_{r}" and nets["s2_b"] == f"s2_b_{r}"
            assert (nets["vcasc"], nets["vdd"], nets["vss"]) == ("vcasc", "vdd", "vss")
    for c in range(4):
        assert lines[f"xcolumn_{c}"][:8] == [f"col1_{c}", f"out_{c}", f"rd_{c}", f"rd_b_{c}",
                                            "vbn", "vpb", "vdd", "vss"]


# ============================================================================
# Layout
# ============================================================================

def test_cells_abut_at_their_pitch(made, placed):
    _, layouts = made
    layout, info = placed
    x0, y0, x1, y1 = layouts["cds_cell"].bbox()
    assert info["pitch"] == (x1 - x0, y1 - y0)
    cells = [(dx, dy) for other, dx, dy, flip in layout.cells if other.name == "cds_cell"]
    assert sorted(cells) == sorted((c * (x1 - x0), r * (y1 - y0)) for r in range(4) for c in range(4))
    assert not any(flip for *_, flip in layout.cells)


def test_columns_sit_at_the_foot_under_their_lines(made, placed):
    _, layouts = made
    layout, _ = placed
    cell, column = layouts["cds_cell"], layouts["cds_column"]
    x0, y0, x1, _ = cell.bbox()
    top = column.bbox()[3] - cds_array.IMPLANT
    columns = sorted((dx, dy) for other, dx, dy, _ in layout.cells if other.name == "cds_column")
    assert len(columns) == 4
    for c, (dx, dy) in enumerate(columns):
        assert dy + top == y0
        for net in cds_array.LINES:
            assert cds_array.centre_x(cds_array.port(column, net, dx)[1]) == \
                cds_array.centre_x(cds_array.port(cell, net, c * (x1 - x0))[1])


def test_a_column_off_the_pitch_is_refused(made):
    _, layouts = made
    with pytest.raises(RouteError, match="pitch"):
        cds_array.pitch(layouts["cds_cell"], layouts["cds_column_first"])


def test_the_array_places_its_blocks_as_subcells(placed):
    layout, _ = placed
    text = tcl(layout, "cds_array.gds", "mag")
    assert text.count("getcell cds_cell ") == 16
    assert text.count("getcell cds_column ") == 4


def test_straps_land_on_every_bus_clear_of_the_shield(made, placed):
    _, layouts = made
    layout, info = placed
    width = info["pitch"][0]
    shield = cds_array.flat(layouts["cds_cell"], "m4")
    for net, (x, strap, buses, lands) in info["straps"].items():
        assert len(buses) == len(lands) == (4 if net == "vcasc" else 5)
        assert strap[1] < min(land for _, land in lands) and strap[3] > max(land for _, land in lands)
        for (y, land), bus in zip(lands, buses):
            assert bus[1] <= y <= bus[3], net
            pad = (x - cds_array.PAD4 // 2, land - cds_array.PAD4 // 2, x + cds_array.PAD4 // 2,
                   land + cds_array.PAD4 // 2)
            assert not cds_array.touches(pad, shield, cds_array.M4_SPACE), net

    # straps keep the metal 5 spacing, also to the next column's
    xs = sorted(x for x, _, _, _ in info["straps"].values())
    xs += [xs[0] + width]
    assert all(b - a >= cds_array.STRAP + cds_array.M5_SPACE for a, b in zip(xs, xs[1:]))
    assert layout.count("via3") == layout.count("via4") == 4 * (4 + 5 + 5)