# ----------------------------------------------------------------------------
# test_cds_column_pitch.py    column block at each pitch of the list
# ----------------------------------------------------------------------------

import copy
import hashlib
import re
import tomllib
from collections import Counter

import pytest
from conftest import CASES, ROOT, known, listing, parts_of
from shapes import flat_devices, gates, m3_bars, subcircuits

from primlib import PRIMITIVES, build, netlist
from primlib.blocks import cds_column, cds_pixel, compact_pixel
from primlib.blocks.channel import STUB, STUB_PITCH
from primlib.params import ParameterError

PRESENT = "cds_column_first"
FOLDED = "cds_column"
GOLDEN = CASES / "cds_column"
M3_SPACE = 300

# gate area in nm2: each side of the mirror, and the compensation array
MIRROR_SIDE = 160 * 10**6
COMPENSATION = 480 * 10**6


def column_entries():
    return {entry["name"]: copy.deepcopy(entry) for entry in listing()["block"] if entry["block"] == "cds_column"}


def entry_named(name):
    return column_entries()[name]


def draw(entry, name=FOLDED):
    sizes = cds_column.check(name, entry, known())
    return cds_column.layout(name, sizes, parts_of(entry))


def schematic(entry, name):
    found = known()
    checked = [(cell, *found[cell], None) for cell in dict.fromkeys(entry["cells"].values())]
    sizes = cds_column.check(name, entry, found)
    return dict(build.render_blocks(checked, [(name, "cds_column", entry["cells"], sizes, None)]))[name]


def centre(rect):
    return (rect[0] + rect[2]) // 2


@pytest.fixture(scope="module")
def columns():
    drawn = {}
    for name, entry in column_entries().items():
        layout, info = draw(entry, name)
        drawn[name] = (entry, layout, info)
    return drawn


@pytest.fixture(scope="module")
def pixel():
    entry = [e for e in listing()["block"] if e["name"] == "cds_cell_first"][0]
    sizes = cds_pixel.check("cds_cell_first", entry, known())
    return cds_pixel.layout("cds_cell_first", sizes, parts_of(entry))


# ============================================================================
# Pitches and arrangements
# ============================================================================

def test_the_list_builds_both_pitches(columns):
    widths = {name: round(entry["params"]["width"] * 1000) for name, (entry, _, _) in columns.items()}
    assert widths == {PRESENT: 45560, FOLDED: 20000}


def test_each_pitch_takes_the_first_arrangement_that_fits(columns):
    assert columns[PRESENT][2]["arrangement"] is cds_column.WIDE
    assert columns[FOLDED][2]["arrangement"] is cds_column.NARROW
    assert len(columns[FOLDED][2]["channels"]) == 2


def test_arrangement_follows_the_order_of_preference(columns, monkeypatch):
    entry, _, _ = columns[PRESENT]
    layouts, _, _ = cds_column.instances(cds_column.check(PRESENT, entry, known()), parts_of(entry))
    width = round(entry["params"]["width"] * 1000)
    assert cds_column.arrangement(layouts, width) is cds_column.WIDE
    monkeypatch.setattr(cds_column, "ARRANGEMENTS", [cds_column.NARROW, cds_column.WIDE])
    assert cds_column.arrangement(layouts, width) is cds_column.NARROW


@pytest.mark.parametrize("order", [1, -1])
def test_least_width_is_the_narrowest_arrangement_in_either_order(columns, monkeypatch, order):
    entry, _, info = columns[FOLDED]
    layouts, _, _ = cds_column.instances(cds_column.check(FOLDED, entry, known()), parts_of(entry))
    wide, narrow = (cds_column.widest(plan, layouts) for plan in (cds_column.WIDE, cds_column.NARROW))
    assert narrow < wide
    monkeypatch.setattr(cds_column, "ARRANGEMENTS", [cds_column.WIDE, cds_column.NARROW][::order])
    assert cds_column.least_width(layouts) == narrow == info["least_width"]


def test_every_tier_fits_the_pitch_and_keeps_its_margins(columns):
    for name, (entry, layout, info) in columns.items():
        width = round(entry["params"]["width"] * 1000)
        assert layout.bbox()[0] == 0 and layout.bbox()[2] == width
        layouts = {item: p.layout for item, p in info["placed"].items()}
        for tier in cds_column.tiers(info["arrangement"]):
            edge = cds_column.tier_edge(tier, layouts)
            boxes = [info["placed"][item].rect(layouts[item].bbox()) for item in tier]
            assert min(b[0] for b in boxes) >= edge and max(b[2] for b in boxes) <= width - edge, (name, tier)


def test_instances_do_not_overlap(columns):
    _, _, info = columns[FOLDED]
    boxes = [p.rect(p.layout.bbox()) for p in info["placed"].values()]
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (a, b)


def test_folded_mirror_and_compensation_face_their_channel(columns):
    _, _, info = columns[FOLDED]
    mirror, compensation = info["placed"]["xmirror"], info["placed"]["xcomp"]
    assert cds_column.faces_bottom(mirror.layout) and cds_column.faces_bottom(compensation.layout)
    (bottom_a, _), (_, top_b) = info["channel_spans"]
    assert mirror.rect(mirror.layout.bbox())[3] < bottom_a
    assert compensation.rect(compensation.layout.bbox())[1] > top_b
    _, _, present = columns[PRESENT]
    assert not any(cds_column.faces_bottom(p.layout) for p in present["placed"].values())


# ============================================================================
# Lines at every pitch
# ============================================================================

def test_each_column_has_the_lines_of_the_cell_at_its_pitch(columns, pixel):
    compact = [e for e in listing()["block"] if e["name"] == "cds_cell"][0]
    cell, cell_info = compact_pixel.layout("cds_cell", compact_pixel.check("cds_cell", compact, known()),
                                           parts_of(compact))
    for name, (layout, info) in ((PRESENT, pixel), (FOLDED, (cell, cell_info))):
        x0 = layout.bbox()[0]
        _, _, drawn = columns[name]
        assert [centre(drawn["lines"][net]) for net in ("col1", "out")] == \
            [centre(info["lines"][net]) - x0 for net in ("col1", "out")], name


def test_column_at_the_pixels_width_has_the_pixels_lines(columns, pixel):
    layout, info = pixel
    x0, _, x1, _ = layout.bbox()
    matched = [name for name, (_, block, _) in columns.items() if block.bbox()[2] == x1 - x0]
    assert matched == [PRESENT]
    _, _, drawn = columns[PRESENT]
    for net in cds_column.LINES:
        assert centre(drawn["lines"][net]) == centre(info["lines"][net]) - x0


def test_lines_and_ports_of_the_folded_column(columns):
    entry, layout, info = columns[FOLDED]
    _, y0, _, y1 = layout.bbox()
    for net in cds_column.LINES:
        x = round(entry["params"][f"{net}_x"] * 1000)
        line = (x - STUB // 2, y0, x + STUB // 2, y1)
        assert info["lines"][net] == line
        port = next(p for p in layout.ports if p.name == net)
        assert (port.layer, port.x0, port.y0, port.x1, port.y1) == ("m3", *line)
    assert [p.name for p in layout.ports] == subcircuits(schematic(entry, FOLDED))[FOLDED][0] == cds_column.PORTS


# ============================================================================
# Channels and risers of the folded column
# ============================================================================

def test_risers_join_each_net_that_two_channels_share(columns):
    _, layout, info = columns[FOLDED]
    nets = [{t.net for t in channel.tracks} for channel in info["channels"]]
    shared = (nets[0] & nets[1]) - set(cds_column.LINES)
    assert set(info["risers"]) == shared == {"mirror_gate", "rd", "rd_b", "vdd", "vss"}
    vias = [r for r in layout.rects if r.layer == "via2"]
    for net, rise in info["risers"].items():
        for tracks in info["channel_tracks"]:
            track = tracks[net]
            assert rise[1] <= track[1] and track[3] <= rise[3]
            assert any(rise[0] <= v.x0 and v.x1 <= rise[2] and track[1] <= v.y0 and v.y1 <= track[3] for v in vias)


def test_risers_keep_off_the_narrow_pins_above_them(columns):
    _, _, info = columns[FOLDED]
    narrow = [stub.pin for stub in info["channels"][1].stubs
              if stub.pin.owner != "riser" and stub.pin.high - stub.pin.low < 2 * STUB_PITCH]
    assert narrow
    for rise in info["risers"].values():
        x = centre(rise)
        assert all(x <= pin.low - STUB_PITCH or x >= pin.high + STUB_PITCH for pin in narrow)


def test_lines_cross_a_channel_without_their_net_clear_of_its_stubs(columns):
    entry, _, info = columns[FOLDED]
    upper = info["channels"][1]
    assert "out" not in {t.net for t in upper.tracks}
    x = round(entry["params"]["out_x"] * 1000)
    assert all(abs(stub.x - x) >= STUB_PITCH for stub in upper.stubs)


def test_tracks_stop_short_of_the_sides_in_every_channel(columns):
    _, layout, info = columns[FOLDED]
    width = layout.bbox()[2]
    for channel, tracks in zip(info["channels"], info["channel_tracks"]):
        for track in channel.tracks:
            rect = tracks[track.segment]
            if track.net in cds_column.SPANNING:
                assert (rect[0], rect[2]) == (0, width)
            else:
                assert rect[0] >= cds_column.LINE_EDGE and rect[2] <= width - cds_column.LINE_EDGE, track.net


def test_metal3_keeps_its_spacing(columns):
    _, layout, _ = columns[FOLDED]
    bars = m3_bars(layout)
    for i, a in enumerate(bars):
        for b in bars[i + 1:]:
            assert max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3]) >= M3_SPACE, (a, b)


def test_devices_equal_the_schematic(columns):
    entry, layout, _ = columns[FOLDED]
    cells = subcircuits(schematic(entry, FOLDED))
    assert gates(layout) == flat_devices(cells, FOLDED)


# ============================================================================
# Narrow pitches refused
# ============================================================================

def at_width(width):
    entry = entry_named(FOLDED)
    entry["params"].update(width=width / 1000, col1_x=0.985, out_x=(width - 985) / 1000)
    return entry


def test_pitch_below_the_widest_tier_is_refused(columns):
    _, _, info = columns[FOLDED]
    least = info["least_width"]
    mirror = info["placed"]["xmirror"].layout.bbox()
    assert least == mirror[2] - mirror[0]
    with pytest.raises(ParameterError) as caught:
        draw(at_width(least - 5), "cell_under_test")
    message = str(caught.value)
    assert message.startswith("cell_under_test: parameter width = ")
    assert f"width = {(least - 5) / 1000:g} is narrower than the block's widest tier" in message
    assert message.endswith(f"allowed: at least {least / 1000:g} um")


def test_pitch_at_the_widest_tier_is_drawn(columns):
    _, _, info = columns[FOLDED]
    least = info["least_width"]
    layout, drawn = draw(at_width(least))
    assert layout.bbox()[2] == least and drawn["arrangement"] is cds_column.NARROW


def test_refused_pitch_writes_nothing(tmp_path):
    text = (ROOT / "cells" / "cds_cell.toml").read_text()
    changed = re.sub(r"width = 20, col1_x = 8.8, out_x = 10.1", "width = 19, col1_x = 8.8, out_x = 10.1", text)
    assert changed != text
    listing_path = tmp_path / "cells.toml"
    listing_path.write_text(changed)
    out = tmp_path / "out"
    assert build.main([str(listing_path), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.rglob("*"))


# ============================================================================
# Gate area of the folded instances
# ============================================================================

def side_areas(rows):
    """Gate area of each side of a pair from its drawn rows; a finger's side is its drain's."""
    found = Counter()
    for row in rows:
        for i in range(row.fingers):
            drains = {net for net in row.diffusions[i:i + 2] if net.startswith("drain_")}
            assert len(drains) <= 1
            for net in drains:
                found[net] += row.width * row.length
    return found


def schematic_areas(text, cell):
    """Gate area in nm2 on each drain net of a subcircuit."""
    found = Counter()
    for words in subcircuits(text)[cell][1]:
        sizes = dict(w.split("=") for w in words if "=" in w)
        found[words[1]] += round(float(sizes["w"]) * 1000) * round(float(sizes["l"]) * 1000)
    return found


def instance(name):
    primitive, values = known()[name]
    module = PRIMITIVES[primitive]
    p = module.check(name, values)
    layout, info = module.layout(name, p)
    return primitive, values, layout, info


@pytest.mark.parametrize("name", ["pair_inter_column", "pair_inter_column_folded"])
def test_each_side_of_the_mirror_keeps_its_gate(name):
    primitive, values, layout, info = instance(name)
    assert side_areas(info["rows"]) == {"drain_a": MIRROR_SIDE, "drain_b": MIRROR_SIDE}
    text = netlist.render(primitive, name, values)
    areas = schematic_areas(text, name)
    assert {net: areas[net] for net in areas if net.startswith("drain_")} == {"drain_a": MIRROR_SIDE,
                                                                              "drain_b": MIRROR_SIDE}
    drawn = sum(w * length * count for (kind, w, length), count in gates(layout).items() if kind == "p")
    assert drawn == sum(row.width * row.length * row.fingers for row in info["rows"])


def test_folded_mirror_is_four_rows_without_end_dummies():
    _, values, _, info = instance("pair_inter_column_folded")
    assert values["rows"] == 4 and values["dummies"] == 0
    assert [row.fingers for row in info["rows"]] == [4] * 4


@pytest.mark.parametrize("name", ["storage_array_column", "storage_array_column_folded"])
def test_compensation_keeps_its_gate(name):
    primitive, values, layout, _ = instance(name)
    assert sum(w * length * count for (_, w, length), count in gates(layout).items()) == COMPENSATION
    text = netlist.render(primitive, name, values)
    assert sum(schematic_areas(text, name).values()) == COMPENSATION


def test_folded_column_places_the_folded_instances():
    entry = entry_named(FOLDED)
    assert entry["cells"] == {"switch": "switch_dummy_column", "mirror": "pair_inter_column_folded",
                              "compensation": "storage_array_column_folded"}
    assert {k: v for k, v in entry["params"].items() if k not in ("width", "col1_x", "out_x")} == \
        {k: v for k, v in entry_named(PRESENT)["params"].items() if k not in ("width", "col1_x", "out_x")}


# ============================================================================
# Present column unchanged
# ============================================================================

def layout_text(layout):
    lines = [f"rect {r.layer} {r.x0} {r.y0} {r.x1} {r.y1}"
             for r in sorted(layout.rects, key=lambda r: (r.layer, r.x0, r.y0, r.x1, r.y1))]
    lines += [f"port {p.name} {p.layer} {p.x0} {p.y0} {p.x1} {p.y1}" for p in layout.ports]
    lines += [f"label {p.name} {p.layer} {p.x0} {p.y0} {p.x1} {p.y1}"
              for p in sorted(layout.labels, key=lambda p: (p.name, p.layer, p.x0, p.y0, p.x1, p.y1))]
    return "\n".join(lines) + "\n"


def test_present_netlist_is_unchanged():
    assert schematic(entry_named(PRESENT), "cds_column") == (GOLDEN / "cds_column.spice").read_text()


def test_present_layout_is_unchanged(columns):
    _, layout, _ = columns[PRESENT]
    with open(GOLDEN / "cds_column.layout.toml", "rb") as handle:
        golden = tomllib.load(handle)
    assert list(layout.bbox()) == golden["bbox"]
    assert dict(Counter(r.layer for r in layout.rects)) == golden["layers"]
    assert hashlib.sha256(layout_text(layout).encode()).hexdigest() == golden["sha256"]


def test_layout_digest_sees_a_moved_rectangle(columns):
    _, layout, _ = columns[PRESENT]
    moved = copy.deepcopy(layout)
    first = moved.rects[0]
    moved.rects[0] = type(first)(first.layer, first.x0 + 5, first.y0, first.x1 + 5, first.y1)
    assert layout_text(moved) != layout_text(layout)

