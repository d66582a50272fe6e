# ----------------------------------------------------------------------------
# test_compact_pixel.py    release cell: ports, matrix element, box, abutment
# ----------------------------------------------------------------------------

import copy
import tomllib

import pytest
from conftest import ROOT
from shapes import subcircuits
from test_abutment import drc_count

from primlib import PRIMITIVES, build
from primlib.blocks import cds_array, cds_column, compact_pixel
from primlib.params import ParameterError

LISTING = ROOT / "cells" / "cds_cell.toml"
PIXEL = "cds_cell"
SMALLER = (ROOT / "cells" / "compact48.toml", "cds_cell")
COLUMN = "cds_column"

PORTS = ("in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b "
         "vcasc vdd vss").split()
CONTROLS = PORTS[3:17]

# Magic grows the implants this far past every diffusion and tap
IMPLANT = 125


def listing(path=LISTING):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def entry_of(name, path=LISTING):
    found = [entry for entry in listing(path)["block"] if entry["name"] == name]
    assert len(found) == 1
    return copy.deepcopy(found[0])


def known(path=LISTING):
    return {entry["name"]: (entry["primitive"], entry["params"]) for entry in listing(path)["cell"]}


def parts_of(entry, path=LISTING):
    found = known(path)
    parts = {}
    for role, name in entry["cells"].items():
        primitive, values = found[name]
        module = PRIMITIVES[primitive]
        p = module.check(name, values)
        parts[role] = (module, p, module.layout(name, p)[0])
    return parts


@pytest.fixture(scope="module")
def pixel():
    entry = entry_of(PIXEL)
    sizes = compact_pixel.check(PIXEL, entry, known())
    layout, info = compact_pixel.layout(PIXEL, sizes, parts_of(entry))
    return sizes, layout, info


def rendered():
    entry = entry_of(PIXEL)
    found = known()
    checked = [(name, *found[name], None) for name in dict.fromkeys(entry["cells"].values())]
    sizes = compact_pixel.check(PIXEL, entry, found)
    made = dict(build.render_blocks(checked, [(PIXEL, "compact_pixel", entry["cells"], sizes, None)]))
    return subcircuits(made[PIXEL])[PIXEL]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# ============================================================================
# Schematic and roles
# ============================================================================

def test_template_ports_in_order():
    ports, _ = rendered()
    assert ports == PORTS == compact_pixel.PORTS


def test_schematic_has_the_first_pass_devices():
    _, lines = rendered()
    devices = {words[0]: words[1:] for words in lines}
    assert devices["xread1"][:4] == ["casc1", "col1", "r1", "r1_b"]
    assert devices["xread2"][:4] == ["casc2", "out", "r2", "r2_b"]
    assert devices["xnode"][:4] == ["vdd", "in", "vdd", "vdd"]
    assert devices["xload"][:4] == ["load", "load", "vss", "vss"]


@pytest.mark.parametrize("role,key,value", [("core", "ring", "own"), ("core", "fingers", 2),
                                            ("switch", "ring", "own"), ("switch", "type", "n"),
                                            ("storage", "rows", 2), ("storage", "plate", "pin")])
def test_instance_it_cannot_draw_is_refused(role, key, value):
    entry = entry_of(PIXEL)
    found = known()
    name = entry["cells"][role]
    primitive, values = found[name]
    found[name] = (primitive, {**values, key: value})
    with pytest.raises(ParameterError, match=rf"cells.{role} .*{key} = {value!r}"):
        compact_pixel.check(PIXEL, entry, found)


@pytest.mark.parametrize("spec", compact_pixel.SCHEMA, ids=lambda spec: spec.name)
def test_own_size_just_past_its_range_is_refused(spec):
    entry = entry_of(PIXEL)
    entry["params"][spec.name] = spec.high + 0.005
    with pytest.raises(ParameterError, match=spec.name):
        compact_pixel.check(PIXEL, entry, known())


def test_array_takes_either_cell():
    found = {**known(), PIXEL: ("compact_pixel", {}), COLUMN: ("cds_column", {})}
    assert cds_array.check("array_under_test", entry_of("cds_array"), found) == {}
    found[PIXEL] = ("mirror_ncas", {})
    with pytest.raises(ParameterError, match="compact_pixel or cds_pixel"):
        cds_array.check("array_under_test", entry_of("cds_array"), found)


# ============================================================================
# Matrix element
# ============================================================================

def test_box_is_the_pitch_and_holds_the_implants(pixel):
    _, layout, _ = pixel
    assert layout.bbox() == (0, 0, compact_pixel.PITCH, compact_pixel.PITCH)
    implanted = {"ndiff", "pdiff", "psd", "nsd"}
    for r in layout.rects:
        if r.layer in implanted:
            assert min(r.x0, r.y0) >= IMPLANT and max(r.x1, r.y1) <= compact_pixel.PITCH - IMPLANT, r


def test_smaller_storage_shortens_the_pixel_to_the_memories():
    path, name = SMALLER
    entry = entry_of(name, path)
    sizes = compact_pixel.check(name, entry, known(path))
    layout, info = compact_pixel.layout(name, sizes, parts_of(entry, path))
    assert max(box[3] for box in info["stores"].values()) < info["core"]["top"]
    assert layout.bbox() == (0, 0, compact_pixel.PITCH, info["core"]["top"] + compact_pixel.TOP_MARGIN)
    assert info["height"] < compact_pixel.PITCH


def test_ports_in_order_on_their_layers(pixel):
    _, layout, _ = pixel
    assert [p.name for p in layout.ports] == PORTS
    layers = {p.name: p.layer for p in layout.ports}
    assert layers["col1"] == layers["out"] == "m3"
    assert all(layers[net] == "m2" for net in PORTS if net not in ("col1", "out"))


def test_buses_cross_the_whole_width(pixel):
    _, layout, _ = pixel
    for port in layout.ports:
        if port.name in CONTROLS + ["vcasc", "vdd", "vss"]:
            assert (port.x0, port.x1) == (0, compact_pixel.PITCH), port.name


def test_column_lines_run_the_whole_height_at_the_column_blocks_x(pixel):
    _, layout, info = pixel
    column = entry_of(COLUMN)["params"]
    for net in ("col1", "out"):
        port = next(p for p in layout.ports if p.name == net)
        assert (port.y0, port.y1) == (0, compact_pixel.PITCH)
        assert round(column[f"{net}_x"] * 1000) == (port.x0 + port.x1) // 2
    assert column["width"] * 1000 == compact_pixel.PITCH


def test_no_control_bus_reaches_the_storage_tier(pixel):
    _, layout, info = pixel
    gates = list(info["stores"].values()) + [(compact_pixel.CORE_X, compact_pixel.TIER_Y, compact_pixel.CORE_X + 5000,
                                              info["core"]["top"])]
    for bus in (p for p in layout.ports if p.name in CONTROLS):
        for box in gates:
            assert not overlaps((bus.x0, bus.y0, bus.x1, bus.y1), box), bus.name
        assert bus.y1 < compact_pixel.TIER_Y


def test_shield_covers_the_arrays_and_the_memories(pixel):
    _, layout, info = pixel
    shield = info["shield"]
    for box in info["stores"].values():
        assert shield[0] <= box[0] and shield[1] <= box[1] and shield[2] >= box[2] and shield[3] >= box[3]
    assert shield[1] <= compact_pixel.TIER_Y and shield[3] >= info["core"]["top"]


def test_metal_2_plate_lies_between_the_lines_and_the_tier(pixel):
    _, _, info = pixel
    for net in ("col1", "out"):
        line = info["lines"][net]
        over = (line[0], compact_pixel.TIER_Y + 1000, line[2], info["core"]["cascode2"])
        assert any(p[0] <= over[0] and p[2] >= over[2] and p[1] <= over[1] and p[3] >= over[3]
                   for p in info["plate"]), net


# ============================================================================
# Abutment
# ============================================================================

@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    out = tmp_path_factory.mktemp("compact")
    assert build.main([str(LISTING), "--out", str(out)]) == 0
    checked, blocks = build.load(LISTING)
    made = build.render(checked)
    boxes = {}
    for name, kind, cells, sizes, _ in blocks:
        if name in (PIXEL, COLUMN):
            module = {"compact_pixel": compact_pixel, "cds_column": cds_column}[kind]
            boxes[name] = module.layout(name, sizes, build.block_parts(checked, made, cells))[0].bbox()
    return out / "mag", boxes


def tile(folder, boxes, gap=0):
    """Magic's DRC count over two columns of two dense pixels, each column on its block."""
    x0, y0, x1, y1 = boxes[PIXEL]
    column = boxes[COLUMN]
    width, height = x1 - x0 + gap, y1 - y0 + gap
    column_dy = y0 - (column[3] - cds_column.IMPLANT) - gap
    places = [(PIXEL, dx, dy) for dx in (0, width) for dy in (0, height)]
    places += [(COLUMN, x0 - column[0] + dx, column_dy) for dx in (0, width)]
    return drc_count(folder, places)


def test_pixels_abut_both_ways_over_their_columns(tiles):
    assert tile(*tiles) == 0


def test_pixels_70_nm_apart_are_caught(tiles):
    assert tile(*tiles, gap=70) > 0
