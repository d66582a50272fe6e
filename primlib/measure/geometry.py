# ----------------------------------------------------------------------------
# geometry.py    named wires of a signed-off layout
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

# sky130 GDS layers: drawing and label of each metal read here
LAYERS = {
    "m2": ((69, 20), (69, 5)),
    "m3": ((70, 20), (70, 5)),
}


class GeometryError(RuntimeError):
    pass


@dataclass
class Wires:
    path: Path
    regions: dict          # metal: merged klayout Region
    labels: dict           # metal: {(x, y): text}


def _klayout():
    try:
        import klayout.db as db
    except ImportError as error:
        raise GeometryError(f"the klayout Python module is needed to read GDS ({error})") from error
    return db


def read(path, cell=None):
    """Merged metal 2 and metal 3 of one cell, flattened, with the labels on each."""
    db = _klayout()
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GeometryError(f"{path}: not a GDS file ({error})") from error
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise GeometryError(f"{path}: {len(tops)} top cells; name the cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise GeometryError(f"{path}: no cell {cell}")
    regions, labels = {}, {}
    for metal, ((layer, datatype), (label_layer, label_type)) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[metal] = region.merged()
        labels[metal] = {}
        index = layout.find_layer(label_layer, label_type)
        if index is None:
            continue

        # the top cell's own labels, since subcells label their own pins
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[metal][(shape.text.x, shape.text.y)] = shape.text.string
    return Wires(path, regions, labels)


def named(run_gds, given_gds, cell):
    """The run's metal with the names of the layout it was given.

    The run keeps its layout flattened with its labels renamed, so the names
    are read from the layout named in the configuration and kept only when
    its metal 2 and metal 3 and its label places equal the run's exactly.
    """
    run = read(run_gds)
    given = read(given_gds, cell)
    for metal in LAYERS:
        if not (run.regions[metal] ^ given.regions[metal]).is_empty():
            raise GeometryError(f"{given_gds} is not the layout of the run in {run_gds}: its {metal} differs")
        if set(run.labels[metal]) != set(given.labels[metal]):
            raise GeometryError(f"{given_gds} is not the layout of the run in {run_gds}: its {metal} labels "
                                "stand elsewhere")
    return Wires(run.path, run.regions, given.labels)


def polygon_of(wires, metal, net):
    """The merged polygon under the one label of a net."""
    places = [point for point, text in wires.labels[metal].items() if text == net]
    if len(places) != 1:
        raise GeometryError(f"{wires.path}: {len(places)} {metal} labels named {net}")
    db = _klayout()
    x, y = places[0]
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    found = [polygon for polygon in wires.regions[metal].each() if not (db.Region(polygon) & probe).is_empty()]
    if len(found) != 1:
        raise GeometryError(f"{wires.path}: the {metal} label {net} stands on {len(found)} shapes")
    return found[0]


def box(item):
    b = item.bbox()
    return (b.left, b.bottom, b.right, b.top)


def across(wires, metal, x0, x1, net=None):
    """Bounding boxes of the metal's pieces inside a vertical strip from x0 to x1, of one net if named."""
    db = _klayout()
    region = wires.regions[metal] if net is None else db.Region(polygon_of(wires, metal, net))
    strip = region & db.Region(db.Box(x0, -10 ** 9, x1, 10 ** 9))
    return [box(polygon) for polygon in strip.each()]
