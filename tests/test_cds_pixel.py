# ----------------------------------------------------------------------------
# test_cds_pixel.py    first-pass cell: ports, roles, matrix element
# ----------------------------------------------------------------------------

import pytest
from conftest import entry_of, known, parts_of
from shapes import subcircuits

from primlib import build
from primlib.blocks import cds_column, cds_pixel
from primlib.layout import tcl
from primlib.params import ParameterError

PORTS = ("in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b "
         "vcasc vdd vss").split()
CONTROLS = PORTS[3:17]


@pytest.fixture(scope="module")
def pixel():
    entry = entry_of("cds_cell_first")
    sizes = cds_pixel.check("cds_cell_first", entry, known())
    layout, info = cds_pixel.layout("cds_cell_first", sizes, parts_of(entry))
    return entry, layout, info


def placed_box(info, name):
    item = info["placed"][name]
    return item.rect(item.layout.bbox())


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# ============================================================================
# Schematic and roles
# ============================================================================

def test_template_ports_in_order():
    entry = entry_of("cds_cell_first")
    found = known()
    checked = [(name, *found[name], None) for name in dict.fromkeys(entry["cells"].values())]
    sizes = cds_pixel.check("cds_cell_first", entry, found)
    made = dict(build.render_blocks(checked, [("cds_cell_first", "cds_pixel", entry["cells"], sizes, None)]))
    ports, _ = subcircuits(made["cds_cell_first"])["cds_cell_first"]
    assert ports == PORTS == cds_pixel.PORTS


def test_read_switches_drive_the_column_lines():
    entry = entry_of("cds_cell_first")
    found = known()
    checked = [(name, *found[name], None) for name in dict.fromkeys(entry["cells"].values())]
    sizes = cds_pixel.check("cds_cell_first", entry, found)
    made = dict(build.render_blocks(checked, [("cds_cell_first", "cds_pixel", entry["cells"], sizes, None)]))
    lines = {words[0]: words[1:] for words in subcircuits(made["cds_cell_first"])["cds_cell_first"][1]}
    assert lines["xread1"][:4] == ["casc1", "col1", "r1", "r1_b"]
    assert lines["xread2"][:4] == ["casc2", "out", "r2", "r2_b"]
    assert lines["xnode"][:4] == ["vdd", "in", "vdd", "vdd"]


@pytest.mark.parametrize("role,key,value", [("core", "ring", "own"), ("switch", "ring", "own"),
                                            ("storage", "ring", "own"), ("switch", "type", "n"),
                                            ("core", "gates", "common")])
def test_instance_with_wrong_setting_is_refused(role, key, value):
    entry = entry_of("cds_cell_first")
    found = known()
    name = entry["cells"][role]
    primitive, values = found[name]
    found[name] = (primitive, {**values, key: value})
    with pytest.raises(ParameterError, match=rf"cells.{role} .*{key} = {value!r}"):
        cds_pixel.check("cds_cell_first", entry, found)


def test_ring_left_out_is_refused():
    entry = entry_of("cds_cell_first")
    found = known()
    name = entry["cells"]["core"]
    primitive, values = found[name]
    found[name] = (primitive, {k: v for k, v in values.items() if k != "ring"})
    with pytest.raises(ParameterError, match=r"ring = 'own'"):
        cds_pixel.check("cds_cell_first", entry, found)


def test_missing_role_is_refused():
    entry = entry_of("cds_cell_first")
    del entry["cells"]["storage"]
    with pytest.raises(ParameterError, match=r"cells.storage"):
        cds_pixel.check("cds_cell_first", entry, known())


@pytest.mark.parametrize("spec", cds_pixel.SCHEMA, ids=lambda spec: spec.name)
def test_own_size_just_past_its_range_is_refused(spec):
    entry = entry_of("cds_cell_first")
    entry["params"][spec.name] = spec.high + 0.005
    with pytest.raises(ParameterError, match=spec.name):
        cds_pixel.check("cds_cell_first", entry, known())


# ============================================================================
# Matrix element
# ============================================================================

def test_each_primitive_is_a_subcell(pixel):
    _, layout, _ = pixel
    names = sorted(other.name for other, *_ in layout.cells)
    entry = entry_of("cds_cell_first")
    expected = sorted([entry["cells"]["core"]] + [entry["cells"]["storage"]] * 2
                      + [entry["cells"]["switch"]] * 7)
    assert names == expected
    script = tcl(layout, "x.gds", ".")
    assert script.count("getcell ") == 10


def test_ports_in_order_on_their_layers(pixel):
    _, layout, _ = pixel
    assert [p.name for p in layout.ports] == PORTS
    layers = {p.name: p.layer for p in layout.ports}
    assert layers["col1"] == layers["out"] == "m3"
    assert all(layers[net] == "m2" for net in PORTS if net not in ("col1", "out"))


def test_buses_cross_the_whole_width(pixel):
    _, layout, _ = pixel
    x0, _, x1, _ = layout.bbox()
    for port in layout.ports:
        if port.name in cds_pixel.SPANNING:
            assert (port.x0, port.x1) == (x0, x1), port.name


def test_column_lines_run_the_whole_height(pixel):
    _, layout, info = pixel
    _, y0, _, y1 = layout.bbox()
    for net in ("col1", "out"):
        port = next(p for p in layout.ports if p.name == net)
        assert (port.y0, port.y1) == (y0, y1)
    assert info["lines"]["col1"][2] < info["lines"]["out"][0]


def test_column_block_has_the_pixel_width_and_lines(pixel):
    _, layout, info = pixel
    x0, _, x1, _ = layout.bbox()
    column = entry_of("cds_column_first")["params"]
    assert round(column["width"] * 1000) == x1 - x0
    for net in ("col1", "out"):
        line = info["lines"][net]
        assert round(column[f"{net}_x"] * 1000) == (line[0] + line[2]) // 2 - x0
    assert cds_column.LINES == ("col1", "out")


# ============================================================================
# Coupling rules
# ============================================================================

def test_no_control_bus_crosses_a_storage_gate(pixel):
    _, layout, info = pixel
    gates = [placed_box(info, name) for name in ("xstore1", "xstore2", "xcore")]
    buses = [p for p in layout.ports if p.name in CONTROLS]
    assert len(buses) == len(CONTROLS)
    for bus in buses:
        for box in gates:
            assert not overlaps((bus.x0, bus.y0, bus.x1, bus.y1), box), bus.name


def test_no_stub_of_another_net_over_a_storage_array(pixel):
    _, _, info = pixel
    stores = [placed_box(info, name) for name in ("xstore1", "xstore2")]
    for stub in info["channel"].stubs:
        column = (stub.x - 1, info["band"][0], stub.x + 1, stub.pin.handle[1].y(stub.pin.handle[2]))
        column = (column[0], min(column[1], column[3]), column[2], max(column[1], column[3]))
        for box in stores:
            assert not overlaps(column, box), (stub.segment, stub.pin.owner)


def test_shield_covers_the_arrays_and_the_gate_links(pixel):
    _, layout, info = pixel
    shield = info["shield"]
    m4 = [r for r in layout.rects if r.layer == "m4"]
    assert any((r.x0, r.y0, r.x1, r.y1) == shield for r in m4)
    for name in ("xstore1", "xstore2"):
        box = placed_box(info, name)
        assert shield[0] <= box[0] and shield[1] <= box[1] and shield[2] >= box[2] and shield[3] >= box[3]
    for link in info["links"].values():
        assert shield[0] <= link[0] and shield[1] <= link[1] and shield[2] >= link[2] and shield[3] >= link[3]
    assert layout.count("via3") == 2


def test_drains_and_node_keep_off_the_gate_links(pixel):
    _, _, info = pixel
    for stub in info["channel"].stubs:
        if stub.segment not in ("casc1", "casc2", "in"):
            continue
        for link in info["links"].values():
            assert abs(stub.x - (link[0] + link[2]) // 2) >= cds_pixel.STUB_PITCH


def test_gate_tracks_stay_out_of_the_buses(pixel):
    _, _, info = pixel
    assert not {"gate1", "gate2", "drain1", "drain2"} & set(info["tracks"])


def test_sample_switch_gate_bus_meets_its_array(pixel):
    _, _, info = pixel
    for sample, store in (("xsample1", "xstore1"), ("xsample2", "xstore2")):
        b = info["placed"][sample].rect(cds_pixel._port(info["placed"][sample].layout, "b"))
        gate = info["placed"][store].rect(cds_pixel._port(info["placed"][store].layout, "gate"))
        assert gate[1] + gate[3] - b[1] - b[3] == 2 * cds_pixel.STACK_PITCH


# ============================================================================
# Own elements
# ============================================================================

def test_well_tap_pad_lies_over_its_via():
    tap = cds_pixel.well_tap(0, 0, 2000)
    pad = cds_pixel._port(tap, "vdd")
    via = next(r for r in tap.rects if r.layer == "via1")
    assert pad[0] < via.x0 and via.x1 <= pad[2] and pad[1] <= via.y0 and via.y1 <= pad[3]
    assert tap.count("nwell") == 1 and tap.count("ntap") == 1


def test_well_tap_without_pad_has_no_metal_2():
    tap = cds_pixel.well_tap(0, 0, 2000, pad=False)
    assert tap.count("m2") == 0 and tap.count("via1") == 0 and not tap.ports


def test_node_capacitor_is_a_pfet_of_the_listed_size():
    sizes = cds_pixel.check("cds_cell_first", entry_of("cds_cell_first"), known())
    node, row = cds_pixel.node_element(sizes)
    assert (row.kind, row.width, row.length) == ("p", sizes["w_node"], sizes["l_node"])
    assert row.gates == ["in"] and set(row.diffusions) == {"vdd"}
    assert sorted(p.name for p in node.ports) == ["in", "vdd"]


def test_join_wells_refuses_wells_that_do_not_face():
    from primlib.blocks.placement import Placed
    from primlib.layout import Layout
    from primlib.blocks.channel import RouteError
    left, right = Layout("a"), Layout("b")
    left.add("nwell", 0, 0, 1000, 1000)
    right.add("nwell", 0, 5000, 1000, 6000)
    with pytest.raises(RouteError, match="do not face"):
        cds_pixel._join_wells(Layout("x"), Placed("a", left, 0, 0, False, {}),
                              Placed("b", right, 2000, 0, False, {}))
