# ----------------------------------------------------------------------------
# test_cds_pair.py    pixel on its column block as one cell
# ----------------------------------------------------------------------------

import copy
import dataclasses
import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest
from conftest import ROOT
from shapes import covered, subcircuits

from primlib import BLOCKS, build, rules
from primlib.blocks import cds_column, cds_pair
from primlib.blocks.channel import RouteError
from primlib.layout import Rect, tcl
from primlib.params import ParameterError

LISTING = ROOT / "cells" / "revision2.toml"
PORTS = ("in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b "
         "rd rd_b vcasc vbn vpb vdd vss").split()
INNER = ["drain1", "drain2", "gate1", "gate2", "casc1", "casc2", "load",
         "mirror_a", "mirror_b", "mirror_gate", "follower_drain", "sink_drain"]


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def draw_all(checked, blocks, made):
    """Every block's layout and information, each drawn as the build draws it."""
    drawn, infos = {}, {}
    for name, kind, cells, sizes, _ in blocks:
        layout, info = BLOCKS[kind].layout(name, sizes, build.block_parts(checked, made, cells, drawn))
        drawn[name] = (BLOCKS[kind], sizes, layout)
        infos[name] = info
    return drawn, infos


@pytest.fixture(scope="module")
def revision2():
    checked, blocks = build.load(LISTING)
    made = build.render(checked)
    spice = dict(build.render_blocks(checked, blocks))
    drawn, infos = draw_all(checked, blocks, made)
    return spice, drawn, infos


def body(text, name):
    """The lines of a subcircuit between its .subckt and .ends lines, as written."""
    lines = text.split("\n")
    start = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    return "\n".join(lines[start + 1:lines.index(f".ends {name}")])


def elements(text, name):
    """Instance name -> (nets, model or subcircuit) of one subcircuit."""
    found = {}
    for words in subcircuits(text)[name][1]:
        nets = [w for w in words[1:] if "=" not in w]
        found[words[0]] = (nets[:-1], nets[-1], [w for w in words if "=" in w])
    return found


# ============================================================================
# Schematic
# ============================================================================

def test_ports_in_order(revision2):
    spice, _, _ = revision2
    assert subcircuits(spice["cds_cell"])["cds_cell"][0] == PORTS == cds_pair.PORTS


def test_devices_are_the_pixels_and_the_columns(revision2):
    spice, _, _ = revision2
    pair = elements(spice["cds_cell"], "cds_cell")
    pixel = elements(spice["cds_pixel"], "cds_pixel")
    column = elements(spice["cds_column"], "cds_column")
    kinds = Counter(model for _, model, _ in pair.values())
    assert kinds == Counter(m for _, m, _ in pixel.values()) + Counter(m for _, m, _ in column.values())
    assert pair == {**pixel, **column} and len(pair) == len(pixel) + len(column)
    assert "cds_pixel" not in kinds and "cds_column" not in kinds


def test_no_block_subcircuit_in_the_file(revision2):
    spice, _, _ = revision2
    cells = subcircuits(spice["cds_cell"])
    assert "cds_pixel" not in cells and "cds_column" not in cells
    used = {model for _, model, _ in elements(spice["cds_cell"], "cds_cell").values()}
    primitives = used - {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    assert set(cells) == primitives | {"cds_cell"}
    assert all(spice["cds_cell"].count(f".subckt {name} ") == 1 for name in cells)


def test_bodies_are_the_blocks_own(revision2):
    spice, _, _ = revision2
    pixel, column = body(spice["cds_pixel"], "cds_pixel"), body(spice["cds_column"], "cds_column")
    assert body(spice["cds_cell"], "cds_cell") == pixel + "\n" + column


def test_inner_nets_are_the_pairs_own(revision2):
    spice, _, _ = revision2
    nets = {net for nets, _, _ in elements(spice["cds_cell"], "cds_cell").values() for net in nets}
    assert set(INNER) <= nets
    assert not set(INNER) & set(PORTS)


@pytest.mark.parametrize("listing", [LISTING, ROOT / "cells" / "revision2_20.toml"])
def test_blocks_are_those_of_the_cds_cell_list(listing):
    mine, theirs = read(listing), read(ROOT / "cells" / "cds_cell.toml")
    blocks = {entry["name"]: entry for entry in theirs["block"]}
    for entry in mine["block"]:
        if entry["block"] != "cds_pair":
            assert entry == blocks[entry["name"]]
    cells = {entry["name"]: entry for entry in theirs["cell"]}
    for entry in mine["cell"]:
        assert entry == cells[entry["name"]]


def test_bias_is_revision_1s(revision2):
    spice, _, _ = revision2
    checked, blocks = build.load(ROOT / "cells" / "cds_cell.toml")
    assert spice["cds_bias"] == dict(build.render_blocks(checked, blocks))["cds_bias"]


# ============================================================================
# Role check
# ============================================================================

def earlier():
    """The cell list's instances and blocks as a pair's check sees them."""
    listing = read(LISTING)
    checked = [(e["name"], e["primitive"], e["params"], None) for e in listing["cell"]]
    instances = {name: (primitive, values) for name, primitive, values, _ in checked}
    for name, kind, _, sizes, _ in build.load_blocks(LISTING, {"block": listing["block"][:2]}, checked):
        instances[name] = (kind, sizes)
    return instances


def pair_entry():
    found = [e for e in read(LISTING)["block"] if e["block"] == "cds_pair"]
    assert len(found) == 1
    return copy.deepcopy(found[0])


def refuse(entry, named, found=None):
    with pytest.raises(ParameterError) as caught:
        cds_pair.check("cell_under_test", entry, found or earlier())
    assert "cell_under_test" in str(caught.value) and named in str(caught.value)


def test_good_pair_passes():
    found = earlier()
    sizes = cds_pair.check("cell_under_test", pair_entry(), found)
    assert sizes == {**found["cds_pixel"][1], **found["cds_column"][1]}


@pytest.mark.parametrize("role", list(cds_pair.ROLES))
def test_missing_role(role):
    entry = pair_entry()
    del entry["cells"][role]
    refuse(entry, f"cells.{role}")


@pytest.mark.parametrize("role,other", [("pixel", "cds_column"), ("column", "cds_pixel"),
                                        ("pixel", "mirror_ncas_pixel"), ("column", "no_such_block")])
def test_role_of_the_wrong_kind(role, other):
    entry = pair_entry()
    entry["cells"][role] = other
    refuse(entry, f"cells.{role}")


def test_unknown_role():
    entry = pair_entry()
    entry["cells"]["bias"] = "cds_column"
    refuse(entry, "cells.bias")


@pytest.mark.parametrize("given", [{"width": 45.56}, "none", None])
def test_own_sizes_are_refused(given):
    entry = pair_entry()
    entry["params"] = given
    with pytest.raises(ParameterError):
        cds_pair.check("cell_under_test", entry, earlier())


@pytest.mark.parametrize("pixel,column", [(1000, 2000), (2000, 1000)])
def test_blocks_that_disagree_on_a_size(pixel, column):
    found = earlier()
    found["cds_pixel"] = ("cds_pixel", dict(found["cds_pixel"][1], w_sink=pixel))
    found["cds_column"] = ("cds_column", dict(found["cds_column"][1], w_sink=column))
    refuse(pair_entry(), "w_sink", found)


# ============================================================================
# Blocks of blocks in a cell list
# ============================================================================

def load_blocks(order):
    listing = read(LISTING)
    checked = [(e["name"], e["primitive"], e["params"], None) for e in listing["cell"]]
    return build.load_blocks(LISTING, {"block": [listing["block"][i] for i in order]}, checked)


def test_pair_after_its_blocks_loads():
    assert [name for name, *_ in load_blocks([0, 1, 2])] == ["cds_pixel", "cds_column", "cds_cell"]


@pytest.mark.parametrize("order", [[2, 0, 1], [0, 2, 1]])
def test_pair_before_a_block_it_places_is_refused(order):
    with pytest.raises(ParameterError, match="cells"):
        load_blocks(order)


def test_block_named_twice_is_refused():
    with pytest.raises(build.BuildError, match="cds_pixel"):
        load_blocks([0, 0, 1])


def test_primitive_role_naming_a_block_is_refused():
    listing = read(LISTING)
    checked = [(e["name"], e["primitive"], e["params"], None) for e in listing["cell"]]
    pixel = copy.deepcopy(listing["block"][0])
    pixel["name"] = "second_pixel"
    pixel["cells"]["core"] = "cds_pixel"
    with pytest.raises(ParameterError, match="cells.core"):
        build.load_blocks(LISTING, {"block": [listing["block"][0], pixel]}, checked)


# ============================================================================
# Layout
# ============================================================================

def test_one_top_label_per_port(revision2):
    _, drawn, _ = revision2
    pair = drawn["cds_cell"][2]
    assert [p.name for p in pair.ports] == PORTS
    for port in pair.ports:
        assert covered(pair, port), port
        assert port.layer == ("m3" if port.name in cds_pair.LINES else "m2")
    script = tcl(pair, Path("cds_cell.gds"), Path("mag"))
    made = re.findall(r"label (\w+) c m[23]\nport make (\d+)", script)
    assert made == [(name, str(i)) for i, name in enumerate(PORTS, start=1)]
    assert not pair.labels


def test_blocks_are_placed_as_their_own_cells(revision2):
    _, drawn, infos = revision2
    pair = drawn["cds_cell"][2]
    (pixel, *at_pixel), (column, *at_column) = pair.cells
    assert pixel is drawn["cds_pixel"][2] and column is drawn["cds_column"][2]
    assert at_pixel == [0, 0, False] and at_column == [*infos["cds_cell"]["offsets"]["column"], False]
    script = tcl(pair, Path("cds_cell.gds"), Path("mag"))
    assert re.findall(r"getcell (\w+) child", script) == ["cds_pixel", "cds_column"]


def test_column_lines_on_the_pixels(revision2):
    _, drawn, infos = revision2
    pixel, column = drawn["cds_pixel"][2], drawn["cds_column"][2]
    dx, dy = infos["cds_cell"]["offsets"]["column"]
    for net in cds_pair.LINES:
        upper, lower = infos["cds_cell"]["lines"][net]
        assert (upper[0] + upper[2]) // 2 == (lower[0] + lower[2]) // 2
        assert infos["cds_pixel"]["lines"][net] == upper
        assert lower[3] - upper[1] == cds_column.IMPLANT
    assert column.bbox()[3] - cds_column.IMPLANT + dy == pixel.bbox()[1]
    assert column.bbox()[0] + dx == pixel.bbox()[0] and column.bbox()[2] + dx == pixel.bbox()[2]


def centred(layout, layer, x, y):
    return any(r.layer == layer and (r.x0 + r.x1) // 2 == x and (r.y0 + r.y1) // 2 == y for r in layout.rects)


def test_each_supply_strapped_from_bus_to_bus(revision2):
    _, drawn, infos = revision2
    pair, pixel, column = (drawn[name][2] for name in ("cds_cell", "cds_pixel", "cds_column"))
    dx, dy = infos["cds_cell"]["offsets"]["column"]
    assert set(infos["cds_cell"]["straps"]) == set(cds_pair.SUPPLIES) == {"vdd", "vss"}
    x0, _, x1, _ = pair.bbox()
    reach = rules.VIA2 // 2 + rules.VIA2_M2_END
    for net, pieces in infos["cds_cell"]["straps"].items():
        (strap,) = pieces
        x = (strap[0] + strap[2]) // 2
        buses = [cds_pair.port(pixel, net)[1], cds_pair.port(column, net, dx, dy)[1]]
        for bus in buses:
            y = (bus[1] + bus[3]) // 2
            assert bus[0] <= x - reach and x + reach <= bus[2]
            assert centred(pair, "via2", x, y) and centred(pair, "via3", x, y)
            assert strap[1] < y < strap[3]
        assert any(r.layer == "m4" and (r.x0, r.y0, r.x1, r.y1) == strap for r in pair.rects)
        assert strap[0] - x0 >= cds_pair.SIDE and x1 - strap[2] >= cds_pair.SIDE
    (left,), (right,) = infos["cds_cell"]["straps"]["vdd"], infos["cds_cell"]["straps"]["vss"]
    assert right[0] - left[2] >= cds_pair.M4_SPACE


# ============================================================================
# Strap placement
# ============================================================================

BUSES = [(0, 0, 10000, 280), (0, -20000, 10000, -19720)]
FIRST = cds_pair.PAD // 2 + cds_pair.SIDE


def m3(x0, x1):
    return Rect("m3", x0, -30000, x1, 30000)


@pytest.mark.parametrize("side,first", [("left", FIRST), ("right", 10000 - FIRST)])
def test_strap_at_the_first_place_from_its_side(side, first):
    assert cds_pair.strap_x("vdd", BUSES, [], [], [], side)[0] == first


@pytest.mark.parametrize("gap,expected", [(rules.M3_SPACE, FIRST),
                                          (rules.M3_SPACE - 5, 2000 + rules.M3_SPACE + cds_pair.PAD // 2)])
def test_strap_pad_keeps_metal_3_spacing(gap, expected):
    edge = FIRST + cds_pair.PAD // 2 + gap
    assert cds_pair.strap_x("vdd", BUSES, [m3(edge, 2000)], [], [], "left")[0] == expected


@pytest.mark.parametrize("gap,moved", [(cds_pair.VIA_CLEAR, False), (cds_pair.VIA_CLEAR - 5, True)])
def test_strap_via_keeps_off_a_via_on_its_bus(gap, moved):
    edge = FIRST + rules.VIA2 // 2 + rules.VIA2_M2_END + gap
    via = Rect("via1", edge, -19860, edge + 260, -19600)
    x, _ = cds_pair.strap_x("vdd", BUSES, [], [via], [], "left")
    assert (x != FIRST) == moved


def test_via_on_another_bus_does_not_move_the_strap():
    via = Rect("via1", FIRST, 420, FIRST + 260, 680)
    assert cds_pair.strap_x("vdd", BUSES, [], [via], [], "left")[0] == FIRST


@pytest.mark.parametrize("gap,moved", [(cds_pair.M4_SPACE, False), (cds_pair.M4_SPACE - 5, True)])
def test_strap_keeps_metal_4_spacing(gap, moved):
    edge = FIRST - cds_pair.STRAP // 2 - gap
    x, _ = cds_pair.strap_x("vdd", BUSES, [], [], [Rect("m4", edge - 500, -30000, edge, 30000)], "left")
    assert (x != FIRST) == moved


def test_no_room_for_a_strap():
    with pytest.raises(RouteError, match="vss"):
        cds_pair.strap_x("vss", BUSES, [m3(0, 10000)], [], [], "right")


# ============================================================================
# Blocks that do not meet
# ============================================================================

def moved_port(layout, net, dx=0, dy_top=0):
    ports = [dataclasses.replace(p, x0=p.x0 + dx, x1=p.x1 + dx, y1=p.y1 + dy_top) if p.name == net else p
             for p in layout.ports]
    return dataclasses.replace(layout, ports=ports)


def pair_with(drawn, column):
    parts = {"pixel": drawn["cds_pixel"], "column": (cds_column, drawn["cds_column"][1], column)}
    return cds_pair.layout("cell_under_test", drawn["cds_cell"][1], parts)


@pytest.mark.parametrize("dx", [5, -5])
def test_column_out_line_off_the_pixels_is_refused(revision2, dx):
    _, drawn, _ = revision2
    with pytest.raises(RouteError, match="out"):
        pair_with(drawn, moved_port(drawn["cds_column"][2], "out", dx=dx))


def test_column_line_that_stops_short_is_refused(revision2):
    _, drawn, _ = revision2
    column = drawn["cds_column"][2]
    for net in cds_pair.LINES:
        column = moved_port(column, net, dy_top=-cds_column.IMPLANT - 5)
    with pytest.raises(RouteError, match="col1"):
        pair_with(drawn, column)


def test_column_line_that_just_meets_passes(revision2):
    _, drawn, _ = revision2
    column = drawn["cds_column"][2]
    for net in cds_pair.LINES:
        column = moved_port(column, net, dy_top=-cds_column.IMPLANT)
    pair_with(drawn, column)


def test_column_without_a_supply_port_is_refused(revision2):
    _, drawn, _ = revision2
    column = drawn["cds_column"][2]
    column = dataclasses.replace(column, ports=[p for p in column.ports if p.name != "vss"])
    with pytest.raises(RouteError, match="vss"):
        pair_with(drawn, column)


# ============================================================================
# Build
# ============================================================================

def test_build_writes_the_pair_after_its_blocks(tmp_path):
    out = tmp_path / "out"
    assert build.main([str(LISTING), "--out", str(out)]) == 0
    for name in ("cds_pixel", "cds_column", "cds_cell"):
        assert (out / "gds" / f"{name}.gds").is_file()
    saved = (out / "mag" / "cds_cell.mag").read_text()
    assert sorted(re.findall(r"^use (\w+)", saved, re.MULTILINE)) == ["cds_column", "cds_pixel"]
    assert {p.name for p in (out / "spice").iterdir()} >= {"cds_cell.spice", "cds_bias.spice"}


# ============================================================================
# Pair with the column block at the 20 um pitch
# ============================================================================

def overlap(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


@pytest.fixture(scope="module")
def narrow():
    """Every block of the 20 um list drawn in memory, with its drawing's info."""
    checked, blocks = build.load(ROOT / "cells" / "revision2_20.toml")
    made = build.render(checked)
    drawn, earlier = {}, {}
    for name, kind, cells, sizes, _ in blocks:
        layout, info = BLOCKS[kind].layout(name, sizes, build.block_parts(checked, made, cells, earlier))
        drawn[name] = (layout, info)
        earlier[name] = (BLOCKS[kind], sizes, layout)
    return drawn


def test_narrow_column_lines_are_carried_across_the_gap(narrow):
    pair, info = narrow["cds_cell"]
    upper, lower = info["lines"]["out"]
    assert (upper[0] + upper[2]) // 2 != (lower[0] + lower[2]) // 2
    for net, parts in info["jogs"].items():
        assert all(overlap(a, b) for a, b in zip(parts, parts[1:])), net
        assert overlap(parts[0], info["lines"][net][0]) and overlap(parts[-1], info["lines"][net][1]), net
    assert len(info["jogs"]["out"]) == 3 and len(info["jogs"]["col1"]) == 2


def test_narrow_supply_straps_join_and_keep_apart(narrow):
    _, info = narrow["cds_cell"]
    straps = info["straps"]
    for net, pieces in straps.items():
        assert len(pieces) == 3 and all(overlap(a, b) for a, b in zip(pieces, pieces[1:])), net
    vdd, vss = straps["vdd"], straps["vss"]
    grown = [(r[0] - cds_pair.M4_SPACE, r[1] - cds_pair.M4_SPACE, r[2] + cds_pair.M4_SPACE,
              r[3] + cds_pair.M4_SPACE) for r in vdd]
    assert not any(overlap(a, b) for a in grown for b in vss)


def test_a_bias_on_a_block_without_one_is_refused():
    listing = read(LISTING)
    checked = build.load(LISTING)[0]
    entries = [dict(entry, bias="cds_bias") if entry["name"] == "cds_pixel" else entry for entry in listing["block"]]
    with pytest.raises(build.BuildError, match="no bench bias"):
        build.load_blocks(LISTING, {"block": entries}, checked)
