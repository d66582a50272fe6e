# ----------------------------------------------------------------------------
# test_cds_column.py    column block: ports, roles, width and lines
# ----------------------------------------------------------------------------

import copy
import math
import re
from pathlib import Path

import pytest
from conftest import ROOT, known, listing, parts_of
from shapes import covered, flat_devices, gates, m3_bars, subcircuits

from primlib import build
from primlib.blocks import cds_column
from primlib.blocks.channel import STUB, STUB_PITCH
from primlib.layout import tcl
from primlib.params import ParameterError

PORTS = "col1 out rd rd_b vbn vpb vdd vss".split()
M3_SPACE = 300


def block_entry(name="cds_column_first"):
    """A copy of the list's column block of this name; the list holds one for each pitch."""
    found = [entry for entry in listing()["block"] if entry["name"] == name]
    assert len(found) == 1
    return copy.deepcopy(found[0])


def draw(entry):
    sizes = cds_column.check("cds_column", entry, known())
    return cds_column.layout("cds_column", sizes, parts_of(entry))


def schematic(entry):
    """The block's netlist with the subcircuits of its cells."""
    found = known()
    checked = [(name, *found[name], None) for name in dict.fromkeys(entry["cells"].values())]
    sizes = cds_column.check("cds_column", entry, found)
    made = build.render_blocks(checked, [("cds_column", "cds_column", entry["cells"], sizes, None)])
    return dict(made)["cds_column"]


def refuse(entry, named, found=None):
    with pytest.raises(ParameterError) as caught:
        cds_column.check("cell_under_test", entry, found or known())
    message = str(caught.value)
    assert "cell_under_test" in message and named in message and "allowed" in message


@pytest.fixture(scope="module")
def block():
    entry = block_entry()
    layout, info = draw(entry)
    return entry, layout, info


# ============================================================================
# ports and devices
# ============================================================================

def test_template_ports_in_the_planned_order():
    cells = subcircuits(schematic(block_entry()))
    assert cells["cds_column"][0] == PORTS


def test_layout_ports_in_the_template_order(block):
    entry, layout, _ = block
    order = subcircuits(schematic(entry))["cds_column"][0]
    assert [p.name for p in layout.ports] == order
    for port in layout.ports:
        assert port.layer == ("m3" if port.name in cds_column.LINES else "m2") and covered(layout, port)
    script = tcl(layout, Path("cds_column.gds"), Path("mag"))
    made = re.findall(r"label (\w+) c m[23]\nport make (\d+)", script)
    assert made == [(name, str(i)) for i, name in enumerate(order, start=1)]


def test_devices_equal_the_schematic(block):
    entry, layout, _ = block
    assert gates(layout) == flat_devices(subcircuits(schematic(entry)), "cds_column")


def test_enables_follow_rd():
    lines = {words[0]: [w for w in words[1:] if "=" not in w]
             for words in subcircuits(schematic(block_entry()))["cds_column"][1]}
    assert lines["xconnect"][:4] == ["mirror_a", "col1", "rd", "rd_b"]
    assert lines["xdeliver"][:4] == ["mirror_b", "out", "rd", "rd_b"]
    assert lines["xhold"][:4] == ["vpb", "mirror_gate", "rd_b", "rd"]
    assert lines["xenable"][:4] == ["follower_drain", "rd_b", "vdd", "vdd"]
    assert lines["xsink_on"][:4] == ["sink_drain", "rd", "vss", "vss"]
    assert lines["xcomp"][:2] == ["col1", "vss"]


# ============================================================================
# role check
# ============================================================================

def listed_nm(key):
    return round(block_entry()["params"][key] * 1000)


def test_good_block_passes():
    sizes = cds_column.check("cell_under_test", block_entry(), known())
    assert (sizes["width"], sizes["col1_x"], sizes["out_x"]) == (listed_nm("width"), listed_nm("col1_x"),
                                                                 listed_nm("out_x"))


@pytest.mark.parametrize("role", list(cds_column.ROLES))
def test_missing_role(role):
    entry = block_entry()
    del entry["cells"][role]
    refuse(entry, f"cells.{role}")


@pytest.mark.parametrize("role,other", [("mirror", "storage_array_column"), ("compensation", "pair_inter_column"),
                                        ("switch", "mirror_ncas_cds"), ("switch", "no_such_cell")])
def test_role_of_the_wrong_primitive(role, other):
    entry = block_entry()
    entry["cells"][role] = other
    refuse(entry, f"cells.{role}")


@pytest.mark.parametrize("role,key,value", [("switch", "type", "n"), ("switch", "ring", "none"),
                                            ("mirror", "type", "n"), ("mirror", "gates", "split"),
                                            ("compensation", "plate", "pin")])
def test_instance_setting_the_template_cannot_take(role, key, value):
    entry = block_entry()
    found = known()
    name = entry["cells"][role]
    found[name] = (found[name][0], dict(found[name][1], **{key: value}))
    refuse(entry, f"cells.{role}", found)


def test_unknown_role():
    entry = block_entry()
    entry["cells"]["core"] = "mirror_ncas_cds"
    refuse(entry, "cells.core")


# ============================================================================
# sizes and line positions
# ============================================================================

def past_limits(spec):
    step = spec.step / 1000
    return [round(spec.low - step, 4), round(spec.high + step, 4)]


@pytest.mark.parametrize("spec,value", [(spec, value) for spec in cds_column.SCHEMA
                                        for value in past_limits(spec)],
                         ids=lambda item: getattr(item, "name", str(item)))
def test_just_past_each_limit(spec, value):
    entry = block_entry()
    entry["params"][spec.name] = value
    refuse(entry, spec.name)


@pytest.mark.parametrize("garbage", ["48um", True, math.nan, None])
def test_garbled_size(garbage):
    for spec in cds_column.SCHEMA:
        entry = block_entry()
        entry["params"][spec.name] = garbage
        refuse(entry, spec.name)


def test_missing_size():
    for spec in cds_column.SCHEMA:
        entry = block_entry()
        del entry["params"][spec.name]
        refuse(entry, spec.name)


def test_lines_at_the_edge_limits_pass():
    entry = block_entry()
    edge = cds_column.LINE_EDGE
    width = listed_nm("width")
    entry["params"].update(col1_x=edge / 1000, out_x=(width - edge) / 1000)
    sizes = cds_column.check("cell_under_test", entry, known())
    assert (sizes["col1_x"], sizes["out_x"]) == (edge, width - edge)


@pytest.mark.parametrize("key,offset", [("col1_x", cds_column.LINE_EDGE - 5),
                                        ("out_x", -cds_column.LINE_EDGE + 5)])
def test_line_just_over_the_side_is_refused(key, offset):
    entry = block_entry()
    entry["params"][key] = (offset if key == "col1_x" else listed_nm("width") + offset) / 1000
    refuse(entry, key)


def test_lines_closer_than_a_pitch_are_refused():
    entry = block_entry()
    entry["params"].update(col1_x=20, out_x=20 + (STUB_PITCH - 5) / 1000)
    refuse(entry, "out_x")
    entry["params"]["out_x"] = 20 + STUB_PITCH / 1000
    cds_column.check("cell_under_test", entry, known())


# ============================================================================
# width
# ============================================================================

def at_width(width):
    entry = block_entry()
    entry["params"].update(width=width / 1000, out_x=(width - 800) / 1000)
    return entry


def test_width_just_below_the_least_is_refused(block):
    _, _, info = block
    least = info["least_width"]
    with pytest.raises(ParameterError, match=rf"width = {(least - 5) / 1000:g} .*at least {least / 1000:g} um"):
        draw(at_width(least - 5))


def test_least_width_is_drawn(block):
    _, _, info = block
    least = info["least_width"]
    layout, drawn = draw(at_width(least))
    x0, _, x1, _ = layout.bbox()
    assert (x0, x1) == (0, least) and drawn["least_width"] == least


def test_least_width_is_the_widest_tier_on_either_side(block, monkeypatch):
    entry, _, info = block
    layouts, _, _ = cds_column.instances(cds_column.check("cds_column", entry, known()), parts_of(entry))
    mirror = layouts["xmirror"].bbox()
    assert cds_column.tier_edge(["xmirror"], layouts) == 0
    assert info["least_width"] == mirror[2] - mirror[0]
    flipped = [([["xcomp"]], [["xconnect", "xdevices", "xhold", "xdeliver"], ["xmirror"]])]
    monkeypatch.setattr(cds_column, "ARRANGEMENTS", [flipped])
    assert cds_column.least_width(layouts) == info["least_width"]


def test_tier_with_a_ring_facing_the_side_keeps_its_margin(block):
    entry, _, _ = block
    layouts, _, _ = cds_column.instances(cds_column.check("cds_column", entry, known()), parts_of(entry))
    assert cds_column.tier_edge(["xcomp"], layouts) == cds_column.EDGE
    assert cds_column.tier_edge(["xconnect", "xdevices", "xhold", "xdeliver"], layouts) == cds_column.EDGE


def test_refused_width_writes_nothing(tmp_path):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    changed = re.sub(r"width = [0-9.]+, col1_x = [0-9.]+, out_x = [0-9.]+", "width = 40, col1_x = 0.8, out_x = 39.2",
                     text)
    assert changed != text
    listing_path = tmp_path / "cells.toml"
    listing_path.write_text(changed)
    out = tmp_path / "out"
    assert build.main([str(listing_path), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


# ============================================================================
# geometry
# ============================================================================

@pytest.mark.parametrize("width,col1_x,out_x", [(48000, 800, 47200), (None, 800, -800), (60000, 5000, 52000)])
def test_lines_run_the_full_height_and_the_box_is_the_width(block, width, col1_x, out_x):
    width = width or block[2]["least_width"]
    out_x = out_x % width
    entry = block_entry()
    entry["params"].update(width=width / 1000, col1_x=col1_x / 1000, out_x=out_x / 1000)
    layout, info = draw(entry)
    x0, y0, x1, y1 = layout.bbox()
    assert (x0, x1) == (0, width)
    m3 = [r for r in layout.rects if r.layer == "m3"]
    for net, x in (("col1", col1_x), ("out", out_x)):
        line = (x - STUB // 2, y0, x + STUB // 2, y1)
        assert info["lines"][net] == line
        assert any((r.x0, r.y0, r.x1, r.y1) == line for r in m3)
        port = next(p for p in layout.ports if p.name == net)
        assert (port.layer, port.x0, port.y0, port.x1, port.y1) == ("m3", *line)

        # its track meets the line in a via2
        track = info["tracks"][net]
        assert track[0] < x < track[2]
        vias = [r for r in layout.rects if r.layer == "via2" and r.x0 < x < r.x1 and track[1] <= r.y0 < track[3]]
        assert len(vias) == 1


def test_line_over_a_narrow_pin_is_refused(block):
    _, _, info = block
    pin = next(s.pin for s in info["channel"].stubs if s.pin.owner == "xdevices" and s.pin.net == "rd_b")
    assert pin.high - pin.low < 2 * STUB_PITCH
    entry = block_entry()
    entry["params"]["out_x"] = (pin.low + pin.high) // 10 * 5 / 1000
    with pytest.raises(ParameterError, match=r"out_x = .* over the whole rd_b pin of xdevices"):
        draw(entry)


def test_column_tracks_stop_short_of_the_sides(block):
    entry, layout, info = block
    width = layout.bbox()[2]
    for track in info["channel"].tracks:
        rect = info["tracks"][track.segment]
        if track.net in cds_column.SPANNING:
            assert (rect[0], rect[2]) == (0, width)
        else:
            assert rect[0] >= cds_column.LINE_EDGE and rect[2] <= width - cds_column.LINE_EDGE, track.net


def test_metal3_keeps_its_spacing(block):
    _, layout, _ = block
    bars = m3_bars(layout)
    for i, a in enumerate(bars):
        for b in bars[i + 1:]:
            assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= M3_SPACE, (a, b)
